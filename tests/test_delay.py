import numpy as np
import pytest

from rxbench import delay, measure
from rxbench.delay import paired_delays, slowest_swing, start_skew

PERIOD = 2e-9


def clock(t, first, rise_delay=0.0, fall_delay=0.0, edge=60e-12, count=4, high=1.8):
    """Trapezoid clock from zero, its rising and falling edges moved separately."""
    knots_t, knots_v = [0.0], [0.0]
    for k in range(count):
        rise = first + k * PERIOD + rise_delay
        fall = first + k * PERIOD + PERIOD / 2 + fall_delay
        knots_t += [rise, rise + edge, fall, fall + edge]
        knots_v += [0.0, high, high, 0.0]
    return np.interp(t, knots_t, knots_v)


def ramps(t, rise_time, fall_time, high=1.8):
    """One slow rise at 1 ns and one slow fall at 3 ns, each a straight ramp."""
    knots_t = [0.0, 1e-9, 1e-9 + rise_time, 3e-9, 3e-9 + fall_time, 5e-9]
    return np.interp(t, knots_t, [0.0, 0.0, high, high, 0.0, 0.0])


T = np.arange(0.0, 12e-9, 1e-12)


# DELAYS PAIRED BY COUNT

def test_delay_longer_than_a_period_is_not_folded():
    source = clock(T, 0.1e-9)
    target = clock(T, 0.1e-9, rise_delay=2.3e-9, fall_delay=2.3e-9)
    delays = paired_delays(T, source, target, 0.9, +1, 3)
    assert delays == pytest.approx([2.3e-9] * 3, abs=0.1e-12)


def test_rising_and_falling_delays_are_kept_apart():
    source = clock(T, 0.1e-9)
    target = clock(T, 0.1e-9, rise_delay=400e-12, fall_delay=250e-12)
    assert paired_delays(T, source, target, 0.9, +1, 2)[-1] == pytest.approx(400e-12, abs=0.1e-12)
    assert paired_delays(T, source, target, 0.9, -1, 2)[-1] == pytest.approx(250e-12, abs=0.1e-12)


def test_pairing_fails_on_missing_or_extra_edges():
    source = clock(T, 0.1e-9)
    late = clock(T, 0.1e-9, rise_delay=2.3e-9, fall_delay=2.3e-9, count=2)
    with pytest.raises(ValueError, match="expected 3"):
        paired_delays(T, source, late, 0.9, +1, 3)
    glitch = clock(T, 0.1e-9, rise_delay=300e-12, fall_delay=300e-12, count=5)
    with pytest.raises(ValueError, match="5 target edges against 4"):
        paired_delays(T, source, glitch, 0.9, +1, 3)
    with pytest.raises(ValueError, match="at least 1"):
        paired_delays(T, source, source, 0.9, +1, 0)
    with pytest.raises(ValueError, match="NaN"):
        paired_delays(T, np.where(T > 5e-9, np.nan, source), source, 0.9, +1, 2)


def test_target_ahead_of_its_source_fails():
    source = clock(T, 0.5e-9)
    early = clock(T, 0.3e-9)
    with pytest.raises(ValueError, match="before its source"):
        paired_delays(T, source, early, 0.9, +1, 2)


# START SKEW

def complement(t, first, delay):
    """A clock that starts high, its rising edges half a period after those of clock()."""
    return 1.8 - clock(t, first, rise_delay=delay, fall_delay=delay)


@pytest.mark.parametrize("low, high", [(1.20e-9, 1.22e-9), (1.22e-9, 1.20e-9)])
def test_start_skew_of_a_pair_in_both_orders(low, high):
    source, inverse = clock(T, 0.1e-9), complement(T, 0.1e-9, 0.0)
    target, late = clock(T, 0.1e-9, rise_delay=low, fall_delay=low), complement(T, 0.1e-9, high)
    assert start_skew(T, source, target, inverse, late, 0.9, 3) == pytest.approx(20e-12, abs=0.1e-12)
    assert start_skew(T, inverse, late, source, target, 0.9, 3) == pytest.approx(20e-12, abs=0.1e-12)


def test_start_skew_of_matched_cells_is_zero():
    source, inverse = clock(T, 0.1e-9), complement(T, 0.1e-9, 0.0)
    target, late = clock(T, 0.1e-9, rise_delay=1.3e-9, fall_delay=1.3e-9), complement(T, 0.1e-9, 1.3e-9)
    assert start_skew(T, source, target, inverse, late, 0.9, 3) == pytest.approx(0.0, abs=0.1e-12)


