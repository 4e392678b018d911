import math

import numpy as np
import pytest

from rxbench import measure
from rxbench.prbs import prbs

UI = 500e-12


def pwl(knots_t, knots_v, extra=400, seed=1):
    """Piecewise-linear waveform on an uneven time grid that keeps every knot."""
    knots_t = np.asarray(knots_t, dtype=float)
    rng = np.random.default_rng(seed)
    t = np.union1d(knots_t, rng.uniform(knots_t[0], knots_t[-1], extra))
    return t, np.interp(t, knots_t, knots_v)


def nrz(levels, ui=UI, edge=100e-12, t0=1e-9):
    """NRZ with linear edges centred on the UI boundaries, flat before and after."""
    levels = np.asarray(levels, dtype=float)
    knots_t = [t0 - ui]
    knots_v = [levels[0]]
    for k in range(1, levels.size):
        boundary = t0 + k * ui
        knots_t += [boundary - edge / 2, boundary + edge / 2]
        knots_v += [levels[k - 1], levels[k]]
    knots_t.append(t0 + (levels.size + 1) * ui)
    knots_v.append(levels[-1])
    return pwl(knots_t, knots_v, extra=20 * levels.size)


def clock_wave(rises, falls, low=0.0, high=1.8, edge=20e-12, end=None):
    edges = sorted([(time, high) for time in rises] + [(time, low) for time in falls])
    knots_t, knots_v = [0.0], [low if edges[0][1] == high else high]
    for time, value in edges:
        knots_t += [time - edge / 2, time + edge / 2]
        knots_v += [knots_v[-1], value]
    knots_t.append(end or edges[-1][0] + 1e-9)
    knots_v.append(knots_v[-1])
    return pwl(knots_t, knots_v)


# CROSSINGS

TRIANGLE = ([0, 1e-9, 2e-9, 3e-9, 4e-9], [-1.0, 1.0, -1.0, 1.0, -1.0])


def test_crossings_by_direction():
    t, v = pwl(*TRIANGLE)
    assert np.allclose(measure.crossings(t, v, 0.5, +1), [0.75e-9, 2.75e-9], rtol=0, atol=1e-18)
    assert np.allclose(measure.crossings(t, v, 0.5, -1), [1.25e-9, 3.25e-9], rtol=0, atol=1e-18)
    both = measure.crossings(t, v, 0.5, 0)
    assert np.allclose(both, [0.75e-9, 1.25e-9, 2.75e-9, 3.25e-9], rtol=0, atol=1e-18)


def test_crossings_level_moves_times():
    t, v = pwl(*TRIANGLE)
    assert np.allclose(measure.crossings(t, v, -0.5, +1), [0.25e-9, 2.25e-9], rtol=0, atol=1e-18)


def test_crossing_on_a_sample_counts_once():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    assert measure.crossings(t, [-1.0, 0.0, 1.0, 2.0], 0.0).tolist() == [1.0]
    assert measure.crossings(t, [-1.0, 0.0, -1.0, -2.0], 0.0).size == 0
    assert measure.crossings(t, [0.0, 0.0, 1.0, -1.0], 0.0, -1).tolist() == [2.5]


def test_no_crossings_is_empty():
    t = np.linspace(0, 1e-9, 11)
    assert measure.crossings(t, np.ones(11), 0.0).size == 0


@pytest.mark.parametrize(
    "t, v, message",
    [
        ([], [], "empty"),
        ([0.0, 1.0, 2.0], [0.0, 1.0], "samples against"),
        ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], "NaN"),
        ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], "increase"),
        ([0.0], [1.0], "at least"),
        ([[0.0, 1.0]], [[0.0, 1.0]], "1-D"),
    ],
)
def test_crossings_rejects_garbled_input(t, v, message):
    with pytest.raises(ValueError, match=message):
        measure.crossings(t, v, 0.0)


def test_crossings_rejects_bad_direction():
    with pytest.raises(ValueError, match="direction"):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, 2)


# PERIOD AND DUTY

def test_period_and_skip():
    rises = np.array([1, 2, 3, 5, 7]) * 1e-9
    t, v = clock_wave(rises, rises + 0.5e-9)
    assert measure.period(t, v, 0.9) == pytest.approx(1.5e-9, rel=1e-9)
    assert measure.period(t, v, 0.9, skip=1) == pytest.approx(5e-9 / 3, rel=1e-9)
    assert measure.period(t, v, 0.9, skip=2) == pytest.approx(2e-9, rel=1e-9)


def test_period_needs_two_rising_crossings():
    t, v = clock_wave([1e-9, 3e-9], [2e-9])
    with pytest.raises(ValueError, match="fewer than two"):
        measure.period(t, v, 0.9, skip=1)
    with pytest.raises(ValueError, match="fewer than two"):
        measure.period(t, np.zeros_like(t), 0.9)


def test_duty_high_fraction():
    rises = np.arange(1, 7) * 2e-9
    t, v = clock_wave(rises, rises + 0.6e-9)
    assert measure.duty(t, v, 0.9) == pytest.approx(0.3, rel=1e-9)
    assert measure.duty(t, 1.8 - v, 0.9) == pytest.approx(0.7, rel=1e-9)


def test_duty_skip():
    rises = np.arange(1, 7) * 2e-9
    falls = rises + np.array([1.4, 1.4, 0.6, 0.6, 0.6, 0.6]) * 1e-9
    t, v = clock_wave(rises, falls)
    assert measure.duty(t, v, 0.9) == pytest.approx((2 * 1.4 + 3 * 0.6) / 10, rel=1e-9)
    assert measure.duty(t, v, 0.9, skip=2) == pytest.approx(0.3, rel=1e-9)


