import importlib.util
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import zander_model as model  # noqa: E402

# the bench script shares its name with the model's folder, so it is loaded from its path
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def parameters(a0=3000.0, pole1=5e3, pole2=60e6, a2=4.0, slew=1e3, linear_range=10.0):
    """One loop at every level and a straight output stage of gain a2 over 0.3 to 1.5 V."""
    levels = [0.3, 0.9, 1.5]
    return {
        "source": {"resistance_ohm": 1000.0, "capacitance_f": 0.5e-12},
        "loop": {"vout_v": levels, "a0": [a0] * 3, "pole1_hz": [pole1] * 3, "pole2_hz": [pole2] * 3,
                 "a2": [a2] * 3},
        "output_stage": straight_stage(a2, 0.3, 1.5),
        "front_end": clipped_front_end(linear_range, linear_range),
        "slew": {"vout_v": [0.9], "rise_v_per_us": [slew], "fall_v_per_us": [slew]},
    }


def clipped_front_end(rise, fall, levels=(0.9,)):
    """A front end of unit gain that clips at +rise and -fall volts of error."""
    errors = [-2 * fall, -fall, 0.0, rise, 2 * rise]
    return {"vout_v": list(levels), "error_v": errors,
            "effective_v": [[-fall, -fall, 0.0, rise, rise] for _ in levels]}


def straight_stage(a2, low, high, points=25):
    vout = np.linspace(low, high, points)
    control = 1.7 - (vout - low) / a2
    return {"control_v": list(control), "vout_v": list(vout)}


def closed_loop(params, frequency):
    s = 2j * np.pi * frequency
    loop = params["loop"]
    gain = loop["a0"][0] / ((1 + s / (2 * np.pi * loop["pole1_hz"][0])) * (1 + s / (2 * np.pi * loop["pole2_hz"][0])))
    source = params["source"]
    return gain / (1 + gain) / (1 + s * source["resistance_ohm"] * source["capacitance_f"])


def fundamental(times, vout, frequency, start, points=2000, periods=4):
    window_times = start + periods / frequency / points * np.arange(points)
    window = np.interp(window_times, times, vout)
    phasor = 2 * np.mean(window * np.exp(-2j * np.pi * frequency * window_times))
    return phasor


# linear loop

def test_linear_loop_has_no_distortion():
    follower = model.Follower(parameters())
    assert model.sine_thd_dbc(follower) < -120


def test_linear_loop_follows_its_closed_loop_response():
    params = parameters(pole2=30e6)
    follower = model.Follower(params)
    times, vout, start = model.sine_record(follower, frequency=3e6)
    measured = fundamental(times, vout, 3e6, start)
    # the source's sine starts at 2 us with zero phase: sin(w (t - 2 us)) = sin(w t) at 3 MHz
    expected = -1j * 0.475 * closed_loop(params, 3e6)
    assert abs(measured) == pytest.approx(abs(expected), rel=2e-3)
    assert np.angle(measured / expected, deg=True) == pytest.approx(0, abs=0.3)
    # a pole off by 2 pi or a lost factor would move the lag by degrees
    assert np.angle(expected, deg=True) < -95


# slew

def test_sine_faster_than_the_slew_limit_becomes_a_triangle():
    params = parameters(pole1=50e3, pole2=2e9, slew=1.0)
    follower = model.Follower(params, step=20e-12)
    times, vout, start = model.sine_record(follower)
    window = (times >= start) & (times <= start + 4e-6)
    # 1 V/us for half of a 1 us period: 0.5 V peak to peak
    assert vout[window].max() - vout[window].min() == pytest.approx(0.5, rel=0.01)
    assert abs(fundamental(times, vout, 1e6, start)) == pytest.approx(8 / math.pi ** 2 * 0.25, rel=0.01)
    triangle = math.sqrt(sum(n ** -4 for n in (3, 5, 7, 9)))
    assert model.fourier_thd_dbc(times, vout, 1e6, start) == pytest.approx(20 * math.log10(triangle), abs=0.2)


@pytest.mark.parametrize("rise, fall", [(1.0, 5.0), (5.0, 1.0)])
def test_slew_limits_apply_each_to_its_own_direction(rise, fall):
    params = parameters(pole1=50e3, pole2=2e9)
    params["slew"] = {"vout_v": [0.9], "rise_v_per_us": [rise], "fall_v_per_us": [fall]}
    follower = model.Follower(params, step=20e-12)
    times, vout, start = model.sine_record(follower)
    slope = np.diff(vout) / np.diff(times) / 1e6
    assert slope.max() == pytest.approx(rise, rel=1e-6)
    assert -slope.min() == pytest.approx(fall, rel=1e-6)


# hard clip

def clipped_sine_thd(amplitude, level):
    """THD from harmonics 2 to 9 of a sine clipped at +-level, from its Fourier series."""
    edge = math.asin(level / amplitude)

    def coefficient(n):
        if n == 1:
            inner = (edge - math.sin(2 * edge) / 2) / 2
        else:
            inner = (math.sin((n - 1) * edge) / (n - 1) - math.sin((n + 1) * edge) / (n + 1)) / 2
        return 4 / math.pi * (amplitude * inner + level * math.cos(n * edge) / n)

    harmonics = math.sqrt(sum(coefficient(n) ** 2 for n in (3, 5, 7, 9)))
    return 20 * math.log10(harmonics / coefficient(1))


