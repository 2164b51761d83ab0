#!/usr/bin/env python3
import pathlib

from draw import (
    ROW_GAP, TRACK_PITCH, TRACK_WIDTH, Array, Cells, Drawing, Finger, Tracks, centroids, draw_mim, draw_row,
    islands_of, membership, report_matching, resistor_segment, snap, spines_for, with_dummies)

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/zander_bias.gds"


class AnyCase(dict):
    """Device names as the cell file spells them, for read_cells keys them in upper case."""

    def __getitem__(self, name):
        return super().__getitem__(name.upper())


# matched finger arrays

def ordered_array(cells, name, letters, order):
    """Unit fingers of several devices in the order given, one letter a finger and a space
    between islands. Neighbouring fingers share a column where their nets allow."""
    units = {letter: cells.mos(device) for letter, device in letters.items()}
    first = next(iter(units.values()))
    for m in units.values():
        assert (m["channel"], m["lvt"], m["b"], m["l"], m["finger"]) == \
            (first["channel"], first["lvt"], first["b"], first["l"], first["finger"]), name
    counts = {m["name"]: 0 for m in units.values()}
    islands = []
    for word in order.split():
        fingers = []
        for i, letter in enumerate(word):
            m = units[letter]
            counts[m["name"]] += 1
            before = fingers[-1].right if fingers else None
            after = units[word[i + 1]] if i + 1 < len(word) else None
            # an island's first finger ends on the source where a different device follows
            drain_first = before == m["d"] or (
                before is None and after is not None and after["name"] != m["name"] and after["s"] == m["s"])
            left, right = (m["d"], m["s"]) if drain_first else (m["s"], m["d"])
            fingers.append(Finger(m["g"], left, right, m["name"], m["l"], m["finger"]))
        islands += islands_of(fingers)
    for m in units.values():
        assert counts[m["name"]] == m["nf"], (name, m["name"], counts[m["name"]], m["nf"])
    return Array(name, first["channel"], first["lvt"], with_dummies(islands, first["b"]), first["b"]), order


def centroid_report(array, order, reference):
    centres = centroids(array)
    offsets = ", ".join(f"{device} {round(x - centres[reference], 3) + 0.0:+.3f} um"
                        for device, x in centres.items() if device != reference)
    print(f"{array.name}: d {order} d; centroids from {reference}: {offsets}")


# resistors

class ResistorArray:
    """res_high_po devices side by side at one pitch, each device a run of equal segments
    joined head to head on metal1, with an optional dummy segment at each end tied to rail."""

    HEAD = 2.16

    def __init__(self, devices, counts, rail=None, space=1.15):
        self.parts = []
        for name, count in counts:
            device = devices[name]
            first, second = device["nets"][:2]
            self.parts.append((name, first, second, snap(device["l"] / count), count, device["w"]))
        if rail:
            _, _, _, length, _, width = self.parts[0]
            self.parts.insert(0, ("dummy", rail, rail, length, 1, width))
            _, _, _, length, _, width = self.parts[-1]
            self.parts.append(("dummy", rail, rail, length, 1, width))
        self.name = "_".join(part[0] for part in self.parts if part[0] != "dummy")
        self.width = max(part[5] for part in self.parts)
        self.pitch = self.width + space
        segments = sum(part[4] for part in self.parts)
        self.footprint = 2.0 + (segments - 1) * self.pitch + self.width
        self.bottom = 0.3 + self.HEAD
        self.top = self.bottom + max(part[3] for part in self.parts) + self.HEAD
        self.spans = {}

    def segment(self, d, x, width, length):
        low, high = self.bottom, self.bottom + length
        resistor_segment(d, x, width, low, high, self.HEAD)
        return high

    def draw(self, d, x0):
        pins = []
        x = x0 + 1.0
        for name, first, second, length, count, width in self.parts:
            start = x
            nets = [first] + [None] * (count - 1) + [second]
            ends = []
            for i in range(count):
                high = self.segment(d, x, width, length)
                # even segments of a device have their first net at the bottom
                bottom_net, top_net = (nets[i], nets[i + 1]) if i % 2 == 0 else (nets[i + 1], nets[i])
                ends.append((x, bottom_net, top_net, high))
                x += self.pitch
            for i, ((xa, _, _, high_a), (xb, _, _, _)) in enumerate(zip(ends, ends[1:])):
                y = high_a + self.HEAD - 0.6 if i % 2 == 0 else self.bottom - self.HEAD + 0.1
                d.rect("m1", xa - 0.03, y, xb + width + 0.03, y + 0.5)
            if name == "dummy":
                d.rect("m1", start - 0.03, self.bottom - self.HEAD + 0.09, start + width + 0.03,
                       self.bottom + length + self.HEAD - 0.09)
                d.via1(start + width / 2, self.bottom - 1.0)
                pins.append((first, start + width / 2, self.bottom - 1.0, "m2"))
                continue
            self.spans[name] = (start, x - self.pitch + width, length)
            xe, bottom_net, _, high = ends[0]
            d.via1(xe + width / 2, self.bottom - 1.0)
            pins.append((first, xe + width / 2, self.bottom - 1.0, "m2"))
            xe, bottom_net, top_net, high = ends[-1]
            if bottom_net == second:
                d.via1(xe + width / 2, self.bottom - 1.0)
                pins.append((second, xe + width / 2, self.bottom - 1.0, "m2"))
            else:
                # the riser runs down beside the segment, clear of the bottom pin below
                side = xe + width + (self.pitch - width) / 2
                d.via1(xe + width / 2, high + 1.0)
                d.rect("m2", xe + width / 2, high + 0.84, side + 0.16, high + 1.16)
                pins.append((second, side, high + 1.0, "m2"))
        first_x, last_x = x0 + 1.0, x - self.pitch + self.width
        low, high = self.bottom - self.HEAD, self.top
        for layer, grow in (("rpm", 0.2), ("psdm", 0.2), ("npc", 0.1)):
            d.rect(layer, first_x - grow, low - grow, last_x + grow, high + grow)
        return pins


