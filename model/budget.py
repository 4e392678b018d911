import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from rxbench import frontend, pulse, spice  # noqa: E402
from rxbench.levels import TAIL, UI, VTT  # noqa: E402

BOLTZMANN = 1.380649e-23

# ASSUMED NOISE AND JITTER
TX_JITTER_RMS = 2e-12          # transmitter, random, rms
SLICER_NOISE_RMS = 1e-3        # slicer input-referred, its design limit, as no bench measures it
RING_ETA = 0.75                # transition shape factor
RING_VCHAR = 0.3               # V, overdrive over the noise factor of a ring stage
RING_POWER = 4e-3 * 1.8        # W, ring and DACs at tt
CDR_TRACKING = 100e-9          # s, time over which the loop lets ring jitter build up
SUPPLY_NOISE_RMS = 18e-3 / math.sqrt(2)  # V, a sine of 1 % of vdd on the clock path, above what the CDR tracks
TARGET_BER = 1e-12

NOISE_SWEEP = "dec 20 1e6 20e9"

erfc = np.vectorize(math.erfc)


# NOISE AND JITTER

def model_noise():
    """Noise and jitter that the model's slicers and transmitter carry."""
    return {"slicer_noise_v": SLICER_NOISE_RMS, "tx_jitter_rms_s": TX_JITTER_RMS}


def ring_jitter(temp_c, power=RING_POWER, eta=RING_ETA, vchar=RING_VCHAR, span=CDR_TRACKING):
    """Ring jitter built up over span, from kappa = sqrt(8 kT VDD / (3 eta P Vchar)) in
    "Jitter and Phase Noise in Ring Oscillators" (A. Hajimiri, S. Limotyrakis, T. H. Lee, IEEE
    JSSC 34(6), 1999), section on single-ended rings, taken for the differential ring."""
    kt = BOLTZMANN * (temp_c + 273.15)
    kappa = math.sqrt(8 * kt * 1.8 / (3 * eta * power * vchar))
    return kappa * math.sqrt(span), kappa


def delay_supply_jitter(slope_ps_per_mv, noise=SUPPLY_NOISE_RMS):
    """Clock-path jitter in seconds rms from the measured supply slope of the buffer and delay line."""
    try:
        slope = float(slope_ps_per_mv)
    except (TypeError, ValueError):
        raise ValueError(f"no delay supply slope, got {slope_ps_per_mv!r}") from None
    if not math.isfinite(slope) or slope < 0:
        raise ValueError(f"delay supply slope must be a finite magnitude, got {slope!r}")
    return slope * 1e-9 * noise


def sampling_jitter(ring_rms, delay_supply_rms, tx_rms=TX_JITTER_RMS):
    """Transmitter, ring and clock-path supply jitter, independent, added in quadrature."""
    return math.sqrt(tx_rms**2 + ring_rms**2 + delay_supply_rms**2)


def noise_deck(ctx, code):
    """Front end at one code, its pads driven from 50 ohm each side as by the transmitter."""
    return frontend.netlist(ctx, *code) + f"""
vcm txcm 0 dc {VTT - TAIL / 2 * 50:g}
vin txp txcm dc 0 ac 1
rtxp txp padp 50
rtxn txcm padn 50
* KLU breaks .noise, so this deck keeps Sparse
.options sparse
.control
{spice.WRITE}
noise v(si_p, si_n) vin {NOISE_SWEEP}
setplot noise1
wrdata noise.dat onoise_spectrum inoise_spectrum
.endc
"""


def frontend_noise(folder):
    """Integrated output noise at the slicer input and the input-referred density at 1 GHz."""
    data = spice.read(Path(folder) / "noise.dat")
    columns = list(data)
    if len(columns) != 3:
        raise spice.SimulationError(f"noise.dat: unexpected columns {columns}")
    freq, output, referred = (data[name] for name in columns)
    if freq.size < 16 or np.any(np.diff(freq) <= 0) or np.any(output < 0) or not np.all(np.isfinite(output)):
        raise spice.SimulationError("noise.dat: frequencies do not rise or a density is invalid")
    return {
        "output_v": float(np.sqrt(np.trapezoid(output**2, freq))),
        "input_density_1g": float(np.interp(np.log(1e9), np.log(freq), referred)),
    }


# PEAK DISTORTION AND ERROR RATE