def test_rejects_bad_skip():
    t, v = clock_wave([1e-9, 3e-9, 5e-9], [2e-9, 4e-9])
    with pytest.raises(ValueError, match="skip"):
        measure.duty(t, v, 0.9, skip=-1)


# ALIGN

def test_align_finds_shift():
    sent = prbs(7, 254)
    shift, errors, checked = measure.align(sent, sent[13:113], 40)
    assert (shift, errors, checked) == (13, 0, 100)


def test_align_counts_errors():
    sent = prbs(7, 254)
    received = sent[20:120].copy()
    received[[3, 50, 99]] ^= 1
    assert measure.align(sent, received, 40) == (20, 3, 100)


def test_align_edges_of_search():
    sent = prbs(7, 254)
    assert measure.align(sent, sent[:100], 40)[:2] == (0, 0)
    assert measure.align(sent, sent[40:140], 40)[:2] == (40, 0)
    shift, errors, checked = measure.align(sent, sent[41:141], 40)
    assert errors > checked // 4


def test_align_rejects_inverted_stream():
    sent = prbs(7, 254)
    shift, errors, checked = measure.align(sent, 1 - sent[13:113], 40)
    assert checked == 100
    assert errors > 30


def test_align_picks_fewer_errors_in_both_orders():
    received = prbs(7, 100, seed=0x21)
    two = received.copy()
    two[[10, 60]] ^= 1
    one = received.copy()
    one[40] ^= 1
    assert measure.align(np.concatenate((two, one)), received, 100) == (100, 1, 100)
    assert measure.align(np.concatenate((one, two)), received, 100) == (0, 1, 100)


def test_align_overlap_shrinks_at_end():
    sent = prbs(7, 127)
    shift, errors, checked = measure.align(sent, sent[100:], 110)
    assert (shift, errors, checked) == (100, 0, 27)
    shift, errors, checked = measure.align(sent[:120], sent[100:], 110)
    assert (shift, errors, checked) == (100, 0, 20)


@pytest.mark.parametrize(
    "sent, received, message",
    [
        ([], [0, 1], "sent: empty"),
        ([0, 1, 1], [], "received: empty"),
        ([0, 1, 2], [0, 1], "other than 0 and 1"),
        ([0, 1, 1], [0, np.nan], "NaN"),
        ([0, 1, 1], [0.5, 1], "other than 0 and 1"),
    ],
)
def test_align_rejects_garbled_input(sent, received, message):
    with pytest.raises(ValueError, match=message):
        measure.align(sent, received, 2)


def test_align_rejects_bad_shift_and_short_overlap():
    with pytest.raises(ValueError, match="max_shift"):
        measure.align([0, 1, 1], [0, 1], -1)
    with pytest.raises(ValueError, match="overlaps"):
        measure.align([0, 1, 1], [0, 1, 1, 0, 1, 0, 0, 1], 2)


# SAMPLE BUS

def bus_case(words, period=4e-9, level=0.9, delay=0.3e-9):
    """Clock rising at k period, falling half a period later; data move just after each rise."""
    words = np.asarray(words)
    rises = (np.arange(words.shape[0]) + 1) * period
    end = rises[-1] + period
    t, clock = clock_wave(rises, rises + period / 2, end=end)
    waves = []
    for bit in range(words.shape[1]):
        knots_t, knots_v = [0.0], [0.0]
        for index, rise in enumerate(rises):
            knots_t += [rise + delay, rise + delay + 50e-12]
            knots_v += [knots_v[-1], 1.8 * words[index, bit]]
        knots_t.append(end)
        knots_v.append(knots_v[-1])
        waves.append(np.interp(t, knots_t, knots_v))
    return t, waves, clock


def test_sample_bus_words_and_bit_order():
    words = [[1, 0, 0], [0, 1, 0], [1, 1, 0], [0, 0, 1], [1, 1, 1]]
    t, waves, clock = bus_case(words)
    bits = measure.sample_bus(t, waves, clock, 0.9)
    assert bits.dtype == np.uint8
    assert bits.tolist() == words


def test_sample_bus_uses_falling_edge():
    words = [[1], [0], [1], [1], [0]]
    t, waves, clock = bus_case(words)
    assert measure.sample_bus(t, waves, 1.8 - clock, 0.9)[:, 0].tolist() == [0, 1, 0, 1, 1]


def test_sample_bus_threshold():
    words = [[1, 0], [0, 1]]
    t, waves, clock = bus_case(words)
    waves[0] = waves[0] / 1.8 * 0.6
    assert measure.sample_bus(t, waves, clock, 0.9).tolist() == [[0, 0], [0, 1]]
    assert measure.sample_bus(t, waves, clock, 0.3)[:, 0].tolist() == [1, 0]


def test_sample_bus_margin_catches_moving_data():
    words = [[1], [0], [1]]
    t, waves, clock = bus_case(words, delay=2e-9 - 25e-12)
    with pytest.raises(ValueError, match="within"):
        measure.sample_bus(t, waves, clock, 0.9, margin=0.2)


def test_sample_bus_rejects_bad_input():
    t, waves, clock = bus_case([[1, 0], [0, 1]])
    with pytest.raises(ValueError, match="never falls"):
        measure.sample_bus(t, waves, np.full(t.size, 1.8), 0.9)
    with pytest.raises(ValueError, match="waves\\[1\\]"):
        measure.sample_bus(t, [waves[0], waves[1][:-1]], clock, 0.9)
    with pytest.raises(ValueError, match="no signals"):
        measure.sample_bus(t, [], clock, 0.9)
    with pytest.raises(ValueError, match="list of arrays"):
        measure.sample_bus(t, waves[0], clock, 0.9)
    broken = clock.copy()
    broken[5] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.sample_bus(t, waves, broken, 0.9)


# EYE

BITS = prbs(7, 127)


