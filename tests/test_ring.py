import tomllib
from pathlib import Path

import numpy as np
import pytest

from rxbench import ring

ROOT = Path(__file__).resolve().parents[1]


def square(periods, level=0.9, start=0.5e-9, points=40):
    """Clock with rising edges spaced by the given periods, sampled evenly within each period."""
    edges = start + np.concatenate([[0.0], np.cumsum(periods)])
    t, v = [], []
    for begin, end in zip(edges[:-1], edges[1:]):
        phase = np.linspace(0.0, 1.0, points, endpoint=False)
        t.append(begin + phase * (end - begin))
        v.append(np.where(phase < 0.5, 2 * level, 0.0) + np.where(phase < 0.02, -2 * level * (1 - phase / 0.02), 0))
    return np.concatenate(t), np.concatenate(v)


def test_settled_period_takes_the_last_periods():
    t, v = square([2.5e-9, 2.2e-9, 2.0e-9, 2.0e-9, 2.0e-9, 2.0e-9, 2.0e-9])
    period, drift, first = ring.settled_period(t, v, 0.9, 3)
    assert period == pytest.approx(2.0e-9, rel=1e-3)
    assert drift < 1e-3


def test_settled_period_after_skip_and_its_drift():
    t, v = square([2.5e-9, 2.4e-9, 2.2e-9, 2.1e-9, 2.0e-9, 2.0e-9])
    period, drift, first = ring.settled_period(t, v, 0.9, 2, skip=1)
    assert first == 1
    assert period == pytest.approx(2.3e-9, rel=2e-3)
    assert drift == pytest.approx(0.2 / 2.3, rel=0.05)


def test_settled_period_needs_enough_edges():
    t, v = square([2e-9, 2e-9])
    with pytest.raises(ValueError):
        ring.settled_period(t, v, 0.9, 3)


def test_fit_recovers_a_known_curve_and_its_slope():
    currents = np.geomspace(38e-6, 120e-6, 7)
    truth = lambda current: 5e12 * current ** 0.92 * (1 + 0.05 * np.log(current / 60e-6) ** 2)
    frequency, residual = ring.fit_frequency(currents, truth(currents))
    assert residual < 1e-6
    probe = np.array([50e-6, 61e-6, 100e-6])
    assert np.allclose(frequency(probe), truth(probe), rtol=1e-4)
    step = 1e-8
    assert frequency(61e-6 + step) - frequency(61e-6) == pytest.approx(truth(61e-6 + step) - truth(61e-6), rel=1e-2)


def test_fit_rejects_too_few_points_and_bad_values():
    with pytest.raises(ValueError):
        ring.fit_frequency([1e-5, 2e-5, 3e-5], [1e8, 2e8, 3e8])
    with pytest.raises(ValueError):
        ring.fit_frequency([1e-5, -2e-5, 3e-5, 4e-5, 5e-5, 6e-5], [1e8] * 6)


def test_fit_codes_span_both_ends_in_log_current():
    currents = {(band, fine): 40e-6 * 1.063 ** band * (1 + 0.135 * fine / 255)
                for band in range(16) for fine in (0, 255)}
    codes = ring.fit_codes(currents, 5)
    assert codes[0] == (0, 0) and codes[-1] == (15, 255)
    logs = np.log([currents[code] for code in codes])
    assert np.all(np.diff(logs) > 0)


def test_lock_bands_touch_the_range():
    low = np.array([400e6, 430e6, 460e6, 540e6, 560e6])
    high = np.array([440e6, 449e6, 500e6, 600e6, 620e6])
    assert ring.lock_bands(low, high) == [2, 3]


def test_lsb_step_follows_bit_zero():
    low = np.array([400e6, 500e6])
    weights = {0: np.full(8, 200e3), 1: np.full(8, 180e3)}
    assert ring.fine_lsb_ppm(low, weights) == pytest.approx({0: 500.0, 1: 360.0})


