#!/usr/bin/env python3
"""Wiring capacitance of the core's matched nets, read from its C-only extraction.

Each net's figure is the sum of every capacitor on it, to ground and to other nets. The script
prints each matched pair with the difference of the larger over the smaller, the coupling of
each input to the drain of its own pmos device and the nodes of the slew paths, and fails when
a pair differs by more than the limit.

    python3 layout/net_capacitance.py build/extracted/zander_core.spice
    python3 layout/net_capacitance.py build/extracted/zander_core.spice --partners BR BL
"""

import argparse
import sys
from pathlib import Path

NETS = {"FL": "xinput_fl", "FR": "xinput_fr", "BL": "xinput_bl", "BR": "xinput_br",
        "INP": "INP", "INN": "INN"}
PAIRS = [("FL", "FR"), ("BL", "BR"), ("INP", "INN")]
COUPLINGS = [(("INP", "BR"), ("INN", "BL"))]
# their wiring sets how fast the slew paths turn on
NODES = {"UY": "xinput_uy", "UZ": "xinput_uz", "VW": "xinput_vw", "VW8": "xinput_vw8", "VX": "xinput_vx"}
LIMIT_PERCENT = 5.0
SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(ValueError):
    pass


def farads(word):
    """A plain number or one with a scale letter (10f, 1.5p)."""
    scale = SUFFIX.get(word[-1:].lower())
    try:
        return float(word[:-1]) * scale if scale else float(word)
    except ValueError:
        raise NetlistError(f"no value in {word!r}") from None


def read(text):
    """Capacitance between each two nets, keyed by the sorted pair (F)."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not read; Magic writes one line an element")
    between = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise NetlistError(f"line {number}: a capacitor needs two nets and a value: {line}")
        value = farads(words[3])
        if value < 0:
            raise NetlistError(f"line {number}: negative capacitance: {line}")
        first, second = words[1], words[2]
        if first != second:
            key = tuple(sorted((first, second)))
            between[key] = between.get(key, 0.0) + value
    if not between:
        raise NetlistError("no capacitor in the netlist")
    return between


def totals(between):
    total = {}
    for (first, second), value in between.items():
        total[first] = total.get(first, 0.0) + value
        total[second] = total.get(second, 0.0) + value
    return total


def difference(a, b):
    """Percent by which the larger exceeds the smaller."""
    low, high = sorted((a, b))
    if low <= 0:
        return float("inf")
    return 100.0 * (high - low) / low


def report(between, limit=LIMIT_PERCENT):
    """Lines to print and the pairs over the limit."""
    total = totals(between)
    for name in list(NETS.values()) + list(NODES.values()):
        if name not in total:
            raise NetlistError(f"net {name} is not in the netlist")
    lines = [f"{'pair':16s}{'first (fF)':>12s}{'second (fF)':>13s}{'difference':>12s}"]
    missed = []
    for a, b in PAIRS:
        ca, cb = total[NETS[a]] * 1e15, total[NETS[b]] * 1e15
        percent = difference(ca, cb)
        verdict = "" if percent <= limit else f"  over {limit:g} %"
        lines.append(f"{a + '/' + b:16s}{ca:12.2f}{cb:13.2f}{percent:10.1f} %{verdict}")
        if verdict:
            missed.append(f"{a}/{b}")
    for first, second in COUPLINGS:
        ca = between.get(tuple(sorted(NETS[n] for n in first)), 0.0) * 1e15
        cb = between.get(tuple(sorted(NETS[n] for n in second)), 0.0) * 1e15
        label = f"{'-'.join(first)}/{'-'.join(second)}"
        lines.append(f"{label:16s}{ca:12.2f}{cb:13.2f}{difference(ca, cb):10.1f} %  coupling, not judged")
    for node, name in NODES.items():
        lines.append(f"{node:16s}{total[name] * 1e15:12.2f}  slew path node, not judged")
    return lines, missed


def partners(between, a, b):
    """Each net that couples to a or b, with both values (fF)."""
    names = NETS.get(a, a), NETS.get(b, b)
    rows = {}
    for pair, value in between.items():
        for column, name in enumerate(names):
            if name in pair:
                other = pair[1] if pair[0] == name else pair[0]
                rows.setdefault(other, [0.0, 0.0])[column] += value * 1e15
    lines = [f"{'partner':18s}{a:>10s}{b:>10s}"]
    lines += [f"{other:18s}{va:10.2f}{vb:10.2f}" for other, (va, vb) in sorted(rows.items())]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--partners", nargs=2, metavar=("A", "B"))
    parser.add_argument("--limit", type=float, default=LIMIT_PERCENT)
    args = parser.parse_args(argv)
    try:
        between = read(args.netlist.read_text())
        lines, missed = report(between, args.limit)
        if args.partners:
            lines += [""] + partners(between, *args.partners)
    except (OSError, NetlistError) as error:
        print(f"net_capacitance: {args.netlist}: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    if missed:
        print(f"net_capacitance: {', '.join(missed)} differ by more than {args.limit:g} %", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