def levels(bits, one=0.2, zero=-0.2):
    return np.where(np.asarray(bits) == 1, one, zero)


def test_eye_ideal_nrz():
    # edges from -50 to +50 ps about each boundary: the lowest one and the
    # highest zero meet at the boundary, so the eye is open across the whole UI
    t, v = nrz(levels(BITS))
    result = measure.eye(t, v, UI, 1e-9, BITS)
    assert result["height"] == pytest.approx(0.4, abs=1e-12)
    assert result["width_ui"] == pytest.approx(1.0, abs=1e-9)
    assert result["phase"] == pytest.approx(0.5, abs=1e-12)


def test_eye_window_late():
    # window starts 0.3 UI into each bit: open until the next boundary at 0.7
    t, v = nrz(levels(BITS))
    result = measure.eye(t, v, UI, 1e-9 + 0.3 * UI, BITS[:-1])
    assert result["height"] == pytest.approx(0.4, abs=1e-12)
    assert result["width_ui"] == pytest.approx(0.7, abs=1e-9)
    assert result["phase"] == pytest.approx(0.3, abs=1 / 64)


def test_eye_window_early():
    t, v = nrz(levels(BITS))
    result = measure.eye(t, v, UI, 1e-9 - 0.3 * UI + UI, BITS[1:])
    assert result["width_ui"] == pytest.approx(0.7, abs=1e-9)
    assert result["phase"] == pytest.approx(0.7, abs=1 / 64)


def test_eye_slow_edges():
    # 300 ps edges: flat top only from 150 to 350 ps, height still 0.4 V
    t, v = nrz(levels(BITS), edge=300e-12)
    result = measure.eye(t, v, UI, 1e-9 + 0.3 * UI, BITS[:-1])
    assert result["height"] == pytest.approx(0.4, abs=1e-12)
    assert result["width_ui"] == pytest.approx(0.7, abs=1e-9)


def test_eye_inverted_is_closed():
    t, v = nrz(levels(BITS))
    result = measure.eye(t, v, UI, 1e-9, 1 - BITS)
    assert result["height"] == pytest.approx(-0.4, abs=1e-12)
    assert result["width_ui"] == 0.0


def test_eye_offset_does_not_change_height():
    t, v = nrz(levels(BITS, 0.5, 0.1))
    assert measure.eye(t, v, UI, 1e-9, BITS)["height"] == pytest.approx(0.4, abs=1e-12)


@pytest.mark.parametrize("first, second", [(5, 100), (100, 5)])
def test_eye_lowest_one_in_both_orders(first, second):
    ones = np.flatnonzero(BITS == 1)
    values = levels(BITS)
    values[ones[first % ones.size]] = 0.15
    values[ones[second % ones.size]] = 0.1
    t, v = nrz(values)
    assert measure.eye(t, v, UI, 1e-9, BITS)["height"] == pytest.approx(0.3, abs=1e-12)


@pytest.mark.parametrize("first, second", [(5, 50), (50, 5)])
def test_eye_highest_zero_in_both_orders(first, second):
    zeros = np.flatnonzero(BITS == 0)
    values = levels(BITS)
    values[zeros[first]] = -0.1
    values[zeros[second]] = -0.05
    t, v = nrz(values)
    assert measure.eye(t, v, UI, 1e-9, BITS)["height"] == pytest.approx(0.25, abs=1e-12)


def test_eye_rejects_bad_input():
    t, v = nrz(levels(BITS))
    with pytest.raises(ValueError, match="no ones"):
        measure.eye(t, v, UI, 1e-9, np.zeros(10))
    with pytest.raises(ValueError, match="no zeros"):
        measure.eye(t, v, UI, 1e-9, np.ones(10))
    with pytest.raises(ValueError, match="do not fit"):
        measure.eye(t, v, UI, 1e-9, np.concatenate((BITS, BITS[:2])))
    with pytest.raises(ValueError, match="do not fit"):
        measure.eye(t, v, UI, t[0] - 1e-12, BITS)
    with pytest.raises(ValueError, match="ui"):
        measure.eye(t, v, 0.0, 1e-9, BITS)
    with pytest.raises(ValueError, match="ui"):
        measure.eye(t, v, -UI, 1e-9, BITS)
    with pytest.raises(ValueError, match="other than 0 and 1"):
        measure.eye(t, v, UI, 1e-9, np.where(BITS == 1, 1, -1))
    with pytest.raises(ValueError, match="bits: empty"):
        measure.eye(t, v, UI, 1e-9, [])
    with pytest.raises(ValueError, match="samples against"):
        measure.eye(t, v[:-1], UI, 1e-9, BITS)
    broken = v.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.eye(t, broken, UI, 1e-9, BITS)


# RETURN LOSS

FREQ = np.logspace(6, 10, 41)


def test_return_loss_known_loads():
    assert measure.return_loss_db(FREQ, np.full(FREQ.size, 50.0)) == pytest.approx(20 * math.log10(3), abs=1e-9)
    assert measure.return_loss_db(FREQ, np.full(FREQ.size, 50.0)) == pytest.approx(9.54, abs=0.005)
    assert measure.return_loss_db(FREQ, np.full(FREQ.size, 200.0)) == pytest.approx(20 * math.log10(3), abs=1e-9)
    assert measure.return_loss_db(FREQ, np.full(FREQ.size, 100.0 + 100.0j)) == pytest.approx(
        -20 * math.log10(100 / math.sqrt(200**2 + 100**2)), abs=1e-9
    )
    assert measure.return_loss_db(FREQ, np.full(FREQ.size, 50.0), zref=50.0) == math.inf


def test_return_loss_matched_is_infinite():
    value = measure.return_loss_db(FREQ, np.full(FREQ.size, 100.0 + 0j))
    assert math.isinf(value) and value > 0


