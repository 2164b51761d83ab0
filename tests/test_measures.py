import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run_case(folder, name):
    """Run a case deck with ngspice from a copy of tests/cases, so that its includes resolve."""
    work = folder / "tests" / "cases"
    work.mkdir(parents=True)
    shutil.copytree(ROOT / "benches", folder / "benches")
    shutil.copy(CASES / name, work / name)
    (work / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", name], cwd=work, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def figure(log, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, flags=re.M)
    assert match, f"{name} not printed:\n{log[-2000:]}"
    return float(match.group(1))


def test_settle_takes_the_last_entry(tmp_path):
    code, log = run_case(tmp_path, "settle_ringing.sp")
    assert code == 0, log[-2000:]
    # EN crosses 0.9 V at 1.001 us; VOUT last re-enters the 9 mV window at 2.8 us
    assert figure(log, "t_wake_us") == pytest.approx(1.799, abs=0.005)


def test_settle_reports_a_miss_when_the_output_ends_outside(tmp_path):
    code, log = run_case(tmp_path, "settle_never.sp")
    assert code == 0, log[-2000:]
    assert figure(log, "t_wake_us") == 99


@pytest.mark.parametrize("name", ["thd_known.sp", "thd_known_whole.sp"])
def test_thd_known_harmonics(tmp_path, name):
    code, log = run_case(tmp_path, name)
    assert code == 0, log[-2000:]
    expected = 20 * math.log10(math.hypot(0.010, 0.005) / 0.475)
    assert figure(log, "thd_dbc") == pytest.approx(expected, abs=0.1)
    assert figure(log, "fundamental") == pytest.approx(0.475, rel=0.002)


def test_thd_fails_on_a_short_window(tmp_path):
    code, log = run_case(tmp_path, "thd_short.sp")
    assert re.search(r"(?m)^Error: the THD window holds too few points", log), log[-2000:]
    assert not re.search(r"(?m)^thd_dbc", log)


@pytest.mark.parametrize("name", ["wake_levels.sp", "wake_levels_reversed.sp"])
def test_wake_levels_at_the_end_of_pre(tmp_path, name):
    code, log = run_case(tmp_path, name)
    assert code == 0, log[-2000:]
    # PRE crosses half of VDD at 1.505 us, GP and GN are read there and at the end of the run
    assert figure(log, "t_pre_end_us") == pytest.approx(1.505, abs=0.002)
    assert figure(log, "gp_pre_v") == pytest.approx(1.297, abs=0.002)
    assert figure(log, "gn_pre_v") == pytest.approx(0.5995, abs=0.001)
    assert figure(log, "gp_final_v") == pytest.approx(1.0, abs=0.001)
    assert figure(log, "gn_final_v") == pytest.approx(0.55, abs=0.001)
    # the 30 mV dip before EN is ignored; the deeper of the two dips after it counts in either order
    assert figure(log, "vout_low_mv") == pytest.approx(-15, abs=0.1)
    assert figure(log, "vout_low_idle_mv") == pytest.approx(-15, abs=0.1)


def test_wake_levels_fail_when_pre_never_falls(tmp_path):
    code, log = run_case(tmp_path, "wake_levels_no_pre.sp")
    assert re.search(r"(?m)^Error: measure\s+t_pre_end", log), log[-2000:]
    assert not re.search(r"(?m)^gp_pre_v\s*=", log)
    assert not re.search(r"(?m)^t_pre_end_us\s*=", log)


def test_dc_error_at_three_levels(tmp_path):
    code, log = run_case(tmp_path, "dc_error_known.sp")
    assert code == 0, log[-2000:]
    assert figure(log, "err_035_mv") == pytest.approx(-0.3, abs=0.01)
    assert figure(log, "err_090_mv") == pytest.approx(0.8, abs=0.01)
    assert figure(log, "err_130_mv") == pytest.approx(1.6, abs=0.01)


def test_dc_error_fails_without_the_output(tmp_path):
    code, log = run_case(tmp_path, "dc_error_no_output.sp")
    assert re.search(r"(?m)^Error", log), log[-2000:]
    assert not re.search(r"(?m)^err_090_mv[ \t]*=[ \t]*[-+0-9.]", log)


def test_crest_gain_of_a_known_stage(tmp_path):
    code, log = run_case(tmp_path, "crest_gain_known.sp")
    assert code == 0, log[-2000:]
    assert figure(log, "a2_crest") == pytest.approx(3.5, rel=0.01)
    assert figure(log, "gp_crest_v") == pytest.approx(0.6, abs=0.001)


def test_crest_gain_fails_when_the_output_never_reaches_the_crest(tmp_path):
    code, log = run_case(tmp_path, "crest_gain_clipped.sp")
    assert re.search(r"(?m)^Error: measure\s+a2_crest", log), log[-2000:]
    assert not re.search(r"(?m)^a2_crest[ \t]*=[ \t]*[-+0-9.]", log)


def test_pa_edges_of_a_known_offset(tmp_path):
    code, log = run_case(tmp_path, "pa_edges_known.sp")
    assert code == 0, log[-2000:]
    # the offset is doubled at 1.3 V; levels are +1 mV loaded and +4 mV idle at 0.9 V
    expected = {
        "090": {"on": (30, 13, 0.21), "off": (6, 30, 0.255)},
        "130": {"on": (60, 26, 0.255), "off": (12, 60, 0.2775)},
    }
    for level, edges in expected.items():
        for edge, (droop, rise, settle) in edges.items():
            assert figure(log, f"pa_{edge}_droop_{level}_mv") == pytest.approx(droop, abs=0.05)
            assert figure(log, f"pa_{edge}_rise_{level}_mv") == pytest.approx(rise, abs=0.05)
            assert figure(log, f"pa_{edge}_settle_{level}_us") == pytest.approx(settle, abs=0.002)


def test_pa_edges_settle_at_once_inside_the_band(tmp_path):
    code, log = run_case(tmp_path, "pa_edges_quiet.sp")
    assert code == 0, log[-2000:]
    assert figure(log, "pa_on_droop_090_mv") == pytest.approx(5, abs=0.05)
    assert figure(log, "pa_off_rise_130_mv") == pytest.approx(4, abs=0.05)
    for level in ("090", "130"):
        for edge in ("on", "off"):
            assert figure(log, f"pa_{edge}_settle_{level}_us") == 0


@pytest.mark.parametrize("name", ["pa_edges_unsettled.sp", "pa_edges_no_output.sp"])
def test_pa_edges_fail_without_a_flat_level(tmp_path, name):
    code, log = run_case(tmp_path, name)
    assert re.search(r"(?m)^Error: no flat level of VOUT at the end of the on hold at 090", log), log[-2000:]
    assert not re.search(r"(?m)^pa_\w+[ \t]*=[ \t]*[-+0-9.]", log)
