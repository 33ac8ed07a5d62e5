import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import Drawing, Mos, Row, Stack, cuts, mim, rail, snap, via, via_stack, wire  # noqa: E402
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
SENSE_CASCODE_L, COPY_CASCODE_L = 0.35, 0.35
DIODE_SWITCH_W, DUMMY_SWITCH_W = 4.0, 2.0
FEEDFORWARD_W, NODE_W, PIN_W, PIN_L = 1.25, 2.5, 4.0, 8.0

# the integration nodes and the cascode bias keep wider spaces to their shields, and the two nodes
# take turns nearest the strip from row to row, so their stubs and neighbours come out even
QUIET = ("np", "nn", "pc")
NODES = (("np", "vdda", "nn"), ("nn", "vdda", "np"))

SIDES = {
    "p": {"sign": -1, "g_a": "gap", "g_b": "gbp", "x_a": "xa_xp", "x_b": "xb_xp", "c_a": "cgap", "c_b": "cgbp",
          "node": "np", "f": "fp", "j": "jp", "pin": "inp", "sum": "sump", "cs": "xa_cs"},
    "n": {"sign": 1, "g_a": "gan", "g_b": "gbn", "x_a": "xa_xn", "x_b": "xb_xn", "c_a": "cgan", "c_b": "cgbn",
          "node": "nn", "f": "fn", "j": "jn", "pin": "inn", "sum": "sumn", "cs": "xb_cs"},
}

# met3 lanes beside the arrays, counted outward from x = EDGE: the first ten serve the memory array
# below the clock lines and the pfet and pin-bias arrays above them, the rest run the whole height
EDGE = 51.0
MEMORY_LANES = ["vss", "g_a", "vss", "g_b", "vss", "x_a", "x_b", None, "c_a", "c_b"]
UPPER_LANES = ["vdda", "f", "vdda", "j", "vdda", "pc", "vdda", "pin", "vss", "nb"]
VDDA_LANES, NODE_LANE, CM_LANE, PB_LANE, VX_LANE, VSS_LANE, SUM_LANE = (10, 12, 14, 16), 11, 13, 15, 17, 18, 19
MEMORY_GATES = ("gap", "gan", "gbp", "gbn")
CLOCKS = ("p1a", "p1a_n", "p2a", "p2a_n", "p1", "p2", "p1i", "p2i")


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


def stack_width(units, dummies=True):
    fingers = [finger for unit in units for finger in unit[0]]
    if dummies:
        fingers = [fingers[0]] + fingers + [fingers[-1]]
    return sum(length for _, length in fingers) + (len(fingers) + 1) * SD


