#!/usr/bin/env python3
"""Behavioural model of the ZANDER follower.

The follower is solved in time with a fixed step, each stage explicit:

    source      Cs dvp/dt = (vs - vp) / Rs
    front end   e = G(vp - vout; vout)            measured large-signal transfer
                z = A1(vout) e / (1 + s/w1(vout)),   A1 = A0 / A2
                x = x0 - z                      control node (GP), held within the curve's range
    output      vout_static = F(x)              static transfer into 200 Ohm || 20 pF
    slew, load  dvout/dt = w2(vout) (F(x) - vout), held within -SRfall(vout) and +SRrise(vout)

so that the small-signal loop gain at each level is A0 / ((1 + s/w1)(1 + s/w2)). G is the front
end's output current over gm1, in volts of input error. It has about unit slope at zero,
compresses as the error grows and levels off where VOUT reaches its sustained rate. It is taken
from closed-loop ramps of VIN, in which the input pair's tails and common-mode node move as they
do while the output tracks, and set so that on a steady ramp the model needs the error that the
transistors needed (see ramp_effective_error). A large error moves VOUT at A0 w1 G and no faster.
SRrise and SRfall are the output's sustained rates in bands of VOUT. The second pole sits on the
output node, where the PA load's 20 pF is, and F holds the load's 200 Ohm. Beyond the ends of F the
output holds its end value, which is how a clip shows. x0 is the control level that gives
VOUT = 0.825 V with no error, so the static error at a level is (x0 - F^-1(v)) / A1.

Beyond the dead band of the slew paths (an error of b, rising), the share of G above G(b) is the
rising slew paths' current, which turns on and off through the wiring of their compare nodes. It
follows its static value through a first-order lag of tau_rise:

                s' = (G(e) - G(b) - s) / tau_rise    for e > b,   s' = -s / tau_rise   otherwise
                e_eff = G(min(e, b)) + s              for e > b,   G(e) + s           otherwise

b and tau_rise come from the bench's rising ramps (see fit_rise_lag in the model bench). With
tau_rise at zero the share is static.

A0, the poles, A2, G and the slew rates vary with VOUT and are interpolated linearly between the
extracted levels and held beyond them. G is interpolated linearly between its errors and held beyond
the largest. Each first-order stage is updated by its exact exponential over one step, with
its input taken from the step before.

Figures:

- THD of a sine, from the harmonics 2 to 9 by direct Fourier sums over four periods, the same
  sums as the transistor benches' (2000 points, 1 MHz from 4 us in the specification's case).
- OFDM tracking error, rms(vout - envelope) after the best delay is removed, over the envelope's
  rms about its mean. The mean is taken out of the reference only, which is the stricter of the
  two readings, since the envelope's rms including its mean is about four times larger. It is
  taken over the whole periodic record, and over a fixed segment of it that the transistors run
  too, where the whole record is delayed and then cut so that the delay search sees the samples
  that really precede the segment.
"""

import argparse
import json
from bisect import bisect_right
import math
import sys

import numpy as np

BALANCE_V = 0.825
SINE_OFFSET_V = 0.825
SINE_AMPLITUDE_V = 0.475
ENVELOPE_LOW_V = 0.35
ENVELOPE_HIGH_V = 1.3

REQUIRED = {
    "source": ["resistance_ohm", "capacitance_f"],
    "loop": ["vout_v", "a0", "pole1_hz", "pole2_hz", "a2"],
    "output_stage": ["control_v", "vout_v"],
    "front_end": ["vout_v", "error_v", "effective_v"],
    "slew": ["vout_v", "rise_v_per_us", "fall_v_per_us"],
}


class ParameterError(Exception):
    pass


def load_parameters(path):
    try:
        with open(path) as handle:
            params = json.load(handle)
    except FileNotFoundError:
        raise ParameterError(f"parameter file {path} not found")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"parameter file {path} is not JSON: {error}")
    check_parameters(params, str(path))
    return params