def cursor_table(pulses, code, instant, ui=UI, gain=None):
    """Main cursor and the other cursors of the victim and both aggressors at one instant."""
    gain = pulses.gain if gain is None else gain
    k, victim = pulse.cursors(pulses.t, gain * pulses.victim[code], instant, ui)
    main = float(victim[k == 0][0])
    others = [victim[k != 0]]
    for lane in pulse.AGGRESSORS:
        others.append(pulse.cursors(pulses.t, gain * pulses.aggressor[lane][code], instant - ui / 2, ui)[1])
    return main, np.concatenate(others)


def peak_distortion(pulses, code, ui=UI, phases=64):
    """Worst-case eye from the cursors at every phase across one UI from the victim's peak."""
    peak = float(pulses.t[np.argmax(pulses.victim[code])])
    offsets = (np.arange(phases + 1) / phases - 0.5) * ui
    height = []
    for offset in offsets:
        main, others = cursor_table(pulses, code, peak + offset, ui)
        height.append(2 * (main - np.abs(others).sum()))
    height = np.array(height)
    best = int(np.argmax(height))
    width = 0.0
    if height[best] > 0:
        left, right = best, best
        while left > 0 and height[left - 1] > 0:
            left -= 1
        while right < phases and height[right + 1] > 0:
            right += 1
        width = (offsets[right] - offsets[left]) / ui
    return {"height": float(height[best]), "width_ui": float(width), "offset": float(offsets[best])}


def isi_distribution(others, resolution=1e-4):
    """Density of the sum of independent, equally likely +-c terms on a grid of resolution volts."""
    reach = np.abs(others).sum()
    size = int(np.ceil(reach / resolution)) + 1
    density = np.zeros(2 * size + 1)
    density[size] = 1.0
    for value in others:
        shift = int(round(abs(value) / resolution))
        if shift == 0:
            continue
        density = 0.5 * (np.roll(density, shift) + np.roll(density, -shift))
    return (np.arange(density.size) - size) * resolution, density


def error_rate(pulses, code, sigma_v, sigma_t, ui=UI, spread=4, points=17):
    """Statistical error rate at the victim's peak: random data on every lane, Gaussian noise
    sigma_v at the slicer, Gaussian sampling jitter sigma_t."""
    peak = float(pulses.t[np.argmax(pulses.victim[code])])
    shifts = np.linspace(-spread, spread, points) * sigma_t
    weights = np.exp(-0.5 * (shifts / sigma_t) ** 2) if sigma_t > 0 else np.ones(points)
    weights /= weights.sum()
    total = 0.0
    for shift, weight in zip(shifts, weights):
        main, others = cursor_table(pulses, code, peak + shift, ui)
        values, density = isi_distribution(others)
        # a one is lost when main + ISI + noise falls below zero, and a zero likewise by symmetry
        tail = 0.5 * erfc((main + values) / (sigma_v * math.sqrt(2)))
        total += weight * float(np.dot(density, tail))
    return total


# FIGURES

def run(ctx, pulses, code, delay_supply_slope):
    """Noise and jitter budget at the chosen CTLE code. delay_supply_slope is the clock path's supply
    slope in ps per mV (delay_supply_ps_per_mv), and it is checked before the noise deck runs."""
    supply_rms = delay_supply_jitter(delay_supply_slope)
    folder = spice.run(ctx, "budget_noise", noise_deck(ctx, code))
    noise = frontend_noise(folder)
    sigma_v = math.hypot(noise["output_v"], SLICER_NOISE_RMS)
    ring_rms, kappa = ring_jitter(ctx.temp)
    sigma_t = sampling_jitter(ring_rms, supply_rms)
    worst = peak_distortion(pulses, code)
    rate = error_rate(pulses, code, sigma_v, sigma_t)
    return {
        "budget_frontend_noise_mv": 1e3 * noise["output_v"],
        "budget_frontend_input_nv_per_rthz": 1e9 * noise["input_density_1g"],
        "budget_slicer_noise_mv": 1e3 * SLICER_NOISE_RMS,
        "budget_noise_mv": 1e3 * sigma_v,
        "budget_tx_jitter_ps": 1e12 * TX_JITTER_RMS,
        "budget_ring_jitter_ps": 1e12 * ring_rms,
        "budget_ring_kappa": kappa,
        "budget_delay_supply_jitter_ps": 1e12 * supply_rms,
        "budget_jitter_ps": 1e12 * sigma_t,
        "budget_pd_eye_height_mv": 1e3 * worst["height"],
        "budget_pd_eye_width_ui": worst["width_ui"],
        "budget_pd_height_margin": worst["height"] / 0.050,
        "budget_ber_log10": math.log10(max(rate, 1e-300)),
    }
