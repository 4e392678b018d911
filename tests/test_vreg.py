from pathlib import Path

import numpy as np
import pytest

from rxbench import spice, vreg
from rxbench.vreg import (drift_pct, least_rejection_db, rejection_at_db, start_time, step_response, step_sequence,
                          step_wave)

CASES = Path(__file__).resolve().parent / "cases" / "vreg"
FREQ = np.logspace(3, 7, 81)


# DRIFT

@pytest.mark.parametrize("levels", [[1.49, 1.50, 1.51], [1.51, 1.50, 1.49]])
def test_drift_is_half_the_spread_over_the_mean_in_both_orders(levels):
    assert drift_pct(levels) == pytest.approx(0.02 / 3.0 * 100, rel=1e-9)


def test_drift_fails_on_a_missing_or_dead_level():
    with pytest.raises(ValueError, match="NaN"):
        drift_pct([1.5, np.nan])
    with pytest.raises(ValueError, match="at or below zero"):
        drift_pct([1.5, 0.0])
    with pytest.raises(ValueError, match="empty"):
        drift_pct([])


# SUPPLY REJECTION

def first_order(corner, floor_db=-50.0):
    """vdb(out) of a rejection that falls off above a corner frequency, from floor_db at DC."""
    return floor_db + 10 * np.log10(1 + (FREQ / corner) ** 2)


def test_least_rejection_of_a_first_order_rise():
    gain = first_order(1e5)
    expected = 50.0 - 10 * np.log10(1 + (1e7 / 1e5) ** 2)
    assert least_rejection_db(FREQ, gain) == pytest.approx(expected, abs=1e-9)
    assert rejection_at_db(FREQ, gain, 1e6) == pytest.approx(50.0 - 10 * np.log10(101), abs=1e-6)


@pytest.mark.parametrize("peak_at", [0, -1])
def test_least_rejection_finds_the_worst_point_at_either_end(peak_at):
    gain = np.full(FREQ.size, -45.0)
    gain[peak_at] = -12.0
    assert least_rejection_db(FREQ, gain) == pytest.approx(12.0)


def test_a_peak_outside_the_band_is_left_out():
    freq = np.logspace(3, 8, 101)
    gain = np.full(freq.size, -40.0)
    gain[-1] = -3.0
    assert least_rejection_db(freq, gain) == pytest.approx(40.0)


def test_rejection_at_interpolates_on_log_frequency():
    freq = np.array([1e6, 1e7])
    assert rejection_at_db(freq, np.array([-40.0, -20.0]), 10 ** 6.5) == pytest.approx(30.0)


def test_rejection_fails_on_a_short_sweep_or_a_garbled_curve():
    with pytest.raises(ValueError, match="does not cover"):
        least_rejection_db(FREQ[FREQ < 5e6], np.zeros(int(np.sum(FREQ < 5e6))))
    with pytest.raises(ValueError, match="outside"):
        rejection_at_db(FREQ, np.zeros(FREQ.size), 20e6)
    with pytest.raises(ValueError, match="samples against"):
        least_rejection_db(FREQ, np.zeros(FREQ.size - 1))
    with pytest.raises(ValueError, match="NaN"):
        least_rejection_db(FREQ, np.where(FREQ > 1e5, np.nan, -40.0))


# LOAD STEP

def ringing(decay_per_lobe, first=-0.5, period=40e-9, start=1e-6, stop=3e-6, offset=0.4e-3):
    """A step response that rings down from first, each lobe decay_per_lobe of the one before,
    with the level before the step offset from the final one."""
    t = np.arange(0.0, stop + 1e-12, 0.1e-9)
    tau = period / 2 / np.log(1 / decay_per_lobe)
    after = t - start
    v = np.where(after < 0, 1.5 + offset, 1.5 + first * np.exp(-after / tau) * np.sin(2 * np.pi * after / period)
                 / np.exp(-period / 4 / tau))
    return t, v


