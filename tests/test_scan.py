import sys
from pathlib import Path

import numpy as np
import pytest

from rxbench import scan
from rxbench.spice import SimulationError

CASES = Path(__file__).resolve().parent / "cases"
GOOD = (CASES / "scan" / "good.txt").read_text()
STANDIN = CASES / "scan_standin.py"
UI = 500e-12
STEP_V = 2.4e-3
# 6 ps a code, bowed so that the mean step depends on where the scan sits
DELAYS = 1.0e-9 + 6e-12 * np.arange(128) + 0.01e-12 * (np.arange(128) - 64.0) ** 2
TABLE = {"ui_s": [UI], "slicer_trim_step_v": [STEP_V], "delay_s": list(DELAYS)}
TRANSISTOR = {"monitor_eye_height_mv": 188.0, "monitor_eye_early_ui": 0.36, "monitor_eye_late_ui": 0.34,
              "ring_period_ps": 2000.0}
CODES = dict(band=7, fine=218, ctle1=6, ctle2=0, delay=65, monitor_delay=65,
             trims={"td": [-1, 3, 0, -2], "te": [-1, 0, 0, -1], "tm": [2]})
INPUTS = dict(model_ctle1=6, model_ctle2=0, model_delay_code=65, lock_worst_ppm=300.0, lock_worst_ref_phase_ps=4000.0)


def replace(old, new):
    assert old in GOOD
    return GOOD.replace(old, new)


# PARSER

def test_parse_good_output():
    trained, found = scan.parse(GOOD)
    assert trained["delay"] == 65 and trained["trim_d3"] == -2
    assert found["scan_trim_high"] == 38.5 and found["scan_trim_low"] == -41
    assert found["scan_delay_early"] == -31 and found["scan_delay_late"] == 27
    assert found["scan_trim_low_prev0"] == -42 and found["scan_trim_high_prev1"] == 39
    assert set(found) == set(scan.SCAN)


@pytest.mark.parametrize("name", scan.SCAN + ["band", "trim_d0"])
def test_parse_fails_on_a_missing_figure(name):
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith(name + " "))
    with pytest.raises(SimulationError, match=f"no {name}"):
        scan.parse(text)


@pytest.mark.parametrize("line", [
    "scan_trim_high: 38.5",
    "scan_trim_high = 38,5",
    "scan_delay_late = late",
    "%Warning: scan point skipped",
])
def test_parse_fails_on_garbled_output(line):
    with pytest.raises(SimulationError, match="unparsed line"):
        scan.parse(GOOD + line + "\n")


def test_parse_fails_on_a_repeated_figure():
    with pytest.raises(SimulationError, match="scan_delay_late printed twice"):
        scan.parse(GOOD + "scan_delay_late = 27\n")


def test_parse_fails_on_an_unknown_scan_figure():
    with pytest.raises(SimulationError, match="unexpected figures scan_delay_mid"):
        scan.parse(GOOD + "scan_delay_mid = 0\n")


@pytest.mark.parametrize("old, new, message", [
    ("scan_done = 1", "scan_done = 0", "did not finish"),
    ("scan_error = 0", "scan_error = 3", "scan_error = 3"),
    ("scan_words = 4096", "scan_words = 0", "scan_words = 0"),
    ("scan_trim_high = 38.5", "scan_trim_high = 38.25", "not a whole or half step"),
    ("scan_trim_high = 38.5", "scan_trim_high = 38", "not the mean 38.5"),
    ("scan_trim_low_prev0 = -42", "scan_trim_low_prev0 = -41.5", "not a whole number"),
    ("scan_delay_early = -31", "scan_delay_early = -30.25", "not a whole or half step"),
    ("scan_delay_code = 65", "scan_delay_code = 64", "against the trained delay 65"),
    ("locked = 1", "locked = 0", "did not lock"),
    ("scan_codes_moved = 0", "scan_codes_moved = 1", "moved during the scan"),
    ("scan_codes_moved = 0", "scan_codes_moved = 0.5", "not a whole number"),
    ("scan_phase_error_max_ui = 0.031", "scan_phase_error_max_ui = -0.031", "scan_phase_error_max_ui = -0.031"),
])
def test_parse_fails_on_bad_scan_values(old, new, message):
    with pytest.raises(SimulationError, match=message):
        scan.parse(replace(old, new))