# MIM capacitors over the resistors

def mim_tabs_below(d, box, x_top, x_bottom):
    """Pins below a MIM: the top plate drops on metal4 to a via3 at x_top, the bottom plate
    leaves on metal3 at x_bottom. Returns their (x, y), each on metal3."""
    x0, y0, x1, y1 = box
    # the via keeps 1.34 um from the capacitor and 1.2 um from its bottom plate
    y_top = y0 - 1.9
    d.rect("m4", x_top - 0.3, y_top - 0.2, x_top + 0.3, y0 + 0.3)
    d.via3(x_top, y_top)
    return [(x_top, y_top), (x_bottom, y0 - 0.14)]


def capacitors_over(d, cells, names, resistors, under, base, gap=2.0):
    """Draws MIMs side by side over the inner segments of resistor under, clear of the risers
    at its two ends, and returns their pins."""
    start, end, _ = resistors.spans[under]
    # each capacitor keeps 1.34 um from metal3 of another net, here the end segments' risers
    room = (start + resistors.width / 2 + 1.9, end - resistors.width / 2 - 1.9)
    devices = [cells.devices[name] for name in names]
    needed = sum(device["w"] for device in devices) + gap * (len(devices) - 1)
    assert room[1] - room[0] >= needed, (names, under, room, needed)
    x0 = snap((room[0] + room[1] - needed) / 2)
    y0 = base + 1.8
    pins = []
    for device in devices:
        top_net, bottom_net = device["nets"]
        box = draw_mim(d, x0, y0, device["w"], device["l"])
        middle = x0 + device["w"] / 2
        tabs = mim_tabs_below(d, box, middle - 1.0, middle + 1.0)
        pins += [(top_net, *tabs[0], "m3"), (bottom_net, *tabs[1], "m3")]
        x0 += device["w"] + gap
    return pins


# floorplan

def device_rows(cells):
    """Rows of groups (well, rail, devices), bottom up, each placed left to right."""
    loop, loop_order = ordered_array(
        cells, "XMwide_XMnref_XMsense", {"W": "XMwide", "N": "XMnref", "S": "XMsense"},
        "WWWW SS WWWW SS N SS WWWW SS WWWW")
    cascode, cascode_order = ordered_array(
        cells, "XMwide_cas_XMnref_cas", {"C": "XMwide_cas", "R": "XMnref_cas"}, "CCCCCCCC R CCCCCCCC")
    mirror, mirror_order = ordered_array(
        cells, "XMpref_XMpmirror_XMct_feed", {"A": "XMpref", "B": "XMpmirror", "C": "XMct_feed"}, "BA CA AB")
    mirror_cascode, mirror_cascode_order = ordered_array(
        cells, "XMpcas_XMpmirror_cas_XMct_feed_cas",
        {"A": "XMpcas", "B": "XMpmirror_cas", "C": "XMct_feed_cas"}, "B A C A A B")
    matched = [
        (loop, loop_order, "XMwide"),
        (cascode, cascode_order, "XMwide_cas"),
        (mirror, mirror_order, "XMpref"),
        (mirror_cascode, mirror_cascode_order, "XMpcas"),
    ]

    mirrors = [
        ("p", "VSS", [
            loop,
            cascode,
            cells.single("XMdac"),
            cells.single("XMdac_cas"),
            cells.single("XMnb_off"),
            cells.single("XMnc_off"),
        ]),
        ("n", "VDD", [
            mirror,
            mirror_cascode,
            cells.single("XMpb_off"),
            cells.single("XMpc_off"),
        ]),
    ]
    control = [
        ("p", "VSS", [
            cells.single("XMct_sense"),
            cells.single("XMct_follow"),
            cells.single("XMct_off"),
            cells.single("XMen_n"),
            cells.single("XMtimer_reset"),
            cells.single("XMtimer_n"),
            cells.single("XMnand_na"),
            cells.single("XMnand_nb"),
            cells.single("XMpre_n"),
            # start-up, with its pmos across the well edge
            cells.single("XMready_n"),
            cells.single("XMkick_en"),
            cells.single("XMkick"),
        ]),
        ("n", "VDD", [
            cells.single("XMkeep"),
            cells.single("XMarm"),
            cells.single("XMready_p"),
            cells.single("XMen_p"),
            cells.single("XMtimer_p"),
            cells.single("XMnand_pa"),
            cells.single("XMnand_pb"),
            cells.single("XMpre_p"),
        ]),
    ]
    return [mirrors, control], matched


