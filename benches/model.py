#!/usr/bin/env python3
"""Model bench: extracts the follower's parameters at the corner, runs the model on them, runs the
transistors on a fixed segment of the model's OFDM envelope, and at tt compares the model's THD
with the transistors' on the same sine."""

import copy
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
CURVE_STEP_V = 0.01
BAND_LOW_V = 0.35
BAND_HIGH_V = 1.30
BANDS = 10
# bands of VOUT that overlap this span count as the pairs' handover
HANDOVER_V = (0.8, 1.0)
RAMP_RATES_V_US = [1.5, 3, 6, 9]
RAMP_LOW_V = 0.15
RAMP_HIGH_V = 1.35
RAMP_HOLD_S = 0.12e-6
RAMP_SETTLE_S = 30e-9
KEPT_UP = 0.1
FRONT_LEVELS_V = [0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2]
FRONT_HALF_WIDTH_V = 0.05
ERROR_GRID_V = [round(0.005 * step, 4) for step in range(-100, 101)]
LAG_GRID_S = [step * 2e-9 for step in range(13)]
LAG_HOLD_S = 0.1e-6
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


def least_rate_across(centres, rates, span=HANDOVER_V, width=(BAND_HIGH_V - BAND_LOW_V) / BANDS):
    """The least rate of the bands of the given width that overlap a span of VOUT."""
    centres = np.asarray(centres, dtype=float)
    rates = np.asarray(rates, dtype=float)
    if len(centres) != len(rates) or not np.all(np.isfinite(rates)):
        raise BenchError("band centres and rates do not pair up")
    overlapping = (centres + width / 2 > span[0]) & (centres - width / 2 < span[1])
    if not overlapping.any():
        raise BenchError(f"no band overlaps {span[0]:.3g} to {span[1]:.3g} V")
    return float(rates[overlapping].min())


def source_schedule(rates=RAMP_RATES_V_US, low=RAMP_LOW_V, high=RAMP_HIGH_V, hold=RAMP_HOLD_S):
    """VIN of the transient as PWL points, with the windows that the bench reads.

    A slow ramp over 0.30 to 1.35 V gives the output stage's static transfer, steps from 1.40 to
    0.25 V and back give the band rates, and then VIN ramps from high to low and back at each
    rate in turn, each ramp followed by a hold.
    """
    points = [(0.0, 0.30), (0.2e-6, 0.30), (2.2e-6, 1.35), (2.25e-6, 1.40), (2.4e-6, 1.40),
              (2.401e-6, 0.25), (2.8e-6, 0.25), (2.801e-6, 1.40), (3.2e-6, 1.40), (3.25e-6, high)]
    time = 3.2e-6 + hold
    points.append((time, high))
    ramps = []
    for rate in rates:
        for start_v, stop_v in [(high, low), (low, high)]:
            stop = time + abs(stop_v - start_v) / (rate * 1e6)
            ramps.append((math.copysign(rate, stop_v - start_v), time, stop))
            time = stop + hold
            points.extend([(stop, stop_v), (time, stop_v)])
    return {"points": points, "slow": (0.2e-6, 2.2e-6), "fall": (2.4e-6, 2.8e-6),
            "rise": (2.8e-6, 3.2e-6), "ramps": ramps, "stop": time}


def write_source(folder, schedule=None):
    """VIN for the transient, which holds the level vin for the loop-gain analyses."""
    schedule = schedule or source_schedule()
    pwl = " ".join(f"{time:.6e} {value:.4f}" for time, value in schedule["points"])
    text = f"VIN VINS 0 DC {{vin}} PWL({pwl})\n.csparam t_source={schedule['stop']:.6e}\n"
    (folder / "model_source.inc").write_text(text)


def ramp_points(times, pin, vout, ramps, levels=FRONT_LEVELS_V, half_width=FRONT_HALF_WIDTH_V,
                settle=RAMP_SETTLE_S):
    """Error at the pin and rate of VOUT as VOUT crosses a band about each level on each ramp.

    The rate is the band's width over the time VOUT takes to cross it, and the error is its mean
    over that time. A crossing counts only if it begins after the ramp has run for the settling
    time and ends before the ramp does. Returns the triples (error in V, rate of VOUT and rate of
    the ramp, both in V/s) of each level.
    """
    found = {level: [] for level in levels}
    for rate, start, stop in ramps:
        if times[0] > start + settle or times[-1] < stop:
            raise BenchError("a ramp lies outside the record")
        falling = rate < 0
        window = (times >= start + settle) & (times <= stop)
        ramp_times, ramp_vout, ramp_error = times[window], vout[window], (pin - vout)[window]
        for level in levels:
            enter, leave = (level + half_width, level - half_width) if falling else \
                (level - half_width, level + half_width)
            started = ramp_vout[0] <= enter if falling else ramp_vout[0] >= enter
            if started or not (ramp_vout <= leave if falling else ramp_vout >= leave).any():
                continue
            entered = first_crossing(ramp_times, ramp_vout, enter, falling)
            left = first_crossing(ramp_times, ramp_vout, leave, falling)
            grid = np.linspace(entered, left, 101)
            error = float(np.mean(np.interp(grid, ramp_times, ramp_error)))
            found[level].append((error, (leave - enter) / (left - entered), rate * 1e6))
    return found


