import numpy as np
import pytest

from rxbench import retime
from rxbench.prbs import prbs


def pwl_points(line):
    values = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_input_changes_halfway_between_data_clock_edges():
    delay = 1.3e-9
    lines = retime.input_lines(1.8, delay)
    times, levels = pwl_points(next(line for line in lines if line.startswith("vsip ")))
    middles = (times[1::2] + times[2::2]) / 2
    cycles = (middles - retime.FIRST_EDGE - delay) / retime.RING + 0.5
    assert np.allclose(cycles, np.round(cycles), atol=1e-6)
    # each level holds over the data clock 0 edge of its own cycle and 1 UI either side
    edges = retime.FIRST_EDGE + delay + retime.RING * np.arange(retime.CYCLES)
    for offset in (-retime.UI, 0.0, retime.UI):
        sampled = np.interp(edges + offset, times, levels)
        assert np.allclose(sampled, retime.COMMON_MODE + retime.SWING / 2 * (2 * retime.bits() - 1))


def test_input_is_differential_about_the_common_mode():
    lines = retime.input_lines(1.8, 1.0e-9)
    _, positive = pwl_points(next(line for line in lines if line.startswith("vsip ")))
    _, negative = pwl_points(next(line for line in lines if line.startswith("vsin ")))
    assert np.allclose(positive + negative, 2 * retime.COMMON_MODE)
    assert np.allclose(np.abs(positive - negative), retime.SWING)


def test_a_slip_of_the_monitor_would_show():
    # the cycles after those left to settle, as the bench reads them
    bits = retime.bits()[retime.SETTLE_CYCLES:]
    for slip in (1, 2):
        assert np.count_nonzero(bits[slip:] != bits[:-slip]) >= 8
    assert not np.array_equal(retime.bits(), prbs(7, retime.CYCLES))


def test_deck_puts_the_monitor_at_its_code_and_the_data_at_the_middle(ctx):
    text = retime.deck(ctx, 127, 1.2e-9)
    assert all(f"vmdly{bit} mdly{bit} 0 1.8" in text for bit in range(7))
    assert "vdly6 dly6 0 1.8" in text and all(f"vdly{bit} dly{bit} 0 0" in text for bit in range(6))
    assert "xdm bk0 mck " in text and "xrm mp dck2 clk250 mq0 mq1 vdd_retime 0 retime" in text
    assert ".ic" not in text.lower() and "bypass" not in text.lower()


def test_average_current_over_a_window():
    t = np.linspace(0.0, 4e-9, 401)
    current = np.where(t < 2e-9, -1e-3, -3e-3)
    assert retime.average_current(t, current, 1e-9, 3e-9) == pytest.approx(2e-3, rel=1e-2)
    assert retime.average_current(t, current, 2.5e-9, 4e-9) == pytest.approx(3e-3, rel=1e-6)
    with pytest.raises(retime.spice.SimulationError, match="no current samples"):
        retime.average_current(t, current, 3e-9, 2e-9)