def test_hard_clip_matches_the_clipped_sine():
    params = parameters(a0=1e5, pole1=5e3, pole2=5e9, a2=1.0)
    params["output_stage"] = straight_stage(1.0, 0.825 - 0.3, 0.825 + 0.3)
    follower = model.Follower(params, step=10e-12)
    expected = clipped_sine_thd(0.475, 0.3)
    assert expected == pytest.approx(-15.5, abs=1.5)
    assert model.sine_thd_dbc(follower) == pytest.approx(expected, abs=0.1)


def test_clip_holds_the_output_at_the_curve_ends():
    params = parameters(a0=1e5, pole1=5e3, pole2=5e9, a2=1.0)
    params["output_stage"] = straight_stage(1.0, 0.6, 1.0)
    follower = model.Follower(params, step=20e-12)
    times, vout, start = model.sine_record(follower)
    assert vout[times > start].max() == pytest.approx(1.0, abs=1e-9)
    assert vout[times > start].min() == pytest.approx(0.6, abs=1e-9)


# parameter file

def write(path, params):
    path.write_text(json.dumps(params))
    return path


def test_parameter_file_round_trip(tmp_path):
    params = model.load_parameters(write(tmp_path / "params.json", parameters()))
    assert params["loop"]["a0"] == [3000.0] * 3


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ParameterError, match="not found"):
        model.load_parameters(tmp_path / "absent.json")


def test_garbled_parameter_file_fails():
    with pytest.raises(model.ParameterError, match="not JSON"):
        model.load_parameters(CASES / "model_params_garbled.json")


@pytest.mark.parametrize("group, key", [("loop", "pole2_hz"), ("slew", "fall_v_per_us"),
                                        ("output_stage", "control_v"), ("source", "capacitance_f"),
                                        ("front_end", "effective_v")])
def test_missing_parameter_fails(tmp_path, group, key):
    params = parameters()
    del params[group][key]
    with pytest.raises(model.ParameterError, match=f"{group}.{key} is missing"):
        model.load_parameters(write(tmp_path / "params.json", params))


def test_garbled_parameter_value_fails(tmp_path):
    params = parameters()
    params["loop"]["a0"][1] = "3000"
    with pytest.raises(model.ParameterError, match="loop.a0"):
        model.load_parameters(write(tmp_path / "params.json", params))


@pytest.mark.parametrize("group, key, value", [("slew", "rise_v_per_us", [5.0, 6.0]),
                                               ("slew", "fall_v_per_us", 5.0),
                                               ("slew", "fall_v_per_us", [-5.0]),
                                               ("front_end", "effective_v", [[-0.1, -0.1, 0.0, 0.1]]),
                                               ("front_end", "effective_v", [[-0.1, 0.1, 0.0, 0.1, 0.1]]),
                                               ("front_end", "error_v", [0.0, 0.1, 0.2, 0.3, 0.4])])
def test_slew_or_front_end_table_of_the_wrong_shape_fails(tmp_path, group, key, value):
    params = parameters()
    params[group][key] = value
    with pytest.raises(model.ParameterError, match=f"{group}.{key} must"):
        model.load_parameters(write(tmp_path / "params.json", params))


def test_output_stage_that_turns_back_fails(tmp_path):
    params = parameters()
    params["output_stage"]["vout_v"][5] = params["output_stage"]["vout_v"][3]
    with pytest.raises(model.ParameterError, match="output stage"):
        model.load_parameters(write(tmp_path / "params.json", params))


def test_model_command_fails_on_a_missing_file(tmp_path, capsys):
    assert model.main([str(tmp_path / "absent.json")]) == 1
    assert "not found" in capsys.readouterr().err


# OFDM envelope and tracking error

def test_ofdm_envelope_is_band_limited_and_in_range():
    times, envelope = model.ofdm_envelope(symbols=8, seed=3)
    assert len(envelope) == 8 * 80 * 20
    assert times[1] == pytest.approx(1 / 400e6)
    assert envelope.min() == pytest.approx(0.35, abs=1e-12)
    assert envelope.max() == pytest.approx(1.3, abs=1e-12)
    power = np.abs(np.fft.rfft(envelope - envelope.mean())) ** 2
    frequency = np.fft.rfftfreq(len(envelope), times[1])
    assert power[frequency > 5e6].sum() < 1e-20 * power.sum()
    # the band is filled up to its edge, not cut far below it
    assert power[(frequency > 3e6) & (frequency <= 5e6)].sum() > 0.05 * power.sum()


def test_ofdm_envelope_repeats_with_its_seed():
    _, first = model.ofdm_envelope(symbols=4, seed=7)
    _, again = model.ofdm_envelope(symbols=4, seed=7)
    _, other = model.ofdm_envelope(symbols=4, seed=8)
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)


@pytest.mark.parametrize("offset", [0.01, -0.01])
def test_tracking_error_of_a_delayed_and_offset_copy(offset):
    times, envelope = model.ofdm_envelope(symbols=4, seed=1)
    rate = 1 / times[1]
    measured = model.delayed(envelope, rate, 7.3e-9) + offset
    error_db, delay = model.tracking_error_db(envelope, measured, rate)
    assert delay == pytest.approx(7.3e-9, abs=0.01e-9)
    # relative to the rms about the mean, which is well below the rms with the mean
    assert error_db == pytest.approx(20 * math.log10(abs(offset) / np.std(envelope)), abs=0.01)