def found_table(msb=1.0):
    weights = 100e3 * 2.0 ** np.arange(8)
    weights[7] *= msb
    low = np.array([470e6, 485e6])
    return dict(low=low, high=low + weights.sum(), weights={0: weights, 1: weights.copy()}, curve={0: 0.0, 1: 0.0})


def test_predict_adds_the_bits_that_are_set():
    found = found_table()
    assert ring.predict(found, 0, 0) == 470e6
    assert ring.predict(found, 0, 0b10000001) == pytest.approx(470e6 + 100e3 + 12.8e6)


def test_pick_takes_the_band_centred_nearest_and_its_code():
    # both bands hold 490 and 492 MHz, and their middles lie at 482.75 and 497.75 MHz
    found = found_table()
    band, fine = ring.pick(found, 490e6)
    assert band == 0
    assert abs(ring.predict(found, band, fine) - 490e6) <= 50e3
    band, fine = ring.pick(found, 492e6)
    assert band == 1
    assert abs(ring.predict(found, band, fine) - 492e6) <= 50e3
    assert ring.pick(found, 505e6)[0] == 1


def test_halved_msb_folds_the_table_back():
    found = found_table(msb=0.5)
    assert ring.predict(found, 0, 128) < ring.predict(found, 0, 127)


def test_lane_load_holds_every_block_of_every_phase():
    from rxbench import cells

    lines = [line.split() for line in ring.lane_load().splitlines() if line[:1] == "x"]
    by_cell = {}
    for words in lines:
        by_cell.setdefault(words[-1], []).append(words)
    assert {cell: len(found) for cell, found in by_cell.items()} == {"clkbuf": 8, "delay": 9, "slicer": 9, "demux": 2,
                                                                     "retime": 1}
    for cell, found in by_cell.items():
        ports = cells.subckt(cell)[0]
        for words in found:
            assert len(words) == len(ports) + 2
    inputs = sorted(dict(zip(cells.subckt("delay")[0], words[1:]))["in"] for words in by_cell["delay"])
    assert inputs == sorted([f"bk{k}" for k in range(8)] + ["bk0"])
    codes = [port for port in cells.subckt("delay")[0] if port[0] == "d" and port[1:].isdigit()]
    for words in by_cell["delay"]:
        pins = dict(zip(cells.subckt("delay")[0], words[1:]))
        assert [pins[code] for code in codes] == ["0"] * (len(codes) - 1) + ["vload"]
    data, edge = (dict(zip(cells.subckt("demux")[0], words[1:])) for words in by_cell["demux"])
    assert data["wck"] == edge["wck"] == data["clk250"] == "clk250"
    assert (data["rst"], edge["rst"]) == ("rst", "vload")
    assert edge["clk250"] != "clk250"
    monitor = dict(zip(cells.subckt("retime")[0], by_cell["retime"][0][1:]))
    assert (monitor["ck"], monitor["wck"]) == ("dck2", "clk250")


def test_ring_decks_start_from_the_start_input():
    from rxbench import cells, spice

    ctx = spice.Context("tt", 1.8, 27.0, spice.ROOT / "header.spice", spice.ROOT / "cells.spice", spice.ROOT)
    decks = [ring._current_deck(ctx, [(0, 0)]), ring._transient_deck(ctx, [(0, 0, 10e-9)], ring.buffer_load())]
    for text in decks:
        assert ".ic" not in text.lower()
        line = next(line.split() for line in text.splitlines() if line.startswith("xring "))
        assert dict(zip(cells.subckt("ring")[0], line[1:]))["start"] == "start"
        assert f"vstart start 0 pwl(0 {{vdd}} {ring.RELEASE:.4g} {{vdd}} " in text
    assert f"tran {ring.STEP} {ring.RELEASE + ring.RELEASE_RAMP + 10e-9:.4g} " in decks[1]


# RING BENCH IN THE CONFIGURATION

