#!/usr/bin/env python3
import pathlib

from draw import ROW_GAP, Array, Cells, Drawing, Finger, Tracks, draw_row, membership, spines_for, with_dummies

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/zander_idac.gds"

# composite sources: letter, units in series from the rail, top device, cascode
PMOS_GROUPS = [
    ("F", ["XMPF"], "XMPFT", None),
    ("R", ["XMR"], "XMRT", "XMRC"),
    ("D", ["XMRD"], "XMRDT", "XMRDC"),
    ("B", ["XMRB"], "XMRBT", "XMRBC"),
    ("C", ["XMA"], "XMAT", "XMAC"),
    ("A", ["XMRA"], "XMRAT", "XMRAC"),
    ("h", ["XMPH1", "XMPH2"], "XMPH2T", None),
    ("r", ["XMRH1", "XMRH2"], "XMRH2T", "XMRCH"),
    ("b", ["XMRBQ1", "XMRBQ2", "XMRBQ3", "XMRBQ4"], "XMRBQ4T", "XMRBCQ"),
    ("d", ["XMRDH1", "XMRDH2"], "XMRDH2T", "XMRDCH"),
    ("q", ["XMRDQ1", "XMRDQ2", "XMRDQ3", "XMRDQ4"], "XMRDQ4T", "XMRDCQ"),
    ("K", ["XMBN"], "XMBNT", None),
    ("4", ["XMP4"], "XMP4T", None),
    ("2", ["XMP2"], "XMP2T", None),
    ("1", ["XMP1"], "XMP1T", None),
]
NMOS_GROUPS = [
    ("F", ["XMNF"], "XMNFT"),
    ("R", ["XMNR"], "XMNRT"),
    ("h", ["XMNH1", "XMNH2"], "XMNH2T"),
    ("4", ["XMN4"], "XMN4T"),
    ("2", ["XMN2"], "XMN2T"),
    ("1", ["XMN1"], "XMN1T"),
]
# groups of few units stay in the centre row, so that their nets stay in one row; the strings
# come first, which puts their lone tops nearest the centre
CENTRE_ROW = set("K421hrbdq")


# common-centroid lattice

