from pathlib import Path

import pytest

import logic

CASES = Path(__file__).resolve().parent / "cases" / "logic"


def text(name):
    return (CASES / name).read_text()


# CASE LINES

def test_passed_case_is_read_with_its_details():
    passed, details = logic.parse_case(text("case_pass.log"), "lock_p300")
    assert passed
    assert "lock_time_us=37.640" in details


def test_failed_case_is_read_as_failed():
    passed, details = logic.parse_case(text("case_fail.log"), "edge_late")
    assert not passed
    assert "error_code=6" in details


def test_case_under_another_name_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_case(text("case_pass.log"), "lock_m300")


def test_garbled_case_log_fails():
    with pytest.raises(logic.BenchError, match="unparsed"):
        logic.parse_case(text("case_garbled.log"), "lock_p300")


def test_truncated_case_log_fails():
    with pytest.raises(logic.BenchError, match="0 case lines"):
        logic.parse_case(text("case_truncated.log"), "lock_p300")


# RESET TEST

def test_reset_figures_are_read():
    assert logic.parse_reset(text("reset_pass.log")) == (3, 2363)


def test_truncated_reset_log_fails():
    with pytest.raises(logic.BenchError, match="reset_checked_bits"):
        logic.parse_reset(text("reset_truncated.log"))


def test_reset_log_with_a_foreign_line_fails():
    with pytest.raises(logic.BenchError, match="unparsed"):
        logic.parse_reset(text("reset_pass.log") + "VCD warning: something\n")


# RING PLACES

def test_ring_places_on_a_known_table():
    # 330 MHz at band 0, 6.3 % a band, code 64 2.4 % below code 128:
    # bands 6 and 7 bracket 500 MHz at 476.3 and 506.3 MHz
    places = logic.ring_places(logic.parse_measure(text("measure.log")))
    assert places["worst"] == pytest.approx(-17771.0, abs=1.0)
    assert places["edge"] == pytest.approx(7163.2, abs=1.0)
    assert places["fold"] == pytest.approx(-21948.3, abs=1.0)


def test_ring_places_do_not_depend_on_line_order():
    lines = text("measure.log").splitlines()
    shuffled = "\n".join(reversed(lines)) + "\n"
    assert logic.ring_places(logic.parse_measure(shuffled)) == logic.ring_places(logic.parse_measure(text("measure.log")))


def test_short_ring_measurement_fails():
    with pytest.raises(logic.BenchError, match="lacks 1 points"):
        logic.parse_measure(text("measure_short.log"))


def test_ring_that_never_brackets_the_target_fails():
    table = {(b, c): 300.0 + b for b in range(16) for c in logic.MEASURED_CODES}
    with pytest.raises(logic.BenchError, match="bracket"):
        logic.ring_places(table)


# CTLE CODES

def test_ctle_codes_come_from_the_parameter_file(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("# fitted\nui_s 5e-10\nctle 5 2  # pulse responses\n")
    assert logic.ctle_codes(params) == {"ctle1": 5, "ctle2": 2}


def test_ctle_line_with_one_code_fails(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("ctle 5\n")
    with pytest.raises(logic.BenchError, match="two codes"):
        logic.ctle_codes(params)


# PARAMETER COPIES

def test_derived_params_replace_only_the_named_line(tmp_path):
    path = logic.derived_params(CASES / "params_small.txt", tmp_path, {"slicer_hysteresis_v": "0.008"})
    lines = path.read_text().splitlines()
    original = text("params_small.txt").splitlines()
    assert len(lines) == len(original)
    assert lines[3] == "slicer_hysteresis_v 0.008"
    assert [line for k, line in enumerate(lines) if k != 3] == [line for k, line in enumerate(original) if k != 3]


def test_derived_params_skip_a_name_in_a_comment(tmp_path):
    path = logic.derived_params(CASES / "params_small.txt", tmp_path, {"slicer_noise_v": "0.002"})
    lines = path.read_text().splitlines()
    assert lines[4] == "# slicer_noise_v 0.5"
    assert lines[5] == "slicer_noise_v 0.002"


def test_derived_params_fail_on_a_missing_name(tmp_path):
    with pytest.raises(logic.BenchError, match="no slicer_offset_v"):
        logic.derived_params(CASES / "params_small.txt", tmp_path, {"slicer_offset_v": "0"})


def test_derived_params_fail_on_a_name_given_twice(tmp_path):
    doubled = tmp_path / "doubled.txt"
    doubled.write_text(text("params_small.txt") + "slicer_hysteresis_v 1e-3\n")
    with pytest.raises(logic.BenchError, match="twice"):
        logic.derived_params(doubled, tmp_path, {"slicer_hysteresis_v": "0.008"})


def test_every_changed_parameter_set_belongs_to_a_case():
    places = logic.ring_places(logic.parse_measure(text("measure.log")))
    names = [case[0] for case in logic.case_plan(places)]
    assert logic.PARAM_CHANGES
    assert all(name in names for name in logic.PARAM_CHANGES)