def test_ring_bench_lists_the_cells_of_its_decks():
    config = tomllib.loads((ROOT / "signoff" / "lane.toml").read_text())
    bench = next(bench for bench in config["bench"] if bench["name"] == "ring")
    decks = [ring._ring(), ring.lane_load(), ring.buffer_load()]
    used = {line.split()[-1] for deck in decks for line in deck.splitlines() if line[:1] == "x"}
    assert set(bench["cell"]) == used


def test_ring_bench_rows_read_figures_that_blocks_prints_too():
    config = tomllib.loads((ROOT / "signoff" / "lane.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff" / "lane.limits.toml").read_text())
    ours = {row["figure"].split(".", 1)[1] for row in config["spec"] if row["figure"].startswith("ring.")}
    locked = {row["figure"].split(".", 1)[1] for row in limits["spec"] + config["spec"]
              if row["figure"].startswith("blocks.ring_")}
    assert ours and ours <= locked


def dac_currents(msb_units=128, unit=0.03e-6, base=60e-6):
    """Single-bit control currents of one band, the MSB made of msb_units units."""
    currents = {(0, 0): base}
    for bit in range(8):
        currents[(0, 1 << bit)] = base + unit * (msb_units if bit == 7 else 2**bit)
    return currents


def power_law(current):
    return 500e6 * (np.asarray(current, dtype=float) / 60e-6) ** 0.85


def test_code_currents_add_the_bits():
    found = ring.code_currents(dac_currents(), 0)
    assert found[0] == pytest.approx(60e-6)
    assert found[255] == pytest.approx(60e-6 + 255 * 0.03e-6)
    assert np.diff(found) == pytest.approx(np.full(255, 0.03e-6))


def test_fine_min_step_finds_the_fold_of_a_short_msb():
    right = ring.fine_min_step_ppm(power_law, dac_currents(), [0])[0]
    # one unit of 60 uA on an exponent of 0.85, at the top code where the step is smallest
    assert right == pytest.approx(1e6 * (power_law(60e-6 + 255 * 0.03e-6) - power_law(60e-6 + 254 * 0.03e-6)) / 500e6)
    assert right > 0
    short = ring.fine_min_step_ppm(power_law, dac_currents(msb_units=64), [0])[0]
    fold = 1e6 * (power_law(60e-6 + 64 * 0.03e-6) - power_law(60e-6 + 127 * 0.03e-6)) / 500e6
    assert short == pytest.approx(fold)
    assert short < -1e4


def test_fitted_weights_keep_the_msb_above_the_low_bits():
    currents = dac_currents()
    weights, curve, miss = ring.fit_weights(power_law, currents, 0)
    ring_hz = power_law(ring.code_currents(currents, 0))
    one_at_a_time = power_law([currents[(0, 1 << bit)] for bit in range(8)]) - 500e6
    alone = np.abs(500e6 + ring._bits() @ one_at_a_time - ring_hz) / ring_hz
    # a fine range of 12.7 % on an exponent of 0.85, whose bow the curve term takes out
    assert alone.max() == pytest.approx(5.85e-4, rel=0.01)
    assert miss < 2e-5
    assert curve < 0
    assert weights[7] > weights[:7].sum()
    assert weights == pytest.approx(weights[0] * 2.0 ** np.arange(8), rel=0.02)


def test_predict_adds_the_curve_term():
    found = found_table()
    found["curve"][0] = -10.0
    assert ring.predict(found, 0, 100) == pytest.approx(ring.predict(found_table(), 0, 100) - 10.0 * 100**2)
    assert ring.table_min_step_ppm(found_table(), 0) == pytest.approx(100e3 / 470e6 * 1e6)


def scaled_table(found, factor):
    return dict(low=found["low"] * factor, high=found["high"] * factor,
                weights={band: weight * factor for band, weight in found["weights"].items()},
                curve={band: value * factor for band, value in found["curve"].items()})