def with_scan(**values):
    """GOOD with some scan lines given other values."""
    lines = []
    for line in GOOD.splitlines():
        name = line.split(" = ")[0]
        lines.append(f"{name} = {values[name[5:]]}" if name[5:] in values else line)
    return "\n".join(lines) + "\n"


def test_swapped_trim_edges_fail():
    text = with_scan(trim_high=-41, trim_low=38.5, trim_high_prev0=-42, trim_high_prev1=-40,
                     trim_low_prev0=38, trim_low_prev1=39)
    assert "scan_trim_high = -41\n" in text and "scan_trim_low_prev1 = 39\n" in text
    with pytest.raises(SimulationError, match="calibrated trims lie outside the error-free trims of prev0"):
        scan.parse(text)


def test_swapped_delay_edges_fail():
    text = with_scan(delay_early=27, delay_late=-31)
    with pytest.raises(SimulationError, match="outside the error-free codes"):
        scan.parse(text)


@pytest.mark.parametrize("old, new", [
    ("scan_delay_early = -31", "scan_delay_early = -65"),
    ("scan_delay_late = 27", "scan_delay_late = 62"),
    ("trim_m = 2", "trim_m = 88"),
    ("trim_m = 2", "trim_m = -86"),
])
def test_an_edge_at_the_end_of_the_code_range_fails(old, new):
    with pytest.raises(SimulationError, match="first failing .* outside"):
        scan.parse(replace(old, new))


def test_a_code_one_inside_the_range_is_accepted():
    scan.parse(replace("scan_delay_early = -31", "scan_delay_early = -64").replace("trim_m = 2", "trim_m = 87"))
    # the data trims no longer bound the scan, which moves the monitor alone
    scan.parse(replace("trim_d1 = 3", "trim_d1 = 100"))


# FIGURES

def test_figures_known_answer():
    trained, found = scan.parse(GOOD)
    result = scan.figures(found, trained, TABLE, TRANSISTOR)
    # 38.5 + 41 + 1 steps of 2.4 mV, 27 + 31 + 1 codes
    assert result["scan_height_steps"] == 80.5
    assert result["scan_height_mv"] == pytest.approx(193.2)
    assert result["scan_width_steps"] == 59
    # codes 33.5 to 92.5 of the bowed table, 59 steps
    assert result["scan_width_ui"] == pytest.approx(0.70564)
    assert result["scan_delay_step_ui"] == pytest.approx(0.01196)
    assert result["scan_transistor_height_steps"] == pytest.approx(188.0 / 2.4)
    assert result["scan_height_error_steps"] == pytest.approx(80.5 - 188.0 / 2.4)
    # 180 ps early and 170 ps late of code 65 on the bowed table
    assert result["scan_transistor_delay_early"] == pytest.approx(-31.55473, abs=1e-4)
    assert result["scan_transistor_delay_late"] == pytest.approx(27.02588, abs=1e-4)
    assert result["scan_transistor_width_steps"] == pytest.approx(58.58061, abs=1e-4)
    assert result["scan_width_error_steps"] == pytest.approx(59 - 58.58061, abs=1e-4)
    assert result["scan_trim_high_prev0"] == 38 and result["scan_delay_early"] == -31
    assert result["scan_phase_error_max_ui"] == 0.031
    assert "scan_done" not in result and "scan_codes_moved" not in result


def test_swapped_transistor_edges_give_other_codes():
    trained, found = scan.parse(GOOD)
    swapped = {**TRANSISTOR, "monitor_eye_early_ui": 0.34, "monitor_eye_late_ui": 0.36}
    result = scan.figures(found, trained, TABLE, swapped)
    assert result["scan_transistor_delay_early"] == pytest.approx(-29.70534, abs=1e-4)
    assert result["scan_transistor_delay_late"] == pytest.approx(28.54628, abs=1e-4)


