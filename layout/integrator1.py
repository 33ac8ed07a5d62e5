import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import klayout.db as db  # noqa: E402
from devices import LAYERS, Drawing, Mos, Row, mim, rail, snap, via, via_stack, wire  # noqa: E402

TRACK = 0.32
PITCH = 0.46
STUB = 0.23
RAIL = 0.41


class PairRow:
    """Stacked pairs on one strip: source, outer gate, inner, cascode, drain, cascode, inner, outer, source.

    Each pair is (lengths, gates, columns). A pair of one gate length has two fingers on a shared
    drain. Source columns go to the rail on the outer side, outer gates and tracked inner columns
    to tracks on that side, cascode gates and drains to tracks on the other. A dummy finger at
    each end is tied to the source.
    """

    def __init__(self, d, kind, x0, y0, w, pairs, source, up=True, tracked=(), cascode_at=0):
        self.d, self.up, self.source, self.w = d, up, source, w
        lengths = [pairs[0][0][0]]
        self.pairs = []
        for pair_lengths, gates, columns in pairs:
            if len(pair_lengths) == 2:
                outer, inner = pair_lengths
                lengths += [outer, inner, inner, outer]
            else:
                lengths += [pair_lengths[0]] * 2
            self.pairs.append((len(lengths) - len(gates), gates, columns))
        lengths.append(pairs[-1][0][0])
        self.row = row = Row(d, kind, x0, y0, w, lengths, well=False)
        self.x0, self.x1 = x0, row.x1
        self.stubs = {"out": [], "in": [], "rail": []}
        top, bottom = y0 + w, y0
        out_edge = top if up else bottom

        # dummies
        last = len(lengths) - 1
        for gate, column in ((0, 0), (last, last + 1)):
            row.column(column)
            row.tie(gate, column, up)
            self.stubs["rail"].append((row.centre(column), out_edge))

        for k, gates, columns in self.pairs:
            centre = [row.gate_centre(k + i) for i in range(len(gates))]
            if gates[0] == gates[-1]:
                pad = row.bar([k, k + len(gates) - 1], up, contacts=[centre[0]])[0]
                self.stubs["out"].append((centre[0], pad, gates[0]))
            else:
                for i in (0, len(gates) - 1):
                    pad = row.gate_pad(k + i, up, reach=0.1, metal="met1")
                    self.stubs["out"].append((centre[i], pad, gates[i]))
            if len(gates) == 4:
                if gates[1] == gates[2]:
                    at = centre[cascode_at]
                    pad = row.bar([k + 1, k + 2], not up, contacts=[at])[0]
                    self.stubs["in"].append((at, pad, gates[1]))
                else:
                    pad = row.bar([k + 1], not up, contacts=[centre[0]])[0]
                    self.stubs["in"].append((centre[0], pad, gates[1]))
                    pad = row.bar([k + 2], not up, contacts=[centre[3]])[0]
                    self.stubs["in"].append((centre[3], pad, gates[2]))
                inner = [(k + 1, columns[1]), (k + 3, columns[3])]
                drain = (k + 2, columns[2])
            else:
                inner = []
                drain = (k + 1, columns[1])
            for column, net in inner:
                if net in tracked:
                    box = row.column(column)
                    self.stubs["out"].append((row.centre(column), box, net))
                else:
                    row.column(column, "li")
            if inner and inner[0][1] == inner[1][1] and inner[0][1] not in tracked:
                # inner node of a single pair, joined on li past the diffusion
                a, b = row.centre(inner[0][0]), row.centre(inner[1][0])
                y = top + 0.25 if up else bottom - 0.42
                d.rect("li", a - 0.085, y, b + 0.085, y + 0.17)
                for x in (a, b):
                    d.rect("li", x - 0.085, min(y, top), x + 0.085, max(y + 0.17, bottom))
            box = row.column(drain[0])
            self.stubs["in"].append((row.centre(drain[0]), box, drain[1]))
            for column in (k, k + len(gates)):
                x = row.centre(column)
                if any(abs(x - other) < 0.01 for other, _ in self.stubs["rail"]):
                    continue
                row.column(column)
                self.stubs["rail"].append((x, out_edge))

        # one npc strip a side, so that no narrow npc gaps are left between pads
        for y1, y2 in ((top + 0.15, top + 0.72), (bottom - 0.72, bottom - 0.15)):
            d.rect("npc", row.x0 - 0.1, y1, row.x1 + 0.1, y2)


class Channel:
    """Vertical met1 wires at fixed x, one a net, with vias where met2 wires reach them."""

    def __init__(self, d, x, step, nets, widths=None):
        self.d, self.widths = d, widths or {}
        self.xs = {}
        previous = 0
        for net in nets:
            size = max(self.widths.get(net, STUB), TRACK)
            if self.xs:
                x += step * (previous / 2 + 0.14 + size / 2)
            self.xs[net] = x
            previous = size
        self.points = {}

    def reach(self, net, y):
        self.points.setdefault(net, []).append(y)
        return self.xs[net]

    def draw(self):
        for net, ys in self.points.items():
            x = self.xs[net]
            width = self.widths.get(net, STUB)
            if max(ys) > min(ys):
                wire(self.d, "met1", [(x, min(ys)), (x, max(ys))], width)
            for y in ys:
                via(self.d, x, y)


