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


def test_every_configuration_fills_the_table(tmp_path):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(f"# Sheet\n\n{datasheet_table.BEGIN}\nstale table\n{datasheet_table.END}\n\nafter\n")
    datasheet_table.main([
        str(CASES / "lane_values.csv"), str(CASES / "tia_values.csv"), str(CASES / "slicer_values.csv"),
        "--limits", str(CASES / "lane.limits.toml"),
        "--tia-limits", str(ROOT / "signoff" / "tia.limits.toml"),
        "--slicer-limits", str(ROOT / "signoff" / "slicer.limits.toml"),
        "--datasheet", str(sheet),
    ])
    text = sheet.read_text()
    assert "stale table" not in text and text.endswith("after\n")
    lines = [line for line in text.splitlines() if line.startswith("| ")]
    assert "(`return_loss`) | transistors, extracted TIA and slicers | ≥ 10 dB | 15.9 | 12.2 | 15.5 |" in lines[1]
    assert "(`tia_return_loss`) | transistors, extracted TIA alone | ≥ 10 dB | 15.4 | 11.7 | 15.3 |" in lines[2]
    assert "(`slicer_resolution`) | transistors, extracted slicer alone | ≤ 300 ps | 250 | 291 | 190 |" in lines[3]


def test_missing_tia_values_fail(tmp_path):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(f"{datasheet_table.BEGIN}\n{datasheet_table.END}\n")
    with pytest.raises(FileNotFoundError):
        datasheet_table.main([
            str(CASES / "lane_values.csv"), str(tmp_path / "none.csv"), str(CASES / "slicer_values.csv"),
            "--limits", str(CASES / "lane.limits.toml"), "--datasheet", str(sheet),
        ])


def test_project_rows_follow_with_their_mark(tmp_path):
    project = tmp_path / "lane.toml"
    project.write_text('[[spec]]\nname = "energy_target"\nfigure = "lane.energy_pj_per_bit"\nmax = 12\n'
                       'corners = ["tt"]\nunit = "pJ/bit"\nabout = "energy goal"\n\n'
                       '[[spec]]\nname = "open_pad_ring"\nfigure = "blocks.open_pad_ring_db"\nmin = 60\n'
                       'unit = "dB"\nabout = "open pad"\n')
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(f"{datasheet_table.BEGIN}\n{datasheet_table.END}\n")
    datasheet_table.main([
        str(CASES / "lane_values.csv"), str(CASES / "tia_values.csv"), str(CASES / "slicer_values.csv"),
        "--limits", str(CASES / "lane.limits.toml"), "--project", str(project), "--datasheet", str(sheet),
    ])
    lines = [line for line in sheet.read_text().splitlines() if line.startswith("| ")]
    assert lines[-2].endswith("(`energy_target`) | transistors, extracted TIA and slicers | ≤ 12 pJ/bit (project row) | 21.1 |  |  |")
    assert lines[-1].endswith("(`open_pad_ring`) | transistors, extracted TIA with CTLE1 as load | ≥ 60 dB (project row) | 86.5 | 81.9 | not measured |")