def tracks(cell, stubs, rows, span, reach, extra=None):
    """met2 tracks at their levels, with the met1 stubs of the fingers that land on them.

    reach maps a net to the (side, lane) pairs that its track ends on, extra to further x that it
    must run to. Supply tracks run the whole span.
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
        points += (extra or {}).get(net, [])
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


PIECE_GAP = 0.6


def row_block(cell, kind, y, w, pieces, outer, inner, reach, rail_lanes, tracked=(), local=(), extra=None):
    """A row of stacks centred on x = 0: its rail at y, the outer tracks, the strips, the inner tracks.

    pieces are (units, dummies) laid left to right. Returns the y of every track and the y where
    the next rail may start.
    """
    rail_net = "vss" if kind == "n" else "vdda"
    outer_rows = levels(y + RAIL + 0.46, outer)
    y0 = snap(outer_rows[-1][1] + 0.95)
    widths = [stack_width(units, dummies) for units, dummies in pieces]
    x = snap(-(sum(widths) + PIECE_GAP * (len(pieces) - 1)) / 2)
    stacks = []
    for (units, dummies), width in zip(pieces, widths):
        stacks.append(Stack(cell.d, kind, x, y0, w, units, rail_net, tracked, local, dummies))
        x = snap(x + width + PIECE_GAP)
    x1, x2 = stacks[0].x0, stacks[-1].x1
    implant = "nsdm" if kind == "n" else "psdm"
    cell.d.rect(implant, x1 - 0.125, y0 - 0.125, x2 + 0.125, y0 + w + 0.125)
    inner_rows = levels(y0 + w + 0.95, inner)
    span = (x1 - 0.3, x2 + 0.3)
    below = [stub for stack in stacks for stub in stack.stubs["below"]]
    above = [stub for stack in stacks for stub in stack.stubs["above"]]
    ys = tracks(cell, below, outer_rows, span, reach, extra)
    ys.update(tracks(cell, above, inner_rows, span, reach, extra))
    supply_rail(cell, "p" if kind == "n" else "n", y, *span, rail_lanes)
    for stack in stacks:
        for x in stack.stubs["rail"]:
            cell.d.rect("met1", x - STUB / 2, y + RAIL - 0.1, x + STUB / 2, y0 + 0.1)
        cell.fingers += stack.fingers
    return ys, inner_rows[-1][1] + 0.46


def both(index):
    return [("p", index), ("n", index)]


def each_side(pairs):
    """(side, lane) reach lists for nets named by side keys."""
    reach = {}
    for side in ("p", "n"):
        for key, index in pairs:
            reach.setdefault(side_net(side, key), []).append((side, index))
    return reach


def stacked(gates, nodes, outer_l, inner_l, cascodes, rail):
    """A unit of two outer fingers and their cascodes between: rail, outer gate, inner node, then
    the cascodes alternating drain and inner node, outer gate, rail."""
    outer, inner = gates
    node, drain = nodes
    fingers = [(outer, outer_l)] + [(inner, inner_l)] * cascodes + [(outer, outer_l)]
    columns = [rail, node] + [drain if k % 2 == 0 else node for k in range(cascodes - 1)] + [node, rail]
    bars = [("below", [0, cascodes + 1], ("gate", 0)), ("above", list(range(1, cascodes + 1)), ("gate", 0))]
    return fingers, columns, bars


def sense_strip(p, n, cascode_p, cascode_n, ep, en, cs):
    """Both sense fingers of one cell on one strip, ends on their inner nodes: ep Cp cs Cp ep Mp vss
    Mn en Cn cs Cn en."""
    fingers = [(cascode_p, SENSE_CASCODE_L)] * 2 + [(p, MEMORY_L), (n, MEMORY_L)] + [(cascode_n, SENSE_CASCODE_L)] * 2
    columns = [ep, cs, ep, "vss", en, cs, en]
    bars = [("above", [0, 1], ("column", 0)), ("below", [2], ("gate", 2)), ("below", [3], ("gate", 3)),
            ("above", [4, 5], ("column", 6))]
    return fingers, columns, bars


def swapped(names):
    """The same nets with the p and n halves exchanged."""
    pairs = {SIDES["p"][key]: SIDES["n"][key] for key in SIDES["p"] if key != "sign"}
    pairs.update({n: p for p, n in pairs.items()})
    return [pairs.get(name, name) for name in names]


def memory_array(cell, y):
    def memory(gate, cascode, node, drain):
        return stacked((gate, cascode), (node, drain), MEMORY_L, CASCODE_L, 4, "vss")

    units = {"A": memory("gap", "cgap", "xa_xp", "np"), "B": memory("gan", "cgan", "xa_xn", "nn"),
             "C": memory("gbp", "cgbp", "xb_xp", "np"), "D": memory("gbn", "cgbn", "xb_xn", "nn"),
             "y": stacked(("gbp", "cgbp"), ("yp", "ycp"), MEMORY_L, COPY_CASCODE_L, 4, "vss"),
             "z": stacked(("gbn", "cgbn"), ("yn", "ycn"), MEMORY_L, COPY_CASCODE_L, 4, "vss")}
    sense_a = sense_strip("gap", "gan", "cgap", "cgan", "xa_ep", "xa_en", "xa_cs")
    sense_b = sense_strip("gbp", "gbn", "cgbp", "cgbn", "xb_ep", "xb_en", "xb_cs")

    # each row ends on both halves of one cell, and every device has four units a row about the middle;
    # the sense strips end on their inner nodes, so they stand apart in the middle of the lower row
    lower = [([units[c] for c in "ABCDDCBA"], True), ([sense_a], False), ([sense_b], False),
             ([units[c] for c in "BADCCDAB"], True)]
    upper_row = [([units[c] for c in "CDABBADCyzDCBAABCD"], True)]
    reach = each_side([(key, MEMORY_LANES.index(key)) for key in ("g_a", "g_b", "x_a", "x_b", "c_a", "c_b")]
                      + [("node", NODE_LANE)])
    reach["vss"] = both(0)

    # each node track also runs under the other half's gate lanes, so every gate lane crosses np and nn
    # alike; the sense drains stay in the middle and rise to their switches there
    extra = {"np": [lane_x("n", 4)], "nn": [lane_x("p", 4)], "xa_cs": [-SENSE_RISER], "xb_cs": [SENSE_RISER]}
    outer = ["vss", "gap", "vss", "gan", "vss", "gbp", "vss", "gbn", "vss", "xa_xp", "xb_xp", "vss", "xb_xn", "xa_xn",
             "vss"]
    inner = ["cgap", "cgbp", "vss", "cgbn", "cgan", "vss", "np", "vss", "nn", "vss"]
    rails = both(0) + both(VSS_LANE)
    tracked = {"xa_xp", "xa_xn", "xb_xp", "xb_xn"}
    local = {"xa_ep", "xa_en", "xb_ep", "xb_en", "yp", "yn"}
    low_ys, y = row_block(cell, "n", y, MEMORY_W, lower, outer, inner + ["xa_cs", "xb_cs"], reach, rails, tracked,
                          local, extra)

    # the upper row's tracks swap the halves, so each net is as often near its strip as far from it
    high_ys, y = row_block(cell, "n", y, MEMORY_W, upper_row, swapped(outer), swapped(inner) + ["ycp", "ycn"], reach,
                           rails, tracked, local, extra)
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


# diode switches of side p: gate column, the side of its own node column, lane, clocks, twin length;
# side n mirrors them. Both node columns step JOG clear of the gate column before they drop to their
# tracks: the switch's own one, and a twin of the other node drawn alike on the gate column's far
# side, so the held gate couples to np and nn alike. The twin also runs its length further down beside
# the gate column, in place of the fringe to the switch's own diffusion that it lacks; the lengths
# bring own less other within 0.04 fF in the extraction, and cell b's is longer because its dummy
# lies 1.2 um from its own node's lane.
JOG, DUMMY_STEP, PITCH = 1.2, 1.6, SD + 0.15
DIODE_SWITCHES = {"g_a": (lane_x("p", 1) + 2.2, 1, 1, ("p1a", "p1a_n"), 3.7),
                  "g_b": (lane_x("p", 3) - 1.6, -1, 3, ("p2a", "p2a_n"), 4.6)}

# node tracks of the switch row run this far into the other half, past its outer dummies, and so do
# the clock lines
NODE_REACH = 58.5

# the sense drains rise over the rail column between a gbn and a gbp unit of the upper memory row
SENSE_RISER = 10.28


def node_column(d, x, y0, w):
    """li and met1 over no diffusion, as a switch's contact column draws them."""
    d.rect("li", x - 0.085, y0 - 0.04, x + 0.085, y0 + w + 0.04)
    cuts(d, "mcon", x - 0.085, y0 + 0.06, x + 0.085, y0 + w - 0.06)
    d.rect("met1", x - 0.115, y0, x + 0.115, y0 + w)


