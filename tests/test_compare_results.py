import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "compare"

spec = importlib.util.spec_from_file_location("compare_results", ROOT / "doc" / "compare_results.py")
compare_results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compare_results)


def table(name):
    return compare_results.results((CASES / name).read_text(), name)


def test_reads_every_row_and_corner():
    cells = table("before.md")
    assert cells[("eye_height", "ff")] == "190"
    assert cells[("energy", "ss")] == ""
    assert cells[("scan_height", "ss")] == "not measured"
    assert len(cells) == 12


def test_change_has_its_sign_in_both_orders():
    assert compare_results.change("38.5", "42.35") == "+10.0 %"
    assert compare_results.change("42.35", "38.5") == "-9.1 %"
    assert compare_results.change("190", "171") == "-10.0 %"


def test_within_one_percent_is_the_same():
    assert compare_results.change("189", "190") == "same"
    assert compare_results.change("190", "192") == "+1.1 %"
    assert compare_results.change("0", "0.0") == "same"
    assert compare_results.change("0", "1") == "from 0"
    assert compare_results.change("not measured", "18.8") == "differs"


def test_rows_of_either_table_are_listed():
    lines = compare_results.compare(table("before.md"), table("after.md"))
    assert "| `lock_time` | tt | 38.5 | 42.35 | +10.0 % |" in lines
    assert "| `new_row` | tt | no row | 0.5 | differs |" in lines
    # a corner empty in both tables is left out
    assert not any(line.startswith("| `energy` | ss") for line in lines)


def test_a_garbled_table_fails(tmp_path):
    text = (CASES / "before.md").read_text()
    with pytest.raises(ValueError, match="no single"):
        compare_results.results(text.replace("<!-- end of results table -->", ""))
    with pytest.raises(ValueError, match="cells"):
        compare_results.results(text.replace("| 189 | 224 | 190 |", "| 189 | 224 |"))
    with pytest.raises(ValueError, match="names no row"):
        compare_results.results(text.replace("(`lock_time`)", "lock_time"))
    with pytest.raises(ValueError, match="twice"):
        compare_results.results(text.replace("(`energy`)", "(`lock_time`)"))
