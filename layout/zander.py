#!/usr/bin/env python3
import pathlib
import re

import gdstk

from draw import CUT, LAYERS, SHEET, TEXTS, TRACK_PITCH, TRACK_WIDTH, Drawing, sheet, snap

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build/layout"
GDS = BUILD / "zander.gds"
METAL_INC = ROOT / "benches/macro_metal.inc"

# capacitance to substrate of metal3 and metal4, aF/um2 and aF/um, as in the kit's Magic extraction rules
AREA_CAP = {"m3": 12.37, "m4": 8.42, "m5": 6.32}
FRINGE_CAP = {"m3": 40.99, "m4": 36.68, "m5": 38.85}

# lower row left to right, the core last so that VOUT and VSS leave at the right edge; the upper
# row turned over above the channel so that its ports face the lower row's
LOWER = ["zander_idac", "zander_core"]
UPPER = ["zander_comp", "zander_bias"]
BLOCK_GAP = 6.0
EDGE_GAP = 1.0
SUPPLY_WIDTH = 2.0
# metal5 over each supply track, reaching into the channel over the signal tracks
SUPPLY_STRAP = 6.0
STUB_WIDTH = 0.4
SIDE_STRAP = 3.0
PIN_DEPTH = 1.0

# macro ports on the left edge, top to bottom along the channel
LEFT_PINS = ["VDD", "EN", "CAL", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "IREF", "CMP", "VIN", "VFB"]


# netlist

def subckt_ports(text, name):
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", text)
    return match.group(1).split()


def instances():
    """Each block of the macro with its port to net map, from the macro's own subcircuit."""
    text = (ROOT / "cells/zander.spice").read_text()
    blocks = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        cell, nets = words[-1], words[1:-1]
        ports = subckt_ports((ROOT / "cells" / f"{cell}.spice").read_text(), cell)
        assert len(ports) == len(nets), cell
        blocks[cell] = dict(zip(ports, nets))
    return subckt_ports(text, "zander"), blocks


# blocks

class Block:
    def __init__(self, name, nets):
        library = gdstk.read_gds(str(BUILD / f"{name}.gds"))
        self.cell = next(cell for cell in library.top_level() if cell.name == name)
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        assert abs(x0) < 1e-6 and abs(y0) < 1e-6, name
        self.name, self.nets = name, nets
        self.width, self.height = x1, y1
        layers = {number: layer for layer, (number, _) in TEXTS.items()}
        self.labels = [(label.text, layers[label.layer], *label.origin) for label in self.cell.labels]
        self.origin, self.flipped = (0.0, 0.0), False

    def place(self, x, y, flipped=False):
        """Lower left corner at (x, y); a flipped block is mirrored top to bottom."""
        self.flipped = flipped
        self.origin = (x, y + self.height) if flipped else (x, y)

    def reference(self):
        return gdstk.Reference(self.cell, self.origin, x_reflection=self.flipped)

    def at(self, x, y):
        ox, oy = self.origin
        return ox + x, (oy - y) if self.flipped else (oy + y)

    def bottom(self):
        return self.origin[1] - self.height if self.flipped else self.origin[1]

    def top(self):
        return self.origin[1] if self.flipped else self.origin[1] + self.height

    def ports(self, layer="m3"):
        """Ports that leave the block's channel edge on metal3: net, x, y at that edge."""
        edge = self.height
        found = []
        for text, label_layer, x, y in self.labels:
            if label_layer == layer and abs(y - edge) < 1.0 and text in self.nets:
                found.append((self.nets[text], *self.at(x, edge)))
        return found


# channel

def channel_tracks(ports):
    """One metal4 track a net in the channel; supplies are wider and lie at its edges."""
    nets = {}
    for net, x, y in ports:
        nets.setdefault(net, []).append((x, y))
    signal = [net for net in LEFT_PINS if net in nets and net not in ("VDD",)]
    signal += sorted(net for net in nets if net not in signal and net not in ("VDD", "VSS") and len(nets[net]) > 1)
    single = [net for net in nets if net not in signal and net not in ("VDD", "VSS")]
    assert not single, f"nets with one port and no pin: {single}"
    return ["VSS"] + signal + ["VDD"], nets


def track_widths(order):
    return {net: SUPPLY_WIDTH if net in ("VDD", "VSS") else TRACK_WIDTH for net in order}


