import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from rxbench import pulse
from rxbench.levels import UI

spec = importlib.util.spec_from_file_location("budget", Path(__file__).resolve().parents[1] / "model" / "budget.py")
budget = importlib.util.module_from_spec(spec)
spec.loader.exec_module(budget)


def cursor_pulses(victim_cursors, aggressor_cursors=(), gain=1.0):
    """Pulses that hold the given cursors (offset in UI, volts) on a grid of UI / 32."""
    t = np.arange(-64, 1216) * UI / 32
    peak = 200

    def build(cursors, shift=0):
        p = np.zeros_like(t)
        for offset, value in cursors:
            p[peak + shift + 32 * offset - 1:peak + shift + 32 * offset + 2] = value
        return p

    victim = build(victim_cursors)
    victim[peak] *= 1.0001                              # a single peak sample
    aggressor = build(aggressor_cursors, shift=-16)
    return pulse.Pulses(t, {(1, 1): victim}, {"a": {(1, 1): aggressor}, "b": {(1, 1): aggressor}}, 1e-9,
                        gain=gain)


# NOISE AND JITTER

def test_ring_jitter_scales_as_its_formula():
    base, kappa = budget.ring_jitter(27.0)
    assert kappa == pytest.approx(math.sqrt(8 * 1.380649e-23 * 300.15 * 1.8 / (3 * 0.75 * 7.2e-3 * 0.3)))
    assert budget.ring_jitter(27.0, power=2 * budget.RING_POWER)[1] == pytest.approx(kappa / math.sqrt(2))
    assert budget.ring_jitter(27.0, span=4 * budget.CDR_TRACKING)[0] == pytest.approx(2 * base)
    assert budget.ring_jitter(125.0)[1] > kappa


def test_noise_deck_keeps_klu_off(ctx):
    text = budget.noise_deck(ctx, (3, 2)).lower()
    assert ".options sparse" in text and "klu" not in text.replace("klu breaks", "")
    assert "noise v(si_p, si_n) vin" in text


def write_noise(path, freq, output, referred):
    np.savetxt(path, np.column_stack([freq, output, referred]), header="frequency onoise_spectrum inoise_spectrum",
               comments=" ")


def test_frontend_noise_of_a_flat_density(tmp_path):
    freq = np.linspace(1e6, 10e9, 101)
    write_noise(tmp_path / "noise.dat", freq, np.full(101, 10e-9), np.full(101, 4e-9))
    noise = budget.frontend_noise(tmp_path)
    assert noise["output_v"] == pytest.approx(10e-9 * math.sqrt(10e9 - 1e6))
    assert noise["input_density_1g"] == pytest.approx(4e-9)


@pytest.mark.parametrize("case", ["missing", "nan", "columns"])
def test_frontend_noise_fails_on_bad_data(tmp_path, case):
    freq = np.linspace(1e6, 10e9, 101)
    output = np.full(101, 10e-9)
    if case == "nan":
        output[7] = np.nan
    if case == "columns":
        np.savetxt(tmp_path / "noise.dat", np.column_stack([freq, output]), header="frequency onoise_spectrum",
                   comments=" ")
    elif case != "missing":
        write_noise(tmp_path / "noise.dat", freq, output, output)
    with pytest.raises(Exception):
        budget.frontend_noise(tmp_path)


# PEAK DISTORTION AND ERROR RATE

def test_peak_distortion_of_known_cursors():
    pulses = cursor_pulses([(-1, 0.02), (0, 0.2), (1, 0.05), (3, -0.01)], [(0, 0.004), (1, -0.003)])
    worst = budget.peak_distortion(pulses, (1, 1))
    assert worst["height"] == pytest.approx(2 * (0.2 - 0.08 - 2 * 0.007), rel=1e-3)
    assert worst["offset"] == pytest.approx(0.0, abs=UI / 64)


def test_peak_distortion_takes_the_large_signal_gain():
    pulses = cursor_pulses([(0, 0.2), (1, 0.05)], gain=0.5)
    assert budget.peak_distortion(pulses, (1, 1))["height"] == pytest.approx(0.15, rel=1e-3)


def test_isi_distribution_of_two_cursors():
    values, density = budget.isi_distribution(np.array([0.01, -0.02]), resolution=1e-3)
    found = {round(float(value), 3): float(weight) for value, weight in zip(values, density) if weight > 0}
    assert found == {-0.03: 0.25, -0.01: 0.25, 0.01: 0.25, 0.03: 0.25}


def test_error_rate_without_isi_is_the_gaussian_tail():
    pulses = cursor_pulses([(0, 0.05)])
    rate = budget.error_rate(pulses, (1, 1), sigma_v=0.01, sigma_t=0.0)
    assert rate == pytest.approx(0.5 * math.erfc(5.0005 / math.sqrt(2)), rel=1e-3)


def test_error_rate_rises_with_isi_and_jitter():
    clean = budget.error_rate(cursor_pulses([(0, 0.05)]), (1, 1), 0.01, 0.0)
    isi = budget.error_rate(cursor_pulses([(0, 0.05), (1, 0.01)]), (1, 1), 0.01, 0.0)
    jitter = budget.error_rate(cursor_pulses([(0, 0.05)]), (1, 1), 0.01, 2e-12)
    assert isi > 2 * clean
    assert jitter > clean
