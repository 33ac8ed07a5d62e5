import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import Drawing, Mos, Row, Stack, mim, rail, snap, via, via_stack, wire  # noqa: E402
from matching import nearest, offset  # noqa: E402

TRACK = 0.32
SPACE = 0.14
WIDE = 0.30
RAIL = 0.41
STUB = 0.23
LANE = 0.40
LANE_PITCH = 0.80
SD = Row.SD

# finger sizes, as the schematic has them
MEMORY_W, MEMORY_L, CASCODE_L = 1.875, 1.0, 0.35
SENSE_CASCODE_L, COPY_CASCODE_L = 0.5, 0.5
DIODE_SWITCH_W, DUMMY_SWITCH_W = 1.0, 0.5
FEEDFORWARD_W, NODE_W, PIN_W, PIN_L = 1.25, 2.5, 4.0, 8.0

# integration nodes keep wider spaces to their shields
QUIET = ("np", "nn")

SIDES = {
    "p": {"sign": -1, "g_a": "gap", "g_b": "gbp", "x_a": "xa_xp", "x_b": "xb_xp", "c_a": "cgap", "c_b": "cgbp",
          "node": "np", "f": "fp", "j": "jp", "pin": "inp", "sum": "sump", "gate": "gcp", "out": "outp", "copy": "ycp"},
    "n": {"sign": 1, "g_a": "gan", "g_b": "gbn", "x_a": "xa_xn", "x_b": "xb_xn", "c_a": "cgan", "c_b": "cgbn",
          "node": "nn", "f": "fn", "j": "jn", "pin": "inn", "sum": "sumn", "gate": "gcn", "out": "outn", "copy": "ycn"},
}

# lanes of the side channels, counted outward from the arrays; the memory lanes end below the
# clock lines and the upper lanes start above them
EDGE = 45.0
MEMORY_LANES = ["vss", "g_a", "vss", "g_b", "vss", "x_a", "x_b", "vss", "c_a", "c_b"]
UPPER_LANES = ["vdda", "f", "vdda", "j", "vdda", "pc", "vdda", "pin", "vss", "nb"]
LONG_LANES = {10: "vdda", 11: "node", 12: "vdda", 13: "cm", 14: "vdda", 15: "pb", 16: "vdda", 17: "vx", 18: "vss",
              19: "sum"}


def lane_x(side, index):
    return SIDES[side]["sign"] * (EDGE + index * LANE_PITCH)


def side_net(side, key):
    return SIDES[side].get(key, key)



class Cell:
    """The drawing, the points where tracks land on the side lanes, and what the reports need."""

    def __init__(self):
        self.d = Drawing("integrator1")
        self.lanes = {}
        self.fingers = []
        self.gate_metal = []
        self.clock_metal = []
        self.capacitors = []

    def land(self, side, index, net, y, low="met2"):
        """A via from a track (met2), a bar (met1) or a link (met4) onto a side lane."""
        x = lane_x(side, index)
        self.lanes.setdefault((x, net), []).append(y)
        if low in ("met1", "met2"):
            track_via(self.d, x, y, low=low)
        else:
            via_stack(self.d, x, y, x, y, "met3", "met4")
        return x

    def draw_lanes(self):
        for (x, net), ys in self.lanes.items():
            wire(self.d, "met3", [(x, min(ys) - 0.2), (x, max(ys) + 0.2)], LANE)
            if net in MEMORY_GATES:
                self.gate_metal.append((x - LANE / 2, min(ys) - 0.2, x + LANE / 2, max(ys) + 0.2))


MEMORY_GATES = ("gap", "gan", "gbp", "gbn")


