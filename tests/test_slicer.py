import math

import numpy as np
import pytest

from rxbench import slicer, spice


def test_code_bits_are_twos_complement_over_eight_bits():
    assert slicer.code_bits(0) == 0
    assert slicer.code_bits(127) == 0x7F
    assert slicer.code_bits(-1) == 0xFF
    assert slicer.code_bits(-128) == 0x80
    assert slicer.code_bits(5) == 5


@pytest.mark.parametrize("code", [128, -129, 200])
def test_code_outside_the_trim_fails(code):
    with pytest.raises(ValueError):
        slicer.code_bits(code)


def test_points_are_read_by_name():
    text = "noise\npoint top = 2.250000e-01\npoint bottom = -2.3e-01\nmore noise\n"
    assert slicer.parse_points(text, ["top", "bottom"]) == {"top": 0.225, "bottom": -0.23}


@pytest.mark.parametrize(
    "text",
    [
        "point top = 0.2\n",
        "point top = 0.2\npoint bottom = nan-ish\n",
        "point top = 0.2\npoint top = 0.3\npoint bottom = -0.2\n",
        "point top = 0.2\npoint bottom = -0.2\npoint other = 0.1\n",
        "",
    ],
)
def test_missing_or_garbled_points_fail(text):
    with pytest.raises(spice.SimulationError):
        slicer.parse_points(text, ["top", "bottom"])


def found(after_one=-0.001, after_zero=0.003, near_low=-0.0078, near_high=0.0082, top=0.225, below_top=0.2225,
          bottom=-0.23, above_bottom=-0.2265):
    return dict(after_one=after_one, after_zero=after_zero, near_low=near_low, near_high=near_high, top=top,
                below_top=below_top, bottom=bottom, above_bottom=above_bottom)


def test_trim_summary_of_a_known_search():
    summary = slicer.trim_summary(found())
    assert summary["offset"] == pytest.approx(0.001)
    assert summary["hysteresis"] == pytest.approx(0.002)
    assert summary["step"] == pytest.approx(0.002)
    assert summary["end_step"] == pytest.approx(0.0035)
    assert summary["top"] == 0.225 and summary["bottom"] == -0.23


def test_hysteresis_is_a_magnitude_either_way():
    forward = slicer.trim_summary(found(after_one=-0.001, after_zero=0.003))
    reverse = slicer.trim_summary(found(after_one=0.003, after_zero=-0.001))
    assert forward["hysteresis"] == reverse["hysteresis"] == pytest.approx(0.002)


def test_largest_end_step_is_taken_from_either_end():
    high = slicer.trim_summary(found(below_top=0.221, above_bottom=-0.228))
    low = slicer.trim_summary(found(below_top=0.223, above_bottom=-0.226))
    assert high["end_step"] == pytest.approx(0.004)
    assert low["end_step"] == pytest.approx(0.004)


@pytest.mark.parametrize("change", [dict(below_top=0.226), dict(above_bottom=-0.231), dict(near_high=-0.009)])
def test_trim_that_steps_backwards_fails(change):
    with pytest.raises(spice.SimulationError):
        slicer.trim_summary(found(**change))


def test_sensitivity_from_a_known_time_constant():
    tau, large_time = 20e-12, 250e-12
    small_time = large_time + tau * math.log(10)
    value = slicer.sensitivity_v(large_time, small_time, 0.01, 0.001, 300e-12)
    assert value == pytest.approx(0.01 * math.exp(-50 / 20), rel=1e-9)


def test_sensitivity_above_the_large_input_when_it_resolves_late():
    tau = 20e-12
    value = slicer.sensitivity_v(320e-12, 320e-12 + tau * math.log(10), 0.01, 0.001, 300e-12)
    assert value == pytest.approx(0.01 * math.exp(1), rel=1e-9)


def test_sensitivity_needs_a_slower_small_input():
    with pytest.raises(spice.SimulationError):
        slicer.sensitivity_v(250e-12, 240e-12)


