import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "net_capacitance"
SCRIPT = ROOT / "layout" / "net_capacitance.py"
sys.path.insert(0, str(ROOT / "layout"))
import net_capacitance  # noqa: E402


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def rows(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines()[1:]}


def test_known_totals_count_each_coupling_on_both_nets():
    between = net_capacitance.read((CASES / "known.spice").read_text())
    total = net_capacitance.totals(between)
    # FL: 6 fF to VSS and 4 fF to FR; BR: 12 fF and 0.008 pF to VSS, written both ways, and 2 fF to INP
    assert total["xinput_fl"] == pytest.approx(10e-15)
    assert total["xinput_fr"] == pytest.approx(10.4e-15)
    assert total["xinput_bl"] == pytest.approx(20e-15)
    assert total["xinput_br"] == pytest.approx(22e-15)
    assert total["INP"] == pytest.approx(5e-15)
    assert between[("INP", "xinput_br")] == pytest.approx(2e-15)


def test_known_report_fails_on_the_pair_over_the_limit():
    done = run(CASES / "known.spice")
    assert done.returncode == 1
    assert "BL/BR differ by more than 5 %" in done.stderr
    table = rows(done.stdout)
    assert table["FL/FR"][:3] == ["10.00", "10.40", "4.0"]
    assert table["BL/BR"][:3] == ["20.00", "22.00", "10.0"]
    assert "over" in table["BL/BR"] and "over" not in table["FL/FR"]
    assert table["INP-BR/INN-BL"][:3] == ["2.00", "1.00", "100.0"]


@pytest.mark.parametrize("name, first, second", [
    ("known.spice", ["10.00", "10.40"], ["20.00", "22.00"]),
    ("reversed.spice", ["10.40", "10.00"], ["22.00", "20.00"]),
])
def test_the_difference_is_the_same_either_way_round(name, first, second):
    done = run(CASES / name)
    table = rows(done.stdout)
    assert table["FL/FR"][:3] == first + ["4.0"]
    assert table["BL/BR"][:3] == second + ["10.0"]
    assert done.returncode == 1


@pytest.mark.parametrize("name, expected", [
    ("known.spice", {"UY": "20.00", "UZ": "8.00", "VW": "21.00", "VW8": "9.00", "VX": "12.00"}),
    ("reversed.spice", {"UY": "8.00", "UZ": "20.00", "VW": "9.00", "VW8": "21.00", "VX": "12.00"}),
])
def test_slew_nodes_count_their_coupling_and_are_not_judged(name, expected):
    # UY and UZ share 5 fF, which each of them counts
    done = run(CASES / name)
    table = rows(done.stdout)
    for node, value in expected.items():
        assert table[node][0] == value, node
        assert "over" not in table[node]
    assert "UY" not in done.stderr


def test_a_wider_limit_passes():
    done = run(CASES / "known.spice", "--limit", "12")
    assert done.returncode == 0, done.stderr


def test_partners_split_a_pair_by_net():
    done = run(CASES / "known.spice", "--partners", "BR", "BL")
    table = rows(done.stdout.split("\n\n")[1])
    assert table["VSS"] == ["20.00", "19.00"]
    assert table["INP"] == ["2.00", "0.00"]
    assert table["INN"] == ["0.00", "1.00"]


@pytest.mark.parametrize("name, says", [
    ("garbled_value.spice", "no value in 'nineteen'"),
    ("short_line.spice", "two nets and a value"),
    ("missing_net.spice", "net INN is not in the netlist"),
    ("missing_node.spice", "net xinput_uz is not in the netlist"),
    ("continued.spice", "continuation"),
    ("no_capacitors.spice", "no capacitor"),
    ("none.spice", "none.spice"),
])
def test_garbled_or_missing_input_fails(name, says):
    done = run(CASES / name)
    assert done.returncode == 2
    assert says in done.stderr
    assert "Traceback" not in done.stderr
    assert done.stdout == ""