def transfer_points(found, rise_limit, fall_limit, tolerance=KEPT_UP):
    """Error against rate of VOUT at one level, through zero and out to the sustained rates.

    A crossing counts where its ramp is slower than the sustained rate and VOUT kept up with it
    within the tolerance, which leaves out the bursts and stalls of a boost. Beyond the largest
    error that counts, the transfer goes on along its last slope until it reaches the sustained
    rate, and holds there. Rates in V/s, the limits in V/s as positive numbers.
    """
    if any(error * ramp <= 0 or rate * ramp <= 0 for error, rate, ramp in found):
        raise BenchError("a ramp moved VOUT against its error")
    points = [(0.0, 0.0)]
    for sign, limit, name in [(1, rise_limit, "rising"), (-1, fall_limit, "falling")]:
        kept = sorted([(error, rate) for error, rate, ramp in found
                       if ramp * sign > 0 and abs(ramp) < limit
                       and abs(rate - ramp) <= tolerance * abs(ramp)], key=lambda pair: abs(pair[0]))
        if not kept:
            raise BenchError(f"no {name} ramp slower than {limit / 1e6:.3g} V/us kept up")
        last_error, last_rate = kept[-1]
        before_error, before_rate = kept[-2] if len(kept) > 1 else (0.0, 0.0)
        slope = (last_rate - before_rate) / (last_error - before_error)
        if slope <= 0:
            slope = last_rate / last_error
        if limit > abs(last_rate):
            kept.append((last_error + (sign * limit - last_rate) / slope, sign * limit))
        points.extend(kept)
    return sorted(points)


def front_end_from_ramps(found, loop, stage, slew, grid=ERROR_GRID_V):
    """The front end's transfer at each level, sampled at the errors of the grid.

    Each rate of VOUT becomes the effective error that holds the model's own VOUT at that rate,
    so that on a steady ramp the model needs the transistors' error. Beyond the ends of the grid
    the model holds the end values.
    """
    front = {"vout_v": [], "error_v": list(grid), "effective_v": []}
    for level in sorted(found):
        rise_limit, fall_limit = (1e6 * float(np.interp(level, slew["vout_v"], slew[key]))
                                  for key in ["rise_v_per_us", "fall_v_per_us"])
        points = transfer_points(found[level], rise_limit, fall_limit)
        pairs = [(error, zander_model.ramp_effective_error(loop, stage, level, rate) if error else 0.0)
                 for error, rate in points]
        if any(error * effective <= 0 for error, effective in pairs if error):
            raise BenchError(f"the transfer at {level:.3g} V does not take the sign of its error")
        errors, effective = zip(*pairs)
        if np.any(np.diff(errors) <= 0):
            raise BenchError(f"two ramps at {level:.3g} V gave the same error")
        front["vout_v"].append(level)
        front["effective_v"].append([round(float(value), 6) for value in np.interp(grid, errors, effective)])
    return front


def dead_band(found):
    """The least error of the slowest rising ramp over the levels, where the slew paths barely open."""
    rising = [ramp for triples in found.values() for _, _, ramp in triples if ramp > 0]
    if not rising:
        raise BenchError("no rising ramp crossed a level")
    slowest = min(rising)
    return min(error for triples in found.values() for error, _, ramp in triples if ramp == slowest)


def rising_ramp_error(params, times, vout, schedule, lag, hold=LAG_HOLD_S,
                      low=zander_model.ENVELOPE_LOW_V, high=zander_model.ENVELOPE_HIGH_V):
    """rms difference in V between the model's VOUT and the transistors' on the rising ramps.

    The model starts from its DC state in the hold before each ramp and runs to a hold after it,
    and only samples where the transistors' VOUT lies in the envelope's range count.
    """
    trial = copy.deepcopy(params)
    trial["front_end"]["rise_lag_s"] = lag
    follower = zander_model.Follower(trial)
    points = np.array(schedule["points"])
    squares = []
    for rate, start, stop in schedule["ramps"]:
        if rate < 0:
            continue
        grid = start - hold + follower.step * np.arange(int(round((stop - start + 2 * hold) / follower.step)))
        if grid[0] < times[0] or grid[-1] > times[-1]:
            raise BenchError("a rising ramp lies outside the record")
        measured = np.interp(grid, times, vout)
        model = follower.run(np.interp(grid, points[:, 0], points[:, 1]))
        counted = (grid >= start) & (measured >= low) & (measured <= high)
        squares.extend((model[counted] - measured[counted]) ** 2)
    if not squares:
        raise BenchError("no rising ramp reached the envelope's range")
    return math.sqrt(np.mean(squares))


