import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import plots  # noqa: E402

CASES = ROOT / "tests" / "cases"


def sine_with_harmonics(points=2000, periods=4):
    time = 4e-6 + numpy.arange(points) * periods * 1e-6 / points
    phase = 2 * math.pi * 1e6 * time
    signal = 0.825 + 0.475 * numpy.sin(phase) + 0.01 * numpy.cos(2 * phase) - 0.005 * numpy.sin(3 * phase)
    return time, signal


def test_known_harmonics():
    time, signal = sine_with_harmonics()
    amplitudes = plots.harmonics(time, signal, 1e6, 9)
    assert amplitudes[:3] == pytest.approx([0.475, 0.01, 0.005], abs=1e-9)
    assert max(amplitudes[3:]) < 1e-9
    levels, total = plots.harmonics_dbc(amplitudes)
    assert levels[0] == pytest.approx(20 * math.log10(0.01 / 0.475), abs=0.01)
    assert levels[1] == pytest.approx(20 * math.log10(0.005 / 0.475), abs=0.01)
    assert total == pytest.approx(10 * math.log10((0.01 ** 2 + 0.005 ** 2) / 0.475 ** 2), abs=0.01)


def test_pure_sine_has_no_harmonics():
    time, _ = sine_with_harmonics()
    amplitudes = plots.harmonics(time, 0.3 * numpy.sin(2 * math.pi * 1e6 * time), 1e6, 9)
    assert amplitudes[0] == pytest.approx(0.3, abs=1e-9)
    assert max(amplitudes[1:]) < 1e-9


def test_window_of_broken_periods_fails():
    time, signal = sine_with_harmonics(points=1900, periods=3.8)
    with pytest.raises(plots.PlotError, match="periods"):
        plots.harmonics(time, signal, 1e6, 9)


def test_uneven_samples_fail():
    time, signal = sine_with_harmonics()
    time[10] += 1e-10
    with pytest.raises(plots.PlotError, match="uniform"):
        plots.harmonics(time, signal, 1e6, 9)


def test_data_file_by_column_names():
    data = plots.read_table(CASES / "plots_wrdata.dat", ["time", "v(vout)"])
    assert list(data["v(vout)"]) == [0.7959, 0.8022, 0.8084]
    assert data["time"][2] == pytest.approx(4.004e-6)


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_table(tmp_path / "sine_wave.dat", ["time", "v(vout)"])


def test_garbled_data_file_fails():
    with pytest.raises(plots.PlotError, match="line 3"):
        plots.read_table(CASES / "plots_garbled.dat", ["time", "v(vout)"])
    with pytest.raises(plots.PlotError, match="no column"):
        plots.read_table(CASES / "plots_wrdata.dat", ["time", "v(vin)"])


def test_a_run_of_met_and_missed_rows_is_judged():
    output = (CASES / "plots_sim_missed.log").read_text()
    assert plots.only_measured_misses(output)


def test_an_unmeasured_row_or_no_rows_is_not_judged():
    output = (CASES / "plots_sim_unmeasured.log").read_text()
    assert not plots.only_measured_misses(output)
    assert not plots.only_measured_misses("pa_switch tt: build/merged/zander_core.spice is not an extraction of this cell\n")


def test_source_between_schedule_points():
    points = [(0.0, 0.30), (1e-6, 0.30), (2e-6, 1.30)]
    values = plots.source_at(points, numpy.array([0.5e-6, 1.5e-6, 1.75e-6]))
    assert values == pytest.approx([0.30, 0.80, 1.05])


def test_model_steps_missing_parameters(tmp_path):
    with pytest.raises(plots.zander_model.ParameterError):
        plots.model_steps(tmp_path / "absent.json", [(0.0, 0.3), (1e-6, 0.3)], 0.0, 1e-7)


def test_a_row_of_another_corner_may_go_unmeasured():
    output = (CASES / "plots_sim_unmeasured.log").read_text()
    name = next(line.split()[1].rstrip(",") for line in output.splitlines()
                if line.startswith("row ") and "not measured" in line)
    assert plots.only_measured_misses(output, unmeasured=(name,))
    assert not plots.only_measured_misses(output, unmeasured=("some_other_row",))
