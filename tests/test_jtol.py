import math
from pathlib import Path

import numpy as np
import pytest

from rxbench import jtol, model_fit, pulse
from rxbench.spice import SimulationError

CASES = Path(__file__).resolve().parent / "cases"
GOOD = (CASES / "jtol_good.txt").read_text()
STANDIN = CASES / "jtol_standin.py"
PARAMS = CASES / "jtol_params.txt"
UI = 500e-12
BUDGET = model_fit.load_budget()


def pulses_of(t, victim):
    zero = np.zeros_like(victim)
    return pulse.Pulses(t=t, victim={(0, 0): victim}, aggressor={lane: {(0, 0): zero} for lane in pulse.AGGRESSORS},
                        bulk_delay=0.0)


# PARSER

def test_parse_good_output():
    figures = jtol.parse(GOOD)
    assert figures["early_ui"] == -0.448186 and figures["late_ui"] == 0.267159
    assert figures["bits"] == 8000 and figures["bit_errors"] == 0
    assert set(figures) == set(jtol.FIGURES)


@pytest.mark.parametrize("name", ["early_ui", "bit_errors", "crossing_ps"])
def test_parse_fails_on_a_missing_figure(name):
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith(name + " "))
    with pytest.raises(SimulationError, match=f"no {name}"):
        jtol.parse(text)


@pytest.mark.parametrize("line", ["late_ui: 0.2", "bits = many", "%Warning: phase recorder overflow"])
def test_parse_fails_on_garbled_output(line):
    with pytest.raises(SimulationError, match="unparsed line"):
        jtol.parse(GOOD + line + "\n")


def test_parse_fails_when_never_locked():
    with pytest.raises(SimulationError, match="never locked"):
        jtol.parse(GOOD.replace("locked = 1\nheld", "locked = 0\nheld"))


@pytest.mark.parametrize("early, late", [("0.3", "0.2"), ("-0.6", "0.2"), ("-0.1", "0.51")])
def test_parse_fails_on_a_phase_error_out_of_order_or_range(early, late):
    text = GOOD.replace("early_ui = -0.448186", f"early_ui = {early}").replace("late_ui = 0.267159", f"late_ui = {late}")
    with pytest.raises(SimulationError, match="not an interval"):
        jtol.parse(text)


def test_parse_fails_on_a_fractional_count():
    with pytest.raises(SimulationError, match="not a whole number"):
        jtol.parse(GOOD.replace("bit_errors = 0", "bit_errors = 0.5"))


def test_parse_fails_on_an_empty_output():
    with pytest.raises(SimulationError, match="no lock_time_us"):
        jtol.parse("")


# ERROR RATE AND BATHTUB

def test_noise_error_rate_with_one_post_cursor():
    t = np.arange(-500, 1501) * 1e-12
    victim = np.where((t >= 0) & (t < UI), 0.010, 0.0) + np.where((t >= UI) & (t < 2 * UI), 0.003, 0.0)
    rate = jtol.noise_error_rate(BUDGET, pulses_of(t, victim), (0, 0), 250e-12, 1e-3, UI)
    # half the bits see 13 mV, half 7 mV, and a bit is lost on one side of the slicer
    expected = 0.25 * math.erfc(13 / math.sqrt(2)) + 0.25 * math.erfc(7 / math.sqrt(2))
    assert rate == pytest.approx(expected, rel=1e-3)


def rectangle():
    t = np.arange(-2000, 4001) * 0.25e-12
    return pulses_of(t, np.where((t >= 0) & (t < UI), 0.1, 0.0))


def test_bathtub_walls_follow_the_jitter():
    # The crossing is put half a grid step late, so that the pulse's hard edge falls between two
    # grid phases, at -0.001 UI, and the wall does not depend on which side takes it.
    sigma = 0.02
    wall = -jtol.PHASE_STEP / 2
    phases, rates = jtol.bathtub(BUDGET, rectangle(), (0, 0), -wall * UI, UI, 1e-3, sigma * UI)

    def expected(phase):
        return (0.25 * math.erfc((phase - wall) / (sigma * math.sqrt(2)))
                + 0.25 * math.erfc((1 + wall - phase) / (sigma * math.sqrt(2))))

    for phase in (0.06, 0.10, 0.138, 0.86, 0.94):
        assert jtol.rate_at(phases, rates, phase) == pytest.approx(expected(phase), rel=0.05)
    reach = 6.9372 * sigma                 # 0.25 erfc(x / sqrt 2) = 1e-12
    left, right = jtol.opening(phases, rates, 1e-12)
    assert wall + reach <= left <= wall + reach + jtol.PHASE_STEP
    assert 1 + wall - reach - jtol.PHASE_STEP <= right <= 1 + wall - reach


def test_rate_off_the_grid_is_a_coin_toss():
    phases = np.linspace(-0.25, 1.25, 751)
    rates = np.full(phases.size, 1e-30)
    assert jtol.rate_at(phases, rates, 1.3) == 0.5
    assert jtol.rate_at(phases, rates, 0.5) == pytest.approx(1e-30)


def test_opening_of_a_closed_eye_is_a_point():
    phases = np.linspace(0, 1, 11)
    rates = np.full(11, 1e-3)
    rates[4] = 1e-4
    assert jtol.opening(phases, rates, 1e-12) == (phases[4], phases[4])


def test_sampling_phase_follows_the_delay_code():
    delays = 100e-12 + 2e-12 * (np.arange(128) - 64)
    assert jtol.sampling_phase(delays, 70, UI) == pytest.approx(0.524)
    assert jtol.sampling_phase(delays, 58, UI) == pytest.approx(0.476)


# ESTIMATE, WORST AND SEARCH

