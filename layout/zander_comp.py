#!/usr/bin/env python3
import pathlib

from draw import (
    ROW_GAP, Array, Cells, Drawing, Finger, Resistors, Tracks, centroids, draw_row, membership,
    report_matching, resistor_segment, spines_for, with_dummies)

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/zander_comp.gds"

PORTS = ["VDD", "VSS", "CAL", "IREP", "IREF", "CMP"]
WIDE = {"VSS": 1.2, "VDD": 1.2}
# the assembly lands a via3 on each spine top, so other upper metal keeps this far from the top edge
TOP_CLEARANCE = 3.5


def copies_array(cells, names):
    """Three devices of two fingers each on a common centre, in the order A B | C C | B A, where
    all three share gate and source. Each island keeps one device's drain to itself."""
    a, b, c = (cells.mos(name) for name in names)
    for m in (b, c):
        assert (m["g"], m["s"], m["b"], m["l"], m["finger"], m["nf"]) == (a["g"], a["s"], a["b"], a["l"],
                                                                            a["finger"], 2), m["name"]

    def finger(m, drain_left):
        left, right = (m["d"], m["s"]) if drain_left else (m["s"], m["d"])
        return Finger(m["g"], left, right, m["name"], m["l"], m["finger"])

    islands = [[finger(a, True), finger(b, False)],
               [finger(c, True), finger(c, False)],
               [finger(b, True), finger(a, False)]]
    return Array("_".join(names), a["channel"], a["lvt"], with_dummies(islands, a["b"]), a["b"])


class EndDummies:
    """A resistor array with a dummy segment at each end, the size of its neighbour, both heads
    tied to the rail."""

    def __init__(self, resistors, rail):
        self.inner, self.rail, self.name = resistors, rail, resistors.name
        first, last = resistors.chains[0][0], resistors.chains[-1][-1]
        self.ends = [(first[3], first[5]), (last[3], last[5])]
        self.pitch = first[5] + Resistors.SPACE
        self.footprint = resistors.footprint + self.pitch + last[5]
        self.bottom, self.top = resistors.bottom, resistors.top

    def segment(self, d, x, length, width, side):
        low, high = self.inner.bottom, self.inner.bottom + length
        head = Resistors.HEAD
        resistor_segment(d, x, width, low, high, head)
        xc = x + width / 2

        # heads joined on a metal1 bar outside the array
        bar = x - 0.46 if side < 0 else x + width + 0.46
        d.rect("m1", bar - 0.14, low - head + 0.09, bar + 0.14, high + head - 0.09)
        for y0, y1 in ((low - head + 0.09, low - 0.09), (high + 0.09, high + head - 0.09)):
            d.rect("m1", min(bar, xc), y0, max(bar, xc), y1)
        d.via1(bar, self.inner.bottom - 1.0)
        return bar

    def draw(self, d, x0):
        pins = self.inner.draw(d, x0 + self.pitch)
        xs = [x0 + 1.0, x0 + self.pitch + self.inner.footprint - 1.0]
        covers = [(xs[0], xs[0] + self.pitch), (xs[1] - Resistors.SPACE, xs[1])]
        for (length, width), x, side, (c0, c1) in zip(self.ends, xs, (-1, 1), covers):
            bar = self.segment(d, x, length, width, side)
            pins.append((self.rail, bar, self.inner.bottom - 1.0, "m2"))

            # implants over the gap to the array so that the two covers merge
            low = self.inner.bottom - Resistors.HEAD
            high = self.inner.bottom + length + Resistors.HEAD
            for layer, grow in (("rpm", 0.2), ("psdm", 0.2), ("npc", 0.1)):
                d.rect(layer, min(c0, x) - grow, low - grow, max(c1, x + width) + grow, high + grow)
        return pins


def floorplan(cells):
    string = [
        (None, None, [
            EndDummies(cells.resistors([["XR1", "XR2"], ["XRS"]], segment=5.25), "VSS"),
        ]),
        ("p", "VSS", [
            cells.single("XMDOFF"),
            cells.single("XMICALN"),
            cells.single("XMNORN1"),
            cells.single("XMNORN2"),
        ]),
    ]
    sense = [
        ("p", "VSS", [
            cells.single("XMSW"),
            cells.matched("XM1", "XM2", "source"),
            copies_array(cells, ("XMT", "XMD", "XM7")),
        ]),
    ]
    load = [
        ("n", "VDD", [
            cells.single("XMS"),
            cells.single("XMICALP"),
            cells.matched("XM3", "XM4", "source"),
            cells.single("XMOUTOFF"),
            cells.single("XM6"),
            cells.single("XMSTAGEOFF"),
            cells.single("XMNORP1"),
            cells.single("XMNORP2"),
        ]),
    ]
    return [string, sense, load]


def build(cells, rows_of=None):
    spines = None if rows_of is None else spines_for(rows_of, PORTS)
    d = Drawing()
    tracks = Tracks(d, spines, PORTS, (), WIDE)
    placed = {}
    base = 0.0
    for groups in floorplan(cells):
        pins, more, _ = draw_row(d, groups, base)
        placed.update(more)
        strap_top = max(item.strap_top for _, _, items in groups for item in items if isinstance(item, Array))
        tracks.band(pins, base + strap_top + 1.0)
        base = d.top() + ROW_GAP + 2.5

    upper = max(shape[4] for shape in d.shapes if shape[0] in ("m4", "m5", "via3", "via4"))
    tracks.finish(max(d.top() + 0.5, upper + TOP_CLEARANCE))
    return d, tracks, placed


def main():
    cells = Cells("zander_comp")

    # first pass finds which rows each net reaches
    _, tracks, _ = build(cells)
    d, tracks, placed = build(cells, membership(tracks.rows))

    report_matching(placed)
    copies, _ = placed["XMT_XMD_XM7"]
    centres = centroids(copies)
    order = " ".join("".join({"XMT": "T", "XMD": "D", "XM7": "7"}.get(f.device, "d") for f in island)
                     for island in copies.islands)
    offsets = ", ".join(f"{name} {round(centres[name] - centres['XMD'], 3) + 0.0:+.3f} um" for name in ("XMT", "XM7"))
    print(f"XMT_XMD_XM7: {order}; centroid offset from XMD: {offsets}")

    d.save(GDS, "zander_comp")


if __name__ == "__main__":
    main()