def diode_switch(cell, side, key, top, clock_ys, level, landing, stubs):
    """A memory gate's diode switch, its dummy and the other node's twin column, the gate down to a landing."""
    d = cell.d
    s = SIDES[side]
    gate, own = s[key], s["node"]
    other = SIDES["n" if side == "p" else "p"]["node"]
    x_gate, toward, index, clocks, twin = DIODE_SWITCHES[key]
    mirror = 1 if side == "p" else -1
    x_gate, toward = mirror * x_gate, mirror * toward
    if toward > 0:
        x0, columns = x_gate - SD / 2, [gate, own]
    else:
        x0, columns = x_gate - PITCH - SD / 2, [own, gate]
    one = switch(cell, x0, top, DIODE_SWITCH_W, columns, clocks[0], {}, clock_ys[clocks[0]], reach=1.3)
    y0 = one.y0
    node_column(d, x_gate - toward * PITCH, y0, DIODE_SWITCH_W)

    # both drops reach past both node tracks, so they are alike
    bottom = min(level[own], level[other]) - 0.16
    for net, direction, y_jog in ((own, toward, y0 - 0.35), (other, -toward, y0 - 0.35 - twin)):
        x_column, x_drop = x_gate + direction * PITCH, x_gate + direction * JOG
        d.rect("met1", x_column - STUB / 2, y_jog - STUB / 2, x_column + STUB / 2, y0 + 0.1)
        wire(d, "met1", [(x_column, y_jog), (x_drop, y_jog)], STUB)
        d.rect("met1", x_drop - STUB / 2, min(bottom, y_jog), x_drop + STUB / 2, y0 - 0.35)
        via(d, x_drop, level[net])
        stubs.setdefault(net, []).append(x_drop)

    near = x_gate + toward * (JOG + DUMMY_STEP)
    x_dummy = near - SD / 2 if toward > 0 else near - PITCH - SD / 2
    two = switch(cell, x_dummy, top, DUMMY_SWITCH_W, (gate, gate), clocks[1], {}, clock_ys[clocks[1]], reach=1.3)
    xs = [x_gate, two.centre(0), two.centre(1)]
    for x, device in zip(xs, (one, two, two)):
        d.rect("met1", x - STUB / 2, landing, x + STUB / 2, device.y0 + 0.1)
        cell.gate_metal.append((x - STUB / 2, landing, x + STUB / 2, device.y0 + device.w))
    x_lane = lane_x(side, index)
    bar = (min(xs + [x_lane]) - 0.16, landing - 0.16, max(xs + [x_lane]) + 0.16, landing + 0.16)
    d.rect("met1", *bar)
    cell.gate_metal.append(bar)
    cell.land(side, index, gate, landing, low="met1")


