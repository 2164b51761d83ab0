#!/usr/bin/env python3
"""Model bench: extracts the follower's parameters at the corner, runs the model on them, runs the
transistors on a fixed segment of the model's OFDM envelope, and at tt compares the model's THD
with the transistors' on the same sine."""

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
BAND_LOW_V = 0.35
BAND_HIGH_V = 1.30
BANDS = 10
SMALL_PULSE_V = 0.01
LARGE_PULSES_V = [0.03, 0.06, 0.1, 0.3]
PULSE_S = 15e-9
PULSE_SETTLE_S = 5e-9
RECOVERY_S = 60e-9
OFDM_LENGTH_S = 8e-6
OFDM_LEAD_S = 2e-6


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


def first_crossing(times, vout, level, falling):
    """Time at which VOUT first passes a level in the direction given, interpolated."""
    beyond = vout <= level if falling else vout >= level
    if beyond[0]:
        raise BenchError(f"VOUT starts {'below' if falling else 'above'} {level:.4g} V")
    if not beyond.any():
        raise BenchError(f"VOUT never {'falls' if falling else 'rises'} past {level:.4g} V")
    index = int(np.argmax(beyond))
    fraction = (level - vout[index - 1]) / (vout[index] - vout[index - 1])
    return times[index - 1] + fraction * (times[index] - times[index - 1])


def band_rates(times, vout, start, stop, falling, low=BAND_LOW_V, high=BAND_HIGH_V, bands=BANDS):
    """Centre and rate in V/us of each equal band of VOUT, lowest band first, along one step.

    A band's rate is its width over the time VOUT takes to cross it.
    """
    window = (times >= start) & (times <= stop)
    times, vout = times[window], vout[window]
    if len(times) < 2:
        raise BenchError("the step holds too few points")
    edges = np.linspace(low, high, bands + 1)
    crossings = np.array([first_crossing(times, vout, edge, falling) for edge in edges])
    durations = np.abs(np.diff(crossings))
    if np.any(durations <= 0):
        raise BenchError("VOUT crossed a band in no time")
    return (edges[:-1] + edges[1:]) / 2, (edges[1] - edges[0]) / durations / 1e6


def sustained_rate(rates):
    """The least of the band rates."""
    rates = np.asarray(rates, dtype=float)
    if len(rates) == 0 or not np.all(np.isfinite(rates)):
        raise BenchError("no band rates")
    return float(rates.min())


def plateau_rate(times, vout, start, stop):
    """Rate in V/us of a straight-line fit to VOUT over a window."""
    grid = np.linspace(start, stop, 41)
    if times[0] > start or times[-1] < stop:
        raise BenchError("a pulse window lies outside the record")
    return float(np.polyfit(grid, np.interp(grid, times, vout), 1)[0]) / 1e6


def pulse_schedule(small=SMALL_PULSE_V, large=LARGE_PULSES_V):
    """Open-loop pulses of the front end's input error, for VOUT rising first.

    The loop is held open from the operating point through the small pair, then closed again for
    a recovery before each large pulse, so that every pulse starts from VOUT at its level. Returns
    the injected voltage and the hold switch's control as PWL points, each pulse's window and
    error, and the stop time.
    """
    injected, hold, windows = [(0.0, 0.0), (10e-9, 0.0)], [(0.0, 0.0)], []
    time = 10e-9

    def pulse(time, error):
        if time > injected[-1][0]:
            injected.append((time, 0.0))
        injected.extend([(time + 1e-9, -error), (time + 1e-9 + PULSE_S, -error), (time + 2e-9 + PULSE_S, 0.0)])
        windows.append((time + 1e-9 + PULSE_SETTLE_S, time + PULSE_S, error))
        return time + 2e-9 + PULSE_S

    time = pulse(time, small)
    time = pulse(time, -small)
    for amplitude in large:
        for error in [amplitude, -amplitude]:
            hold.extend([(time, 0.0), (time + 0.5e-9, 1.0), (time + RECOVERY_S, 1.0),
                         (time + RECOVERY_S + 0.5e-9, 0.0)])
            time = pulse(time + RECOVERY_S + 1e-9, error)
    return {"injected": injected, "hold": hold, "windows": windows, "stop": time + 5e-9}


