import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from devices import Drawing, Mos, cuts, tap, via_stack  # noqa: E402

UNIT_W = 0.5
UNIT_L = 20.0
PITCH = 0.8
DUMMY_PITCH = 1.0
TRACK_PITCH = 0.5
LINE_PITCH = 0.5
ARRAY_X = 1.5

# track order over each gate region, nearest the contact column first
GROUPS = ["diode", "bit0", "bit1", "bit2", "bit3", "bit4", "fixed"]


def centre_map():
    """The 32 output units of the central block, bottom to top.

    Pair k holds the two places k and a half pitches from the block centre, so every group with a
    pair is centred exactly; bit0 and fixed share the innermost pair.
    """
    pairs = {0: ("bit0", "fixed"), 8: ("bit1", "bit1")}
    for k in (4, 12):
        pairs[k] = ("bit2", "bit2")
    for k in (2, 6, 10, 14):
        pairs[k] = ("bit3", "bit3")
    for k in range(1, 16, 2):
        pairs[k] = ("bit4", "bit4")
    below = [pairs[k][0] for k in range(15, -1, -1)]
    above = [pairs[k][1] for k in range(16)]
    return below + above


# strips of each block, bottom to top; the n-tap rows between blocks reach 14.9 um (LU.3), so
# a block with taps on both sides may hold at most 35 strips
BLOCKS = [
    ["diode"] * 24,
    ["diode"] * 25,
    ["diode"] + centre_map() + ["diode"],
    ["diode"] * 25,
    ["diode"] * 24,
]


def mcon(d, x, y):
    d.rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def via(d, x, y):
    via_stack(d, x - 0.16, y - 0.16, x + 0.16, y + 0.16, "met1", "met2")


def poly_contacts(d, x1, x2, y):
    """A row of poly contacts from x1 to x2 with licon bottoms at y, with npc and li over them."""
    cuts(d, "licon", x1, y, x2, y + 0.17)
    d.rect("npc", x1 - 0.1, y - 0.1, x2 + 0.1, y + 0.27)
    d.rect("li", x1, y, x2, y + 0.17)


class Array:
    """Strips of four series pfets W=0.5 L=20 stacked up the page, gates in shared poly sheets."""

    def __init__(self, d, x0):
        self.d = d
        self.x0 = x0
        self.column_left = [x0 + k * (Mos.SD + UNIT_L) for k in range(5)]
        self.gate_left = [x + Mos.SD for x in self.column_left[:4]]
        self.x1 = self.column_left[4] + Mos.SD
        self.tracks = {}

    def track_x(self, position, group):
        return self.column_left[position] - 0.6 - TRACK_PITCH * GROUPS.index(group)

    def touch(self, position, group, y):
        key = (position, group)
        x = self.track_x(position, group)
        low, high = self.tracks.get(key, (y, y))
        self.tracks[key] = (min(low, y), max(high, y))
        return x

    def strip(self, y0, group):
        d = self.d
        mos = Mos(d, "p", self.x0, y0, UNIT_W, UNIT_L, 4)
        mos.column(0)
        yc = y0 + UNIT_W / 2
        for position in range(1, 5):
            mos.column(position, "li")
            if position < 4 and group in ("bit0", "fixed"):
                continue
            net = "diode" if position == 4 and group == "diode" else group
            x = self.touch(position, net, yc)
            centre = self.column_left[position] + Mos.SD / 2
            d.rect("li", x - 0.135, yc - 0.085, centre, yc + 0.085)
            mcon(d, x, yc)
        return mos

    def dummy(self, y0, tap_edge):
        """A strip with every terminal on vdda, its gates joined by a bar on the side of the tap row.

        It has poly of its own, so it sits one DUMMY_PITCH from the array for poly spacing.
        """
        d = self.d
        mos = Mos(d, "p", self.x0, y0, UNIT_W, UNIT_L, 4)
        above = tap_edge > y0
        if above:
            bar = (y0 + UNIT_W + 0.13, y0 + UNIT_W + 0.5)
            licon = y0 + UNIT_W + 0.25
        else:
            bar = (y0 - 0.5, y0 - 0.13)
            licon = y0 - 0.42
        d.rect("poly", self.gate_left[0], bar[0], self.gate_left[3] + UNIT_L, bar[1])
        for k in range(4):
            left = self.gate_left[k]
            poly_contacts(d, left + 0.2, left + UNIT_L - 0.2, licon)
        d.rect("li", self.x0 + 0.06, licon, self.x1 - 0.06, licon + 0.17)
        for position in range(5):
            mos.column(position, "li")
            centre = self.column_left[position] + Mos.SD / 2
            d.rect("li", centre - 0.085, y0 + UNIT_W / 2, centre + 0.085, tap_edge)

    def sheet(self, low, high, bars):
        """Poly over the gates of strips from diffusion edge low to high, and unit_gate bars at the given ends."""
        d = self.d
        for left in self.gate_left:
            d.rect("poly", left, low - 0.13, left + UNIT_L, high + 0.13)

        # the bars cross the contact columns 0.13 clear of their diffusion (poly.4) and keep their
        # contacts 0.25 from it (licon.9)
        x_gate = self.track_x(4, "diode")
        for end in bars:
            if end == "top":
                d.rect("poly", self.gate_left[0], high + 0.13, self.gate_left[3] + UNIT_L, high + 0.5)
                y = high + 0.25
            else:
                d.rect("poly", self.gate_left[0], low - 0.5, self.gate_left[3] + UNIT_L, low - 0.13)
                y = low - 0.42
            poly_contacts(d, x_gate - 1.0, x_gate + 0.4, y)
            mcon(d, x_gate, y + 0.085)
            self.touch(4, "diode", y + 0.085)

    def tap_row(self, y):
        tap(self.d, "n", self.x0 - 0.5, y, self.x1 + 0.5, y + 0.34)
        cuts(self.d, "mcon", self.x0 - 0.45, y + 0.06, self.x0 + 0.2, y + 0.28)


