from pathlib import Path

import numpy as np

from .levels import TAIL
from .prbs import prbs

BACK_TERMINATION = 50.0
EDGE = 100e-12                 # 10-90 %
EDGE_POINTS = 8                # PWL segments an edge
SHAPE = (1 - np.cos(np.pi * np.linspace(0, 1, EDGE_POINTS + 1))) / 2    # raised cosine

# length of one edge, set on the PWL polyline itself so that its 10-90 % time is exactly EDGE
RAMP = EDGE / np.ptp(np.interp([0.1, 0.9], SHAPE, np.linspace(0, 1, EDGE_POINTS + 1)))
VTT_NODE = "tx_vtt"


def steering(bits, ui, start, stop=None, idle=0):
    """PWL times and the share of the tail pulled from the n output (1 while a one is sent).

    Each bit boundary start + k*ui is the 50 % point of a raised-cosine edge. Before start the
    driver holds idle, after the last bit it holds that bit, and the waveform is cut at stop."""
    ui = float(ui)
    if ui <= RAMP:
        raise ValueError(f"ui {ui:g} s is shorter than one edge ({RAMP:g} s)")
    bits = np.asarray(bits)
    count = bits.size if bits.ndim == 1 else 0
    return steering_at(bits, start + ui * np.arange(count), stop, idle)


def steering_at(bits, boundaries, stop=None, idle=0):
    """As steering, with bit k starting at boundaries[k] (the 50 % point of its edge)."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be a non-empty 1-D array of 0 and 1")
    try:
        boundaries = np.asarray(boundaries, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("boundaries must be numbers") from None
    if boundaries.shape != bits.shape:
        raise ValueError(f"{boundaries.size} boundaries for {bits.size} bits")
    if not np.all(np.isfinite(boundaries)):
        raise ValueError("boundaries must be finite")
    if bits.size > 1 and np.min(np.diff(boundaries)) <= RAMP:
        raise ValueError(f"boundaries must increase by more than one edge ({RAMP:g} s) each bit")

    levels = np.concatenate([[idle], bits]).astype(float)
    times, values = [0.0], [levels[0]]
    for k in np.flatnonzero(np.diff(levels)):
        times.extend(boundaries[k] + RAMP * (np.linspace(0, 1, EDGE_POINTS + 1) - 0.5))
        values.extend(levels[k] + (levels[k + 1] - levels[k]) * SHAPE)
    times, values = np.array(times), np.array(values)

    # an edge that began before t = 0 is cut there
    if times.size > 1 and times[1] < 0:
        first = np.interp(0.0, times[1:], values[1:])
        keep = times > 0
        times, values = np.concatenate([[0.0], times[keep]]), np.concatenate([[first], values[keep]])
    if stop is not None:
        last = np.interp(stop, times, values)
        keep = times < stop
        times, values = np.concatenate([times[keep], [stop]]), np.concatenate([values[keep], [last]])
    return times, values


def pwl_source(name, node, times, current):
    lines = [f"{name} {node} 0 pwl("]
    lines += [f"+ {t:.7e} {i:.7e}" for t, i in zip(times, current)]
    lines.append("+ )")
    return "\n".join(lines)


def driver(folder, label, bits, ui, start, stop, outp, outn, idle=0):
    """One current-steering driver: its PWL tail currents go to a file in folder, the text returned
    includes that file and holds the back-termination resistors to VTT."""
    return _driver(folder, label, steering(bits, ui, start, stop, idle), outp, outn)


def driver_at(folder, label, bits, boundaries, stop, outp, outn, idle=0):
    """As driver, with bit k starting at boundaries[k]."""
    return _driver(folder, label, steering_at(bits, boundaries, stop, idle), outp, outn)


def _driver(folder, label, wave, outp, outn):
    times, share = wave
    path = Path(folder).resolve() / f"tx_{label}.spice"
    # ngspice 45 has no PWL file= form, so the sources go to an include file of their own
    path.write_text("\n".join([
        pwl_source(f"itx_{label}p", outp, times, TAIL * (1 - share)),
        pwl_source(f"itx_{label}n", outn, times, TAIL * share),
    ]) + "\n")
    return "\n".join([
        f".include {path}",
        f"rtx_{label}p {VTT_NODE} {outp} {BACK_TERMINATION:g}",
        f"rtx_{label}n {VTT_NODE} {outn} {BACK_TERMINATION:g}",
    ])


def aggressor_bits(seed, ui, start, stop):
    """PRBS31 bits and the first boundary for a neighbour whose boundaries fall at the victim's
    eye centres, starting before t = 0 so that it switches throughout."""
    first = (start + ui / 2) % ui - ui
    count = int(np.ceil((stop - first) / ui)) + 1
    return prbs(31, count, seed), first


def lane(folder, victim, ui, start, stop, seeds, vtt):
    """Victim driver on tx_vp/tx_vn, the two neighbours on tx_ap/tx_an and tx_bp/tx_bn, and VTT."""
    if len(seeds) != 2 or seeds[0] == seeds[1]:
        raise ValueError("two different aggressor seeds are needed")
    parts = [f"vtx_vtt {VTT_NODE} 0 dc {vtt:g}",
             driver(folder, "victim", victim, ui, start, stop, "tx_vp", "tx_vn")]
    for label, seed in zip("ab", seeds):
        bits, first = aggressor_bits(seed, ui, start, stop)
        parts.append(driver(folder, f"aggressor_{label}", bits, ui, first, stop,
                            f"tx_{label}p", f"tx_{label}n", idle=bits[0]))
    return "\n".join(parts)


def aggressor_boundaries(boundaries, stop):
    """Boundaries halfway between the victim's, carried on at the first and last spacing from before
    t = 0 to stop."""
    boundaries = np.asarray(boundaries, dtype=float)
    if boundaries.ndim != 1 or boundaries.size < 2:
        raise ValueError("need at least two victim boundaries")
    middle = (boundaries[1:] + boundaries[:-1]) / 2
    head = boundaries[1] - boundaries[0]
    tail = boundaries[-1] - boundaries[-2]
    before = middle[0] - head * np.arange(np.floor(max(middle[0], 0) / head) + 1, 0, -1)
    after = middle[-1] + tail * np.arange(1, np.ceil(max(stop - middle[-1], 0) / tail) + 1)
    return np.concatenate([before, middle, after])


def lane_at(folder, victim, boundaries, stop, seeds, vtt):
    """As lane, with victim bit k starting at boundaries[k] and the neighbours switching halfway
    between the victim's boundaries."""
    if len(seeds) != 2 or seeds[0] == seeds[1]:
        raise ValueError("two different aggressor seeds are needed")
    parts = [f"vtx_vtt {VTT_NODE} 0 dc {vtt:g}",
             driver_at(folder, "victim", victim, boundaries, stop, "tx_vp", "tx_vn")]
    times = aggressor_boundaries(boundaries, stop)
    for label, seed in zip("ab", seeds):
        bits = prbs(31, times.size, seed)
        parts.append(driver_at(folder, f"aggressor_{label}", bits, times, stop,
                               f"tx_{label}p", f"tx_{label}n", idle=bits[0]))
    return "\n".join(parts)