@pytest.mark.parametrize("decay, overshoots", [(0.5, 3), (0.2, 1)])
def test_overshoots_are_counted_against_the_first_excursion(decay, overshoots):
    t, v = ringing(decay)
    found = step_response(t, v, 1e-6, 3e-6)
    assert found["overshoots"] == overshoots
    # the damped sine peaks a little before its quarter period, above the nominal first lobe
    assert found["peak"] == pytest.approx(-0.5, rel=0.15)
    assert found["final"] == pytest.approx(1.5, abs=1e-6)


def test_settling_time_of_a_known_decay():
    t, v = ringing(0.2)
    # lobes of 0.5, 0.1, 0.02 and 0.004 V end at 20, 40, 60 and 80 ns, so the 3.2 mV band is left last in the fourth
    settle = step_response(t, v, 1e-6, 3e-6)["settle"]
    assert 60e-9 < settle < 80e-9


def test_a_step_with_no_response_or_too_few_samples_fails():
    t = np.linspace(0, 3e-6, 3001)
    with pytest.raises(ValueError, match="no response"):
        step_response(t, np.full(t.size, 1.5), 1e-6, 3e-6)
    with pytest.raises(ValueError, match="samples between"):
        step_response(t[:10], np.full(10, 1.5), 1e-6, 3e-6)


def test_step_sequence_puts_a_small_step_on_both_loads_around_the_large_one():
    levels, kinds = step_sequence(0.1e-3, 1.0e-3, 60e-6)
    assert levels == pytest.approx([0.1e-3, 0.16e-3, 0.1e-3, 1.0e-3, 1.06e-3, 1.0e-3, 0.1e-3])
    assert kinds == ["small", "small", "large", "small", "small", "large"]
    steps = np.diff(levels)
    assert np.abs(steps[[kind == "small" for kind in kinds]]) == pytest.approx([60e-6] * 4)


def test_step_wave_holds_each_level_and_ramps_over_the_edge():
    wave = step_wave([1e-4, 1e-3, 1e-4], hold=1e-6, edge=1e-9)
    numbers = [float(word) for word in wave[len("pwl("):-1].split()]
    times, loads = numbers[0::2], numbers[1::2]
    assert times == pytest.approx([0, 1e-6, 1.001e-6, 2e-6, 2.001e-6])
    assert loads == pytest.approx([1e-4, 1e-4, 1e-3, 1e-3, 1e-4])
    assert np.all(np.diff(times) > 0)


def test_each_edge_of_the_sequence_is_measured_in_its_own_window():
    levels, kinds = step_sequence(0.1e-3, 1.0e-3, 60e-6)
    hold, tau = 1e-6, 5e-9
    t = np.arange(0.0, len(levels) * hold + 1e-12, 0.2e-9)
    # each load change dips the rail by 20 ohm times the change at tau after its edge, then recovers
    v = np.full(t.size, 1.6)
    for index in range(1, len(levels)):
        x = np.clip(t - index * hold, 0.0, None) / tau
        v -= 20.0 * (levels[index] - levels[index - 1]) * x * np.exp(1.0 - x)
    found = [step_response(t, v, index * hold, (index + 1) * hold) for index in range(1, len(levels))]
    assert [edge["peak"] for edge in found] == pytest.approx([-1.2e-3, 1.2e-3, -18e-3, -1.2e-3, 1.2e-3, 18e-3], rel=1e-3)
    # the large edge leaves the 3.2 mV band where x * exp(1 - x) falls to 3.2 / 18 past its peak
    x = np.linspace(1.0, 20.0, 200001)
    leaves = x[np.flatnonzero(x * np.exp(1.0 - x) > 3.2 / 18)[-1]] * tau
    assert found[2]["settle"] == pytest.approx(leaves, abs=0.3e-9)
    assert [edge["settle"] for edge in found[:2]] == [0.0, 0.0]


# START-UP