def test_ofdm_error_of_a_linear_loop_is_small_and_delay_is_the_group_delay():
    follower = model.Follower(parameters(pole2=200e6))
    error_db, delay = model.ofdm_error_db(follower, symbols=4)
    # one pole at A0 f1 = 15 MHz: group delay about 1/(2 pi 15 MHz)
    assert delay == pytest.approx(1 / (2 * math.pi * 15e6), rel=0.15)
    assert -45 < error_db < -30


# the bench's readers and extraction

def test_read_figure_takes_the_last_value():
    log = "Note: x\nthd_dbc = -4.5e+01\nfundamental = 0.47\nthd_dbc = -4.7e+01\n"
    assert bench.read_figure(log, "thd_dbc") == -47.0


@pytest.mark.parametrize("log", ["fundamental = 0.47\n", "thd_dbc = nan\n", "thd_dbc = -4.7e+01x\n",
                                 "thd_dbc_other = -47\n"])
def test_read_figure_fails_on_a_missing_or_garbled_value(log):
    with pytest.raises(bench.BenchError):
        bench.read_figure(log, "thd_dbc")


def test_read_columns_fails_on_missing_short_and_garbled_files(tmp_path):
    with pytest.raises(bench.BenchError, match="not written"):
        bench.read_columns(tmp_path / "absent.txt", 4)
    (tmp_path / "short.txt").write_text("1 2 3 4\n1 2 3\n")
    with pytest.raises(bench.BenchError, match="4 finite numbers"):
        bench.read_columns(tmp_path / "short.txt", 4)
    (tmp_path / "garbled.txt").write_text("1 2 3 4\n1 2 x 4\n")
    with pytest.raises(bench.BenchError, match="not a row of numbers"):
        bench.read_columns(tmp_path / "garbled.txt", 4)


def test_loop_parameters_of_a_known_two_pole_loop():
    frequency = 10 ** np.arange(3, np.log10(300e6) + 1e-9, 1 / 20)
    s = 2j * np.pi * frequency
    a0, pole1, pole2 = 3000.0, 5e3, 50e6
    loop_gain = a0 / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))
    fitted = bench.loop_parameters(frequency, loop_gain, np.full(len(frequency), 4.5 + 0j))
    assert fitted["a0"] == pytest.approx(a0, rel=1e-3)
    assert fitted["pole1_hz"] == pytest.approx(pole1, rel=1e-3)
    assert fitted["pole2_hz"] == pytest.approx(pole2, rel=1e-3)
    assert fitted["a2"] == 4.5
    crossing = np.abs(loop_gain)
    fu = np.exp(np.interp(0, -np.log(crossing), np.log(frequency)))
    assert fitted["fu_hz"] == pytest.approx(fu, rel=2e-3)
    assert fitted["pm_deg"] == pytest.approx(180 + np.degrees(np.angle(
        a0 / ((1 + 1j * fu / pole1) * (1 + 1j * fu / pole2)))), abs=0.2)


def test_loop_parameters_fail_without_a_crossing():
    frequency = np.logspace(3, 8, 50)
    with pytest.raises(bench.BenchError, match="cross unity"):
        bench.loop_parameters(frequency, 0.5 / (1 + 1j * frequency / 1e4), np.ones(50, dtype=complex))


def test_output_stage_curve_from_a_ramp():
    times = np.linspace(0, 2e-6, 2001)
    vout = 0.3 + 0.5e6 * times
    control = 1.2 - 0.2 * vout
    curve = bench.output_stage_curve(times, vout, control, 0.0, 2e-6)
    assert curve["vout_v"][0] == pytest.approx(0.3)
    assert curve["vout_v"][-1] == pytest.approx(1.3)
    assert len(curve["vout_v"]) == 101
    assert curve["control_v"][-1] == pytest.approx(1.2 - 0.2 * 1.3, abs=1e-7)


def test_output_stage_curve_stops_where_the_output_clips():
    times = np.linspace(0, 2e-6, 2001)
    vout = np.minimum(0.3 + 0.5e6 * times, 1.1)
    control = 1.2 - 0.1e6 * times
    curve = bench.output_stage_curve(times, vout, control, 0.0, 2e-6)
    assert curve["vout_v"][-1] == pytest.approx(1.1)


# band rates of the steps

def two_rate_step(upper_rate, lower_rate, falling, knee=0.8, low=0.25, high=1.40):
    """VOUT between low and high at upper_rate above the knee and lower_rate below it, in V/us."""
    upper_time = (high - knee) / upper_rate * 1e-6
    lower_time = (knee - low) / lower_rate * 1e-6
    if falling:
        corners_t = [0, 10e-9, 10e-9 + upper_time, 10e-9 + upper_time + lower_time, 1e-6]
        corners_v = [high, high, knee, low, low]
    else:
        corners_t = [0, 10e-9, 10e-9 + lower_time, 10e-9 + lower_time + upper_time, 1e-6]
        corners_v = [low, low, knee, high, high]
    times = np.linspace(0, 1e-6, 4001)
    return times, np.interp(times, corners_t, corners_v)


