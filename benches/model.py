#!/usr/bin/env python3
"""Model bench: extracts the follower's parameters at the corner, runs the model on them, and at
tt compares the model's THD with the transistors' on the same sine."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import sweeps  # noqa: E402
import zander_model  # noqa: E402

DECK = ROOT / "benches" / "model_blocks.sp"
RAMP = (0.2e-6, 2.2e-6)
FALL = (2.4e-6, 2.8e-6)
RISE = (2.8e-6, 3.2e-6)
CURVE_STEP_V = 0.01
SECANT_S = 2e-9


class BenchError(Exception):
    pass


def read_columns(path, columns):
    """Rows of a wrdata file, which must hold exactly this many columns of finite numbers."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise BenchError(f"{path} was not written")
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(item) for item in line.split()]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a row of numbers: {line.strip()!r}")
        if len(values) != columns or not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number}: expected {columns} finite numbers")
        rows.append(values)
    if len(rows) < 2:
        raise BenchError(f"{path} holds fewer than two rows")
    return np.array(rows)


def read_figure(log, name):
    """The last value printed as 'name = number' in an ngspice log."""
    try:
        figures = sweeps.read_figures(log)
    except sweeps.SweepError as error:
        raise BenchError(str(error))
    if name not in figures:
        raise BenchError(f"{name} was not printed")
    return figures[name]


def loop_parameters(frequency, loop_gain, stage_gain):
    """A0, two poles, crossover and phase margin of one level, and A2 at its lowest frequency.

    1/T = c0 + c1 s + c2 s^2 for two real poles: c0 is read at the lowest frequency, c1 from the
    imaginary part below the crossover, c2 from the real part around it.
    """
    omega = 2 * np.pi * frequency
    magnitude = np.abs(loop_gain)
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise BenchError("the loop gain does not cross unity within the sweep")
    upper = below[0]
    lower = upper - 1
    fraction = math.log(magnitude[lower]) / math.log(magnitude[lower] / magnitude[upper])
    fu = math.exp(math.log(frequency[lower]) + fraction * math.log(frequency[upper] / frequency[lower]))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    pm = 180 + float(np.interp(math.log(fu), np.log(frequency), phase))

    inverse = 1 / loop_gain
    c0 = inverse[0].real
    band = (frequency >= 1e5) & (frequency <= fu)
    c1 = np.sum(inverse[band].imag * omega[band]) / np.sum(omega[band] ** 2)
    band = (frequency >= fu / 4) & (frequency <= 1.5 * fu)
    c2 = np.sum((c0 - inverse[band].real) * omega[band] ** 2) / np.sum(omega[band] ** 4)
    if c0 <= 0 or c1 <= 0 or c2 <= 0 or c1 ** 2 <= 4 * c0 * c2:
        raise BenchError(f"no pair of real poles fits the loop gain (c0 {c0:.3g}, c1 {c1:.3g}, c2 {c2:.3g})")
    root = math.sqrt(c1 ** 2 - 4 * c0 * c2)
    pole1 = (c1 - root) / (2 * c2) / (2 * np.pi)
    pole2 = (c1 + root) / (2 * c2) / (2 * np.pi)
    return {"a0": 1 / c0, "pole1_hz": pole1, "pole2_hz": pole2, "fu_hz": fu, "pm_deg": pm,
            "a2": float(stage_gain[0].real)}


def output_stage_curve(times, vout, control, start, stop, step=CURVE_STEP_V):
    """GP against VOUT along the slow ramp, at every step of VOUT that the ramp reaches."""
    ramp = (times >= start) & (times <= stop)
    vout, control = vout[ramp], control[ramp]
    if len(vout) < 10:
        raise BenchError("the ramp holds too few points")
    rising = np.r_[True, vout[1:] > np.maximum.accumulate(vout)[:-1]]
    vout, control = vout[rising], control[rising]
    levels = np.arange(math.ceil(vout[0] / step - 1e-9), math.floor(vout[-1] / step + 1e-9) + 1) * step
    if len(levels) < 2:
        raise BenchError("the ramp moved VOUT by less than one step")
    knots = np.interp(levels, vout, control)
    if np.any(np.diff(knots) >= 0):
        raise BenchError("GP does not fall as VOUT rises along the ramp")
    return {"control_v": [round(value, 7) for value in knots],
            "vout_v": [round(value, 4) for value in levels]}


def steepest_slope(times, vout, start, stop, secant=SECANT_S):
    """Largest rise and fall rates in V/us over a window, from secants of 2 ns."""
    grid = np.arange(start + secant, stop - secant, secant / 8)
    slope = (np.interp(grid + secant / 2, times, vout) - np.interp(grid - secant / 2, times, vout)) / secant
    return slope.max() / 1e6, -slope.min() / 1e6


def deck_levels(deck=DECK):
    """The levels of the loop-gain analyses, as the deck's foreach lists them (VIN in cV)."""
    match = re.search(r"^\s*foreach level ((?:\s*\d{3})+)\s*$", Path(deck).read_text(), flags=re.M)
    if not match:
        raise BenchError(f"{deck} lists no levels")
    return match.group(1).split()