def track_via(d, x, y, high="met3", low="met2"):
    """A met2 track (or met1 bar) up to met3 (or met4) at a point, its landings no taller than a track."""
    if low == "met1":
        d.rect("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        d.rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    d.rect("met2", x - 0.185, y - TRACK / 2, x + 0.185, y + TRACK / 2)
    d.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    d.rect("met3", x - 0.2, y - 0.3, x + 0.2, y + 0.3)
    if high == "met4":
        d.rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        d.rect("met4", x - 0.2, y - 0.3, x + 0.2, y + 0.3)
CLOCKS = ("p1a", "p1a_n", "p2a", "p2a_n", "p1", "p2", "p1i", "p2i")


def levels(start, names):
    """(net, y) of each track upward from start; None leaves a slot empty."""
    out = []
    y = start
    for k, name in enumerate(names):
        if k:
            space = WIDE if name in QUIET or names[k - 1] in QUIET else SPACE
            y += TRACK + space
        out.append((name, y))
    return out


def stack_width(units):
    width = SD
    for lengths, gates, _ in units:
        width += (2 * sum(lengths) if len(lengths) == 2 else 2 * lengths[0]) + len(gates) * SD
    return width + 2 * (units[0][0][0] + SD)


def tracks(cell, stubs, rows, span, reach):
    """met2 tracks at their levels, with the met1 stubs of the fingers that land on them.

    reach maps a net to the (side, lane) pairs that its track ends on. Supply tracks run the whole
    span.
    """
    d = cell.d
    ys = {net: y for net, y in rows if net and net not in ("vss", "vdda")}
    for x, box, net in stubs:
        if net not in ys:
            raise ValueError(f"no track for {net}")
        y = ys[net]
        start = box[3] if y > box[1] else box[1]
        d.rect("met1", x - STUB / 2, min(start, y), x + STUB / 2, max(start, y))
        via(d, x, y)
        if net in MEMORY_GATES:
            cell.gate_metal.append((x - STUB / 2, min(start, y) - 0.16, x + STUB / 2, max(start, y) + 0.16))
    for net, y in rows:
        if net is None:
            continue
        points = [x for x, _, name in stubs if name == net]
        points += [cell.land(side, index, net, y) for side, index in reach.get(net, [])]
        if net in ("vss", "vdda"):
            points += list(span)
        if not points:
            raise ValueError(f"track {net} reaches nothing")
        wire(d, "met2", [(min(points), y), (max(points), y)], TRACK)
        if net in MEMORY_GATES:
            cell.gate_metal.append((min(points), y - TRACK / 2, max(points), y + TRACK / 2))
    return dict((net, y) for net, y in rows if net)


def supply_rail(cell, kind, y, x1, x2, lanes):
    """A tap rail from x1 to x2, its met1 carried out to the supply lanes given."""
    net = "vss" if kind == "p" else "vdda"
    rail(cell.d, kind, x1, y, x2, y + RAIL)
    for side, index in lanes:
        x = lane_x(side, index)
        cell.d.rect("met1", min(x - 0.3, x1), y, max(x + 0.3, x2), y + RAIL)
        cell.lanes.setdefault((x, net), []).append(y + RAIL / 2)
        via_stack(cell.d, x, y + RAIL / 2, x, y + RAIL / 2, "met1", "met3")


def row_block(cell, kind, y, w, units, outer, inner, reach, rail_lanes, tracked=()):
    """A stack row centred on x = 0: its rail at y, the outer tracks, the strip, the inner tracks.

    Returns the stack, the y of every track and the y where the next rail may start.
    """
    outer_rows = levels(y + RAIL + 0.46, outer)
    width = stack_width(units)
    stack = Stack(cell.d, kind, snap(-width / 2), snap(outer_rows[-1][1] + 0.95), w, units, tracked)
    inner_rows = levels(stack.y0 + w + 0.95, inner)
    span = (stack.x0 - 0.3, stack.x1 + 0.3)
    ys = tracks(cell, stack.stubs["below"], outer_rows, span, reach)
    ys.update(tracks(cell, stack.stubs["above"], inner_rows, span, reach))
    supply_rail(cell, "p" if kind == "n" else "n", y, *span, rail_lanes)
    for x in stack.stubs["rail"]:
        cell.d.rect("met1", x - STUB / 2, y + RAIL - 0.1, x + STUB / 2, stack.y0 + 0.1)
    cell.fingers += stack.fingers
    return stack, ys, inner_rows[-1][1] + 0.46


def each_side(pairs):
    """(side, lane) reach lists for nets named by side keys."""
    reach = {}
    for side in ("p", "n"):
        for key, index in pairs:
            reach.setdefault(side_net(side, key), []).append((side, index))
    return reach


def memory_array(cell, y):
    unit = (MEMORY_L, CASCODE_L)
    units = {
        "A": (unit, ("gap", "cgap", "cgap", "gap"), ("vss", "xa_xp", "np", "xa_xp", "vss")),
        "B": (unit, ("gan", "cgan", "cgan", "gan"), ("vss", "xa_xn", "nn", "xa_xn", "vss")),
        "C": (unit, ("gbp", "cgbp", "cgbp", "gbp"), ("vss", "xb_xp", "np", "xb_xp", "vss")),
        "D": (unit, ("gbn", "cgbn", "cgbn", "gbn"), ("vss", "xb_xn", "nn", "xb_xn", "vss")),
        "s": ((MEMORY_L, SENSE_CASCODE_L), ("gap", "cgap", "cgan", "gan"), ("vss", "xa_ep", "xa_cs", "xa_en", "vss")),
        "t": ((MEMORY_L, SENSE_CASCODE_L), ("gbp", "cgbp", "cgbn", "gbn"), ("vss", "xb_ep", "xb_cs", "xb_en", "vss")),
        "y": ((MEMORY_L, COPY_CASCODE_L), ("gbp", "cgbp", "cgbp", "gbp"), ("vss", "yp", "ycp", "yp", "vss")),
        "z": ((MEMORY_L, COPY_CASCODE_L), ("gbn", "cgbn", "cgbn", "gbn"), ("vss", "yn", "ycn", "yn", "vss")),
    }

    # each row ends on both halves of one cell, and every device has four units a row about the middle
    lower = [units[letter] for letter in "ABCDDCBABADCCDAB"]
    upper_row = [units[letter] for letter in "CDABBADCystzDCBAABCD"]
    reach = each_side([("g_a", 1), ("g_b", 3), ("x_a", 5), ("x_b", 6), ("c_a", 8), ("c_b", 9), ("node", 11)])
    reach["vss"] = [("p", 0), ("n", 0)]
    outer = ["vss", "gap", "vss", "gan", "vss", "gbp", "vss", "gbn", "vss", "xa_xp", "xb_xp", "vss", "xb_xn", "xa_xn",
             "vss"]
    inner = ["cgap", "cgbp", "vss", "cgbn", "cgan", "vss", "np", "vss", "nn", "vss"]
    rails = [("p", 0), ("p", 18), ("n", 0), ("n", 18)]
    tracked = {"xa_xp", "xa_xn", "xb_xp", "xb_xn"}
    low, low_ys, y = row_block(cell, "n", y, MEMORY_W, lower, outer, inner, reach, rails, tracked)
    high, high_ys, y = row_block(cell, "n", y, MEMORY_W, upper_row, outer, inner + ["ycp", "xa_cs", "xb_cs", "ycn"],
                                 reach, rails, tracked)
    return low_ys, high_ys, y


def switch(cell, x0, top, w, columns, gate, level, clock_y, reach=0.8):
    """A single nfet of L=0.15 hanging from top, columns down to their levels, gate up to its clock line.

    A column whose level is None is left for the caller. Returns the device.
    """
    d = cell.d
    row = Mos(d, "n", x0, top - w, w, 0.15, 1)
    for k, net in enumerate(columns):
        box = row.column(k)
        if level.get(net) is None:
            continue
        x, y = row.centre(k), level[net]
        d.rect("met1", x - STUB / 2, y, x + STUB / 2, box[1] + 0.1)
        via(d, x, y)
    pad = row.gate_pad(0, top=True, reach=reach, metal="met1")
    x = row.gate_centre(0)
    d.rect("met1", x - STUB / 2, pad[1], x + STUB / 2, clock_y)
    via(d, x, clock_y)
    cell.clock_metal.append((pad[0], pad[1], pad[2], clock_y + 0.16))
    return row


def mirrored(side, x0, width):
    """Left edge of a device drawn at x0 on side p, on the given side."""
    return x0 if side == "p" else -(x0 + width)


DEVICE_WIDTH = 2 * SD + 0.15

# steering, copy and sense switches of side p: left edge, width, columns, clock; side n mirrors them
SWITCHES = [(-30.0, 4.0, ("np", "sump"), "p1i"), (-28.4, 4.0, ("sump", "nn"), "p2i"),
            (-20.0, 2.0, ("outp", "ycp"), "p1"), (-18.4, 2.0, ("ycp", "vdda"), "p2i"),
            (-16.8, 2.0, ("cm", "xa_cs"), "p2i"), (-15.2, 2.0, ("xa_cs", "vdda"), "p1")]
SWITCHES_N = [(-30.0, 4.0, ("nn", "sumn"), "p1i"), (-28.4, 4.0, ("sumn", "np"), "p2i"),
              (-20.0, 2.0, ("outn", "ycn"), "p1"), (-18.4, 2.0, ("ycn", "vdda"), "p2i"),
              (-16.8, 2.0, ("cm", "xb_cs"), "p1i"), (-15.2, 2.0, ("xb_cs", "vdda"), "p2")]


def switches(cell, y, memory_ys):
    """Diode, steering, copy and sense switches above the memory array, the clock lines above them.

    The diode switches sit over their memory-gate lanes at the ends of the row, so the memory gates
    never run along the clock lines. Returns the y above the row's substrate tap.
    """
    d = cell.d
    rows = levels(y + 0.3, [None, "vss", "np", "vss", "nn", "vss", "sum", "cm", "vdda", "out"])
    landing = rows[0][1]
    at = dict(rows[1:])
    top = at["out"] + 0.5 + max(4.0, DIODE_SWITCH_W)
    clock_ys = {net: top + 2.4 + k * (TRACK + SPACE) for k, net in enumerate(CLOCKS)}
    level = {net: at[net] for net in ("np", "nn", "cm", "vdda")}
    level.update({"sump": at["sum"], "sumn": at["sum"], "outp": at["out"], "outn": at["out"]})
    level.update({net: memory_ys[net] for net in ("ycp", "xa_cs", "xb_cs", "ycn")})
    stubs = {}

    for side in ("p", "n"):
        s = SIDES[side]

        # diode switches and their dummies over the memory-gate lanes, gate columns down to a landing
        for key, index, clocks in (("g_a", 1, ("p1a", "p1a_n")), ("g_b", 3, ("p2a", "p2a_n"))):
            gate = s[key]
            lane = lane_x("p", index)
            if key == "g_a":
                x_switch = lane + 0.5 - SD / 2
                x_dummy = x_switch + DEVICE_WIDTH + 0.7
                columns = [gate, s["node"]]
            else:
                x_switch = lane - 0.5 - SD / 2 - SD - 0.15
                x_dummy = x_switch - DEVICE_WIDTH - 0.7
                columns = [s["node"], gate]
            if side == "n":
                columns.reverse()
            local = dict(level, **{gate: None})
            one = switch(cell, mirrored(side, x_switch, DEVICE_WIDTH), top, DIODE_SWITCH_W, columns, clocks[0],
                         local, clock_ys[clocks[0]], reach=1.3)
            two = switch(cell, mirrored(side, x_dummy, DEVICE_WIDTH), top, DUMMY_SWITCH_W, (gate, gate), clocks[1],
                         local, clock_ys[clocks[1]], reach=1.3)
            node = one.centre(columns.index(s["node"]))
            stubs.setdefault(s["node"], []).append(node)
            xs = [one.centre(columns.index(gate)), two.centre(0), two.centre(1)]
            for x, device in zip(xs, (one, two, two)):
                d.rect("met1", x - STUB / 2, landing, x + STUB / 2, device.y0 + 0.1)
                cell.gate_metal.append((x - STUB / 2, landing, x + STUB / 2, device.y0 + device.w))
            x_lane = lane_x(side, index)
            bar = (min(xs + [x_lane]) - 0.16, landing - 0.16, max(xs + [x_lane]) + 0.16, landing + 0.16)
            d.rect("met1", *bar)
            cell.gate_metal.append(bar)
            cell.land(side, index, gate, landing, low="met1")

        # steering, copy and sense switches
        for x0, w, columns, clock in (SWITCHES if side == "p" else SWITCHES_N):
            columns = list(columns) if side == "p" else list(columns)[::-1]
            device = switch(cell, mirrored(side, x0, DEVICE_WIDTH), top, w, columns, clock, level, clock_ys[clock])
            for k, net in enumerate(columns):
                stubs.setdefault(net, []).append(device.centre(k))

    # switch-level tracks, each with the lanes it ends on
    span = [lane_x("p", 0), lane_x("n", 0)]
    runs = [("np", at["np"], stubs["np"], [("p", 11)]), ("nn", at["nn"], stubs["nn"], [("n", 11)]),
            ("vdda", at["vdda"], stubs["vdda"] + span, [(side, i) for side in "pn" for i in (10, 12)]),
            ("sump", at["sum"], stubs["sump"], [("p", 19)]), ("sumn", at["sum"], stubs["sumn"], [("n", 19)]),
            ("cm", at["cm"], [x for x in stubs["cm"] if x < 0], [("p", 13)]),
            ("cm", at["cm"], [x for x in stubs["cm"] if x > 0], [("n", 13)]),
            ("outp", at["out"], stubs["outp"], []), ("outn", at["out"], stubs["outn"], [])]
    runs += [("vss", yy, span, [("p", 18), ("n", 18)]) for net, yy in rows[1:] if net == "vss"]
    runs += [(net, memory_ys[net], stubs[net] + [0.0], []) for net in ("ycp", "xa_cs", "xb_cs", "ycn")]
    for net, yy, xs, lanes in runs:
        points = list(xs) + [cell.land(side, index, net, yy) for side, index in lanes]
        wire(d, "met2", [(min(points), yy), (max(points), yy)], TRACK)
    for net in ("outp", "outn"):
        d.label("met2_text", net, stubs[net][0], at["out"])

    # clock lines, then a substrate tap over them
    x1, x2 = lane_x("p", 6), lane_x("n", 6)
    for net, yy in clock_ys.items():
        wire(d, "met2", [(x1, yy), (x2, yy)], TRACK)
        cell.clock_metal.append((x1, yy - TRACK / 2, x2, yy + TRACK / 2))
        d.label("met2_text", net, x1 + 0.5, yy)
    tap_y = clock_ys[CLOCKS[-1]] + 0.6
    supply_rail(cell, "p", tap_y, x1, x2, [("p", 18), ("n", 18)])
    d.label("met1_text", "vss", 0.0, tap_y + RAIL / 2)
    return tap_y + RAIL


def feedforward(cell, y):
    """Feedforward outputs of both sides and the mirror's diode, three rows of pfet stacks."""
    unit = (1.0, 0.5)
    units = {"P": (unit, ("cm", "pc", "pc", "cm"), ("vdda", "fp", "np", "fp", "vdda")),
             "N": (unit, ("cm", "pc", "pc", "cm"), ("vdda", "fn", "nn", "fn", "vdda")),
             "D": (unit, ("cm", "pc", "pc", "cm"), ("vdda", "fd", "cm", "fd", "vdda"))}

    # every row holds eight units of each side about its middle, the diode sits in the middle row
    patterns = ["PNNPPNNPPNNPPNNP", "NPPNNPPNDDDNPPNNPPN", "PNNPPNNPPNNPPNNP"]
    reach = each_side([("cm", 13), ("f", UPPER_LANES.index("f")), ("node", 11)])
    reach["pc"] = [("p", 5), ("n", 5)]
    reach["vdda"] = [("p", 0), ("n", 0)]
    for k, pattern in enumerate(patterns):
        middle = k == 1
        outer = ["cm", "vdda", "fp", "fd" if middle else "vdda", "fn"]
        inner = ["vdda", "np", "vdda", "nn", "vdda", "pc", "cm" if middle else "vdda"]
        rails = [("p", 0), ("n", 0)] + ([(side, i) for side in "pn" for i in (10, 12, 14, 16)] if k == 0 else [])
        _, _, y = row_block(cell, "p", y, FEEDFORWARD_W, [units[c] for c in pattern], outer, inner, reach, rails,
                            {"fp", "fn", "fd"})
    return y


def node_sources(cell, y):
    """Node sources of both sides with their cascodes, four rows of pfet stacks."""
    unit = (2.0, 0.5)
    units = {"P": (unit, ("pb", "pc", "pc", "pb"), ("vdda", "jp", "np", "jp", "vdda")),
             "N": (unit, ("pb", "pc", "pc", "pb"), ("vdda", "jn", "nn", "jn", "vdda"))}

    # 23 units a side: the outer rows hold one more p unit and the inner rows one more n unit, so
    # both sides share the middle row height as well as the middle
    patterns = ["PNNPPNPPNNP", "NPPNNPNNPPN", "NPPNNPNPNNPPN", "PNNPPNPPNNP"]
    reach = each_side([("j", UPPER_LANES.index("j")), ("node", 11)])
    reach["pb"] = [("p", 15), ("n", 15)]
    reach["pc"] = [("p", 5), ("n", 5)]
    reach["vdda"] = [("p", 0), ("n", 0)]
    rows = []
    for pattern in patterns:
        outer = ["pb", "vdda", "jp", "jn"]
        inner = ["vdda", "np", "vdda", "nn", "vdda", "pc"]
        stack, _, y = row_block(cell, "p", y, NODE_W, [units[c] for c in pattern], outer, inner, reach,
                                [("p", 0), ("n", 0)], {"jp", "jn"})
        rows.append(stack)
    return y, rows


def pin_row(cell, y, drains):
    """Six pin-bias fingers on one strip, drains at both ends, with a dummy on its own strip at each end."""
    d = cell.d
    outer = levels(y + RAIL + 0.46, ["nb", "vss"])
    y0 = snap(outer[-1][1] + 0.95)
    width = 7 * SD + 6 * PIN_L
    x0 = snap(-width / 2)
    row = Row(d, "n", x0, y0, PIN_W, [PIN_L] * 6, well=True)
    inner = levels(y0 + PIN_W + 0.95, ["vss", "inp", "vss", "inn", "vss"])
    ys = dict(outer + inner)
    contacts = [row.gate_centre(k) for k in range(6)]
    pads = row.bar(range(6), top=False, contacts=contacts)
    for x, pad in zip(contacts, pads):
        d.rect("met1", x - STUB / 2, ys["nb"], x + STUB / 2, pad[1])
        via(d, x, ys["nb"])
    sources = []
    for k in range(7):
        box = row.column(k)
        x = row.centre(k)
        if k % 2:
            sources.append(x)
            d.rect("met1", x - STUB / 2, y + RAIL - 0.1, x + STUB / 2, y0 + 0.1)
        else:
            net = drains[k // 2 % 2]
            d.rect("met1", x - STUB / 2, box[3] - 0.1, x + STUB / 2, ys[net])
            via(d, x, ys[net])
    for k in range(6):
        net = drains[0] if k in (0, 3, 4) else drains[1]
        cell.fingers.append(("nb", net, row.gate_centre(k), y0 + PIN_W / 2))

    # dummies, gate and both columns on the rail
    ends = []
    for x in (x0 - 0.27 - 2 * SD - PIN_L, row.x1 + 0.27):
        dummy = Mos(d, "n", x, y0, PIN_W, PIN_L, 1)
        for k in (0, 1):
            dummy.column(k)
            d.rect("met1", dummy.centre(k) - STUB / 2, y + RAIL - 0.1, dummy.centre(k) + STUB / 2, y0 + 0.1)
        dummy.tie(0, 0, top=False)
        ends += [dummy.x0, dummy.x1]
    d.rect("npc", min(ends) - 0.1, y0 - 0.72, max(ends) + 0.1, y0 - 0.15)
    d.rect("nsdm", min(ends) - 0.125, y0 - 0.125, max(ends) + 0.125, y0 + PIN_W + 0.125)
    span = (min(ends) - 0.3, max(ends) + 0.3)
    reach = {"nb": [("p", 9), ("n", 9)], "inp": [("p", 7)], "inn": [("n", 7)], "vss": [("p", 8), ("n", 8)]}
    for net, yy in outer + inner:
        xs = [x for x in contacts if net == "nb"] + [row.centre(k) for k in range(0, 7, 2) if drains[k // 2 % 2] == net]
        xs += list(span) if net == "vss" else []
        xs += [cell.land(side, index, net, yy) for side, index in reach[net]]
        wire(d, "met2", [(min(xs), yy), (max(xs), yy)], TRACK)
    supply_rail(cell, "p", y, *span, [("p", 8), ("n", 8), ("p", 18), ("n", 18)])
    return inner[-1][1] + 0.46


def pin_bias(cell, y):
    """The pin-bias units of both input stages: PNNPPN over NPPNNP, so both sides share one centroid."""
    y = pin_row(cell, y, ("inp", "inn"))
    return pin_row(cell, y, ("inn", "inp"))


# regulating amplifiers (si_cell) and pin amplifiers (input_stage)
PAIR_W, PAIR_L, LOAD_W, LOAD_L = 4.0, 1.0, 1.0, 2.0
TAIL_W, TAIL_L = 2.5, 2.0


def amplifier(d, name, tail_fingers):
    """A pmos-pair amplifier with its tail in a well of its own, as a cell whose exits end on its right edge.

    Returns the cell, its width and the y of each exit.
    """
    cell = d.child(name)
    width = 6.1

    # mirror and output nfets on a shared source
    rail(cell, "p", 0.2, 0.0, 5.9, RAIL)
    low = Mos(cell, "n", 0.6, 1.0, LOAD_W, LOAD_L, 2)
    for k in range(3):
        low.column(k)
    bar = low.gate_bar(0, 1, top=True)
    cell.rect("li", low.centre(0) - 0.085, low.y0 + LOAD_W - 0.1, bar[0] + 0.1, bar[3])
    cell.rect("met1", low.centre(1) - STUB / 2, 0.3, low.centre(1) + STUB / 2, low.y0)

    # input pair in the tail's well
    pair_y = low.y0 + LOAD_W + 1.2
    pair = Mos(cell, "p", 0.6, pair_y, PAIR_W, PAIR_L, 2, well=False)
    for k in range(3):
        pair.column(k)
    cell.rect("met1", low.centre(0) - STUB / 2, low.y0 + LOAD_W, low.centre(0) + STUB / 2, pair_y)
    out = pair.centre(2), low.centre(2)
    turn = pair_y - 0.45
    wire(cell, "met1", [(out[0], pair_y + 0.1), (out[0], turn), (out[1], turn), (out[1], low.y0 + LOAD_W - 0.1)], STUB)
    vx_pad = pair.gate_pad(0, True, 0.0, metal="met1")
    in_pad = pair.gate_pad(1, True, 0.62, metal="met1")
    cell.rect("npc", pair.gates[0][0] - 0.1, vx_pad[1] - 0.05, pair.gates[1][1] + 0.1, in_pad[3] + 0.07)
    exits = {"vss": RAIL / 2, "out": turn}
    exits["vx"] = (vx_pad[1] + vx_pad[3]) / 2
    exits["in"] = (in_pad[1] + in_pad[3]) / 2
    via(cell, pair.gate_centre(0), exits["vx"])
    via(cell, pair.gate_centre(1), exits["in"])
    via(cell, out[1], exits["out"])
    tail_rail_y = pair_y + PAIR_W + 1.55
    tail_rail = rail(cell, "n", 0.4, tail_rail_y, 5.6, tail_rail_y + RAIL)
    cell.rect("met1", pair.centre(1) - STUB / 2, pair_y + PAIR_W, pair.centre(1) + STUB / 2, tail_rail_y + 0.1)
    cell.rect("nwell", 0.22, pair_y - 0.18, 5.78, tail_rail[3] + 0.18)

    # tail source in the vdda well
    tail = Mos(cell, "p", 0.6, tail_rail_y + 2.05, TAIL_W, TAIL_L, tail_fingers, well=False)
    for k in range(tail_fingers + 1):
        tail.column(k)
    for k in range(0, tail_fingers + 1, 2):
        cell.rect("met1", tail.centre(k) - STUB / 2, tail_rail_y + 0.31, tail.centre(k) + STUB / 2, tail.y0)
    tail.gate_bar(0, tail_fingers - 1, top=True)
    x = tail.gate_centre(tail_fingers - 1) + 0.5
    bottom = tail.y0 + tail.w + tail.PAD
    cell.rect("mcon", x - 0.085, bottom, x + 0.085, bottom + 0.17)
    cell.rect("met1", x - 0.115, bottom - 0.1, x + 0.115, bottom + 0.27)
    exits["pb"] = bottom + 0.085
    via(cell, x, exits["pb"])
    top_y = tail.y0 + tail.w + 0.95
    top = rail(cell, "n", 0.4, top_y, 5.9, top_y + RAIL)
    cell.rect("met1", tail.centre(1) - STUB / 2, tail.y0 + tail.w, tail.centre(1) + STUB / 2, top_y + 0.1)
    cell.rect("nwell", 0.22, tail.y0 - 0.18, 6.08, top[3] + 0.18)
    exits["vdda"] = (top[1] + top[3]) / 2
    via(cell, 5.6, exits["vdda"])
    via(cell, 5.6, exits["vss"])
    xs = {"vss": 5.6, "out": out[1], "vx": pair.gate_centre(0), "in": pair.gate_centre(1), "pb": x, "vdda": 5.6}
    for net, y in exits.items():
        wire(cell, "met2", [(xs[net], y), (width, y)], TRACK)
    return cell, width, exits


def common_gate(d, name):
    """The input stage's common-gate nfet in four fingers, with its own substrate tap, as a cell."""
    cell = d.child(name)
    width = 5.0
    x0, y0 = 1.0, 3.6
    row = Mos(cell, "n", x0, y0, 2.5, 0.5, 4)
    bar = row.gate_bar(0, 3, top=False)
    exits = {"vss": RAIL / 2, "gate": y0 - 2.25, "pin": y0 - 1.15, "out": y0 + 3.1}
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


AMPLIFIER_EDGE = EDGE + 19 * LANE_PITCH + 3.5


def place(cell, side, block, y, nets):
    """Places an amplifier or common-gate cell outside the lanes and carries its exits off.

    nets maps an exit to ("lane", index, net), met2 straight to a long lane; ("link", index, net),
    met4 over the lanes; or ("join",), a met4 point that the caller joins. Returns those points.
    """
    d = cell.d
    child, width, exits = block
    sign = SIDES[side]["sign"]
    edge = sign * AMPLIFIER_EDGE
    if side == "p":
        d.place(child, edge - width, y)
    else:
        d.place(child, edge + width, y, mirror=True)
    points = {}
    for pin, target in nets.items():
        level = y + exits[pin]
        if target[0] == "lane":
            _, index, net = target
            x = lane_x(side, index)
            wire(d, "met2", [(edge, level), (x, level)], TRACK)
            cell.land(side, index, net, level)
            continue
        x_via = edge - sign * 1.6
        wire(d, "met2", [(edge, level), (x_via, level)], TRACK)
        track_via(d, x_via, level, "met4")
        if target[0] == "join":
            points[pin] = (x_via, level)
            continue
        _, index, net = target
        x = lane_x(side, index)
        wire(d, "met4", [(x_via, level), (x, level)], 0.3)
        cell.lanes.setdefault((x, net), []).append(level)
        via_stack(d, x, level, x, level, "met3", "met4")
    return points


def mim_on_rail(cell, x, rail_y, w, l, lanes):
    """A MIM whose bottom plate reaches down over a supply rail and is tied to it.

    The top plate is carried on met4 to the lanes given, at the middle of its height.
    """
    d = cell.d
    bottom, top = mim(d, x, rail_y + 1.2, w, l)
    d.rect("met3", bottom[0], rail_y - 0.05, bottom[2], bottom[1] + 0.1)
    step = 2.0
    k = 0
    while x + 0.5 + k * step < x + w - 0.5:
        cx = snap(x + 0.5 + k * step)
        via_stack(d, cx, rail_y + RAIL / 2, cx, rail_y + RAIL / 2, "met1", "met3")
        k += 1
    middle = snap((top[1] + top[3]) / 2)
    for side, index, net in lanes:
        lane = lane_x(side, index)
        inside = top[0] + 1.0 if lane < x else top[2] - 1.0
        wire(d, "met4", [(inside, middle), (lane, middle)], 0.6)
        cell.lanes.setdefault((lane, net), []).append(middle)
        via_stack(d, lane, middle, lane, middle, "met3", "met4")
    return top


def memory_capacitors(cell, y, gate_ys):
    """The four memory capacitors in a square under the memory array, on one vss bottom plate.

    Each half's capacitors lie on its own side, the upper ones of cell a. Their plates rise on met4
    to the gate tracks above, cell b's up the channel between the columns with vss beside them.
    """
    d = cell.d
    side_length, channel, gap = 63.2, 5.0, 2.0
    half = channel / 2
    lower, upper = y, y + side_length + gap
    top = upper + side_length
    d.rect("met3", -half - side_length - 0.14, lower - 0.14, half + side_length + 0.14, top + 0.14)
    for sign, a, b in ((-1, "gap", "gbp"), (1, "gan", "gbn")):
        x = -half - side_length if sign < 0 else half
        for net, yy in ((a, upper), (b, lower)):
            plate = mim(d, x, yy, side_length, side_length, via_pitch=1.0)[1]
            cell.capacitors.append(plate)

        # cell a rises off its plate's inner corner, cell b from its plate's top into the channel
        riser_a = sign * (half + 0.5)
        riser_b = sign * 0.9
        wire(d, "met4", [(riser_a, top - 1.0), (riser_a, gate_ys[a])], 0.6)
        d.rect("met4", sign * (half + 1.0), lower + side_length - 1.1, riser_b - sign * 0.3, lower + side_length - 0.5)
        wire(d, "met4", [(riser_b, lower + side_length - 0.8), (riser_b, gate_ys[b])], 0.6)
        for net, x_riser in ((a, riser_a), (b, riser_b)):
            track_via(d, x_riser, gate_ys[net], "met4")
            cell.gate_metal.append((x_riser - 0.3, lower, x_riser + 0.3, gate_ys[net] + 0.3))

        # vss shields beside cell b's riser
        for x_shield, start in ((sign * 1.9, lower + side_length + 0.1), (0.0, lower + side_length - 2.0)):
            d.rect("met4", x_shield - 0.2, start, x_shield + 0.2, top)
            k = 0
            while start + 0.5 + k * 2.0 < top - 0.5:
                yy = snap(start + 0.5 + k * 2.0)
                d.rect("via3", x_shield - 0.1, yy - 0.1, x_shield + 0.1, yy + 0.1)
                k += 1

    # bottom plate on the vss lanes
    for side in ("p", "n"):
        cell.lanes.setdefault((lane_x(side, 0), "vss"), []).append(top - 0.5)
    return top


def regulating_amplifiers(cell, y, block):
    """The two regulating amplifiers of each half beside the memory array, each under its own capacitor."""
    d = cell.d
    for side in ("p", "n"):
        s = SIDES[side]
        sign = s["sign"]
        edge = sign * AMPLIFIER_EDGE
        for k, (inner, cascode) in enumerate((("x_a", "c_a"), ("x_b", "c_b"))):
            base = y + k * 17.0
            nets = {"vss": ("lane", 18, "vss"), "vdda": ("lane", 16, "vdda"), "pb": ("lane", 15, "pb"),
                    "vx": ("lane", 17, "vx"), "in": ("link", 5 + k, s[inner]), "out": ("link", 8 + k, s[cascode])}
            place(cell, side, block, base, nets)
            out = base + block[2]["out"]

            # compensation capacitor over the amplifier, top plate to the output, bottom plate to vss
            x = edge + sign * 0.1 if sign > 0 else edge - 7.1
            mim(d, x, base + 5.0, 7.0, 7.0)
            x_via = edge - sign * 1.6
            d.rect("met4", x_via - 0.2, out, x_via + 0.2, base + 5.6)
            d.rect("met4", x_via, base + 5.2, edge + sign * 0.6, base + 5.6)
            ground = edge + sign * 5.6
            via_stack(d, ground, base + RAIL / 2, ground, base + RAIL / 2, "met1", "met3")
            d.rect("met3", ground - 0.25, base, ground + 0.25, base + 5.0)


def input_stages(cell, y, blocks):
    """Pin amplifier and common-gate device of each half beside the pin-bias rows, the pin amplifier's
    capacitor over the rows."""
    d = cell.d
    for side in ("p", "n"):
        s = SIDES[side]
        sign = s["sign"]
        edge = sign * AMPLIFIER_EDGE
        nets = {"vss": ("lane", 18, "vss"), "vdda": ("lane", 16, "vdda"), "pb": ("lane", 15, "pb"),
                "vx": ("lane", 17, "vx"), "in": ("link", 7, s["pin"]), "out": ("join",)}
        out = place(cell, side, blocks["input"], y, nets)["out"]
        nets = {"vss": ("lane", 18, "vss"), "out": ("lane", 19, s["sum"]), "pin": ("link", 7, s["pin"]),
                "gate": ("join",)}
        gate = place(cell, side, blocks["gate"], y + 17.0, nets)["gate"]

        # the drive net over the pin amplifier to the common gate, and across to its capacitor
        over = edge + sign * 0.8
        for point in (out, gate):
            wire(d, "met4", [point, (over, point[1])], 0.4)
        wire(d, "met4", [(over, out[1]), (over, gate[1])], 0.4)
        x = -33.0 if side == "p" else 17.0
        mim_on_rail(cell, x, y, 16.0, 16.0, [])
        wire(d, "met4", [out, (x + 1.0 if side == "p" else x + 15.0, out[1])], 0.6)


def build(path):
    cell = Cell()
    d = cell.d
    blocks = {"amplifier": amplifier(d, "amplifier", 2), "input": amplifier(d, "input_amplifier", 1),
              "gate": common_gate(d, "common_gate")}

    # memory capacitors, memory array and its switches, bottom to top
    memory_y = snap(2 * 63.2 + 2.0 + 1.75)
    low_ys, high_ys, y = memory_array(cell, memory_y)
    memory_capacitors(cell, 0.0, low_ys)
    regulating_amplifiers(cell, memory_y, blocks["amplifier"])
    y = switches(cell, y, high_ys)

    # pfet arrays in one well, each under its bias line's bypass capacitor
    feedforward_y = snap(y + 1.5)
    node_y = feedforward(cell, feedforward_y)
    y, _ = node_sources(cell, node_y)
    d.rect("nwell", -44.0, feedforward_y - 0.2, 44.0, y)
    mim_on_rail(cell, -20.0, feedforward_y, 40.0, 20.0, [("p", 5, "pc"), ("n", 5, "pc")])
    mim_on_rail(cell, -20.0, node_y, 40.0, 25.0, [("p", 15, "pb"), ("n", 15, "pb")])

    pin_y = snap(y + 1.5)
    y = pin_bias(cell, pin_y)
    input_stages(cell, pin_y, blocks)

    # vx across the top, between the two halves' amplifiers
    y = snap(max(y, pin_y + 17.0 + blocks["gate"][2]["out"]) + 1.5)
    wire(d, "met4", [(lane_x("p", 17), y), (lane_x("n", 17), y)], 0.6)
    for side in ("p", "n"):
        cell.land(side, 17, "vx", y, low="met4")
    cell.draw_lanes()

    # ports and probed nets on their lanes
    for name, side, index in (("vdda", "p", 10), ("np", "p", 11), ("nn", "n", 11), ("cm", "p", 13), ("pb", "p", 15),
                              ("vx", "p", 17), ("sump", "p", 19), ("sumn", "n", 19), ("gap", "p", 1),
                              ("gan", "n", 1), ("gbp", "p", 3), ("gbn", "n", 3)):
        ys = cell.lanes[(lane_x(side, index), name)]
        d.label("met3_text", name, lane_x(side, index), snap((min(ys) + max(ys)) / 2))
    for name, side, index in (("pc", "p", 5), ("inp", "p", 7), ("inn", "n", 7), ("nb", "p", 9)):
        ys = [y for y in cell.lanes[(lane_x(side, index), name)]]
        d.label("met3_text", name, lane_x(side, index), snap((min(ys) + max(ys)) / 2))
    d.write(path)
    return cell


GROUPS = [
    ("memory, cell a", ("gap", "xa_xp"), ("gan", "xa_xn")),
    ("memory, cell b", ("gbp", "xb_xp"), ("gbn", "xb_xn")),
    ("memory, cell a to cell b", ("gap", "xa_xp", "gan", "xa_xn"), ("gbp", "xb_xp", "gbn", "xb_xn")),
    ("sense fingers, cell a", ("gap", "xa_ep"), ("gan", "xa_en")),
    ("sense fingers, cell b", ("gbp", "xb_ep"), ("gbn", "xb_en")),
    ("copy of cell b", ("gbp", "yp"), ("gbn", "yn")),
    ("feedforward outputs", ("cm", "fp"), ("cm", "fn")),
    ("feedforward diode to outputs", ("cm", "fd"), ("cm", "fp", "cm", "fn")),
    ("node sources", ("pb", "jp"), ("pb", "jn")),
    ("pin bias", ("nb", "inp"), ("nb", "inn")),
]


def chosen(fingers, pairs):
    wanted = set(zip(pairs[::2], pairs[1::2]))
    return [(x, y) for gate, node, x, y in fingers if (gate, node) in wanted]


def centroids(cell):
    for name, first, second in GROUPS:
        a, b = chosen(cell.fingers, first), chosen(cell.fingers, second)
        dx, dy = offset(a, b)
        print(f"{name}: {len(a)} and {len(b)} fingers, centroids {dx:+.3f} um apart in x, {dy:+.3f} um in y")


def clearance(cell):
    for label, boxes in (("memory-gate metal", cell.gate_metal), ("memory capacitors", cell.capacitors)):
        gap, near, _ = nearest(boxes, cell.clock_metal)
        print(f"{label} to clock metal: {gap:.2f} um, near ({near[0]:.2f}, {near[1]:.2f})")


if __name__ == "__main__":
    drawn = build(sys.argv[1])
    if "--centroids" in sys.argv:
        centroids(drawn)
    if "--clearance" in sys.argv:
        clearance(drawn)