def check_parameters(params, name="parameters"):
    if not isinstance(params, dict):
        raise ParameterError(f"{name}: not a JSON object")
    for group, keys in REQUIRED.items():
        if not isinstance(params.get(group), dict):
            raise ParameterError(f"{name}: group {group} is missing")
        for key in keys:
            if key not in params[group]:
                raise ParameterError(f"{name}: parameter {group}.{key} is missing")
            value = params[group][key]
            values = value if isinstance(value, list) else [value]
            values = [item for row in values for item in (row if isinstance(row, list) else [row])]
            if not values or not all(isinstance(item, (int, float)) and math.isfinite(item)
                                     for item in values):
                raise ParameterError(f"{name}: parameter {group}.{key} is not a finite number or list")

    loop = params["loop"]
    count = len(loop["vout_v"])
    for key in REQUIRED["loop"]:
        if not isinstance(loop[key], list) or len(loop[key]) != count:
            raise ParameterError(f"{name}: loop.{key} must be a list as long as loop.vout_v")
    if count < 2 or np.any(np.diff(loop["vout_v"]) <= 0):
        raise ParameterError(f"{name}: loop.vout_v must rise, with two levels at least")
    for key in ["a0", "pole1_hz", "pole2_hz", "a2"]:
        if min(loop[key]) <= 0:
            raise ParameterError(f"{name}: loop.{key} must be positive")

    stage = params["output_stage"]
    if not isinstance(stage["control_v"], list) or len(stage["control_v"]) != len(stage["vout_v"]):
        raise ParameterError(f"{name}: output_stage.control_v and vout_v must be lists of one length")
    if len(stage["vout_v"]) < 2 or np.any(np.diff(stage["vout_v"]) <= 0) \
            or np.any(np.diff(stage["control_v"]) >= 0):
        raise ParameterError(f"{name}: the output stage's VOUT must rise as its control falls")

    for key in ["resistance_ohm", "capacitance_f"]:
        if params["source"][key] <= 0:
            raise ParameterError(f"{name}: source.{key} must be positive")
    for group, keys in [("front_end", ["effective_v"]), ("slew", ["rise_v_per_us", "fall_v_per_us"])]:
        table = params[group]
        count = len(table["vout_v"]) if isinstance(table["vout_v"], list) else 0
        for key in keys:
            if not isinstance(table[key], list) or len(table[key]) != count:
                raise ParameterError(f"{name}: {group}.{key} must be a list as long as {group}.vout_v")
        if count < 1 or np.any(np.diff(table["vout_v"]) <= 0):
            raise ParameterError(f"{name}: {group}.vout_v must rise")
    for key in ["rise_v_per_us", "fall_v_per_us"]:
        if min(params["slew"][key]) <= 0:
            raise ParameterError(f"{name}: slew.{key} must be positive")

    front = params["front_end"]
    errors = np.array(front["error_v"], dtype=float) if isinstance(front["error_v"], list) else np.array([])
    if len(errors) < 3 or np.any(np.diff(errors) <= 0) or 0 not in errors or errors[0] >= 0:
        raise ParameterError(f"{name}: front_end.error_v must rise through zero, with errors of each sign")
    for key in ["dead_band_v", "rise_lag_s"]:
        if key in front and not (isinstance(front[key], (int, float)) and math.isfinite(front[key])
                                 and front[key] >= 0):
            raise ParameterError(f"{name}: front_end.{key} must be a finite number, zero or more")
    for row in front["effective_v"]:
        if not isinstance(row, list) or len(row) != len(errors):
            raise ParameterError(f"{name}: front_end.effective_v must hold a list as long as error_v a level")
        row = np.array(row, dtype=float)
        if np.any(row[errors < 0] >= 0) or np.any(row[errors > 0] <= 0) or np.any(row[errors == 0] != 0):
            raise ParameterError(f"{name}: front_end.effective_v must take the sign of its error")