def test_drift_margin_follows_the_locked_band_to_the_other_condition():
    # bands span 470-495.5 and 485-510.5 MHz; at 490 MHz the lock takes band 0 (middle 482.75)
    cool = found_table()
    warm = scaled_table(cool, 1.01)
    left, locked, drifted, band = ring.drift_margin({"cool": cool}, 490e6, (0.0,))
    assert (band, locked, drifted) == (0, "cool", "cool")
    assert left == pytest.approx(495.5 / 490 - 1)
    # a 1 % faster ring takes band 0 to 474.7-500.5 MHz, nearer on the low side no more
    left, locked, drifted, band = ring.drift_margin({"cool": cool, "warm": warm}, 490e6, (0.0,))
    assert left == pytest.approx(min(495.5 / 490 - 1, 500.455 / 490 - 1, 1 - 474.7 / 490), rel=1e-4)
    assert (drifted, band) == ("cool", 0)
    # either order of the conditions finds the same worst
    again = ring.drift_margin({"warm": warm, "cool": cool}, 490e6, (0.0,))
    assert again[0] == pytest.approx(left) and again[2:] == (drifted, band)


def test_drift_margin_goes_negative_when_the_band_runs_out():
    cool = found_table()
    hot = scaled_table(cool, 0.97)  # band 0 tops out at 480.6 MHz, below 490
    left, locked, drifted, band = ring.drift_margin({"cool": cool, "hot": hot}, 490e6, (0.0,))
    assert (locked, drifted, band) == ("cool", "hot", 0)
    assert left == pytest.approx(495.5 * 0.97 / 490 - 1)
    assert left < 0


def test_drift_margin_takes_the_transmitter_offsets():
    cool = found_table()
    plain = ring.drift_margin({"cool": cool}, 490e6, (0.0,))[0]
    offset = ring.drift_margin({"cool": cool}, 490e6, (-300.0, 300.0))[0]
    assert offset == pytest.approx(495.5 / (490 * 1.0003) - 1)
    assert offset < plain


def test_drift_margin_needs_every_band_at_every_condition():
    cool = found_table()
    other = dict(cool, weights={1: cool["weights"][1]})
    with pytest.raises(ValueError, match="band 0 locked at cool is not measured at other"):
        ring.drift_margin({"cool": cool, "other": other}, 490e6, (0.0,))
    with pytest.raises(ValueError, match="no drift tables"):
        ring.drift_margin({}, 490e6)


def test_fixed_code_drift_is_against_the_nominal_table():
    cool = found_table()
    moved = ring.fixed_code_drift({"cool": cool, "fast": scaled_table(cool, 1.02), "slow": scaled_table(cool, 0.99)},
                                  "cool", 490e6)
    assert moved["cool"] == 0
    assert moved["fast"] == pytest.approx(0.02)
    assert moved["slow"] == pytest.approx(-0.01)


def test_drift_grid_spans_supply_and_temperature():
    conditions = ring.drift_conditions()
    assert len(conditions) == 9
    assert {supply for _, supply, _ in conditions} == {1.71, 1.8, 1.89}
    assert {temp for _, _, temp in conditions} == {-40.0, 27.0, 125.0}
    assert len({name for name, _, _ in conditions}) == 9


# FINE-CODE STEPS

def test_step_sources_move_only_the_bits_that_change():
    lines = ring.step_sources(127, 128, 1.8).splitlines()
    assert len(lines) == ring.FINE_BITS
    for bit in range(7):
        assert lines[bit] == f"vf{bit} f{bit} 0 pwl(0 1.8 {ring.KICK_AT:.6g} 1.8 {ring.KICK_AT + ring.KICK_EDGE:.6g} 0)"
    assert lines[7] == f"vf7 f7 0 pwl(0 0 {ring.KICK_AT:.6g} 0 {ring.KICK_AT + ring.KICK_EDGE:.6g} 1.8)"
    assert ring.step_sources(144, 145, 1.8).splitlines()[4] == "vf4 f4 0 1.8"
    with pytest.raises(ValueError, match="outside 0 to 255"):
        ring.step_sources(255, 256, 1.8)