def draw_array(d):
    """The unit array, its bottom tap row at y = 0."""
    array = Array(d, ARRAY_X)
    gap = 0.80
    array.tap_row(0.0)
    edge = 0.34

    strips = []
    dummy_low = edge + gap
    array.dummy(dummy_low, edge)
    y = dummy_low + DUMMY_PITCH
    for index, block in enumerate(BLOCKS):
        first = y
        for group in block:
            strips.append((y, group))
            array.strip(y, group)
            y += PITCH
        last = y - PITCH + UNIT_W
        bars = []
        if index > 0:
            bars.append("bottom")
        if index < len(BLOCKS) - 1:
            bars.append("top")
        array.sheet(first, last, bars)
        d.rect("psdm", array.x0 - 0.125, first - 0.125, array.x1 + 0.125, last + 0.125)
        if index < len(BLOCKS) - 1:
            row = last + gap
            array.tap_row(row)
            y = row + 0.34 + 0.3 + 0.5
        else:
            dummy_high = last - UNIT_W + DUMMY_PITCH
            row = dummy_high + UNIT_W + gap
            array.dummy(dummy_high, row)
            d.rect("psdm", array.x0 - 0.125, last, array.x1 + 0.125, dummy_high + UNIT_W + 0.125)
            array.tap_row(row)
            array.top = row + 0.34
    d.rect("psdm", array.x0 - 0.125, dummy_low - 0.125, array.x1 + 0.125, dummy_low + DUMMY_PITCH)
    d.rect("nwell", array.x0 - 0.9, -0.3, array.x1 + 0.8, array.top + 0.3)
    array.strips = strips
    return array