def draw_channel(d, order, nets, bottom, left, right):
    """Tracks bottom up from bottom, with a metal3 stub from each port to its track."""
    widths = track_widths(order)
    y = bottom + EDGE_GAP + 0.5
    track_y, stubs, routes = {}, [], {}
    for net in order:
        width = widths[net]
        track_y[net] = y + width / 2
        y += width + TRACK_PITCH - TRACK_WIDTH
    top = y - (TRACK_PITCH - TRACK_WIDTH) + EDGE_GAP + 0.5
    for net in order:
        ty, width = track_y[net], widths[net]
        points = nets.get(net, [])
        xs = [x for x, _ in points]
        low = left if net in LEFT_PINS else min(xs) - 0.2
        high = right if net == "VSS" else max(xs) + 0.2
        d.rect("m4", low, ty - width / 2, high, ty + width / 2)
        strap = 0.0
        if net in ("VDD", "VSS"):
            # VSS lies at the channel's lower edge and VDD at its upper edge
            strap = SUPPLY_STRAP
            edge = ty - width / 2 if net == "VSS" else ty + width / 2 - strap
            d.rect("m5", low, edge, high, edge + strap)
            d.cuts("via4", low, ty - width / 2, high, ty + width / 2, 0.8, 0.8, 0.32)
        stub_area = 0.0
        for x, y_port in points:
            # the stub reaches 0.4 um into the block's own spine
            into = -0.4 if y_port < ty else 0.4
            reach = max(0.2, width / 2)
            d.rect("m3", x - STUB_WIDTH / 2, min(y_port + into, ty - reach), x + STUB_WIDTH / 2,
                   max(y_port + into, ty + reach))
            for dy in (-width / 2 + 0.3, 0.0, width / 2 - 0.3) if width > 1.0 else (0.0,):
                d.via3(x, ty + dy)
            stubs.append((net, x, min(y_port, ty), max(y_port, ty)))
            stub_area += abs(ty - y_port) * STUB_WIDTH
        length = high - low
        routes[net] = {"length": length, "width": width, "strap": strap, "y": ty, "stubs": len(points),
                       "stub_area": stub_area, "span": (low, high)}
    clashes = [(a, b) for i, a in enumerate(stubs) for b in stubs[i + 1:]
               if a[0] != b[0] and abs(a[1] - b[1]) < STUB_WIDTH + 0.3 and min(a[3], b[3]) > max(a[2], b[2]) - 0.3]
    assert not clashes, clashes[:5]
    return track_y, top, routes


def track_resistance(route, length):
    """Resistance of length um of a track, with its metal5 strap where it has one."""
    conductance = route["width"] / SHEET["m4"] + route.get("strap", 0.0) / SHEET["m5"]
    return length / conductance


def route_figures(route):
    """End-to-end resistance of a track and the capacitance of track and stubs to substrate. Of a
    supply's metal5 the part beyond its own track is counted as area to substrate, although much
    of it lies over the other tracks."""
    resistance = track_resistance(route, route["length"]) + CUT["via3"] / 3
    area = route["length"] * route["width"]
    perimeter = 2 * (route["length"] + route["width"])
    stub_length = route["stub_area"] / STUB_WIDTH
    capacitance = (AREA_CAP["m4"] * area + FRINGE_CAP["m4"] * perimeter
                   + AREA_CAP["m3"] * route["stub_area"] + FRINGE_CAP["m3"] * 2 * stub_length) * 1e-3
    if route.get("strap"):
        capacitance += AREA_CAP["m5"] * route["length"] * (route["strap"] - route["width"]) * 1e-3
    return resistance, capacitance


# floorplan

def build():
    _, nets_of = instances()
    blocks = {name: Block(name, nets_of[name]) for name in nets_of}
    assert sorted(blocks) == sorted(LOWER + UPPER), sorted(blocks)

    # lower row, ports up
    x = PIN_DEPTH
    for name in LOWER:
        blocks[name].place(x, 0.0)
        x += blocks[name].width + BLOCK_GAP
    lower_right = x - BLOCK_GAP
    lower_ports = [port for name in LOWER for port in blocks[name].ports()]
    channel_bottom = max(blocks[name].top() for name in LOWER)

    # the upper row starts right of the first block's ports, so that no two stubs share a column
    first = [px for net, px, _ in lower_ports if px < blocks[LOWER[0]].origin[0] + blocks[LOWER[0]].width]
    upper_ports = [port for name in UPPER for port in blocks[name].ports()]
    order, nets = channel_tracks(lower_ports + upper_ports)
    widths = track_widths(order)
    channel = 2 * EDGE_GAP + 1.0 + sum(widths.values()) + (TRACK_PITCH - TRACK_WIDTH) * (len(order) - 1)
    upper_y = channel_bottom + channel
    x = max(first) + STUB_WIDTH + 1.0
    for name in UPPER:
        blocks[name].place(x, upper_y, flipped=True)
        x += blocks[name].width + BLOCK_GAP
    upper_right = x - BLOCK_GAP

    ports = lower_ports + [port for name in UPPER for port in blocks[name].ports()]
    order, nets = channel_tracks(ports)
    d = Drawing()
    left, right = 0.0, max(lower_right, upper_right) + SIDE_STRAP + PIN_DEPTH
    track_y, channel_top, routes = draw_channel(d, order, nets, channel_bottom, left, right)
    assert channel_top <= upper_y + 1e-6, (channel_top, upper_y)
    height = max(block.top() for block in blocks.values())
    return d, blocks, order, track_y, routes, (left, right, height)