class Follower:
    def __init__(self, params, step=50e-12, grid_v=1e-3, control_grid_v=1e-4):
        check_parameters(params)
        self.step = step
        loop = params["loop"]
        stage = params["output_stage"]

        # level tables on a uniform VOUT grid
        levels = np.array(loop["vout_v"], dtype=float)
        self.level_low = levels[0]
        self.level_scale = 1 / grid_v
        grid = np.arange(levels[0], levels[-1] + grid_v / 2, grid_v)

        def at_grid(key):
            return np.interp(grid, levels, np.array(loop[key], dtype=float))

        def table_at_grid(group, key, scale=1.0):
            table = params[group]
            return list(scale * np.interp(grid, table["vout_v"], table[key]))

        self.front_gain = list(at_grid("a0") / at_grid("a2"))
        front = params["front_end"]
        self.front_errors = [float(value) for value in front["error_v"]]
        effective = np.array(front["effective_v"], dtype=float)
        self.front_transfer = [list(row) for row in np.array(
            [np.interp(grid, front["vout_v"], column) for column in effective.T]).T]
        self.rise_limit = table_at_grid("slew", "rise_v_per_us", 1e6 * step)
        self.fall_limit = table_at_grid("slew", "fall_v_per_us", 1e6 * step)
        self.front_factor = list(1 - np.exp(-2 * np.pi * at_grid("pole1_hz") * step))
        self.output_factor = list(1 - np.exp(-2 * np.pi * at_grid("pole2_hz") * step))
        self.level_last = len(grid) - 1

        # output-stage curve on a uniform control grid, control rising
        control = np.array(stage["control_v"], dtype=float)[::-1]
        vout = np.array(stage["vout_v"], dtype=float)[::-1]
        self.control_low = control[0]
        self.control_high = control[-1]
        self.control_scale = 1 / control_grid_v
        control_grid = np.arange(control[0], control[-1] + control_grid_v, control_grid_v)
        control_grid[-1] = min(control_grid[-1], control[-1])
        self.curve = list(np.interp(control_grid, control, vout))
        self.curve_last = len(control_grid) - 1
        self.curve_control = control
        self.curve_vout = vout

        tau = params["source"]["resistance_ohm"] * params["source"]["capacitance_f"]
        self.source_factor = 1 - math.exp(-step / tau)
        self.dead_band = float(front.get("dead_band_v", 0.0))
        lag = float(front.get("rise_lag_s", 0.0))
        self.share_factor = 1 - math.exp(-step / lag) if lag > 0 else 1.0
        self.balance = self.control_of(BALANCE_V)

    def output_of(self, control):
        return float(np.interp(control, self.curve_control, self.curve_vout))

    def control_of(self, vout):
        return float(np.interp(vout, self.curve_vout[::-1], self.curve_control[::-1]))

    def _level(self, vout):
        index = int((vout - self.level_low) * self.level_scale + 0.5)
        return min(max(index, 0), self.level_last)

    def dc_state(self, vin):
        """VOUT and the front end's state that hold still at a constant input."""
        low, high = self.curve_vout[-1], self.curve_vout[0]
        for _ in range(80):
            vout = (low + high) / 2
            if self.output_of(self._dc_control(vin, vout)) > vout:
                low = vout
            else:
                high = vout
        vout = (low + high) / 2
        return vout, self.balance - self._dc_control(vin, vout)

    def transfer(self, error, level):
        """The front end's effective error G at a level index of the VOUT grid."""
        return float(np.interp(error, self.front_errors, self.front_transfer[level]))

    def _dc_control(self, vin, vout):
        level = self._level(vout)
        control = self.balance - self.front_gain[level] * self.transfer(vin - vout, level)
        return min(max(control, self.control_low), self.control_high)

    def run(self, source):
        """VOUT at every step for a source voltage given at every step, from its DC state."""
        source = [float(value) for value in source]
        out = [0.0] * len(source)
        vout, state = self.dc_state(source[0])
        pin = source[0]

        front_gain = self.front_gain
        front_factor = self.front_factor
        output_factor = self.output_factor
        curve = self.curve
        level_low, level_scale, level_last = self.level_low, self.level_scale, self.level_last
        control_low, control_high = self.control_low, self.control_high
        control_scale, curve_last = self.control_scale, self.curve_last
        balance = self.balance
        errors, transfer = self.front_errors, self.front_transfer
        rise_limit, fall_limit = self.rise_limit, self.fall_limit
        source_factor = self.source_factor
        last_error = len(errors) - 1
        dead_band, share_factor = self.dead_band, self.share_factor
        band_edge = [float(np.interp(dead_band, errors, shape)) for shape in transfer]
        share = 0.0

        for n, drive in enumerate(source):
            pin += (drive - pin) * source_factor

            level = int((vout - level_low) * level_scale + 0.5)
            if level < 0:
                level = 0
            elif level > level_last:
                level = level_last

            # front end, read off its measured transfer at this level
            raw = pin - vout
            shape = transfer[level]
            k = bisect_right(errors, raw)
            if k == 0:
                error = shape[0]
            elif k > last_error:
                error = shape[last_error]
            else:
                error = shape[k - 1] + (shape[k] - shape[k - 1]) * (raw - errors[k - 1]) / (errors[k] - errors[k - 1])

            # rising slew paths' share beyond the dead band, lagging its static value
            if share_factor < 1:
                excess = error - band_edge[level] if raw > dead_band else 0.0
                share += (excess - share) * share_factor
                error += share - excess
            state += (front_gain[level] * error - state) * front_factor[level]

            # the control node cannot leave the curve's range, so the front end never winds up
            control = balance - state
            if control < control_low:
                control = control_low
                state = balance - control
            elif control > control_high:
                control = control_high
                state = balance - control

            position = (control - control_low) * control_scale
            index = int(position)
            if index >= curve_last:
                target = curve[curve_last]
            else:
                target = curve[index] + (curve[index + 1] - curve[index]) * (position - index)

            change = (target - vout) * output_factor[level]
            if change > rise_limit[level]:
                change = rise_limit[level]
            elif change < -fall_limit[level]:
                change = -fall_limit[level]
            vout += change
            out[n] = vout
        return np.array(out)


