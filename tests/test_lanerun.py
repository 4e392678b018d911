import copy
from pathlib import Path

import numpy as np
import pytest

from rxbench import cells, follower, lanerun
from rxbench.prbs import prbs

ROOT = Path(__file__).resolve().parents[1]
UI = 500e-12
LANE_UI = 508e-12
CODES = dict(band=7, fine=169, ctle1=3, ctle2=5, delay=32, mute=0, trims={"td": [0] * 4, "te": [0] * 4, "tm": [-3]},
             monitor_delay=70, ui=UI)


def clocks(skew=(0.0, 0.0, 0.0, 0.0)):
    """Edge clocks of a ring at LANE_UI with each clock skewed by its own amount."""
    stop, _ = lanerun.plan(UI)
    index = np.arange(int(stop / LANE_UI) + 8)
    times = 0.37e-9 + LANE_UI * index + np.asarray(skew)[index % 4]
    return [times[k::4].tolist() for k in range(4)]


def test_clock_skews_find_each_clock_in_both_orders():
    skew = (3e-12, -5e-12, 0.0, 2e-12)
    found = lanerun.clock_skews(clocks(skew))
    assert np.allclose(found, np.asarray(skew) - np.mean(skew), atol=0.05e-12)
    found = lanerun.clock_skews(clocks(skew[::-1]))
    assert np.allclose(found, np.asarray(skew[::-1]) - np.mean(skew), atol=0.05e-12)


def test_clock_skews_need_edges_after_the_switch():
    short = [[t for t in edges if t < lanerun.SWITCH] for edges in clocks()]
    with pytest.raises(lanerun.spice.SimulationError, match="skew"):
        lanerun.clock_skews(short)


def test_follow_error_is_the_worst_boundary():
    clock = 1e-9 + 4 * UI * np.arange(10)
    offsets = follower.offsets(UI, 1.4e-9)
    places = np.sort((clock[:, None] + offsets[None, :]).ravel())
    assert lanerun.follow_error(clock, places, offsets, 0.0) == pytest.approx(0.0, abs=1e-18)
    moved = places.copy()
    moved[7] += 2e-12
    moved[20] -= 1e-12
    assert lanerun.follow_error(clock, moved, offsets, 0.0) == pytest.approx(2e-12, rel=1e-6)
    swapped = places.copy()
    swapped[7] += 1e-12
    swapped[20] -= 2e-12
    assert lanerun.follow_error(clock, swapped, offsets, 0.0) == pytest.approx(2e-12, rel=1e-6)
    # a boundary before the transmitter follows is not judged
    assert lanerun.follow_error(clock, moved, offsets, places[8]) == pytest.approx(1e-12, rel=1e-6)
    with pytest.raises(lanerun.spice.SimulationError):
        lanerun.follow_error(clock, moved, offsets, places[-1])


def test_plan_covers_the_words_at_a_slow_ring():
    stop, victim = lanerun.plan(UI)
    assert stop > lanerun.SETTLE + (lanerun.WORDS * 8 + 1) * UI * 1.02
    assert victim.size * UI > stop - lanerun.START
    assert lanerun.WORDS * 8 >= 127
    assert lanerun.SWITCH < lanerun.EARLY_STOP < stop


def test_deck_has_no_device_bypass_and_says_how_it_starts(ctx):
    text = lanerun.deck(ctx, CODES, "* transmitter", 20e-9, ["Pass 9 is a test."])
    options = [line for line in text.lower().splitlines() if line.startswith(".option")]
    assert options and not any("bypass" in line for line in options)
    assert ".ic" not in text.lower() and ".nodeset" not in text.lower()
    assert "* Pass 9 is a test." in text
    # reset asserted in the operating point and released before the transmitter follows the ring
    assert f"vrst rst 0 pwl(0 {ctx.vdd} {lanerun.RESET_RELEASE:.4g} {ctx.vdd}" in text
    assert lanerun.START < lanerun.RESET_RELEASE < lanerun.SWITCH


def test_compared_pass_fits_the_counter():
    stop, victim = lanerun.plan(UI)
    assert int(np.ceil((stop - lanerun.START) / UI * 1.1)) + 16 < 2 ** follower.COUNT_BITS
    assert victim.size >= int(np.ceil((stop - lanerun.START) / UI * 1.1)) + 16


def test_lane_ports_follow_the_lane_cell():
    ports = [port.lower() for port in cells.subckt("rx_lane", ROOT)[0]]
    names = lanerun.lane_ports()
    assert len(names) == len(ports)
    assert names[:-2] == ports[:-2] and names[-2:] == ["supply", "0"]
    assert ports[-2:] == ["vdd", "vss"]


def test_monitor_codes_reach_their_own_pins(ctx):
    text = lanerun.codes_text(ctx, CODES)
    # trim -3 is 11111101 in two's complement, delay 70 is 1000110
    trim = [0 if bit == 1 else ctx.vdd for bit in range(8)]
    assert all(f"vtm_{bit} tm_{bit} 0 {level}" in text for bit, level in enumerate(trim))
    delay = [ctx.vdd if 70 >> bit & 1 else 0 for bit in range(7)]
    assert all(f"vmdly{bit} mdly{bit} 0 {level}" in text for bit, level in enumerate(delay))
    assert "vdly5 dly5 0 " + str(ctx.vdd) in text and "vmdly5 mdly5 0 0" in text


@pytest.mark.parametrize("change", ["no trim", "no delay", "two trims"])
def test_code_set_without_the_monitor_fails(ctx, change):
    codes = copy.deepcopy(CODES)
    if change == "no trim":
        del codes["trims"]["tm"]
    elif change == "no delay":
        del codes["monitor_delay"]
    else:
        codes["trims"]["tm"] = [0, 0]
    with pytest.raises(lanerun.spice.SimulationError, match="monitor"):
        lanerun.codes_text(ctx, codes)
