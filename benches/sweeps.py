#!/usr/bin/env python3
"""Runs the review's sweeps with signoff sim and records each as a CSV in doc/sweeps."""

import argparse
import glob
import math
import os
import re
import subprocess
import sys

CONFIG = "benches/sweeps.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class SweepError(Exception):
    pass


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise SweepError(f"figure {name} is not a number: {value!r}")
        figures[name] = number
    return figures


def level_volts(level):
    return int(level) / 100


def table(figures, levels, columns):
    """One row a level: the level's value, then each column's figure, whose name holds {level}."""
    rows = []
    for level in levels:
        row = [level]
        for pattern in columns:
            name = pattern.format(level=level)
            if name not in figures:
                raise SweepError(f"figure {name} is missing")
            row.append(figures[name])
        rows.append(row)
    return rows


def lowest(rows, column):
    """The row with the least value in a column."""
    if not rows:
        raise SweepError("no rows")
    return min(rows, key=lambda row: row[column])


def spread(rows, column):
    values = [row[column] for row in rows]
    if not values or min(values) <= 0:
        raise SweepError("spread needs positive values")
    return max(values) / min(values)


def backward_steps(values):
    return sum(1 for below, above in zip(values, values[1:]) if above < below)


def largest_step_pct(values):
    if any(value <= 0 for value in values):
        raise SweepError("steps need positive values")
    return max(100 * (above / below - 1) for below, above in zip(values, values[1:]))


SWEEPS = {
    "sweep_pm": {
        "file": "phase_margin.csv",
        "corners": CORNERS,
        "levels": ["060", "065", "070", "075", "080", "085", "090", "095", "100"],
        "header": ["vout_v", "pm_deg", "fu_mhz"],
        "columns": ["pm_{level}_deg", "fu_{level}_mhz"],
        "x": level_volts,
    },
    "sweep_gm1": {
        "file": "gm1.csv",
        "corners": CORNERS,
        "levels": ["035", "050", "065", "080", "090", "100", "115", "130"],
        "header": ["vout_v", "gm1_us"],
        "columns": ["gm1_{level}_us"],
        "x": level_volts,
    },
    "sweep_dc": {
        "file": "output_dc_ss_cold.csv",
        "corners": ["ss_cold"],
        "levels": ["030", "035", "050", "070", "090", "110", "120", "125", "130", "135", "140"],
        "header": ["vin_v", "vout_v", "error_mv", "gp_v", "gn_v", "a2"],
        "columns": ["vout_{level}", "err_{level}_mv", "gp_{level}", "gn_{level}", "a2_{level}"],
        "x": level_volts,
    },
    "iqcode": {
        "file": "iq_code.csv",
        "corners": CORNERS,
        "samples": {"ss_cold": 5},
        "levels": [str(code) for code in range(32)],
        "header": ["code", "iq_ua"],
        "columns": ["iq_{level}_ua"],
        "x": int,
    },
    "replica": {
        "file": "replica_leakage.csv",
        "corners": ["ff_hot"],
        "levels": ["090"],
        "header": ["vout_v", "replica_leak_ua", "mpo_ua", "iddo_ua"],
        "columns": ["replica_leak_ua", "mpo_ua", "iddo_ua"],
        "x": level_volts,
    },
}


def summary(bench, corner, rows):
    if bench == "sweep_pm":
        row = lowest(rows, 1)
        return f"least phase margin {row[1]:.1f} deg at {row[0]:.2f} V"
    if bench == "sweep_gm1":
        return f"gm1 spread {100 * (spread(rows, 1) - 1):.1f} % over 0.35 to 1.3 V"
    if bench == "sweep_dc":
        crest = [row for row in rows if abs(row[0] - 1.3) < 1e-9][0]
        return f"A2 {crest[5]:.2f} at 1.3 V, GP {crest[3]:.3f} V"
    if bench == "iqcode":
        values = [row[1] for row in rows]
        return (f"{backward_steps(values)} backward steps, largest step "
                f"{largest_step_pct(values):.1f} %")
    if bench == "replica":
        return f"MPR carries {rows[0][1]:.3f} uA with CAL low, MPO {rows[0][2]:.1f} uA"
    return ""


def run_logs(bench, corner, samples):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    if samples:
        command += ["--samples", str(samples)]
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout.strip().splitlines()[-1] if result.stdout.strip() else "", flush=True)
    folder = os.path.join("build", "signoff", f"sweeps.sim.{bench}", "spec", bench)
    logs = sorted(glob.glob(os.path.join(folder, f"{corner}*", "run.log")))
    if result.returncode != 0 or not logs:
        raise SweepError(f"signoff sim {bench} at {corner} failed: {result.stdout[-400:]}")
    return logs


def record(bench, revision):
    sweep = SWEEPS[bench]
    lines = [f"# made by make sweeps (benches/sweeps.py) from signoff sim {CONFIG} {bench}, "
             f"schematic netlists, revision {revision}"]
    body = [",".join(["corner", "run"] + sweep["header"])]
    failures = []
    for corner in sweep["corners"]:
        samples = sweep.get("samples", {}).get(corner, 0)
        try:
            logs = run_logs(bench, corner, samples)
        except SweepError as error:
            failures.append(str(error))
            lines.append(f"# {corner}: run failed")
            continue
        for log in logs:
            run = os.path.basename(os.path.dirname(log))
            try:
                with open(log) as handle:
                    rows = table(read_figures(handle.read()), sweep["levels"], sweep["columns"])
                rows = [[sweep["x"](row[0])] + row[1:] for row in rows]
            except SweepError as error:
                failures.append(f"{run}: {error}")
                lines.append(f"# {run}: {error}")
                continue
            lines.append(f"# {run}: {summary(bench, corner, rows)}")
            for row in rows:
                body.append(",".join([corner, run] + [f"{value:.6g}" for value in row]))
    with open(os.path.join("doc", "sweeps", sweep["file"]), "w") as handle:
        handle.write("\n".join(lines + body) + "\n")
    return failures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("benches", nargs="*", default=list(SWEEPS))
    arguments = parser.parse_args()
    revision = subprocess.run(["git", "describe", "--always", "--dirty"],
                              capture_output=True, text=True).stdout.strip() or "unknown"
    failures = []
    for bench in arguments.benches:
        failures += record(bench, revision)
    for failure in failures:
        print(f"sweep failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