def switch_row(d, x0, y0, gates, drains, lines, gate_lines, out_y):
    """Steering nfets W=20 L=0.5, four fingers of W=5 each, sharing out columns along one row."""
    count = 4 * len(gates)
    row = Mos(d, "n", x0, y0, 5.0, 0.5, count)
    for k in range(count + 1):
        row.column(k)
        cx = row.columns[k][0] + Mos.SD / 2
        if k % 2 == 0:
            via(d, cx, out_y)
        else:
            y = lines[drains[k // 4]]
            d.rect("met1", cx - 0.115, y0 + 5.0, cx + 0.115, y)
            via(d, cx, y)
    for switch, net in enumerate(gates):
        row.gate_bar(4 * switch, 4 * switch + 3, top=False)
        x = sum(row.gates[4 * switch]) / 2
        mcon(d, x, y0 - 0.385)
        y = gate_lines[net]
        d.rect("met1", x - 0.15, y, x + 0.15, y0 - 0.24)
        via(d, x, y)
    d.rect("npc", row.gates[0][0] - 0.1, y0 - 0.62, row.gates[-1][1] + 0.1, y0 - 0.15)
    return row


def inverter(d, x0, yp, yn, input_line, output_line, input_end):
    """A static inverter, pfet below and nfet above on one gate, its input contact left of the sources."""
    pfet = Mos(d, "p", x0, yp, 1.0, 0.5, 1)
    nfet = Mos(d, "n", x0, yn, 1.0, 0.5, 1)
    left, right = pfet.gates[0]
    d.rect("poly", left, yp + 1.0, right, yn)
    yc = yp + 1.5
    d.rect("poly", x0 - 0.43, yc - 0.135, left + 0.2, yc + 0.135)
    d.rect("licon", x0 - 0.35, yc - 0.085, x0 - 0.18, yc + 0.085)
    d.rect("npc", x0 - 0.45, yc - 0.185, x0 - 0.08, yc + 0.185)
    d.rect("li", x0 - 0.43, yc - 0.12, x0 - 0.10, yc + 0.12)
    mcon(d, x0 - 0.265, yc)
    d.rect("met1", x0 - 0.415, input_end, x0 - 0.115, input_line)
    via(d, x0 - 0.265, input_line)
    pfet.column(0, "li")
    nfet.column(0, "li")
    pfet.column(1)
    nfet.column(1)
    cx = x0 + 0.935
    d.rect("met1", cx - 0.115, yp, cx + 0.115, output_line)
    via(d, cx, output_line)
    return pfet, nfet


def main(path):
    d = Drawing("trim_dac")
    array = draw_array(d)
    x_right = array.x1 + 0.8
    stripe = (array.x0 - 0.6, array.x0 + 0.26)

    # drain lines under the array, the diode's being unit_gate
    drain_lines = {group: -1.5 - LINE_PITCH * GROUPS.index(group) for group in GROUPS}
    ends = {group: [array.track_x(4, group)] for group in GROUPS}

    # steering rows and the reference sink
    y_switch = drain_lines["fixed"] - 0.9 - 5.0
    gate_nets = ["trim0", "trim1", "trim2", "trim3", "trim4_n",
                 "trim0_n", "trim1_n", "trim2_n", "trim3_n", "trim4", "vdda"]
    tap_high = y_switch - 1.0
    gate_lines = {net: tap_high - 0.34 - 0.8 - LINE_PITCH * k for k, net in enumerate(gate_nets)}
    bits = ["bit0", "bit1", "bit2", "bit3", "bit4"]
    y_outp = y_switch + 3.5
    y_outn = y_switch + 1.5
    outp_row = switch_row(d, 28.0, y_switch, ["trim0", "trim1", "trim2", "trim3", "trim4_n"],
                          bits, drain_lines, gate_lines, y_outp)
    outn_row = switch_row(d, 46.0, y_switch, ["trim0_n", "trim1_n", "trim2_n", "trim3_n", "trim4", "vdda"],
                          bits + ["fixed"], drain_lines, gate_lines, y_outn)
    for k in range(1, len(outp_row.columns), 2):
        ends[bits[k // 4]].append(outp_row.columns[k][0] + Mos.SD / 2)
    for k in range(1, len(outn_row.columns), 2):
        ends[(bits + ["fixed"])[k // 4]].append(outn_row.columns[k][0] + Mos.SD / 2)

    sink = Mos(d, "n", 3.0, y_switch, 4.0, 8.0, 1)
    sink.column(0, "li")
    d.rect("li", 3.06, tap_high, 3.23, y_switch)
    sink.column(1)
    x_sink = sink.columns[1][0] + Mos.SD / 2
    d.rect("met1", x_sink - 0.115, y_switch + 4.0, x_sink + 0.115, drain_lines["diode"])
    via(d, x_sink, drain_lines["diode"])
    ends["diode"].append(x_sink)
    sink.gate_pad(0, top=False)
    x_nb = sum(sink.gates[0]) / 2
    mcon(d, x_nb, y_switch - 0.385)

    # drain tracks down to their lines
    for group in GROUPS:
        x = array.track_x(4, group)
        high = array.tracks[(4, group)][1]
        y = drain_lines[group]
        d.rect("met1", x - 0.13, y, x + 0.13, high + 0.145)
        via(d, x, y)
        d.rect("met2", min(ends[group]) - 0.16, y - 0.16, max(ends[group]) + 0.16, y + 0.16)

    # outputs to the right edge
    for y, row in ((y_outp, outp_row), (y_outn, outn_row)):
        d.rect("met2", row.columns[0][0], y - 0.16, x_right - 0.3, y + 0.16)
        via(d, x_right - 0.3, y)
    d.pin("outp", x_right - 0.6, y_outp - 0.3, x_right, y_outp + 0.3)
    d.pin("outn", x_right - 0.6, y_outn - 0.3, x_right, y_outn + 0.3)

    # substrate tap under the steering rows
    tap(d, "p", 2.5, tap_high - 0.34, 66.0, tap_high)

    # inverters with their own taps
    tap_low = gate_lines["vdda"] - 0.7
    y_n = tap_low - 0.34 - 0.5 - 1.0
    y_p = y_n - 2.0
    y_ntap = y_p - 1.34
    bottom = y_ntap - 0.3 - 0.6
    tap(d, "p", 12.0, tap_low - 0.34, 25.5, tap_low)
    inverter_x = [14.0 + 2.5 * k for k in range(5)]
    for k, x0 in enumerate(inverter_x):
        inverter(d, x0, y_p, y_n, gate_lines[f"trim{k}"], gate_lines[f"trim{k}_n"], bottom)
        d.rect("li", x0 + 0.06, y_ntap + 0.34, x0 + 0.23, y_p)
        d.rect("li", x0 + 0.06, y_n + 1.0, x0 + 0.23, tap_low - 0.34)
        d.pin(f"trim{k}", x0 - 0.415, bottom, x0 - 0.115, bottom + 0.5)
    tap(d, "n", inverter_x[0] - 0.7, y_ntap, inverter_x[-1] + 1.4, y_ntap + 0.34)
    d.rect("nwell", inverter_x[0] - 1.0, y_ntap - 0.3, inverter_x[-1] + 1.7, y_p + 1.18)
    d.rect("li", stripe[0], y_ntap, inverter_x[0] - 0.7, y_ntap + 0.34)
    cuts(d, "mcon", stripe[0] + 0.05, y_ntap + 0.06, stripe[1] - 0.05, y_ntap + 0.28)

    # ground and bias from the bottom edge
    x_vss = 12.3
    d.rect("met1", x_vss - 0.15, bottom, x_vss + 0.15, tap_high)
    mcon(d, x_vss, tap_high - 0.17)
    mcon(d, x_vss, tap_low - 0.17)
    d.pin("vss", x_vss - 0.15, bottom, x_vss + 0.15, bottom + 0.5)
    d.rect("met1", x_nb - 0.15, bottom, x_nb + 0.15, y_switch - 0.24)
    d.pin("nb", x_nb - 0.15, bottom, x_nb + 0.15, bottom + 0.5)

    # vdda stripe, gate line of the fixed switch and top rail
    d.rect("met1", stripe[0], y_ntap, stripe[1], array.top)
    x_stripe = (stripe[0] + stripe[1]) / 2
    via(d, x_stripe, gate_lines["vdda"])

    # tap tracks over the gates
    for (position, group), (low, high) in array.tracks.items():
        if position == 4:
            continue
        x = array.track_x(position, group)
        d.rect("met1", x - 0.13, low - 0.145, x + 0.13, high + 0.145)

    # gate lines
    points = {net: [] for net in gate_nets}
    for k, x0 in enumerate(inverter_x):
        points[f"trim{k}"].append(x0 - 0.265)
        points[f"trim{k}_n"].append(x0 + 0.935)
    for row, nets in ((outp_row, ["trim0", "trim1", "trim2", "trim3", "trim4_n"]),
                      (outn_row, ["trim0_n", "trim1_n", "trim2_n", "trim3_n", "trim4", "vdda"])):
        for switch, net in enumerate(nets):
            points[net].append(sum(row.gates[4 * switch]) / 2)
    points["vdda"].append(x_stripe)
    for net, xs in points.items():
        y = gate_lines[net]
        d.rect("met2", min(xs) - 0.16, y - 0.16, max(xs) + 0.16, y + 0.16)

    d.rect("met1", stripe[0], array.top - 0.34, array.x1 + 0.5, array.top)
    cuts(d, "mcon", array.x0 + 0.5, array.top - 0.28, array.x1 + 0.3, array.top - 0.06)
    d.pin("vdda", array.x0 + 30, array.top - 0.34, array.x0 + 32, array.top)

    d.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