def wave(delays, vdd=1.8, cycles=4):
    """Clock edges at the bench's edges, each output crossing mid-rail its delay later, alternating."""
    t = np.arange(0, slicer.FIRST_EDGE + cycles * slicer.PERIOD, 1e-12)
    clock = np.zeros_like(t)
    qp = np.zeros_like(t)
    for n, edge in enumerate(slicer.rising_edges(cycles)):
        clock[(t >= edge) & (t < edge + slicer.PERIOD / 2)] = vdd
        if n:
            rise = edge + delays[n - 1]
            level = vdd if n % 2 else 0.0
            qp[(t >= rise) & (t < edge + slicer.PERIOD)] = level
            qp[(t >= edge) & (t < rise)] = vdd - level
    return {"time": t, "v(clk)": clock, "v(qp)": qp, "v(qn)": vdd - qp}


def test_resolve_time_is_the_slowest_cycle():
    early_first = slicer.resolve_time(wave([100e-12, 180e-12, 140e-12]), 1.8, 4)
    late_first = slicer.resolve_time(wave([180e-12, 100e-12, 140e-12]), 1.8, 4)
    assert early_first == pytest.approx(180e-12, abs=2e-12)
    assert late_first == pytest.approx(180e-12, abs=2e-12)


def test_dip_that_comes_back_is_not_the_decision():
    data = wave([100e-12, 180e-12, 140e-12])
    t = data["time"]
    edge = slicer.rising_edges(4)[3]
    dip = (t >= edge + 40e-12) & (t < edge + 60e-12)
    data["v(qn)"][dip] = 1.8 - data["v(qn)"][dip]
    assert slicer.resolve_time(data, 1.8, 4) == pytest.approx(180e-12, abs=2e-12)
    late = (t >= edge + 200e-12) & (t < edge + 220e-12)
    data["v(qp)"][late] = 1.8 - data["v(qp)"][late]
    assert slicer.resolve_time(data, 1.8, 4) == pytest.approx(220e-12, abs=2e-12)


def test_output_that_flips_back_fails():
    data = wave([100e-12, 180e-12, 140e-12])
    t = data["time"]
    edge = slicer.rising_edges(4)[2]
    back = (t >= edge + 300e-12) & (t < edge + slicer.PERIOD / 2 + 10e-12)
    data["v(qp)"][back] = 1.8 - data["v(qp)"][back]
    with pytest.raises(spice.SimulationError):
        slicer.resolve_time(data, 1.8, 4)


def test_output_that_never_switches_fails():
    data = wave([100e-12, 180e-12, 140e-12])
    data["v(qp)"] = np.zeros_like(data["time"])
    data["v(qn)"] = np.zeros_like(data["time"])
    with pytest.raises(spice.SimulationError):
        slicer.resolve_time(data, 1.8, 4)


class Supply:
    vdd = 1.8


def test_search_deck_sets_every_trim_bit_of_a_negative_code():
    text = slicer.search_deck(Supply, 1.2, [("bottom", -127, 1, -0.45, -0.1)])
    levels = {line.split()[1]: line.split()[-1] for line in text.splitlines() if line.startswith("alter vt")}
    assert levels == {"vt0": "1.8", **{f"vt{k}": "0" for k in range(1, 7)}, "vt7": "1.8"}
    assert 'echo "point bottom = $&found"' in text
    assert "alter vprevious dc = 1" in text


# RESOLUTION ROW
def test_decide_deck_loses_title_cell_includes_and_end():
    text = "Title line\nvdd vdd 0 {vdd}\n.include $ROOT/cells/demux.spice\n.INCLUDE $root/cells/x.spice\n.control\nprint a\n.endc\n\n.end\n"
    body = slicer.decide_body(text)
    assert body.splitlines() == ["vdd vdd 0 {vdd}", ".control", "print a", ".endc"]


def test_committed_decide_deck_keeps_its_figure():
    body = slicer.decide_body(slicer.DECIDE_DECK.read_text())
    assert "print resolution_ps" in body and "$ROOT" not in body and "Slicer resolution" not in body


def test_printed_value_is_read_by_name():
    text = "clock2 = 2.500200e-09\nresolution_ps = 2.056040e+02\nresolution_positive_ps = 2.0e+02\n"
    assert slicer.printed_value(text, "resolution_ps") == pytest.approx(205.604)


@pytest.mark.parametrize("text", ["", "resolution_ps = 1\nresolution_ps = 2\n", "resolution_ps = nan-ish\n",
                                  "resolution_positive_ps = 2\n"])
def test_missing_or_garbled_resolution_fails(text):
    with pytest.raises(spice.SimulationError):
        slicer.printed_value(text, "resolution_ps")
