#!/usr/bin/env python3
"""Records of the model too long for CI, written as small CSV files in doc/model."""

import argparse
import csv
import json
import subprocess
import sys
from pathlib import Path

import zander_model as model

ROOT = Path(__file__).resolve().parents[1]
RECORDS = ROOT / "doc" / "model"
PARAMETERS = RECORDS / "params_tt.json"
BENCH_OUTPUT = ROOT / "build" / "signoff" / "zander.sim.model" / "spec" / "model" / "tt" / "model_params.json"

AMPLITUDES_V = [0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.475]
FREQUENCIES_HZ = [0.1e6, 0.2e6, 0.5e6, 1e6, 2e6, 3e6, 4e6, 5e6]
OFDM_SEEDS = [1, 2, 3, 4]
OFDM_SYMBOLS = 128


def revision():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit("git rev-parse failed: " + done.stderr.strip())
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + (" with local changes" if dirty else "")


def keep_parameters(source):
    """Copies the tt parameters of a model bench run into doc/model, saying what made them."""
    params = model.load_parameters(source)
    params["generated_by"] = ("benches/model.py, run by 'make model-params' "
                              "(signoff sim signoff/zander.toml model --corner tt) at revision " + revision())
    RECORDS.mkdir(parents=True, exist_ok=True)
    with open(PARAMETERS, "w") as handle:
        json.dump(params, handle, indent=1)
        handle.write("\n")


def write_csv(name, columns, rows, params):
    RECORDS.mkdir(parents=True, exist_ok=True)
    with open(RECORDS / name, "w", newline="") as handle:
        handle.write(f"# model/zander_records.py on {PARAMETERS.relative_to(ROOT)} "
                     f"({params['generated_by']}); model figures\n")
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerows(rows)


def records(which):
    params = model.load_parameters(PARAMETERS)
    follower = model.Follower(params)

    if "amplitude" in which:
        rows = [[amplitude, round(model.sine_thd_dbc(follower, amplitude=amplitude), 3)]
                for amplitude in AMPLITUDES_V]
        write_csv("thd_amplitude.csv", ["amplitude_v", "thd_dbc"], rows, params)

    if "frequency" in which:
        rows = [[frequency / 1e6, round(model.sine_thd_dbc(follower, frequency=frequency), 3)]
                for frequency in FREQUENCIES_HZ]
        write_csv("thd_frequency.csv", ["frequency_mhz", "thd_dbc"], rows, params)

    if "ofdm" in which:
        rows = []
        for seed in OFDM_SEEDS:
            error_db, delay = model.ofdm_error_db(follower, OFDM_SYMBOLS, seed)
            rows.append([seed, OFDM_SYMBOLS, OFDM_SYMBOLS * 4, round(error_db, 3), round(delay * 1e9, 3)])
        write_csv("ofdm_long.csv", ["seed", "symbols", "length_us", "error_db", "delay_ns"], rows, params)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["params", "records"])
    parser.add_argument("--source", default=str(BENCH_OUTPUT), help="model_params.json of a tt run")
    parser.add_argument("--only", nargs="+", default=["amplitude", "frequency", "ofdm"],
                        choices=["amplitude", "frequency", "ofdm"])
    args = parser.parse_args(argv)
    try:
        if args.action == "params":
            keep_parameters(args.source)
        else:
            records(args.only)
    except model.ParameterError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