def ramp_effective_error(loop, stage, level, rate):
    """The effective error G that holds the model's VOUT on a steady ramp of rate (V/s) through level.

    On such a ramp VOUT lags its target by rate/w2, so the control sits at x = F^-1(level + rate/w2)
    and moves at rate/F'(x). The front end's state z = x0 - x then needs A1 G = z + (dz/dt)/w1.
    """
    levels = loop["vout_v"]
    a1 = np.interp(level, levels, loop["a0"]) / np.interp(level, levels, loop["a2"])
    w1 = 2 * np.pi * np.interp(level, levels, loop["pole1_hz"])
    w2 = 2 * np.pi * np.interp(level, levels, loop["pole2_hz"])
    vout = np.array(stage["vout_v"], dtype=float)
    control = np.array(stage["control_v"], dtype=float)

    target = level + rate / w2
    span = 0.01
    if not math.isfinite(target) or not vout.min() <= target - span < target + span <= vout.max():
        raise ValueError(f"a ramp of {rate / 1e6:.3g} V/us through {level:.3g} V leaves the output stage's curve")
    slope = 2 * span / float(np.interp(target + span, vout, control) - np.interp(target - span, vout, control))
    state = float(np.interp(BALANCE_V, vout, control) - np.interp(target, vout, control))
    return (state - rate / slope / w1) / a1


def harmonic_amplitudes(times, signal, frequency, count=9):
    """Amplitudes of harmonics 1 to count from direct Fourier sums over the samples given."""
    omega = 2 * np.pi * frequency
    amplitudes = []
    for k in range(1, count + 1):
        inphase = 2 * np.mean(signal * np.cos(k * omega * times))
        quadrature = 2 * np.mean(signal * np.sin(k * omega * times))
        amplitudes.append(math.hypot(inphase, quadrature))
    return np.array(amplitudes)


def fourier_thd_dbc(times, vout, frequency=1e6, start=4e-6, periods=4, points=2000):
    """THD from harmonics 2 to 9 over whole periods, as the transistor benches sum it."""
    times = np.asarray(times, dtype=float)
    vout = np.asarray(vout, dtype=float)
    spacing = periods / frequency / points
    if times[0] > start or times[-1] < start + (points - 1) * spacing:
        raise ValueError("the THD window lies outside the record")
    window_times = start + spacing * np.arange(points)
    window = np.interp(window_times, times, vout)
    amplitudes = harmonic_amplitudes(window_times, window, frequency)
    fundamental = amplitudes[0]
    harmonic_power = float(np.sum(amplitudes[1:] ** 2))
    if fundamental == 0:
        raise ValueError("no fundamental in the THD window")
    if harmonic_power == 0:
        return -math.inf
    return 10 * math.log10(harmonic_power / fundamental ** 2)


