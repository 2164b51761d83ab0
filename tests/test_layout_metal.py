import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import draw as layout  # noqa: E402

spec = importlib.util.spec_from_file_location("zander_core_layout", ROOT / "layout" / "zander_core.py")
core = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core)

M1_PER_UM = 0.125 / 0.26


def two_fingers():
    device = {"name": "M1", "s": "S", "d": "D", "g": "G", "l": 1.0, "finger": 6.0}
    return layout.Array("M1", "n", False, layout.islands_of(layout.run_of(device, 2)), "S")


def test_column_fed_from_its_foot():
    # contacts spread over 9 um drain to a strap at the foot, a third of the finger on average
    assert layout.column_arm(9.0, 0.0, 0.0) == pytest.approx(M1_PER_UM * 3.0)


def test_column_under_its_strap():
    assert layout.column_arm(9.0, 0.0, 9.0) == 0.0


def test_column_below_a_higher_strap():
    # a third of the 6 um finger, then the whole current over the 1 um gap to the strap
    assert layout.column_arm(6.0, 7.0, 8.0) == pytest.approx(M1_PER_UM * 3.0)


def test_strap_fed_at_one_end():
    assert layout.strap_resistance(10.0, 1.0, ("m5",)) == pytest.approx(0.029 * 10.0 / 3)
    assert layout.strap_resistance(10.0, 1.0, ("m5",), fed="side") == 0.0


def test_sheets_in_parallel():
    assert layout.sheet(("m3", "m4")) == pytest.approx(0.0235)


def test_shared_column_carries_two_fingers():
    # the drain column between the fingers carries both, the two source columns one each
    array = two_fingers()

    def one(net):
        return 4.5 + layout.column_arm(6.0, *array.strap_y[net])

    assert layout.column_resistance(array, "D") == pytest.approx(one("D"))
    assert layout.column_resistance(array, "S") == pytest.approx(one("S") / 2)


def test_vout_takes_the_longer_route_in_either_order():
    routes = {"vddo": 0.07, "vss_mno": 0.2, "vout_mpo": 0.3, "vout_mno": 0.1}
    assert "r_vout_metal=0.3000" in core.metal_params(routes)
    routes.update(vout_mpo=0.1, vout_mno=0.3)
    assert "r_vout_metal=0.3000" in core.metal_params(routes)


def test_missing_route_fails():
    with pytest.raises(KeyError):
        core.metal_params({"vddo": 0.07, "vout_mpo": 0.3, "vout_mno": 0.1})


def test_net_without_strap_fails():
    with pytest.raises(KeyError):
        layout.column_resistance(two_fingers(), "VOUT")