def extract(folder, corner):
    tran = read_columns(folder / "model_tran.txt", 4)
    times, vout, control = tran[:, 0], tran[:, 1], tran[:, 3]
    rise, _ = steepest_slope(times, vout, *RISE)
    _, fall = steepest_slope(times, vout, *FALL)
    if rise <= 0 or fall <= 0:
        raise BenchError("the steps did not move VOUT")

    loop = {key: [] for key in ["vout_v", "a0", "pole1_hz", "pole2_hz", "fu_hz", "pm_deg", "a2"]}
    for level in deck_levels():
        data = read_columns(folder / f"model_loop_{level}.txt", 6)
        fitted = loop_parameters(data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5])
        loop["vout_v"].append(int(level) / 100)
        for key, value in fitted.items():
            loop[key].append(round(value, 6 - int(math.floor(math.log10(abs(value))))))

    return {
        "generated_by": "benches/model.py, the model bench of signoff/zander.toml",
        "netlist": "zander_core extracted from the drawn layout (capacitance only), other blocks schematic",
        "corner": corner,
        "source": {"resistance_ohm": 1000.0, "capacitance_f": 0.5e-12},
        "load": {"resistance_ohm": 200.0, "capacitance_f": 20e-12},
        "loop": loop,
        "output_stage": output_stage_curve(times, vout, control, *RAMP),
        "slew": {"rise_v_per_us": round(rise, 4), "fall_v_per_us": round(fall, 4)},
    }


def prepare(folder):
    """Links the corner's header and netlist where the decks look for them, and ngspice's settings."""
    folder.mkdir(parents=True, exist_ok=True)
    # files of an earlier run in the same folder must never stand in for this one's
    for pattern in ["model_tran.txt", "model_loop_*.txt", "model_params.json", "model_*.log"]:
        for stale in folder.glob(pattern):
            stale.unlink()
    for name, variable in [("model_header.spice", "SIGNOFF_HEADER"), ("model_netlist.spice", "SIGNOFF_NETLIST")]:
        source = os.environ.get(variable)
        if not source or not Path(source).is_file():
            raise BenchError(f"${variable} does not name a file")
        link = folder / name
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(Path(source).resolve())
    # the kit's models need HSPICE compatibility, which must be set before the deck is read
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")


def start(folder, deck):
    log = open(folder / f"{deck}.log", "w")
    return subprocess.Popen(["ngspice", "-b", str(ROOT / "benches" / f"{deck}.sp")],
                            cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish(folder, deck, process, marker):
    code = process.wait()
    log = (folder / f"{deck}.log").read_text(errors="replace")
    if code != 0:
        raise BenchError(f"ngspice {deck} exited with {code}")
    for line in log.splitlines():
        if re.match(r"^\s*(Error|error)\b", line):
            raise BenchError(f"ngspice {deck}: {line.strip()}")
    read_figure(log, marker)
    return log


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "")).resolve()
    corner = {
        "name": os.environ.get("SIGNOFF_CORNER"),
        "process": os.environ.get("SIGNOFF_PROCESS"),
        "vdd": os.environ.get("SIGNOFF_VDD"),
        "temp": os.environ.get("SIGNOFF_TEMP"),
    }
    if not os.environ.get("SIGNOFF_DIR") or None in corner.values():
        raise BenchError("the SIGNOFF_ environment is incomplete")
    prepare(folder)

    blocks = start(folder, "model_blocks")
    track = start(folder, "model_track") if corner["name"] == "tt" else None
    try:
        return model_figures(folder, corner, blocks, track)
    finally:
        for process in [blocks, track]:
            if process and process.poll() is None:
                process.kill()
                process.wait()


def model_figures(folder, corner, blocks, track):
    finish(folder, "model_blocks", blocks, "model_blocks_done")
    params = extract(folder, corner)
    with open(folder / "model_params.json", "w") as handle:
        json.dump(params, handle, indent=1)
        handle.write("\n")

    follower = zander_model.Follower(zander_model.load_parameters(folder / "model_params.json"))
    thd = zander_model.sine_thd_dbc(follower)
    ofdm, delay = zander_model.ofdm_error_db(follower)
    print(f"thd_dbc = {thd:.4f}")
    print(f"ofdm_err_db = {ofdm:.4f}")
    print(f"ofdm_delay_ns = {delay * 1e9:.4f}")
    print(f"slew_rise_v_us = {params['slew']['rise_v_per_us']:.4f}")
    print(f"slew_fall_v_us = {params['slew']['fall_v_per_us']:.4f}")

    if track:
        log = finish(folder, "model_track", track, "thd_dbc")
        transistors = read_figure(log, "thd_dbc")
        print(f"thd_transistor_dbc = {transistors:.4f}")
        print(f"thd_error_db = {abs(thd - transistors):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, zander_model.ParameterError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