def sine_record(follower, frequency=1e6, amplitude=SINE_AMPLITUDE_V, offset=SINE_OFFSET_V,
                start=2e-6, settle=2e-6, periods=4):
    """Source held at the offset, then a sine from start; runs to the end of the THD window."""
    window_start = start + settle
    stop = window_start + periods / frequency
    count = int(round(stop / follower.step)) + 2
    times = follower.step * np.arange(count)
    source = offset + amplitude * np.sin(2 * np.pi * frequency * (times - start)) * (times >= start)
    return times, follower.run(source), window_start


def sine_thd_dbc(follower, frequency=1e6, amplitude=SINE_AMPLITUDE_V, offset=SINE_OFFSET_V,
                 start=2e-6, settle=2e-6):
    times, vout, window_start = sine_record(follower, frequency, amplitude, offset, start, settle)
    return fourier_thd_dbc(times, vout, frequency, window_start)


def ofdm_envelope(symbols=16, seed=1, oversampling=20, sample_rate=20e6, band_hz=5e6,
                  low=ENVELOPE_LOW_V, high=ENVELOPE_HIGH_V):
    """802.11g-style envelope: 52 used subcarriers of 64-QAM, 64-point IFFT, 16-sample prefix.

    The record is periodic. The complex baseband is interpolated by the FFT, its magnitude is
    band-limited to band_hz by the FFT, and the result is mapped linearly onto low..high.
    """
    rng = np.random.default_rng(seed)
    carriers = np.r_[-26:0, 1:27] % 64
    levels = np.arange(-7, 8, 2)
    body = []
    for _ in range(symbols):
        spectrum = np.zeros(64, dtype=complex)
        spectrum[carriers] = rng.choice(levels, 52) + 1j * rng.choice(levels, 52)
        symbol = np.fft.ifft(spectrum)
        body.append(np.r_[symbol[-16:], symbol])
    baseband = np.concatenate(body)

    count = len(baseband)
    wide = np.zeros(count * oversampling, dtype=complex)
    spectrum = np.fft.fft(baseband)
    half = count // 2
    wide[:half] = spectrum[:half]
    wide[-half:] = spectrum[-half:]
    wide[half] = spectrum[half] / 2
    wide[-half] = spectrum[half] / 2
    magnitude = np.abs(np.fft.ifft(wide)) * oversampling

    rate = sample_rate * oversampling
    spectrum = np.fft.rfft(magnitude)
    spectrum[np.fft.rfftfreq(len(magnitude), 1 / rate) > band_hz] = 0
    envelope = np.fft.irfft(spectrum, len(magnitude))
    envelope = low + (envelope - envelope.min()) * (high - low) / (envelope.max() - envelope.min())
    return np.arange(len(envelope)) / rate, envelope


def delayed(signal, rate, delay):
    """A periodic band-limited record delayed by any fraction of a sample."""
    spectrum = np.fft.rfft(signal)
    frequency = np.fft.rfftfreq(len(signal), 1 / rate)
    return np.fft.irfft(spectrum * np.exp(-2j * np.pi * frequency * delay), len(signal))


def best_delay(reference, measured, rate, low=-50e-9, high=150e-9, grid=0.5e-9, start=0):
    """Delay of the reference that gives the least rms difference, by grid and golden section.

    The measured samples may cover only part of the periodic reference, from index start on.
    """
    window = np.arange(start, start + len(measured)) % len(reference)

    def rms_error(delay):
        return math.sqrt(np.mean((measured - delayed(reference, rate, delay)[window]) ** 2))

    candidates = np.arange(low, high + grid / 2, grid)
    errors = [rms_error(delay) for delay in candidates]
    centre = candidates[int(np.argmin(errors))]
    a, b = centre - grid, centre + grid
    ratio = (math.sqrt(5) - 1) / 2
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    fc, fd = rms_error(c), rms_error(d)
    for _ in range(40):
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - ratio * (b - a)
            fc = rms_error(c)
        else:
            a, c, fc = c, d, fd
            d = a + ratio * (b - a)
            fd = rms_error(d)
    delay = (a + b) / 2
    return delay, rms_error(delay)


def tracking_error_db(reference, measured, rate):
    """rms(vout - envelope) after the best delay, over the envelope's rms about its mean, in dB."""
    reference = np.asarray(reference, dtype=float)
    measured = np.asarray(measured, dtype=float)
    delay, error = best_delay(reference, measured, rate)
    return 20 * math.log10(error / np.std(reference)), delay