@pytest.mark.parametrize("order", [1, -1])
def test_return_loss_picks_worst_in_both_orders(order):
    freq = np.array([10e6, 100e6, 500e6, 1e9])[::order]
    zdiff = np.array([75.0, 100.0, 50.0, 90.0])[::order]
    assert measure.return_loss_db(freq, zdiff) == pytest.approx(20 * math.log10(3), abs=1e-9)
    zdiff = np.array([50.0, 100.0, 75.0, 90.0])[::order]
    assert measure.return_loss_db(freq, zdiff) == pytest.approx(20 * math.log10(3), abs=1e-9)


def test_return_loss_band_limits():
    freq = np.array([5e6, 10e6, 1e9, 2e9])
    zdiff = np.array([20.0, 75.0, 100.0, 20.0])
    assert measure.return_loss_db(freq, zdiff) == pytest.approx(20 * math.log10(7), abs=1e-9)
    assert measure.return_loss_db(freq, zdiff, fmax=2e9) == pytest.approx(20 * math.log10(120 / 80), abs=1e-9)


def test_return_loss_rejects_bad_input():
    with pytest.raises(ValueError, match="no frequency point"):
        measure.return_loss_db(FREQ, np.full(FREQ.size, 50.0), fmin=1.1e10, fmax=2e10)
    with pytest.raises(ValueError, match="points against"):
        measure.return_loss_db(FREQ, np.full(FREQ.size - 1, 50.0))
    with pytest.raises(ValueError, match="empty"):
        measure.return_loss_db([], [])
    with pytest.raises(ValueError, match="NaN"):
        measure.return_loss_db(FREQ, np.where(FREQ > 1e8, np.nan, 50.0))


# PEAKING

def test_peaking_known_ratio():
    freq = np.array([1e6, 1e8, 1e9, 1e10])
    assert measure.peaking_db(freq, [1.0, 1.1, 2.0, 0.1]) == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert measure.peaking_db(freq, [1.0, 1.1, 0.5, 0.1]) == pytest.approx(-20 * math.log10(2), abs=1e-9)
    assert measure.peaking_db(freq, [0.5j, 1.0, -1.0, 0.1]) == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_peaking_interpolates_on_log_frequency():
    # |h| grows as sqrt(f), so 1 GHz is 30 dB over 1 MHz between any two points
    freq = np.array([1e6, 1e7, 3e8, 3e9, 1e10])
    h = np.sqrt(freq / 1e6)
    assert measure.peaking_db(freq, h) == pytest.approx(30.0, abs=1e-9)
    assert measure.peaking_db(freq, h, f=1e8) == pytest.approx(20.0, abs=1e-9)


def test_peaking_reference_is_lowest_frequency():
    freq = np.array([1e5, 1e6, 1e9])
    assert measure.peaking_db(freq, [0.5, 1.0, 1.0]) == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_peaking_rejects_bad_input():
    freq = np.array([1e6, 1e8, 5e8])
    with pytest.raises(ValueError, match="outside the data"):
        measure.peaking_db(freq, [1.0, 1.0, 1.0])
    with pytest.raises(ValueError, match="outside the data"):
        measure.peaking_db(freq, [1.0, 1.0, 1.0], f=1e5)
    with pytest.raises(ValueError, match="points against"):
        measure.peaking_db(freq, [1.0, 1.0])
    with pytest.raises(ValueError, match="increasing"):
        measure.peaking_db(freq[::-1], [1.0, 1.0, 1.0], f=1e8)
    with pytest.raises(ValueError, match="NaN"):
        measure.peaking_db(freq, [1.0, np.nan, 1.0], f=1e8)
    with pytest.raises(ValueError, match="zero magnitude"):
        measure.peaking_db(freq, [0.0, 1.0, 1.0], f=1e8)


# RING BANDS

BANDS = [(300, 352), (350, 400), (390, 460), (450, 510), (490, 560), (552, 600), (598, 650), (648, 700)]


def band_arrays(bands):
    bands = np.asarray(bands, dtype=float) * 1e6
    return bands[:, 0], bands[:, 1]


def test_band_overlap_least_inside_range():
    # pairs outside 450-550 MHz overlap by only 2 MHz and must not count
    assert measure.band_overlap_mhz(*band_arrays(BANDS)) == pytest.approx(8.0, abs=1e-9)


def test_band_overlap_least_at_low_end():
    bands = list(BANDS)
    bands[1] = (350, 396)
    assert measure.band_overlap_mhz(*band_arrays(bands)) == pytest.approx(6.0, abs=1e-9)


def test_band_overlap_gap_is_negative():
    bands = list(BANDS)
    bands[3] = (462, 510)
    assert measure.band_overlap_mhz(*band_arrays(bands)) == pytest.approx(-2.0, abs=1e-9)


def test_band_overlap_range_arguments():
    fmin, fmax = band_arrays(BANDS)
    assert measure.band_overlap_mhz(fmin, fmax, lo=300e6, hi=700e6) == pytest.approx(2.0, abs=1e-9)


def test_band_overlap_counts_unreached_ends_as_gaps():
    fmin, fmax = band_arrays(BANDS)
    # bands 4.. start at 490 MHz, 40 MHz above the low end
    assert measure.band_overlap_mhz(fmin[4:], fmax[4:]) == pytest.approx(-40.0, abs=1e-9)
    # bands ..3 stop at 510 MHz, 40 MHz short of the high end
    assert measure.band_overlap_mhz(fmin[:4], fmax[:4]) == pytest.approx(-40.0, abs=1e-9)
    # both ends short by unequal amounts, in both orders
    assert measure.band_overlap_mhz(fmin[3:5], fmax[3:5], lo=440e6, hi=565e6) == pytest.approx(-10.0, abs=1e-9)
    assert measure.band_overlap_mhz(fmin[3:5], fmax[3:5], lo=445e6, hi=570e6) == pytest.approx(-10.0, abs=1e-9)


