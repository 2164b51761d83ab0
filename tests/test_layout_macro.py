import importlib.util
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import draw  # noqa: E402

spec = importlib.util.spec_from_file_location("zander_layout", ROOT / "layout" / "zander.py")
macro = importlib.util.module_from_spec(spec)
spec.loader.exec_module(macro)


def route(length, width, stub_area=0.0):
    return {"length": length, "width": width, "stub_area": stub_area}


def test_track_resistance_and_capacitance():
    # 100 um of metal4 0.4 um wide, one via3 of three, and two 5 um stubs of metal3
    resistance, capacitance = macro.route_figures(route(100.0, 0.4, stub_area=2 * 5.0 * 0.4))
    assert resistance == pytest.approx(0.047 * 250 + 3.41 / 3)
    area = 8.42 * 40.0 + 12.37 * 4.0
    fringe = 36.68 * 200.8 + 40.99 * 20.0
    assert capacitance == pytest.approx((area + fringe) * 1e-3)


def test_supply_strap_in_parallel_with_its_track():
    # 2 um of metal4 beside 6 um of metal5 over 100 um
    strap = dict(route(100.0, 2.0), strap=6.0)
    assert macro.track_resistance(strap, 100.0) == pytest.approx(100.0 / (2.0 / 0.047 + 6.0 / 0.029))
    assert macro.track_resistance(strap, 100.0) < macro.track_resistance(route(100.0, 2.0), 100.0) / 5


def test_wider_track_has_less_resistance_and_more_capacitance():
    narrow, wide = macro.route_figures(route(100.0, 0.4)), macro.route_figures(route(100.0, 2.0))
    assert wide[0] < narrow[0] and wide[1] > narrow[1]


def test_port_map_of_the_macro():
    ports, blocks = macro.instances()
    assert ports[:7] == ["VDD", "VDDO", "VSS", "EN", "VIN", "VFB", "VOUT"]
    assert blocks["zander_core"]["INP"] == "VIN" and blocks["zander_core"]["INN"] == "VFB"
    assert blocks["zander_comp"]["IREP"] == blocks["zander_core"]["IREP"] == "IREP"


def test_stubs_of_two_nets_in_one_column_fail():
    d = draw.Drawing()
    nets = {"NB": [(10.0, 0.0)], "PB": [(10.3, 0.0)]}
    with pytest.raises(AssertionError):
        macro.draw_channel(d, ["NB", "PB"], nets, 0.0, 0.0, 20.0)


def test_stubs_apart_pass():
    d = draw.Drawing()
    nets = {"NB": [(10.0, 0.0), (30.0, 20.0)], "PB": [(11.0, 0.0), (31.0, 20.0)]}
    track_y, top, routes = macro.draw_channel(d, ["NB", "PB"], nets, 0.0, 0.0, 40.0)
    assert track_y["NB"] < track_y["PB"] < top
    assert routes["NB"]["length"] == pytest.approx(20.4)


def test_core_exit_found_and_missing(tmp_path):
    cell = gdstk.Cell("zander_core")
    cell.add(gdstk.rectangle((0, 0), (50, 40), layer=68, datatype=20))
    cell.add(gdstk.rectangle((40, 4), (50, 6), layer=70, datatype=20))
    core = type("Core", (), {"cell": cell, "width": 50.0})()
    assert macro.exit_of(core, "m3", 5.0) == (4.0, 6.0)
    with pytest.raises(ValueError):
        macro.exit_of(core, "m5", 5.0)


def test_missing_block_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(macro, "BUILD", tmp_path)
    with pytest.raises(OSError):
        macro.Block("zander_comp", {})
