import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import sweeps  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_figures_and_table_from_a_log():
    figures = sweeps.read_figures((CASES / "sweep_pm_run.log").read_text())
    rows = sweeps.table(figures, ["060", "070", "080"], ["pm_{level}_deg", "fu_{level}_mhz"])
    assert rows == [["060", 75.96, 13.048], ["070", 71.25, 14.5], ["080", 74.878, 14.358]]
    assert "fu" not in figures


def test_least_phase_margin_in_both_orders():
    rows = [[0.6, 75.96], [0.7, 71.25], [0.8, 74.878]]
    assert sweeps.lowest(rows, 1) == [0.7, 71.25]
    assert sweeps.lowest(rows[::-1], 1) == [0.7, 71.25]


def test_spread_in_both_orders():
    assert sweeps.spread([[0.35, 400.0], [1.3, 500.0]], 1) == pytest.approx(1.25)
    assert sweeps.spread([[0.35, 500.0], [1.3, 400.0]], 1) == pytest.approx(1.25)


def test_steps_of_a_dac():
    assert sweeps.backward_steps([100.0, 104.0, 110.0]) == 0
    assert sweeps.backward_steps([100.0, 104.0, 103.0, 110.0]) == 1
    assert sweeps.largest_step_pct([100.0, 104.0, 110.0]) == pytest.approx(5.769, abs=1e-3)
    assert sweeps.largest_step_pct([100.0, 106.0, 110.0]) == pytest.approx(6.0)


def test_garbled_figure_fails():
    with pytest.raises(sweeps.SweepError):
        sweeps.read_figures((CASES / "sweep_pm_garbled.log").read_text())


def test_missing_figure_fails():
    figures = sweeps.read_figures((CASES / "sweep_pm_run.log").read_text())
    with pytest.raises(sweeps.SweepError):
        sweeps.table(figures, ["060", "090"], ["pm_{level}_deg"])