def tracks(d, rows, side, order, y_first, step, exits=None):
    """Horizontal met2 tracks, one a line, with the met1 stubs of the rows' columns and gates.

    A line may hold several nets as a tuple when their spans do not overlap. exits maps a net to
    the channels that its track reaches. Returns the y of each net.
    """
    exits = exits or {}
    ys = {}
    for i, names in enumerate(order):
        for net in names if isinstance(names, tuple) else (names,):
            ys[net] = y_first + i * step
    xs = {}
    for row in rows:
        for x, box, net in row.stubs[side]:
            y = ys[net]
            start = box[3] if y > box[1] else box[1]
            d.rect("met1", x - STUB / 2, min(start, y), x + STUB / 2, max(start, y))
            via(d, x, y)
            xs.setdefault(net, []).append(x)
    for net, y in ys.items():
        points = xs.get(net, []) + [channel.reach(net, y) for channel in exits.get(net, [])]
        if points:
            wire(d, "met2", [(min(points), y), (max(points), y)], TRACK)
    return ys


def rail_for(d, rows, kind, y1, x1, x2, exits=()):
    """A tap rail from y1 up, with the rows' source stubs drawn to it and met2 exits at its ends."""
    y2 = y1 + RAIL
    rail(d, kind, x1, y1, x2, y2)
    for row in rows:
        for x, start in row.stubs["rail"]:
            if start < y1:
                d.rect("met1", x - STUB / 2, start, x + STUB / 2, y1 + 0.1)
            else:
                d.rect("met1", x - STUB / 2, y2 - 0.1, x + STUB / 2, start)
    yc = (y1 + y2) / 2
    for channel in exits:
        x = channel.reach(rows[0].source, yc)
        end = x1 + 0.2 if x < x1 else x2 - 0.2
        via(d, end, yc)
        wire(d, "met2", [(end, yc), (x, yc)], TRACK)
    return y2


def out_depth(count, pitch=PITCH):
    """Distance from a diffusion edge to the far side of its outer tracks and rail."""
    return 0.95 + (count - 1) * pitch + TRACK / 2 + 0.3


def in_gap(count, pitch=PITCH):
    """Diffusion-to-diffusion gap of two rows sharing count inner tracks."""
    return 0.95 + (count - 1) * pitch + 0.95


def pair_group(d, kind, x0, y, w, low, high, source, outer, inner, exits, tracked=(), shared=False, span=None,
               pitch=PITCH):
    """Two rows facing each other over shared inner tracks, outer tracks and rails on the far sides.

    low and high are the rows' pairs. With shared, the lower rail is already drawn at y, as the
    upper rail of the group below. Returns the rows and the y above the upper rail.
    """
    bottom = y + RAIL + out_depth(len(outer), pitch)
    low_row = PairRow(d, kind, x0, bottom, w, low, source, up=False, tracked=tracked)
    gap = in_gap(len(inner), pitch)
    high_row = PairRow(d, kind, x0, bottom + w + gap, w, high, source, up=True, tracked=tracked, cascode_at=3)
    rows = [low_row, high_row]
    tracks(d, rows, "in", inner, bottom + w + 0.95, pitch, exits)
    tracks(d, [low_row], "out", outer, bottom - 0.95, -pitch, exits)
    top = bottom + 2 * w + gap
    tracks(d, [high_row], "out", outer, top + 0.95, pitch, exits)
    x1 = min(low_row.x0, high_row.x0) - 0.3
    x2 = max(low_row.x1, high_row.x1) + 0.3
    if span:
        x1, x2 = span
    tap_kind = "p" if kind == "n" else "n"
    rail_exits = exits.get(source, [])
    if shared:
        for x, start in low_row.stubs["rail"]:
            d.rect("met1", x - STUB / 2, y + RAIL - 0.1, x + STUB / 2, start)
    else:
        rail_for(d, [low_row], tap_kind, y, x1, x2, rail_exits)
    end = rail_for(d, [high_row], tap_kind, top + out_depth(len(outer), pitch), x1, x2, rail_exits)
    if kind == "p":
        d.rect("nwell", x1 - 0.2, y - 0.2, x2 + 0.2, end + 0.2)
    return rows, end