def test_start_skew_fails_on_a_missing_or_garbled_input():
    source, inverse = clock(T, 0.1e-9), complement(T, 0.1e-9, 0.0)
    target, late = clock(T, 0.1e-9, rise_delay=1.2e-9, fall_delay=1.2e-9), complement(T, 0.1e-9, 1.2e-9)
    with pytest.raises(ValueError, match="expected 3"):
        start_skew(T, source, target, inverse, np.full(T.size, 1.8), 0.9, 3)
    with pytest.raises(ValueError, match="1-D"):
        start_skew(T, source, target, inverse, None, 0.9, 3)
    with pytest.raises(ValueError, match="NaN"):
        start_skew(T, source, np.where(T > 4e-9, np.nan, target), inverse, late, 0.9, 3)
    with pytest.raises(ValueError, match="samples against"):
        start_skew(T, source, target, inverse[:-5], late, 0.9, 3)


# NODE SWING

@pytest.mark.parametrize("rise, fall", [(100e-12, 300e-12), (300e-12, 100e-12)])
def test_slowest_swing_takes_the_slower_edge_in_both_orders(rise, fall):
    assert slowest_swing(T, ramps(T, rise, fall), 1.8) == pytest.approx(0.8 * 300e-12, abs=0.5e-12)


def test_swing_of_a_node_that_never_switches_fails():
    with pytest.raises(ValueError, match="no complete"):
        slowest_swing(T, np.full(T.size, 0.9), 1.8)


# 128 CODES

def test_delay_metrics_at_128_codes():
    delays = 300e-12 + np.arange(128) * 4e-12
    early, late, step = measure.delay_metrics(delays, middle=64, codes=128)
    assert (early, late, step) == pytest.approx((0.512, 0.504, 0.008), abs=1e-12)


def test_delay_metrics_128_codes_reject_a_short_table():
    with pytest.raises(ValueError, match="128 codes"):
        measure.delay_metrics(np.zeros(127), middle=64, codes=128)
    with pytest.raises(ValueError, match="middle"):
        measure.delay_metrics(np.zeros(128), middle=128, codes=128)


# STOP AFTER THE LAST EDGE READ

WINDOW_T = np.arange(0.0, delay.WINDOW + 0.5e-12, 1e-12)


def cell(insertion, stop):
    """Input and output of a cell with one insertion delay, sampled up to stop."""
    t = WINDOW_T[WINDOW_T <= stop + 0.5e-12]
    source = clock(t, 0.2e-9)
    return t, source, clock(t, 0.2e-9, rise_delay=insertion, fall_delay=insertion)


def third_rise(insertion):
    return 0.2e-9 + 2 * PERIOD + insertion + 30e-12


@pytest.mark.parametrize("full", [False, True])
def test_a_run_of_the_whole_window_holds_the_figures(full):
    t, _, target = cell(0.7e-9, delay.WINDOW)
    assert delay.holds_figures(t, target, 0.9, full=full)


def test_a_run_that_ends_a_guard_after_the_third_rise_holds_the_delay():
    edge = third_rise(1.3e-9)
    t, _, target = cell(1.3e-9, edge + delay.GUARD + 1e-12)
    assert delay.holds_figures(t, target, 0.9)
    t, _, target = cell(1.3e-9, edge + delay.GUARD - 5e-12)
    assert not delay.holds_figures(t, target, 0.9)


def test_a_short_run_lacks_the_fourth_rise_that_the_duty_reads():
    # At 0.7 ns the fourth rising edge falls inside the window, so the duty reads two periods.
    edge = third_rise(0.7e-9)
    assert edge + PERIOD < delay.WINDOW
    t, _, target = cell(0.7e-9, edge + delay.GUARD + 1e-12)
    assert delay.holds_figures(t, target, 0.9)
    assert not delay.holds_figures(t, target, 0.9, full=True)
    t, _, target = cell(0.7e-9, edge + PERIOD + delay.GUARD + 1e-12)
    assert delay.holds_figures(t, target, 0.9, full=True)


def test_a_short_run_holds_the_full_figures_when_no_fourth_rise_fits():
    edge = third_rise(1.3e-9)
    t, _, target = cell(1.3e-9, edge + delay.GUARD + 1e-12)
    assert delay.holds_figures(t, target, 0.9, full=True)


def test_a_run_without_three_rises_never_holds_the_figures():
    t, _, target = cell(1.3e-9, third_rise(1.3e-9) - 50e-12)
    assert not delay.holds_figures(t, target, 0.9)
    assert not delay.holds_figures(t, target, 0.9, full=True)


def write_code(folder, code, t, source, target):
    folder.mkdir(parents=True, exist_ok=True)
    rows = np.column_stack([t, source, target])
    np.savetxt(folder / f"code{code:03d}.txt", rows, header="time v(in) v(out)", comments="")