def test_band_overlap_rejects_bad_input():
    fmin, fmax = band_arrays(BANDS)
    with pytest.raises(ValueError, match="bands against"):
        measure.band_overlap_mhz(fmin, fmax[:-1])
    with pytest.raises(ValueError, match="at least two"):
        measure.band_overlap_mhz(fmin[:1], fmax[:1])
    with pytest.raises(ValueError, match="fine 255"):
        measure.band_overlap_mhz(fmax, fmin)
    with pytest.raises(ValueError, match="band code"):
        measure.band_overlap_mhz(fmin[::-1], fmax[::-1])
    with pytest.raises(ValueError, match="NaN"):
        measure.band_overlap_mhz(np.where(fmin > 400e6, np.nan, fmin), fmax)


# DELAY LINE

def test_delay_metrics_linear_line():
    delays = 100e-12 + np.arange(64) * 5e-12
    early, late, step = measure.delay_metrics(delays)
    assert early == pytest.approx(0.32, abs=1e-12)
    assert late == pytest.approx(0.31, abs=1e-12)
    assert step == pytest.approx(0.01, abs=1e-12)


def test_delay_metrics_middle_and_ui():
    delays = np.arange(64) * 10e-12
    early, late, step = measure.delay_metrics(delays, middle=16, ui=1e-9)
    assert (early, late, step) == pytest.approx((0.16, 0.47, 0.01), abs=1e-12)


@pytest.mark.parametrize("big, small", [(10, 50), (50, 10)])
def test_delay_worst_step_in_both_orders(big, small):
    steps = np.full(63, 4e-12)
    steps[big] = 20e-12
    steps[small] = -15e-12
    delays = np.concatenate(([0.0], np.cumsum(steps)))
    assert measure.delay_metrics(delays)[2] == pytest.approx(0.04, abs=1e-12)
    steps[small] = -25e-12
    delays = np.concatenate(([0.0], np.cumsum(steps)))
    assert measure.delay_metrics(delays)[2] == pytest.approx(0.05, abs=1e-12)


def test_delay_metrics_rejects_bad_input():
    with pytest.raises(ValueError, match="64 codes"):
        measure.delay_metrics(np.zeros(63))
    with pytest.raises(ValueError, match="empty"):
        measure.delay_metrics([])
    with pytest.raises(ValueError, match="NaN"):
        measure.delay_metrics(np.where(np.arange(64) == 3, np.nan, 0.0))
    with pytest.raises(ValueError, match="middle"):
        measure.delay_metrics(np.zeros(64), middle=64)
    with pytest.raises(ValueError, match="ui"):
        measure.delay_metrics(np.zeros(64), ui=0)


# SUPPLY ENERGY

def test_energy_constant_current():
    t, current = pwl([0.0, 10e-9], [-10e-3, -10e-3])
    assert measure.energy_pj_per_bit(t, current, 1.8, 2e9, 1e-9, 9e-9) == pytest.approx(9.0, rel=1e-9)
    assert measure.energy_pj_per_bit(t, -current, 1.8, 2e9, 1e-9, 9e-9) == pytest.approx(9.0, rel=1e-9)


def test_energy_window_on_ramp():
    # current ramps from 5 to 10 mA over 10 ns, window between samples
    t, current = pwl([0.0, 10e-9], [-5e-3, -10e-3], extra=37, seed=3)
    mean = 5e-3 + 5e-3 * (2.05 + 4.95) / 2 / 10
    assert measure.energy_pj_per_bit(t, current, 1.8, 2e9, 2.05e-9, 4.95e-9) == pytest.approx(
        mean * 1.8 / 2e9 * 1e12, rel=1e-9
    )
    assert measure.energy_pj_per_bit(t, current, 1.8, 1e9, 0.0, 10e-9) == pytest.approx(
        7.5e-3 * 1.8 / 1e9 * 1e12, rel=1e-9
    )


def test_energy_rejects_bad_input():
    t, current = pwl([0.0, 10e-9], [-10e-3, -10e-3])
    with pytest.raises(ValueError, match="window"):
        measure.energy_pj_per_bit(t, current, 1.8, 2e9, 5e-9, 5e-9)
    with pytest.raises(ValueError, match="window"):
        measure.energy_pj_per_bit(t, current, 1.8, 2e9, 5e-9, 11e-9)
    with pytest.raises(ValueError, match="vdd"):
        measure.energy_pj_per_bit(t, current, 0.0, 2e9, 1e-9, 9e-9)
    with pytest.raises(ValueError, match="bitrate"):
        measure.energy_pj_per_bit(t, current, 1.8, -2e9, 1e-9, 9e-9)
    with pytest.raises(ValueError, match="samples against"):
        measure.energy_pj_per_bit(t, current[:-1], 1.8, 2e9, 1e-9, 9e-9)
    broken = current.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.energy_pj_per_bit(t, broken, 1.8, 2e9, 1e-9, 9e-9)


# TIMING

def test_circular_mean_plain_and_across_the_wrap():
    assert measure.circular_mean([0.1, 0.2, 0.3], 1.0) == pytest.approx(0.2, abs=1e-12)
    wrapped = measure.circular_mean([0.95, 0.07], 1.0)
    assert min(wrapped, 1.0 - wrapped) == pytest.approx(0.01, abs=1e-9)
    # events one period apart land on the same phase
    assert measure.circular_mean([0.25e-9, 2.25e-9, 4.25e-9], 2e-9) == pytest.approx(0.25e-9, abs=1e-18)


