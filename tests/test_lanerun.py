import numpy as np
import pytest

from rxbench import lanerun, transmitter
from rxbench.prbs import prbs

UI = 500e-12
LANE_UI = 508e-12
CODES = dict(band=7, fine=169, ctle1=3, ctle2=5, delay=32, mute=0, trims={"td": [0] * 4, "te": [0] * 4}, ui=UI)


def timing(skew=(0.0, 0.0, 0.0, 0.0), latency=2.3e-9):
    """A first pass whose ring runs at LANE_UI with each edge clock skewed by its own amount."""
    stop, victim = lanerun.plan(UI)
    index = np.arange(int(stop / LANE_UI) + 8)
    times = 0.37e-9 + LANE_UI * index + np.asarray(skew)[index % 4]
    return dict(clocks=[times[k::4].tolist() for k in range(4)], latency=latency, ui=LANE_UI, stop=stop,
                boundaries=(lanerun.START + UI * np.arange(victim.size)).tolist())


def test_locked_boundaries_keep_pass_one_up_to_the_switch():
    first = timing()
    boundaries = lanerun.locked_boundaries(first)
    before = np.asarray(first["boundaries"])
    before = before[before < lanerun.SWITCH]
    assert np.array_equal(boundaries[:before.size], before)


def test_locked_boundaries_sit_on_the_edge_clocks_less_the_latency():
    skew = (3e-12, -5e-12, 0.0, 2e-12)
    first = timing(skew)
    boundaries = lanerun.locked_boundaries(first)
    # the mean of the four clocks, with no skew between them
    clean = np.sort(np.concatenate(timing()["clocks"])) + np.mean(skew) - first["latency"]
    locked = boundaries[(boundaries > lanerun.SWITCH + UI) & (boundaries < clean[-1])]
    assert locked.size > 140
    assert np.abs(locked[:, None] - clean[None, :]).min(axis=1).max() < 0.1e-12


def test_locked_boundaries_run_to_the_stop_and_keep_apart():
    first = timing()
    boundaries = lanerun.locked_boundaries(first)
    assert boundaries[-1] >= first["stop"]
    assert np.diff(boundaries).min() > UI / 2
    # the end is carried on at the ring's UI
    assert np.allclose(np.diff(boundaries[-20:]), LANE_UI)
    transmitter.steering_at(prbs(7, boundaries.size), boundaries)


def test_plan_covers_the_words_at_a_slow_ring():
    stop, victim = lanerun.plan(UI)
    assert stop > lanerun.SETTLE + (lanerun.WORDS * 8 + 1) * UI * 1.02
    assert victim.size * UI > stop - lanerun.START
    assert lanerun.WORDS * 8 >= 127


def test_deck_has_no_device_bypass_and_says_how_it_starts(ctx):
    victim = prbs(7, 40)
    boundaries = lanerun.START + UI * np.arange(victim.size)
    text = lanerun.deck(ctx, ctx.workdir, CODES, victim, boundaries, 20e-9, ["Pass 9 is a test."])
    options = [line for line in text.lower().splitlines() if line.startswith(".option")]
    assert options and not any("bypass" in line for line in options)
    assert ".ic" not in text.lower() and ".nodeset" not in text.lower()
    assert "* Pass 9 is a test." in text
    # reset asserted in the operating point and released before the transmitter follows the ring
    assert f"vrst rst 0 pwl(0 {ctx.vdd} {lanerun.RESET_RELEASE:.4g} {ctx.vdd}" in text
    assert lanerun.START < lanerun.RESET_RELEASE < lanerun.SWITCH


def test_clock_mismatch_of_the_short_pass():
    full = timing()["clocks"]
    assert lanerun.clock_mismatch(full, full) == 0.0

    # the short copy stops early, and a clock moved by 2 ps is found whichever copy holds it
    early = [[t for t in edges if t < lanerun.PULL_STOP] for edges in full]
    moved = [list(edges) for edges in early]
    moved[2][5] += 2e-12
    assert abs(lanerun.clock_mismatch(moved, full) - 2e-12) < 1e-15
    assert abs(lanerun.clock_mismatch(full, moved) - 2e-12) < 1e-15

    # a clock missing from either is an error, not a small mismatch
    short = [list(edges) for edges in early]
    del short[1][3]
    with pytest.raises(lanerun.spice.SimulationError, match="short copy"):
        lanerun.clock_mismatch(short, full)
    with pytest.raises(lanerun.spice.SimulationError, match="short copy"):
        lanerun.clock_mismatch([[], [], [], []], [[], [], [], []])


def test_locked_boundaries_follow_the_pull():
    first = timing()
    slope, offset = 7e-4, -6e-12
    boundaries = lanerun.locked_boundaries(first, (slope, offset))
    clean = np.sort(np.concatenate(first["clocks"]))
    moved = clean + offset + slope * clean - first["latency"]
    locked = boundaries[(boundaries > lanerun.SWITCH + UI) & (boundaries < moved[-1])]
    assert np.abs(locked[:, None] - moved[None, :]).min(axis=1).max() < 0.1e-12
    # 700 ppm over some 70 ns is about 50 ps, so an unmoved grid would miss by far more
    plain = lanerun.locked_boundaries(first)
    assert 40e-12 < boundaries[150] - plain[150] < 60e-12
