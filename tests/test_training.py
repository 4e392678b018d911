from pathlib import Path

import pytest

from rxbench import training
from rxbench.spice import SimulationError

CASES = Path(__file__).resolve().parent / "cases"
GOOD = (CASES / "train_good.txt").read_text()
STANDIN = CASES / "train_standin.py"


# PARSER

def test_parse_good_output():
    figures = training.parse(GOOD)
    assert figures["lock_time_us"] == 41.25
    assert figures["trim_e2"] == -7
    assert figures["ctle1"] == 5 and figures["ctle2"] == 1
    assert figures["clk250_max_mhz"] == 262.375
    assert set(figures) == set(training.FIGURES)


@pytest.mark.parametrize("name", ["lock_time_us", "trim_d3", "ctle2", "trim_m", "monitor_delay"])
def test_parse_fails_on_a_missing_figure(name):
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith(name + " "))
    with pytest.raises(SimulationError, match=f"no {name}"):
        training.parse(text)


@pytest.mark.parametrize("line", [
    "lock_time_us: 41.25",
    "%Warning: model clipped the fine code",
    "band = seven",
    "locked = 1 1",
])
def test_parse_fails_on_garbled_output(line):
    with pytest.raises(SimulationError, match="unparsed line"):
        training.parse(GOOD + line + "\n")


def test_parse_fails_on_a_repeated_figure():
    with pytest.raises(SimulationError, match="printed twice"):
        training.parse(GOOD + "band = 8\n")


def test_parse_fails_on_a_fractional_code():
    with pytest.raises(SimulationError, match="not a whole number"):
        training.parse(GOOD.replace("fine = 131", "fine = 131.5"))


def test_parse_fails_when_clk250_never_ran():
    with pytest.raises(SimulationError, match="clk250 never ran"):
        training.parse(GOOD.replace("clk250_max_mhz = 262.375", "clk250_max_mhz = 0.000"))


def test_parse_fails_on_an_empty_output():
    with pytest.raises(SimulationError, match="no lock_time_us"):
        training.parse("")


# CASES AND THE WORST RUN

def test_cases_cover_both_offsets_at_four_phases():
    runs = training.cases()
    assert len(runs) == 8
    assert {ppm for ppm, _ in runs} == {300.0, -300.0}
    assert sorted({phase for _, phase in runs}) == [0.0, 4000.0, 8000.0, 12000.0]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_longest_lock_in_either_order(order):
    results = [("fast", {"lock_time_us": 31.0}, None), ("slow", {"lock_time_us": 47.5}, None)][::order]
    assert training.worst(results)[0] == "slow"


# HARNESS RUNS, WITH A STAND-IN HARNESS

def params(tmp_path, mode):
    path = tmp_path / "model_params.txt"
    path.write_text(mode + "\n")
    return path


def test_train_returns_the_worst_run(ctx):
    summary, codes, trace = training.train(ctx, params(ctx.workdir, "good"), (5, 1), 70, harness=STANDIN)
    # lock grows with phase and is 2 us later at -300 ppm in the stand-in
    assert summary["lock_time_us"] == pytest.approx(44.0)
    assert summary["lock_worst_ppm"] == -300 and summary["lock_worst_ref_phase_ps"] == 12000
    assert summary["lock_failed_runs"] == 0 and summary["lock_runs"] == 8
    # the ceiling is the highest of every run, not the worst lock's
    assert summary["training_clk250_max_mhz"] == pytest.approx(268.0)
    assert codes["band"] == 8 and codes["fine"] == 120 and codes["delay"] == 70
    assert codes["ctle1"] == 5 and codes["ctle2"] == 1
    assert codes["trims"]["td"] == [-2, -1, 0, 1] and codes["trims"]["te"] == [2, 1, 0, -1]
    assert codes["trims"]["tm"] == [-4] and codes["monitor_delay"] == 70
    assert summary["lock_trim_m"] == -4 and summary["lock_monitor_delay"] == 70
    assert trace.is_file() and trace.read_text().startswith("time_us,state,band,fine,phase_error_ui")


def test_train_counts_a_run_that_never_locks(ctx):
    summary, _, _ = training.train(ctx, params(ctx.workdir, "nolock"), (5, 1), 64, harness=STANDIN)
    assert summary["lock_time_us"] == training.LIMIT_US
    assert summary["lock_failed_runs"] == 1


def test_train_fails_on_a_crash(ctx):
    with pytest.raises(SimulationError, match=r"exit 1 \(%Error: tb/train.sv:54: Assertion failed\)"):
        training.train(ctx, params(ctx.workdir, "crash"), (5, 1), 64, harness=STANDIN)


def test_train_fails_on_a_garbled_line(ctx):
    with pytest.raises(SimulationError, match="unparsed line"):
        training.train(ctx, params(ctx.workdir, "garbled"), (5, 1), 64, harness=STANDIN)


def test_train_fails_without_the_harness(ctx):
    with pytest.raises(SimulationError, match="no training harness"):
        training.train(ctx, params(ctx.workdir, "good"), (5, 1), 64, harness=ctx.workdir / "Vtrain")


def test_train_fails_without_parameters(ctx):
    with pytest.raises(SimulationError, match="no model parameters"):
        training.train(ctx, ctx.workdir / "absent.txt", (5, 1), 64, harness=STANDIN)


def test_parse_fails_on_verilator_s_closing_report():
    report = "- S i m u l a t i o n   R e p o r t: Verilator 5.046 2026-02-28\n"
    with pytest.raises(SimulationError, match="unparsed line"):
        training.parse(GOOD + report)
