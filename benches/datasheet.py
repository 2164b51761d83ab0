#!/usr/bin/env python3
"""Writes the electrical characteristics of doc/datasheet.md from the folders that signoff run leaves in build/signoff."""

import argparse
import csv
import datetime
import hashlib
import math
import os
import re
import subprocess
import sys
import tomllib

CONFIGS = ["zander", "zander_core", "zander_bias", "zander_idac", "zander_comp", "zander_macro", "zander_crossed"]
TITLES = {
    "zander": "Specification rows",
    "zander_core": "Drawn core",
    "zander_bias": "Drawn bias",
    "zander_idac": "Drawn DAC",
    "zander_comp": "Drawn comparator",
    "zander_macro": "Drawn macro",
    "zander_crossed": "Crossings of process, supply and temperature",
}
OWN_TITLE = "Rows of the project"
OUT = os.path.join("doc", "datasheet.md")
BEGIN = "<!-- electrical characteristics: written by make datasheet -->"
END = "<!-- end of the electrical characteristics -->"
COMMAND_SOURCES = {"model": "model", "logic": "RTL", "flow": "routed SAR"}
# figures that the model bench takes from its own transistor runs rather than from the model
TRANSISTOR_FIGURES = {"model.slew_rise_v_us", "model.slew_fall_v_us", "model.ofdm_transistor_db"}
HEADER = ["row", "where", "value", "unit", "netlist"]
PARTS = {"zander": "macro", "zander_core": "core", "zander_bias": "bias", "zander_idac": "DAC",
         "zander_comp": "comparator"}
# the drawn leaves, all four extracted in the main configuration
BLOCKS = ["zander_core", "zander_bias", "zander_idac", "zander_comp"]


class DatasheetError(Exception):
    pass


# configuration

def load_toml(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} is missing")
    with open(path, "rb") as handle:
        try:
            return tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None


def load_config(path):
    """Rows, benches and cells of a configuration, with the rows of its included limits marked."""
    config = load_toml(path)
    rows, benches, cells = [], {}, {}
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        limits = load_toml(name)
        rows += [dict(row, locked=True) for row in limits.get("spec", [])]
    rows += [dict(row, locked=False) for row in config.get("spec", [])]
    for bench in config.get("bench", []):
        benches[bench["name"]] = bench
    library = config.get("library", {})
    for cell in library.get("cells", []):
        cells[cell] = {"layout": library.get("layout")}
    for cell in config.get("cell", []):
        cells[cell["name"]] = dict(cells.get(cell["name"], {}), **cell)
    names = [row["name"] for row in rows]
    if len(set(names)) != len(names):
        raise DatasheetError(f"{path} holds a row twice")
    return {"rows": rows, "benches": benches, "cells": cells}


# run folder