def test_error_is_the_distance_from_either_side():
    trained, found = scan.parse(GOOD)
    low = scan.figures(found, trained, TABLE, {**TRANSISTOR, "monitor_eye_height_mv": 180.0})
    high = scan.figures(found, trained, TABLE, {**TRANSISTOR, "monitor_eye_height_mv": 200.0,
                                                "monitor_eye_late_ui": 0.36})
    assert low["scan_height_error_steps"] == pytest.approx(80.5 - 75.0)
    assert high["scan_height_error_steps"] == pytest.approx(200.0 / 2.4 - 80.5)
    assert low["scan_width_error_steps"] == pytest.approx(59 - 58.58061, abs=1e-4)
    assert high["scan_width_error_steps"] == pytest.approx(28.54628 + 31.55473 - 59, abs=1e-4)


@pytest.mark.parametrize("table, message", [
    ({**TABLE, "delay_s": list(DELAYS[:64])}, "64 delay_s values"),
    ({**TABLE, "delay_s": list(DELAYS[::-1])}, "does not rise"),
    ({**TABLE, "delay_s": list(DELAYS[:100]) + list(DELAYS[99:127])}, "does not rise"),
    ({**TABLE, "slicer_trim_step_v": [2.4e-3, 2.5e-3]}, "slicer_trim_step_v must hold one value"),
    ({**TABLE, "slicer_trim_step_v": [-2.4e-3]}, "must be positive"),
])
def test_figures_fail_on_bad_parameters(table, message):
    trained, found = scan.parse(GOOD)
    with pytest.raises(SimulationError, match=message):
        scan.figures(found, trained, table, TRANSISTOR)


@pytest.mark.parametrize("transistor, message", [
    ({key: value for key, value in TRANSISTOR.items() if key != "monitor_eye_late_ui"}, "no transistor monitor_eye_late_ui"),
    ({**TRANSISTOR, "ring_period_ps": 0.0}, "must be positive"),
    ({**TRANSISTOR, "monitor_eye_early_ui": -0.1}, "at least 0"),
    ({**TRANSISTOR, "monitor_eye_early_ui": 0.9}, "beyond the delay codes"),
])
def test_figures_fail_without_a_good_transistor_eye(transistor, message):
    trained, found = scan.parse(GOOD)
    with pytest.raises(SimulationError, match=message):
        scan.figures(found, trained, TABLE, transistor)


def test_half_step_delay_edges():
    trained, found = scan.parse(with_scan(delay_early=-30.5, delay_late=26.5))
    result = scan.figures(found, trained, TABLE, TRANSISTOR)
    assert result["scan_width_steps"] == 58
    # codes 34 to 92 of the bowed table
    assert result["scan_width_ui"] == pytest.approx(0.69368)
    points = scan.edge_points(found, trained)
    # rounded toward the trained code, -30 and +26
    assert points["delay_early_fail"]["delay"] == 65 - 31 and points["delay_late_fail"]["delay"] == 65 + 27
    assert points["delay_early_pass"]["delay"] == 65 - 30 and points["delay_late_pass"]["delay"] == 65 + 26


def test_edge_points():
    trained, found = scan.parse(GOOD)
    points = scan.edge_points(found, trained)
    # nearer class edges are +38 and -40, from the monitor's trim 2; the data slicers never move
    assert points["trim_high_fail"] == dict(offset=39, trim=41, delay=65, model_errors=True)
    assert points["trim_high_pass"] == dict(offset=38, trim=40, delay=65, model_errors=False)
    assert points["trim_low_pass"] == dict(offset=-40, trim=-38, delay=65, model_errors=False)
    assert points["trim_low_fail"] == dict(offset=-41, trim=-39, delay=65, model_errors=True)
    assert points["delay_early_fail"] == dict(offset=0, trim=2, delay=33, model_errors=True)
    assert points["delay_early_pass"] == dict(offset=0, trim=2, delay=34, model_errors=False)
    assert points["delay_late_pass"] == dict(offset=0, trim=2, delay=92, model_errors=False)
    assert points["delay_late_fail"] == dict(offset=0, trim=2, delay=93, model_errors=True)