def switches(cell, y, low_ys, high_ys):
    """Diode, steering, copy and sense switches above the memory array, the clock lines above them.

    The memory gates reach their diode switches from lanes below, so they never run along the clock
    lines. Returns the y above the row's substrate tap.
    """
    d = cell.d

    # the node tracks lie next to the switches, where the node columns drop to them
    rows = levels(y + 0.3, [None, "vss", "sum", "cm", "vdda", "out", "cs", "vss", "nn", "vss", "np", "vss"])
    landing = rows[0][1]
    at = dict(rows[1:])
    top = rows[-1][1] + 0.5 + max(4.0, DIODE_SWITCH_W)
    clock_ys = {net: top + 2.4 + k * (TRACK + SPACE) for k, net in enumerate(CLOCKS)}
    level = {net: at[net] for net in ("np", "nn", "cm", "vdda")}
    level.update({"sump": at["sum"], "sumn": at["sum"], "outp": at["out"], "outn": at["out"], "xa_cs": at["cs"],
                  "xb_cs": at["cs"]})
    level.update({net: high_ys[net] for net in ("ycp", "ycn")})
    stubs = {}

    for side in ("p", "n"):
        for key in ("g_a", "g_b"):
            diode_switch(cell, side, key, top, clock_ys, level, landing, stubs)

        # steering, copy and sense switches
        for x0, w, columns, clock in (SWITCHES if side == "p" else SWITCHES_N):
            columns = list(columns) if side == "p" else list(columns)[::-1]
            device = switch(cell, mirrored(side, x0, DEVICE_WIDTH), top, w, columns, clock, level, clock_ys[clock])
            for k, net in enumerate(columns):
                stubs.setdefault(net, []).append(device.centre(k))

    # switch-level tracks, each with the lanes it ends on
    span = [lane_x("p", 0), lane_x("n", 0)]
    runs = [("np", at["np"], stubs["np"] + [NODE_REACH], [("p", NODE_LANE)]),
            ("nn", at["nn"], stubs["nn"] + [-NODE_REACH], [("n", NODE_LANE)]),
            ("vdda", at["vdda"], stubs["vdda"] + span, [(side, i) for side in "pn" for i in VDDA_LANES[:2]]),
            ("sump", at["sum"], stubs["sump"], [("p", SUM_LANE)]), ("sumn", at["sum"], stubs["sumn"], [("n", SUM_LANE)]),
            ("cm", at["cm"], [x for x in stubs["cm"] if x < 0], [("p", CM_LANE)]),
            ("cm", at["cm"], [x for x in stubs["cm"] if x > 0], [("n", CM_LANE)]),
            ("xa_cs", at["cs"], stubs["xa_cs"] + [-SENSE_RISER], []),
            ("xb_cs", at["cs"], stubs["xb_cs"] + [SENSE_RISER], []),
            ("outp", at["out"], stubs["outp"], []), ("outn", at["out"], stubs["outn"], [])]
    runs += [("vss", yy, span, [("p", VSS_LANE), ("n", VSS_LANE)]) for net, yy in rows[1:] if net == "vss"]
    runs += [(net, high_ys[net], stubs[net] + [0.0], []) for net in ("ycp", "ycn")]
    for net, yy, xs, lanes in runs:
        points = list(xs) + [cell.land(side, index, net, yy) for side, index in lanes]
        wire(d, "met2", [(min(points), yy), (max(points), yy)], TRACK)
    for net in ("outp", "outn"):
        d.label("met2_text", net, stubs[net][0], at["out"])

    # sense drains on met4 straight up the middle, over all four gate tracks alike
    for net, x in (("xa_cs", -SENSE_RISER), ("xb_cs", SENSE_RISER)):
        for yy in (low_ys[net], at["cs"]):
            track_via(d, x, yy, "met4")
        wire(d, "met4", [(x, low_ys[net]), (x, at["cs"])], 0.3)

    # clock lines out past the outer dummies, then a substrate tap over them
    x1, x2 = -NODE_REACH, NODE_REACH
    for net, yy in clock_ys.items():
        wire(d, "met2", [(x1, yy), (x2, yy)], TRACK)
        cell.clock_metal.append((x1, yy - TRACK / 2, x2, yy + TRACK / 2))
        d.label("met2_text", net, x1 + 0.5, yy)
    tap_y = clock_ys[CLOCKS[-1]] + 0.6
    supply_rail(cell, "p", tap_y, x1, x2, [("p", VSS_LANE), ("n", VSS_LANE)])
    d.label("met1_text", "vss", 0.0, tap_y + RAIL / 2)
    return tap_y + RAIL