def memory(d, x0, y, left, right):
    """The four memory devices in common centroid, with the sense and copy pairs at the ends."""
    w = 1.875
    mem = (1, 0.35)
    short = (1, 0.5)
    a = (mem, ("gap", "cgap", "cgap", "gap"), ("vss", "xa_xp", "np", "xa_xp", "vss"))
    b = (mem, ("gan", "cgan", "cgan", "gan"), ("vss", "xa_xn", "nn", "xa_xn", "vss"))
    c = (mem, ("gbp", "cgbp", "cgbp", "gbp"), ("vss", "xb_xp", "np", "xb_xp", "vss"))
    e = (mem, ("gbn", "cgbn", "cgbn", "gbn"), ("vss", "xb_xn", "nn", "xb_xn", "vss"))
    sense_a = (short, ("gap", "cgap", "cgan", "gan"), ("vss", "xa_ep", "xa_cs", "xa_en", "vss"))
    sense_b = (short, ("gbp", "cgbp", "cgbn", "gbn"), ("vss", "xb_ep", "xb_cs", "xb_en", "vss"))
    copy_p = (short, ("gbp", "cgbp", "cgbp", "gbp"), ("vss", "yp", "ycp", "yp", "vss"))
    copy_n = (short, ("gbn", "cgbn", "cgbn", "gbn"), ("vss", "yn", "ycn", "yn", "vss"))
    low = [sense_a] + [a, b, c, e, e, c, b, a] * 2 + [sense_b]
    high = [copy_p] + [c, e, a, b, b, a, e, c] * 2 + [copy_n]

    # the lower row's drains and cascode gates must sit on lower tracks than the upper row's
    # where both rows have a stub at the same x
    inner = [("xa_cs", "xb_cs"), "cgap", "cgan", "np", "nn", "cgbp", "cgbn", ("ycp", "ycn")]
    outer = ["gap", "xa_xp", "gan", "xa_xn", "gbp", "xb_xp", "gbn", "xb_xn"]
    exits = {net: [left] for net in ("xa_cs", "cgap", "cgan", "np", "nn", "ycp", "gap", "xa_xp", "gan", "xa_xn")}
    exits.update({net: [right] for net in ("xb_cs", "cgbp", "cgbn", "xb_xp", "gbp", "gbn", "xb_xn", "ycn")})
    for net in ("np", "nn", "vss"):
        exits[net] = [left, right]
    tracked = {"xa_xp", "xa_xn", "xb_xp", "xb_xn"}
    return pair_group(d, "n", x0, y, w, low, high, "vss", outer, inner, exits, tracked)


def feedforward(d, x0, y, left, right, span, shared=False):
    """Feedforward outputs of both sides and the mirror's diode, in four rows of pfet stacks."""
    w = 1.25
    size = (1, 0.5)
    p = (size, ("cm", "pc", "pc", "cm"), ("vdda", "fp", "np", "fp", "vdda"))
    n = (size, ("cm", "pc", "pc", "cm"), ("vdda", "fn", "nn", "fn", "vdda"))
    diode = (size, ("cm", "pc", "pc", "cm"), ("vdda", "fd", "cm", "fd", "vdda"))
    first = [p, n, n, p, p, n, diode, n, p, p, n, n, p]
    second = [n, p, p, n, n, p, diode, p, n, n, p, p, n]
    third = [n, p, p, n, n, p, n, p, n, n, p, p]
    outer = ["cm", "fp", "fn", "fd"]
    inner = ["pc", "np", "cm", "nn"]
    exits = {"cm": [left, right], "fp": [left], "fn": [right], "fd": [left], "pc": [left],
             "np": [left, right], "nn": [left, right], "vdda": [left, right]}
    tracked = {"fp", "fn", "fd"}
    rows, top = pair_group(d, "p", x0, y, w, first, first, "vdda", outer, inner, exits, tracked, shared, span)
    more, end = pair_group(d, "p", x0, top - RAIL, w, second, third, "vdda", outer, inner, exits, tracked,
                           True, span)
    return rows + more, end


def node(d, x0, y, left, right, span, shared=False):
    """Node sources and their cascodes of both sides in four rows of pfet stacks."""
    w = 2.5
    size = (2, 0.5)
    p = (size, ("pb", "pc", "pc", "pb"), ("vdda", "jp", "np", "jp", "vdda"))
    n = (size, ("pb", "pc", "pc", "pb"), ("vdda", "jn", "nn", "jn", "vdda"))
    first = [p, n, n, p, p, n, n, p, p, n, n, p]
    second = [n, p, p, n, n, p, p, n, n, p, p]
    third = [n, p, p, n, n, n, p, n, n, p, p]
    outer = ["pb", "jp", "jn"]
    inner = ["pc", "np", "nn"]
    exits = {"pb": [left, right], "jp": [left], "jn": [right], "pc": [left],
             "np": [left, right], "nn": [left, right], "vdda": [left, right]}
    tracked = {"jp", "jn"}
    rows, top = pair_group(d, "p", x0, y, w, first, first, "vdda", outer, inner, exits, tracked, shared, span)
    more, end = pair_group(d, "p", x0, top - RAIL, w, second, third, "vdda", outer, inner, exits, tracked,
                           True, span)
    return rows + more, end