@pytest.mark.parametrize("falling", [True, False])
@pytest.mark.parametrize("upper_rate, lower_rate", [(4.0, 10.0), (10.0, 4.0)])
def test_band_rates_of_a_two_rate_step(falling, upper_rate, lower_rate):
    times, vout = two_rate_step(upper_rate, lower_rate, falling)
    centres, rates = bench.band_rates(times, vout, 0, 1e-6, falling=falling)
    assert len(rates) == 10
    assert centres[0] == pytest.approx(0.3975) and centres[-1] == pytest.approx(1.2525)
    # bands from 0.35 to 0.73 V lie below the knee at 0.8 V, and from 0.825 to 1.3 V above it
    assert rates[:4] == pytest.approx([lower_rate] * 4, rel=1e-3)
    assert rates[5:] == pytest.approx([upper_rate] * 5, rel=1e-3)
    assert min(upper_rate, lower_rate) < rates[4] < max(upper_rate, lower_rate)
    assert bench.sustained_rate(rates) == pytest.approx(4.0, rel=1e-3)


@pytest.mark.parametrize("falling", [True, False])
def test_band_rates_fail_on_a_step_of_the_other_direction(falling):
    times, vout = two_rate_step(4.0, 10.0, not falling)
    with pytest.raises(bench.BenchError, match="VOUT starts"):
        bench.band_rates(times, vout, 0, 1e-6, falling=falling)


def test_band_rates_fail_on_a_step_that_stops_short():
    times, vout = two_rate_step(4.0, 10.0, True, low=0.4)
    with pytest.raises(bench.BenchError, match="never falls past 0.35"):
        bench.band_rates(times, vout, 0, 1e-6, falling=True)


@pytest.mark.parametrize("rates", [[6.0, 3.0, 9.0, 12.0], [12.0, 9.0, 3.0, 6.0]])
def test_sustained_rate_is_the_least_band(rates):
    assert bench.sustained_rate(rates) == 3.0


@pytest.mark.parametrize("rates", [[], [5.0, math.nan]])
def test_sustained_rate_fails_without_rates(rates):
    with pytest.raises(bench.BenchError):
        bench.sustained_rate(rates)


# the front end from closed-loop ramps

def test_ramp_effective_error_of_a_straight_stage():
    # at the balance level only the lag through both poles is left: G = r (1/w1 + 1/w2) / A0
    params = parameters(a0=3000.0, pole1=5e3, pole2=60e6, a2=4.0)
    expected = 6e6 * (1 / (2 * math.pi * 5e3) + 1 / (2 * math.pi * 60e6)) / 3000
    found = model.ramp_effective_error(params["loop"], params["output_stage"], model.BALANCE_V, 6e6)
    assert found == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(0.06366, rel=1e-3)
    falling = model.ramp_effective_error(params["loop"], params["output_stage"], model.BALANCE_V, -6e6)
    assert falling == pytest.approx(-expected, rel=1e-6)


@pytest.mark.parametrize("rate", [4e6, -4e6])
def test_model_needs_the_ramp_effective_error_on_a_ramp(rate):
    params = parameters(pole2=60e6)
    follower = model.Follower(params, step=50e-12)
    times = follower.step * np.arange(16000)
    start_v = 0.5 if rate > 0 else 1.3
    source = start_v + rate * np.clip(times - 50e-9, 0, None)
    vout = follower.run(source)
    pin = source - rate * 0.5e-9
    index = int(np.argmax(vout >= 0.9 if rate > 0 else vout <= 0.9))
    expected = model.ramp_effective_error(params["loop"], params["output_stage"], 0.9, rate)
    assert pin[index] - vout[index] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("level, rate", [(1.49, 1e6), (0.9, math.nan), (0.2, -1e6)])
def test_ramp_effective_error_fails_off_the_curve(level, rate):
    params = parameters()
    with pytest.raises(ValueError, match="leaves the output stage's curve"):
        model.ramp_effective_error(params["loop"], params["output_stage"], level, rate)


def lagging_ramps(ramps, error_of, times):
    """Pin and VOUT along the given ramps, VOUT lagging the pin by error_of(vout, ramp rate)."""
    pin = np.full(len(times), np.nan)
    vout = np.full(len(times), np.nan)
    for rate, start, stop in ramps:
        window = (times >= start) & (times <= stop)
        start_v = 0.2 if rate > 0 else 1.3
        vout[window] = start_v + rate * 1e6 * (times[window] - start)
        pin[window] = vout[window] + error_of(vout[window], rate)
    return pin, vout


def test_ramp_points_of_a_known_lag():
    ramps = [(3.0, 0.0, 0.4e-6), (-6.0, 0.5e-6, 0.7e-6)]
    times = np.linspace(0, 0.7e-6, 70001)
    pin, vout = lagging_ramps(ramps, lambda v, rate: 0.01 * rate * (1 + 0.5 * (v - 0.5)), times)
    found = bench.ramp_points(times, pin, vout, ramps, levels=[0.5, 0.9], half_width=0.05, settle=10e-9)
    for level in [0.5, 0.9]:
        (rise_error, rise_rate, rise_ramp), (fall_error, fall_rate, fall_ramp) = found[level]
        assert rise_ramp == 3e6 and fall_ramp == -6e6
        assert rise_rate == pytest.approx(3e6, rel=1e-3)
        assert fall_rate == pytest.approx(-6e6, rel=1e-3)
        assert rise_error == pytest.approx(0.03 * (1 + 0.5 * (level - 0.5)), rel=1e-3)
        assert fall_error == pytest.approx(-0.06 * (1 + 0.5 * (level - 0.5)), rel=1e-3)


