#!/usr/bin/env python3
import pathlib

from draw import (
    END_COLUMN, PAD_ROW, RAIL_Y, SHEET, STRAP_SPACE, STRAP_Y0, TAP_Y, ROW_GAP, Array, Cells, Drawing, Finger,
    Tracks, centroids, column_resistance, cut_resistance, draw_mim, draw_row, gate_route, membership,
    mim_tabs, report_matching, sheet, snap, spines_for, stack_to_m5, strap_resistance, upper_metal,
    with_dummies)

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/zander_core.gds"
METAL_INC = ROOT / "benches/core_metal.inc"


# output stage

def output_array(cells, main, replica, segment=20.0):
    """MPO with MPR's drain-sharing finger pairs among its own, placed as a mirror image about
    the array's centre, in an odd number of segments between tap columns.

    A finger left over by an odd count sits on an island of its own at the centre.
    """
    o, r = cells.mos(main), cells.mos(replica)
    assert o["finger"] == r["finger"] and o["l"] == r["l"] and o["s"] == r["s"] and o["g"] == r["g"]
    pairs_o, pairs_r = o["nf"] // 2, r["nf"] // 2

    # left half, replica pairs spread evenly, then the mirror image
    half_o, half_r = pairs_o // 2, pairs_r // 2
    left = []
    placed = 0
    for k in range(half_o + half_r):
        if placed < half_r and (k + 0.5) * half_r / (half_o + half_r) >= placed + 0.5:
            left.append(r)
            placed += 1
        else:
            left.append(o)
    middle = [o] * (pairs_o % 2) + [r] * (pairs_r % 2)
    owners = left + middle + left[::-1]
    units = [[Finger(w["g"], w["s"], w["d"], w["name"], w["l"], w["finger"]),
              Finger(w["g"], w["d"], w["s"], w["name"], w["l"], w["finger"])] for w in owners]
    singles = [[Finger(w["g"], w["s"], w["d"], w["name"], w["l"], w["finger"])]
               for w in (o, r) if w["nf"] % 2]

    # segments of about 20 um, an odd count so that one of them holds the centre
    pitch = o["l"] + END_COLUMN
    count = max(1, round((o["nf"] + r["nf"]) * pitch / segment))
    count += 1 - count % 2
    per_segment = (len(units) + len(singles)) / count
    inner = max(0, min(len(left), round((per_segment - len(middle) - len(singles)) / 2)))
    outer = len(left) - inner
    sides = count // 2
    bounds = [round(outer * k / sides) for k in range(sides + 1)] if sides else [0]
    lefts = [units[bounds[k]:bounds[k + 1]] for k in range(sides)]
    rights = [units[len(units) - bounds[k + 1]:len(units) - bounds[k]] for k in reversed(range(sides))]
    centre_left = units[outer:len(left) + len(middle)]
    centre_right = units[len(units) - len(left):len(units) - outer]

    def flat(group):
        return [finger for unit in group for finger in unit]

    segments = [[flat(group)] for group in lefts]
    segments.append([island for island in [flat(centre_left)] + singles + [flat(centre_right)] if island])
    segments += [[flat(group)] for group in rights]
    islands, tap_after = [], []
    for segment_islands in segments:
        islands += with_dummies(segment_islands, o["b"])
        tap_after.append(len(islands) - 1)
    order = " | ".join(
        " ".join("".join("R" if f.device == r["name"] else "O" for f in island[::2]) if len(island) > 1
                 else ("r" if island[0].device == r["name"] else "o")
                 for island in segment_islands)
        for segment_islands in segments)
    array = Array(f"{main}_{replica}", "p", o["lvt"], islands, o["b"],
                 straps=[r["d"], o["s"], o["d"]], strap_widths={o["s"]: 6.0, o["d"]: 6.0},
                 strap_spaces={o["s"]: 0.1, o["d"]: 1.4}, pins=[r["d"], o["g"] + "/gate"],
                 lead=2.0, top_tap=True, tap_after=tap_after[:-1])
    return array, order


def output_row(cells):
    stage, order = output_array(cells, "XMPO", "XMPR")
    # MNO's source and drain straps share its fingers' height, so that the column metal stays short.
    # Metal wider than 3 um needs 0.4 um of space between them.
    mno = cells.mos("XMNO")
    half = snap((mno["finger"] - STRAP_Y0 - 0.4) / 2)
    sink = cells.single("XMNO", dummies=True, straps=[mno["s"], mno["d"]],
                        strap_widths={mno["s"]: half, mno["d"]: half}, strap_spaces={mno["d"]: 0.4 - STRAP_SPACE},
                        pins=[mno["g"] + "/gate"], lead=2.0)
    return stage, sink, order, [("n", "VDDO", [cells.single("XMDP"), stage]), ("p", "VSS", [sink])]