def pin_bias(d, x0, y, left, right):
    """The pin bias units of both input stages, checkered over two rows that share their rail."""
    w = 4
    size = (8,)
    p = (size, ("nb", "nb"), ("vss", "inp", "vss"))
    n = (size, ("nb", "nb"), ("vss", "inn", "vss"))
    exits = {"nb": [left], "inp": [left], "inn": [right], "vss": [left, right]}
    inner = ["inp", "inn"]
    bottom = y + 0.95 + PITCH + TRACK / 2 + 0.3
    low = PairRow(d, "n", x0, bottom, w, [p, n, p], "vss", up=True)
    tracks(d, [low], "in", inner, bottom - 0.95, -PITCH, exits)
    tracks(d, [low], "out", ["nb"], bottom + w + 0.95, PITCH, exits)
    y1 = bottom + w + out_depth(1)
    x1, x2 = low.x0 - 0.3, low.x1 + 0.3
    high_bottom = y1 + RAIL + out_depth(1)
    high = PairRow(d, "n", x0, high_bottom, w, [n, p, n], "vss", up=False)
    tracks(d, [high], "out", ["nb"], high_bottom - 0.95, -PITCH, exits)
    rail_for(d, [low, high], "p", y1, x1, x2, exits["vss"])
    tracks(d, [high], "in", inner, high_bottom + w + 0.95, PITCH, exits)
    return [low, high], high_bottom + w + 0.95 + PITCH + TRACK / 2


def amplifier(d, name, tail_fingers):
    """A pmos-pair amplifier with its own well on the tail, as a cell whose exits end on its right edge.

    Returns the cell, its width and the y of each exit: vss, out, vx, in, pb, vdda.
    """
    cell = d.child(name)
    width = 6.1

    # mirror and output nfets on a shared source
    rail(cell, "p", 0.2, 0.0, 5.9, RAIL)
    low = Mos(cell, "n", 0.6, 1.0, 1.0, 2.0, 2)
    for k in range(3):
        low.column(k)
    bar = low.gate_bar(0, 1, top=True)
    cell.rect("li", low.centre(0) - 0.085, 1.9, bar[0] + 0.1, bar[3])
    cell.rect("met1", low.centre(1) - STUB / 2, 0.3, low.centre(1) + STUB / 2, 1.0)

    # input pair in the tail's well
    pair = Mos(cell, "p", 0.6, 3.2, 4.0, 1.0, 2, well=False)
    for k in range(3):
        pair.column(k)
    cell.rect("met1", low.centre(0) - STUB / 2, 2.0, low.centre(0) + STUB / 2, 3.2)
    out = pair.centre(2), low.centre(2)
    wire(cell, "met1", [(out[0], 3.3), (out[0], 2.75), (out[1], 2.75), (out[1], 1.9)], STUB)
    vx_pad = pair.gate_pad(0, True, 0.0, metal="met1")
    in_pad = pair.gate_pad(1, True, 0.62, metal="met1")
    cell.rect("npc", pair.gates[0][0] - 0.1, vx_pad[1] - 0.05, pair.gates[1][1] + 0.1, in_pad[3] + 0.07)
    exits = {"vss": RAIL / 2, "out": 2.75}
    exits["vx"] = (vx_pad[1] + vx_pad[3]) / 2
    exits["in"] = (in_pad[1] + in_pad[3]) / 2
    via(cell, pair.gate_centre(0), exits["vx"])
    via(cell, pair.gate_centre(1), exits["in"])
    via(cell, out[1], exits["out"])
    tail_rail = rail(cell, "n", 0.4, 8.75, 5.6, 8.75 + RAIL)
    cell.rect("met1", pair.centre(1) - STUB / 2, 7.2, pair.centre(1) + STUB / 2, 8.85)
    cell.rect("nwell", 0.22, 3.02, 5.78, tail_rail[3] + 0.18)

    # tail source in the vdda well
    tail = Mos(cell, "p", 0.6, 10.8, 2.5, 2.0, tail_fingers, well=False)
    for k in range(tail_fingers + 1):
        tail.column(k)
    for k in range(0, tail_fingers + 1, 2):
        cell.rect("met1", tail.centre(k) - STUB / 2, 9.06, tail.centre(k) + STUB / 2, 10.8)
    tail.gate_bar(0, tail_fingers - 1, top=True)
    x = tail.gate_centre(tail_fingers - 1) + 0.5
    bottom = tail.y0 + tail.w + tail.PAD
    cell.rect("mcon", x - 0.085, bottom, x + 0.085, bottom + 0.17)
    cell.rect("met1", x - 0.115, bottom - 0.1, x + 0.115, bottom + 0.27)
    exits["pb"] = bottom + 0.085
    via(cell, x, exits["pb"])
    top = rail(cell, "n", 0.4, 14.25, 5.9, 14.25 + RAIL)
    cell.rect("met1", tail.centre(1) - STUB / 2, 13.3, tail.centre(1) + STUB / 2, 14.35)
    cell.rect("nwell", 0.22, 10.62, 6.08, top[3] + 0.18)
    exits["vdda"] = (top[1] + top[3]) / 2
    via(cell, 5.6, exits["vdda"])
    via(cell, 5.6, exits["vss"])
    xs = {"vss": 5.6, "out": out[1], "vx": pair.gate_centre(0), "in": pair.gate_centre(1), "pb": x, "vdda": 5.6}
    for net, y in exits.items():
        wire(cell, "met2", [(xs[net], y), (width, y)], TRACK)
    return cell, width, exits