def test_codes_that_stop_short_are_run_again_over_the_whole_window(ctx, monkeypatch):
    calls = []

    def deck(ctx, name, codes, full, predicted=True):
        calls.append((name, list(codes), predicted))
        for code in codes:
            insertion = 0.9e-9 + code * 4e-12
            stop = third_rise(insertion) + (5e-12 if code in (3, 6) and predicted else delay.GUARD + 20e-12)
            write_code(ctx.workdir / name, code, *cell(insertion, delay.WINDOW if not predicted else stop))
        return ctx.workdir / name

    monkeypatch.setattr(delay, "_deck", deck)
    files = delay._sweep(ctx, list(range(8)), full=False)
    assert calls[-1] == ("delayrerun", [3, 6], False)
    assert sorted(name for name, _, _ in calls[:2]) == ["delay0", "delay1"]
    assert files[3].parent.name == "delayrerun" and files[6].parent.name == "delayrerun"
    assert {files[code].parent.name for code in (0, 1, 2, 4, 5, 7)} <= {"delay0", "delay1"}


NODE_PROBES = " ".join(f"v(xdelay.n{k})" for k in range(1, 9))


def deck_text(ctx, monkeypatch, full):
    decks = {}

    def run(ctx, name, body):
        decks[name] = body
        return ctx.workdir

    monkeypatch.setattr(delay.spice, "run", run)
    delay._deck(ctx, "delay1", list(range(64, 128)), full)
    return decks["delay1"].splitlines()


@pytest.mark.parametrize("full", [False, True])
def test_every_code_but_the_first_runs_to_the_stop_of_the_code_before(ctx, monkeypatch, full):
    lines = deck_text(ctx, monkeypatch, full)
    runs = [line for line in lines if line.startswith("tran ")]
    assert len(runs) == 64 and set(runs) == {"tran 1p $&stop 0 10p"}
    assert sum(line == "meas tran first when v(out)=0.9 rise=1" for line in lines) == 63
    saved = "save v(in) v(out) i(vvdd) " + NODE_PROBES if full else "save v(in) v(out)"
    assert lines[lines.index(saved) + 1] == f"let stop = {delay.WINDOW:.4e}"


def test_the_full_deck_runs_the_last_code_over_the_whole_window(ctx, monkeypatch):
    lines = deck_text(ctx, monkeypatch, True)
    last = lines.index("wrdata code127.txt v(in) v(out) i(vvdd) " + NODE_PROBES)
    assert lines[last - 9] == f"let stop = {delay.WINDOW:.4e}"
    assert "wrdata code127.txt v(in) v(out)" in deck_text(ctx, monkeypatch, False)


# SUPPLY SLOPE

def test_supply_slope_is_the_mean_of_both_sides():
    supplies = [1.782, 1.8, 1.818]
    assert delay.supply_slope([1.3e-9, 1.282e-9, 1.264e-9], supplies) == pytest.approx(-1e-9, rel=1e-9)
    # 20 ps below and 16 ps above, so 18 ps for 18 mV on average
    assert delay.supply_slope([1.302e-9, 1.282e-9, 1.266e-9], supplies) == pytest.approx(-1e-9, rel=1e-9)
    assert delay.supply_slope([1.264e-9, 1.282e-9, 1.3e-9], supplies) == pytest.approx(1e-9, rel=1e-9)


@pytest.mark.parametrize("delays, supplies, message", [
    ([1.3e-9, 1.28e-9], [1.782, 1.8, 1.818], "expected 3"),
    ([1.3e-9, np.nan, 1.26e-9], [1.782, 1.8, 1.818], "not finite"),
    ([1.3e-9, 1.28e-9, 1.26e-9], [1.818, 1.8, 1.782], "do not rise"),
])
def test_supply_slope_fails_on_bad_input(delays, supplies, message):
    with pytest.raises(ValueError, match=message):
        delay.supply_slope(delays, supplies)


def supply_waves(t, buffer, path, supply, vdd=1.8):
    """Ring-phase input at vdd's swing, buffer and delay outputs at the stepped supply."""
    source = clock(t, 0.1e-9, high=vdd)
    return (source, clock(t, 0.1e-9, buffer, buffer, high=supply),
            clock(t, 0.1e-9, path, path, high=supply))