def test_circular_mean_rejects_bad_input():
    with pytest.raises(ValueError, match="no mean phase"):
        measure.circular_mean([0.0, 0.5], 1.0)
    with pytest.raises(ValueError, match="period"):
        measure.circular_mean([0.1], 0.0)
    with pytest.raises(ValueError, match="empty"):
        measure.circular_mean([], 1.0)


def delayed_levels(bits, ui, start, latency, step=0.01):
    t = np.arange(0.0, start + latency + (len(bits) + 2) * ui, step * ui)
    index = np.floor((t - start - latency) / ui).astype(int)
    level = np.where((index >= 0) & (index < len(bits)), 2.0 * bits[np.clip(index, 0, len(bits) - 1)] - 1, -1.0)
    return t, level


def test_bit_latency_finds_the_whole_part():
    bits = prbs(7, 100)
    t, signal = delayed_levels(bits, 1.0, 2.0, 7.3)
    assert measure.bit_latency(t, signal, bits, 1.0, 2.0, 0.3, (20.0, 90.0)) == pytest.approx(7.3)
    t, signal = delayed_levels(bits, 1.0, 2.0, 12.3)
    assert measure.bit_latency(t, signal, bits, 1.0, 2.0, 0.3, (20.0, 90.0)) == pytest.approx(12.3)


def test_bit_latency_rejects_a_window_with_too_few_bits():
    bits = prbs(7, 100)
    t, signal = delayed_levels(bits, 1.0, 2.0, 7.3)
    with pytest.raises(ValueError, match="16 bits"):
        measure.bit_latency(t, signal, bits, 1.0, 2.0, 0.3, (20.0, 30.0))


# LANE TIMING AND LEVELS

def edge_clocks(count=160, ui=UI, first=2e-9, late=(0.0, 0.0, 0.0, 0.0), drift=0.0):
    """Four quarter-rate clocks, clock k on UIs k, k + 4, ..., each late by its own share of a UI
    and all walking by drift UI over the run."""
    index = np.arange(count)
    times = first + ui * (index + np.asarray(late)[index % 4] + drift * index / (count - 1))
    return [times[k::4] for k in range(4)]


def crossings_for(clocks, bits_seed=3, jitter=0.0):
    """Crossings on every UI where a PRBS changes, each jitter UI early or late in turn."""
    times = np.sort(np.concatenate(clocks))
    change = np.flatnonzero(np.diff(prbs(7, times.size + 1)))
    change = change[change < times.size]
    wobble = jitter * UI * np.where(np.arange(change.size) % 2, 1.0, -1.0)
    return times[change] + wobble, times


def test_lock_phase_error_late_and_early_clocks():
    for late in (0.1, -0.1):
        truth = edge_clocks()
        crossings, times = crossings_for(truth)
        clocks = [edges + late * UI for edges in truth]
        window = (times[4], times[-5])
        assert measure.lock_phase_error(clocks, crossings, UI, window) == pytest.approx(late, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.03, -0.07), (-0.07, 0.03), (0.07, -0.03)])
def test_lock_phase_error_worst_clock_in_both_orders(first, second):
    truth = edge_clocks()
    crossings, times = crossings_for(truth)
    clocks = [edges + shift * UI for edges, shift in zip(truth, (first, 0.0, second, 0.0))]
    worst = first if abs(first) > abs(second) else second
    window = (times[4], times[-5])
    assert measure.lock_phase_error(clocks, crossings, UI, window) == pytest.approx(worst, abs=1e-3)


def test_lock_phase_error_sees_a_walk():
    truth = edge_clocks()
    crossings, times = crossings_for(truth)
    walked = edge_clocks(drift=0.3)
    clocks = [edges - 0.1 * UI for edges in walked]
    # from -0.1 UI at the first crossing to +0.2 UI at the last
    window = (crossings[0], crossings[-1])
    assert measure.lock_phase_error(clocks, crossings, UI, window) == pytest.approx(
        -0.1 + 0.3 * (crossings[-1] - times[0]) / (times[-1] - times[0]), abs=1e-3)


def test_lock_phase_error_averages_crossing_spread():
    truth = edge_clocks()
    crossings, times = crossings_for(truth, jitter=0.08)
    clocks = [edges + 0.02 * UI for edges in truth]
    value = measure.lock_phase_error(clocks, crossings, UI, (times[4], times[-5]))
    assert value == pytest.approx(0.02, abs=0.015)


def test_lock_phase_error_rejects_bad_input():
    truth = edge_clocks()
    crossings, times = crossings_for(truth)
    window = (times[4], times[-5])
    with pytest.raises(ValueError, match="fewer than two crossings"):
        measure.lock_phase_error(truth, crossings, UI, (0.0, 1e-9))
    with pytest.raises(ValueError, match="empty"):
        measure.lock_phase_error(truth, [], UI, window)
    with pytest.raises(ValueError, match="list"):
        measure.lock_phase_error(np.concatenate(truth), crossings, UI, window)
    with pytest.raises(ValueError, match="list"):
        measure.lock_phase_error([], crossings, UI, window)
    with pytest.raises(ValueError, match="NaN"):
        measure.lock_phase_error([truth[0], truth[1], np.full(3, np.nan), truth[3]], crossings, UI, window)
    with pytest.raises(ValueError, match="fewer than two edges"):
        measure.lock_phase_error(truth + [np.array([0.0, 1.0])], crossings, UI, window)
    with pytest.raises(ValueError, match="outside"):
        measure.lock_phase_error(truth, np.append(crossings, times[-1] + UI), UI, (0.0, 1.0))
    with pytest.raises(ValueError, match="apart"):
        measure.lock_phase_error(truth, crossings, UI / 3, window)
    with pytest.raises(ValueError, match="ui"):
        measure.lock_phase_error(truth, crossings, 0.0, window)
    with pytest.raises(ValueError, match="not numeric"):
        measure.lock_phase_error(truth, ["late"], UI, window)