def draw_output(d, cells, stage, sink, placed, spans, pins):
    """Output straps, VDDO plate, the bridge from MPO's drain strap to MNO's and the capacitors.
    Returns the row's pins and the geometry of the load current's metal."""
    (o_start, o_end, o_gaps), _ = spans
    ox = placed[stage.name][1] + stage.pad_left
    sx = placed[sink.name][1] + sink.pad_left
    columns = (ox - 0.2, ox + stage.diff_width + 0.2)
    sink_columns = (sx - 0.2, sx + sink.diff_width + 0.2)
    source, drain = stage.strap_y["VDDO"], stage.strap_y["VOUT"]
    sink_source, sink_drain = sink.strap_y["VSS"], sink.strap_y["VOUT"]
    bottom = RAIL_Y[0] - 0.6
    yc = (TAP_Y[0] + TAP_Y[1]) / 2
    up = ("m3", "m4", "m5")

    # straps of metal2 to metal5 over MPO's columns. MNO's drain metal4 and metal5 reach up level
    # with MPO's drain strap, so its source stays off metal5 to keep 1.6 um from them.
    sink_top = (sink_drain[0], drain[1])
    cuts = {
        "stage_vddo": upper_metal(d, columns, *source, up),
        "stage_vout": upper_metal(d, columns, *drain, up),
        "sink_vss": upper_metal(d, sink_columns, *sink_source, ("m3", "m4")),
        "sink_vout": upper_metal(d, sink_columns, *sink_drain, ("m3",)),
    }
    cuts["sink_vout"]["via3"] = d.cuts("via3", sink_columns[0], sink_drain[0], sink_columns[1], sink_drain[1],
                                       0.2, 0.2, 0.1)
    cuts["sink_vout"]["via4"] = d.cuts("via4", sink_columns[0], sink_top[0], sink_columns[1], sink_top[1],
                                       0.8, 0.8, 0.32)
    for layer in ("m4", "m5"):
        d.rect(layer, sink_columns[0], sink_top[0], sink_columns[1], sink_top[1])

    # VDDO: one metal5 plate from the lower edge over the output group
    d.rect("m5", o_start - 1.6, bottom, o_end + 1.6, source[1])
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

    # VOUT: metal4 and metal5 on from MPO's drain strap to MNO's; metal3 stays clear of the risers between
    d.rect("m4", columns[1], drain[0], sink_columns[0], drain[1])
    d.rect("m5", columns[1], drain[0], sink_columns[0], drain[1])

    # capacitors over MPO's upper fingers, the Miller pair on the drain strap's metal3
    xc = columns[0] + 2.0
    for name in ("XCCP", "XCCN", "XCR"):
        device = cells.devices[name]
        upper, lower = device["nets"]
        # a capacitor keeps 1.34 um from metal3 of another net
        base = drain[1] + (1.0 if lower == "VOUT" else 1.5)
        box = (xc, base, xc + device["w"], base + device["l"])
        draw_mim(d, xc, base, device["w"], device["l"])
        if lower == "VOUT":
            d.rect("m3", xc - 0.14, drain[1] - 0.5, xc + device["w"] + 0.14, base)
        middle = xc + device["w"] / 2
        tabs = mim_tabs(d, box, middle - 1.0, middle + 1.0)
        pins.append((upper, *tabs[0], "m3"))
        pins.append((lower, *tabs[1], "m3"))
        xc += device["w"] + 3.0
    assert xc - 3.0 < columns[1]
    return pins, {"columns": columns, "sink_columns": sink_columns, "bottom": bottom, "cuts": cuts,
                  "source": source, "drain": drain, "sink_source": sink_source, "sink_drain": sink_drain,
                  "sink_top": sink_top}


def draw_exits(d, geometry, right):
    """VOUT and VSS leave MNO's straps for the right edge, where they are labelled."""
    sink_columns, top, source = geometry["sink_columns"], geometry["sink_top"], geometry["sink_source"]
    for layer in ("m4", "m5"):
        d.rect(layer, sink_columns[1], top[0], right, top[1])
    for layer in ("m3", "m4"):
        d.rect(layer, sink_columns[1], source[0], right, source[1])
    d.label("m5", "VOUT", right - 0.8, (top[0] + top[1]) / 2)
    d.label("m4", "VSS", right - 0.8, (source[0] + source[1]) / 2)


