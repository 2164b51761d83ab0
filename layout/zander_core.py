#!/usr/bin/env python3
"""Draws zander_core on sky130A into build/layout/zander_core.gds.

Device sizes come from cells/zander_input.spice and cells/zander_classab.spice by
instance name, so a resize there needs no edit here.
"""

import math
import pathlib
import re
import sys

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

# sheet resistance (ohm/sq) and resistance of one cut (ohm), sky130 typical
SHEET = {"m1": 0.125, "m2": 0.125, "m3": 0.047, "m4": 0.047, "m5": 0.0285}
CUT = {"via1": 4.5, "via2": 3.4, "via3": 3.4, "via4": 0.38}

# finger array geometry
END_COLUMN = 0.29
ISLAND_GAP = 0.4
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
    def __init__(self, gate, left, right, device=None):
        self.gate, self.left, self.right, self.device = gate, left, right, device


class Array:
    """One row of gate fingers over one diffusion strip, broken into islands where
    neighbouring columns carry different nets.

    Every source and drain column rises on metal1 to a metal2 strap of its net above
    the gates. Gates are contacted below the diffusion, each gate net on its own row
    of pads with a local-interconnect and metal1 bar. Dummies sit on islands of their
    own, gate contacted above the diffusion and tied to the rail.
    """

    def __init__(self, name, channel, lvt, length, finger_width, islands, rail,
                 straps=None, strap_widths=None, strap_spaces=None, pins=None, gate_rows=None, lead=0.0):
        self.name, self.channel, self.lvt = name, channel, lvt
        self.length, self.width = length, finger_width
        self.islands, self.rail = islands, rail
        self.inner = max(0.29, 0.48 - length)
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
        self.lead = lead
        gates = []
        for island in islands:
            for finger in island:
                if finger.device and finger.gate not in gates:
                    gates.append(finger.gate)
        self.gate_rows = gate_rows or gates
        assert len(self.gate_rows) <= len(PAD_ROW), name
        self.pin_order = pins or self.straps + [f"{g}/gate" for g in self.gate_rows]
        self.layout()

    def layout(self):
        x = 0.0
        self.columns, self.gates, self.spans = [], [], []
        for index, island in enumerate(self.islands):
            if index:
                x += ISLAND_GAP
            start = x
            active = any(finger.device for finger in island)
            self.columns.append((x + END_COLUMN / 2, island[0].left, x, x + END_COLUMN, active))
            x += END_COLUMN
            for number, finger in enumerate(island):
                self.gates.append((x, finger))
                x += self.length
                last = number == len(island) - 1
                width = END_COLUMN if last else self.inner
                self.columns.append((x + width / 2, finger.right, x, x + width, active))
                if not last:
                    assert island[number + 1].left == finger.right, (self.name, number)
                x += width
            self.spans.append((start, x))
        self.diff_width = x
        y = STRAP_Y0
        self.strap_y = {}
        for net in self.straps:
            width = self.strap_widths.get(net, STRAP_WIDTH)
            y += self.strap_spaces.get(net, 0.0)
            self.strap_y[net] = (y, y + width)
            y += width + STRAP_SPACE
        self.top = max(y - STRAP_SPACE, self.width + 0.5)
        needed = SLOT * len(self.pin_order) + 0.4
        self.pad_left = max(0.5, (needed - self.diff_width) / 2) + self.lead
        self.footprint = self.diff_width + 2 * self.pad_left - self.lead

    def draw(self, drawing, x0):
        """Draws with the footprint's left edge at x0 and returns the pins."""
        d, ox = drawing, x0 + self.pad_left
        w = self.width
        left, right = x0, x0 + self.footprint

        # diffusion, implants and threshold
        for start, end in self.spans:
            d.rect("diff", ox + start, 0, ox + end, w)
        implant = "nsdm" if self.channel == "n" else "psdm"
        d.rect(implant, ox - 0.125, -0.125, ox + self.diff_width + 0.125, w + 0.125)
        if self.lvt:
            d.rect("lvtn", ox - 0.18, -0.18, ox + self.diff_width + 0.18, w + 0.18)

        # source and drain columns
        licons = max(1, int((w - 0.12 + 0.17) // 0.34))
        licon_y0 = (w - licons * 0.17 - (licons - 1) * 0.17) / 2
        mcons = max(1, int((w - 0.12 + 0.19) // 0.36))
        mcon_y0 = (w - mcons * 0.17 - (mcons - 1) * 0.19) / 2
        for xc, net, _, _, _ in self.columns:
            xc = ox + xc
            for i in range(licons):
                y = licon_y0 + i * 0.34
                d.rect("licon", xc - 0.085, y, xc + 0.085, y + 0.17)
            d.rect("li", xc - 0.085, min(licon_y0 - 0.08, mcon_y0),
                   xc + 0.085, max(licon_y0 + (licons - 1) * 0.34 + 0.25, mcon_y0 + (mcons - 1) * 0.36 + 0.17))
            for i in range(mcons):
                y = mcon_y0 + i * 0.36
                d.rect("mcon", xc - 0.085, y, xc + 0.085, y + 0.17)
            strap = self.strap_y[net]
            d.rect("m1", xc - 0.13, mcon_y0 - 0.06, xc + 0.13, max(strap[1], mcon_y0 + (mcons - 1) * 0.36 + 0.23))
            vias = max(1, int((strap[1] - strap[0] - 0.17 + 0.17) // 0.32))
            v0 = (strap[0] + strap[1]) / 2 - (vias * 0.15 + (vias - 1) * 0.17) / 2
            for i in range(vias):
                y = v0 + i * 0.32
                d.rect("via1", xc - 0.075, y, xc + 0.075, y + 0.15)

        # straps
        for net, (y0, y1) in self.strap_y.items():
            d.rect("m2", left + 0.1, y0, right - 0.1, y1)

        # gates
        pad = max(self.length, 0.27)
        rows = {net: i for i, net in enumerate(self.gate_rows)}
        used = set()
        for xg, finger in self.gates:
            xg = ox + xg
            xc = xg + self.length / 2
            if finger.device:
                yc = PAD_ROW[rows[finger.gate]]
                used.add(finger.gate)
                d.rect("poly", xg, yc, xg + self.length, w + 0.13)
                d.rect("poly", xc - pad / 2, yc - 0.165, xc + pad / 2, yc + 0.165)
                d.rect("licon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
            else:
                # dummy: gate contacted above, tied to both its columns
                yc = w + 0.335
                d.rect("poly", xg, -0.13, xg + self.length, yc)
                d.rect("poly", xc - pad / 2, yc - 0.165, xc + pad / 2, yc + 0.165)
                d.rect("licon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
                d.rect("npc", xc - 0.19, yc - 0.19, xc + 0.19, yc + 0.19)
                xl, xr = xg - END_COLUMN / 2, xg + self.length + END_COLUMN / 2
                d.rect("li", xl - 0.085, w / 2, xl + 0.085, yc + 0.085)
                d.rect("li", xr - 0.085, w / 2, xr + 0.085, yc + 0.085)
                d.rect("li", xl - 0.085, yc - 0.085, xr + 0.085, yc + 0.085)
        for net, row in rows.items():
            yc = PAD_ROW[row]
            d.rect("li", left + 0.1, yc - 0.085, right - 0.1, yc + 0.085)
            d.rect("m1", left + 0.1, yc - 0.115, right - 0.1, yc + 0.115)
            n = int((right - left - 0.5) // 0.6)
            for i in range(n):
                x = left + 0.3 + i * 0.6
                d.rect("mcon", x, yc - 0.085, x + 0.17, yc + 0.085)
        if rows:
            gx = [ox + xg + self.length / 2 for xg, f in self.gates if f.device]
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


def pair_fingers(a, b, nf, pattern):
    """Fingers of two matched devices a and b in a common-centroid order.

    pattern "source": a and b share the source net (a[2] == b[2]), columns run
    drain, source, drain ... with the drains between fingers of one device (ABBA ...).
    pattern "stack": a's drain is b's source, columns run a.s, mid, b.d, mid, a.s (ABBA ...).
    pattern "apart": no shared net, each device keeps to its own islands (A BB AA B ...).
    a and b are (name, d, g, s).
    """
    order = ["AB"[(i + 1) // 2 % 2] for i in range(2 * nf)]
    fingers = []
    for i, which in enumerate(order):
        name, drain, gate, source = a if which == "A" else b
        if pattern == "source":
            # even fingers have the drain on the left
            left, right = (drain, source) if i % 2 == 0 else (source, drain)
        elif pattern == "stack":
            if which == "A":
                left, right = (source, drain) if i % 4 == 0 else (drain, source)
            else:
                left, right = (source, drain) if i % 4 == 1 else (drain, source)
        else:
            left, right = (source, drain) if i % 4 in (0, 1) else (drain, source)
        fingers.append(Finger(gate, left, right, name))
    return fingers


def islands_of(fingers):
    islands, current = [], []
    for finger in fingers:
        if current and current[-1].right != finger.left:
            islands.append(current)
            current = []
        current.append(finger)
    islands.append(current)
    return islands


def with_dummies(islands, rail, gate):
    dummy = [Finger(gate, rail, rail)]
    return [dummy] + islands + [[Finger(gate, rail, rail)]]


class Cells:
    def __init__(self):
        self.devices = read_cells("zander_input", "zander_classab")

    def mos(self, name):
        device = self.devices[name]
        drain, gate, source, bulk = device["nets"]
        nf = int(device.get("nf", 1)) * int(device.get("m", 1))
        model = device["model"]
        return {"name": name, "d": drain, "g": gate, "s": source, "b": bulk, "nf": nf,
                "w": device["w"], "l": device["l"], "finger": device["w"] / int(device.get("nf", 1)),
                "channel": "p" if "pfet" in model else "n", "lvt": "lvt" in model}

    def single(self, name, straps=None, pins=None, dummies=False):
        m = self.mos(name)
        fingers = []
        for i in range(m["nf"]):
            left, right = (m["s"], m["d"]) if i % 2 == 0 else (m["d"], m["s"])
            fingers.append(Finger(m["g"], left, right, name))
        islands = islands_of(fingers)
        if dummies:
            islands = with_dummies(islands, m["b"], m["b"])
        return Array(name, m["channel"], m["lvt"], m["l"], m["finger"], islands, m["b"],
                     straps=straps, pins=pins)

    def matched(self, first, second, pattern, straps=None, pins=None, split=False):
        a, b = self.mos(first), self.mos(second)
        for key in ("w", "l", "nf", "channel", "lvt", "b"):
            assert a[key] == b[key], (first, second, key)
        nf, finger = a["nf"], a["finger"]
        if split and nf == 1:
            # a single finger cannot be centred: draw two fingers of half width
            nf, finger = 2, finger / 2
        fingers = pair_fingers((first, a["d"], a["g"], a["s"]), (second, b["d"], b["g"], b["s"]), nf, pattern)
        islands = with_dummies(islands_of(fingers), a["b"], a["b"])
        return Array(f"{first}_{second}", a["channel"], a["lvt"], a["l"], finger, islands, a["b"],
                     straps=straps, pins=pins)

    def output(self, main, replica):
        """MPO with MPR's drain-sharing finger pairs spread evenly among its own."""
        o, r = self.mos(main), self.mos(replica)
        assert o["finger"] == r["finger"] and o["l"] == r["l"] and o["s"] == r["s"] and o["g"] == r["g"]
        assert o["nf"] % 2 == 0 and r["nf"] % 2 == 0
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
        fingers = []
        for owner in owners:
            fingers.append(Finger(owner["g"], owner["s"], owner["d"], owner["name"]))
            fingers.append(Finger(owner["g"], owner["d"], owner["s"], owner["name"]))
        self.output_order = "".join("R" if owner is r else "O" for owner in owners)
        islands = with_dummies([fingers], o["b"], o["b"])
        return Array(f"{main}_{replica}", "p", o["lvt"], o["l"], o["finger"], islands, o["b"],
                     straps=[r["d"], o["s"], o["d"]], strap_widths={o["s"]: 4.0, o["d"]: 4.0},
                     strap_spaces={o["s"]: 0.1, o["d"]: 1.4}, pins=[r["d"], o["g"] + "/gate"], lead=2.0)


# resistor string

class Resistors:
    """res_high_po segments side by side, joined head to head on metal1."""

    WIDTH = 0.35
    HEAD = 2.16
    PITCH = 1.5

    def __init__(self, devices, names, segment):
        self.chain = []
        for name in names:
            device = devices[name]
            assert abs(device["w"] - self.WIDTH) < 1e-6, name
            count = max(1, math.ceil(device["l"] / segment - 1e-9))
            self.chain.append((name, device["nets"][0], device["nets"][1], device["l"] / count, count))
        self.segments = sum(c[4] for c in self.chain)
        self.body = max(c[3] for c in self.chain)
        self.footprint = self.segments * self.PITCH + 2.0
        self.bottom = 0.0

    def draw(self, d, x0):
        pins = []
        x = x0 + 1.0 + (self.PITCH - self.WIDTH) / 2
        index = 0
        ends = []
        for name, first, second, length, count in self.chain:
            nets = [first] + [f"{name}_{i}" for i in range(1, count)] + [second]
            for i in range(count):
                low = self.bottom
                high = low + length
                d.rect("poly", x, low - self.HEAD, x + self.WIDTH, high + self.HEAD)
                d.rect("polyres", x, low, x + self.WIDTH, high)
                for y0, y1 in ((low - self.HEAD, low), (high, high + self.HEAD)):
                    slot = (y1 - 0.08 - 2.0, y1 - 0.08) if y1 == low else (y0 + 0.08, y0 + 2.08)
                    d.rect("licon", x + 0.08, slot[0], x + 0.27, slot[1])
                    d.rect("li", x, y0, x + self.WIDTH, y1)
                    for j in range(5):
                        ym = y0 + 0.15 + j * 0.38
                        d.rect("mcon", x + 0.09, ym, x + 0.26, ym + 0.17)
                    d.rect("m1", x - 0.03, y0 + 0.09, x + 0.38, y1 - 0.09)
                # the segment's first end is at the bottom on even segments
                bottom_net, top_net = (nets[i], nets[i + 1]) if index % 2 == 0 else (nets[i + 1], nets[i])
                ends.append((x, bottom_net, top_net, high))
                x += self.PITCH
                index += 1
        # joints between neighbouring segments
        for (xa, bottom_a, top_a, high_a), (xb, bottom_b, top_b, high_b) in zip(ends, ends[1:]):
            if top_a == top_b:
                assert high_a == high_b
                y = high_a + self.HEAD - 0.6
            else:
                assert bottom_a == bottom_b
                y = self.bottom - self.HEAD + 0.1
            d.rect("m1", xa - 0.03, y, xb + 0.38, y + 0.5)
        # terminals
        terminals = {}
        for xe, bottom_net, top_net, high in ends:
            for net, y in ((bottom_net, self.bottom - 1.0), (top_net, high + 1.0)):
                if "_" not in net and net not in terminals:
                    terminals[net] = (xe + self.WIDTH / 2, y)
        for net, (xt, yt) in terminals.items():
            d.via1(xt, yt)
            pins.append((net, xt, yt, "m2"))
        first_x, last_x = ends[0][0], ends[-1][0]
        low, high = self.bottom - self.HEAD, self.bottom + self.body + self.HEAD
        for layer, grow in (("rpm", 0.2), ("psdm", 0.2), ("npc", 0.1)):
            d.rect(layer, first_x - grow, low - grow, last_x + self.WIDTH + grow, high + grow)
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

# groups of the row, left to right: (well, rail net, arrays)
def floorplan(cells):
    n_group = [
        cells.single("XMRE"), cells.single("XMRD"),
        cells.single("XMSD"), cells.single("XMTN"), cells.single("XMCN"),
        cells.matched("XMN1", "XMN2", "source"),
        cells.matched("XMB1", "XMB2", "source"),
        cells.matched("XMD1", "XMD2", "apart", split=True),
        cells.single("XMQPS"),
        cells.matched("XMQN1", "XMQN2", "stack", split=True),
        cells.single("XMFN"),
        cells.single("XMBN"),
        cells.matched("XMSN1", "XMSN2", "stack", split=True),
        cells.single("XMXN"), cells.single("XMIN"), cells.single("XMCIN"),
        cells.single("XMRS"),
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
        cells.single("XMFP"),
        cells.matched("XMQP1", "XMQP2", "stack"),
        cells.single("XMQNS"),
        cells.single("XMBP"),
        cells.matched("XMSP1", "XMSP2", "stack"),
        cells.single("XMXP"), cells.single("XMIP"), cells.single("XMDN"), cells.single("XMCIP"),
        cells.single("XMRSP"),
    ]
    o_group = [cells.single("XMDP"), cells.output("XMPO", "XMPR")]
    return [("p", "VSS", n_group), ("n", "VDD", p_group), ("n", "VDDO", o_group)]


# tracks on metal4 from bottom to top; the capacitor nets sit where their plates are
TRACKS = [
    "VDD", "GP", "EN", "PRE", "PREB", "INP", "INN", "NB", "PB", "NC", "PC",
    "TP", "TN", "SD", "BR", "BL", "FR", "FL", "CD", "LT", "LB", "VFP", "VFN", "Q1", "Q2",
    "VRD", "VRE", "P1", "N1", "IABP", "IABN", "CAL", "CALB", "IREP", "RD", "VOUT",
    "GN", "VSS", "VREF",
]
WIDE = {"VSS": 1.2, "VDD": 1.2, "VOUT": 1.6}
PORTS = ["VDD", "VDDO", "VSS", "EN", "PRE", "INP", "INN", "NB", "PB", "NC", "PC", "VOUT",
         "IABP", "IABN", "CAL", "IREP"]


def main():
    cells = Cells()
    d = Drawing()
    pins = []

    # resistor string at the left
    resistors = Resistors(cells.devices, ["XRR1", "XRR2"], 13.5)
    resistors.bottom = 0.3 + Resistors.HEAD
    x = 1.0
    pins += resistors.draw(d, x)
    x += resistors.footprint + 2.0

    # the row of finger arrays
    groups = floorplan(cells)
    placed = {}
    rail_pins = []
    top = resistors.bottom + resistors.body + Resistors.HEAD
    for well, rail, arrays in groups:
        start = x
        rail_pins.append(x - ARRAY_GAP / 2)
        height = max(a.width for a in arrays)
        for array in arrays:
            if array is not arrays[0]:
                # a tap column in every gap keeps each diffusion within reach of a tap
                xt = x - ARRAY_GAP / 2
                tap_layer = "nsdm" if well == "n" else "psdm"
                d.rect("tap", xt - 0.15, TAP_Y[0], xt + 0.15, height)
                d.rect(tap_layer, xt - 0.275, TAP_Y[0], xt + 0.275, height + 0.125)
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
            pins += array.draw(d, x)
            placed[array.name] = (array, x)
            top = max(top, array.top)
            x += array.footprint + ARRAY_GAP
            rail_pins.append(x - ARRAY_GAP / 2)
        end = x - ARRAY_GAP
        tap_layer = "nsdm" if well == "n" else "psdm"
        d.rect("tap", start, TAP_Y[0], end, TAP_Y[1])
        d.rect(tap_layer, start - 0.125, TAP_Y[0] - 0.125, end + 0.125, TAP_Y[1] + 0.125)
        yc = (TAP_Y[0] + TAP_Y[1]) / 2
        d.rect("li", start, yc - 0.085, end, yc + 0.085)
        for i in range(int((end - start - 0.3) // 0.34)):
            xl = start + 0.15 + i * 0.34
            d.rect("licon", xl, yc - 0.085, xl + 0.17, yc + 0.085)
        for i in range(int((end - start - 0.3) // 0.36)):
            xm = start + 0.15 + i * 0.36
            d.rect("mcon", xm, yc - 0.085, xm + 0.17, yc + 0.085)
        d.rect("m1", start - 0.6, RAIL_Y[0], end + 0.6, RAIL_Y[1])
        if well == "n":
            d.rect("nwell", start - 0.6, TAP_Y[0] - 0.4, end + 0.6, height + 0.4)
        if rail == "VDDO":
            o_start, o_end = start, end
        else:
            for xr in (start - 0.6 + 0.2, end + 0.6 - 0.2):
                d.via1(xr, yc)
                pins.append((rail, xr, yc, "m2"))
            for xr in rail_pins[1:-1]:
                d.via1(xr, yc)
                pins.append((rail, xr, yc, "m2"))
        rail_pins = []
        x += 2.0 - ARRAY_GAP + 0.8

    output, output_left = placed["XMPO_XMPR"]
    print("output stage order (O = MPO pair, R = MPR pair):", cells.output_order)
    ox = output_left + output.pad_left
    columns = (ox - 0.2, ox + output.diff_width + 0.2)
    vddo_strap, vout_strap = output.strap_y["VDDO"], output.strap_y["VOUT"]
    bottom = RAIL_Y[0] - 0.6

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
    d.rect("m5", o_start - 1.2, bottom, o_end + 1.2, vddo_strap[1])
    yc = (TAP_Y[0] + TAP_Y[1]) / 2
    for xs in (o_start - 0.4, output_left - ARRAY_GAP / 2, o_end + 0.4):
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

    # tracks
    y = top + 2.0
    track_y = {}
    for net in TRACKS:
        width = WIDE.get(net, TRACK_WIDTH)
        if net == "GN":
            # the upper nets pass over the Miller capacitor of GP to reach their own plates
            gp_top = vout_strap[1] + 1.0 + cells.devices["XCCP"]["l"]
            y = max(y, gp_top + 0.5)
        if net == "VSS":
            y += 1.0
        track_y[net] = y + width / 2
        y += width + TRACK_PITCH - TRACK_WIDTH
    tracks_top = y

    # miller capacitors over the output stage, the reference capacitor beside them
    ccp, ccn, cr = (cells.devices[name] for name in ("XCCP", "XCCN", "XCR"))
    ccp_box = (ox + 2.0, vout_strap[1] + 1.0, ox + 2.0 + ccp["w"], vout_strap[1] + 1.0 + ccp["l"])
    assert ccp_box[2] < columns[1] and track_y["GP"] < ccp_box[3] - 0.5 and track_y["GP"] > ccp_box[1] + 0.5
    ccn_top = track_y["GN"] + 0.5
    ccn_box = (ccp_box[2] + 2.5, ccn_top - ccn["l"], ccp_box[2] + 2.5 + ccn["w"], ccn_top)
    cr_top = track_y["VREF"] + 0.5
    cr_box = (ccn_box[2] + 4.0, cr_top - cr["l"], ccn_box[2] + 4.0 + cr["w"], cr_top)
    for box in (ccp_box, ccn_box, cr_box):
        draw_mim(d, *box[:2], box[2] - box[0], box[3] - box[1])
    # shared lower plate of the two Miller capacitors, joined to the VOUT strap
    d.rect("m3", columns[0], vout_strap[0], ccp_box[2] + 0.14, ccp_box[1])
    d.rect("m3", ccp_box[2], max(ccp_box[1], ccn_box[1]) - 0.14, ccn_box[0], min(ccp_box[3], ccn_box[3]) - 0.14 - 1.0)

    # VOUT: metal5 from the strap to the upper edge over the output stage
    block_top = max(tracks_top, cr_box[3], ccn_box[3], ccp_box[3]) + 1.0
    d.rect("m5", ox - 1.2, vout_strap[0], columns[1], block_top)
    d.label("m5", "VOUT", (columns[0] + columns[1]) / 2, block_top - 0.5)
    block_right = cr_box[2] + 1.0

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
            risers.append((net, px, py, ty))
    clashes = [(a, b) for i, a in enumerate(risers) for b in risers[i + 1:]
               if a[0] != b[0] and abs(a[1] - b[1]) < 0.7 and min(a[3], b[3]) > max(a[2], b[2]) - 0.7]
    assert not clashes, clashes[:5]

    # tracks
    ends = {
        "GP": ccp_box[0] + 0.5, "GN": ccn_box[0] + 0.5, "VREF": cr_box[0] + 0.5,
        "VSS": cr_box[0] - 1.0, "VOUT": ox + 0.2,
    }
    for net in TRACKS:
        if net not in nets or len(nets[net]) == 1 and net not in PORTS:
            continue
        width = WIDE.get(net, TRACK_WIDTH)
        xs = [px for px, _ in nets[net]]
        low = 0.0 if net in PORTS else min(xs) - 0.2
        high = max(max(xs) + 0.2, ends.get(net, 0.0))
        ty = track_y[net]
        d.rect("m4", low, ty - width / 2, high, ty + width / 2)
        if net in PORTS:
            d.label("m4", net, 0.3, ty)
    d.rect("via4", ox - 0.8, track_y["VOUT"] - 0.4, ox, track_y["VOUT"] + 0.4)
    xv = cr_box[0] - 1.2
    d.via3(xv, track_y["VSS"])
    d.rect("m3", xv - 0.2, track_y["VSS"] - 0.2, cr_box[0], track_y["VSS"] + 0.2)

    # resistance of the output stage's supply and output metal
    width = columns[1] - columns[0]
    r_vddo = output_metal(output, "VDDO", strap_cuts["VDDO"], width, vddo_strap[0] - bottom)
    r_vout = output_metal(output, "VOUT", strap_cuts["VOUT"], width, block_top - vout_strap[1])
    print(f"r_vddo_ohm = {r_vddo:.4f}")
    print(f"r_vout_ohm = {r_vout:.4f}")
    METAL_INC.write_text("* made by layout/zander_core.py from the drawn VDDO and VOUT metal of zander_core\n"
                         f".param r_vddo_metal={r_vddo:.4f} r_vout_metal={r_vout:.4f}\n")

    d.write(GDS, "zander_core")
    x0, y0, x1, y1 = d.extent()
    print(f"extent {x1 - x0:.1f} x {y1 - y0:.1f} um")
    print("wrote", GDS)


def output_metal(array, net, cuts, width, run):
    """Series resistance from the metal5 edge to the finger contacts of one output strap.

    The metal5 runs straight from the block edge to the strap. Along the strap the
    current is taken as fed at its middle and drawn evenly by the columns, a third of
    the end-to-end resistance of each half. Each column's metal1 carries its current
    over the finger width, drawn evenly along it.
    """
    y0, y1 = array.strap_y[net]
    height = y1 - y0
    columns = [c for c in array.columns if c[1] == net and c[4]]
    per_column = max(1, int((height - 0.17 + 0.17) // 0.32))
    edge = SHEET["m5"] * run / width
    stacked = 1 / sum(1 / (SHEET[layer] * (width / 2) / height / 3) for layer in ("m2", "m3", "m4", "m5")) / 2
    cut = sum(CUT[layer] / count for layer, count in cuts.items())
    column = (CUT["via1"] / per_column + SHEET["m1"] * array.width / 0.26 / 3) / len(columns)
    return edge + stacked + cut + column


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