def v_bathtub():
    phases = np.linspace(-0.25, 1.25, 751)
    return phases, 10 ** (-30 * (1 - np.abs(phases - 0.5) / 0.5))


@pytest.mark.parametrize("early, late, log_rate", [(-0.3, 0.1, -13.2), (-0.1, 0.3, -10.8)])
def test_estimate_takes_the_worse_side(early, late, log_rate):
    phases, rates = v_bathtub()
    rate = jtol.estimate({"early_ui": early, "late_ui": late}, phases, rates, 0.52)
    assert math.log10(rate) == pytest.approx(log_rate, abs=0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_errors_then_rate_in_either_order(order):
    cases = [{"name": "quiet", "bit_errors": 0, "rate": 1e-14}, {"name": "loud", "bit_errors": 0, "rate": 3e-13}]
    assert jtol.worst(cases[::order])["name"] == "loud"
    cases = [{"name": "slipped", "bit_errors": 4, "rate": 1e-20}, {"name": "loud", "bit_errors": 0, "rate": 3e-13}]
    assert jtol.worst(cases[::order])["name"] == "slipped"


def test_passes_needs_the_lock_no_errors_and_the_rate():
    good = {"held_lock": 1, "bit_errors": 0, "rate": 1e-13}
    assert jtol.passes(good, 1e-12)
    assert not jtol.passes({**good, "held_lock": 0}, 1e-12)
    assert not jtol.passes({**good, "bit_errors": 1}, 1e-12)
    assert not jtol.passes({**good, "rate": 2e-12}, 1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_tolerated_in_either_order(order):
    results = [(0.0, True), (0.5, True), (0.75, False), (0.625, True), (0.6875, False), (0.9, True)]
    assert jtol.tolerated(results[::order]) == 0.625


def test_search_bisects_to_the_threshold():
    tried = []

    def trial(amplitude):
        tried.append(amplitude)
        return amplitude <= 0.617

    amplitude, results = jtol.search(trial)
    assert amplitude == 0.609375
    assert len(tried) == 2 + jtol.HALVINGS and tried[:2] == [0.0, jtol.HIGH_UIPP]
    assert len(results) == len(tried)


def test_search_stops_at_the_ends():
    assert jtol.search(lambda amplitude: False)[0] == 0.0
    assert len(jtol.search(lambda amplitude: False)[1]) == 1
    assert jtol.search(lambda amplitude: True)[0] == jtol.HIGH_UIPP


# HARNESS RUNS, WITH A STAND-IN HARNESS

def params(folder, mode):
    path = folder / f"params_{mode}.txt"
    path.write_text(f"# {mode}\n" + PARAMS.read_text())
    return path


def test_run_is_limited_by_the_slower_offset(ctx):
    figures = jtol.run(ctx, params(ctx.workdir, "good"), (3, 3), 70, 1e-3, 10e-12, harness=STANDIN)
    # the stand-in slips above 0.65 UIpp at -300 ppm, and the eye is wide open up to there
    assert figures["jtol_1mhz_uipp"] == 0.640625
    assert figures["jtol_tracking_early_ui"] == pytest.approx(-0.05 - 0.35 * 0.640625, abs=1e-6)
    assert figures["jtol_tracking_error_ui"] == pytest.approx(0.05 + 0.35 * 0.640625, abs=1e-6)
    assert figures["jtol_sampling_phase_ui"] == pytest.approx(0.524)
    assert figures["jtol_runs"] == 2 * (2 + jtol.HALVINGS)
    assert figures["jtol_bits"] == 2 * 16064 and figures["jtol_bit_errors"] == 0
    assert figures["jtol_rj_rms_ps"] == pytest.approx(10.0) and figures["jtol_noise_mv"] == pytest.approx(1.0)
    assert figures["jtol_ber_log10"] < -12


def test_run_is_limited_by_the_eye(ctx):
    figures = jtol.run(ctx, params(ctx.workdir, "wide"), (3, 3), 70, 1e-3, 10e-12, harness=STANDIN)
    amplitude, left = figures["jtol_1mhz_uipp"], figures["jtol_eye_left_ui"]
    assert figures["jtol_ber_log10"] <= -12 and figures["jtol_bit_errors"] == 0
    # the earliest sample, 0.474 - 0.6 A UI from the crossing, stays inside the eye, and one step more leaves it
    assert 0.474 - 0.6 * amplitude >= left - jtol.PHASE_STEP
    assert 0.474 - 0.6 * (amplitude + jtol.HIGH_UIPP / 2 ** jtol.HALVINGS) < left + jtol.PHASE_STEP


@pytest.mark.parametrize("mode, message", [
    ("nolock", "never locked"),
    ("crash", r"exit 1 \(%Error: tb/jtol.sv:61: Assertion failed\)"),
    ("garbled", "unparsed line"),
    ("missing", "no bits"),
])
def test_run_fails_on_a_bad_harness(ctx, mode, message):
    with pytest.raises(SimulationError, match=message):
        jtol.run(ctx, params(ctx.workdir, mode), (3, 3), 70, 1e-3, 10e-12, harness=STANDIN)


def test_run_fails_without_the_harness(ctx):
    with pytest.raises(SimulationError, match="no jitter-tolerance harness"):
        jtol.run(ctx, params(ctx.workdir, "good"), (3, 3), 70, 1e-3, 10e-12, harness=ctx.workdir / "Vjtol")


def test_run_fails_on_parameters_for_another_code(ctx):
    with pytest.raises(SimulationError, match="not \\(6, 0\\)"):
        jtol.run(ctx, params(ctx.workdir, "good"), (6, 0), 70, 1e-3, 10e-12, harness=STANDIN)