def write_pulses(folder, schedule=None):
    """The injection source and hold switch of the open-loop pulses, scaled by probe and order."""
    schedule = schedule or pulse_schedule()

    def pwl(points, scale):
        return " ".join(f"{time:.4e} {{{scale}*({value:.4g})}}" for time, value in points)

    text = "\n".join([
        f"VZ VFB VBRK DC 0 AC 1 PWL({pwl(schedule['injected'], 'probe*order')})",
        f"VHOLD HOLD 0 PWL({pwl(schedule['hold'], 'probe')})",
        f".csparam t_front={schedule['stop']:.4e}", ""])
    (folder / "model_pulses.inc").write_text(text)


def front_end_transfer(times, vout, schedule=None):
    """The front end's large-signal transfer, in volts of effective error against the error.

    With the loop open VOUT moves at a rate proportional to the front end's output current, so the
    rate on each pulse over the slope of rate against a small error is that current over gm1. It
    saturates at Itail/gm1. The order of the pulses is read from the first small one.
    """
    schedule = schedule or pulse_schedule()
    rates = [plateau_rate(times, vout, start, stop) for start, stop, _ in schedule["windows"]]
    errors = [error for _, _, error in schedule["windows"]]
    order = 1 if rates[0] > 0 else -1
    errors = [order * error for error in errors]
    if any(rate * error <= 0 for rate, error in zip(rates, errors)):
        raise BenchError("the open-loop pulses did not move VOUT with their errors")
    gain = (rates[0] - rates[1]) / (errors[0] - errors[1])
    pairs = sorted(zip(errors + [0.0], rates + [0.0]))
    return {"error_v": [error for error, _ in pairs], "effective_v": [rate / gain for _, rate in pairs],
            "gbw_hz": gain * 1e6 / (2 * np.pi)}


def deck_levels(deck=DECK):
    """The levels of the loop-gain and front-end analyses, as the deck's two foreach lines list
    them (VIN in cV)."""
    found = re.findall(r"^\s*foreach level ((?:\s*\d{3})+)\s*$", Path(deck).read_text(), flags=re.M)
    if len(found) != 2:
        raise BenchError(f"{deck} lists no levels for the loop gain and the front end")
    return [levels.split() for levels in found]


def rounded(value):
    return round(value, 6 - int(math.floor(math.log10(abs(value)))))


def extract(folder, corner):
    tran = read_columns(folder / "model_tran.txt", 4)
    times, vout, control = tran[:, 0], tran[:, 1], tran[:, 3]
    centres, rise = band_rates(times, vout, *RISE, falling=False)
    _, fall = band_rates(times, vout, *FALL, falling=True)

    loop_levels, front_levels = deck_levels()
    loop = {key: [] for key in ["vout_v", "a0", "pole1_hz", "pole2_hz", "fu_hz", "pm_deg", "a2"]}
    for level in loop_levels:
        data = read_columns(folder / f"model_loop_{level}.txt", 6)
        fitted = loop_parameters(data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5])
        loop["vout_v"].append(int(level) / 100)
        for key, value in fitted.items():
            loop[key].append(rounded(value))

    front = {"vout_v": [], "error_v": None, "effective_v": [], "gbw_hz": []}
    for level in front_levels:
        data = read_columns(folder / f"model_front_{level}.txt", 2)
        found = front_end_transfer(data[:, 0], data[:, 1])
        front["vout_v"].append(int(level) / 100)
        front["error_v"] = [round(value, 4) for value in found["error_v"]]
        front["effective_v"].append([round(value, 6) for value in found["effective_v"]])
        front["gbw_hz"].append(rounded(found["gbw_hz"]))

    return {
        "generated_by": "benches/model.py, the model bench of signoff/zander.toml",
        "netlist": "every block extracted from its drawn layout (capacitance only), top-level wiring schematic",
        "corner": corner,
        "source": {"resistance_ohm": 1000.0, "capacitance_f": 0.5e-12},
        "load": {"resistance_ohm": 200.0, "capacitance_f": 20e-12},
        "loop": loop,
        "output_stage": output_stage_curve(times, vout, control, *RAMP),
        "front_end": front,
        "slew": {"vout_v": [round(value, 4) for value in centres],
                 "rise_v_per_us": [round(value, 4) for value in rise],
                 "fall_v_per_us": [round(value, 4) for value in fall]},
    }


def prepare(folder):
    """Links the corner's header and netlist where the decks look for them, and ngspice's settings."""
    folder.mkdir(parents=True, exist_ok=True)
    # files of an earlier run in the same folder must never stand in for this one's
    for pattern in ["model_tran.txt", "model_loop_*.txt", "model_front_*.txt", "model_ofdm.txt",
                    "model_ofdm_source.inc", "model_pulses.inc", "model_params.json", "model_*.log"]:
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