def main():
    d, blocks, order, track_y, routes, (left, right, height) = build()
    core = blocks["zander_core"]
    labels = []

    # VSS: side strap from the channel's VSS track down to the core's VSS exit at its right edge
    core_labels = {text: (layer, x, y) for text, layer, x, y in core.labels}
    core_right = core.origin[0] + core.width
    vss = exit_of(core, "m3", core_labels["VSS"][2])
    vout = exit_of(core, "m5", core_labels["VOUT"][2])
    strap = (core_right, core_right + SIDE_STRAP)
    d.rect("m3", strap[0], 0.0, strap[1], track_y["VSS"] + SUPPLY_WIDTH / 2)
    for dy in (-0.7, 0.0, 0.7):
        d.via3((strap[0] + strap[1]) / 2, track_y["VSS"] + dy)
    d.rect("m3", strap[1], vss[0], right, vss[1])
    labels.append(("m3", "VSS", right - 0.5, sum(vss) / 2))

    # VOUT: the core's metal4 and metal5 exit runs on to the right edge over the strap
    for layer in ("m4", "m5"):
        d.rect(layer, core_right, vout[0], right, vout[1])
    labels.append(("m5", "VOUT", right - 0.5, sum(vout) / 2))

    # VDDO: the core's metal5 plate meets the lower edge
    _, x, y = core_labels["VDDO"]
    labels.append(("m5", "VDDO", *core.at(x, y)))

    # left edge pins on metal4
    for pin in LEFT_PINS:
        labels.append(("m4", pin, left + 0.5, track_y[pin]))

    # report
    print("block placement (lower left x, y, width, height, turned over):")
    for name, block in blocks.items():
        print(f"  {name}: {block.origin[0]:.2f} {block.bottom():.2f} {block.width:.2f} {block.height:.2f} "
              f"{'yes' if block.flipped else 'no'}")
    print("routes in the channel (track on metal4, stubs on metal3):")
    for net in order:
        resistance, capacitance = route_figures(routes[net])
        print(f"  {net}: {routes[net]['length']:.1f} um, {resistance:.2f} ohm, {capacitance:.1f} fF, "
              f"{routes[net]['stubs']} ports")
    # the core draws most of VDD, so the benches hold the track from the pin to the core's stub
    core_vdd = next(x for net, x, _ in core.ports() if net == "VDD")
    r_vdd = track_resistance(routes["VDD"], core_vdd - left) + CUT["via3"] / 3 + CUT["via4"] / 100
    r_vout = sheet(("m4", "m5")) * (right - core_right) / (vout[1] - vout[0])
    r_vss = SHEET["m3"] * (right - core_right) / (vss[1] - vss[0])
    print(f"r_vdd_macro_ohm = {r_vdd:.4f}")
    print(f"r_vout_macro_ohm = {r_vout:.4f}")
    print(f"r_vss_macro_ohm = {r_vss:.4f}")
    print("r_vddo_macro_ohm = 0.0000 (the core's plate is the pin)")
    METAL_INC.write_text(
        "* generated by layout/zander.py from the drawn top-level metal of zander, never edited by hand\n"
        f".param r_vdd_macro={r_vdd:.4f} r_vddo_macro=0 r_vout_macro={r_vout:.4f} r_vss_macro={r_vss:.4f}\n")

    write(d, blocks, labels)
    width, tall = right - left, height
    print(f"extent {width:.2f} x {tall:.2f} um, {width * tall:.0f} um2, aspect {max(width, tall) / min(width, tall):.2f} to 1")
    print("pins (name, side, layer, x, y):")
    for layer, text, x, y in labels:
        side = "left" if x < left + 1.0 else "right" if x > right - 1.0 else "bottom"
        print(f"  {text} {side} {layer} {x - left:.2f} {y:.2f}")
    print("wrote", GDS)


def exit_of(core, layer, y):
    """The y span of the core's shape on layer that reaches its right edge at height y."""
    number, datatype = LAYERS[layer]
    for polygon in core.cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if (polygon.layer, polygon.datatype) == (number, datatype) and abs(x1 - core.width) < 1e-6 and y0 <= y <= y1:
            return y0, y1
    raise ValueError(f"no {layer} exit at the core's right edge at y = {y}")


def write(d, blocks, labels):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("zander")
    for block in blocks.values():
        library.add(block.cell)
        top.add(block.reference())
    for layer, x0, y0, x1, y1 in d.shapes:
        number, datatype = LAYERS[layer]
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    for layer, text, x, y in labels:
        number, datatype = TEXTS[layer]
        top.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))
    GDS.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(GDS)


if __name__ == "__main__":
    main()