def fit_rise_lag(params, times, vout, schedule, grid=LAG_GRID_S):
    """The lag of the rising slew paths' share that best fits the transistors' rising ramps.

    The grid's best point is refined by a parabola through it and its neighbours. Returns the lag
    in s and the rms difference in V at each point of the grid.
    """
    errors = [rising_ramp_error(params, times, vout, schedule, lag) for lag in grid]
    best = int(np.argmin(errors))
    if best in (0, len(grid) - 1):
        return grid[best], errors
    left, middle, right = errors[best - 1:best + 2]
    curvature = left - 2 * middle + right
    if curvature <= 0:
        return grid[best], errors
    spacing = grid[best + 1] - grid[best]
    return grid[best] + spacing * (left - right) / (2 * curvature), errors


def deck_levels(deck=DECK):
    """The levels of the loop-gain analyses, as the deck's foreach line lists them (VIN in cV)."""
    found = re.findall(r"^\s*foreach level ((?:\s*\d{3})+)\s*$", Path(deck).read_text(), flags=re.M)
    if len(found) != 1:
        raise BenchError(f"{deck} lists no levels for the loop gain")
    return found[0].split()


def rounded(value):
    return round(value, 6 - int(math.floor(math.log10(abs(value)))))


def extract(folder, corner, schedule=None):
    schedule = schedule or source_schedule()
    tran = read_columns(folder / "model_tran.txt", 6)
    times, pin, vout, control = tran[:, 0], tran[:, 1], tran[:, 3], tran[:, 5]
    centres, rise = band_rates(times, vout, *schedule["rise"], falling=False)
    _, fall = band_rates(times, vout, *schedule["fall"], falling=True)

    loop = {key: [] for key in ["vout_v", "a0", "pole1_hz", "pole2_hz", "fu_hz", "pm_deg", "a2"]}
    for level in deck_levels():
        data = read_columns(folder / f"model_loop_{level}.txt", 6)
        fitted = loop_parameters(data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5])
        loop["vout_v"].append(int(level) / 100)
        for key, value in fitted.items():
            loop[key].append(rounded(value))

    stage = output_stage_curve(times, vout, control, *schedule["slow"])
    slew = {"vout_v": [round(value, 4) for value in centres],
            "rise_v_per_us": [round(value, 4) for value in rise],
            "fall_v_per_us": [round(value, 4) for value in fall]}
    found = ramp_points(times, pin, vout, schedule["ramps"])
    front = front_end_from_ramps(found, loop, stage, slew)
    front["dead_band_v"] = round(dead_band(found), 6)
    front["ramps"] = {f"{level:.2f}": [[round(error, 6), round(rate / 1e6, 4), round(ramp / 1e6, 4)]
                                       for error, rate, ramp in triples] for level, triples in found.items()}

    params = {
        "generated_by": "benches/model.py, the model bench of signoff/zander.toml",
        "netlist": "every block extracted from its drawn layout (capacitance only), top-level wiring schematic",
        "corner": corner,
        "source": {"resistance_ohm": 1000.0, "capacitance_f": 0.5e-12},
        "load": {"resistance_ohm": 200.0, "capacitance_f": 20e-12},
        "loop": loop,
        "output_stage": stage,
        "front_end": front,
        "slew": slew,
    }
    lag, errors = fit_rise_lag(params, times, vout, schedule)
    front["rise_lag_s"] = rounded(lag) if lag else 0.0
    front["rise_lag_fit_ns_mv"] = [[round(value * 1e9, 3), round(error * 1e3, 4)] for value, error in zip(LAG_GRID_S, errors)]
    return params


def prepare(folder):
    """Links the corner's header and netlist where the decks look for them, and ngspice's settings."""
    folder.mkdir(parents=True, exist_ok=True)
    # files of an earlier run in the same folder must never stand in for this one's
    for pattern in ["model_tran.txt", "model_loop_*.txt", "model_ofdm.txt", "model_ofdm_source.inc",
                    "model_source.inc", "model_params.json", "model_*.log"]:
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
    write_source(folder)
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
    print(f"dead_band_mv = {params['front_end']['dead_band_v'] * 1e3:.4f}")
    print(f"rise_lag_ns = {params['front_end']['rise_lag_s'] * 1e9:.4f}")
    slew = params["slew"]
    for direction in ["rise", "fall"]:
        rates = slew[f"{direction}_v_per_us"]
        print(f"slew_{direction}_v_us = {sustained_rate(rates):.4f}")
        print(f"slew_{direction}_handover_v_us = {least_rate_across(slew['vout_v'], rates):.4f}")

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
