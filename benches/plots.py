#!/usr/bin/env python3
"""Draws the datasheet's curves in doc/plots from signoff sim runs of the sign-off benches."""

import argparse
import concurrent.futures
import glob
import math
import os
import re
import shlex
import subprocess
import sys

import numpy

import sweeps

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import zander_model  # noqa: E402
import model as model_bench  # noqa: E402

CONFIG = "signoff/zander.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
TEMPERATURES = [-20, 0, 27, 45, 65, 85]
LEVELS = {"035": "0.35 V", "090": "0.9 V", "130": "1.3 V"}
OUT = os.path.join("doc", "plots")
RUNS = os.path.join("build", "signoff", "plots")
PARALLEL = 3


class PlotError(Exception):
    pass


# data files and logs

def read_table(path, columns):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by header name."""
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise PlotError(f"{path} is empty")
    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise PlotError(f"{path} has no column {', '.join(missing)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise PlotError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise PlotError(f"{path} line {number} is not numbers: {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in row):
            raise PlotError(f"{path} line {number} holds a value that is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise PlotError(f"{path} holds fewer than two points")
    data = numpy.array(rows)
    return {name: data[:, header.index(name)] for name in columns}


def read_log(path, names):
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing")
    with open(path) as handle:
        try:
            figures = sweeps.read_figures(handle.read())
        except sweeps.SweepError as error:
            raise PlotError(f"{path}: {error}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise PlotError(f"{path} prints no {', '.join(missing)}")
    return figures


# spectrum

def harmonics(time, signal, fundamental_hz, count):
    """Amplitudes of harmonics 1 to count, from Fourier sums over whole periods of uniform samples."""
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1 or len(time) < 4 * count:
        raise PlotError("the spectrum needs equal, one-dimensional time and signal with enough points")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(signal))):
        raise PlotError("the spectrum's input holds a value that is not finite")
    step = numpy.diff(time)
    if step.min() <= 0 or step.max() - step.min() > 1e-6 * step.mean():
        raise PlotError("the spectrum needs uniform samples")
    periods = len(time) * step.mean() * fundamental_hz
    if periods < 1 or abs(periods - round(periods)) > 1e-6:
        raise PlotError(f"the window holds {periods:.4f} periods, not a whole number")
    return zander_model.harmonic_amplitudes(time, signal, fundamental_hz, count)


def harmonics_dbc(amplitudes):
    """Harmonics 2 and up in dB against the fundamental, and their total."""
    if amplitudes[0] <= 0:
        raise PlotError("the fundamental is zero")
    relative = numpy.asarray(amplitudes[1:]) / amplitudes[0]
    with numpy.errstate(divide="ignore"):
        levels = 20 * numpy.log10(relative)
    total = 10 * math.log10(numpy.sum(relative ** 2))
    return levels, total


# runs

def only_measured_misses(output, unmeasured=()):
    """True when signoff printed its rows and judged every one, met or missed. Rows named in
    unmeasured may also go unmeasured, as a row of one corner does in a run at another."""
    verdicts = re.findall(r"(?m)^row (\S+), ([^:]+):", output)
    return bool(verdicts) and all(verdict.split()[0] in ("met", "missed")
                                  or (name in unmeasured and verdict.startswith("not measured"))
                                  for name, verdict in verdicts)


def revision():
    described = subprocess.run(["git", "describe", "--always", "--dirty"],
                               capture_output=True, text=True)
    return described.stdout.strip() or "unknown"


class Run:
    """One signoff sim of one bench at one corner, in its own folder."""

    def __init__(self, bench, corner, at=None, misses=False, unmeasured=()):
        self.bench = bench
        self.corner = corner
        self.at = at or {}
        self.misses = misses
        self.unmeasured = unmeasured
        suffix = "_".join(f"{name}{value}" for name, value in self.at.items())
        self.out = os.path.join(RUNS, "_".join(filter(None, [bench, corner, suffix])))
        self.folder = None

    def command(self):
        command = ["signoff", "sim", CONFIG, self.bench, "--corner", self.corner,
                   "--samples", "0", "-j", "1"]
        for name, value in self.at.items():
            command += ["--at", f"{name}={value}"]
        return command + ["--out", self.out]

    def shown(self):
        words = [word for word in self.command() if not word.startswith(RUNS)]
        return " ".join(shlex.quote(word) for word in words[:words.index("--out")])

    def start(self):
        done = subprocess.run(self.command(), capture_output=True, text=True)
        folders = glob.glob(os.path.join(self.out, "spec", self.bench, "*"))
        folders = [folder for folder in folders if os.path.isdir(folder)]
        output = done.stdout + done.stderr
        judged = done.returncode == 0 or (self.misses and done.returncode == 1
                                          and only_measured_misses(output, self.unmeasured))
        if not judged or len(folders) != 1:
            tail = output[-600:]
            raise PlotError(f"{self.shown()} failed or left {len(folders)} runs: {tail}")
        self.folder = folders[0]
        print(f"done: {self.shown()}", flush=True)
        return self

    def path(self, name):
        return os.path.join(self.folder, name)

    def netlist(self):
        """What the run simulated, from the cells that signoff gave it."""
        with open(self.path("cells.spice")) as handle:
            text = handle.read()
        extracted = sorted(re.findall(r"(?m)^\* (zander\w*), extracted", text))
        if extracted == ["zander"]:
            return "zander extracted (C only)"
        if extracted == ["zander_bias", "zander_comp", "zander_core", "zander_idac"]:
            return "every block extracted (C only), top-level wiring schematic"
        if extracted:
            return f"{', '.join(extracted)} extracted (C only), the rest schematic"
        if re.search(r"(?m)^\.subckt zander_", text):
            return "schematic"
        raise PlotError(f"{self.path('cells.spice')} holds no zander cell")


def simulate(runs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = [pool.submit(run.start) for run in runs]
        failures = []
        for future in futures:
            try:
                future.result()
            except PlotError as error:
                failures.append(str(error))
    if failures:
        raise PlotError("\n".join(failures))


# figures

def caption(figure, runs, rev):
    corners = list(dict.fromkeys(run.corner for run in runs))
    temperatures = list(dict.fromkeys(run.at["temp"] for run in runs if "temp" in run.at))
    commands = set()
    for run in runs:
        command = run.shown()
        if len(corners) > 1:
            command = command.replace(f"--corner {run.corner}", "--corner C")
        if len(temperatures) > 1:
            command = command.replace(f"temp={run.at['temp']}", "temp=T")
        commands.add(command)
    if len(commands) != 1:
        raise PlotError(f"runs of one figure differ: {sorted(commands)}")
    netlists = {run.netlist() for run in runs}
    if len(netlists) != 1:
        raise PlotError(f"runs of one figure simulated different netlists: {sorted(netlists)}")
    sweep = ""
    if len(corners) > 1:
        sweep += f", C in {', '.join(corners)}"
    if len(temperatures) > 1:
        sweep += f", T in {', '.join(str(value) for value in temperatures)} C"
    lines = [commands.pop() + sweep, f"revision {rev}; {netlists.pop()}"]
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6, va="bottom", ha="left", color="0.3")


def new_figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    figure, axes = pyplot.subplots(rows, 1, figsize=(6, 4), dpi=100, sharex=True, squeeze=False)
    return figure, [row[0] for row in axes]


def save(figure, name):
    import matplotlib.pyplot as pyplot
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    path = os.path.join(OUT, name)
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    size = os.path.getsize(path)
    if size > 80_000:
        raise PlotError(f"{path} is {size} bytes, over 80 kB")
    print(f"wrote {path} ({size // 1024} kB)", flush=True)


def closed_loop(runs, rev):
    figure, (magnitude, phase) = new_figure(2)
    for run in runs:
        data = read_table(run.path("ac_response.dat"), ["frequency", "gain_db", "phase_deg"])
        bandwidth = read_log(run.path("run.log"), ["bw_mhz"])["bw_mhz"]
        label = f"{run.corner}: {bandwidth:.1f} MHz"
        magnitude.semilogx(data["frequency"], data["gain_db"], color=COLOURS[run.corner], label=label)
        phase.semilogx(data["frequency"], data["phase_deg"], color=COLOURS[run.corner])
    magnitude.axhline(-3, color="0.6", linewidth=0.8, linestyle=":")
    magnitude.set_ylim(-30, 6)
    magnitude.set_ylabel("VOUT/VIN (dB)")
    magnitude.set_title("Closed-loop response, follower at 0.9 V, 200 Ohm || 20 pF", fontsize=9)
    magnitude.legend(fontsize=7, title="-3 dB bandwidth", title_fontsize=7)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", linewidth=0.3)
    caption(figure, runs, rev)
    save(figure, "closed_loop.png")


def loop_gain(runs, level, rev):
    figure, (magnitude, phase) = new_figure(2)
    for run in runs:
        data = read_table(run.path(f"loop_gain_{level}.dat"), ["frequency", "tloop_db", "tloop_deg"])
        figures = read_log(run.path("run.log"), [f"pm_{level}_deg", f"fu_{level}_mhz"])
        label = (f"{run.corner}: {figures[f'fu_{level}_mhz']:.1f} MHz, "
                 f"{figures[f'pm_{level}_deg']:.1f} deg")
        magnitude.semilogx(data["frequency"], data["tloop_db"], color=COLOURS[run.corner], label=label)
        phase.semilogx(data["frequency"], data["tloop_deg"], color=COLOURS[run.corner])
    magnitude.axhline(0, color="0.6", linewidth=0.8, linestyle=":")
    phase.axhline(-180, color="0.6", linewidth=0.8, linestyle=":")
    magnitude.set_ylabel("|T| (dB)")
    magnitude.set_title(f"Loop gain (Middlebrook, at VFB), VOUT {LEVELS[level]}", fontsize=9)
    magnitude.legend(fontsize=7, title="crossover, phase margin", title_fontsize=7)
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", linewidth=0.3)
    caption(figure, runs, rev)
    save(figure, f"loop_gain_{level}.png")


def wake(run, rev):
    names = ["time", "v(en)", "v(vins)", "v(vout)", "v(xdut.pre)", "v(xdut.xcore.gp)",
             "v(xdut.xcore.gn)"]
    data = read_table(run.path("wake_transient.dat"), names)
    figures = read_log(run.path("run.log"), ["t_wake_us"])
    time = data["time"] * 1e6
    figure, (upper, lower) = new_figure(2)
    upper.plot(time, data["v(en)"], color="0.5", label="EN")
    upper.plot(time, data["v(xdut.pre)"], color="tab:purple", label="PRE")
    upper.plot(time, data["v(vins)"], color="tab:orange", linestyle="--", label="VIN source")
    upper.plot(time, data["v(vout)"], color="tab:blue", label="VOUT")
    upper.set_ylabel("V")
    upper.set_title(f"Wake at tt, VIN 0.9 V, PA active: {figures['t_wake_us']:.2f} us "
                    "to within 9 mV", fontsize=9)
    upper.legend(fontsize=7, ncol=2, loc="center right")
    lower.plot(time, data["v(xdut.xcore.gp)"], color="tab:red", label="GP (MPO gate)")
    lower.plot(time, data["v(xdut.xcore.gn)"], color="tab:green", label="GN (MNO gate)")
    lower.set_ylabel("V")
    lower.set_xlabel("time (us)")
    lower.legend(fontsize=7, ncol=2, loc="upper right")
    lower.set_xlim(0, 2.1)
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    caption(figure, [run], rev)
    save(figure, "wake.png")


def pa_switch(runs, rev):
    names = ["time", "v(vins)", "v(vout)", "v(pa)"]
    figure, axes = new_figure(2)
    for axis, level in zip(axes, ("090", "130")):
        droop, rise = f"pa_on_droop_{level}_mv", f"pa_off_rise_{level}_mv"
        for run in runs:
            data = read_table(run.path(f"pa_switch_{level}.dat"), names)
            figures = read_log(run.path("run.log"), [droop, rise])
            label = f"{run.corner}: {figures[droop]:.1f}, {figures[rise]:.1f} mV"
            axis.plot(data["time"] * 1e6, (data["v(vout)"] - data["v(vins)"]) * 1e3,
                      color=COLOURS[run.corner], label=label)
        load = axis.twinx()
        load.plot(data["time"] * 1e6, data["v(pa)"] * 5, color="0.6", linewidth=0.8, linestyle=":")
        load.set_ylabel("PA load (mS)", fontsize=7)
        load.set_ylim(-0.5, 5.5)
        axis.set_ylabel("VOUT - VIN (mV)")
        axis.set_title(f"PA switched on and off over 200 ns, VOUT {LEVELS[level]}, 20 pF", fontsize=9)
        axis.legend(fontsize=7, title="droop at switch-on, rise at switch-off", title_fontsize=7,
                    loc="lower center")
        axis.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("time (us)")
    caption(figure, runs, rev)
    save(figure, "pa_switch.png")


def source_at(points, times):
    """VIN of a PWL schedule at the given times."""
    return numpy.interp(times, [time for time, _ in points], [value for _, value in points])


def model_steps(params_path, points, start, stop):
    """The model's VOUT over a window of the schedule, from its DC state at the window's start."""
    follower = zander_model.Follower(zander_model.load_parameters(params_path))
    times = numpy.arange(start, stop, follower.step)
    return times, numpy.asarray(follower.run(source_at(points, times)))


def step_response(runs, rev):
    schedule = model_bench.source_schedule()
    start, stop = schedule["fall"][0] - 0.1e-6, schedule["rise"][1]
    figure, axes = new_figure(2)
    for run in runs:
        data = model_bench.read_columns(run.path("model_tran.txt"), 6)
        figures = read_log(run.path("command.log"), ["slew_rise_v_us", "slew_fall_v_us"])
        model_times, model_vout = model_steps(run.path("model_params.json"), schedule["points"], start, stop)
        for axis, (edge_start, edge_stop), name in zip(axes, (schedule["fall"], schedule["rise"]),
                                                        ("slew_fall_v_us", "slew_rise_v_us")):
            kept = (data[:, 0] >= edge_start - 20e-9) & (data[:, 0] <= edge_start + 0.2e-6)
            axis.plot((data[kept, 0] - edge_start) * 1e9, data[kept, 3], color=COLOURS[run.corner],
                      label=f"{run.corner}: {figures[name]:.1f} V/us")
            shown = (model_times >= edge_start - 20e-9) & (model_times <= edge_start + 0.2e-6)
            axis.plot((model_times[shown] - edge_start) * 1e9, model_vout[shown], color=COLOURS[run.corner],
                      linestyle="--", linewidth=0.9)
    for axis, title in zip(axes, ("from 1.40 to 0.25", "from 0.25 to 1.40")):
        axis.set_ylabel("VOUT (V)")
        axis.set_title(f"VIN {title} V, PA load; transistors solid, model dashed (to 1.35 V)", fontsize=8)
        axis.legend(fontsize=7, title="least band rate", title_fontsize=7, loc="center right")
        axis.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("time from the step (ns)")
    caption(figure, runs, rev)
    save(figure, "step_response.png")


def sine(run, rev):
    data = read_table(run.path("sine_wave.dat"), ["time", "v(vins)", "v(vout)"])
    figures = read_log(run.path("run.log"), ["thd_dbc"])
    time = data["time"] * 1e6
    figure, (axis,) = new_figure(1)
    axis.plot(time, data["v(vins)"], color="tab:orange", linestyle="--", label="VIN source")
    axis.plot(time, data["v(vout)"], color="tab:blue", label="VOUT")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title("1 MHz sine, 0.35 to 1.3 V, into 200 Ohm || 20 pF at tt, "
                   f"THD {figures['thd_dbc']:.1f} dBc", fontsize=9)
    axis.legend(fontsize=7, loc="upper right")
    axis.grid(True, linewidth=0.3)
    caption(figure, [run], rev)
    save(figure, "sine.png")

    # the deck's THD covers the first 2000 points of the window, the same as here
    points = 2000
    amplitudes = harmonics(data["time"][:points], data["v(vout)"][:points], 1e6, 9)
    levels, total = harmonics_dbc(amplitudes)
    if abs(total - figures["thd_dbc"]) > 0.1:
        raise PlotError(f"THD from {run.path('sine_wave.dat')} is {total:.2f} dBc, "
                        f"the deck printed {figures['thd_dbc']:.2f}")
    figure, (axis,) = new_figure(1)
    orders = numpy.arange(2, 10)
    floor = min(-120, math.floor(levels.min() / 10) * 10)
    axis.bar(orders, levels - floor, bottom=floor, color="tab:blue", width=0.6)
    for order, level in zip(orders, levels):
        axis.text(order, level + 1.5, f"{level:.1f}", ha="center", fontsize=7)
    axis.axhline(-40, color="tab:red", linewidth=0.8, linestyle=":")
    axis.set_xticks(orders)
    axis.set_ylim(floor, 0)
    axis.set_xlabel("harmonic of 1 MHz")
    axis.set_ylabel("dBc")
    axis.set_title(f"Harmonics of VOUT at tt, THD {total:.1f} dBc (harmonics 2 to 9)", fontsize=9)
    axis.grid(True, axis="y", linewidth=0.3)
    caption(figure, [run], rev)
    save(figure, "spectrum.png")


def iq_code(runs, rev):
    figure, (axis,) = new_figure(1)
    codes = list(range(32))
    for run in runs:
        figures = read_log(run.path("run.log"), [f"iq_{code}_ua" for code in codes])
        axis.plot(codes, [figures[f"iq_{code}_ua"] for code in codes], marker=".",
                  color=COLOURS[run.corner], label=run.corner)
    for limit in (270, 330):
        axis.axhline(limit, color="0.6", linewidth=0.8, linestyle=":")
    axis.set_xlabel("trim code (TRIM4..TRIM0)")
    axis.set_ylabel("Iq (uA)")
    axis.set_title("Output-stage quiescent current against trim code, PA idle, CAL low",
                   fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(True, linewidth=0.3)
    caption(figure, runs, rev)
    save(figure, "iq_code.png")


def iq_temperature(runs, rev):
    temperatures, currents, codes = [], [], set()
    for run in runs:
        figures = read_log(run.path("run.log"), ["iq_ua", "trim_code"])
        temperatures.append(run.at["temp"])
        currents.append(figures["iq_ua"])
        codes.add(figures["trim_code"])
    if len(codes) != 1:
        raise PlotError(f"the trim at 27 C found different codes: {sorted(codes)}")
    code = int(codes.pop())
    figure, (axis,) = new_figure(1)
    axis.plot(temperatures, currents, marker="o", color=COLOURS["tt"])
    for limit in (270, 330):
        axis.axhline(limit, color="0.6", linewidth=0.8, linestyle=":")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("Iq (uA)")
    axis.set_title(f"Iq at the code found at 27 C and 1.8 V ({code}), tt, 1.8 V", fontsize=9)
    axis.grid(True, linewidth=0.3)
    caption(figure, runs, rev)
    save(figure, "iq_temperature.png")


def main():
    parser = argparse.ArgumentParser()
    parser.parse_args()
    rev = revision()
    os.makedirs(OUT, exist_ok=True)

    # code 16 folds the rows held at the trimmed codes into one run a corner
    ac = [Run("ac", corner, {"code": 16}) for corner in CORNERS]
    stb = [Run("stb", corner, {"code": 16}) for corner in CORNERS]
    wake_run = Run("wake", "tt", {"code": 16})
    track = Run("track", "tt", {"code": 16})
    iqcode = [Run("iqcode", corner) for corner in CORNERS]
    hold = [Run("hold", "tt", {"temp": temperature}) for temperature in TEMPERATURES]
    # rows of the PA switching bench are missed today, and its curves show by how much
    pa = [Run("pa_switch", corner, misses=True) for corner in CORNERS]
    # row model_agreement belongs to tt, so the model bench at the other corners leaves it unmeasured
    steps = [Run("model", corner, misses=True, unmeasured=("model_agreement",)) for corner in CORNERS]

    try:
        simulate(stb + [wake_run, track] + ac + iqcode + hold + pa + steps)
        closed_loop(ac, rev)
        for level in LEVELS:
            loop_gain(stb, level, rev)
        wake(wake_run, rev)
        pa_switch(pa, rev)
        step_response(steps, rev)
        sine(track, rev)
        iq_code(iqcode, rev)
        iq_temperature(hold, rev)
    except PlotError as error:
        print(f"plots failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