def feedforward(cell, y):
    """Feedforward outputs of both sides and the mirror's diode, three rows of pfet stacks."""
    units = {"P": stacked(("cm", "pc"), ("fp", "np"), 1.0, 0.5, 2, "vdda"),
             "N": stacked(("cm", "pc"), ("fn", "nn"), 1.0, 0.5, 2, "vdda"),
             "D": stacked(("cm", "pc"), ("fd", "cm"), 1.0, 0.5, 2, "vdda")}

    # every row holds eight units of each side about its middle, the diode sits in the middle row
    patterns = ["PNNPPNNPPNNPPNNP", "NPPNNPPNDDDNPPNNPPN", "PNNPPNNPPNNPPNNP"]
    reach = each_side([("cm", CM_LANE), ("f", UPPER_LANES.index("f")), ("node", NODE_LANE)])
    reach["pc"] = both(UPPER_LANES.index("pc"))
    reach["vdda"] = both(0)
    for k, pattern in enumerate(patterns):
        middle = k == 1
        outer = ["cm", "vdda", "fp", "fd" if middle else "vdda", "fn"]
        inner = ["vdda", *NODES[k % 2], "vdda", "pc", "vdda", "cm" if middle else None]
        rails = both(0) + ([(side, i) for side in "pn" for i in VDDA_LANES] if k == 0 else [])
        _, y = row_block(cell, "p", y, FEEDFORWARD_W, [([units[c] for c in pattern], True)], outer, inner, reach,
                         rails, {"fp", "fn", "fd"})
    return y