def lattice(counts, rows, columns, centre_row=()):
    """Places the units of each group on a rows x columns lattice (both odd) about its centre slot.
    Even counts go in point-symmetric pairs, an odd count of three or more takes a triangle whose
    corners sum to the centre, and a single unit takes the centre or, once that is taken, the free
    slot nearest to it. Returns {(i, j): (group, k)}, i and j counted from the centre."""
    half_i, half_j = columns // 2, rows // 2
    slots = [(i, j) for j in range(-half_j, half_j + 1) for i in range(-half_i, half_i + 1)]
    free = set(slots)
    placed = {}
    taken = {name: 0 for name in counts}

    def put(name, slot):
        free.discard(slot)
        placed[slot] = (name, taken[name])
        taken[name] += 1

    def near(slot):
        return slot[0] ** 2 + (2 * slot[1]) ** 2

    # singles and triangles
    for name in sorted(counts, key=lambda n: counts[n]):
        if counts[name] % 2 == 0:
            continue
        if counts[name] == 1:
            put(name, min(free, key=lambda s: (near(s), s)))
            continue
        best = None
        for a in sorted(free, key=near):
            for b in sorted(free, key=near):
                c = (-a[0] - b[0], -a[1] - b[1])
                if len({a, b, c}) == 3 and c in free and (0, 0) not in (a, b, c) and a < b:
                    cost = near(a) + near(b) + near(c)
                    if best is None or cost < best[0]:
                        best = (cost, (a, b, c))
            if best and near(a) > best[0]:
                break
        if best is None:
            # a single row has no triangle, so one unit takes the free slot nearest the centre
            put(name, min(free, key=lambda s: (near(s), s)))
            continue
        for slot in best[1]:
            put(name, slot)

    # point-symmetric pairs, the centre row's groups nearest the centre
    def pairs(where):
        return sorted(((s, (-s[0], -s[1])) for s in free if s > (-s[0], -s[1]) and (-s[0], -s[1]) in free
                       and where(s)), key=lambda p: (near(p[0]), p[0]))

    for name in [n for n in counts if n in centre_row]:
        for _ in range((counts[name] - taken[name]) // 2):
            a, b = pairs(lambda s: s[1] == 0)[0]
            put(name, a)
            put(name, b)

    # the rest spread over the lattice by largest remainder, walking the pairs row by row
    rest = [n for n in counts if counts[n] > taken[n]]
    need = {n: (counts[n] - taken[n]) // 2 for n in rest}
    order = sorted(pairs(lambda s: True), key=lambda p: (-abs(p[0][1]), p[0][0] * (1 if p[0][1] >= 0 else -1)))
    total = sum(need.values())
    assert total <= len(order), (total, len(order))
    given = {n: 0 for n in rest}
    for step, (a, b) in enumerate(order[:total]):
        name = max(rest, key=lambda n: (need[n] * (step + 1) / total - given[n], need[n]))
        given[name] += 1
        put(name, a)
        put(name, b)
    assert all(taken[n] == counts[n] for n in counts), taken
    return placed


def lattice_map(placed, rows, columns):
    half_i, half_j = columns // 2, rows // 2
    return ["".join(placed[(i, j)][0] if (i, j) in placed else "." for i in range(-half_i, half_i + 1))
            for j in range(half_j, -half_j - 1, -1)]


# arrays of one lattice row

def unit_fingers(cells, groups, placed, j, columns, rail):
    """Units of row j, a finger an island so that the pitch stays even."""
    islands = []
    half = columns // 2
    for i in range(-half, half + 1):
        if (i, j) not in placed:
            islands.append(None)
            continue
        letter, k = placed[(i, j)]
        units = groups[letter][0]
        name = units[k] if len(units) > 1 else units[0]
        m = cells.mos(name)
        islands.append([Finger(m["g"], m["s"], m["d"], name, m["l"], m["finger"])])
    return islands


def top_fingers(cells, groups, placed, j, columns):
    """Tops in the slots of their units; a string's top takes the slot of its unit nearest the centre."""
    islands = []
    half = columns // 2
    for i in range(-half, half + 1):
        entry = placed.get((i, j))
        units, top = groups[entry[0]][:2] if entry else (None, None)
        if entry is None or entry[1] and len(units) > 1:
            islands.append(None)
            continue
        m = cells.mos(top)
        islands.append([Finger(m["g"], m["s"], m["d"], top, m["l"], m["finger"])])
    return islands


def lattice_array(name, cells, islands, sample, rail, top_tap=False):
    """A row of single-finger islands; empty slots become dummies of the row's size."""
    m = cells.mos(sample)
    filled = [island or [Finger(rail, rail, rail, None, m["l"], m["finger"])] for island in islands]
    return Array(name, m["channel"], m["lvt"], with_dummies(filled, rail), rail, top_tap=top_tap)


# floorplan

def floorplan(cells):
    pmos = {g[0]: g[1:] for g in PMOS_GROUPS}
    nmos = {g[0]: g[1:] for g in NMOS_GROUPS}

    def units(groups):
        return {letter: (int(cells.devices[g[0][0]].get("m", 1)) if len(g[0]) == 1 else len(g[0]))
                for letter, g in groups.items()}

    plans = {}
    plans["pmos"] = (5, 29, lattice(units(pmos), 5, 29, CENTRE_ROW))
    plans["nmos"] = (3, 21, lattice(units(nmos), 3, 21, CENTRE_ROW))

    # cascodes in two lattices, because an array has two rows of gate pads
    cascodes = {letter: g[2] for letter, g in pmos.items() if g[2]}
    gate_of = {letter: cells.mos(name)["g"] for letter, name in cascodes.items()}
    first = [l for l in cascodes if gate_of[l] in ("cascode_p", "gate_ra")]
    second = [l for l in cascodes if l not in first]
    cascode_count = {l: int(cells.devices[cascodes[l]].get("m", 1)) for l in cascodes}
    plans["cascode_a"] = (3, 19, lattice({l: cascode_count[l] for l in first}, 3, 19))
    plans["cascode_b"] = (1, 23, lattice({l: cascode_count[l] for l in second}, 1, 23))

    def cascode_row(plan, j):
        rows, columns, placed = plans[plan]
        islands = []
        for i in range(-(columns // 2), columns // 2 + 1):
            entry = placed.get((i, j))
            if entry is None:
                islands.append(None)
                continue
            m = cells.mos(cascodes[entry[0]])
            islands.append([Finger(m["g"], m["s"], m["d"], cascodes[entry[0]], m["l"], m["finger"])])
        return lattice_array(f"{plan}_{j}", cells, islands, "XMRC", "VDD")

    logic = [
        [
            ("n", "VDD", [cells.single(n) for n in (
                "XMIENP", "XMICALP", "XMITRIM4P", "XMITRIM2P", "XMITRIM1P", "XMITRIM0P",
                "XMSANP1", "XMSANP2", "XMSAIP", "XMSDNP1", "XMSDNP2", "XMSDIP",
                "XMOFF_GATE_RA", "XMONP_GATE_RA", "XMOFF_GATE_RB", "XMONP_GATE_RB",
                "XMOFF_GATE_RD", "XMONP_GATE_RD", "XMPS4", "XMPS2", "XMPS1", "XMPSH")]),
            ("p", "VSS", [cells.single(n) for n in (
                "XMIENN", "XMICALN", "XMITRIM4N", "XMITRIM2N", "XMITRIM1N", "XMITRIM0N",
                "XMSANN1", "XMSANN2", "XMSAIN", "XMSDNN1", "XMSDNN2", "XMSDIN",
                "XMONN_GATE_RA", "XMONN_GATE_RB", "XMONN_GATE_RD", "XMNS4", "XMNS2", "XMNS1", "XMNSH")]),
        ],
        [
            ("n", "VDD", [cells.single(n) for n in ("XMCLAMPR", "XMCLAMPP", "XMCP")]
             + [cascode_row("cascode_b", 0)]),
            ("p", "VSS", [cells.single(n) for n in ("XMCLAMPB", "XMCLAMPN", "XMCN", "XMSINK", "XMNRC")]),
        ],
    ]

    rows, columns, placed = plans["nmos"]
    lower = []
    for j in range(-(rows // 2), rows // 2 + 1):
        lower.append([
            ("p", "VSS", [
                lattice_array(f"nmos_units_{j}", cells, unit_fingers(cells, nmos, placed, j, columns, "VSS"),
                              "XMNR", "VSS"),
                lattice_array(f"nmos_tops_{j}", cells, top_fingers(cells, nmos, placed, j, columns),
                              "XMNRT", "VSS"),
            ]),
            ("n", "VDD", [cascode_row("cascode_a", j)]),
        ])

    rows, columns, placed = plans["pmos"]
    upper = []
    for j in range(-(rows // 2), rows // 2 + 1):
        upper.append([
            ("n", "VDD", [
                lattice_array(f"pmos_units_{j}", cells, unit_fingers(cells, pmos, placed, j, columns, "VDD"),
                              "XMR", "VDD"),
                # the 16 um fingers reach past the latch-up distance from the tap rail
                lattice_array(f"pmos_tops_{j}", cells, top_fingers(cells, pmos, placed, j, columns),
                              "XMRT", "VDD", top_tap=True),
            ]),
        ])
    return plans, [("logic", logic), ("nmos", lower), ("pmos", upper)]


PORTS = ["VDD", "VSS", "EN", "CAL", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "IDAC", "IABP", "IABN"]


def build(cells, rows_of=None, pitch=None):
    """Draws the block. Rows of one lattice share a pitch, so that the lattice stays even in y
    and its centroids hold in um."""
    spines = None if rows_of is None else spines_for(rows_of, PORTS)
    d = Drawing()
    tracks = Tracks(d, spines, PORTS)
    plans, sections = floorplan(cells)
    placed, bases, heights = {}, {}, {}
    base = 0.0
    for section, rows in sections:
        step = (pitch or {}).get(section)
        for index, groups in enumerate(rows):
            if index and step:
                base = bases[section][0] + index * step
            pins, more, _ = draw_row(d, groups, base)
            placed.update(more)
            bases.setdefault(section, []).append(base)
            # tracks run over the arrays' own straps, a pitch clear of the pads
            end = tracks.band(pins, base + 0.6)
            top = max(end, d.top())
            heights.setdefault(section, []).append(top - base)
            base = top + ROW_GAP + 2.5
    tracks.finish(d.top() + 4.0)

    # a riser whose track lies level with its pin is a via pad alone, under metal3's least area
    for net, x, low, high in tracks.risers:
        if high - low < 0.2:
            middle = (low + high) / 2
            d.rect("m3", x - 0.2, middle - 0.35, x + 0.2, middle + 0.35)
    return d, tracks, placed, plans, bases, heights


def centroid_report(title, placed_arrays, plan, prefix, bases):
    """Centroid of each group against the lattice centre, from the drawn gate positions."""
    rows, columns, lattice_slots = plan
    half_i, half_j = columns // 2, rows // 2
    arrays = {j: placed_arrays[f"{prefix}_{j}"] for j in range(-half_j, half_j + 1)}

    def position(i, j):
        array, x0 = arrays[j]
        x, finger = array.gates[i + half_i + 1]
        return x0 + array.pad_left + x + finger.length / 2, bases[j + half_j]

    cx, cy = position(0, 0)
    sums = {}
    for (i, j), (letter, _) in lattice_slots.items():
        x, y = position(i, j)
        finger = arrays[j][0].gates[i + half_i + 1][1]
        if finger.device is None:
            continue
        s = sums.setdefault(letter, [0.0, 0.0, 0])
        s[0] += x - cx
        s[1] += y - cy
        s[2] += 1
    print(title)
    for line in lattice_map(lattice_slots, rows, columns):
        print("   ", line)
    for letter, (sx, sy, n) in sums.items():
        print(f"    {letter}: {n:3d} fingers, centroid offset x {sx / n:+.3f} um, y {sy / n:+.3f} um")


def main():
    cells = Cells("zander_idac")

    # first pass finds which rows each net reaches, the second the height of every row
    _, tracks, _, _, _, _ = build(cells)
    rows_of = membership(tracks.rows)
    _, _, _, _, _, heights = build(cells, rows_of)
    pitch = {section: max(h) + ROW_GAP + 2.5 for section, h in heights.items()}
    d, tracks, placed, plans, bases, _ = build(cells, rows_of, pitch)

    for title, groups in (("pmos", PMOS_GROUPS), ("nmos", NMOS_GROUPS)):
        print(f"{title} letters: " + ", ".join(f"{g[0]} = {'+'.join(n[2:] for n in g[1])}" for g in groups))
    centroid_report("pmos units (3/3), one lattice with dummies", placed, plans["pmos"], "pmos_units",
                    bases["pmos"])
    centroid_report("pmos tops (16/1) in their units' slots, a string's top on its innermost unit", placed,
                    plans["pmos"], "pmos_tops", bases["pmos"])
    centroid_report("nmos units (1/2), one lattice with dummies", placed, plans["nmos"], "nmos_units",
                    bases["nmos"])
    centroid_report("nmos tops (8/1) in their units' slots", placed, plans["nmos"], "nmos_tops", bases["nmos"])
    centroid_report("pmos cascodes (1/2) on cascode_p and gate_ra", placed, plans["cascode_a"], "cascode_a",
                    bases["nmos"])
    centroid_report("pmos cascodes (1/2) on gate_rb and gate_rd, one row", placed, plans["cascode_b"],
                    "cascode_b", bases["logic"][1:])

    d.save(GDS, "zander_idac")


if __name__ == "__main__":
    main()