def test_sampling_instants_one_edge_each():
    edges = np.array([0.3, 1.2, 2.6, 3.1])
    assert np.array_equal(measure.sampling_instants(edges, [0.0, 1.0, 2.0, 3.0, 4.0]), edges)
    assert np.array_equal(measure.sampling_instants(edges[::-1], [1.0, 2.0, 3.0]), [1.2, 2.6])


def test_sampling_instants_rejects_missing_or_extra_edges():
    with pytest.raises(ValueError, match="interval 1 holds 0"):
        measure.sampling_instants([0.3, 2.6], [0.0, 1.0, 2.0, 3.0])
    with pytest.raises(ValueError, match="interval 0 holds 2"):
        measure.sampling_instants([0.3, 0.6, 1.2], [0.0, 1.0, 2.0])
    with pytest.raises(ValueError, match="increasing"):
        measure.sampling_instants([0.3, 1.2], [1.0, 0.0])
    with pytest.raises(ValueError, match="empty"):
        measure.sampling_instants([], [0.0, 1.0])


def test_eye_height_at_own_instants():
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0])
    t, v = nrz(0.2 * (2 * bits - 1), t0=0.0)
    centres = (np.arange(bits.size) + 0.5) * UI
    assert measure.eye_height_at(t, v, centres, bits) == pytest.approx(0.4)
    # the zero of bit 1 read 25 ps before the edge into bit 2 comes out at -0.1
    late = centres.copy()
    late[1] = 2 * UI - 25e-12
    assert measure.eye_height_at(t, v, late, bits) == pytest.approx(0.2 + 0.1)


@pytest.mark.parametrize("one, zero", [(0.15, -0.2), (0.2, -0.15)])
def test_eye_height_at_worst_in_both_orders(one, zero):
    bits = np.array([1, 0, 1, 0])
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([one, zero, 0.3, -0.3, 0.0])
    assert measure.eye_height_at(t, v, [0.0, 1.0, 2.0, 3.0], bits) == pytest.approx(one - zero)


def test_eye_height_at_rejects_bad_input():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.2, -0.2, 0.2])
    with pytest.raises(ValueError, match="instants for"):
        measure.eye_height_at(t, v, [0.0, 1.0], [1, 0, 1])
    with pytest.raises(ValueError, match="outside"):
        measure.eye_height_at(t, v, [0.0, 3.0], [1, 0])
    with pytest.raises(ValueError, match="ones and zeros"):
        measure.eye_height_at(t, v, [0.0, 2.0], [1, 1])
    with pytest.raises(ValueError, match="other than 0 and 1"):
        measure.eye_height_at(t, v, [0.0, 1.0], [1, 2])
    with pytest.raises(ValueError, match="empty"):
        measure.eye_height_at(t, v, [], [])


def test_common_mode_range_inside_window():
    t = np.linspace(0.0, 10.0, 101)
    p = 1.2 + 0.1 * np.sin(t) + 0.05 * t
    n = 1.2 - 0.1 * np.sin(t) + 0.05 * t
    low, high = measure.common_mode_range(t, p, n, (2.0, 6.0))
    assert (low, high) == (pytest.approx(1.3), pytest.approx(1.5))
    # a differential swing alone leaves the common mode flat
    assert measure.common_mode_range(t, 1.2 + np.sin(t), 1.2 - np.sin(t), (0.0, 10.0)) == (
        pytest.approx(1.2), pytest.approx(1.2))


def test_common_mode_range_rejects_bad_input():
    t = np.linspace(0.0, 10.0, 101)
    with pytest.raises(ValueError, match="fewer than two"):
        measure.common_mode_range(t, t, t, (20.0, 30.0))
    with pytest.raises(ValueError, match="fewer than two"):
        measure.common_mode_range(t, t, t, (6.0, 2.0))
    with pytest.raises(ValueError, match="samples against"):
        measure.common_mode_range(t, t, t[:-1], (2.0, 6.0))
    with pytest.raises(ValueError, match="not numeric"):
        measure.common_mode_range(t, t, ["x"] * t.size, (2.0, 6.0))


def test_period_error_ppm_sign_and_size():
    assert measure.period_error_ppm(2.002e-9, 2.0e-9) == pytest.approx(1000.0)
    assert measure.period_error_ppm(1.998e-9, 2.0e-9) == pytest.approx(-1000.0)
    with pytest.raises(ValueError, match="reference"):
        measure.period_error_ppm(2e-9, 0.0)
    with pytest.raises(ValueError, match="period"):
        measure.period_error_ppm("fast", 2e-9)


# MONITOR SLICER

def test_bit_mismatches_counts_each_differing_bit():
    expected = np.array([[1, 0], [0, 0], [1, 1]])
    found = np.array([[1, 1], [0, 0], [0, 1]])
    assert measure.bit_mismatches(expected, found) == 2
    assert measure.bit_mismatches(found, expected) == 2
    assert measure.bit_mismatches(expected, expected) == 0


def test_bit_mismatches_rejects_bad_records():
    with pytest.raises(ValueError, match="against"):
        measure.bit_mismatches([1, 0, 1], [1, 0])
    with pytest.raises(ValueError, match="other than 0 and 1"):
        measure.bit_mismatches([1, 0], [1, 2])
    with pytest.raises(ValueError, match="empty"):
        measure.bit_mismatches([], [])


def reference_edges(count=12, phase=0.4):
    """Bits of one UI from zero, and a reference clock in every fourth bit at phase."""
    boundaries = UI * np.arange(4 * count + 1)
    return boundaries, boundaries[:-1:4] + phase * UI


