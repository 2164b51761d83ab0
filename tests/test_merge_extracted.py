import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "merge"
SCRIPT = ROOT / "layout" / "merge_extracted.py"
sys.path.insert(0, str(ROOT / "layout"))
import merge_extracted  # noqa: E402


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line[:1] in "XC"}


def test_equal_transistors_become_one_instance():
    text, before, after, dropped = merge_extracted.merge((CASES / "known.spice").read_text())
    out = devices(text)
    # X0, X1 and the mirrored X2 are one instance of three; X3 (other junctions), X4 (other L)
    # and the pfet X6 stay alone; the dummy X5 is left out
    assert out["X0"].endswith(" w=2 l=1 m=3 mult=3")
    assert "X1" not in out and "X2" not in out and "X5" not in out
    for alone in ("X3", "X4", "X6"):
        assert " m=" not in out[alone] and " mult=" not in out[alone]
    assert (before, after, dropped) == (7, 4, 1)


def test_other_elements_and_ports_pass_unchanged():
    source = (CASES / "known.spice").read_text()
    text, *_ = merge_extracted.merge(source)
    original, out = devices(source), devices(text)
    # parallel resistors are not transistors and stay two
    for name in ("X7", "X8", "C0"):
        assert out[name] == original[name]
    assert ".subckt blk A B G VDD VSS" in text.splitlines()
    assert text.splitlines()[-1] == ".ends blk"


def test_the_command_writes_the_merged_netlist(tmp_path):
    target = tmp_path / "merged" / "blk.spice"
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "known.spice"), str(target)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    text = target.read_text()
    assert text.startswith("* known.spice with its equal parallel transistors merged")
    assert "7 transistors" in text.splitlines()[0] and "4 instances" in text.splitlines()[0]


@pytest.mark.parametrize("name, says", [
    ("continued.spice", "continuation"),
    ("unended.spice", "no .ends"),
    ("multiplied.spice", "already multiplied"),
    ("no_junction.spice", "no junction"),
    ("resistors_only.spice", "no transistor"),
])
def test_garbled_netlists_fail(tmp_path, name, says):
    target = tmp_path / "out.spice"
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / name), str(target)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert says in done.stderr
    assert not target.exists()


def test_a_missing_netlist_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "none.spice" in done.stderr and "Traceback" not in done.stderr