def place_cell(d, cell, width, exits, x, y, nets, channel, mirror=False):
    """Places a cell whose exits end on its right edge, and runs them on met2 to the channel."""
    d.place(cell, x, y, mirror)
    edge = x - width if mirror else x + width
    for pin, net in nets.items():
        level = y + exits[pin]
        wire(d, "met2", [(edge, level), (channel.reach(net, level), level)], TRACK)


def common_gate(d, name):
    """The input stage's common-gate nfet in four fingers, with its own substrate tap, as a cell."""
    cell = d.child(name)
    width = 5.0
    x0, y0 = 1.0, 3.0
    row = Mos(cell, "n", x0, y0, 2.5, 0.5, 4)
    bar = row.gate_bar(0, 3, top=False)
    exits = {"vss": RAIL / 2, "gate": y0 - 1.75, "pin": y0 - 1.2, "out": y0 + 3.1}
    starts = {"vss": width - 0.5, "gate": x0 - 0.6}
    for k, pin in enumerate(["pin", "out", "pin", "out", "pin"]):
        box = row.column(k)
        x, y = row.centre(k), exits[pin]
        cell.rect("met1", x - STUB / 2, min(y, box[1]), x + STUB / 2, max(y, box[3]))
        via(cell, x, y)
        starts.setdefault(pin, x)

    # gate taken off past the row's end, clear of the source stubs
    x = x0 - 0.6
    cell.rect("li", x - 0.165, bar[1], bar[0] + 0.1, bar[3])
    cell.rect("mcon", x - 0.085, bar[1] + 0.08, x + 0.085, bar[1] + 0.25)
    cell.rect("met1", x - 0.115, exits["gate"], x + 0.115, bar[1] + 0.35)
    via(cell, x, exits["gate"])

    rail(cell, "p", 0.2, 0.0, width - 0.2, RAIL)
    via(cell, starts["vss"], exits["vss"])
    for pin, y in exits.items():
        wire(cell, "met2", [(starts[pin], y), (width, y)], TRACK)
    return cell, width, exits


def switch_group(d, devices, x0, step, top, levels, clock_levels):
    """Single nfets of L=0.15 in a row, diffusions hanging from y = top, gates rising to the clock lines.

    devices are (drain, gate, source, w). Returns the x of every stub, by net.
    """
    reached = {}
    for k, (drain, gate, source, w) in enumerate(devices):
        row = Mos(d, "n", x0 + k * step, top - w, w, 0.15, 1)
        for column, net in ((0, drain), (1, source)):
            box = row.column(column)
            x, y = row.centre(column), levels[net]
            d.rect("met1", x - STUB / 2, y, x + STUB / 2, box[1] + 0.1)
            via(d, x, y)
            reached.setdefault(net, []).append(x)
        if drain == source:
            d.rect("met1", row.centre(0) - 0.16, levels[drain] - 0.16, row.centre(1) + 0.16, levels[drain] + 0.16)

        # gate pad a micron above the diffusion, away from the column metal of the memory gates
        pad = row.gate_pad(0, top=True, reach=0.8, metal="met1")
        x, y = row.gate_centre(0), clock_levels[gate]
        d.rect("met1", x - STUB / 2, pad[1], x + STUB / 2, y)
        via(d, x, y)
        reached.setdefault(gate, []).append(x)
    return reached


