import math

import numpy as np
import pytest

from rxbench import bathtub

UI = 500e-12
AMPLITUDE = 0.1


def q(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def held(bits, samples=64):
    """Each bit held at +-AMPLITUDE for its whole UI, two idle bits either side."""
    padded = np.concatenate([[0, 1], bits, [0, 1]])
    t = np.arange(padded.size * samples) * UI / samples
    v = AMPLITUDE * (2.0 * padded.repeat(samples) - 1)
    return t, v, 2 * UI


def triangle(count):
    """Alternating bits as a triangle through zero at every boundary, 2 AMPLITUDE / UI steep."""
    bits = np.arange(count + 4) % 2 == 0
    t = np.arange(2 * bits.size + 1) * UI / 2
    v = np.zeros(t.size)
    v[1::2] = AMPLITUDE * (2.0 * bits - 1)
    return t, v, 2 * UI, bits[2:count + 2].astype(int)


def test_held_bits_give_the_noise_tail():
    bits = np.array([1, 0, 0, 1, 1, 1, 0, 1, 0, 0])
    t, v, first = held(bits)
    rate = bathtub.error_rate(t, v, UI, first, bits, [0.3, 0.5, 0.7], AMPLITUDE / 3, 0.0)
    assert rate == pytest.approx([q(3.0)] * 3, rel=1e-9)


def test_a_raised_threshold_costs_the_ones():
    bits = np.array([1, 1, 1, 0])
    t, v, first = held(bits)
    rate = bathtub.error_rate(t, v, UI, first, bits, [0.5], AMPLITUDE / 3, 0.0, threshold=AMPLITUDE / 2)
    assert rate[0] == pytest.approx((3 * q(1.5) + q(4.5)) / 4, rel=1e-9)


def test_a_linear_edge_adds_noise_and_jitter_in_quadrature():
    t, v, first, bits = triangle(20)
    slope = 2 * AMPLITUDE / UI
    sigma_t, sigma_v = 0.02 * UI, 0.003
    rate = bathtub.error_rate(t, v, UI, first, bits, [0.1, 0.5, 0.9], sigma_v, sigma_t)
    spread = math.hypot(slope * sigma_t, sigma_v)
    assert rate[0] == pytest.approx(q(slope * 0.1 * UI / spread), rel=1e-3)
    assert rate[2] == pytest.approx(rate[0], rel=1e-6)
    assert rate[1] == pytest.approx(q(AMPLITUDE / sigma_v), rel=0.05)
    # twice the jitter closes the edge far more
    wider = bathtub.error_rate(t, v, UI, first, bits, [0.1], sigma_v, 2 * sigma_t)
    assert wider[0] == pytest.approx(q(slope * 0.1 * UI / math.hypot(2 * slope * sigma_t, sigma_v)), rel=1e-3)


@pytest.mark.parametrize("arguments, message", [
    (dict(sigma_v=0.0), "sigma_v: must be positive"),
    (dict(sigma_t=-1e-12), "sigma_t: must not be negative"),
    (dict(bits=[1, 0, 2]), "values other than 0 and 1"),
    (dict(phases=[]), "phases: empty"),
    (dict(sigma_t=0.5 * UI), "outside the waveform"),
])
def test_bad_input_fails(arguments, message):
    t, v, first, bits = triangle(8)
    given = dict(t=t, v=v, ui=UI, t_first=first, bits=bits, phases=[0.5], sigma_v=0.003, sigma_t=5e-12)
    given.update(arguments)
    with pytest.raises(ValueError, match=message):
        bathtub.error_rate(**given)


PHASES = np.linspace(0, 1, 65)


@pytest.mark.parametrize("centre", [0.45, 0.55])
def test_opening_is_read_on_log_rate(centre):
    rate = 10.0 ** (-20 + 40 * np.abs(PHASES - centre))
    left, right = bathtub.opening(PHASES, rate, 1e-12)
    assert left == pytest.approx(centre - 0.2) and right == pytest.approx(centre + 0.2)


def test_a_closed_bathtub_has_no_opening():
    assert bathtub.opening(PHASES, np.full(PHASES.size, 1e-3), 1e-12) is None


@pytest.mark.parametrize("rate, message", [
    (10.0 ** (-20 + 10 * PHASES), "stays below"),
    (np.full(10, 1e-20), "10 values against 65 phases"),
    (-np.ones(PHASES.size), "must not be negative"),
])
def test_bad_rates_fail(rate, message):
    with pytest.raises(ValueError, match=message):
        bathtub.opening(PHASES, rate, 1e-12)
