import re
from pathlib import Path

import pytest

import logic

CASES = Path(__file__).resolve().parent / "cases" / "logic"
SEQUENCER = Path(__file__).resolve().parents[1] / "rtl" / "sequencer.sv"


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


# OWNERSHIP FIGURES

def test_ownership_figures_are_read_with_the_first_failure():
    passed, details = logic.parse_case(text("case_ownership.log"), "lock_0")
    assert not passed
    assert logic.parse_ownership(details, "lock_0") == (41076, 1)
    passed, details = logic.parse_case(text("case_owned.log"), "lock_p300")
    assert passed
    assert logic.parse_ownership(details, "lock_p300") == (41076, 0)


def test_case_line_without_ownership_figures_fails():
    passed, details = logic.parse_case(text("case_pass.log"), "lock_p300")
    with pytest.raises(logic.BenchError, match="no ownership figures"):
        logic.parse_ownership(details, "lock_p300")


def test_ownership_failures_without_their_first_one_fail():
    details = "lock_time_us=37.100 ownership_checks=41076 ownership_failures=2"
    with pytest.raises(logic.BenchError, match="2 ownership failures and no first one"):
        logic.parse_ownership(details, "lock_0")


# STOPPED CASES

FATAL_MESSAGE = ("stopped by $fatal in demux_model.sv:126: "
                 "demux_model: word 18035 is not complete after demux_latency_ui")


def test_stopped_case_gives_the_model_message():
    assert logic.parse_stop(text("case_fatal.log"), "restart_window_end") == FATAL_MESSAGE


def test_stop_with_a_foreign_line_fails():
    garbled = text("case_fatal.log").replace("Aborting...", "Abort trap")
    with pytest.raises(logic.BenchError, match="unparsed"):
        logic.parse_stop(garbled, "restart_window_end")


def test_stop_without_its_fatal_message_fails():
    lines = [line for line in text("case_fatal.log").splitlines() if "%Fatal" not in line]
    with pytest.raises(logic.BenchError, match="0 \\$fatal messages"):
        logic.parse_stop("\n".join(lines) + "\n", "restart_window_end")


def stand_in(tmp_path, monkeypatch, logs, code=None):
    """A testbench binary that prints the recorded log of each case, exiting 1 after a $fatal or
    with code when it is given."""
    for case, log in logs.items():
        (tmp_path / f"{case}.log").write_text(text(log))
    exit_code = "1 if '%Fatal' in log else 0" if code is None else str(code)
    binary = tmp_path / "Vlogic_tb"
    binary.write_text("#!/usr/bin/env python3\n"
                      "import sys\n"
                      "from pathlib import Path\n"
                      "case = next(arg[6:] for arg in sys.argv if arg.startswith('+case='))\n"
                      "log = (Path(sys.argv[0]).parent / (case + '.log')).read_text()\n"
                      "sys.stdout.write(log)\n"
                      f"sys.exit({exit_code})\n")
    binary.chmod(0o755)
    monkeypatch.setattr(logic, "TB_BINARY", binary)
    return [(case, 0.0, 0.0, []) for case in logs]


def test_case_stopped_by_the_model_fails_alone(tmp_path, monkeypatch, capsys):
    plan = stand_in(tmp_path, monkeypatch, {"restart_window_end": "case_fatal.log", "lock_0": "case_ownership.log",
                                            "lock_p300": "case_owned.log"})
    assert logic.run_cases(plan, CASES / "params_small.txt", {}, tmp_path) == (3, 2, 0)
    log = capsys.readouterr().err.splitlines()
    assert log[0] == f"MISS restart_window_end: {FATAL_MESSAGE}"
    assert log[1].startswith("MISS lock_0: ") and "ownership_failures=1" in log[1]
    assert log[2].startswith("pass lock_p300: ")
    assert log[3] == "ownership: checks=82152 failures=1"


def test_a_listed_miss_is_counted_apart_unless_it_stops(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic, "LISTED_MISSES", {"lock_0": "known", "restart_window_end": "known",
                                                 "lock_p300": "known", "lock_m300": "known"})
    plan = stand_in(tmp_path, monkeypatch, {"restart_window_end": "case_fatal.log", "lock_0": "case_ownership.log",
                                            "lock_p300": "case_owned.log", "lock_m300": "case_owned.log"})
    owned = (tmp_path / "lock_m300.log").read_text()
    (tmp_path / "lock_m300.log").write_text(owned.replace("case lock_p300: pass", "case lock_m300: fail"))
    # a stop and an ownership failure still fail; a plain miss of a listed case is counted apart
    assert logic.run_cases(plan, CASES / "params_small.txt", {}, tmp_path) == (4, 2, 1)
    log = capsys.readouterr().err.splitlines()
    assert log[0].startswith("MISS restart_window_end: ") and log[1].startswith("MISS lock_0: ")
    assert log[2].startswith("pass (listed as a miss) lock_p300: ")
    assert log[3].startswith("MISS (listed: known) lock_m300: ")