def switches(d, left, right, outer_left, outer_right, top):
    """Diode, sense, copy and steering switches of both cells in one row, clock lines above it."""
    cell_a = [("sump", "p1i", "np", 4), ("sump", "p2i", "nn", 4), ("outp", "p1", "ycp", 2), ("vdda", "p2i", "ycp", 2),
              ("vdda", "p1", "xa_cs", 2), ("cm", "p2i", "xa_cs", 2), ("np", "p1a", "gap", 1),
              ("gap", "p1a_n", "gap", 0.5), ("nn", "p1a", "gan", 1), ("gan", "p1a_n", "gan", 0.5)]
    cell_b = [("gbn", "p2a_n", "gbn", 0.5), ("nn", "p2a", "gbn", 1), ("gbp", "p2a_n", "gbp", 0.5),
              ("np", "p2a", "gbp", 1), ("cm", "p1i", "xb_cs", 2), ("vdda", "p2", "xb_cs", 2), ("vdda", "p2i", "ycn", 2),
              ("outn", "p1", "ycn", 2), ("sumn", "p2i", "np", 4), ("sumn", "p1i", "nn", 4)]

    # memory gates on the lowest levels, furthest from the gates of the row
    order_a = ["sump", "outp", "ycp", "vdda", "xa_cs", "cm", "np", "nn", "gap", "gan"]
    order_b = ["sumn", "outn", "ycn", "vdda", "xb_cs", "cm", "np", "nn", "gbp", "gbn"]
    first = top - 4.6
    levels_a = {net: first - k * PITCH for k, net in enumerate(order_a)}
    levels_b = {net: first - k * PITCH for k, net in enumerate(order_b)}
    clocks = ["p1a", "p1a_n", "p2a", "p2a_n", "p1", "p2", "p1i", "p2i"]
    clock_levels = {net: top + 1.9 + k * PITCH for k, net in enumerate(clocks)}
    step = 2.0
    reached_a = switch_group(d, cell_a, 1.0, step, top, levels_a, clock_levels)
    reached_b = switch_group(d, cell_b, 61.0, step, top, levels_b, clock_levels)

    for reached, levels, channel, outer, sign in ((reached_a, levels_a, left, outer_left, -1),
                                                 (reached_b, levels_b, right, outer_right, 1)):
        for net, y in levels.items():
            xs = list(reached[net])
            if net in channel.xs:
                xs.append(channel.reach(net, y))
            elif net in outer.xs:
                xs.append(outer.reach(net, y))
            wire(d, "met2", [(min(xs), y), (max(xs), y)], TRACK)
    for net, y in clock_levels.items():
        xs = reached_a.get(net, []) + reached_b.get(net, [])
        wire(d, "met2", [(min(xs) - 1.0, y), (max(xs), y)], TRACK)
        d.label("met2_text", net, min(xs) - 0.8, y)
    for net in ("outp", "outn"):
        levels = levels_a if net == "outp" else levels_b
        xs = reached_a.get(net, []) + reached_b.get(net, [])
        d.label("met2_text", net, xs[0], levels[net])

    # substrate tap over the clock lines, tied to both vss lines
    y = top + 1.9 + len(clocks) * PITCH + 0.3
    rail(d, "p", left.xs["vss"] - 0.2, y, right.xs["vss"] + 0.2, y + RAIL)
    for channel in (left, right):
        channel.reach("vss", y + RAIL / 2)
    d.label("met1_text", "vss", 30.0, y + RAIL / 2)
    return y + RAIL


def side(d, edge, mirror, cells, channel, nets):
    """Regulating amplifiers of one memory cell and the input stage up one outer edge, with their capacitors.

    edge is the x where the cells' exits leave them; the cells lie outward of it.
    """
    amplifier_cell, amplifier_width, amplifier_exits = cells["amplifier"]
    input_cell, _, input_exits = cells["input"]
    gate_cell, gate_width, gate_exits = cells["gate"]

    def outward(local, width):
        return edge + width - local if mirror else edge - width + local

    def box(layer, x1, y1, x2, y2, width):
        d.rect(layer, outward(x1, width), y1, outward(x2, width), y2)

    def origin(width):
        return edge + width if mirror else edge - width

    # amplifiers, each with its compensation capacitor over it
    for y, cell, exits, pins in ((0.0, amplifier_cell, amplifier_exits, nets["p"]),
                                 (16.0, amplifier_cell, amplifier_exits, nets["n"]),
                                 (32.0, input_cell, input_exits, nets["input"])):
        place_cell(d, cell, amplifier_width, exits, origin(amplifier_width), y, pins, channel, mirror)
        out = outward(6.7, amplifier_width)
        via_stack(d, out, y + exits["out"], out, y + exits["out"], "met2", "met4")
        ground = outward(0.5, amplifier_width)
        via_stack(d, ground, y + exits["vss"], ground, y + exits["vss"], "met1", "met3")
        if cell is amplifier_cell:
            x1, x2 = sorted((outward(-1.0, amplifier_width), outward(6.0, amplifier_width)))
            mim(d, x1, y + 5.0, 7.0, 7.0)
            box("met4", 5.0, y + 2.5, 6.95, y + 5.5, amplifier_width)
            box("met3", 0.25, y, 0.75, y + 5.0, amplifier_width)
        else:
            x1, x2 = sorted((outward(-19.0, amplifier_width), outward(-3.0, amplifier_width)))
            mim(d, x1, y + 1.0, 16.0, 16.0)
            box("met4", -3.5, y + exits["out"] - 0.3, 6.95, y + exits["out"] + 0.3, amplifier_width)
            box("met3", -3.2, y, 0.75, y + 1.0, amplifier_width)

    place_cell(d, gate_cell, gate_width, gate_exits, origin(gate_width), 50.0, nets["gate"], channel, mirror)