def load_routes(stage, sink, geometry, right):
    columns, sink_columns = geometry["columns"], geometry["sink_columns"]
    source, drain, top = geometry["source"], geometry["drain"], geometry["sink_top"]
    sink_source, sink_drain = geometry["sink_source"], geometry["sink_drain"]
    cuts = geometry["cuts"]
    full = ("m2", "m3", "m4", "m5")
    stage_length = columns[1] - columns[0]
    sink_length = sink_columns[1] - sink_columns[0]
    exit_length = right - sink_columns[1]
    upper = sheet(("m4", "m5"))

    # VDDO flows up the plate from the lower edge, so the strap is fed along its length
    run = source[0] - geometry["bottom"]
    vddo = (SHEET["m5"] * run / stage_length + cut_resistance(cuts["stage_vddo"])
            + column_resistance(stage, "VDDO"))

    # MPO's current crosses MNO's drain metal on metal4 and metal5 at the drain strap's height
    vout_stage = (column_resistance(stage, "VOUT") + cut_resistance(cuts["stage_vout"])
                  + strap_resistance(stage_length, drain[1] - drain[0], full)
                  + upper * (sink_columns[0] - columns[1]) / (drain[1] - drain[0])
                  + upper * (sink_length + exit_length) / (top[1] - top[0]))
    vout_sink = (column_resistance(sink, "VOUT") + cut_resistance(cuts["sink_vout"])
                 + strap_resistance(sink_length, sink_drain[1] - sink_drain[0], ("m2", "m3"))
                 + upper * exit_length / (top[1] - top[0]))
    vss_sink = (column_resistance(sink, "VSS") + cut_resistance(cuts["sink_vss"])
                + strap_resistance(sink_length, sink_source[1] - sink_source[0], ("m2", "m3", "m4"))
                + sheet(("m3", "m4")) * exit_length / (sink_source[1] - sink_source[0]))
    return {"vddo": vddo, "vout_mpo": vout_stage, "vout_mno": vout_sink, "vss_mno": vss_sink}


def metal_params(routes):
    """The bench parameters. One resistor stands for VOUT in the benches, so it takes the longer route."""
    vout = max(routes["vout_mpo"], routes["vout_mno"])
    return ("* generated by layout/zander_core.py from the drawn metal and vias of zander_core, never edited by hand\n"
            f"* VOUT takes the longer of the routes from MPO's drains ({routes['vout_mpo']:.4f}) "
            f"and MNO's drains ({routes['vout_mno']:.4f})\n"
            f".param r_vddo_metal={routes['vddo']:.4f} r_vout_metal={vout:.4f} r_vss_metal={routes['vss_mno']:.4f}\n")


# floorplan

def placed_array(cells, name, islands, dummies=True, **options):
    """An array of single-finger devices in the given islands, each device a name, or a name
    after "~" when its drain comes first."""
    rows = []
    for island in islands:
        fingers = []
        for entry in island:
            m = cells.mos(entry.lstrip("~"))
            assert m["nf"] == 1, m["name"]
            left, right = (m["d"], m["s"]) if entry.startswith("~") else (m["s"], m["d"])
            fingers.append(Finger(m["g"], left, right, m["name"], m["l"], m["finger"]))
        rows.append(fingers)
    kinds = {(cells.mos(f.device)["channel"], cells.mos(f.device)["lvt"], cells.mos(f.device)["b"])
             for fingers in rows for f in fingers}
    assert len(kinds) == 1, (name, kinds)
    channel, lvt, rail = kinds.pop()
    if dummies:
        rows = with_dummies(rows, rail)
    return Array(name, channel, lvt, rows, rail, **options)


