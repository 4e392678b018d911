import numpy as np

BANDS = 16


def ring_table(ctx):
    low = 330e6 * 1.063 ** np.arange(BANDS)
    high = low * 1.1
    weights = {band: (high[band] - low[band]) / 255 * 2.0 ** np.arange(8) for band in range(5, 10)}
    return {"low": low, "high": high, "weights": weights, "curve": {band: 0.0 for band in weights}}


def ring_kicks(ctx):
    return {"band": 8, "gains": {(127, 128): 0.128, (31, 32): 0.032}, "per_unit": 1e-3, "miss": 0.0}


def delay_table(ctx):
    return 150e-12 + 2.5e-12 * np.arange(128)


def slicer_figures(ctx):
    return {"offset_v": 1.5e-3, "trim_step_v": 2.2e-3, "hysteresis_v": 0.5e-3, "sensitivity_v": 0.3e-3,
            "aperture_s": 20e-12, "resolve_s": 200e-12}


def mute_residual_v(ctx):
    return 1e-4