def write_supply_runs(folder, slopes, buffer_slope, vdd=1.8, broken=None):
    """Data files of every code and supply with delays that move by the given s/V about vdd."""
    folder.mkdir(parents=True, exist_ok=True)
    files = {}
    for code in delay.SUPPLY_CODES:
        for label, supply in zip(delay.SUPPLY_LABELS, delay.stepped_supplies(vdd)):
            buffer = 60e-12 + buffer_slope * (supply - vdd)
            path = 0.9e-9 + 3e-12 * code + slopes[code] * (supply - vdd)
            source, middle, target = supply_waves(T, buffer, path, supply, vdd)
            if (code, label) == broken:
                target = np.where(T > 4e-9, 0.0, target)
            name = folder / f"supply{code:03d}_{label}.txt"
            np.savetxt(name, np.column_stack([T, source, middle, target]), header="time v(src) v(in) v(out)",
                       comments="")
            files[(code, label)] = name
    return files


def test_supply_figures_of_known_slopes(ctx, monkeypatch):
    slopes = {0: -0.7e-9, 64: -1.0e-9, 127: -1.2e-9}
    files = write_supply_runs(ctx.workdir / "supply", slopes, -0.01e-9)
    monkeypatch.setattr(delay, "_supply_sweep", lambda ctx: files)
    figures = delay.supply_figures(ctx)
    assert figures["delay_supply_ps_per_mv"] == pytest.approx(1.0, rel=2e-3)
    assert figures["delay_supply_max_ps_per_mv"] == pytest.approx(1.2, rel=2e-3)
    assert figures["clkbuf_supply_ps_per_mv"] == pytest.approx(0.01, abs=2e-4)


def test_supply_figures_take_the_largest_magnitude(ctx, monkeypatch):
    files = write_supply_runs(ctx.workdir / "supply", {0: 1.5e-9, 64: -0.5e-9, 127: -1.0e-9}, 0.0)
    monkeypatch.setattr(delay, "_supply_sweep", lambda ctx: files)
    figures = delay.supply_figures(ctx)
    assert figures["delay_supply_ps_per_mv"] == pytest.approx(0.5, rel=2e-3)
    assert figures["delay_supply_max_ps_per_mv"] == pytest.approx(1.5, rel=2e-3)


def test_supply_figures_fail_on_a_missing_run_or_edge(ctx, monkeypatch):
    files = write_supply_runs(ctx.workdir / "supply", {0: -0.7e-9, 64: -1e-9, 127: -1.2e-9}, 0.0,
                              broken=(64, "high"))
    monkeypatch.setattr(delay, "_supply_sweep", lambda ctx: files)
    with pytest.raises(delay.spice.SimulationError, match="supply064_high.txt: 4 source and 2 target edges"):
        delay.supply_figures(ctx)
    files[(64, "high")].unlink()
    with pytest.raises(delay.spice.SimulationError, match="no data file"):
        delay.supply_figures(ctx)


def test_a_short_supply_run_is_run_again_over_the_whole_window(ctx, monkeypatch):
    calls = []

    def deck(ctx, name, codes, predicted=True):
        calls.append((name, list(codes), predicted))
        folder = ctx.workdir / name
        written = write_supply_runs(folder, {code: -1e-9 for code in delay.SUPPLY_CODES}, 0.0)
        if predicted and 0 in codes:
            path = written[(0, "high")]
            rows = np.loadtxt(path, skiprows=1)
            np.savetxt(path, rows[rows[:, 0] < 4e-9], header="time v(src) v(in) v(out)", comments="")
        return folder

    monkeypatch.setattr(delay, "_supply_deck", deck)
    files = delay._supply_sweep(ctx)
    assert calls[-1] == ("delaysupplyrerun", [0], False)
    assert {files[(0, label)].parent.name for label in delay.SUPPLY_LABELS} == {"delaysupplyrerun"}
    assert files[(64, "high")].parent.name == "delaysupply1"
    assert files[(127, "low")].parent.name == "delaysupply0"


def test_the_supply_deck_steps_the_cells_and_not_the_source(ctx, monkeypatch):
    (ctx.netlist).write_text(".subckt clkbuf in out vdd vss\n.ends\n")
    decks = {}
    monkeypatch.setattr(delay.spice, "run", lambda ctx, name, body: decks.setdefault(name, body) and ctx.workdir)
    delay._supply_deck(ctx, "delaysupply1", [64])
    lines = decks["delaysupply1"].splitlines()
    assert lines[lines.index("alter vvdd dc = 1.782") + 1] == "alter vbuf dc = 1.782"
    assert "alter vd6 dc = 1.818" in lines and "alter vd5 dc = 0" in lines
    assert [line for line in lines if line.startswith("vclk")][0].split("pulse(")[1].startswith("0 {vdd} ")
    assert sum(line.startswith("tran ") for line in lines) == 3
    assert sum(line.startswith("meas tran first") for line in lines) == 2


def test_the_supply_deck_needs_the_clock_buffer(ctx):
    with pytest.raises(delay.spice.SimulationError, match="clock buffer"):
        delay._supply_deck(ctx, "delaysupply0", [127])