def test_start_time_of_an_exponential_rise():
    t = np.linspace(0, 10e-6, 100001)
    v = 1.5 * (1 - np.exp(-t / 0.3e-6))
    assert start_time(t, v, 1.5) == pytest.approx(0.3e-6 * np.log(100), abs=2e-10)


def test_a_rail_that_never_settles_fails():
    t = np.linspace(0, 10e-6, 1001)
    with pytest.raises(ValueError, match="still outside"):
        start_time(t, 1.5 * t / t[-1], 1.6)
    with pytest.raises(ValueError, match="positive"):
        start_time(t, np.zeros(t.size), 0.0)


# DC LEVEL FILE

POINTS = [(27, 1.8, 0.3e-3), (27, 1.8, 1e-3), (27, 1.8, 2.5e-3)]


def test_levels_and_own_current_are_read_in_order():
    rows = vreg.read_levels(CASES / "levels_good.txt", POINTS)
    assert [row["level"] for row in rows] == [1.49658, 1.49615, 1.501]
    assert rows[1]["own"] == pytest.approx(0.00113917 - 1e-3, abs=1e-12)


@pytest.mark.parametrize("case, words", [("levels_missing", "2 operating points for 3"),
                                         ("levels_garbled", "unreadable point"), ("absent", "no level file")])
def test_a_missing_or_garbled_level_file_fails(case, words):
    with pytest.raises(spice.SimulationError, match=words):
        vreg.read_levels(CASES / f"{case}.txt", POINTS)


# SUPPLY RAMPS

def test_rail_error_is_read_at_the_release_instant():
    t = np.linspace(0, 4e-6, 4001)
    v = np.where(t < 2e-6, 1.0, 1.6 + 8e-3 * (t - 2e-6) / 2e-6)  # 1.0 V, then 1.600 to 1.608 V
    assert vreg.rail_error_pct(t, v, 3e-6, 1.6) == pytest.approx(0.25, abs=1e-6)
    assert vreg.rail_error_pct(t, v, 1e-6, 1.6) == pytest.approx(37.5, abs=1e-6)


@pytest.mark.parametrize("rail", [1.584, 1.616])
def test_rail_error_counts_either_side_of_the_level(rail):
    t = np.linspace(0, 1e-6, 11)
    assert vreg.rail_error_pct(t, np.full(t.size, rail), 0.5e-6, 1.6) == pytest.approx(1.0, abs=1e-9)


def test_rail_error_fails_outside_the_run_or_on_a_garbled_rail():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError, match="outside the run"):
        vreg.rail_error_pct(t, np.full(t.size, 1.6), 2e-6, 1.6)
    with pytest.raises(ValueError, match="NaN"):
        vreg.rail_error_pct(t, np.where(t > 0.5e-6, np.nan, 1.6), 0.2e-6, 1.6)
    with pytest.raises(ValueError, match="positive"):
        vreg.rail_error_pct(t, np.full(t.size, 1.6), 0.5e-6, 0.0)


def test_ramp_labels_name_each_ramp_in_its_own_unit():
    assert [vreg.ramp_label(ramp) for ramp in (100e-9, 50e-6, 1e-3)] == ["100ns", "50us", "1ms"]
    with pytest.raises(ValueError, match="shorter than 1 ns"):
        vreg.ramp_label(1e-10)


@pytest.mark.parametrize("order", [1, -1])
def test_ramp_figures_take_the_worst_temperature_of_each_ramp(order):
    runs = [((-40, 1e-3), 33.4), ((125, 1e-3), 0.2), ((-40, 100e-9), 0.1), ((125, 100e-9), 0.3), ((27, 50e-6), 5.0)]
    figures = vreg.ramp_figures(dict(runs[::order]))
    assert figures == {"vreg_ramp_error_pct": 33.4, "vreg_ramp_100ns_error_pct": 0.3, "vreg_ramp_50us_error_pct": 5.0,
                       "vreg_ramp_1ms_error_pct": 33.4}


def test_ramp_figures_fail_without_runs():
    with pytest.raises(ValueError, match="no ramp runs"):
        vreg.ramp_figures({})