def floorplan(cells):
    """Rows above the output stage, bottom up, each of groups (well, rail, devices) placed left
    to right. A row may end short of the widest; its free end is room for devices to come.

    The matched pairs list their pins as a mirror image about the array's centre, so that the
    risers of the two sides see the same surroundings."""
    def pair(first, second, pattern, pins, straps=None):
        return cells.matched(first, second, pattern, pins=pins, straps=straps, centred=True)

    class_ab = [
        ("n", "VDD", [
            cells.single("XMXP"),
            cells.single("XMIP"),
            cells.single("XMDN"),
            cells.matched("XMSP1", "XMSP2", "stack"),
            cells.single("XMBP"),
        ]),
        ("p", "VSS", [
            cells.single("XMBN"),
            cells.matched("XMSN1", "XMSN2", "stack"),
            cells.single("XMFG"),
            cells.single("XMXN"),
            cells.single("XMXO"),
            cells.single("XMIN"),
            cells.single("XMZN"),
        ]),
    ]
    # The dummies' VDD strap lies between the gate rows and the drains of the pmos pair, and
    # XMS1 and XMS2 stack their drains the other way up from XMC1 and XMC2, so that FL and FR
    # each have the strap beside VDD once.
    input_pairs = [
        ("n", "VDD", [
            cells.single("XMTP"),
            pair("XMP1", "XMP2", "source", ["INP/gate", "BR", "VDD", "TP", "VDD", "BL", "INN/gate"],
                 straps=["VDD", "BR", "TP", "BL"]),
            cells.single("XMSW"),
            cells.single("XMCD"),
            pair("XMC1", "XMC2", "outer", ["FL", "VDD", "CD/gate", "VDD", "FR"]),
            pair("XMS1", "XMS2", "outer", ["FL", "VDD", "PB/gate", "VDD", "FR"], straps=["VDD", "FR", "FL"]),
        ]),
        ("p", "VSS", [
            cells.single("XMSD"),
            cells.single("XMTN"),
            cells.single("XMCN"),
            pair("XMN1", "XMN2", "source", ["INP/gate", "FR", "VSS", "TN", "VSS", "FL", "INN/gate"]),
        ]),
    ]
    summing = [
        ("n", "VDD", [
            pair("XMK1", "XMK2", "apart", ["VDD", "LT", "FL", "PC/gate", "FR", "GP", "VDD"],
                 straps=["LT", "FL", "FR", "GP", "VDD"]),
            cells.single("XMSE2"),
            cells.single("XMSE3"),
        ]),
        ("p", "VSS", [
            cells.single("XMSE1", pins=["SX", "VSS", "BR/gate"]),
            cells.single("XMSE1D", pins=["BL/gate", "VSS"]),
            pair("XMB1", "XMB2", "outer", ["VSS", "BL", "LB/gate", "BR", "VSS"]),
            pair("XMD1", "XMD2", "apart", ["VSS", "LB", "BL", "NC/gate", "BR", "GN", "VSS"],
                 straps=["LB", "BL", "BR", "GN", "VSS"]),
            cells.single("XMRD"),
            cells.single("XMRE"),
        ]),
        (None, None, [
            cells.resistors([["XRR1", "XRR2"], ["XRFL"], ["XRZN"]]),
        ]),
    ]
    # slew paths
    # Each ratio mirror is drawn as the mirror image of its twin. The arrays that share UY, UZ, VW,
    # VW8 and VX stand next to each other, because the wiring of those nodes sets how fast the
    # paths turn on.
    def tight(name, islands, dummies=True, **options):
        return placed_array(cells, name, islands, dummies, short=True, **options)

    slew = [
        ("p", "VSS", [
            tight("XMVT", [["XMVT"]], dummies=False),
            tight("XMV_pair", [["~XMVA", "XMVB"], ["XMVA8"], ["~XMVD", "XMVC"]],
                  pins=["INP/gate", "VT", "VSS", "VX", "VB", "VC", "VW", "VW8", "INN/gate"], centred=True),
        ]),
        ("n", "VDD", [
            tight("XMVP_group", [["~XMVQ"], ["~XMVP"], ["XMVQ8"], ["XMVPC"], ["XMVQC"]],
                  pins=["VB/gate", "VC/gate", "VB", "VC", "VDD", "VX", "VW", "VW8"]),
            tight("XMVW_XMVW8", [["~XMVW8"], ["XMVO8"], ["~XMVW", "XMVO"]],
                  pins=["VW8", "VW", "VW8/gate", "VW/gate", "VDD", "UY"]),
            tight("XMU_pair", [["~XMUA", "XMUB"], ["~XMUC", "XMUA2"]],
                  pins=["INP/gate", "UY", "UT", "VDD", "UZ", "UA", "UB", "INN/gate"], centred=True),
            tight("XMUT", [["XMUT"]], dummies=False),
            tight("XMVE_XMVF", [["XMVE"], ["XMVF"]], dummies=False, pins=["GP", "VDD", "VX/gate", "VX"]),
        ]),
        ("p", "VSS", [
            tight("XMUZO_XMUZ", [["~XMUZO", "XMUZ"]], pins=["VX", "VSS", "UZ/gate", "UZ"]),
            tight("XMUN_group", [["~XMUM"], ["~XMUN", "XMUNB"], ["XMUM2"]],
                  pins=["UZ", "UA", "UB", "UA/gate", "UB/gate", "VSS", "UY"]),
            tight("XMUD_XMUO", [["XMUD"], ["~XMUO"]], dummies=False, pins=["UY", "UY/gate", "VSS", "GP"]),
        ]),
    ]
    replica = [
        ("n", "VDD", [
            cells.single("XMRSP"),
            cells.single("XMRSP2"),
            cells.single("XMRC1"),
            cells.single("XMRC2"),
            cells.single("XMCIP"),
            cells.single("XMEIP"),
        ]),
        ("p", "VSS", [
            cells.single("XMRS"),
            cells.single("XMRS2"),
            cells.single("XMCIN"),
            cells.single("XMEIN"),
        ]),
    ]
    return [class_ab, input_pairs, summing, slew, replica]