@pytest.mark.parametrize("shift, expected", [(-0.25, 0.15), (0.3, 0.7), (-0.55, -0.15), (0.8, 1.2)])
def test_companion_phases_place_each_edge_in_the_reference_bit(shift, expected):
    boundaries, reference = reference_edges()
    companion = reference + shift * UI
    phases = measure.companion_phases(reference, companion, boundaries)
    assert phases.size == reference.size
    assert np.allclose(phases, expected, atol=1e-9)


def test_companion_phases_follow_uneven_bits():
    boundaries = np.array([0.0, 1.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0])
    reference = np.array([2.0, 6.5])
    companion = np.array([2.5, 6.0])
    # bit 1 is two units long, so 0.5 past its start is a quarter of it, then 0.0 in bit 5
    assert np.allclose(measure.companion_phases(reference, companion, boundaries), [0.75, 0.0])


def test_companion_phases_reject_a_missing_or_garbled_edge():
    boundaries, reference = reference_edges()
    companion = reference - 0.2 * UI
    with pytest.raises(ValueError, match="within half a period"):
        measure.companion_phases(reference, np.delete(companion, 5), boundaries)
    with pytest.raises(ValueError, match="NaN"):
        measure.companion_phases(reference, np.where(np.arange(companion.size) == 3, np.nan, companion), boundaries)
    with pytest.raises(ValueError, match="increasing"):
        measure.companion_phases(reference, companion, boundaries[::-1])
    with pytest.raises(ValueError, match="no edge inside"):
        measure.companion_phases(reference, companion, boundaries[-3:])


def test_instants_at_phase_in_each_bit():
    boundaries = np.array([0.0, 1.0, 3.0, 4.0])
    assert np.allclose(measure.instants_at_phase(boundaries, 0.25), [0.25, 1.5, 3.25])
    assert np.allclose(measure.instants_at_phase(boundaries, -0.5), [-0.5, 0.0, 2.5])
    with pytest.raises(ValueError, match="not finite"):
        measure.instants_at_phase(boundaries, np.nan)
    with pytest.raises(ValueError, match="increasing"):
        measure.instants_at_phase([1.0], 0.5)


def split_eye(bits, one_open=(0.1, 1.0), zero_open=(0.0, 0.8), points=128, pad=2):
    """Eye whose one bits lie above zero only inside one_open and zero bits below it only inside zero_open.

    Each bit is a half sine over its open span and a small wrong-side level outside it, on a grid of
    points a bit, with pad bits of each kind before and after."""
    bits = np.asarray(bits)
    record = np.concatenate([np.tile([1, 0], pad), bits, np.tile([1, 0], pad)])
    position = np.arange(-2 * pad * points, (record.size - 2 * pad) * points + 1) / points
    v = np.empty_like(position)
    for index, x in enumerate(position):
        k = min(int(np.floor(x)) + 2 * pad, record.size - 1)
        phase = x - np.floor(x)
        low, high = one_open if record[k] else zero_open
        level = math.sin(math.pi * (phase - low) / (high - low)) if low < phase < high else -0.1
        v[index] = level if record[k] else -level
    return position, v


def test_open_reach_finds_the_first_bit_on_each_side():
    bits = prbs(7, 40)
    position, v = split_eye(bits)
    # the one bits close 0.1 UI into the bit and the zero bits 0.8 UI in, so from 0.3 the eye at
    # 0 V reaches 0.2 UI early and 0.5 UI late
    early, late = measure.open_reach(position, v, bits, 0.3)
    assert early == pytest.approx(0.2, abs=0.01)
    assert late == pytest.approx(0.5, abs=0.01)
    # the same eye mirrored swaps the two reaches
    position, v = split_eye(bits, one_open=(0.2, 0.9), zero_open=(0.0, 1.0))
    early, late = measure.open_reach(position, v, bits, 0.6)
    assert early == pytest.approx(0.4, abs=0.01)
    assert late == pytest.approx(0.3, abs=0.01)


def test_open_reach_of_a_closed_phase_is_zero():
    bits = prbs(7, 40)
    position, v = split_eye(bits)
    assert measure.open_reach(position, v, bits, 0.05) == (0.0, 0.0)
    assert measure.open_reach(position, v, bits, 0.9) == (0.0, 0.0)


def test_open_reach_at_a_threshold():
    bits = prbs(7, 40)
    position, v = split_eye(bits, one_open=(0.0, 1.0), zero_open=(0.0, 1.0))
    # at 0.5 V a one bit stays above between 1/6 and 5/6, the zero bits never reach it
    early, late = measure.open_reach(position, v, bits, 0.5, threshold=0.5)
    assert early == pytest.approx(0.5 - 1 / 6, abs=0.01)
    assert late == pytest.approx(5 / 6 - 0.5, abs=0.01)


def test_open_reach_rejects_bad_input():
    bits = prbs(7, 40)
    position, v = split_eye(bits)
    with pytest.raises(ValueError, match="both ones and zeros"):
        measure.open_reach(position, v, np.ones(40), 0.3)
    with pytest.raises(ValueError, match="samples against"):
        measure.open_reach(position, v[:-1], bits, 0.3)
    with pytest.raises(ValueError, match="do not fit"):
        measure.open_reach(position, v, bits, 0.3, limit=5.0)
    with pytest.raises(ValueError, match="do not fit"):
        measure.open_reach(position[600:], v[600:], bits, 0.3)
    # flat bits close only at the next bit boundary, 0.3 UI before the phase
    flat = np.where(np.isin(np.floor(position), np.flatnonzero(bits)), 1.0, -1.0)
    assert measure.open_reach(position, flat, bits, 0.3)[0] == pytest.approx(0.3, abs=0.01)
    with pytest.raises(ValueError, match="still open 0.25 UI before"):
        measure.open_reach(position, flat, bits, 0.3, limit=0.25)