# GRID

def test_grid_is_read_as_a_table(tmp_path):
    offsets, codes, words, errors = scan.read_grid(CASES / "scan" / "grid.csv")
    assert list(offsets) == [-48, 0, 48] and list(codes) == [29, 65, 101]
    assert errors[1, 1] == 0 and errors[0, 1] == 21 and errors[2, 1] == 22 and errors[1, 0] == 273
    assert words.min() == words.max() == 256


GRID = (CASES / "scan" / "grid.csv").read_text()


@pytest.mark.parametrize("text, message", [
    ("trim_offset,delay_code,words,errors\n0,65,256,0\n", "header"),
    (GRID + "0,66,256,0,0\n", "no point at trim offset -48, delay code 66"),
    (GRID + "0,65,256,0,0\n", "given twice"),
    (GRID + "0,66,256,0\n", "expected 5 values"),
    (GRID.replace("0,65,256,0,0", "0,65,256,0,x"), "not a whole number"),
    (GRID.replace("0,65,256,0,0", "0,65,256,0,-1"), "errors in 256 words"),
    (GRID.replace("0,65,256,0,0", "0,65,256,8000,200"), "errors in 256 words"),
    (GRID.replace("0,65,256,0,0", "0,65,0,0,0"), "errors in 0 words"),
    (GRID.replace(",101,", ",128,"), "outside 0 to 127"),
    ("\n".join(GRID.splitlines()[:4]) + "\n", "fewer than two trim offsets"),
])
def test_garbled_grids_fail(tmp_path, text, message):
    path = tmp_path / "grid.csv"
    path.write_text(text)
    with pytest.raises(SimulationError, match=message):
        scan.read_grid(path)


def test_a_missing_grid_fails(tmp_path):
    with pytest.raises(SimulationError, match="no scan grid"):
        scan.read_grid(tmp_path / "grid.csv")


# HARNESS RUNS, WITH A STAND-IN HARNESS