def write_ofdm_source(folder, length=OFDM_LENGTH_S, lead_in=OFDM_LEAD_S):
    """Lead-in and segment as an inline PWL in an include, since ngspice refuses PWL files.

    The PWL is a function of a behavioural source rather than a PWL source, because a PWL
    source puts a breakpoint at each of its 4000 points and the run then takes three times longer.
    """
    _, rate, _, _, source = zander_model.ofdm_segment(length=length, lead_in=lead_in)
    lines = [f"+ {index / rate:.6e}, {value:.6f}," for index, value in enumerate(source)]
    lines[-1] = lines[-1][:-1] + ")"
    text = "\n".join(["BIN VINS 0 V = pwl(time,"] + lines + [f".param t_ofdm={(len(source) - 1) / rate:.6e}", ""])
    (folder / "model_ofdm_source.inc").write_text(text)


def transistor_segment(path, length=OFDM_LENGTH_S, lead_in=OFDM_LEAD_S):
    """Tracking error of the transistors' VOUT on the segment, read at the envelope's samples."""
    envelope, rate, start, lead, source = zander_model.ofdm_segment(length=length, lead_in=lead_in)
    data = read_columns(path, 2)
    times = lead + np.arange(len(source) - lead)
    sample_times = times / rate
    if data[0, 0] > 0 or data[-1, 0] < sample_times[-1] * (1 - 1e-9):
        raise BenchError(f"{path} does not cover the segment")
    measured = np.interp(sample_times, data[:, 0], data[:, 1])
    return zander_model.segment_error_db(envelope, measured, rate, start)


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
    write_pulses(folder)
    write_ofdm_source(folder)

    # two ngspice runs at a time at most: the sine of tt waits for the blocks
    running = {"model_blocks": start(folder, "model_blocks"), "model_ofdm": start(folder, "model_ofdm")}
    try:
        return model_figures(folder, corner, running)
    finally:
        for process in running.values():
            if process.poll() is None:
                process.kill()
                process.wait()


def model_figures(folder, corner, running):
    finish(folder, "model_blocks", running["model_blocks"], "model_blocks_done")
    if corner["name"] == "tt":
        running["model_track"] = start(folder, "model_track")
    params = extract(folder, corner)
    with open(folder / "model_params.json", "w") as handle:
        json.dump(params, handle, indent=1)
        handle.write("\n")

    follower = zander_model.Follower(zander_model.load_parameters(folder / "model_params.json"))
    thd = zander_model.sine_thd_dbc(follower)
    ofdm, delay = zander_model.ofdm_error_db(follower)
    segment_model, segment_model_delay = zander_model.ofdm_segment_error_db(
        follower, length=OFDM_LENGTH_S, lead_in=OFDM_LEAD_S)
    print(f"thd_dbc = {thd:.4f}")
    print(f"ofdm_err_db = {ofdm:.4f}")
    print(f"ofdm_delay_ns = {delay * 1e9:.4f}")
    print(f"slew_rise_v_us = {sustained_rate(params['slew']['rise_v_per_us']):.4f}")
    print(f"slew_fall_v_us = {sustained_rate(params['slew']['fall_v_per_us']):.4f}")
    for level, effective in zip(params["front_end"]["vout_v"], params["front_end"]["effective_v"]):
        print(f"range_rise_{round(level * 100):03d}_mv = {effective[-1] * 1e3:.3f}")
        print(f"range_fall_{round(level * 100):03d}_mv = {-effective[0] * 1e3:.3f}")

    finish(folder, "model_ofdm", running["model_ofdm"], "model_ofdm_done")
    segment, segment_delay = transistor_segment(folder / "model_ofdm.txt")
    print(f"ofdm_transistor_db = {segment:.4f}")
    print(f"ofdm_transistor_delay_ns = {segment_delay * 1e9:.4f}")
    print(f"ofdm_segment_model_db = {segment_model:.4f}")
    print(f"ofdm_segment_model_delay_ns = {segment_model_delay * 1e9:.4f}")
    print(f"ofdm_agreement_db = {abs(segment_model - segment):.4f}")

    if "model_track" in running:
        log = finish(folder, "model_track", running["model_track"], "thd_dbc")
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
