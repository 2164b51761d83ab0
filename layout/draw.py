import math
import pathlib
import re

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "via4": (71, 44),
    "m5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
    "rpm": (86, 20), "polyres": (66, 13), "capm": (89, 44),
}
TEXTS = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}

# sheet resistance (ohm/sq) and resistance of one cut (ohm), as in the kit's Magic extraction rules
SHEET = {"poly": 48.2, "m1": 0.125, "m2": 0.125, "m3": 0.047, "m4": 0.047, "m5": 0.029}
CUT = {"via1": 4.5, "via2": 3.41, "via3": 3.41, "via4": 0.38}

# finger array geometry
END_COLUMN = 0.29
ISLAND_GAP = 0.4
TAP_BREAK = 1.6
PAD_ROW = [-0.335, -0.935]
TAP_Y = (-2.05, -1.59)
RAIL_Y = (-2.16, -1.48)
STRAP_Y0 = 0.3
STRAP_WIDTH = 0.32
STRAP_SPACE = 0.3
SLOT = 0.8
ARRAY_GAP = 1.2
GROUP_GAP = 4.0
ROW_GAP = 4.0
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4
COLUMN_WIDTH = 0.26


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# netlist

def read_cells(*names):
    devices = {}
    for name in names:
        text = (ROOT / "cells" / f"{name}.spice").read_text()
        text = re.sub(r"\n\+", " ", text)
        for line in text.splitlines():
            words = line.split()
            if not words or not words[0].upper().startswith("X"):
                continue
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            model, nets = plain[-1], plain[:-1]
            devices[words[0].upper()] = {"model": model, "nets": nets,
                                         **{key: float(value) for key, value in params.items()}}
    return devices


# drawing

