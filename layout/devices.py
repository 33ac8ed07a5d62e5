import math

import klayout.db as db

GRID = 0.005

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li_text": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_text": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_text": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_text": (70, 5),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_text": (71, 5),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
}

# cut sizes, spacings and the metal around them below and above
CUTS = {
    "licon": (0.17, 0.17),
    "mcon": (0.17, 0.19),
    "via": (0.15, 0.17),
    "via2": (0.20, 0.20),
    "via3": (0.20, 0.20),
}
STACK = [("li", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3"), ("met3", "via3", "met4")]
ENCLOSURE = {
    "mcon": (0.0, 0.06),
    "via": (0.085, 0.085),
    "via2": (0.085, 0.085),
    "via3": (0.09, 0.065),
}
WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30}
AREA = {"met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24}


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    """A top cell and its layers, in um."""

    def __init__(self, name, parent=None):
        if parent is None:
            self.layout = db.Layout()
            self.layout.dbu = 0.001
        else:
            self.layout = parent.layout
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

    def child(self, name):
        """A cell of the same layout, to be placed with place()."""
        return Drawing(name, self)

    def place(self, child, x, y, mirror=False):
        """An instance of a child cell at (x, y), mirrored about the y axis if asked."""
        code = db.DTrans.M90 if mirror else db.DTrans.R0
        trans = db.DTrans(code, db.DVector(snap(x), snap(y)))
        self.cell.insert(db.DCellInstArray(child.cell.cell_index(), trans))

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        if x2 - x1 < GRID or y2 - y1 < GRID:
            raise ValueError(f"empty {layer} box {x1} {y1} {x2} {y2}")
        self.cell.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def pin(self, name, x1, y1, x2, y2, metal="met1"):
        """A port: metal, its pin shape and its label, in the top cell."""
        self.rect(metal, x1, y1, x2, y2)
        if metal == "met1":
            self.rect("met1_pin", x1, y1, x2, y2)
        self.label(f"{metal}_text", name, (x1 + x2) / 2, (y1 + y2) / 2)

    def write(self, path):
        self.layout.write(str(path))


def cut_count(length, size, space):
    # a small epsilon, so that an exact fit is not lost to rounding
    return max(1, int((length - size) / (size + space) + 1e-6) + 1)


def cuts(d, layer, x1, y1, x2, y2):
    """An array of cuts centred in a box that already allows for the enclosures."""
    size, space = CUTS[layer]
    across = cut_count(x2 - x1, size, space)
    up = cut_count(y2 - y1, size, space)
    pitch = size + space
    left = snap((x1 + x2) / 2 - (across * pitch - space) / 2)
    bottom = snap((y1 + y2) / 2 - (up * pitch - space) / 2)
    for i in range(across):
        for j in range(up):
            x = left + i * pitch
            y = bottom + j * pitch
            d.rect(layer, x, y, x + size, y + size)


def via_stack(d, x1, y1, x2, y2, low, high):
    """Vias from metal low up to metal high over a box, with each metal drawn over it."""
    names = [metal for metal, _, _ in STACK] + ["met4"]
    start, stop = names.index(low), names.index(high)
    for lower, cut, upper in STACK[start:stop]:
        below, above = ENCLOSURE[cut]
        size = CUTS[cut][0]
        margin = max(below, above)
        width = max(x2 - x1, size + 2 * margin)
        height = max(y2 - y1, size + 2 * margin)
        smallest = math.sqrt(max(AREA[lower], AREA[upper]))
        if width * height < max(AREA[lower], AREA[upper]):
            width, height = max(width, smallest + GRID), max(height, smallest + GRID)
        cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
        box = (cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2)
        d.rect(lower, *box)
        d.rect(upper, *box)
        cuts(d, cut, box[0] + margin, box[1] + margin, box[2] - margin, box[3] - margin)


class Row:
    """Gate fingers of their own lengths on one diffusion strip.

    Fingers run up the page; the strip runs along x from x0, its bottom edge at y0. Diffusion
    between gates (and at both ends) is a contact column of width sd.
    """

    SD = 0.29
    LICON_TO_GATE = 0.06
    PAD = 0.30

    def __init__(self, d, kind, x0, y0, w, lengths, well=True):
        self.d, self.kind, self.w, self.lengths = d, kind, w, list(lengths)
        self.x0, self.y0 = x0, y0
        self.columns = []
        x = x0
        for k in range(len(self.lengths) + 1):
            self.columns.append((x, x + self.SD))
            x += self.SD
            if k < len(self.lengths):
                x += self.lengths[k]
        self.x1 = x
        self.gates = [(right, right + l) for (_, right), l in zip(self.columns, self.lengths)]
        d.rect("diff", x0, y0, self.x1, y0 + w)
        implant = "nsdm" if kind == "n" else "psdm"
        d.rect(implant, x0 - 0.125, y0 - 0.125, self.x1 + 0.125, y0 + w + 0.125)
        if kind == "p" and well:
            d.rect("nwell", x0 - 0.18, y0 - 0.18, self.x1 + 0.18, y0 + w + 0.18)
        for left, right in self.gates:
            d.rect("poly", left, y0 - 0.13, right, y0 + w + 0.13)

    def centre(self, k):
        left, right = self.columns[k]
        return (left + right) / 2

    def gate_centre(self, k):
        left, right = self.gates[k]
        return (left + right) / 2

    def column(self, k, metal="met1"):
        """Contacts of diffusion column k up to li or met1; returns the strip's box."""
        d = self.d
        bottom, top = self.y0 + 0.04, self.y0 + self.w - 0.04
        cx = self.centre(k)
        cuts(d, "licon", cx - 0.085, bottom, cx + 0.085, top)
        li = (cx - 0.085, self.y0 - 0.04, cx + 0.085, self.y0 + self.w + 0.04)
        d.rect("li", *li)
        if metal == "li":
            return li
        cuts(d, "mcon", cx - 0.085, self.y0 + 0.06, cx + 0.085, self.y0 + self.w - 0.06)
        box = (cx - 0.115, self.y0, cx + 0.115, self.y0 + self.w)
        d.rect("met1", *box)
        return box

    def _pad_height(self, top, reach):
        if top:
            return self.y0 + self.w + self.PAD + reach
        return self.y0 - self.PAD - reach - 0.17

    def _contact(self, cx, bottom, metal):
        d = self.d
        d.rect("licon", cx - 0.085, bottom, cx + 0.085, bottom + 0.17)
        li = (cx - 0.165, bottom - 0.08, cx + 0.165, bottom + 0.25)
        d.rect("li", *li)
        if metal == "li":
            return li
        d.rect("mcon", cx - 0.085, bottom, cx + 0.085, bottom + 0.17)
        box = (cx - 0.115, bottom - 0.1, cx + 0.115, bottom + 0.27)
        d.rect("met1", *box)
        return box

    def gate_pad(self, k, top=True, reach=0.0, metal="li"):
        """Poly from finger k to a contacted pad above (or below) the diffusion; returns the li box.

        reach moves the pad further out, to line pads up across rows or to stagger them.
        """
        left, right = self.gates[k]
        d = self.d
        cx = (left + right) / 2
        bottom = self._pad_height(top, reach)
        width = max(right - left, 0.33)
        pad = (cx - width / 2, bottom - 0.05, cx + width / 2, bottom + 0.22)
        if top:
            d.rect("poly", left, self.y0 + self.w, right, pad[3])
        else:
            d.rect("poly", left, pad[1], right, self.y0)
        d.rect("poly", *pad)
        d.rect("npc", pad[0] - 0.1, pad[1] - 0.1, pad[2] + 0.1, pad[3] + 0.1)
        return self._contact(cx, bottom, metal)

    def gate_bar(self, first, last, top=True, reach=0.0):
        """A poly bar joining fingers first to last, contacted along its length; returns the li box."""
        d = self.d
        left, right = self.gates[first][0], self.gates[last][1]
        bottom = self._pad_height(top, reach)
        bar = (left, bottom - 0.05, right, bottom + 0.22)
        for k in range(first, last + 1):
            g0, g1 = self.gates[k]
            if top:
                d.rect("poly", g0, self.y0 + self.w, g1, bar[3])
            else:
                d.rect("poly", g0, bar[1], g1, self.y0)
        d.rect("poly", *bar)
        d.rect("npc", bar[0] - 0.1, bar[1] - 0.1, bar[2] + 0.1, bar[3] + 0.1)
        cuts(d, "licon", left + 0.08, bottom, right - 0.08, bottom + 0.17)
        li = (left, bottom - 0.08, right, bottom + 0.25)
        d.rect("li", *li)
        return li

    def bar(self, fingers, top=True, reach=0.0, span=None, contacts=(), metal="met1"):
        """A poly bar joining the given fingers, with single contacts at the x positions given.

        The bar moves out by 0.1 when it passes the end of a finger that it does not join, for
        poly spacing. Returns the contact boxes (met1, or li).
        """
        d = self.d
        fingers = sorted(fingers)
        left = min(self.gates[fingers[0]][0], *(x - 0.165 for x in contacts)) if contacts else self.gates[fingers[0]][0]
        right = max(self.gates[fingers[-1]][1], *(x + 0.165 for x in contacts)) if contacts else self.gates[fingers[-1]][1]
        if span:
            left, right = min(left, span[0]), max(right, span[1])
        passed = [k for k, (g0, g1) in enumerate(self.gates) if k not in fingers and g1 > left and g0 < right]
        if passed:
            reach = max(reach, 0.1)
        bottom = self._pad_height(top, reach)
        box = (left, bottom - 0.05, right, bottom + 0.22)
        for k in fingers:
            g0, g1 = self.gates[k]
            if top:
                d.rect("poly", g0, self.y0 + self.w, g1, box[3])
            else:
                d.rect("poly", g0, box[1], g1, self.y0)
        d.rect("poly", *box)
        d.rect("npc", left - 0.1, box[1] - 0.1, right + 0.1, box[3] + 0.1)
        return [self._contact(x, bottom, metal) for x in contacts]

    def tie(self, gate, column, top=True):
        """Ties a dummy finger's gate to a neighbouring diffusion column with li."""
        pad = self.gate_pad(gate, top, reach=0.1)
        cx = self.centre(column)
        if top:
            y1, y2 = self.y0 + self.w - 0.1, pad[3]
        else:
            y1, y2 = pad[1], self.y0 + 0.1
        self.d.rect("li", cx - 0.085, y1, cx + 0.085, y2)
        self.d.rect("li", min(cx - 0.085, pad[0]), pad[1], max(cx + 0.085, pad[2]), pad[3])
        return pad


class Mos(Row):
    """A row of equal gate fingers on one diffusion strip."""

    def __init__(self, d, kind, x0, y0, w, l, count, well=True):
        super().__init__(d, kind, x0, y0, w, [l] * count, well)
        self.l, self.count = l, count


def tap(d, kind, x1, y1, x2, y2):
    """A substrate (kind "p") or well (kind "n") tap strip with contacts to li; returns the li box."""
    d.rect("tap", x1, y1, x2, y2)
    implant = "psdm" if kind == "p" else "nsdm"
    d.rect(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if kind == "n":
        d.rect("nwell", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    horizontal = x2 - x1 >= y2 - y1
    if horizontal:
        cuts(d, "licon", x1 + 0.12, y1 + 0.05, x2 - 0.12, y2 - 0.05)
    else:
        cuts(d, "licon", x1 + 0.05, y1 + 0.12, x2 - 0.05, y2 - 0.12)
    d.rect("li", x1, y1, x2, y2)
    return (x1, y1, x2, y2)


def mim(d, x, y, w, l, via_pitch=None):
    """A MIM capacitor w by l with its bottom-left corner of capm at (x, y); returns the met3 and met4 boxes.

    via_pitch spreads the via3 cuts over the top plate in place of the densest array.
    """
    d.rect("capm", x, y, x + w, y + l)
    bottom = (x - 0.14, y - 0.14, x + w + 0.14, y + l + 0.14)
    d.rect("met3", *bottom)
    if via_pitch is None:
        cuts(d, "via3", x + 0.3, y + 0.3, x + w - 0.3, y + l - 0.3)
    else:
        size = CUTS["via3"][0]
        across = cut_count(w - 0.6, size, via_pitch - size)
        up = cut_count(l - 0.6, size, via_pitch - size)
        left = x + (w - (across - 1) * via_pitch - size) / 2
        bottom_edge = y + (l - (up - 1) * via_pitch - size) / 2
        for i in range(across):
            for j in range(up):
                cx, cy = snap(left + i * via_pitch), snap(bottom_edge + j * via_pitch)
                d.rect("via3", cx, cy, cx + size, cy + size)
    top = (x + 0.1, y + 0.1, x + w - 0.1, y + l - 0.1)
    d.rect("met4", *top)
    return bottom, top


def rail(d, kind, x1, y1, x2, y2):
    """A tap strip under a met1 rail of the same box, contacted along its length."""
    tap(d, kind, x1, y1, x2, y2)
    cuts(d, "mcon", x1 + 0.1, y1 + 0.06, x2 - 0.1, y2 - 0.06)
    d.rect("met1", x1, y1, x2, y2)
    return (x1, y1, x2, y2)


def wire(d, layer, points, width):
    """A straight or bent wire of the given width through the points, each segment along x or y."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise ValueError(f"{layer} wire bends off the axes at {xa} {ya}")
        d.rect(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def via(d, x, y, low="met1", high="met2"):
    """A via stack centred on a point, with the smallest landing on each metal."""
    via_stack(d, x, y, x, y, low, high)


class Stack:
    """Units of fingers on one strip, with a tied dummy finger at each end.

    A unit is (fingers, columns, bars): fingers are (gate, length), columns the nets between and
    around them, bars (side, fingers joined, contact) with side "below" or "above" and the contact
    at ("gate", k) or ("column", k) of the unit. Columns on the rail net leave below to the rail,
    tracked nets below to their tracks, local nets stay on li (joined below where a unit has
    several), and every other net leaves above.
    """

    def __init__(self, d, kind, x0, y0, w, units, rail_net, tracked=(), local=(), dummies=True):
        self.d, self.w, self.y0 = d, w, y0
        lengths = [units[0][0][0][1]] if dummies else []
        starts = []
        for fingers, _, _ in units:
            starts.append(len(lengths))
            lengths += [length for _, length in fingers]
        if dummies:
            lengths.append(units[-1][0][-1][1])
        self.row = row = Row(d, kind, x0, y0, w, lengths, well=False)
        self.x0, self.x1 = x0, row.x1
        self.stubs = {"below": [], "above": [], "rail": []}
        self.fingers = []
        top, bottom = y0 + w, y0

        if dummies:
            last = len(lengths) - 1
            for gate, column in ((0, 0), (last, last + 1)):
                row.column(column)
                row.tie(gate, column, top=False)
                self.stubs["rail"].append(row.centre(column))

        for start, (fingers, columns, bars) in zip(starts, units):
            for k, (gate, _) in enumerate(fingers):
                self.fingers.append((gate, columns[k] if columns[k] != rail_net else columns[k + 1],
                                     row.gate_centre(start + k), y0 + w / 2))
            for side, joined, (what, k) in bars:
                x = row.gate_centre(start + k) if what == "gate" else row.centre(start + k)
                gate = fingers[joined[0]][0]
                pad = row.bar([start + j for j in joined], top=(side == "above"), contacts=[x])[0]
                self.stubs[side].append((x, pad, gate))
            spots = {}
            for k, net in enumerate(columns):
                column = start + k
                x = row.centre(column)
                if net == rail_net:
                    if any(abs(x - other) < 0.01 for other in self.stubs["rail"]):
                        continue
                    row.column(column)
                    self.stubs["rail"].append(x)
                elif net in local:
                    row.column(column, "li")
                    spots.setdefault(net, []).append(x)
                else:
                    box = row.column(column)
                    self.stubs["below" if net in tracked else "above"].append((x, box, net))

            # a local node of several columns, joined on li below the strip
            for xs in spots.values():
                if len(xs) > 1:
                    y = bottom - 0.42
                    d.rect("li", min(xs) - 0.085, y, max(xs) + 0.085, y + 0.17)
                    for x in xs:
                        d.rect("li", x - 0.085, y, x + 0.085, bottom)

        # one npc strip a side, so that no narrow npc gaps are left between pads
        for y1, y2 in ((top + 0.15, top + 0.72), (bottom - 0.72, bottom - 0.15)):
            d.rect("npc", row.x0 - 0.1, y1, row.x1 + 0.1, y2)
