import numpy as np

from . import measure, spice

BANDS = 16
FINE = 256
PHASES = 8
LOAD = "5f"  # delay-cell input; the clock buffer carries its own wire load
STOP = "30n"
STEP = "5p"
MAX_STEP = "10p"
SKIP = 3

_tables = {}


# DECK

def _deck(ctx, codes):
    """One deck that runs a short transient for every (band, fine) pair in codes."""
    phases = " ".join(f"ph{k}" for k in range(PHASES))
    bits = " ".join([f"b{k}" for k in range(4)] + [f"f{k}" for k in range(8)])
    lines = [
        "vring vring 0 {vdd}",
        "vbuf vbuf 0 {vdd}",
        "vbias vbias 0 {vdd}",
        "iib vbias ibias 20u",
        spice.code_sources("b", 0, 4, ctx.vdd),
        spice.code_sources("f", 0, 8, ctx.vdd),
        f"xring {phases} {bits} ibias vring 0 ring",
    ]
    for k in range(PHASES):
        lines.append(f"xbuf{k} ph{k} out{k} vbuf 0 clkbuf")
        lines.append(f"cload{k} out{k} 0 {LOAD}")

    # The ring has a metastable DC point with every phase at mid rail. Holding
    # ph0 low during the operating point gives the kick that starts it.
    lines.append(".ic v(ph0)=0")

    saved = " ".join(["v(ph0)"] + [f"v(out{k})" for k in range(PHASES)] + ["i(vring)", "i(vbuf)"])
    control = [".control", spice.WRITE]
    for index, (band, fine) in enumerate(codes):
        for bit in range(4):
            control.append(f"alter @vb{bit}[dc]={ctx.vdd if band >> bit & 1 else 0}")
        for bit in range(8):
            control.append(f"alter @vf{bit}[dc]={ctx.vdd if fine >> bit & 1 else 0}")
        control.append(f"tran {STEP} {STOP} 0 {MAX_STEP}")
        control.append(f"wrdata run{index}.txt {saved}")
    control.append(".endc")
    return "\n".join(lines + control)


def _figures(ctx, data):
    t = data["time"]
    level = ctx.vdd / 2
    clock = data["v(out0)"]

    # The stage rails take a few periods to settle after the kick, so only the
    # second half of the rising edges (at least SKIP left out) is measured.
    edges = measure.crossings(t, clock, level, +1)
    skip = max(SKIP, edges.size // 2)
    period = measure.period(t, clock, level, skip=skip)
    rising = edges[skip:]
    start, stop = rising[0], rising[-1]
    window = (t >= start) & (t <= stop)

    def average(name):
        return float(-np.trapezoid(data[name][window], t[window]) / (t[window][-1] - t[window][0]))

    duty = [measure.duty(t, data[f"v(out{k})"], level, skip=skip) for k in range(PHASES)]

    # phase k must lag phase 0 by k * 45 degrees
    lag_error = 0.0
    for k in range(1, PHASES):
        later = measure.crossings(t, data[f"v(out{k})"], level, +1)
        index = np.searchsorted(later, rising[:-1])
        if np.any(index >= later.size):
            raise spice.SimulationError(f"phase {k} stops before phase 0")
        lag = ((later[index] - rising[:-1]) / period * 360.0) % 360.0
        error = (lag - 45.0 * k + 180.0) % 360.0 - 180.0
        lag_error = max(lag_error, float(np.abs(error).max()))

    return dict(
        frequency=1.0 / period,
        duty=duty,
        ring_current=average("i(vring)"),
        buffer_current=average("i(vbuf)") / PHASES,
        phase_error=lag_error,
    )


def _simulate(ctx, name, codes):
    folder = spice.run(ctx, name, _deck(ctx, codes))
    return [_figures(ctx, spice.read(folder / f"run{index}.txt")) for index in range(len(codes))]


# BAND TABLE

def sweep(ctx):
    """Frequencies at fine 0 and fine 255 for every band, as two arrays in Hz."""
    key = (str(ctx.workdir), str(ctx.netlist), ctx.corner)
    if key not in _tables:
        codes = [(band, fine) for band in range(BANDS) for fine in (0, FINE - 1)]
        results = _simulate(ctx, "ring_sweep", codes)
        frequency = np.array([result["frequency"] for result in results]).reshape(BANDS, 2)
        _tables[key] = (frequency[:, 0], frequency[:, 1])
    return _tables[key]


def _fine_for(target, low, high):
    """Fine code on a straight line between the two ends of a band."""
    return int(min(FINE - 1, max(0, round((FINE - 1) * (target - low) / (high - low)))))


def _choose(ctx, target_hz):
    low, high = sweep(ctx)

    # the band whose middle code lies nearest the target
    middle = np.sqrt(low * high)
    inside = np.flatnonzero((low <= target_hz) & (high >= target_hz))
    candidates = inside if inside.size else np.arange(BANDS)
    band = int(candidates[np.argmin(np.abs(np.log(middle[candidates] / target_hz)))])

    fine = _fine_for(target_hz, low[band], high[band])
    first = _simulate(ctx, "ring_choose", [(band, fine)])[0]
    best = (fine, first)

    # one secant step on the band's end-to-end slope
    slope = (high[band] - low[band]) / (FINE - 1)
    refined = int(min(FINE - 1, max(0, round(fine + (target_hz - first["frequency"]) / slope))))
    if refined != fine:
        second = _simulate(ctx, "ring_refine", [(band, refined)])[0]
        if abs(second["frequency"] - target_hz) < abs(first["frequency"] - target_hz):
            best = (refined, second)
    return band, best[0], best[1]


def choose(ctx, target_hz):
    band, fine, result = _choose(ctx, target_hz)
    return band, fine, result["frequency"]


# FIGURES

def run(ctx):
    low, high = sweep(ctx)
    band, fine, result = _choose(ctx, 500e6)
    step = (high[band] / low[band]) ** (1.0 / (FINE - 1)) - 1.0
    return {
        "ring_low_mhz": low[0] / 1e6,
        "ring_high_mhz": high[-1] / 1e6,
        "ring_overlap_mhz": measure.band_overlap_mhz(low, high),
        "ring_fine_lsb_ppm": step * 1e6,
        "ring_current_ma": result["ring_current"] * 1e3,
        "clkbuf_duty_pct": max(result["duty"], key=lambda duty: abs(duty - 0.5)) * 100.0,
        "clkbuf_current_ma": result["buffer_current"] * 1e3,
        "ring_phase_error_deg": result["phase_error"],
        "ring_band_500": float(band),
        "ring_fine_500": float(fine),
        "ring_freq_500_mhz": result["frequency"] / 1e6,
    }