class Drawing:
    def __init__(self):
        self.shapes = []
        self.labels = []
        self.dy = 0.0

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0 + self.dy), snap(y1 + self.dy)))
        if x1 > x0 and y1 > y0:
            self.shapes.append((layer, x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, snap(x), snap(y + self.dy)))

    def cuts(self, layer, x0, y0, x1, y1, size, space, margin):
        """An array of square cuts centred in a box, at least margin from its edges."""
        columns = max(1, int((x1 - x0 - 2 * margin + space) // (size + space)))
        rows = max(1, int((y1 - y0 - 2 * margin + space) // (size + space)))
        left = (x0 + x1 - columns * size - (columns - 1) * space) / 2
        bottom = (y0 + y1 - rows * size - (rows - 1) * space) / 2
        left, bottom = snap(left), snap(bottom)
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * (size + space), bottom + j * (size + space)
                self.rect(layer, x, y, x + size, y + size)
        return columns * rows

    def via1(self, x, y):
        self.rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.rect("m1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.rect("m2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def via2(self, x, y):
        self.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect("m2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.rect("m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via3(self, x, y):
        self.rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect("m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.rect("m4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def top(self, since=0):
        return max(shape[4] for shape in self.shapes[since:])

    def extent(self):
        return (min(s[1] for s in self.shapes), min(s[2] for s in self.shapes),
                max(s[3] for s in self.shapes), max(s[4] for s in self.shapes))

    def save(self, path, name):
        """Writes the cell and prints its extent."""
        self.write(path, name)
        x0, y0, x1, y1 = self.extent()
        width, height = x1 - x0, y1 - y0
        print(f"extent {width:.2f} x {height:.2f} um, {width * height:.0f} um2, "
              f"aspect {max(width, height) / min(width, height):.2f} to 1")
        print("wrote", path)

    def write(self, path, name):
        """Writes the cell with its lower left corner at the origin."""
        dx, dy = -self.extent()[0], -self.extent()[1]
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = library.new_cell(name)
        for layer, x0, y0, x1, y1 in self.shapes:
            number, datatype = LAYERS[layer]
            cell.add(gdstk.rectangle((snap(x0 + dx), snap(y0 + dy)), (snap(x1 + dx), snap(y1 + dy)),
                                     layer=number, datatype=datatype))
        for layer, text, x, y in self.labels:
            number, datatype = TEXTS[layer]
            cell.add(gdstk.Label(text, (snap(x + dx), snap(y + dy)), layer=number, texttype=datatype))
        path.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(path)


def stack_to_m5(d, x, y, half):
    """Vias from metal1 up to metal5 at (x, y) under a metal5 plate."""
    d.via1(x, y)
    d.via2(x, y)
    d.via3(x, y)
    d.rect("m3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    d.rect("m4", x - half, y - half, x + half, y + half)
    d.rect("via4", x - 0.4, y - 0.4, x + 0.4, y + 0.4)


# taps

def tap_column(d, well, x, height):
    """A tap column from the tap row up to height, tied on metal1 to the rail."""
    implant = {"n": "nsdm", "p": "psdm"}[well]
    d.rect("tap", x - 0.15, TAP_Y[0], x + 0.15, height)
    d.rect(implant, x - 0.275, TAP_Y[0], x + 0.275, height + 0.125)
    yl = TAP_Y[1] + 0.1
    while yl + 0.17 <= height - 0.13:
        d.rect("licon", x - 0.085, yl, x + 0.085, yl + 0.17)
        yl += 0.34
    li_top = yl - 0.34 + 0.25
    d.rect("li", x - 0.085, TAP_Y[0], x + 0.085, li_top)
    ym = TAP_Y[1] + 0.1
    while ym + 0.17 <= li_top:
        d.rect("mcon", x - 0.085, ym, x + 0.085, ym + 0.17)
        ym += 0.36
    d.rect("m1", x - 0.115, TAP_Y[0], x + 0.115, ym - 0.36 + 0.23)


def tap_rail(d, well, start, end):
    """The tap row and its metal1 rail under a group, from start to end."""
    implant = {"n": "nsdm", "p": "psdm"}[well]
    yc = (TAP_Y[0] + TAP_Y[1]) / 2
    d.rect("tap", start, TAP_Y[0], end, TAP_Y[1])
    d.rect(implant, start - 0.875, TAP_Y[0] - 0.125, end + 0.875, TAP_Y[1] + 0.125)
    d.rect("li", start, yc - 0.085, end, yc + 0.085)
    for i in range(int((end - start - 0.3) // 0.34)):
        xl = start + 0.15 + i * 0.34
        d.rect("licon", xl, yc - 0.085, xl + 0.17, yc + 0.085)
    for i in range(int((end - start - 0.3) // 0.36)):
        xm = start + 0.15 + i * 0.36
        d.rect("mcon", xm, yc - 0.085, xm + 0.17, yc + 0.085)
    d.rect("m1", start - 0.75, RAIL_Y[0], end + 0.75, RAIL_Y[1])
    d.rect("tap", start - 0.75, TAP_Y[0], end + 0.75, TAP_Y[1])


# finger arrays

class Finger:
    def __init__(self, gate, left, right, device, length, width):
        self.gate, self.left, self.right, self.device = gate, left, right, device
        self.length, self.width = length, width


class Array:
    """One row of gate fingers, broken into islands of diffusion where neighbouring
    columns carry different nets. Fingers within an island share length and width.

    Every source and drain column rises on metal1 to a metal2 strap of its net, which
    runs over the lower end of the fingers. Gates are contacted below the diffusion,
    each gate net on its own row of pads with a local-interconnect and metal1 bar.
    Dummies sit on islands of their own, gate contacted above the diffusion and tied
    with both columns to the rail.
    """

    def __init__(self, name, channel, lvt, islands, rail, straps=None, strap_widths=None,
                 strap_spaces=None, pins=None, lead=0.0, top_tap=False, tap_after=(), centred=False,
                 short=False):
        self.name, self.channel, self.lvt = name, channel, lvt
        self.islands, self.rail = islands, rail
        for island in islands:
            assert len({(f.length, f.width) for f in island}) == 1, name
        self.width = max(f.width for island in islands for f in island)
        nets = []
        for island in islands:
            for finger in island:
                if finger.device:
                    for net in (finger.left, finger.right):
                        if net not in nets:
                            nets.append(net)
        if any(not f.device for island in islands for f in island) and rail not in nets:
            nets.append(rail)
        self.straps = straps or nets
        assert set(self.straps) == set(nets), (name, self.straps, nets)
        self.strap_widths = strap_widths or {}
        self.strap_spaces = strap_spaces or {}
        self.gate_rows = []
        for island in islands:
            for finger in island:
                if finger.device and finger.gate not in self.gate_rows:
                    self.gate_rows.append(finger.gate)
        assert len(self.gate_rows) <= len(PAD_ROW), name
        self.pin_order = pins or self.straps + [f"{g}/gate" for g in self.gate_rows]
        self.lead, self.top_tap, self.tap_after = lead, top_tap, set(tap_after)
        self.centred, self.short = centred, short
        assert not self.tap_after or top_tap, name
        self.layout()

    def layout(self):
        x = 0.0
        self.columns, self.gates, self.spans, self.taps = [], [], [], []
        for index, island in enumerate(self.islands):
            if index - 1 in self.tap_after:
                # a tap column between the islands, for a row too long to reach its end taps
                self.taps.append(x + TAP_BREAK / 2)
                x += TAP_BREAK
            elif index:
                x += ISLAND_GAP
            start = x
            active = any(finger.device for finger in island)
            height = island[0].width
            inner = max(0.29, 0.48 - island[0].length)
            self.columns.append((x + END_COLUMN / 2, island[0].left, x, x + END_COLUMN, active, height))
            x += END_COLUMN
            for number, finger in enumerate(island):
                self.gates.append((x, finger))
                x += finger.length
                last = number == len(island) - 1
                width = END_COLUMN if last else inner
                self.columns.append((x + width / 2, finger.right, x, x + width, active, height))
                if not last:
                    assert island[number + 1].left == finger.right, (self.name, number)
                x += width
            self.spans.append((start, x, height))
        self.diff_width = x
        y = STRAP_Y0
        self.strap_y = {}
        for net in self.straps:
            width = self.strap_widths.get(net, STRAP_WIDTH)
            y += self.strap_spaces.get(net, 0.0)
            self.strap_y[net] = (y, y + width)
            y += width + STRAP_SPACE
        self.strap_top = y - STRAP_SPACE
        self.top = max(self.strap_top, self.width + (1.45 if self.top_tap else 0.5))
        needed = SLOT * len(self.pin_order) + 0.4
        self.pad_left = max(0.5, (needed - self.diff_width) / 2) + self.lead
        self.footprint = self.diff_width + 2 * self.pad_left - self.lead

    def draw(self, drawing, x0):
        """Draws with the footprint's left edge at x0 and returns the pins."""
        d, ox = drawing, x0 + self.pad_left
        left, right = x0, x0 + self.footprint

        # diffusion, implants and threshold
        for start, end, height in self.spans:
            d.rect("diff", ox + start, 0, ox + end, height)
            implant = "nsdm" if self.channel == "n" else "psdm"
            d.rect(implant, ox + start - 0.125, -0.125, ox + end + 0.125, height + 0.125)
            if self.lvt:
                d.rect("lvtn", ox + start - 0.18, -0.18, ox + end + 0.18, height + 0.18)
        # fill the implant notches between islands of unequal height
        for index, ((_, end_a, height_a), (start_b, _, height_b)) in enumerate(zip(self.spans, self.spans[1:])):
            if index in self.tap_after:
                continue
            low = min(height_a, height_b)
            d.rect(implant, ox + end_a, -0.125, ox + start_b, low + 0.125)
            if self.lvt:
                d.rect("lvtn", ox + end_a, -0.18, ox + start_b, low + 0.18)

        # top tap of a tall array, reached by the rail's own columns
        tap_y = self.width + 0.85
        if self.top_tap:
            d.rect("tap", ox - 0.1, tap_y, ox + self.diff_width + 0.1, tap_y + 0.4)
            d.rect("nsdm" if self.channel == "p" else "psdm",
                   ox - 0.225, tap_y - 0.125, ox + self.diff_width + 0.225, tap_y + 0.525)
            yc = tap_y + 0.2
            d.rect("li", ox - 0.1, yc - 0.085, ox + self.diff_width + 0.1, yc + 0.085)
            d.rect("m1", ox - 0.1, yc - 0.25, ox + self.diff_width + 0.1, yc + 0.25)
            for i in range(int((self.diff_width - 0.1) // 0.36)):
                xm = ox + 0.05 + i * 0.36
                d.rect("mcon", xm, yc - 0.085, xm + 0.17, yc + 0.085)
            for i in range(int((self.diff_width - 0.1) // 0.34)):
                xl = ox + 0.05 + i * 0.34
                d.rect("licon", xl, yc - 0.085, xl + 0.17, yc + 0.085)
            for xt in self.taps:
                xt += ox
                d.rect("tap", xt - 0.15, 0.1, xt + 0.15, tap_y)
                d.rect("nsdm" if self.channel == "p" else "psdm", xt - 0.275, -0.025, xt + 0.275, tap_y)
                yl = 0.25
                while yl + 0.17 <= tap_y:
                    d.rect("licon", xt - 0.085, yl, xt + 0.085, yl + 0.17)
                    yl += 0.34
                d.rect("li", xt - 0.085, 0.17, xt + 0.085, yc)
                ym = 0.25
                while ym + 0.17 <= tap_y:
                    d.rect("mcon", xt - 0.085, ym, xt + 0.085, ym + 0.17)
                    ym += 0.36
                d.rect("m1", xt - 0.115, 0.19, xt + 0.115, yc)

        # source and drain columns
        for xc, net, _, _, _, w in self.columns:
            xc = ox + xc
            licons = max(1, int((w - 0.12 + 0.17) // 0.34))
            licon_y0 = (w - licons * 0.17 - (licons - 1) * 0.17) / 2
            mcons = max(1, int((w - 0.12 + 0.19) // 0.36))
            mcon_y0 = (w - mcons * 0.17 - (mcons - 1) * 0.19) / 2
            for i in range(licons):
                y = licon_y0 + i * 0.34
                d.rect("licon", xc - 0.085, y, xc + 0.085, y + 0.17)
            d.rect("li", xc - 0.085, min(licon_y0 - 0.08, mcon_y0),
                   xc + 0.085, max(licon_y0 + (licons - 1) * 0.34 + 0.25, mcon_y0 + (mcons - 1) * 0.36 + 0.17))
            for i in range(mcons):
                y = mcon_y0 + i * 0.36
                d.rect("mcon", xc - 0.085, y, xc + 0.085, y + 0.17)
            strap = self.strap_y[net]
            high = max(strap[1], mcon_y0 + (mcons - 1) * 0.36 + 0.23)
            if self.top_tap and net == self.rail:
                high = tap_y + 0.2
            d.rect("m1", xc - 0.13, mcon_y0 - 0.06, xc + 0.13, high)
            vias = max(1, int((strap[1] - strap[0] - 0.17 + 0.17) // 0.32))
            v0 = (strap[0] + strap[1]) / 2 - (vias * 0.15 + (vias - 1) * 0.17) / 2
            for i in range(vias):
                y = v0 + i * 0.32
                d.rect("via1", xc - 0.075, y, xc + 0.075, y + 0.15)

        # pin slots along the footprint, or about the diffusion's centre
        first = left + 0.6
        if self.centred:
            first = snap(ox + (self.diff_width - SLOT * (len(self.pin_order) - 1)) / 2)
        slots = [(net, first + i * SLOT) for i, net in enumerate(self.pin_order)]

        def reach(net, xs):
            """A strap or gate bar over the whole footprint, or with short only from the net's
            first to its last contact."""
            if not self.short:
                return left + 0.1, right - 0.1
            xs = xs + [x for name, x in slots if name in (net, net + "/gate")]
            return min(xs) - 0.25, max(xs) + 0.25

        # straps
        for net, (y0, y1) in self.strap_y.items():
            x0s, x1s = reach(net, [ox + column[0] for column in self.columns if column[1] == net])
            d.rect("m2", x0s, y0, x1s, y1)

        # gates
        rows = {net: i for i, net in enumerate(self.gate_rows)}
        for xg, finger in self.gates:
            xg, length, w = ox + xg, finger.length, finger.width
            xc = xg + length / 2
            pad = max(length, 0.27)
            if finger.device:
                yc = PAD_ROW[rows[finger.gate]]
                d.rect("poly", xg, yc, xg + length, w + 0.13)
                d.rect("poly", xc - pad / 2, yc - 0.165, xc + pad / 2, yc + 0.165)
                d.rect("licon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
            else:
                yc = w + 0.335
                d.rect("poly", xg, -0.13, xg + length, yc)
                d.rect("poly", xc - pad / 2, yc - 0.165, xc + pad / 2, yc + 0.165)
                d.rect("licon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
                d.rect("npc", xc - 0.19, yc - 0.19, xc + 0.19, yc + 0.19)
                xl, xr = xg - END_COLUMN / 2, xg + length + END_COLUMN / 2
                d.rect("li", xl - 0.085, w / 2, xl + 0.085, yc + 0.085)
                d.rect("li", xr - 0.085, w / 2, xr + 0.085, yc + 0.085)
                d.rect("li", xl - 0.085, yc - 0.085, xr + 0.085, yc + 0.085)
        for net, row in rows.items():
            yc = PAD_ROW[row]
            x0s, x1s = reach(net, [ox + xg + f.length / 2 for xg, f in self.gates if f.device and f.gate == net])
            d.rect("li", x0s, yc - 0.085, x1s, yc + 0.085)
            d.rect("m1", x0s, yc - 0.115, x1s, yc + 0.115)
            for i in range(max(1, int((x1s - x0s - 0.3) // 0.6))):
                x = x0s + 0.2 + i * 0.6
                d.rect("mcon", x, yc - 0.085, x + 0.17, yc + 0.085)
        if rows:
            gx = [ox + xg + f.length / 2 for xg, f in self.gates if f.device]
            d.rect("npc", min(gx) - 0.35, PAD_ROW[len(rows) - 1] - 0.19, max(gx) + 0.35, PAD_ROW[0] + 0.19)

        # pins
        pins = []
        for net, x in slots:
            if not net.endswith("/gate"):
                y0, y1 = self.strap_y[net]
                pins.append((net, x, (y0 + y1) / 2, "m2"))
            else:
                net = net[:-5]
                yc = PAD_ROW[rows[net]]
                d.via1(x, yc)
                pins.append((net, x, yc, "m2"))
        return pins


def pair_fingers(a, b, nf, pattern, length, width):
    """Fingers of two matched devices a and b, each (name, drain, gate, source), in a
    common-centroid order ABBA ABBA ... (ending AB for an odd nf).

    pattern "source": a and b share the source net, so the columns run drain, source,
    drain ... with each drain between two fingers of one device.
    pattern "stack": a's drain is b's source, and the columns run a.s, mid, b.d, mid, a.s ...
    pattern "apart": no shared net, so each device keeps to islands of its own (A BB AA B ...),
    which turn their sources towards each other and their drains to the array's ends.
    pattern "outer": as "source", but the fingers go in pairs (AA BB BB AA ...), so that the
    source takes both end columns and each device has as many drain columns as the other.
    """
    if pattern == "outer":
        assert nf % 4 == 0, (a[0], b[0], nf)
        order = ["AB"[(i + 2) // 4 % 2] for i in range(2 * nf)]
    else:
        order = ["AB"[(i + 1) // 2 % 2] for i in range(2 * nf)]
    fingers = []
    for i, which in enumerate(order):
        name, drain, gate, source = a if which == "A" else b
        if pattern == "outer":
            left, right = (source, drain) if i % 2 == 0 else (drain, source)
        elif pattern == "source":
            left, right = (drain, source) if i % 2 == 0 else (source, drain)
        elif pattern == "stack":
            first = i % 4 == (0 if which == "A" else 1)
            left, right = (source, drain) if first else (drain, source)
        else:
            first = i > 0 and order[i - 1] != which
            left, right = (source, drain) if first else (drain, source)
        fingers.append(Finger(gate, left, right, name, length, width))
    return fingers


def islands_of(fingers):
    islands, current = [], []
    for finger in fingers:
        if current and (current[-1].right != finger.left or current[-1].width != finger.width
                        or current[-1].length != finger.length):
            islands.append(current)
            current = []
        current.append(finger)
    islands.append(current)
    return islands


def with_dummies(islands, rail):
    """A dummy finger at each end, the size of its neighbour."""
    first, last = islands[0][0], islands[-1][-1]
    return ([[Finger(rail, rail, rail, None, first.length, first.width)]] + islands
            + [[Finger(rail, rail, rail, None, last.length, last.width)]])


def run_of(m, count, start_with_source=True):
    """count fingers of one device with alternating source and drain columns."""
    fingers = []
    for i in range(count):
        left, right = (m["s"], m["d"]) if (i % 2 == 0) == start_with_source else (m["d"], m["s"])
        fingers.append(Finger(m["g"], left, right, m["name"], m["l"], m["finger"]))
    return fingers


class Cells:
    def __init__(self, *names):
        self.devices = read_cells(*names)

    def mos(self, name):
        device = self.devices[name]
        drain, gate, source, bulk = device["nets"]
        nf = int(device.get("nf", 1))
        model = device["model"]
        return {"name": name, "d": drain, "g": gate, "s": source, "b": bulk,
                "nf": nf * int(device.get("m", 1)), "w": device["w"], "l": device["l"],
                "finger": device["w"] / nf, "channel": "p" if "pfet" in model else "n", "lvt": "lvt" in model}

    def single(self, name, dummies=False, **options):
        m = self.mos(name)
        islands = islands_of(run_of(m, m["nf"]))
        if dummies:
            islands = with_dummies(islands, m["b"])
        return Array(name, m["channel"], m["lvt"], islands, m["b"], **options)

    def matched(self, first, second, pattern, **options):
        a, b = self.mos(first), self.mos(second)
        for key in ("channel", "lvt", "b"):
            assert a[key] == b[key], (first, second, key)
        if any(a[key] != b[key] for key in ("w", "l", "nf")):
            return self.unequal(a, b, **options)
        # A single-finger pair is drawn side by side (AB), one finger pitch off centre, because
        # splitting each finger in two would change the devices: two fingers of half width need
        # 5.4 mV more VGS at 10 uA than one.
        fingers = pair_fingers((first, a["d"], a["g"], a["s"]), (second, b["d"], b["g"], b["s"]),
                               a["nf"], pattern, a["l"], a["finger"])
        islands = with_dummies(islands_of(fingers), a["b"])
        return Array(f"{first}_{second}", a["channel"], a["lvt"], islands, a["b"], **options)

    def unequal(self, a, b, **options):
        """Two devices of different size on a common centre: half of one on each side of the
        other, or side by side where both have an odd number of fingers."""
        if a["nf"] % 2:
            a, b = b, a
        if a["nf"] % 2:
            islands = islands_of(run_of(a, a["nf"])) + islands_of(run_of(b, b["nf"]))
        else:
            half = a["nf"] // 2
            islands = islands_of(run_of(a, half)) + islands_of(run_of(b, b["nf"])) + islands_of(run_of(a, half))
        islands = with_dummies(islands, a["b"])
        return Array(f"{a['name']}_{b['name']}", a["channel"], a["lvt"], islands, a["b"], **options)

    def resistors(self, chains, segment=13.5):
        return Resistors(self.devices, chains, segment)


# resistor string

def resistor_segment(d, x, width, low, high, head):
    """One res_high_po segment from x, its body from low to high, with a contacted head of
    the given length at each end on local interconnect and metal1."""
    d.rect("poly", x, low - head, x + width, high + head)
    d.rect("polyres", x, low, x + width, high)
    xc = x + width / 2
    for y0, y1 in ((low - head, low), (high, high + head)):
        slot = (y1 - 2.08, y1 - 0.08) if y1 == low else (y0 + 0.08, y0 + 2.08)
        d.rect("licon", xc - 0.095, slot[0], xc + 0.095, slot[1])
        d.rect("li", x, y0, x + width, y1)
        for j in range(5):
            ym = y0 + 0.15 + j * 0.38
            d.rect("mcon", xc - 0.085, ym, xc + 0.085, ym + 0.17)
        d.rect("m1", x - 0.03, y0 + 0.09, x + width + 0.03, y1 - 0.09)


class Resistors:
    """res_high_po chains, each a row of equal segments side by side, joined head to head
    on metal1. Resistors in one chain follow each other in series."""

    HEAD = 2.16
    SPACE = 1.15

    def __init__(self, devices, chains, segment):
        self.chains = []
        for chain in chains:
            parts = []
            for name in chain:
                device = devices[name]
                count = max(1, math.ceil(device["l"] / segment - 1e-9))
                parts.append((name, device["nets"][0], device["nets"][1], device["l"] / count, count, device["w"]))
            self.chains.append(parts)
        self.name = "_".join(name for chain in chains for name in chain)
        self.body = max(part[3] for parts in self.chains for part in parts)
        self.footprint = 2.0 + sum(part[4] * (part[5] + self.SPACE) for parts in self.chains for part in parts) \
            + 1.0 * (len(self.chains) - 1)
        self.bottom = 0.3 + self.HEAD
        self.top = self.bottom + self.body + self.HEAD

    def draw(self, d, x0):
        pins = []
        x = x0 + 1.0
        for parts in self.chains:
            ends, joints = [], set()
            index = 0
            for name, first, second, length, count, width in parts:
                inner = [f"{name}_{i}" for i in range(1, count)]
                joints.update(inner)
                nets = [first] + inner + [second]
                for i in range(count):
                    low, high = self.bottom, self.bottom + length
                    resistor_segment(d, x, width, low, high, self.HEAD)
                    # the segment's first end is at the bottom on even segments of the chain
                    bottom_net, top_net = (nets[i], nets[i + 1]) if index % 2 == 0 else (nets[i + 1], nets[i])
                    ends.append((x, width, bottom_net, top_net, high))
                    x += width + self.SPACE
                    index += 1
            # joints between neighbouring segments
            for (xa, wa, bottom_a, top_a, high_a), (xb, wb, bottom_b, top_b, high_b) in zip(ends, ends[1:]):
                if top_a == top_b:
                    assert high_a == high_b
                    y = high_a + self.HEAD - 0.6
                else:
                    assert bottom_a == bottom_b
                    y = self.bottom - self.HEAD + 0.1
                d.rect("m1", xa - 0.03, y, xb + wb + 0.03, y + 0.5)
            # terminals
            terminals = {}
            for xe, we, bottom_net, top_net, high in ends:
                for net, y in ((bottom_net, self.bottom - 1.0), (top_net, high + 1.0)):
                    if net not in joints and net not in terminals:
                        terminals[net] = (xe + we / 2, y)
            for net, (xt, yt) in terminals.items():
                d.via1(xt, yt)
                pins.append((net, xt, yt, "m2"))
            first_x, last_x = ends[0][0], ends[-1][0] + ends[-1][1]
            low, high = self.bottom - self.HEAD, self.bottom + max(e[4] for e in ends) + self.HEAD
            for layer, grow in (("rpm", 0.2), ("psdm", 0.2), ("npc", 0.1)):
                d.rect(layer, first_x - grow, low - grow, last_x + grow, high + grow)
            x += 1.0
        return pins


# MIM capacitors

def draw_mim(d, x0, y0, width, length):
    """capm of width x length with its lower-left corner at (x0, y0). Returns the top plate box."""
    d.rect("capm", x0, y0, x0 + width, y0 + length)
    d.rect("m3", x0 - 0.14, y0 - 0.14, x0 + width + 0.14, y0 + length + 0.14)
    d.cuts("via3", x0 + 0.14, y0 + 0.14, x0 + width - 0.14, y0 + length - 0.14, 0.2, 0.2, 0.06)
    d.rect("m4", x0 + 0.1, y0 + 0.1, x0 + width - 0.1, y0 + length - 0.1)
    return (x0 + 0.1, y0 + 0.1, x0 + width - 0.1, y0 + length - 0.1)


def mim_tabs(d, box, x_top, x_bottom=None):
    """Pins above a MIM: the top plate rises on metal4 to a via3 at x_top, the bottom plate on
    metal3 at x_bottom. Returns their (x, y), each on metal3."""
    # the via3 keeps 1.34 um of any other metal3 from the capacitor
    x0, y0, x1, y1 = box
    y_top = y1 + 1.6
    d.rect("m4", x_top - 0.3, y1 - 0.3, x_top + 0.3, y_top + 0.2)
    d.via3(x_top, y_top)
    pins = [(x_top, y_top)]
    if x_bottom is not None:
        pins.append((x_bottom, y1 + 0.14))
    return pins


# rows

def draw_row(d, groups, base, x=0.0, stacked=()):
    """Draws groups (well, rail, items) left to right from x, with the diffusion's lower edge at
    base. A group with no well holds resistors. Rails in stacked get no pins of their own.
    Returns the pins, the items with their left edges, and each group's span."""
    d.dy = base
    pins, placed, spans = [], {}, []
    yc = (TAP_Y[0] + TAP_Y[1]) / 2
    for well, rail, items in groups:
        start, gaps = x, []
        for item in items:
            if item is not items[0]:
                gaps.append(x - ARRAY_GAP / 2)
            pins += item.draw(d, x)
            placed[item.name] = (item, x)
            x += item.footprint + ARRAY_GAP
        end = x - ARRAY_GAP
        if well:
            # a tap column in every gap and at both ends keeps each diffusion within reach of a tap
            height = max(item.width for item in items)
            for xt in gaps + [start - 0.6, end + 0.6]:
                tap_column(d, well, xt, height)
            tap_rail(d, well, start, end)
            if well == "n":
                top = max(item.top if item.top_tap else item.width for item in items) + 0.4
                d.rect("nwell", start - 1.0, TAP_Y[0] - 0.4, end + 1.0, top)
            if rail not in stacked:
                for xr in [start - 0.6, end + 0.6] + gaps:
                    d.via1(xr, yc)
                    pins.append((rail, xr, yc, "m2"))
        spans.append((start, end, gaps))
        x = end + GROUP_GAP
    d.dy = 0.0
    return [(net, px, py + base, layer) for net, px, py, layer in pins], placed, spans


def mirrored(order, pairs, shielded=False):
    """order with the nets of every pair found in it moved into one block at the place of the
    first of them, pair after pair. With shielded a shield (None) stands on both sides of every
    net of the block, so that the two nets of a pair are mirror images about the shield between
    them."""
    present = [(a, b) for a, b in pairs if a in order and b in order]
    if not present:
        return order
    members = [net for pair in present for net in pair]
    at = min(order.index(net) for net in members)
    rest = [net for net in order if net not in members]
    before = sum(1 for net in order[:at] if net not in members)
    block = [None] if shielded else []
    for a, b in present:
        block += [a, None, b, None] if shielded else [a, b]
    return rest[:before] + block + rest[before:]


class Tracks:
    """Metal4 tracks above each row, metal3 risers from the pins, and a metal3 spine a net at
    the left edge that joins a net's tracks in several rows. Ports other than those in edge
    are labelled at the top of their spine; wide names the nets drawn wider than a track.

    The nets of pairs have their spines and their tracks in each row side by side in one
    block, and both tracks of a pair span the same length. With shield, a track and a spine of
    that net lie on both sides of every net of the block. The nets in lowest take the lowest
    tracks of a band, so that their risers stay short, and share them where they don't overlap,
    with an empty track between any two, so that they couple little."""

    def __init__(self, d, spines, ports=(), edge=(), wide=None, pairs=(), shield=None, lowest=()):
        self.d = d
        self.lowest = list(lowest)
        self.spines = spines
        self.ports, self.edge, self.wide = set(ports), set(edge), wide or {}
        self.pairs, self.shield = list(pairs), shield
        self.partner = {a: b for a, b in self.pairs}
        self.partner.update({b: a for a, b in self.pairs})
        order = mirrored(list(spines or []), self.pairs, shield is not None)
        self.spine_x = {net: -3.0 - i * TRACK_PITCH for i, net in enumerate(order) if net}
        self.shield_x = [-3.0 - i * TRACK_PITCH for i, net in enumerate(order) if net is None]
        self.spine_y = {}
        self.risers = []
        self.rows = []
        self.tracks = []

    def span(self, net, nets):
        """Left and right ends of the net's track, over its pair when both are in the row."""
        names = [net] + [other for other in [self.partner.get(net)] if other in nets]
        low = min(self.spine_x[n] if n in self.spine_x else min(p[0] for p in nets[n]) for n in names)
        return low - 0.2, max(p[0] for n in names for p in nets[n]) + 0.2

    def band(self, pins, y):
        d = self.d
        nets = {}
        for net, px, py, layer in pins:
            nets.setdefault(net, []).append((px, py, layer))
        self.rows.append(set(nets))
        order = sorted(nets, key=lambda n: min(p[0] for p in nets[n]))

        # the lowest nets share tracks where they don't overlap, with an empty track between
        lowest = [net for net in order if net in self.lowest and net not in self.spine_x
                  and net not in self.partner and len(nets[net]) > 1]
        levels = []
        for net in lowest:
            low, high = self.span(net, nets)
            level = next((i for i, spans in enumerate(levels)
                          if all(low > end + 1.0 or high < start - 1.0 for start, end in spans)), len(levels))
            if level == len(levels):
                levels.append([])
            levels[level].append((low, high))
            self.track(net, nets, y + 2 * level * TRACK_PITCH + TRACK_WIDTH / 2, TRACK_WIDTH)
        y += 2 * len(levels) * TRACK_PITCH

        order = [net for net in order if net not in lowest]
        block_end = max([self.span(net, nets)[1] for net in order if net in self.partner] or [0.0])
        for net in mirrored(order, self.pairs, self.shield in self.spine_x):
            if net is None:
                ty = y + TRACK_WIDTH / 2
                y += TRACK_PITCH
                low = self.spine_x[self.shield] - 0.2
                d.rect("m4", low, ty - TRACK_WIDTH / 2, block_end, ty + TRACK_WIDTH / 2)
                d.via3(self.spine_x[self.shield], ty)
                self.spine_y.setdefault(self.shield, []).append(ty)
                self.tracks.append((self.shield, ty, low, block_end))
                continue
            if net not in self.spine_x and len(nets[net]) < 2:
                if self.spines is None:
                    continue
                print(f"warning: {net} has one pin and no other row")
                continue
            width = self.wide.get(net, TRACK_WIDTH)
            self.track(net, nets, y + width / 2, width)
            y += width + TRACK_PITCH - TRACK_WIDTH
        return y

    def track(self, net, nets, ty, width):
        """The net's track at height ty, with a riser from each of its pins and a via to its spine."""
        d = self.d
        low, high = self.span(net, nets)
        d.rect("m4", low, ty - width / 2, high, ty + width / 2)
        self.tracks.append((net, ty, low, high))
        for px, py, layer in nets[net]:
            if layer == "m2":
                d.via2(px, py)
            d.rect("m3", px - 0.2, min(py, ty) - 0.2, px + 0.2, max(py, ty) + 0.2)
            d.via3(px, ty)
            self.risers.append((net, px, min(py, ty), max(py, ty)))
        if net in self.spine_x:
            d.via3(self.spine_x[net], ty)
            self.spine_y.setdefault(net, []).append(ty)

    def finish(self, top):
        clashes = [(a, b) for i, a in enumerate(self.risers) for b in self.risers[i + 1:]
                   if a[0] != b[0] and abs(a[1] - b[1]) < 0.7 and min(a[3], b[3]) > max(a[2], b[2]) - 0.7]
        assert not clashes, clashes[:5]
        ends = []
        for net, x in self.spine_x.items():
            ys = self.spine_y.get(net, [top - 2.0])
            labelled = net in self.ports and net not in self.edge
            high = top if labelled else max(ys) + 0.2
            self.d.rect("m3", x - 0.2, min(ys) - 0.2, x + 0.2, high)
            if labelled:
                self.d.label("m3", net, x, high - 0.3)
            if net in self.partner:
                ends += [min(ys) - 0.2, high]

        # shields over the block's height, tied to every track of their net that they cross
        for x in self.shield_x:
            self.d.rect("m3", x - 0.2, min(ends), x + 0.2, max(ends))
            for net, ty, low, high in self.tracks:
                if net == self.shield and low <= x <= high and min(ends) <= ty <= max(ends):
                    self.d.via3(x, ty)


def upper_metal(d, span, y0, y1, layers):
    """Metal over a metal2 strap between x span, with every via up to the highest layer."""
    cuts = {}
    for layer in layers:
        d.rect(layer, span[0], y0, span[1], y1)
    if "m3" in layers:
        cuts["via2"] = d.cuts("via2", span[0], y0, span[1], y1, 0.2, 0.2, 0.1)
    if "m4" in layers:
        cuts["via3"] = d.cuts("via3", span[0], y0, span[1], y1, 0.2, 0.2, 0.1)
    if "m5" in layers:
        cuts["via4"] = d.cuts("via4", span[0], y0, span[1], y1, 0.8, 0.8, 0.32)
    return cuts


# resistance of the drawn metal

def parallel(*values):
    return 1 / sum(1 / value for value in values)


def sheet(layers):
    return parallel(*(SHEET[layer] for layer in layers))


def column_arm(height, y0, y1):
    """Metal1 of one source or drain column, from contacts spread evenly over a finger of the
    given height to a strap over y0..y1 (ohm)."""
    below = y0 ** 3 / (3 * height ** 2) if y0 <= height else height / 3 + y0 - height
    above = (height - y1) ** 3 / (3 * height ** 2) if y1 < height else 0.0
    return SHEET["m1"] / COLUMN_WIDTH * (below + above)


def columns_of(array, net):
    """Each column of the net with the number of device fingers that it serves."""
    served = []
    for island in array.islands:
        nets = [island[0].left] + [finger.right for finger in island]
        for j, column_net in enumerate(nets):
            if column_net != net:
                continue
            count = sum(1 for k in (j - 1, j) if 0 <= k < len(island) and island[k].device)
            if count:
                served.append(count)
    return served


def column_resistance(array, net):
    """All columns of the net in parallel, each carrying its share of the fingers' current."""
    y0, y1 = array.strap_y[net]
    vias = max(1, int((y1 - y0 - 0.17 + 0.17) // 0.32))
    one = CUT["via1"] / vias + column_arm(array.width, y0, y1)
    served = columns_of(array, net)
    return one * sum(k * k for k in served) / sum(served) ** 2


def cut_resistance(cuts):
    return sum(CUT[layer] / count for layer, count in cuts.items())


def strap_resistance(length, height, layers, fed="end"):
    """A strap drawn evenly along its length: fed at one end a third of its end-to-end
    resistance, fed along its whole length from the side nothing."""
    end_to_end = sheet(layers) * length / height
    return end_to_end / 3 if fed == "end" else 0.0


def gate_route(array, pin_x, left):
    """From the gate pin along the metal1 gate bar to the farthest finger, then a third of
    that finger's poly (ohm)."""
    far = max(abs(left + array.pad_left + x + finger.length / 2 - pin_x)
              for x, finger in array.gates if finger.device)
    finger = next(f for _, f in array.gates if f.device)
    return SHEET["m1"] * far / 0.23 + SHEET["poly"] * finger.width / finger.length / 3


def centroids(array, by="device"):
    """Width-weighted centre of the fingers of each device, or of each gate net with by="gate"."""
    sums = {}
    for x, finger in array.gates:
        if finger.device:
            key = getattr(finger, by)
            total, weight = sums.get(key, (0.0, 0.0))
            sums[key] = (total + (x + finger.length / 2) * finger.width, weight + finger.width)
    return {key: total / weight for key, (total, weight) in sums.items()}


def membership(rows):
    """Rows that hold a pin of each net, from the sets of nets that Tracks.band saw."""
    rows_of = {}
    for row, nets in enumerate(rows):
        for net in nets:
            rows_of.setdefault(net, set()).add(row)
    return rows_of


def spines_for(rows_of, ports, edge=()):
    """Nets in more than one row, and ports, get a spine; a port that no device uses still
    gets its labelled stub."""
    spines = [net for net in sorted(rows_of) if len(rows_of[net]) > 1 or net in ports]
    return spines + [net for net in ports if net not in rows_of and net not in edge]


def report_matching(placed):
    """Prints the finger order and centroid offset of every two-device array."""
    for name, (array, _) in placed.items():
        if not isinstance(array, Array):
            continue
        centres = centroids(array)
        if len(centres) == 2:
            (a, xa), (b, xb) = centres.items()
            order = " ".join("".join("AB"[[a, b].index(f.device)] if f.device else "d" for f in island)
                             for island in array.islands)
            print(f"{name}: A = {a}, B = {b}: {order}; centroid offset {round(xa - xb, 3) + 0.0:+.3f} um")