def test_the_listed_misses_name_cases_of_the_plan():
    places = logic.ring_places(logic.parse_measure(text("measure.log")))
    names = {case[0] for case in logic.case_plan(places)}
    assert set(logic.LISTED_MISSES) <= names


def test_single_case_gives_its_result_and_details(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, {"restart_window_end": "case_fatal.log", "lock_p300": "case_owned.log"})
    params = CASES / "params_small.txt"
    assert logic.run_case("restart_window_end", 0.0, 0.0, [], params, tmp_path) == (False, FATAL_MESSAGE)
    passed, details = logic.run_case("lock_p300", 0.0, 0.0, [], params, tmp_path)
    assert passed and details.endswith("ownership_checks=41076 ownership_failures=0")


def test_case_that_stops_without_a_fatal_message_fails_the_bench(tmp_path, monkeypatch):
    plan = stand_in(tmp_path, monkeypatch, {"lock_p300": "case_truncated.log"}, code=3)
    with pytest.raises(logic.BenchError, match="case lock_p300: Vlogic_tb exited 3"):
        logic.run_cases(plan, CASES / "params_small.txt", {}, tmp_path)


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


def test_places_either_side_of_halfway_and_above_a_middle():
    table = logic.parse_measure(text("measure.log"))
    places = logic.ring_places(table)
    worst = 500.0 * (1 + places["worst"] * 1e-6)
    assert 500.0 * (1 + places["high"] * 1e-6) == pytest.approx(worst * 0.995, rel=1e-9)
    assert 500.0 * (1 + places["low"] * 1e-6) == pytest.approx(worst * 1.005, rel=1e-9)
    # bands 6 and 7 bracket 500 MHz, so the target sits just above band 6's middle code
    assert 500.0 * (1 + places["above"] * 1e-6) == pytest.approx(table[6, 128] * 1.002, rel=1e-9)


def test_carry_place_sits_just_below_code_127_of_the_band_nearest_the_target():
    table = logic.parse_measure(text("measure.log"))
    places = logic.ring_places(table)
    # band 7's middle code, 506.1 MHz, lies nearer 500 MHz than band 6's 476.1 MHz
    assert 500.0 * (1 + places["carry"] * 1e-6) == pytest.approx(table[7, 127] * (1 - 25e-6), rel=1e-9)
    assert table[7, 127] == pytest.approx(506.1122 * 0.9996, abs=1e-4)


def test_carry_cases_ride_on_the_carry_place():
    places = logic.ring_places(logic.parse_measure(text("measure.log")))
    plan = {name: (ref, tx) for name, ref, tx, _ in logic.case_plan(places)}
    assert {name: plan[name] for name in ("carry_p300", "carry_0", "carry_m300")} == {
        "carry_p300": (places["carry"], 300.0), "carry_0": (places["carry"], 0.0), "carry_m300": (places["carry"], -300.0)}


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


# RING TABLES OF THE CORNERS

def ring_file(tmp_path):
    low = [300e6 * 1.06 ** b for b in range(16)]
    high = [value * 1.1 for value in low]
    path = tmp_path / "ring.txt"
    path.write_text("corner tt\n"
                    f"ring_low_hz {' '.join(f'{v:.7g}' for v in low)}\n"
                    f"ring_high_hz {' '.join(f'{v:.7g}' for v in high)}  # fine 255\n"
                    "ring_weight_hz 8 1 2 4 8 16 32 64 128 -0.5\n"
                    "slicer_noise_v 0.001\n")
    return path, low, high


def read_ring(path):
    table = {}
    for line in path.read_text().splitlines():
        fields = line.split("#", 1)[0].split()
        if fields and fields[0] != "corner":
            table.setdefault(fields[0], []).append([float(v) for v in fields[1:]])
    return table


def test_scaled_ring_puts_its_ends_on_the_corner(tmp_path):
    path, low, high = ring_file(tmp_path)
    scaled = read_ring(logic.scaled_ring(path, tmp_path, "ff", 313e6, 881e6))
    assert scaled["ring_low_hz"][0][0] == pytest.approx(313e6, rel=1e-6)
    assert scaled["ring_high_hz"][0][15] == pytest.approx(881e6, rel=1e-6)
    ratios = [scaled["ring_low_hz"][0][b] / low[b] for b in range(16)]
    steps = [ratios[b + 1] / ratios[b] for b in range(15)]
    assert steps == pytest.approx([steps[0]] * 15, rel=1e-6)
    # the fine weights of band 8 take band 8's factor, and the other lines stay as they were
    assert scaled["ring_weight_hz"][0][0] == 8
    assert scaled["ring_weight_hz"][0][8] == pytest.approx(128 * ratios[8], rel=1e-6)
    assert scaled["slicer_noise_v"] == [[0.001]]