def node_sources(cell, y):
    """Node sources of both sides with their cascodes, four rows of pfet stacks."""
    units = {"P": stacked(("pb", "pc"), ("jp", "np"), 2.0, 0.5, 2, "vdda"),
             "N": stacked(("pb", "pc"), ("jn", "nn"), 2.0, 0.5, 2, "vdda")}

    # 23 units a side: the outer rows hold one more p unit and the inner rows one more n unit, so
    # both sides share the middle row height as well as the middle
    patterns = ["PNNPPNPPNNP", "NPPNNPNNPPN", "NPPNNPNPNNPPN", "PNNPPNPPNNP"]
    reach = each_side([("j", UPPER_LANES.index("j")), ("node", NODE_LANE)])
    reach["pb"] = both(PB_LANE)
    reach["pc"] = both(UPPER_LANES.index("pc"))
    reach["vdda"] = both(0)
    for k, pattern in enumerate(patterns):
        outer = ["pb", "vdda", "jp", "jn"]
        inner = ["vdda", *NODES[k % 2], "vdda", "pc"]
        _, y = row_block(cell, "p", y, NODE_W, [([units[c] for c in pattern], True)], outer, inner, reach, both(0),
                         {"jp", "jn"})
    return y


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
    for k in range(7):
        box = row.column(k)
        x = row.centre(k)
        if k % 2:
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
    pin, vss, nb = (UPPER_LANES.index(key) for key in ("pin", "vss", "nb"))
    reach = {"nb": both(nb), "inp": [("p", pin)], "inn": [("n", pin)], "vss": both(vss)}
    for net, yy in outer + inner:
        xs = [x for x in contacts if net == "nb"] + [row.centre(k) for k in range(0, 7, 2) if drains[k // 2 % 2] == net]
        xs += list(span) if net == "vss" else []
        xs += [cell.land(side, index, net, yy) for side, index in reach[net]]
        wire(d, "met2", [(min(xs), yy), (max(xs), yy)], TRACK)
    supply_rail(cell, "p", y, *span, both(vss) + both(VSS_LANE))
    return inner[-1][1] + 0.46


def pin_bias(cell, y):
    """The pin-bias units of both input stages: PNNPPN over NPPNNP, so both sides share one centroid."""
    y = pin_row(cell, y, ("inp", "inn"))
    return pin_row(cell, y, ("inn", "inp"))


# regulating amplifiers (si_cell) and pin amplifiers (input_stage)
LOAD_W, LOAD_L, TAIL_W, TAIL_L = 1.0, 2.0, 2.5, 2.0
REGULATING_PAIR_W, PIN_PAIR_W, PAIR_L = 3.0, 4.0, 1.0


def amplifier(d, name, tail_fingers, pair_fingers):
    """A pmos-pair amplifier, its tail in a well of its own, as a cell whose exits end on its right edge.

    With two fingers a side the pair runs F R R F on one strip. Returns the cell, its width and the
    y of each exit.
    """
    cell = d.child(name)
    width = 6.8
    double = pair_fingers == 2
    pair_w = REGULATING_PAIR_W if double else PIN_PAIR_W

    # mirror and output nfets on a shared source, the diode on the left for one finger a side and
    # on the right for two
    rail(cell, "p", 0.2, 0.0, width - 0.2, RAIL)
    low = Mos(cell, "n", 0.6, 1.0, LOAD_W, LOAD_L, 2)
    for k in range(3):
        low.column(k)
    diode, output = (2, 0) if double else (0, 2)
    bar = low.gate_bar(0, 1, top=True)
    x = low.centre(diode)
    cell.rect("li", min(x - 0.085, bar[2] - 0.1), low.y0 + LOAD_W - 0.1, max(x + 0.085, bar[0] + 0.1), bar[3])
    cell.rect("met1", low.centre(1) - STUB / 2, 0.3, low.centre(1) + STUB / 2, low.y0)

    pair_y = 3.9 if double else 3.2
    pair = Mos(cell, "p", 0.6, pair_y, pair_w, PAIR_L, 2 * pair_fingers, well=False)
    for k in range(2 * pair_fingers + 1):
        pair.column(k)
    top = pair_y + pair_w
    if double:
        out_y = 2.6
        for x in (pair.centre(0), pair.centre(4), low.centre(output)):
            cell.rect("met1", x - STUB / 2, min(out_y, low.y0 + LOAD_W), x + STUB / 2, max(out_y, pair_y) + 0.1)
            via(cell, x, out_y)
        wire(cell, "met1", [(pair.centre(2), pair_y + 0.1), (pair.centre(2), 3.2), (low.centre(diode), 3.2),
                            (low.centre(diode), low.y0 + LOAD_W - 0.1)], STUB)
        vx_pad = pair.bar([1, 2], top=False, contacts=[pair.gate_centre(1)])[0]
        in_pad = pair.bar([0, 3], top=True, contacts=[pair.gate_centre(0)])[0]
        tails = [pair.centre(1), pair.centre(3)]
        xs = {"out": pair.centre(0), "vx": pair.gate_centre(1), "in": pair.gate_centre(0)}
        cell.rect("npc", pair.x0 - 0.1, pair_y - 0.72, pair.x1 + 0.1, pair_y - 0.15)
        cell.rect("npc", pair.x0 - 0.1, top + 0.15, pair.x1 + 0.1, top + 0.72)
    else:
        out_y = 2.75
        cell.rect("met1", low.centre(0) - STUB / 2, low.y0 + LOAD_W, low.centre(0) + STUB / 2, pair_y)
        out = pair.centre(2), low.centre(2)
        wire(cell, "met1", [(out[0], pair_y + 0.1), (out[0], out_y), (out[1], out_y), (out[1], low.y0 + LOAD_W - 0.1)],
             STUB)
        via(cell, out[1], out_y)
        vx_pad = pair.gate_pad(0, True, 0.0, metal="met1")
        in_pad = pair.gate_pad(1, True, 0.62, metal="met1")
        cell.rect("npc", pair.gates[0][0] - 0.1, vx_pad[1] - 0.05, pair.gates[1][1] + 0.1, in_pad[3] + 0.07)
        tails = [pair.centre(1)]
        xs = {"out": out[1], "vx": pair.gate_centre(0), "in": pair.gate_centre(1)}
    exits = {"vss": RAIL / 2, "out": out_y, "vx": (vx_pad[1] + vx_pad[3]) / 2, "in": (in_pad[1] + in_pad[3]) / 2}
    via(cell, xs["vx"], exits["vx"])
    via(cell, xs["in"], exits["in"])

    # the pair's well on its own tap, which is the tail node
    tail_rail_y = top + 1.55
    tail_rail = rail(cell, "n", 0.4, tail_rail_y, width - 0.5, tail_rail_y + RAIL)
    for x in tails:
        cell.rect("met1", x - STUB / 2, top, x + STUB / 2, tail_rail_y + 0.1)
    cell.rect("nwell", 0.22, pair_y - 0.18, max(pair.x1 + 0.18, width - 0.32), tail_rail[3] + 0.18)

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
    xs["pb"] = x
    via(cell, x, exits["pb"])
    top_y = tail.y0 + tail.w + 0.95
    top_rail = rail(cell, "n", 0.4, top_y, width - 0.2, top_y + RAIL)
    cell.rect("met1", tail.centre(1) - STUB / 2, tail.y0 + tail.w, tail.centre(1) + STUB / 2, top_y + 0.1)
    cell.rect("nwell", 0.22, tail.y0 - 0.18, width - 0.02, top_rail[3] + 0.18)
    exits["vdda"] = (top_rail[1] + top_rail[3]) / 2
    xs["vss"] = xs["vdda"] = width - 0.5
    via(cell, width - 0.5, exits["vdda"])
    via(cell, width - 0.5, exits["vss"])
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


AMPLIFIER_EDGE = EDGE + SUM_LANE * LANE_PITCH + 3.5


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

    # vss between the upper and lower plates of each column
    for sign in (-1, 1):
        x1, x2 = sorted((sign * (half + 0.3), sign * (half + side_length - 0.3)))
        middle = lower + side_length + gap / 2
        d.rect("met4", x1, middle - 0.2, x2, middle + 0.2)
        k = 0
        while x1 + 0.5 + k * 2.0 < x2 - 0.5:
            x = snap(x1 + 0.5 + k * 2.0)
            d.rect("via3", x - 0.1, middle - 0.1, x + 0.1, middle + 0.1)
            k += 1

    # bottom plate on the vss lanes
    for side in ("p", "n"):
        cell.lanes.setdefault((lane_x(side, 0), "vss"), []).append(top - 0.5)
    return top


SUPPLIES = {"vss": ("lane", VSS_LANE, "vss"), "vdda": ("lane", VDDA_LANES[-1], "vdda"), "pb": ("lane", PB_LANE, "pb"),
            "vx": ("lane", VX_LANE, "vx")}


def regulating_amplifiers(cell, y, block):
    """The two regulating amplifiers of each half beside the memory array, each under its own capacitor."""
    d = cell.d
    for side in ("p", "n"):
        s = SIDES[side]
        sign = s["sign"]
        edge = sign * AMPLIFIER_EDGE
        for k, (inner, cascode) in enumerate((("x_a", "c_a"), ("x_b", "c_b"))):
            base = y + k * 18.0
            nets = dict(SUPPLIES, **{"in": ("link", MEMORY_LANES.index(inner), s[inner]),
                                     "out": ("link", MEMORY_LANES.index(cascode), s[cascode])})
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
        pin = UPPER_LANES.index("pin")
        nets = dict(SUPPLIES, **{"in": ("link", pin, s["pin"]), "out": ("join",)})
        out = place(cell, side, blocks["input"], y, nets)["out"]
        nets = {"vss": SUPPLIES["vss"], "out": ("lane", SUM_LANE, s["sum"]), "pin": ("link", pin, s["pin"]),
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
    blocks = {"amplifier": amplifier(d, "amplifier", 2, 2), "input": amplifier(d, "input_amplifier", 1, 1),
              "gate": common_gate(d, "common_gate")}

    # memory capacitors, memory array and its switches, bottom to top
    memory_y = snap(2 * 63.2 + 2.0 + 1.75)
    low_ys, high_ys, y = memory_array(cell, memory_y)
    memory_capacitors(cell, 0.0, low_ys)
    regulating_amplifiers(cell, memory_y, blocks["amplifier"])
    y = switches(cell, y, low_ys, high_ys)

    # pfet arrays in one well, each under its bias line's bypass capacitor
    feedforward_y = snap(y + 1.5)
    node_y = feedforward(cell, feedforward_y)
    y = node_sources(cell, node_y)
    d.rect("nwell", -EDGE + 1.0, feedforward_y - 0.2, EDGE - 1.0, y)
    pc = UPPER_LANES.index("pc")
    mim_on_rail(cell, -20.0, feedforward_y, 40.0, 20.0, [(side, pc, "pc") for side in "pn"])
    mim_on_rail(cell, -20.0, node_y, 40.0, 25.0, [(side, PB_LANE, "pb") for side in "pn"])

    pin_y = snap(y + 1.5)
    y = pin_bias(cell, pin_y)
    input_stages(cell, pin_y, blocks)

    # vx across the top, between the two halves' amplifiers
    y = snap(max(y, pin_y + 17.0 + blocks["gate"][2]["out"]) + 1.5)
    wire(d, "met4", [(lane_x("p", VX_LANE), y), (lane_x("n", VX_LANE), y)], 0.6)
    for side in ("p", "n"):
        cell.land(side, VX_LANE, "vx", y, low="met4")
    cell.draw_lanes()

    # ports and probed nets on their lanes
    labels = [("vdda", "p", VDDA_LANES[0]), ("np", "p", NODE_LANE), ("nn", "n", NODE_LANE), ("cm", "p", CM_LANE),
              ("pb", "p", PB_LANE), ("vx", "p", VX_LANE), ("sump", "p", SUM_LANE), ("sumn", "n", SUM_LANE)]
    labels += [(side_net(side, key), side, MEMORY_LANES.index(key)) for side in "pn" for key in ("g_a", "g_b")]
    labels += [(side_net(side, key), side, UPPER_LANES.index(key)) for side, key in
               (("p", "pc"), ("p", "pin"), ("n", "pin"), ("p", "nb"))]
    for name, side, index in labels:
        ys = cell.lanes[(lane_x(side, index), name)]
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
        dx, dy = (round(value, 3) + 0.0 for value in offset(a, b))
        print(f"{name}: {len(a)} and {len(b)} fingers, centroids {dx:+.3f} um apart in x, {dy:+.3f} um in y")


def clearance(cell):
    for label, boxes in (("memory-gate metal", cell.gate_metal), ("memory capacitors", cell.capacitors)):
        gap, near, clock = nearest(boxes, cell.clock_metal)
        x = min(max((clock[0] + clock[2]) / 2, near[0]), near[2])
        y = min(max((clock[1] + clock[3]) / 2, near[1]), near[3])
        print(f"{label} to clock metal: {gap:.2f} um, near ({x:.2f}, {y:.2f})")


if __name__ == "__main__":
    drawn = build(sys.argv[1])
    if "--centroids" in sys.argv:
        centroids(drawn)
    if "--clearance" in sys.argv:
        clearance(drawn)
