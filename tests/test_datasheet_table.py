import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"

spec = importlib.util.spec_from_file_location("datasheet_table", ROOT / "doc" / "datasheet_table.py")
datasheet_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet_table)


def test_worst_follows_the_bar():
    values = datasheet_table.read_values(CASES / "values.csv")
    assert values[("gain", "tt")] == [3.0]
    # lone min: the least, lone max: the largest, no bar: the largest magnitude
    assert datasheet_table.worst({"min": 1}, [3.0, 2.5]) == 2.5
    assert datasheet_table.worst({"min": 1}, [2.5, 3.0]) == 2.5
    assert datasheet_table.worst({"max": 5}, [-4.0, 3.0]) == 3.0
    assert datasheet_table.worst({"max": 5}, [3.0, -4.0]) == 3.0
    assert datasheet_table.worst({}, [3.0, -4.0]) == -4.0


def test_table_marks_an_empty_corner():
    rows = [{"name": "offset_trimmed", "max": 15, "unit": "mV", "about": "offset after trim"}]
    text = datasheet_table.table(rows, datasheet_table.read_values(CASES / "values.csv"))
    line = text.splitlines()[-1]
    assert "| ≤ 15 mV | 3 | 1 | not measured |" in line


def test_garbled_values_fail(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("name,value\nx,1\n")
    with pytest.raises(ValueError):
        datasheet_table.read_values(bad)


def test_unknown_row_has_no_source():
    with pytest.raises(ValueError):
        datasheet_table.source("gain")


def test_bench_output_fills_a_row_left_out(tmp_path):
    (tmp_path / "lane" / "tt").mkdir(parents=True)
    (tmp_path / "lane" / "tt" / "command.log").write_text("eye_height_mv = 193.5\nnoise\neye_width_ui = 0.9\n")
    (tmp_path / "lane" / "ss").mkdir(parents=True)
    (tmp_path / "lane" / "ss" / "command.log").write_text("eye_height_mv = 237\n")
    found = datasheet_table.bench_figures(tmp_path, {"name": "eye_height", "figure": "lane.eye_height_mv"})
    assert found == {("eye_height", "tt"): [193.5], ("eye_height", "ss"): [237.0]}
