#!/usr/bin/env python3
"""Device sizes are read from cells/zander_input.spice and cells/zander_classab.spice by
instance name, so a resize there needs no edit here; a new device needs a place in floorplan()."""

import math
import pathlib
import re

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/zander_core.gds"
METAL_INC = ROOT / "benches/core_metal.inc"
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
SHEET = {"m1": 0.125, "m2": 0.125, "m3": 0.047, "m4": 0.047, "m5": 0.029}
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
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4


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

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            self.shapes.append((layer, x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, snap(x), snap(y)))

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

    def write(self, path, name):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = library.new_cell(name)
        for layer, x0, y0, x1, y1 in self.shapes:
            number, datatype = LAYERS[layer]
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        for layer, text, x, y in self.labels:
            number, datatype = TEXTS[layer]
            cell.add(gdstk.Label(text, (x, y), layer=number, texttype=datatype))
        path.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(path)

    def extent(self):
        return (min(s[1] for s in self.shapes), min(s[2] for s in self.shapes),
                max(s[3] for s in self.shapes), max(s[4] for s in self.shapes))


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
                 strap_spaces=None, pins=None, lead=0.0, top_tap=False, tap_after=()):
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

        # straps
        for net, (y0, y1) in self.strap_y.items():
            d.rect("m2", left + 0.1, y0, right - 0.1, y1)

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
            d.rect("li", left + 0.1, yc - 0.085, right - 0.1, yc + 0.085)
            d.rect("m1", left + 0.1, yc - 0.115, right - 0.1, yc + 0.115)
            for i in range(int((right - left - 0.5) // 0.6)):
                x = left + 0.3 + i * 0.6
                d.rect("mcon", x, yc - 0.085, x + 0.17, yc + 0.085)
        if rows:
            gx = [ox + xg + f.length / 2 for xg, f in self.gates if f.device]
            d.rect("npc", min(gx) - 0.35, PAD_ROW[len(rows) - 1] - 0.19, max(gx) + 0.35, PAD_ROW[0] + 0.19)

        # pins, one slot each along the footprint
        pins = []
        for i, net in enumerate(self.pin_order):
            x = left + 0.6 + i * SLOT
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
    pattern "apart": no shared net, so each device keeps to islands of its own (A BB AA B ...).
    """
    order = ["AB"[(i + 1) // 2 % 2] for i in range(2 * nf)]
    fingers = []
    for i, which in enumerate(order):
        name, drain, gate, source = a if which == "A" else b
        if pattern == "source":
            left, right = (drain, source) if i % 2 == 0 else (source, drain)
        elif pattern == "stack":
            first = i % 4 == (0 if which == "A" else 1)
            left, right = (source, drain) if first else (drain, source)
        else:
            left, right = (source, drain) if i % 4 in (0, 1) else (drain, source)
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
    def __init__(self):
        self.devices = read_cells("zander_input", "zander_classab")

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

    def output(self, main, replica):
        """MPO with MPR's drain-sharing finger pairs spread evenly among its own.

        An odd finger of either device goes to an end, with its drain on the array's edge.
        """
        o, r = self.mos(main), self.mos(replica)
        assert o["finger"] == r["finger"] and o["l"] == r["l"] and o["s"] == r["s"] and o["g"] == r["g"]
        pairs_o, pairs_r = o["nf"] // 2, r["nf"] // 2
        total = pairs_o + pairs_r
        owners = []
        placed = 0
        for k in range(total):
            # replica pair k sits where the running share of replica pairs first reaches the next unit
            if placed < pairs_r and (k + 0.5) * pairs_r / total >= placed + 0.5:
                owners.append(r)
                placed += 1
            else:
                owners.append(o)
        units = [[Finger(w["g"], w["s"], w["d"], w["name"], w["l"], w["finger"]),
                  Finger(w["g"], w["d"], w["s"], w["name"], w["l"], w["finger"])] for w in owners]
        if r["nf"] % 2:
            units[0].insert(0, Finger(r["g"], r["d"], r["s"], r["name"], r["l"], r["finger"]))
        if o["nf"] % 2:
            units[-1].append(Finger(o["g"], o["s"], o["d"], o["name"], o["l"], o["finger"]))
        self.output_order = ("r" if r["nf"] % 2 else "") + "".join("R" if w is r else "O" for w in owners) \
            + ("o" if o["nf"] % 2 else "")
        # segments of about 20 um between tap columns, each with its own dummies
        pitch = o["l"] + 0.29
        count = max(1, round(sum(len(u) for u in units) * pitch / 20.0))
        islands, tap_after = [], []
        for k in range(count):
            segment = [f for unit in units[k * len(units) // count:(k + 1) * len(units) // count] for f in unit]
            islands += with_dummies([segment], o["b"])
            tap_after.append(len(islands) - 1)
        return Array(f"{main}_{replica}", "p", o["lvt"], islands, o["b"],
                     straps=[r["d"], o["s"], o["d"]], strap_widths={o["s"]: 6.0, o["d"]: 6.0},
                     strap_spaces={o["s"]: 0.1, o["d"]: 1.4}, pins=[r["d"], o["g"] + "/gate"],
                     lead=2.0, top_tap=True, tap_after=tap_after[:-1])


# resistor string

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
        self.body = max(part[3] for parts in self.chains for part in parts)
        self.footprint = 2.0 + sum(part[4] * (part[5] + self.SPACE) for parts in self.chains for part in parts) \
            + 1.0 * (len(self.chains) - 1)
        self.bottom = 0.0

    def draw(self, d, x0):
        pins = []
        x = x0 + 1.0
        for parts in self.chains:
            ends = []
            index = 0
            for name, first, second, length, count, width in parts:
                nets = [first] + [f"{name}_{i}" for i in range(1, count)] + [second]
                for i in range(count):
                    low, high = self.bottom, self.bottom + length
                    d.rect("poly", x, low - self.HEAD, x + width, high + self.HEAD)
                    d.rect("polyres", x, low, x + width, high)
                    xc = x + width / 2
                    for y0, y1 in ((low - self.HEAD, low), (high, high + self.HEAD)):
                        slot = (y1 - 2.08, y1 - 0.08) if y1 == low else (y0 + 0.08, y0 + 2.08)
                        d.rect("licon", xc - 0.095, slot[0], xc + 0.095, slot[1])
                        d.rect("li", x, y0, x + width, y1)
                        for j in range(5):
                            ym = y0 + 0.15 + j * 0.38
                            d.rect("mcon", xc - 0.085, ym, xc + 0.085, ym + 0.17)
                        d.rect("m1", x - 0.03, y0 + 0.09, x + width + 0.03, y1 - 0.09)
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
                    if "_" not in net and net not in terminals:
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


# floorplan

def floorplan(cells):
    """Groups of the row, left to right: (well, rail net, arrays)."""
    n_group = [
        cells.single("XMRE"), cells.single("XMRD"),
        cells.single("XMSD"), cells.single("XMTN"), cells.single("XMCN"),
        cells.matched("XMN1", "XMN2", "source"),
        cells.matched("XMB1", "XMB2", "source"),
        cells.matched("XMD1", "XMD2", "apart"),
        cells.single("XMBN"),
        cells.matched("XMSN1", "XMSN2", "stack"),
        cells.single("XMFG"), cells.single("XMXN"), cells.single("XMXO"),
        cells.single("XMIN"), cells.single("XMCIN"), cells.single("XMEIN"),
        cells.single("XMRS"), cells.single("XMRS2"),
        cells.single("XMNO", dummies=True),
    ]
    p_group = [
        cells.single("XMTP"),
        cells.matched("XMP1", "XMP2", "source"),
        cells.single("XMSW"),
        cells.single("XMCD"),
        cells.matched("XMC1", "XMC2", "source"),
        cells.matched("XMS1", "XMS2", "source"),
        cells.matched("XMK1", "XMK2", "apart"),
        cells.single("XMBP"),
        cells.matched("XMSP1", "XMSP2", "stack"),
        cells.single("XMXP"), cells.single("XMIP"), cells.single("XMDN"), cells.single("XMCIP"),
        cells.single("XMEIP"), cells.single("XMRC1"), cells.single("XMRC2"),
        cells.single("XMRSP"), cells.single("XMRSP2"),
    ]
    o_group = [cells.single("XMDP"), cells.output("XMPO", "XMPR")]
    return [("p", "VSS", n_group), ("n", "VDD", p_group), ("n", "VDDO", o_group)]


RESISTOR_CHAINS = [["XRR1", "XRR2"], ["XRFL"]]

# metal4 tracks from the bottom up; the last five reach over the output stage to its plates
TRACKS = [
    "VDD", "EN", "ENB", "PRE", "PREB", "INP", "INN", "NB", "PB", "NC", "PC",
    "TP", "TN", "SD", "VRD", "VRE", "BR", "BL", "FR", "FL", "CD", "LT", "LB",
    "VOUT", "VSS", "VREF",
    "P1", "N1", "FG", "IABP", "IABN", "CAL", "CALB", "RM", "RC", "IREP", "RD",
    "GN", "GP",
]
WIDE = {"VSS": 1.2, "VDD": 1.2, "VOUT": 1.6}
PORTS = ["VDD", "VDDO", "VSS", "EN", "PRE", "INP", "INN", "NB", "PB", "NC", "PC", "VOUT",
         "IABP", "IABN", "CAL", "IREP"]


def main():
    cells = Cells()
    d = Drawing()
    pins = []

    # resistor chains at the left
    resistors = Resistors(cells.devices, RESISTOR_CHAINS, 13.5)
    resistors.bottom = 0.3 + Resistors.HEAD
    x = 1.0
    pins += resistors.draw(d, x)
    x += resistors.footprint + 2.0

    # the row of finger arrays, each group on its own tap rail
    groups = floorplan(cells)
    placed = {}
    strap_top = 0.0
    yc = (TAP_Y[0] + TAP_Y[1]) / 2
    tap_layer = {"n": "nsdm", "p": "psdm"}
    for well, rail, arrays in groups:
        start = x
        gaps = []
        height = max(a.width for a in arrays)
        for array in arrays:
            assert array.rail == rail, (array.name, array.rail, rail)
            if array is not arrays[0]:
                gaps.append(x - ARRAY_GAP / 2)
            pins += array.draw(d, x)
            placed[array.name] = (array, x)
            if rail != "VDDO":
                strap_top = max(strap_top, array.strap_top)
            x += array.footprint + ARRAY_GAP
        end = x - ARRAY_GAP

        # a tap column in every gap and at both ends keeps each diffusion within reach of a tap
        for xt in gaps + [start - 0.6, end + 0.6]:
            d.rect("tap", xt - 0.15, TAP_Y[0], xt + 0.15, height)
            d.rect(tap_layer[well], xt - 0.275, TAP_Y[0], xt + 0.275, height + 0.125)
            yl = TAP_Y[1] + 0.1
            while yl + 0.17 <= height - 0.13:
                d.rect("licon", xt - 0.085, yl, xt + 0.085, yl + 0.17)
                yl += 0.34
            li_top = yl - 0.34 + 0.25
            d.rect("li", xt - 0.085, TAP_Y[0], xt + 0.085, li_top)
            ym = TAP_Y[1] + 0.1
            while ym + 0.17 <= li_top:
                d.rect("mcon", xt - 0.085, ym, xt + 0.085, ym + 0.17)
                ym += 0.36
            d.rect("m1", xt - 0.115, TAP_Y[0], xt + 0.115, ym - 0.36 + 0.23)

        # tap row and rail under the group
        d.rect("tap", start, TAP_Y[0], end, TAP_Y[1])
        d.rect(tap_layer[well], start - 0.875, TAP_Y[0] - 0.125, end + 0.875, TAP_Y[1] + 0.125)
        d.rect("li", start, yc - 0.085, end, yc + 0.085)
        for i in range(int((end - start - 0.3) // 0.34)):
            xl = start + 0.15 + i * 0.34
            d.rect("licon", xl, yc - 0.085, xl + 0.17, yc + 0.085)
        for i in range(int((end - start - 0.3) // 0.36)):
            xm = start + 0.15 + i * 0.36
            d.rect("mcon", xm, yc - 0.085, xm + 0.17, yc + 0.085)
        d.rect("m1", start - 0.75, RAIL_Y[0], end + 0.75, RAIL_Y[1])
        d.rect("tap", start - 0.75, TAP_Y[0], end + 0.75, TAP_Y[1])
        if well == "n":
            top = max(a.top if a.top_tap else a.width for a in arrays) + 0.4
            d.rect("nwell", start - 1.0, TAP_Y[0] - 0.4, end + 1.0, top)
        if rail == "VDDO":
            o_start, o_end, o_gaps = start, end, gaps
        else:
            for xr in [start - 0.6, end + 0.6] + gaps:
                d.via1(xr, yc)
                pins.append((rail, xr, yc, "m2"))
        x += 4.0 - ARRAY_GAP

    for name, (array, _) in placed.items():
        devices = []
        for island in array.islands:
            for finger in island:
                if finger.device and finger.device not in devices:
                    devices.append(finger.device)
        if len(devices) == 2:
            order = " ".join("".join("AB"[devices.index(f.device)] if f.device else "d" for f in island)
                             for island in array.islands)
            print(f"{name}: A = {devices[0]}, B = {devices[1]}: {order}")

    output, output_left = placed["XMPO_XMPR"]
    print("output stage order (O = MPO pair, R = MPR pair, o and r single fingers):", cells.output_order)
    ox = output_left + output.pad_left
    columns = (ox - 0.2, ox + output.diff_width + 0.2)
    vddo_strap, vout_strap = output.strap_y["VDDO"], output.strap_y["VOUT"]
    bottom = RAIL_Y[0] - 0.6
    block_right = output_left + output.footprint + 1.0

    # output straps: metal2 to metal5 over the finger columns
    strap_cuts = {}
    for net, (y0, y1) in (("VDDO", vddo_strap), ("VOUT", vout_strap)):
        d.rect("m3", columns[0], y0, columns[1], y1)
        d.rect("m4", columns[0], y0, columns[1], y1)
        d.rect("m5", columns[0], y0, columns[1], y1)
        strap_cuts[net] = {
            "via2": d.cuts("via2", columns[0], y0, columns[1], y1, 0.2, 0.2, 0.1),
            "via3": d.cuts("via3", columns[0], y0, columns[1], y1, 0.2, 0.2, 0.1),
            "via4": d.cuts("via4", columns[0], y0, columns[1], y1, 0.8, 0.8, 0.32),
        }

    # VDDO: one metal5 plate from the lower edge over the output group
    d.rect("m5", o_start - 1.6, bottom, o_end + 1.6, vddo_strap[1])
    for xs in [o_start - 0.6, o_end + 0.6] + o_gaps:
        stack_to_m5(d, xs, yc, 0.6)
    for net, px, py, layer in list(pins):
        if net == "VDDO":
            pins.remove((net, px, py, layer))
            d.via2(px, py)
            d.via3(px, py)
            d.rect("m3", px - 0.3, py - 0.3, px + 0.3, py + 0.3)
            d.rect("m4", px - 0.6, py - 0.6, px + 0.6, py + 0.6)
            d.rect("via4", px - 0.4, py - 0.4, px + 0.4, py + 0.4)
    d.label("m5", "VDDO", (columns[0] + columns[1]) / 2, bottom + 0.5)

    # VOUT: the strap's metal5 runs on to the right edge
    d.rect("m5", columns[1], vout_strap[0], block_right, vout_strap[1])
    d.label("m5", "VOUT", block_right - 0.5, (vout_strap[0] + vout_strap[1]) / 2)

    # capacitors over the output stage in steps of height, each reached by its track from the left
    plate = vout_strap[1] + 1.0
    caps = []
    for name in ("XCR", "XCCN", "XCCP"):
        device = cells.devices[name]
        lower = device["nets"][1]
        base = plate if lower == "VOUT" else plate + 0.6
        caps.append((base + device["l"], name, device))
    caps.sort()
    xc = ox + 2.0
    boxes = {}
    previous = 0.0
    for _, name, device in caps:
        lower = device["nets"][1]
        base = plate if lower == "VOUT" else plate + 0.6
        # each step leaves room for the next plate's track above the one before
        base = max(base, previous + 2.0 - device["l"])
        previous = base + device["l"]
        boxes[name] = (xc, base, xc + device["w"], base + device["l"])
        draw_mim(d, xc, base, device["w"], device["l"])
        if lower == "VOUT":
            d.rect("m3", xc - 0.14, vout_strap[1] - 0.5, xc + device["w"] + 0.14, base)
        xc += device["w"] + 3.0
    assert xc - 3.0 < columns[1]

    # tracks, each net's no lower than its plate needs
    lowest = {"VOUT": vout_strap[1] + 1.0}
    highest = {}
    for name, (x0, y0, x1, y1) in boxes.items():
        upper, lower = cells.devices[name]["nets"]
        lowest[upper], highest[upper] = y0 + 0.6, y1 - 0.6
        if lower != "VOUT":
            lowest[lower], highest[lower] = y0 + 0.6, y1 - 0.6
    order = [name for _, name, _ in caps]
    for before, after in zip(order, order[1:]):
        upper = cells.devices[after]["nets"][0]
        lowest[upper] = max(lowest[upper], boxes[before][3] + 0.8)
    y = strap_top + 1.0
    track_y = {}
    for net in TRACKS:
        width = WIDE.get(net, TRACK_WIDTH)
        y = max(y, lowest.get(net, y) - width / 2)
        track_y[net] = y + width / 2
        assert track_y[net] <= highest.get(net, track_y[net]), (net, track_y[net], highest[net])
        y += width + TRACK_PITCH - TRACK_WIDTH
    tracks_top = y
    block_top = max([tracks_top] + [box[3] for box in boxes.values()]) + 1.0

    # the VOUT track meets the output strap's metal5 at the stage's left end
    d.rect("m5", ox - 1.2, vout_strap[0], ox + 1.0, track_y["VOUT"] + 0.8)
    d.rect("via4", ox - 0.8, track_y["VOUT"] - 0.4, ox, track_y["VOUT"] + 0.4)
    # the lower plate of the reference capacitor reaches back to the VSS track on metal3
    cr = boxes["XCR"]
    xv = cr[0] - 1.2
    d.via3(xv, track_y["VSS"])
    d.rect("m3", xv - 0.2, track_y["VSS"] - 0.2, cr[0], track_y["VSS"] + 0.2)

    # risers from each pin to its track
    nets = {}
    for net, px, py, layer in pins:
        nets.setdefault(net, []).append((px, py))
    missing = set(nets) - set(TRACKS)
    assert not missing, missing
    risers = []
    for net, places in nets.items():
        if len(places) == 1 and net not in PORTS:
            continue
        ty = track_y[net]
        for px, py in places:
            d.via2(px, py)
            d.rect("m3", px - 0.2, py - 0.2, px + 0.2, ty + 0.2)
            d.via3(px, ty)
            risers.append((net, px, min(py, ty), max(py, ty)))
    clashes = [(a, b) for i, a in enumerate(risers) for b in risers[i + 1:]
               if a[0] != b[0] and abs(a[1] - b[1]) < 0.7 and min(a[3], b[3]) > max(a[2], b[2]) - 0.7]
    assert not clashes, clashes[:5]

    # tracks
    ends = {
        "GP": boxes["XCCP"][0] + 0.5, "GN": boxes["XCCN"][0] + 0.5, "VREF": boxes["XCR"][0] + 0.5,
        "VSS": xv + 0.2, "VOUT": ox + 0.2,
    }
    for net in TRACKS:
        if net not in PORTS and len(nets.get(net, [])) < 2:
            continue
        width = WIDE.get(net, TRACK_WIDTH)
        # a port that no device uses still gets its labelled stub
        xs = [px for px, _ in nets.get(net, [(2.0, 0.0)])]
        low = 0.0 if net in PORTS else min(xs) - 0.2
        high = max(max(xs) + 0.2, ends.get(net, 0.0))
        ty = track_y[net]
        d.rect("m4", low, ty - width / 2, high, ty + width / 2)
        if net in PORTS:
            d.label("m4", net, 0.3, ty)

    # resistance of the output stage's supply and output metal
    r_vddo = output_metal(output, "VDDO", strap_cuts["VDDO"], columns, vddo_strap[0] - bottom, 0.0)
    r_vout = output_metal(output, "VOUT", strap_cuts["VOUT"], columns, 0.0, block_right - columns[1])
    print(f"r_vddo_ohm = {r_vddo:.4f}")
    print(f"r_vout_ohm = {r_vout:.4f}")
    METAL_INC.write_text("* made by layout/zander_core.py from the drawn VDDO and VOUT metal of zander_core\n"
                         f".param r_vddo_metal={r_vddo:.4f} r_vout_metal={r_vout:.4f}\n")

    d.write(GDS, "zander_core")
    x0, y0, x1, y1 = d.extent()
    print(f"extent {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    print("wrote", GDS)


def output_metal(array, net, cuts, columns, run, tail):
    """Series resistance from the port's metal5 to the finger contacts of one output strap.

    run: metal5 from the block's edge straight onto the strap's whole length (VDDO).
    tail: metal5 onward from the strap's end to the edge (VOUT). Such a strap is fed at
    one end and drawn evenly by the columns, a third of its end-to-end resistance, its
    four metals in parallel. Each column's metal1 carries its current over the finger
    from the strap, drawn evenly along it.
    """
    y0, y1 = array.strap_y[net]
    height = y1 - y0
    length = columns[1] - columns[0]
    active = [c for c in array.columns if c[1] == net and c[4]]
    per_column = max(1, int((height - 0.17 + 0.17) // 0.32))
    edge = SHEET["m5"] * run / length + SHEET["m5"] * tail / height
    along = 0.0
    if tail:
        along = 1 / sum(1 / (SHEET[layer] * length / height / 3) for layer in ("m2", "m3", "m4", "m5"))
    cut = sum(CUT[layer] / count for layer, count in cuts.items())
    finger = active[0][5]
    below, above = max(0.0, y0), max(0.0, finger - y1)
    arms = SHEET["m1"] / (3 * 0.26) * (below ** 3 + above ** 3) / finger ** 2
    column = (CUT["via1"] / per_column + arms) / len(active)
    return edge + along + cut + column


def stack_to_m5(d, x, y, half):
    """Vias from metal1 up to metal5 at (x, y) under a metal5 plate."""
    d.via1(x, y)
    d.via2(x, y)
    d.via3(x, y)
    d.rect("m3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    d.rect("m4", x - half, y - half, x + half, y + half)
    d.rect("via4", x - 0.4, y - 0.4, x + 0.4, y + 0.4)


if __name__ == "__main__":
    main()