@pytest.mark.parametrize("before, after, on, off", [(127, 128, 128, 127), (128, 127, 127, 128), (63, 64, 64, 63),
                                                    (144, 145, 1, 0), (145, 144, 0, 1)])
def test_switched_units_count_each_bit_by_its_weight(before, after, on, off):
    assert ring.switched_units(before, after) == (on, off)


def edges(period, count, start=1e-9, gain_ui=0.0, at=ring.KICK_AT, settle=5e-9):
    """Rising edges of a ring that runs at period and, from at, gains gain_ui over settle, evenly."""
    times = start + period * np.arange(count)
    pulled = np.clip((times - at) / settle, 0.0, 1.0) * gain_ui * period / 4
    return times - pulled


@pytest.mark.parametrize("gain", [0.8, -0.3])
def test_phase_gain_of_a_known_kick_and_its_sign(gain):
    held = edges(2.0e-9, 60)
    stepped = edges(2.0e-9, 60, gain_ui=gain)
    assert ring.phase_gain_ui(stepped, held) == pytest.approx(gain, abs=1e-9)


def test_phase_gain_is_beyond_the_new_codes_own_frequency():
    # the stepped ring ran 500 ppm slower before the step and follows the held ring's period after it
    held = edges(2.0e-9, 60)
    slow = 2.0e-9 * 1.0005
    before = 1.5e-9 + slow * np.arange(12)
    stepped = np.concatenate([before, before[-1] + 2.0e-9 * np.arange(1, 48)])
    assert before[-1] < ring.KICK_AT < before[-1] + 2.0e-9
    assert ring.phase_gain_ui(stepped, held) == pytest.approx(0.0, abs=1e-9)
    # a factor of two on the UI would read half or twice the kick
    kicked = stepped - np.where(stepped > ring.KICK_AT, 0.1e-9, 0.0)
    assert ring.phase_gain_ui(kicked, held) == pytest.approx(0.2, abs=1e-9)


def test_phase_gain_fails_on_short_or_garbled_edges():
    held = edges(2.0e-9, 60)
    with pytest.raises(ValueError, match="edges end"):
        ring.phase_gain_ui(held[held < 60e-9], held)
    with pytest.raises(ValueError, match="no edge before"):
        ring.phase_gain_ui(held[held > 30e-9], held)
    with pytest.raises(ValueError, match="between"):
        ring.phase_gain_ui(held, held[held < 26e-9])
    with pytest.raises(ValueError, match="increase"):
        ring.phase_gain_ui(held[::-1], held)
    with pytest.raises(ValueError, match="NaN"):
        ring.phase_gain_ui(np.where(held > 40e-9, np.nan, held), held)


@pytest.mark.parametrize("order", [1, -1])
def test_kick_per_unit_is_a_line_through_zero_over_units_switched_on(order):
    steps = [((127, 128), 1.28), ((128, 127), 1.27), ((31, 32), 0.32), ((144, 145), 0.01)]
    slope, miss = ring.kick_per_unit(dict(steps[::order]))
    assert slope == pytest.approx(0.01, rel=1e-9)
    assert miss == pytest.approx(0.0, abs=1e-9)
    slope, miss = ring.kick_per_unit(dict([((127, 128), 1.0), ((144, 145), 0.2)][::order]))
    assert slope == pytest.approx((128 * 1.0 + 0.2) / (128**2 + 1), rel=1e-9)
    assert miss == pytest.approx(abs(slope - 0.2), rel=1e-9)


def test_kick_per_unit_fails_without_a_unit_switched_on_or_on_a_bad_gain():
    with pytest.raises(ValueError, match="no steps"):
        ring.kick_per_unit({})
    with pytest.raises(ValueError, match="no step switches a unit on"):
        ring.kick_per_unit({(145, 144): 0.1})
    with pytest.raises(ValueError, match="NaN"):
        ring.kick_per_unit({(127, 128): float("nan")})