def test_scaled_ring_fails_without_a_ring_table(tmp_path):
    with pytest.raises(logic.BenchError, match="ring table"):
        logic.scaled_ring(CASES / "params_small.txt", tmp_path, "ss", 298e6, 772e6)


def test_every_corner_table_belongs_to_a_case():
    places = logic.ring_places(logic.parse_measure(text("measure.log")))
    names = [case[0] for case in logic.case_plan(places)]
    assert logic.RING_CORNERS
    assert all(name in names for name in logic.RING_CORNERS)


# SUPPLY AND TEMPERATURE DRIFT

def test_ring_drift_is_read_from_the_parameter_file(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("corner tt\nring_drift_ppm -4200 3.9e3  # fixed code over the grid\n")
    assert logic.ring_drift(params) == (-4200.0, 3900.0)


def test_parameter_file_without_ring_drift_fails():
    with pytest.raises(logic.BenchError, match="has no ring_drift_ppm line"):
        logic.ring_drift(CASES / "params_small.txt")


@pytest.mark.parametrize("line, message", [
    ("ring_drift_ppm 100", "least and greatest"),
    ("ring_drift_ppm -100 x", "not two numbers"),
    ("ring_drift_ppm 100 -100", "least drift above its greatest"),
    ("ring_drift_ppm -100 100\nring_drift_ppm -100 100", "twice"),
    ("# ring_drift_ppm -100 100", "has no ring_drift_ppm line"),
])
def test_bad_ring_drift_line_fails(tmp_path, line, message):
    params = tmp_path / "params.txt"
    params.write_text(f"corner tt\n{line}\n")
    with pytest.raises(logic.BenchError, match=message):
        logic.ring_drift(params)


def test_bench_fails_on_a_parameter_file_without_ring_drift(tmp_path, monkeypatch, capsys):
    # stand-ins for the binaries, so that only the parameter file can stop the bench
    for name in ("TB_BINARY", "RESET_IMAGE"):
        monkeypatch.setattr(logic, name, CASES / "params_small.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["--no-build", "--params", str(CASES / "params_small.txt")]) == 1
    assert "has no ring_drift_ppm line" in capsys.readouterr().err


def test_drifted_places_move_with_the_ring():
    moved = logic.drifted_places({"low": 1000.0, "high": -2000.0}, -15000.0)
    assert moved["low"] == pytest.approx((1.001 * 0.985 - 1.0) * 1e6, abs=1e-6)
    assert moved["high"] == pytest.approx((0.998 * 0.985 - 1.0) * 1e6, abs=1e-6)
    assert logic.drifted_places({"low": 1000.0}, 0.0) == {"low": pytest.approx(1000.0)}


def test_drift_cases_lock_near_the_rail_that_the_drift_runs_to():
    places = logic.ring_places(logic.parse_measure(text("measure.log")))
    ends = {"least": -4000.0, "greatest": 4000.0}
    drift_places = {name: logic.drifted_places(places, ends[end]) for name, (end, _) in logic.DRIFT_CASES.items()}
    plan = {case[0]: case for case in logic.case_plan(places, None, drift_places)}
    # a ring that speeds up walks the code down, so it starts low in a band, and the other way round
    assert logic.DRIFT_CASES == {"supply_temp_drift": ("least", "low"), "supply_temp_drift_down": ("greatest", "high")}
    assert plan["supply_temp_drift"][1:] == (pytest.approx(drift_places["supply_temp_drift"]["low"]), 0.0, [])
    assert plan["supply_temp_drift_down"][1:] == (pytest.approx(drift_places["supply_temp_drift_down"]["high"]), 0.0, [])
    assert plan["supply_temp_drift"][1] == pytest.approx(((1 + places["low"] * 1e-6) * 0.996 - 1) * 1e6)


# ERROR CODES

def sequencer_codes():
    """Error codes of the sequencer, read from its localparams."""
    source = SEQUENCER.read_text()
    block = source[source.index("NO_ERROR"):]
    block = block[:block.index(";")]
    codes = {name: int(value) for name, value in re.findall(r"(\w+)\s*=\s*4'd(\d+)", block)}
    assert codes["NO_ERROR"] == 0
    return {value for name, value in codes.items() if name != "NO_ERROR"}


def test_every_error_code_of_the_sequencer_is_driven_by_a_case():
    places = logic.ring_places(logic.parse_measure(text("measure.log")))
    names = [case[0] for case in logic.case_plan(places)]
    codes = sequencer_codes()
    assert len(codes) >= 10
    assert set(logic.ERROR_CASES) == codes
    assert all(logic.ERROR_CASES[code] in names for code in codes)