def memory_capacitors(d, left, right, top):
    """The four memory capacitors in a square under the memory array, on one vss bottom plate.

    The upper capacitors' top plates rise straight to their channel lines, the lower ones' run
    round the outside on met4.
    """
    side_length = 63.2
    gap = 2.0
    x0 = 40.0 - side_length - gap / 2
    x1 = x0 + 2 * side_length + gap
    upper = top - 1.0 - side_length
    lower = upper - gap - side_length
    plates = {}
    for net, x, y in (("gap", x0, upper), ("gan", x0, lower), ("gbp", x0 + side_length + gap, upper),
                      ("gbn", x0 + side_length + gap, lower)):
        plates[net] = mim(d, x, y, side_length, side_length, via_pitch=1.0)[1]
    d.rect("met3", x0 - 0.14, lower - 0.14, x1 + 0.14, top)
    for channel in (left, right):
        x = channel.reach("vss", top - 0.5)
        via_stack(d, x, top - 0.5, x, top - 0.5, "met2", "met3")

    for net, channel in (("gap", left), ("gbp", right)):
        y = top + 1.6
        x = channel.reach(net, y)
        d.rect("met4", x - 0.3, plates[net][3] - 1.0, x + 0.3, y + 0.3)
        via_stack(d, x, y, x, y, "met2", "met4")
    for net, channel, outside in (("gan", left, x0 - 2.5), ("gbn", right, x1 + 2.5)):
        y = top + 3.0
        x = channel.reach(net, y)
        plate = plates[net]
        inside = plate[0] + 1.0 if outside < plate[0] else plate[2] - 1.0
        middle = snap((plate[1] + plate[3]) / 2)
        wire(d, "met4", [(inside, middle), (outside, middle), (outside, y), (x, y)], 1.0)
        via_stack(d, x, y, x, y, "met2", "met4")


def occupied(d, layer, channels=()):
    """The layer's shapes so far, with the met1 to met2 vias that the channels will draw."""
    region = db.Region(d.cell.begin_shapes_rec(d.index[layer]))
    for channel in channels:
        for net, ys in channel.points.items():
            x = channel.xs[net]
            for y in ys:
                region.insert(db.DBox(x - 0.16, y - 0.16, x + 0.16, y + 0.16).to_itype(d.layout.dbu))
    return region.merged()


def link(d, net, near, far, low, high, channels):
    """Joins a net's lines in two channels on met3, at the lowest level from low where both ends are clear."""
    met2 = occupied(d, "met2", channels)
    met3 = occupied(d, "met3")
    xa, xb = near.xs[net], far.xs[net]
    y = low
    while y < high:
        ends = db.Region()
        for x in (xa, xb):
            ends.insert(db.DBox(x - 0.5, y - 0.5, x + 0.5, y + 0.5).to_itype(d.layout.dbu))
        line = db.Region(db.DBox(min(xa, xb) - 0.3, y - 1.5, max(xa, xb) + 0.3, y + 1.5).to_itype(d.layout.dbu))
        if not ends.interacting(met2) and not line.interacting(met3):
            break
        y = snap(y + 0.05)
    else:
        raise ValueError(f"no level for the {net} link between {low} and {high}")
    for channel in (near, far):
        x = channel.reach(net, y)
        via_stack(d, x, y, x, y, "met2", "met3")
    wire(d, "met3", [(xa, y), (xb, y)], 0.5)
    return y


def port(d, name, channel, net=None):
    """A label on a channel line, at the middle of its run."""
    ys = channel.points[net or name]
    d.label("met1_text", name, channel.xs[net or name], snap((min(ys) + max(ys)) / 2))