def params(folder, case):
    path = folder / "model_params.txt"
    lines = [f"# case {case}", f"ui_s {UI}", f"slicer_trim_step_v {STEP_V}", "slicer_noise_v 0.0017",
             "delay_s " + " ".join(f"{d:.9g}" for d in DELAYS)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_run_repeats_the_worst_case_and_compares(ctx):
    result = scan.run(ctx, params(ctx.workdir, "good"), CODES, {**INPUTS, **TRANSISTOR}, harness=STANDIN, words=512)
    assert result["scan_height_steps"] == 80.5 and result["scan_width_steps"] == 59
    assert result["scan_height_error_steps"] == pytest.approx(80.5 - 188.0 / 2.4)
    # the stand-in gives the noisy scan two steps less height
    assert result["scan_height_steps_noise"] == 78.5
    assert result["scan_height_error_steps_noise"] == pytest.approx(80.5 - 188.0 / 2.4 - 2)
    for folder in ("scan", "scan_quiet"):
        args = (ctx.workdir / folder / "args.txt").read_text().split()
        for arg in ["+scan=1", "+scan_words=512", "+tx_ppm=300", "+ref_phase_ps=4000", "+delay=65", "+ctle1=6",
                    "+ctle2=0", "+verilator+quiet"]:
            assert arg in args
        assert (ctx.workdir / folder / "scan.log").read_text().startswith(str(STANDIN))
    # both runs train on the same parameters, and only the rows' run drops the noise at the scan
    quiet = (ctx.workdir / "scan_quiet" / "args.txt").read_text().split()
    noisy = (ctx.workdir / "scan" / "args.txt").read_text().split()
    assert "+quiet_scan=1" in quiet and "+quiet_scan=1" not in noisy
    assert [arg for arg in quiet if arg.startswith("+params=")] == [arg for arg in noisy if arg.startswith("+params=")]


def test_run_writes_the_grid(ctx):
    grid = ctx.workdir / "grid.csv"
    scan.run_harness(ctx.workdir / "scan", params(ctx.workdir, "good"), INPUTS, STANDIN, grid=grid, grid_steps=(8, 4))
    args = (ctx.workdir / "scan" / "args.txt").read_text().split()
    assert f"+scan_grid={grid}" in args and "+grid_trim_step=8" in args and "+grid_delay_step=4" in args
    assert scan.read_grid(grid)[3][1, 1] == 0


def test_run_fails_on_a_missing_grid(ctx):
    with pytest.raises(SimulationError, match="no grid written"):
        scan.run_harness(ctx.workdir / "scan", params(ctx.workdir, "nogrid"), INPUTS, STANDIN, grid=ctx.workdir / "g.csv")


def test_run_fails_when_the_scan_trained_elsewhere(ctx):
    with pytest.raises(SimulationError, match="other band than the lane ran at"):
        scan.run(ctx, params(ctx.workdir, "otherband"), CODES, {**INPUTS, **TRANSISTOR}, harness=STANDIN)


@pytest.mark.parametrize("change, message", [
    (dict(trims={"td": [-1, 3, 0, -1], "te": [-1, 0, 0, -1], "tm": [2]}), "other td than"),
    (dict(trims={"td": [-1, 3, 0, -2], "te": [-1, 0, 0, -1], "tm": [3]}), "other tm than"),
    (dict(monitor_delay=64), "other monitor_delay than"),
])
def test_run_fails_on_other_trims(ctx, change, message):
    with pytest.raises(SimulationError, match=message):
        scan.run(ctx, params(ctx.workdir, "good"), {**CODES, **change}, {**INPUTS, **TRANSISTOR}, harness=STANDIN)


def test_a_harness_without_the_scan_fails(ctx):
    # the stand-in ignores +scan=1 here, as the harness did before the scan
    with pytest.raises(SimulationError, match="no scan_done"):
        scan.run(ctx, params(ctx.workdir, "noscan"), CODES, {**INPUTS, **TRANSISTOR}, harness=STANDIN)


@pytest.mark.parametrize("case, message", [
    ("crash", r"exit 1 \(%Error: rtl/margin_scan.sv:88: Assertion failed\)"),
    ("stderr", "unexpected output on stderr"),
])
def test_run_fails_on_a_bad_harness_run(ctx, case, message):
    with pytest.raises(SimulationError, match=message):
        scan.run(ctx, params(ctx.workdir, case), CODES, {**INPUTS, **TRANSISTOR}, harness=STANDIN)


def test_run_fails_without_harness_parameters_or_inputs(ctx):
    with pytest.raises(SimulationError, match="no training harness"):
        scan.run(ctx, params(ctx.workdir, "good"), CODES, INPUTS, harness=ctx.workdir / "Vtrain")
    with pytest.raises(SimulationError, match="no model parameters"):
        scan.run(ctx, ctx.workdir / "absent.txt", CODES, INPUTS, harness=STANDIN)
    with pytest.raises(SimulationError, match="no model_ctle2, model_delay_code, lock_worst_ppm"):
        scan.run(ctx, params(ctx.workdir, "good"), CODES, {"model_ctle1": 6}, harness=STANDIN)


# LANE BENCH

def test_a_failed_scan_leaves_the_lane_figures(ctx, monkeypatch, capsys):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import lane
    from rxbench import lanerun

    monkeypatch.setattr(lane, "fit_inputs", lambda ctx: {"demux_latency_ui": 3.0})
    monkeypatch.setattr(lane, "train", lambda ctx, figures, with_drift=True: (ctx.workdir / "p.txt", CODES, None, None, None))
    monkeypatch.setattr(lanerun, "run", lambda ctx, codes, params: {"bit_errors": 0})
    figures = lane.lane(ctx)
    assert figures == {"demux_latency_ui": 3.0, "bit_errors": 0}
    assert "SimulationError" in capsys.readouterr().err

    monkeypatch.setattr(scan, "run", lambda *args: {"scan_height_error_steps": 0.5})
    assert lane.lane(ctx)["scan_height_error_steps"] == 0.5
