import math

import numpy as np
from scipy.special import erfc

from .measure import _bits, _scalar, _series, _vector

SPREAD = 8          # jitter sigmas each side of the sampling instant
POINTS = 161        # jitter grid, a tenth of a sigma apart


def error_rate(t, v, ui, t_first, bits, phases, sigma_v, sigma_t, threshold=0.0):
    """Error rate at each sampling phase, UI k spanning [t_first + k ui, t_first + (k + 1) ui).

    Each bit is read at its phase moved by Gaussian jitter of sigma_t and compared with the
    threshold under Gaussian noise of sigma_v, and the rate is the mean over the bits of the
    chance that it lands on the wrong side. The jitter is integrated on a grid, not linearised,
    so that a sample moved into the neighbouring bit is read there."""
    t, v = _series(t, v)
    ui = _scalar("ui", ui, positive=True)
    t_first = _scalar("t_first", t_first)
    bits = _bits("bits", bits)
    phases = _vector("phases", phases)
    sigma_v = _scalar("sigma_v", sigma_v, positive=True)
    sigma_t = _scalar("sigma_t", sigma_t)
    threshold = _scalar("threshold", threshold)
    if sigma_t < 0:
        raise ValueError(f"sigma_t: must not be negative, got {sigma_t}")

    if sigma_t > 0:
        shifts = np.linspace(-SPREAD, SPREAD, POINTS) * sigma_t
        weights = np.exp(-0.5 * (shifts / sigma_t) ** 2)
    else:
        shifts, weights = np.zeros(1), np.ones(1)
    weights = weights / weights.sum()
    times = t_first + (np.arange(bits.size)[:, None, None] + phases[None, :, None]) * ui + shifts[None, None, :]
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError(f"the bits and their jitter span {times.min():.4g} to {times.max():.4g} s, "
                         f"outside the waveform ({t[0]:.4g} to {t[-1]:.4g} s)")
    sign = 2.0 * bits[:, None, None] - 1.0
    margin = sign * (np.interp(times, t, v) - threshold)
    wrong = 0.5 * erfc(margin / (sigma_v * math.sqrt(2)))
    return (wrong @ weights).mean(axis=0)


def opening(phases, rate, level):
    """(left, right) phases around the lowest rate where the rate rises through level, on log rate."""
    phases = _vector("phases", phases)
    rate = _vector("rate", rate)
    level = _scalar("level", level, positive=True)
    if phases.size != rate.size or phases.size < 3:
        raise ValueError(f"rate: {rate.size} values against {phases.size} phases, need three or more")
    if np.any(np.diff(phases) <= 0) or np.any(rate < 0):
        raise ValueError("phases must rise and rates must not be negative")
    log_rate = np.log10(np.maximum(rate, 1e-300))
    log_level = math.log10(level)
    best = int(np.argmin(log_rate))
    if log_rate[best] > log_level:
        return None
    above = np.flatnonzero(log_rate > log_level)
    before, after = above[above < best], above[above > best]
    if before.size == 0 or after.size == 0:
        raise ValueError(f"the rate stays below {level:g} up to an end of the phases")

    def cross(outside, inside):
        share = (log_rate[outside] - log_level) / (log_rate[outside] - log_rate[inside])
        return float(phases[outside] + share * (phases[inside] - phases[outside]))

    return cross(before[-1], before[-1] + 1), cross(after[0], after[0] - 1)