def test_ramp_points_leave_out_crossings_near_the_ends_of_a_ramp():
    ramps = [(9.0, 0.0, 0.1e-6)]
    times = np.linspace(0, 0.1e-6, 20001)
    pin, vout = lagging_ramps(ramps, lambda v, rate: 0.1 + 0 * v, times)
    # VOUT runs from 0.2 to 1.1 V: 0.3 V is crossed before 30 ns, 1.1 V only at the stop
    found = bench.ramp_points(times, pin, vout, ramps, levels=[0.3, 0.7, 1.1], half_width=0.05, settle=30e-9)
    assert found[0.3] == [] and found[1.1] == []
    assert found[0.7][0][:2] == pytest.approx((0.1, 9e6), rel=1e-3)


def test_ramp_points_fail_on_a_ramp_outside_the_record():
    ramps = [(3.0, 0.0, 0.4e-6)]
    times = np.linspace(0, 0.4e-6, 4001)
    pin, vout = lagging_ramps(ramps, lambda v, rate: 0.03 + 0 * v, times)
    with pytest.raises(bench.BenchError, match="outside the record"):
        bench.ramp_points(times[:2000], pin[:2000], vout[:2000], ramps)


@pytest.mark.parametrize("reverse", [False, True])
def test_transfer_points_run_on_to_the_sustained_rates(reverse):
    found = [(0.03, 3e6, 3e6), (0.06, 6e6, 6e6), (-0.02, -3e6, -3e6), (-0.05, -6e6, -6e6)]
    points = bench.transfer_points(found[::-1] if reverse else found, 12e6, 9e6)
    # 1e8 V/s for each volt of error, on above 0.06 V up to 12 V/us and below -0.05 V down to -9 V/us
    assert np.array(points) == pytest.approx(np.array([
        (-0.08, -9e6), (-0.05, -6e6), (-0.02, -3e6), (0.0, 0.0), (0.03, 3e6), (0.06, 6e6), (0.12, 12e6)]))


def test_transfer_points_leave_out_bursts_stalls_and_ramps_beyond_the_limit():
    found = [(0.03, 3e6, 3e6), (0.05, 8e6, 6e6), (0.15, 4e6, 6e6), (0.2, 8.1e6, 9e6),
             (-0.02, -3e6, -3e6), (-0.04, -6e6, -6e6), (-0.03, -9e6, -6e6)]
    points = bench.transfer_points(found, 8e6, 20e6)
    # rising: only the 3 V/us pair counts, and the 9 V/us ramp is beyond the 8 V/us limit
    assert np.array(points[-2:]) == pytest.approx(np.array([(0.03, 3e6), (0.08, 8e6)]))
    # falling: 1.5e8 V/s for each volt on from the 6 V/us pair, without the burst
    assert np.array(points[:3]) == pytest.approx(np.array([(-0.04 - 14 / 150, -20e6), (-0.04, -6e6), (-0.02, -3e6)]))
    assert len(points) == 6


def test_transfer_points_fail_without_a_ramp_that_kept_up():
    with pytest.raises(bench.BenchError, match="no falling ramp"):
        bench.transfer_points([(0.03, 3e6, 3e6), (-0.05, -1e6, -3e6)], 12e6, 9e6)
    with pytest.raises(bench.BenchError, match="no rising ramp"):
        bench.transfer_points([(-0.03, -3e6, -3e6)], 12e6, 9e6)


def test_front_end_from_ramps_recovers_a_linear_front_end():
    params = parameters(pole2=60e6)
    loop, stage = params["loop"], params["output_stage"]
    slew = {"vout_v": [0.5, 1.0], "rise_v_per_us": [12.0, 12.0], "fall_v_per_us": [9.0, 9.0]}
    found = {}
    for level in [0.75, 0.9]:
        found[level] = [(model.ramp_effective_error(loop, stage, level, sign * rate * 1e6), sign * rate * 1e6,
                         sign * rate * 1e6) for rate in [3, 6, 9] for sign in [1, -1]]
    front = bench.front_end_from_ramps(found, loop, stage, slew)
    assert front["vout_v"] == [0.75, 0.9]
    # unit slope up to the sustained rates of 12 and 9 V/us, 127 and 95 mV of effective error;
    # what is left is the model's own static error of 25 uV, 75 mV either side of balance
    errors = np.array(front["error_v"])
    fastest = 12e6 * (1 / (2 * math.pi * 5e3) + 1 / (2 * math.pi * 60e6)) / 3000
    for row in front["effective_v"]:
        assert row == pytest.approx(np.clip(errors, -0.75 * fastest, fastest), abs=5e-5)
    model.check_parameters({**params, "front_end": front, "slew": slew})