WIDE = {"VSS": 1.2, "VDD": 1.2}
PORTS = ["VDD", "VDDO", "VSS", "EN", "PRE", "INP", "INN", "NB", "PB", "NC", "PC", "VOUT",
         "IABP", "IABN", "CAL", "IREP"]
# labelled on metal5 at the lower and right edges
EDGE_PORTS = {"VDDO", "VOUT", "VSS"}
# matched nets routed as mirror images between VSS shields
PAIRS = [("BR", "BL"), ("FR", "FL"), ("INP", "INN")]
# nodes of the slew paths whose capacitance sets how fast the paths turn on
FAST = ["UY", "UZ", "VW", "VW8", "VX"]


def build(cells, rows_of=None):
    """Draws the core. rows_of maps each net to the rows that hold its pins; without it the
    pins are only collected."""
    spines = None if rows_of is None else spines_for(rows_of, PORTS, EDGE_PORTS)
    d = Drawing()
    tracks = Tracks(d, spines, PORTS, EDGE_PORTS, WIDE, PAIRS, "VSS", FAST)

    stage, sink, order, groups = output_row(cells)
    pins, placed, spans = draw_row(d, groups, 0.0, stacked=("VDDO",))
    pins, geometry = draw_output(d, cells, stage, sink, placed, spans, pins)
    gate_pin = next(px for net, px, py, layer in pins if net == "GP" and abs(py - PAD_ROW[0]) < 1e-6
                    and placed[stage.name][1] <= px < placed[stage.name][1] + stage.footprint)
    tracks.band(pins, d.top() + 1.0)

    row_ends = [spans[-1][1]]
    for groups in floorplan(cells):
        base = d.top() + ROW_GAP + 2.5
        pins, more, spans = draw_row(d, groups, base)
        row_ends.append(spans[-1][1])
        placed.update(more)
        strap_top = max(item.strap_top for _, _, items in groups for item in items if isinstance(item, Array))
        tracks.band(pins, base + strap_top + 1.0)

    tracks.finish(d.top() + 0.5)
    right = d.extent()[2] + 1.0
    draw_exits(d, geometry, right)
    return d, tracks, placed, {"stage": stage, "sink": sink, "geometry": geometry, "right": right,
                               "gate_pin": gate_pin, "row_ends": row_ends, "order": order}


def main():
    cells = Cells("zander_input", "zander_classab")

    # first pass finds which rows each net reaches
    _, tracks, _, _ = build(cells)
    d, tracks, placed, info = build(cells, membership(tracks.rows))

    report_matching(placed)
    for name in ("XMU_pair", "XMV_pair"):
        array = placed[name][0]
        copies = {net: sum(1 for _, f in array.gates if f.device and f.gate == net) for net in ("INP", "INN")}
        centres = centroids(array, by="gate")
        print(f"{name}: {copies['INP']} copies on INP, {copies['INN']} on INN, "
              f"centroids {round(centres['INP'] - centres['INN'], 3) + 0.0:+.3f} um apart")
    stage = info["stage"]
    print("output stage segments (O = MPO pair, R = MPR pair, o and r single fingers):", info["order"])
    centres = centroids(stage)
    print(f"MPR centroid offset from MPO {round(centres['XMPR'] - centres['XMPO'], 4) + 0.0:+.4f} um")
    print(f"MNO placed {placed[info['sink'].name][1] - (placed[stage.name][1] + stage.footprint):.2f} um "
          "right of MPO's footprint")

    for row, end in enumerate(info["row_ends"]):
        print(f"row {row}: devices end at {end:.1f} um, {info['right'] - 1.0 - end:.1f} um free to the right")

    # load current routes
    routes = load_routes(stage, info["sink"], info["geometry"], info["right"])
    for key, value in routes.items():
        print(f"r_{key}_ohm = {value:.4f}")
    print(f"r_gp_far_ohm = {gate_route(stage, info['gate_pin'], placed[stage.name][1]):.1f}")
    METAL_INC.write_text(metal_params(routes))

    d.save(GDS, "zander_core")


if __name__ == "__main__":
    main()