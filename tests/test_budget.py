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


def test_delay_supply_jitter_of_a_known_slope():
    # 1 ps per mV on 18 mV peak, a sine, is 18 / sqrt(2) ps rms
    assert budget.SUPPLY_NOISE_RMS == pytest.approx(18e-3 / math.sqrt(2))
    assert budget.delay_supply_jitter(1.0) == pytest.approx(18e-12 / math.sqrt(2), rel=1e-12)
    assert budget.delay_supply_jitter(0.5, noise=10e-3) == pytest.approx(5e-12, rel=1e-12)
    assert budget.delay_supply_jitter(0.0) == 0.0


@pytest.mark.parametrize("slope", [None, float("nan"), float("inf"), -0.5, "fast"])
def test_delay_supply_jitter_fails_without_a_slope(slope):
    with pytest.raises(ValueError, match="slope"):
        budget.delay_supply_jitter(slope)


def test_sampling_jitter_adds_its_parts_in_quadrature():
    assert budget.sampling_jitter(1.5e-12, 6e-12, tx_rms=2e-12) == pytest.approx(6.5e-12, rel=1e-12)
    assert budget.sampling_jitter(0.0, 12e-12) == pytest.approx(math.hypot(budget.TX_JITTER_RMS, 12e-12))
    assert budget.sampling_jitter(1.1e-12, 0.0) == pytest.approx(math.hypot(2e-12, 1.1e-12))


@pytest.mark.parametrize("slope", [None, float("nan")])
def test_run_fails_without_a_slope_before_any_deck(ctx, monkeypatch, slope):
    def deck(*args):
        raise AssertionError("the noise deck ran")

    monkeypatch.setattr(budget.spice, "run", deck)
    with pytest.raises(ValueError, match="slope"):
        budget.run(ctx, None, (3, 2), slope)


def test_run_prints_the_delay_share_and_sums_it(ctx, monkeypatch):
    freq = np.linspace(1e6, 10e9, 101)
    monkeypatch.setattr(budget.spice, "run", lambda ctx, name, text: write_noise(
        ctx.workdir / "noise.dat", freq, np.full(101, 10e-9), np.full(101, 4e-9)) or ctx.workdir)
    figures = budget.run(ctx, cursor_pulses([(0, 0.2), (1, 0.02)]), (1, 1), 0.8)
    ring, supply = budget.ring_jitter(ctx.temp)[0], 0.8e-9 * 18e-3 / math.sqrt(2)
    assert figures["budget_delay_supply_jitter_ps"] == pytest.approx(1e12 * supply, rel=1e-9)
    assert figures["budget_jitter_ps"] == pytest.approx(1e12 * math.sqrt(2e-12**2 + ring**2 + supply**2), rel=1e-9)


def test_lane_budgets_the_delay_slope_and_tolerates_the_same_total(monkeypatch):
    import lane
    from rxbench import jtol, model_fit

    seen = {}

    class Budget:
        @staticmethod
        def run(ctx, pulses, code, slope):
            seen["slope"] = slope
            return {"budget_noise_mv": 1.5, "budget_jitter_ps": 12.5}

    monkeypatch.setattr(lane, "train", lambda ctx, figures: ("params", {}, "pulses", (5, 0), {"delay": 64}))
    monkeypatch.setattr(model_fit, "load_budget", lambda: Budget)
    monkeypatch.setattr(jtol, "run",
                        lambda ctx, params, ctle, delay, sigma_v, sigma_t: seen.update(sigma_t=sigma_t) or {})
    lane.model(None, {"delay_supply_ps_per_mv": 0.99, "lock_failed_runs": 0})
    assert seen == {"slope": 0.99, "sigma_t": pytest.approx(12.5e-12)}
    with pytest.raises(KeyError, match="delay_supply_ps_per_mv"):
        lane.model(None, {"lock_failed_runs": 0})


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