def segment_error_db(reference, measured, rate, start):
    """Tracking error over a segment of a periodic reference, from index start, in dB.

    The reference is delayed whole and then cut, and the error is taken over the segment's own
    rms about its mean.
    """
    reference = np.asarray(reference, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if not 1 < len(measured) <= len(reference):
        raise ValueError("the segment must hold two samples or more and fit in the record")
    if not np.all(np.isfinite(measured)):
        raise ValueError("the segment holds samples that are not finite")
    window = np.arange(start, start + len(measured)) % len(reference)
    delay, error = best_delay(reference, measured, rate, start=start)
    return 20 * math.log10(error / np.std(reference[window])), delay


def steepest_stretch(envelope, rate, length, grid=0.1e-6):
    """Start index of the stretch of a periodic record whose slope has the largest rms."""
    count = int(round(length * rate))
    slope = np.diff(np.r_[envelope, envelope[:1]]) * rate
    squared = np.r_[slope, slope[:count]] ** 2
    total = np.r_[0, np.cumsum(squared)]
    starts = np.arange(0, len(envelope), max(int(round(grid * rate)), 1))
    return int(starts[np.argmax(total[starts + count] - total[starts])])


def ofdm_segment(symbols=16, seed=1, length=8e-6, lead_in=2e-6):
    """The stretch of the envelope with the steepest slopes, and the lead-in that precedes it.

    Returns the whole record, its sample rate, the segment's start index in it, the number of
    lead-in samples and the source (lead-in, then segment) that the follower is driven with.
    """
    times, envelope = ofdm_envelope(symbols, seed)
    rate = 1 / (times[1] - times[0])
    start = steepest_stretch(envelope, rate, length)
    lead = int(round(lead_in * rate))
    count = int(round(length * rate))
    source = np.take(envelope, np.arange(start - lead, start + count), mode="wrap")
    return envelope, rate, start, lead, source


def ofdm_segment_error_db(follower, symbols=16, seed=1, length=8e-6, lead_in=2e-6):
    """Tracking error of the follower on the fixed segment, driven from its DC state at the
    start of the lead-in, as the transistors are."""
    envelope, rate, start, lead, source = ofdm_segment(symbols, seed, length, lead_in)
    ratio = 1 / rate / follower.step
    if abs(ratio - round(ratio)) > 1e-9:
        raise ValueError("the model's step must divide the envelope's sample spacing")
    ratio = int(round(ratio))
    coarse = np.arange(len(source)) / rate
    fine = np.arange((len(source) - 1) * ratio + 1) * follower.step
    vout = follower.run(np.interp(fine, coarse, source))
    return segment_error_db(envelope, vout[lead * ratio::ratio], rate, start)


def ofdm_error_db(follower, symbols=16, seed=1, lead_in=2e-6):
    """Tracking error of the follower over one period of the envelope, after a lead-in."""
    times, envelope = ofdm_envelope(symbols, seed)
    spacing = times[1] - times[0]
    ratio = spacing / follower.step
    if abs(ratio - round(ratio)) > 1e-9:
        raise ValueError("the model's step must divide the envelope's sample spacing")
    ratio = int(round(ratio))
    lead = int(round(lead_in / spacing))
    extended = np.r_[envelope[-lead:], envelope, envelope[:1]]
    coarse = np.arange(len(extended)) * spacing
    fine = np.arange((len(extended) - 1) * ratio + 1) * follower.step
    vout = follower.run(np.interp(fine, coarse, extended))
    measured = vout[lead * ratio:(lead + len(envelope)) * ratio:ratio]
    return tracking_error_db(envelope, measured, 1 / spacing)


def main(argv=None):
    parser = argparse.ArgumentParser(description="THD and OFDM tracking error of the ZANDER model")
    parser.add_argument("parameters", help="parameter file written by the model bench")
    parser.add_argument("--symbols", type=int, default=16)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        follower = Follower(load_parameters(args.parameters))
    except ParameterError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"thd_dbc = {sine_thd_dbc(follower):.4f}")
    print(f"ofdm_err_db = {ofdm_error_db(follower, args.symbols, args.seed)[0]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