def test_front_end_from_ramps_keeps_a_dead_band_below_the_slowest_ramp():
    # A front end of unit slope within 20 mV of balance and twice that beyond, as with the slew
    # paths. The slowest ramp must fall inside the dead band, or the transfer there is too strong.
    params = parameters(pole2=60e6)
    loop, stage = params["loop"], params["output_stage"]
    slew = {"vout_v": [0.9], "rise_v_per_us": [12.0], "fall_v_per_us": [12.0]}

    def error_needed(effective, band=0.02):
        size = abs(effective)
        return math.copysign(size if size <= band else band + (size - band) / 2, effective)

    def front_end(rates):
        found = {0.9: []}
        for rate in rates:
            for sign in [1, -1]:
                ramp = sign * rate * 1e6
                found[0.9].append((error_needed(model.ramp_effective_error(loop, stage, 0.9, ramp)), ramp, ramp))
        front = bench.front_end_from_ramps(found, loop, stage, slew)
        return lambda error: float(np.interp(error, front["error_v"], front["effective_v"][0]))

    measured = front_end(bench.RAMP_RATES_V_US)
    assert min(bench.RAMP_RATES_V_US) == 1.5
    assert measured(0.01) == pytest.approx(0.01, abs=1e-4)
    assert measured(-0.01) == pytest.approx(-0.01, abs=1e-4)
    # beyond the band: 20 mV plus twice the rest
    assert measured(0.0415) == pytest.approx(0.063, abs=1e-3)
    # from 3 V/us up the slope from balance is about 1.23 and the dead band is lost
    assert front_end([3, 6, 9])(0.01) == pytest.approx(0.0123, abs=2e-4)


def test_front_end_from_ramps_fails_on_a_ramp_against_its_error():
    params = parameters()
    slew = {"vout_v": [0.9], "rise_v_per_us": [12.0], "fall_v_per_us": [9.0]}
    found = {0.9: [(0.03, 3e6, 3e6), (-0.03, -3e6, -3e6), (0.06, -6e6, -6e6)]}
    with pytest.raises(bench.BenchError, match="against its error"):
        bench.front_end_from_ramps(found, params["loop"], params["output_stage"], slew)


def test_source_schedule_ramps_at_their_rates(tmp_path):
    schedule = bench.source_schedule()
    times, values = np.array(schedule["points"]).T
    assert np.all(np.diff(times) > 0)
    assert [rate for rate, _, _ in schedule["ramps"]] == [-1.5, 1.5, -3, 3, -6, 6, -9, 9]
    for rate, start, stop in schedule["ramps"]:
        inside = np.linspace(start, stop, 11)
        assert np.diff(np.interp(inside, times, values)) / np.diff(inside) == pytest.approx(rate * 1e6, rel=1e-6)
        ends = np.interp([start, stop], times, values)
        assert list(ends) == ([1.35, 0.15] if rate < 0 else [0.15, 1.35])
    # the steps of the band rates stay where the slew rows define them
    assert np.interp([2.45e-6, 2.85e-6], times, values) == pytest.approx([0.25, 1.40])
    assert schedule["stop"] > schedule["ramps"][-1][2]

    bench.write_source(tmp_path, schedule)
    lines = (tmp_path / "model_source.inc").read_text().splitlines()
    assert lines[0].startswith("VIN VINS 0 DC {vin} PWL(0.000000e+00 0.3000 ")
    assert lines[1] == f".csparam t_source={schedule['stop']:.6e}"


# handover

def test_least_rate_across_the_handover():
    centres = 0.3975 + 0.095 * np.arange(10)
    rates = [3.0, 9.0, 9.5, 9.0, 7.0, 6.5, 8.0, 5.0, 9.0, 9.0]
    # bands 0.73 to 0.825, 0.825 to 0.92 and 0.92 to 1.015 V overlap 0.8 to 1.0 V
    assert bench.least_rate_across(centres, rates) == 6.5
    assert bench.least_rate_across(centres[::-1], rates[::-1]) == 6.5
    assert bench.least_rate_across(centres, rates, span=(0.97, 1.2)) == 5.0


def test_least_rate_across_fails_without_bands():
    centres = 0.3975 + 0.095 * np.arange(10)
    with pytest.raises(bench.BenchError, match="no band overlaps"):
        bench.least_rate_across(centres, np.ones(10), span=(1.4, 1.6))
    with pytest.raises(bench.BenchError, match="do not pair up"):
        bench.least_rate_across(centres, np.ones(9))
    with pytest.raises(bench.BenchError, match="do not pair up"):
        bench.least_rate_across(centres, np.r_[np.ones(9), math.nan])


def test_saturating_front_end_gives_its_own_slew():
    # A0 w1 = 3000 x 2 pi x 5 kHz, so a large error moves VOUT at 94.25 V/us for each volt of range
    params = parameters(pole2=2e9)
    params["front_end"] = clipped_front_end(0.02, 0.04)
    follower = model.Follower(params, step=50e-12)
    times = follower.step * np.arange(40000)
    source = np.where((times > 0.2e-6) & (times < 1.0e-6), 1.1, 0.5)
    vout = follower.run(source)
    slope = np.gradient(vout, times) / 1e6
    rising = (times > 0.2e-6) & (vout > 0.6) & (vout < 1.0) & (times < 1.0e-6)
    falling = (times > 1.0e-6) & (vout > 0.6) & (vout < 1.0)
    per_volt = 3000 * 2 * math.pi * 5e3 / 1e6
    assert np.median(slope[rising]) == pytest.approx(per_volt * 0.02, rel=0.02)
    assert np.median(-slope[falling]) == pytest.approx(per_volt * 0.04, rel=0.02)


