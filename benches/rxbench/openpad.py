import numpy as np

from . import measure, spice, tia
from .levels import PAD_CAP

KICK_AMPS = 2e-3
KICK_WIDTH = 100e-12       # between the 50 % points
KICK_EDGE = 10e-12
KICKS = {"dm": 1e-9, "cm": 23e-9}   # 50 % point of each kick's rise
RESIDUAL_AFTER = 20e-9
RESIDUAL_WINDOW = 1e-9     # several periods of the ring, so that a zero crossing can't hide it
REST_WINDOW = 0.5e-9
RINGDOWN_DB = 20.0
STOP = KICKS["cm"] + RESIDUAL_AFTER + RESIDUAL_WINDOW + 0.1e-9


def kick_source(name, node, signs):
    """Current into node, KICK_AMPS times the mode's sign for KICK_WIDTH at each kick."""
    points = [(0.0, 0.0)]
    for mode, start in KICKS.items():
        level = signs[mode] * KICK_AMPS
        points += [(start - KICK_EDGE / 2, 0.0), (start + KICK_EDGE / 2, level),
                   (start + KICK_WIDTH - KICK_EDGE / 2, level), (start + KICK_WIDTH + KICK_EDGE / 2, 0.0)]
    text = " ".join(f"{t:.6e} {i:.6e}" for t, i in points)
    return f"{name} 0 {node} dc 0 ac 1 pwl({text})"


def deck(ctx):
    lines = [
        # TIA UNDER TEST
        f"vdut supply 0 {ctx.vdd}",
        "ibias vdd ibtia 20u",
        "xtia padp padn outp outn ibtia supply 0 tia",
        tia.load(ctx.vdd),

        # OPEN PADS
        f"cpadp padp 0 {PAD_CAP}",
        f"cpadn padn 0 {PAD_CAP}",

        # KICKS, DIFFERENTIAL THEN COMMON MODE
        # The AC currents are in phase, so that the AC run gives the common-mode impedance a side.
        kick_source("ikickp", "padp", {"dm": 1, "cm": 1}),
        kick_source("ikickn", "padn", {"dm": -1, "cm": 1}),

        ".options method=gear",
        ".control",
        spice.WRITE,
        "op",
        "let incm = (v(padp) + v(padn)) / 2",
        "wrdata operating.txt incm",
        "ac dec 100 1meg 20g",
        "let zcm = (v(padp) + v(padn)) / 2",
        "wrdata zcm.txt real(zcm) imag(zcm)",
        "destroy all",
        # Steps of 10 ps moved the ring-down times by under 2 % and the residual by under 1 dB
        # against 2 ps at tt, for a quarter of the CPU time.
        f"tran 1p {STOP:.4g} 0 10p",
        "let dm = v(padp) - v(padn)",
        "let cm = (v(padp) + v(padn)) / 2",
        "wrdata kick.txt dm cm",
        ".endc",
    ]
    return "\n".join(lines)


# KICK RESPONSE

def kick_response(t, v, start, after=RESIDUAL_AFTER, window=RESIDUAL_WINDOW, rest=REST_WINDOW):
    """Peak deviation from rest after a kick at start, the ring-down time and the residual.

    Rest is the mean of v over the rest window before the kick's rise, and the deviation is
    |v - rest|. The ring-down time runs from start to where the deviation last falls through
    RINGDOWN_DB below its peak, and is the whole of after when it is still above that at start +
    after. The residual is the largest deviation from start + after to start + after + window."""
    t, v = measure._series(t, v, ("time", "response"))
    windows = {
        "rest": (t >= start - rest) & (t < start - KICK_EDGE / 2),
        "ring": (t >= start) & (t < start + after),
        "residual": (t >= start + after) & (t <= start + after + window),
    }
    for name, inside in windows.items():
        if inside.sum() < 2:
            raise ValueError(f"fewer than two samples in the {name} window of the kick at {start:.4g} s")
    deviation = np.abs(v - v[windows["rest"]].mean())
    residual = float(deviation[windows["residual"]].max())

    magnitude = deviation[windows["ring"]]
    peak = float(magnitude.max())
    if peak == 0:
        raise ValueError(f"no response to the kick at {start:.4g} s")
    threshold = peak * 10 ** (-RINGDOWN_DB / 20)

    # The time steps by about half a period of the ring whenever one of its lobes passes the
    # threshold, so a limit on it needs that much margin.
    index = np.flatnonzero(windows["ring"])
    last = np.flatnonzero(magnitude >= threshold)[-1]
    if last == magnitude.size - 1:
        return {"peak": peak, "ringdown": after, "residual": residual}
    here, there = index[last], index[last + 1]
    share = (deviation[here] - threshold) / (deviation[here] - deviation[there])
    ringdown = float(t[here] + share * (t[there] - t[here]) - start)
    return {"peak": peak, "ringdown": ringdown, "residual": residual}


def attenuation_db(response):
    """Peak over residual in dB, positive while the ring dies away."""
    if response["residual"] <= 0:
        raise ValueError("residual is zero, below what the data resolves")
    return float(20 * np.log10(response["peak"] / response["residual"]))


def ring_figures(data, kicks=KICKS, **windows):
    figures = {}
    attenuation = {}
    for mode, start in kicks.items():
        if mode not in data:
            raise ValueError(f"no {mode} response in the kick data")
        response = kick_response(data["time"], data[mode], start, **windows)
        attenuation[mode] = attenuation_db(response)
        figures[f"open_pad_peak_{mode}_mv"] = 1e3 * response["peak"]
        figures[f"open_pad_ringdown_{mode}_ns"] = 1e9 * response["ringdown"]
        figures[f"open_pad_ring_{mode}_db"] = attenuation[mode]
    figures["open_pad_ring_db"] = min(attenuation.values())
    return figures


# COMMON-MODE INPUT IMPEDANCE

def impedance_peak(freq, z):
    """Largest |z| and its frequency, refined by a parabola on log frequency about the largest point."""
    freq, z = measure._spectrum(freq, z, "z")
    if freq.size < 3 or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError("freq: need three or more positive, increasing frequencies")
    magnitude = np.abs(z)
    k = int(np.argmax(magnitude))
    if k in (0, freq.size - 1):
        return float(magnitude[k]), float(freq[k])
    x = np.log(freq[k - 1:k + 2])
    y = magnitude[k - 1:k + 2]
    a, b, c = np.polyfit(x - x[1], y, 2)
    shift = -b / (2 * a)
    return float(c - b * b / (4 * a)), float(np.exp(x[1] + shift))


def impedance_figures(freq, z):
    peak, where = impedance_peak(freq, z)
    return {
        "tia_zin_cm_dc_ohm": float(abs(z[0])),
        "tia_zin_cm_peak_ohm": peak,
        "tia_zin_cm_peak_ghz": where / 1e9,
    }


def figures(folder):
    operating = spice.read(folder / "operating.txt")
    zcm = spice.read(folder / "zcm.txt")
    result = {"open_pad_input_cm_v": float(operating["incm"][0])}
    result.update(impedance_figures(zcm["frequency"], zcm["real(zcm)"] + 1j * zcm["imag(zcm)"]))
    result.update(ring_figures(spice.read(folder / "kick.txt")))
    return result


def run(ctx):
    return figures(spice.run(ctx, "open_pad", deck(ctx)))