def resistor_row(cells):
    # Few and long segments, because every segment's contacts add about 390 ohm (w = 0.69) or
    # 690 ohm (w = 0.35) in the extraction; the wide pitches make room for the MIMs above.
    loop = ResistorArray(cells.devices, [("XRpc", 1), ("XRdegeneration", 1), ("XRnc", 2)], rail="VSS")
    share = ResistorArray(cells.devices, [("XRct", 4)], space=2.95)
    timer = ResistorArray(cells.devices, [("XRtimer", 16)], space=3.15)
    return [(None, None, [loop, share, timer])], (loop, share, timer)


def draw_resistors(d, cells, base):
    """The resistor row with the MIMs over it, at base. Returns the pins and the arrays."""
    groups, (loop, share, timer) = resistor_row(cells)
    pins, placed, _ = draw_row(d, groups, base)
    pins += capacitors_over(d, cells, ["XCarm"], share, "XRct", base)
    pins += capacitors_over(d, cells, ["XCtimer", "XCct"], timer, "XRtimer", base)
    return pins, placed


def band_height(pins, tracks):
    nets = {}
    for net, *_ in pins:
        nets[net] = nets.get(net, 0) + 1
    drawn = [net for net, count in nets.items() if net in tracks.spine_x or count > 1]
    return sum(tracks.wide.get(net, TRACK_WIDTH) + TRACK_PITCH - TRACK_WIDTH for net in drawn)


WIDE = {"VSS": 1.2, "VDD": 1.2}
PORTS = ["VDD", "VSS", "EN", "NB", "PB", "NC", "PC", "IDAC", "PRE"]


def build(cells, rows_of=None):
    """Draws the bias. rows_of maps each net to the rows that hold its pins; without it the
    pins are only collected."""
    spines = None if rows_of is None else spines_for(rows_of, PORTS)
    d = Drawing()
    tracks = Tracks(d, spines, PORTS, (), WIDE)
    rows, matched = device_rows(cells)

    placed = {}
    base = 0.0
    for groups in rows:
        pins, more, _ = draw_row(d, groups, base)
        placed.update(more)
        strap_top = max(item.strap_top for _, _, items in groups for item in items)
        tracks.band(pins, base + strap_top + 1.0)
        base = d.top() + ROW_GAP + 2.5

    # the resistors' tracks run below them, because the MIMs over them take metal3 and metal4
    band = d.top() + 1.0
    scratch, _ = draw_resistors(Drawing(), cells, 0.0)
    base = band + band_height(scratch, tracks) + 1.0
    pins, more = draw_resistors(d, cells, base)
    placed.update(more)
    tracks.band(pins, band)

    # nothing but the port spines on metal4 within 3 um of the top edge
    tracks.finish(d.top() + 3.2)
    return d, tracks, placed, matched


def main():
    cells = Cells("zander_bias")
    cells.devices = AnyCase(cells.devices)

    # first pass finds which rows each net reaches
    _, tracks, _, _ = build(cells)
    d, tracks, placed, matched = build(cells, membership(tracks.rows))

    report_matching(placed)
    for array, order, reference in matched:
        centroid_report(array, order, reference)
    for item, _ in placed.values():
        if isinstance(item, ResistorArray):
            segments = ", ".join(f"{name} {count} x {length:.3f} um" for name, _, _, length, count, _ in item.parts
                                 if name != "dummy")
            print(f"{item.name}: {segments}")

    d.save(GDS, "zander_bias")


if __name__ == "__main__":
    main()