def build(path):
    d = Drawing("integrator1")
    supplies = {"vss": 0.6, "vdda": 0.6}
    left = Channel(d, -1.0, -1, ["vss", "vdda", "np", "nn", "pc", "pb", "cm", "nb", "gap", "gan", "xa_xp", "xa_xn",
                                 "cgap", "cgan", "xa_cs", "ycp", "inp", "fp", "fd", "jp"], supplies)
    right = Channel(d, 81.0, 1, ["vss", "vdda", "np", "nn", "pb", "cm", "gbp", "gbn", "xb_xp", "xb_xn", "cgbp",
                                 "cgbn", "xb_cs", "ycn", "inn", "fn", "jn"], supplies)
    outer_left = Channel(d, -12.0, -1, ["vss", "vdda", "pb", "vx", "xa_xp", "cgap", "xa_xn", "cgan", "inp", "gcp",
                                        "sump"], supplies)
    outer_right = Channel(d, 92.0, 1, ["vss", "vdda", "pb", "vx", "xb_xp", "cgbp", "xb_xn", "cgbn", "inn", "gcn",
                                       "sumn"], supplies)
    channels = [left, right, outer_left, outer_right]

    # arrays, bottom to top
    span = (0.2, 79.6)
    rows, y = memory(d, 3.0, 0.0, left, right)
    rows, y = feedforward(d, 12.0, y + 1.5, left, right, span)
    rows, y = node(d, 0.5, y - RAIL, left, right, span, shared=True)
    rows, y = pin_bias(d, 6.0, y + 1.5, left, right)
    top = switches(d, left, right, outer_left, outer_right, y + 9.5)

    # amplifiers and input stages up the outer edges
    cells = {"amplifier": amplifier(d, "amplifier", 2), "input": amplifier(d, "input_amplifier", 1),
             "gate": common_gate(d, "common_gate")}
    for edge, mirror, channel, cell, side_name, pin, sum_net in ((-18.9, False, outer_left, "xa", "a", "inp", "sump"),
                                                                 (98.9, True, outer_right, "xb", "b", "inn", "sumn")):
        p, n = ("gap", "gan") if side_name == "a" else ("gbp", "gbn")
        gate = "gcp" if side_name == "a" else "gcn"
        common = {"vss": "vss", "vx": "vx", "pb": "pb", "vdda": "vdda"}
        nets = {"p": {**common, "out": "c" + p, "in": cell + "_xp"},
                "n": {**common, "out": "c" + n, "in": cell + "_xn"},
                "input": {**common, "out": gate, "in": pin},
                "gate": {"vss": "vss", "pin": pin, "out": sum_net, "gate": gate}}
        side(d, edge, mirror, cells, channel, nets)

    memory_capacitors(d, left, right, -3.5)

    # outer channels joined to the inner ones, and vx across the top
    for near, far, shared in ((outer_left, left, ["vss", "vdda", "pb", "xa_xp", "cgap", "xa_xn", "cgan", "inp"]),
                              (outer_right, right, ["vss", "vdda", "pb", "xb_xp", "cgbp", "xb_xn", "cgbn", "inn"])):
        for net in shared:
            link(d, net, near, far, 1.0, 90.0, channels)
    link(d, "vx", outer_left, outer_right, top + 1.5, top + 10.0, channels)

    for channel in channels:
        channel.draw()

    for name in ("vdda", "pb", "pc", "nb", "inp", "np", "nn", "cm", "gap", "gan"):
        port(d, name, left)
    for name in ("inn", "gbp", "gbn"):
        port(d, name, right)
    for name in ("vx", "sump"):
        port(d, name, outer_left)
    port(d, "sumn", outer_right)
    d.write(path)
    return d


MEMORY_GATES = ["gap", "gan", "gbp", "gbn"]
CLOCKS = ["p1", "p2", "p1a", "p2a", "p1a_n", "p2a_n", "p1i", "p2i"]


def clearance(path):
    """Prints the smallest distance from the memory gates' wiring and capacitors to the clock nets."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    names = ["diff", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "capm"]
    layers = {name: l2n.make_layer(layout.layer(*LAYERS[name]), name) for name in names}

    # diffusion split at the gates, and via3 split at the capacitors' top plates
    layers["source_drain"] = layers["diff"] - layers["poly"]
    layers["via3_low"] = layers["via3"] - layers["capm"]
    layers["via3_top"] = layers["via3"] & layers["capm"]
    for name in ("source_drain", "via3_low", "via3_top"):
        l2n.register(layers[name], name)
    for name, region in layers.items():
        if name not in ("diff", "via3"):
            l2n.connect(region)
    chain = [("source_drain", "licon"), ("tap", "licon"), ("poly", "licon"), ("licon", "li"), ("li", "mcon"),
             ("mcon", "met1"), ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3"),
             ("met3", "via3_low"), ("via3_low", "met4"), ("via3_top", "met4"), ("capm", "via3_top")]
    for a, b in chain:
        l2n.connect(layers[a], layers[b])
    for metal in ("met1", "met2"):
        l2n.connect(layers[metal], l2n.make_text_layer(layout.layer(*LAYERS[metal + "_text"]), metal + "_text"))
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)

    def shapes(nets, kinds):
        region = db.Region()
        for net in nets:
            for kind in kinds:
                region += l2n.shapes_of_net(circuit.net_by_name(net), layers[kind], True)
        return region.merged()

    # li and poly are left out, since at a diode switch the clock's gate lies beside the memory gate's contact
    clocks = shapes(CLOCKS, ["met1", "met2", "met3", "met4"])
    for label, kinds in (("metal", ["met1", "met2", "met3", "met4"]), ("capacitors", ["capm"])):
        pairs = shapes(MEMORY_GATES, kinds).separation_check(clocks, int(200 / layout.dbu))
        nearest = min(pairs.each(), key=lambda pair: pair.distance())
        where = nearest.first.bbox().center().to_dtype(layout.dbu)
        print(f"memory gate {label} to clock nets: {nearest.distance() * layout.dbu:.2f} um near ({where.x:.2f}, {where.y:.2f})")


if __name__ == "__main__":
    if "--clearance" in sys.argv:
        clearance(sys.argv[1])
    else:
        build(sys.argv[1])