def read_values(path, rows):
    """Values of each row from spec/values.csv; any line that does not read cleanly fails."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} is missing")
    units = {row["name"]: row.get("unit", "") for row in rows}
    values = {}
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path} does not begin with {','.join(HEADER)}")
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{path} line {number} has {len(fields)} fields, not {len(HEADER)}")
        name, where, text, unit, _ = fields
        if name not in units:
            raise DatasheetError(f"{path} line {number}: row {name!r} is in no configuration")
        if unit != units[name]:
            raise DatasheetError(f"{path} line {number}: unit {unit!r}, the row has {units[name]!r}")
        if not where:
            raise DatasheetError(f"{path} line {number} says nowhere")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path} line {number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path} line {number}: {text!r} is not finite")
        values.setdefault(name, []).append((where, value))
    return values


def read_report(path):
    report = load_json(path)
    for key in ("name", "verdict", "checks", "inputs"):
        if key not in report:
            raise DatasheetError(f"{path} has no {key}")
    if "spec" not in report["checks"]:
        raise DatasheetError(f"{path} has no spec check")
    return report


def load_json(path):
    import json
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} is missing")
    with open(path) as handle:
        try:
            return json.load(handle)
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None


def row_status(report, row):
    """Met, missed or not measured, with the reason where the report gives one."""
    spec = report["checks"]["spec"]
    name = row["name"]
    for item in spec.get("items", []):
        if item.get("name") != name:
            continue
        reason = item.get("pending") or item.get("text", "")
        if item.get("status") == "pass":
            return "met", ""
        if "there is no [[bench]]" in item.get("text", "") or "not measured" in item.get("text", ""):
            return "not measured", reason
        return "missed", reason
    prefix = f"stretch row {name}, "
    for note in spec.get("notes", []):
        if not note.startswith(prefix):
            continue
        verdict, _, reason = note[len(prefix):].partition(":")
        verdict = re.sub(r" on the \w+( \w+)?$", "", verdict.strip())
        if verdict == "not measured":
            return "not measured (stretch)", reason.strip()
        return f"{verdict} (stretch)", ""
    raise DatasheetError(f"row {name} is neither an item nor a note of the report's spec check")


# sources

INSTANCE = re.compile(r"(?i)^x\S*\s+(.*)$")


def subcircuit_calls(text):
    """Subcircuits called at the top of a netlist and inside each subcircuit."""
    calls = {None: set()}
    current = None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            calls.setdefault(current, set())
        elif keyword == ".ends":
            current = None
        elif INSTANCE.match(line):
            model = [word for word in words[1:] if "=" not in word][-1].lower()
            calls.setdefault(current, set()).add(model)
    return calls


def reaches(calls, target):
    seen, stack = set(), list(calls[None])
    while stack:
        name = stack.pop()
        if name == target:
            return True
        if name not in seen:
            seen.add(name)
            stack += calls.get(name, [])
    return False


def read_text(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} is missing")
    with open(path) as handle:
        return handle.read()


def extracted_parts(cells_path, given, cells, simulated):
    """The cells given as extracted, each checked against the configuration."""
    extracted = []
    for cell, settings in cells.items():
        if not simulated(cell):
            continue
        marked = re.search(rf"(?m)^\* {re.escape(cell)}, extracted", given) is not None
        if marked != bool(settings.get("layout")):
            raise DatasheetError(f"{cells_path}: {cell} is {'' if marked else 'not '}extracted, "
                                 "against the configuration")
        if marked:
            extracted.append(cell)
    if set(BLOCKS) <= set(extracted):
        return ["extracted blocks"]
    return [f"extracted {PARTS.get(cell, cell)}" for cell in sorted(extracted)] or ["schematic"]


def run_source(folder, cells):
    """What one run simulated, from its deck and the cells that signoff gave it."""
    deck_path = os.path.join(folder, "run.sp")
    cells_path = os.path.join(folder, "cells.spice")
    deck, given = read_text(deck_path), read_text(cells_path)
    calls = subcircuit_calls(given + "\n" + deck)
    parts = extracted_parts(cells_path, given, cells, lambda cell: reaches(calls, cell.lower()))
    if re.search(r"(?im)^\.model\s+\S+\s+d_cosim", deck):
        parts.append("RTL")
    return ", ".join(parts)


def netlist_source(run, cells):
    """What a command bench's run simulated, from the cells that signoff gave it. Its decks
    instantiate the whole macro, so every cell given counts."""
    cells_path = os.path.join(run, "cells.spice")
    return ", ".join(extracted_parts(cells_path, read_text(cells_path), cells, lambda cell: True))


def one_source(folder, config, bench_name, reader):
    """The netlist that every run of a bench simulated, which must be the same for all."""
    runs = os.path.join(folder, "spec", bench_name)
    found = sorted(os.path.join(runs, name) for name in os.listdir(runs)) if os.path.isdir(runs) else []
    found = [run for run in found if os.path.isdir(run)]
    if not found:
        raise DatasheetError(f"{runs} holds no run")
    sources = {reader(run, config["cells"]) for run in found}
    if len(sources) != 1:
        raise DatasheetError(f"runs of {bench_name} simulated different netlists: {sorted(sources)}")
    return sources.pop()


def transistor_source(folder, config, bench_name):
    return one_source(folder, config, bench_name, netlist_source)


def bench_source(folder, config, bench_name):
    bench = config["benches"].get(bench_name)
    if bench is None or "command" in bench:
        if bench_name in COMMAND_SOURCES:
            return COMMAND_SOURCES[bench_name]
        raise DatasheetError(f"no source is known for bench {bench_name}")
    return one_source(folder, config, bench_name, run_source)


# table

def number(value):
    if value is None:
        return ""
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if low is not None:
        return f"at least {number(low)}"
    if high is not None:
        return f"at most {number(high)}"
    return ""


SAMPLE = re.compile(r"^(\S+) sample (\d+)$")


def spread(entries):
    """Least, typical and greatest value, and where they were taken.

    The typical value is the tt run's own; rows of mismatch samples, or with no tt run, have none.
    """
    values = [value for _, value in entries]
    typical = [value for where, value in entries if where == "tt"]
    corners, samples, others = [], {}, []
    for where, _ in entries:
        match = SAMPLE.match(where)
        if match:
            samples.setdefault(match.group(1), set()).add(match.group(2))
        elif re.fullmatch(r"[a-z0-9_]+", where):
            corners.append(where)
        else:
            others.append(where.replace("code=", "code "))
    places = list(dict.fromkeys(corners + list(dict.fromkeys(others))))
    for corner, drawn in samples.items():
        places.append(f"{corner} ({len(drawn)} samples)")
    return min(values), typical[0] if len(typical) == 1 else None, max(values), ", ".join(places)


def describe(row):
    """The row's own words, less the netlist note, which the source column gives from the run."""
    words = row.get("about", "")
    netlist = re.compile(r"extracted|schematic|transistors|model|RTL|trim logic in the run|layout")
    parts = words.split("; ")
    while len(parts) > 1 and netlist.search(parts[-1]) and len(parts[-1]) < 60:
        parts.pop()
    return "; ".join(parts)


