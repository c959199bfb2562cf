import shutil
from pathlib import Path

import pytest

from griplight import datasheet

CASE = Path(__file__).parent / "cases" / "datasheet"
ZT = {"name": "zt_max", "figure": "tia_ac.zt_max_dbohm", "min": 117, "max": 123, "unit": "dBohm"}
BANDWIDTH = {"name": "bandwidth", "figure": "tia_ac.bw_khz", "min": 40, "unit": "kHz"}
STARTUP = {"name": "startup", "figure": "startup.iref_na", "min": 10, "unit": "nA"}
NOISE = {"name": "input_noise", "figure": "tia_noise.in_pa_rthz", "max": 1, "unit": "pA/rtHz"}


def test_worst_of_a_lower_limit_in_both_orders():
    assert datasheet.worst(BANDWIDTH, [("tt", 59.5), ("tt", 600.0)]) == ("tt", 59.5)
    assert datasheet.worst(BANDWIDTH, [("tt", 600.0), ("tt", 59.5)]) == ("tt", 59.5)


def test_worst_of_a_window_is_nearest_either_end():
    assert datasheet.worst(ZT, [("a", 120.2), ("b", 117.5), ("c", 122.0)]) == ("b", 117.5)
    assert datasheet.worst(ZT, [("a", 120.2), ("b", 118.9), ("c", 122.0)]) == ("c", 122.0)


def test_limit_text():
    assert datasheet.limit_text(ZT) == "117 to 123"
    assert datasheet.limit_text(BANDWIDTH) == "at least 40"
    assert datasheet.limit_text(NOISE) == "at most 1"


def test_table_of_the_case():
    rows = [ZT, BANDWIDTH, STARTUP, NOISE]
    text = datasheet.table(CASE, rows, datasheet.read_values(CASE))
    lines = text.splitlines()
    assert lines[2] == "| zt_max | 117 to 123 | dBohm | 120.2 | 120.4 | 118.9 |  | extracted tia_core |"
    assert lines[3] == "| bandwidth | at least 40 | kHz | 59.5 | 52.5 |  |  | extracted tia_core |"
    assert lines[4] == "| startup | at least 10 | nA | 97.4 |  |  |  | schematic |"
    assert lines[5].endswith("| not measured |")


def test_netlist_names_every_drawn_block_the_deck_holds(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    folder = tmp_path / "run" / "spec" / "tia_ac" / "tt"
    cells = folder / "cells.spice"
    cells.write_text(cells.read_text() + "* postamp, extracted by Magic\n* output_buffer, extracted by Magic\n")
    deck = folder / "run.sp"
    deck.write_text(deck.read_text() + "xpost vdd 0 out ref pop pon porl ibp postamp\n")
    assert datasheet.netlist(tmp_path / "run", ZT) == "extracted tia_core, postamp"
    assert datasheet.netlist(tmp_path / "run", STARTUP) == "schematic"


def test_missing_run_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        datasheet.read_values(tmp_path)


def test_garbled_value_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    values = tmp_path / "run" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("120.4", "n/a"))
    with pytest.raises(ValueError, match="line 3"):
        datasheet.read_values(tmp_path / "run")


def test_bench_without_a_run_folder_fails():
    with pytest.raises(ValueError, match="no run folder of bench tia_loop"):
        datasheet.netlist(CASE, {"figure": "tia_loop.pm_deg"})


def test_missing_markers_fail(tmp_path):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text("# datasheet\n")
    with pytest.raises(ValueError, match="markers"):
        datasheet.write(CASE, "a run", sheet)