def test_wide_front_end_range_leaves_the_step_to_the_loop():
    params = parameters(pole2=2e9)
    follower = model.Follower(params, step=50e-12)
    source = np.r_[np.full(100, 0.5), np.full(20000, 1.1)]
    vout = follower.run(source)
    # a linear loop of 15 MHz settles within 0.5 us, where a 20 mV range would need 3 us
    assert vout[10000] == pytest.approx(1.1, abs=2e-3)


def test_slew_limit_follows_the_band_of_vout():
    params = parameters(pole1=50e3, pole2=2e9)
    params["slew"] = {"vout_v": [0.5, 1.0], "rise_v_per_us": [4.0, 4.0], "fall_v_per_us": [1.0, 3.0]}
    follower = model.Follower(params, step=20e-12)
    times = follower.step * np.arange(100000)
    source = np.where(times < 0.1e-6, 1.2, 0.3)
    vout = follower.run(source)
    slope = -np.gradient(vout, times) / 1e6
    for level, rate in [(1.1, 3.0), (0.75, 2.0), (0.45, 1.0)]:
        index = int(np.argmax(vout < level))
        assert slope[index] == pytest.approx(rate, rel=0.01)


# the OFDM segment

@pytest.mark.parametrize("start", [0, 3000, 6100])
def test_segment_error_of_a_delayed_and_scaled_record(start):
    times, envelope = model.ofdm_envelope(symbols=4, seed=1)
    rate = 1 / times[1]
    window = np.arange(start, start + 1200) % len(envelope)
    copy = model.delayed(envelope, rate, 7.3e-9)[window]
    measured = copy.mean() + 0.9 * (copy - copy.mean())
    error_db, delay = model.segment_error_db(envelope, measured, rate, start)
    # on a segment the scaled copy pulls the best delay a little off the true one
    assert delay == pytest.approx(7.3e-9, abs=0.3e-9)
    assert error_db == pytest.approx(20 * math.log10(0.1 * np.std(copy) / np.std(envelope[window])), abs=0.01)


def test_segment_error_fails_on_a_garbled_segment():
    times, envelope = model.ofdm_envelope(symbols=4, seed=1)
    measured = envelope[:100].copy()
    measured[50] = math.nan
    with pytest.raises(ValueError, match="not finite"):
        model.segment_error_db(envelope, measured, 1 / times[1], 0)
    with pytest.raises(ValueError, match="fit in the record"):
        model.segment_error_db(envelope, np.r_[envelope, envelope], 1 / times[1], 0)


def test_steepest_stretch_finds_the_fast_burst():
    rate = 100e6
    times = np.arange(10000) / rate
    record = 0.8 + 0.01 * np.sin(2 * np.pi * 0.1e6 * times)
    burst = (times >= 60e-6) & (times < 70e-6)
    record[burst] += 0.2 * np.sin(2 * np.pi * 2e6 * (times[burst] - 60e-6))
    start = model.steepest_stretch(record, rate, 10e-6)
    assert times[start] == pytest.approx(60e-6, abs=0.2e-6)


def test_ofdm_segment_source_is_the_record_before_and_over_the_segment():
    envelope, rate, start, lead, source = model.ofdm_segment(symbols=4, seed=1, length=2e-6, lead_in=1e-6)
    assert lead == 400 and len(source) == 1200
    assert np.array_equal(source, np.take(envelope, np.arange(start - 400, start + 800), mode="wrap"))


def test_written_ofdm_source_holds_the_segment(tmp_path):
    bench.write_ofdm_source(tmp_path, length=1e-6, lead_in=0.5e-6)
    lines = (tmp_path / "model_ofdm_source.inc").read_text().splitlines()
    assert lines[0] == "BIN VINS 0 V = pwl(time,"
    assert lines[-2].endswith(")")
    points = np.array([[float(item) for item in line[1:].strip(",)").split(",")] for line in lines[1:-1]])
    _, rate, _, _, source = model.ofdm_segment(length=1e-6, lead_in=0.5e-6)
    assert np.allclose(points[:, 1], source, atol=1e-6)
    assert lines[-1] == f".param t_ofdm={(len(source) - 1) / rate:.6e}"


