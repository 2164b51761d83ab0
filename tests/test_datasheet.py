import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"
ROWS = [
    {"name": "bw", "unit": "MHz"},
    {"name": "wake", "unit": "us"},
    {"name": "iq_trim_mismatch", "unit": "uA"},
    {"name": "bw_trimmed", "unit": "MHz"},
]
CELLS = {"zander_bias": {"layout": None}, "zander_core": {"layout": "build/layout/{cell}.gds"}}


def test_least_typical_and_greatest_in_both_orders():
    values = datasheet.read_values(CASES / "values.csv", ROWS)
    assert datasheet.spread(values["bw"]) == (25.8, 33.3, 40.2, "ss_cold, tt, ff_hot")
    assert datasheet.spread(values["wake"]) == (0.50, 0.64, 0.84, "ff_hot, tt, ss_cold")


def test_samples_have_no_typical_value():
    values = datasheet.read_values(CASES / "values.csv", ROWS)
    least, typical, greatest, places = datasheet.spread(values["iq_trim_mismatch"])
    assert (least, typical, greatest) == (287.6, None, 305.2)
    assert places == "tt (2 samples), ff_hot (2 samples)"
    assert datasheet.spread(values["bw_trimmed"]) == (25.6, None, 25.6, "ss_cold code 20")


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_values(tmp_path / "values.csv", ROWS)


@pytest.mark.parametrize("name", ["garbled_value.csv", "garbled_fields.csv"])
def test_garbled_line_fails(name):
    with pytest.raises(datasheet.DatasheetError, match="line"):
        datasheet.read_values(CASES / name, ROWS)


def test_unknown_row_and_wrong_unit_fail():
    with pytest.raises(datasheet.DatasheetError, match="no configuration"):
        datasheet.read_values(CASES / "values.csv", ROWS[1:])
    with pytest.raises(datasheet.DatasheetError, match="unit"):
        datasheet.read_values(CASES / "values.csv", [dict(ROWS[0], unit="kHz")] + ROWS[1:])


def test_status_of_each_kind_of_row():
    report = datasheet.read_report(CASES / "report.json")
    assert datasheet.row_status(report, {"name": "bw"}) == ("met", "")
    assert datasheet.row_status(report, {"name": "wake"})[0] == "missed"
    assert datasheet.row_status(report, {"name": "thd_model"}) == (
        "not measured", "the model is not built yet")
    assert datasheet.row_status(report, {"name": "noise"}) == ("met (stretch)", "")
    assert datasheet.row_status(report, {"name": "ofdm"}) == (
        "not measured (stretch)", "there is no [[bench]] named model yet")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.row_status(report, {"name": "idd"})


def test_source_follows_what_the_run_simulated():
    runs = CASES / "runs"
    assert datasheet.run_source(runs / "extracted", CELLS) == "extracted core"
    assert datasheet.run_source(runs / "cosim", CELLS) == "extracted core, RTL"
    assert datasheet.run_source(runs / "bias", CELLS) == "schematic"
    schematic = dict(CELLS, zander_core={"layout": None})
    assert datasheet.run_source(runs / "unmarked", schematic) == "schematic"


def test_four_extracted_blocks_and_the_macro():
    drawn = {"layout": "build/layout/{cell}.gds"}
    blocks = {cell: drawn for cell in ("zander_core", "zander_bias", "zander_idac", "zander_comp")}
    assert datasheet.run_source(CASES / "runs" / "blocks", blocks) == "extracted blocks"
    one_left = dict(blocks, zander_comp={"layout": None})
    with pytest.raises(datasheet.DatasheetError, match="zander_comp is extracted"):
        datasheet.run_source(CASES / "runs" / "blocks", one_left)
    assert datasheet.run_source(CASES / "runs" / "macro", {"zander": drawn}) == "extracted macro"


def test_cell_entry_keeps_the_library_layout(tmp_path):
    config = tmp_path / "drawn.toml"
    config.write_text('[library]\ncells = ["zander_bias", "zander_core"]\nlayout = "build/{cell}.gds"\n'
                      '[[cell]]\nname = "zander_core"\nschematic = ["a.spice", "b.spice"]\n')
    cells = datasheet.load_config(str(config))["cells"]
    assert cells["zander_core"]["layout"] == "build/{cell}.gds"
    assert cells["zander_core"]["schematic"] == ["a.spice", "b.spice"]
    assert cells["zander_bias"] == {"layout": "build/{cell}.gds"}


def test_command_bench_source_follows_its_cells():
    runs = CASES / "runs"
    assert datasheet.netlist_source(runs / "extracted", CELLS) == "extracted core"
    schematic = dict(CELLS, zander_core={"layout": None})
    assert datasheet.netlist_source(runs / "unmarked", schematic) == "schematic"
    with pytest.raises(datasheet.DatasheetError, match="not extracted"):
        datasheet.netlist_source(runs / "unmarked", CELLS)
    with pytest.raises(datasheet.DatasheetError, match="is extracted"):
        datasheet.netlist_source(runs / "extracted", schematic)


def test_command_bench_source_without_cells_fails(tmp_path):
    (tmp_path / "spec" / "model" / "tt").mkdir(parents=True)
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.transistor_source(tmp_path, {"cells": CELLS}, "model")


def test_source_against_the_configuration_fails():
    with pytest.raises(datasheet.DatasheetError, match="not extracted"):
        datasheet.run_source(CASES / "runs" / "unmarked", CELLS)


def test_run_without_its_deck_fails(tmp_path):
    shutil.copy(CASES / "runs" / "bias" / "cells.spice", tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="run.sp is missing"):
        datasheet.run_source(tmp_path, CELLS)


def test_splice_replaces_the_marked_part_alone():
    text = f"intro\n{datasheet.BEGIN}\nold table\n{datasheet.END}\ncurves\n"
    block = f"{datasheet.BEGIN}\nnew table\n{datasheet.END}"
    assert datasheet.splice(text, block) == f"intro\n{block}\ncurves\n"


@pytest.mark.parametrize("text", [
    "no markers at all\n",
    f"{datasheet.BEGIN}\nonly the first\n",
    f"{datasheet.END}\nreversed\n{datasheet.BEGIN}\n",
    f"{datasheet.BEGIN}\n{datasheet.BEGIN}\ntwice\n{datasheet.END}\n",
])
def test_splice_without_its_markers_fails(text):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.splice(text, "block")