def cell(text):
    return str(text).replace("|", "\\|")


def table_lines(rows):
    lines = ["| row | parameter | conditions | min | typ | max | limit | unit | source | status |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append("| " + " | ".join(cell(text) for text in row) + " |")
    return lines


def build_rows(name, folder, config, report, values):
    locked, own = [], []
    for row in config["rows"]:
        status, reason = row_status(report, row)
        bench_name = row["figure"].split(".")[0]
        entries = values.get(row["name"], [])
        if entries:
            least, typical, greatest, places = spread(entries)
            if row["figure"] in TRANSISTOR_FIGURES:
                source = transistor_source(folder, config, bench_name)
            else:
                source = bench_source(folder, config, bench_name)
        else:
            if not status.startswith("not measured"):
                raise DatasheetError(f"{name}: row {row['name']} is {status} but has no value")
            least = typical = greatest = None
            places = f"not measured: {reason}" if reason else "not measured"
            source = bench_source(folder, config, bench_name) if bench_name in COMMAND_SOURCES \
                else ""
        line = [row["name"], describe(row), places, number(least), number(typical),
                number(greatest), limit_text(row), row.get("unit", ""), source, status]
        (locked if row["locked"] or name != "zander" else own).append(line)
    return locked, own


# run identity

def file_digest(path):
    with open(path, "rb") as handle:
        return hashlib.sha256(handle.read()).hexdigest()


def git_digest(revision, path):
    shown = subprocess.run(["git", "show", f"{revision}:{path}"], capture_output=True)
    if shown.returncode != 0:
        return None
    return hashlib.sha256(shown.stdout).hexdigest()


def check_revision(report, revision, path):
    """The run's inputs, built files aside, must equal the revision's files."""
    differ = []
    for name, digest in report["inputs"].items():
        name = os.path.normpath(name)
        if name.startswith("build" + os.sep):
            continue
        if git_digest(revision, name) != digest:
            differ.append(name)
    if differ:
        raise DatasheetError(f"{path}: inputs differ from revision {revision}: {', '.join(differ)}")


def short_revision(revision):
    parsed = subprocess.run(["git", "rev-parse", "--short", revision], capture_output=True, text=True)
    if parsed.returncode != 0:
        raise DatasheetError(f"revision {revision} is not in the repository")
    return parsed.stdout.strip()


def finished(path):
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M UTC")


def splice(text, block, name="datasheet"):
    """The text with everything from BEGIN to END, both included, replaced by the block."""
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise DatasheetError(f"{name} must hold each marker of the electrical characteristics once")
    first = text.index(BEGIN)
    last = text.index(END) + len(END)
    if last < first:
        raise DatasheetError(f"{name} has its markers in the wrong order")
    return text[:first] + block + text[last:]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default=os.path.join("build", "signoff"))
    parser.add_argument("--revision", default="HEAD")
    parser.add_argument("--out", default=OUT)
    arguments = parser.parse_args()

    try:
        revision = short_revision(arguments.revision)
        runs, locked, own, crossings = [], [], [], {}
        for name in CONFIGS:
            folder = os.path.join(arguments.runs, name)
            report_path = os.path.join(folder, "report.json")
            report = read_report(report_path)
            check_revision(report, revision, report_path)
            config = load_config(os.path.join("signoff", f"{name}.toml"))
            values = read_values(os.path.join(folder, "spec", "values.csv"), config["rows"])
            spec_rows, own_rows = build_rows(name, folder, config, report, values)
            if name == "zander":
                locked, own = spec_rows, own_rows
            else:
                crossings[name] = spec_rows
            runs.append([f"signoff/{name}.toml", report["verdict"], revision, finished(report_path)])
    except DatasheetError as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        return 1

    dates = sorted(run[3] for run in runs)
    command = "make datasheet"
    if arguments.revision != "HEAD":
        command += f" REVISION={arguments.revision}"
    lines = [BEGIN, "",
             f"Generated by `{command}` (benches/datasheet.py) from the `signoff run` folders "
             f"build/signoff/{{{','.join(CONFIGS)}}} of revision {revision}, finished {dates[-1]}.", "",
             "| configuration | verdict | revision | finished |", "|---|---|---|---|"]
    lines += ["| " + " | ".join(run) + " |" for run in runs]
    lines += ["", f"### {TITLES['zander']}", ""] + table_lines(locked)
    lines += ["", f"### {OWN_TITLE}", ""] + table_lines(own)
    for name, rows in crossings.items():
        lines += ["", f"### {TITLES[name]}", ""] + table_lines(rows)
    lines += ["", END]
    try:
        with open(arguments.out) as handle:
            text = splice(handle.read(), "\n".join(lines), arguments.out)
    except (OSError, DatasheetError) as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        return 1
    with open(arguments.out, "w") as handle:
        handle.write(text)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