def test_transistor_segment_of_a_perfect_copy_and_of_bad_records(tmp_path):
    envelope, rate, start, lead, source = model.ofdm_segment(length=1e-6, lead_in=0.5e-6)
    times = np.arange(len(source)) / rate
    path = tmp_path / "model_ofdm.txt"
    np.savetxt(path, np.c_[times, source + 0.002])
    error_db, _ = bench.transistor_segment(path, length=1e-6, lead_in=0.5e-6)
    segment = np.take(envelope, np.arange(start, start + len(source) - lead), mode="wrap")
    # the delay search trims a little of the offset away
    assert error_db == pytest.approx(20 * math.log10(0.002 / np.std(segment)), abs=0.1)
    np.savetxt(path, np.c_[times, source][: len(source) // 2])
    with pytest.raises(bench.BenchError, match="does not cover"):
        bench.transistor_segment(path, length=1e-6, lead_in=0.5e-6)
    with pytest.raises(bench.BenchError, match="not written"):
        bench.transistor_segment(tmp_path / "absent.txt", length=1e-6, lead_in=0.5e-6)


def test_deck_levels_are_read_from_the_deck(tmp_path):
    levels = bench.deck_levels()
    assert levels[0] == "030" and levels[-1] == "135" and len(levels) == 11
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.control\nforeach level 030 090\nforeach level 045\n.endc\n")
    with pytest.raises(bench.BenchError, match="lists no levels"):
        bench.deck_levels(deck)
    deck.write_text("title\n.control\n.endc\n")
    with pytest.raises(bench.BenchError, match="lists no levels"):
        bench.deck_levels(deck)


# lag of the rising slew paths' share

def dead_band_parameters(lag=0.0, band=0.02):
    """Unit slope within the band of balance and three times beyond, as with the slew paths."""
    params = parameters(a0=3000.0, pole1=5e3, pole2=60e6)
    errors = [-0.3, -0.1, -band, 0.0, band, 0.1, 0.3]
    params["front_end"] = {"vout_v": [0.9], "error_v": errors,
                           "effective_v": [[-0.3, -0.1, -band, 0.0, band, band + 3 * (0.1 - band),
                                            band + 3 * (0.3 - band)]],
                           "dead_band_v": band, "rise_lag_s": lag}
    params["slew"] = {"vout_v": [0.9], "rise_v_per_us": [40.0], "fall_v_per_us": [40.0]}
    return params


def step_record(params, low, high, length=300e-9):
    follower = model.Follower(params)
    times = follower.step * np.arange(int(round(length / follower.step)))
    return times, follower.run(np.where(times < 20e-9, low, high))


def test_no_lag_is_the_static_share():
    absent = dead_band_parameters()
    del absent["front_end"]["rise_lag_s"], absent["front_end"]["dead_band_v"]
    for low, high in [(0.5, 1.0), (1.0, 0.5)]:
        assert np.array_equal(step_record(absent, low, high)[1], step_record(dead_band_parameters(), low, high)[1])


def test_lag_slows_the_rising_step_only():
    def crossing(params, low, high):
        times, vout = step_record(params, low, high)
        return bench.first_crossing(times, vout, (low + high) / 2, high < low)

    rise = [crossing(dead_band_parameters(lag), 0.5, 1.0) for lag in [0.0, 5e-9, 20e-9]]
    assert rise[0] < rise[1] < rise[2]
    fall = [crossing(dead_band_parameters(lag), 1.0, 0.5) for lag in [0.0, 20e-9]]
    assert fall[0] == fall[1]


def test_share_follows_its_static_value_through_the_lag():
    # with the loop fast against the lag, the rising step's current runs as 1 - exp(-t/tau) after
    # its start, so the output's first 10 mV above the band's share take longer with the lag
    lag = 10e-9
    times, fast = step_record(dead_band_parameters(0.0), 0.5, 1.0)
    _, slow = step_record(dead_band_parameters(lag), 0.5, 1.0)
    late = (times > 20e-9) & (times < 20e-9 + lag)
    assert np.all(slow[late] <= fast[late] + 1e-9)
    assert slow[-1] == pytest.approx(fast[-1], abs=1e-4)


@pytest.mark.parametrize("key,value", [("rise_lag_s", -1e-9), ("rise_lag_s", "8 ns"), ("dead_band_v", math.nan)])
def test_garbled_lag_or_dead_band_fails(key, value):
    params = dead_band_parameters(5e-9)
    params["front_end"][key] = value
    with pytest.raises(model.ParameterError, match=key):
        model.check_parameters(params)


def test_dead_band_is_the_slowest_rising_ramps_least_error():
    found = {0.5: [(-0.009, -1.4e6, -1.5e6), (0.016, 1.5e6, 1.5e6), (0.03, 3e6, 3e6)],
             0.9: [(0.012, 1.5e6, 1.5e6), (0.011, 3e6, 3e6), (-0.02, -3e6, -3e6)]}
    assert bench.dead_band(found) == 0.012
    found[0.9].reverse()
    found = dict(reversed(list(found.items())))
    assert bench.dead_band(found) == 0.012


def test_dead_band_fails_without_a_rising_ramp():
    with pytest.raises(bench.BenchError, match="rising"):
        bench.dead_band({0.9: [(-0.02, -3e6, -3e6)], 0.5: []})


def ramp_record(params, schedule, lag):
    trial = json.loads(json.dumps(params))
    trial["front_end"]["rise_lag_s"] = lag
    follower = model.Follower(trial)
    times = follower.step * np.arange(int(round(schedule["stop"] / follower.step)) + 1)
    points = np.array(schedule["points"])
    return times, follower.run(np.interp(times, points[:, 0], points[:, 1]))


def test_fit_rise_lag_recovers_a_known_lag():
    params = dead_band_parameters()
    schedule = bench.source_schedule(rates=[3, 9])
    times, vout = ramp_record(params, schedule, 6e-9)
    grid = [0.0, 3e-9, 6e-9, 9e-9, 12e-9]
    lag, errors = bench.fit_rise_lag(params, times, vout, schedule, grid)
    assert lag == pytest.approx(6e-9, abs=0.5e-9)
    assert errors[2] == pytest.approx(0.0, abs=1e-6)
    assert errors[0] > errors[2] < errors[4]


def test_rising_ramp_error_fails_outside_the_record():
    params = dead_band_parameters()
    schedule = bench.source_schedule(rates=[3])
    times, vout = ramp_record(params, schedule, 0.0)
    with pytest.raises(bench.BenchError, match="outside the record"):
        bench.rising_ramp_error(params, times[times < 3e-6], vout[times < 3e-6], schedule, 0.0)
