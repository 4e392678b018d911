import numpy as np


# INPUT CHECKS

def _vector(name, values, kind=float):
    try:
        array = np.asarray(values, dtype=kind)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not numeric ({error})") from None
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name}: empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: contains NaN or inf")
    return array


def _series(t, v, names=("t", "v"), minimum=2):
    t = _vector(names[0], t)
    v = _vector(names[1], v)
    if t.size != v.size:
        raise ValueError(f"{names[1]}: {v.size} samples against {t.size} time points")
    if t.size < minimum:
        raise ValueError(f"{names[0]}: need at least {minimum} samples, got {t.size}")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise ValueError(f"{names[0]}: time must increase")
    return t, v


def _scalar(name, value, positive=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number ({value!r})") from None
    if not np.isfinite(value):
        raise ValueError(f"{name}: not finite")
    if positive and value <= 0:
        raise ValueError(f"{name}: must be positive, got {value}")
    return value


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 0:
        raise ValueError(f"{name}: must be a non-negative integer, got {value!r}")
    return int(value)


def _bits(name, values):
    array = _vector(name, values)
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name}: values other than 0 and 1")
    return array.astype(np.uint8)


# CROSSINGS, PERIOD AND DUTY

def crossings(t, v, level=0.0, direction=0):
    """Times where v passes through level, linearly interpolated.

    A sample lying exactly on the level takes the side of the sample before
    it, so a waveform that only touches the level gives no crossing.
    """
    t, v = _series(t, v)
    level = _scalar("level", level)
    if direction not in (-1, 0, 1):
        raise ValueError(f"direction must be -1, 0 or +1, got {direction!r}")

    offset = v - level
    side = np.sign(offset)
    known = np.flatnonzero(side)
    if known.size == 0:
        return np.empty(0)
    last = np.maximum.accumulate(np.where(side != 0, np.arange(side.size), -1))
    last[last < 0] = known[0]
    side = side[last]

    index = np.flatnonzero(side[1:] != side[:-1])
    if direction:
        index = index[side[index + 1] == direction]
    before, after = offset[index], offset[index + 1]
    return t[index] + (t[index + 1] - t[index]) * (-before) / (after - before)


def _rising_after(t, v, level, skip):
    skip = _count("skip", skip)
    rising = crossings(t, v, level, +1)[skip:]
    if rising.size < 2:
        raise ValueError(f"fewer than two rising crossings of {level} V after skipping {skip}")
    return rising


def period(t, v, level, skip=0):
    rising = _rising_after(t, v, level, skip)
    return float((rising[-1] - rising[0]) / (rising.size - 1))


def duty(t, v, level, skip=0):
    rising = _rising_after(t, v, level, skip)
    falling = crossings(t, v, level, -1)
    following = np.searchsorted(falling, rising[:-1], side="right")
    if following.max() >= falling.size:
        raise ValueError("a period without a falling crossing")
    ends = falling[following]
    if np.any(ends >= rising[1:]):
        raise ValueError("a period without a falling crossing")
    high = np.sum(ends - rising[:-1])
    return float(high / (rising[-1] - rising[0]))


# BIT STREAMS

def align(sent, received, max_shift, min_checked=None):
    """Best shift s in 0..max_shift with received[i] compared against sent[i + s].

    Shifts are ranked on error fraction, then on bits checked, then on the
    smaller shift. A shift must check at least min_checked bits (half the
    received length by default) so that a short tail cannot win by luck.
    """
    sent = _bits("sent", sent)
    received = _bits("received", received)
    max_shift = _count("max_shift", max_shift)
    if min_checked is None:
        min_checked = (received.size + 1) // 2
    min_checked = max(1, _count("min_checked", min_checked))

    best = None
    for shift in range(min(max_shift, sent.size - 1) + 1):
        checked = min(received.size, sent.size - shift)
        if checked < min_checked:
            break
        errors = int(np.count_nonzero(sent[shift:shift + checked] != received[:checked]))
        rank = (errors / checked, -checked, shift)
        if best is None or rank < best[0]:
            best = (rank, shift, errors, checked)
    if best is None:
        raise ValueError(
            f"no shift up to {max_shift} overlaps {min_checked} bits "
            f"({sent.size} sent, {received.size} received)"
        )
    return best[1], best[2], best[3]


def sample_bus(t, waves, clock, level, margin=0.0):
    """Bits of every wave at each falling crossing of clock, as [word, bit].

    With a positive margin a sample closer than margin to the level raises,
    because it means the bus was still moving at the sampling edge.
    """
    t, clock = _series(t, clock, ("t", "clock"))
    level = _scalar("level", level)
    margin = _scalar("margin", margin)
    if isinstance(waves, np.ndarray) and waves.ndim == 1:
        raise ValueError("waves: expected a list of arrays, bit 0 first")
    waves = [_series(t, wave, ("t", f"waves[{bit}]"))[1] for bit, wave in enumerate(waves)]
    if not waves:
        raise ValueError("waves: no signals")

    edges = crossings(t, clock, level, -1)
    if edges.size == 0:
        raise ValueError(f"clock never falls through {level} V")
    values = np.column_stack([np.interp(edges, t, wave) for wave in waves])
    if margin > 0:
        close = np.argwhere(np.abs(values - level) < margin)
        if close.size:
            word, bit = close[0]
            raise ValueError(
                f"bit {bit} of word {word} is {values[word, bit]:.3f} V at the clock edge, "
                f"within {margin} V of {level} V"
            )
    return (values > level).astype(np.uint8)


# EYE

def eye(t, v, ui, t_first, bits, points=64):
    """Eye of v over the expected bits, UI k spanning [t_first + k ui, t_first + (k + 1) ui).

    The height at each phase is the lowest one less the highest zero. Phases
    run from 0 to 1 inclusive, so the edge at the end of every UI is seen
    with the bit that it ends, and the open width is found by interpolating
    the height to zero on each side of the best phase.
    """
    t, v = _series(t, v)
    ui = _scalar("ui", ui, positive=True)
    t_first = _scalar("t_first", t_first)
    bits = _bits("bits", bits)
    points = _count("points", points)
    if points < 2:
        raise ValueError(f"points: need at least 2, got {points}")
    if not bits.any():
        raise ValueError("bits: no ones")
    if bits.all():
        raise ValueError("bits: no zeros")
    slack = 1e-9 * ui
    t_last = t_first + bits.size * ui
    if t_first < t[0] - slack or t_last > t[-1] + slack:
        raise ValueError(
            f"{bits.size} bits from {t_first:.4g} s to {t_last:.4g} s do not fit "
            f"in the waveform ({t[0]:.4g} s to {t[-1]:.4g} s)"
        )

    phase = np.linspace(0.0, 1.0, points + 1)
    times = t_first + (np.arange(bits.size)[:, None] + phase[None, :]) * ui
    samples = np.interp(np.clip(times, t[0], t[-1]), t, v)
    lowest_one = samples[bits == 1].min(axis=0)
    highest_zero = samples[bits == 0].max(axis=0)
    height = lowest_one - highest_zero

    # middle of the flat top
    tolerance = 1e-9 * max(np.ptp(v), 1e-12)
    top = height >= height.max() - tolerance
    start = int(np.argmax(top))
    stop = start
    while stop + 1 <= points and top[stop + 1]:
        stop += 1
    best = (start + stop) // 2

    width = 0.0
    if height[best] > 0:
        left = best
        while left > 0 and height[left - 1] > 0:
            left -= 1
        right = best
        while right < points and height[right + 1] > 0:
            right += 1
        open_from = phase[left]
        if left > 0:
            open_from -= (phase[left] - phase[left - 1]) * height[left] / (height[left] - height[left - 1])
        open_to = phase[right]
        if right < points:
            open_to += (phase[right + 1] - phase[right]) * height[right] / (height[right] - height[right + 1])
        width = open_to - open_from
    return dict(height=float(height[best]), width_ui=float(width), phase=float(phase[best]))


# FREQUENCY RESPONSE

def _spectrum(freq, response, name):
    freq = _vector("freq", freq)
    response = _vector(name, response, complex)
    if freq.size != response.size:
        raise ValueError(f"{name}: {response.size} points against {freq.size} frequencies")
    return freq, response


def return_loss_db(freq, zdiff, zref=100.0, fmin=10e6, fmax=1e9):
    freq, zdiff = _spectrum(freq, zdiff, "zdiff")
    zref = _scalar("zref", zref, positive=True)
    fmin = _scalar("fmin", fmin)
    fmax = _scalar("fmax", fmax)
    inside = (freq >= fmin) & (freq <= fmax)
    if not inside.any():
        raise ValueError(f"no frequency point between {fmin:.4g} and {fmax:.4g} Hz")
    z = zdiff[inside]
    with np.errstate(divide="ignore", invalid="ignore"):
        reflection = np.abs((z - zref) / (z + zref))
        loss = -20 * np.log10(reflection)
    loss[reflection == 0] = np.inf
    return float(loss.min())


def peaking_db(freq, h, f=1e9):
    """Gain at f over gain at the lowest frequency, in dB.

    The gain in dB is interpolated on log frequency between the points
    either side of f.
    """
    freq, h = _spectrum(freq, h, "h")
    f = _scalar("f", f, positive=True)
    if freq.size < 2 or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError("freq: need two or more positive, increasing frequencies")
    if not freq[0] <= f <= freq[-1]:
        raise ValueError(f"f = {f:.4g} Hz is outside the data ({freq[0]:.4g} to {freq[-1]:.4g} Hz)")
    magnitude = np.abs(h)
    if np.any(magnitude == 0):
        raise ValueError("h: zero magnitude, gain in dB undefined")
    gain = 20 * np.log10(magnitude)
    return float(np.interp(np.log(f), np.log(freq), gain) - gain[0])


def bandwidth_hz(freq, h, drop_db=3.0):
    """First frequency where |h| falls drop_db under its value at the lowest frequency.

    The crossing is interpolated on log frequency between the points either side of it, and a
    response that never falls that far raises.
    """
    freq, h = _spectrum(freq, h, "h")
    drop_db = _scalar("drop_db", drop_db, positive=True)
    if freq.size < 2 or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError("freq: need two or more positive, increasing frequencies")
    magnitude = np.abs(h)
    if np.any(magnitude == 0):
        raise ValueError("h: zero magnitude, gain in dB undefined")
    gain = 20 * np.log10(magnitude)
    below = np.flatnonzero(gain < gain[0] - drop_db)
    if below.size == 0:
        raise ValueError(f"h: never falls {drop_db} dB below its first point up to {freq[-1]:.4g} Hz")
    k = below[0]
    level = gain[0] - drop_db
    share = (gain[k - 1] - level) / (gain[k - 1] - gain[k])
    return float(np.exp(np.log(freq[k - 1]) + share * (np.log(freq[k]) - np.log(freq[k - 1]))))


# RING BANDS

def band_overlap_mhz(fmin, fmax, lo=450e6, hi=550e6):
    """Least overlap of adjacent bands, negative for a gap.

    Only pairs whose joint range reaches into lo..hi count, and a part of
    lo..hi below the lowest band or above the highest is a gap of its own. A
    band that does not rise with the fine code, or bands that do not rise with
    the band code, raise.
    """
    fmin = _vector("fmin", fmin)
    fmax = _vector("fmax", fmax)
    lo = _scalar("lo", lo)
    hi = _scalar("hi", hi)
    if fmin.size != fmax.size:
        raise ValueError(f"fmax: {fmax.size} bands against {fmin.size} in fmin")
    if fmin.size < 2:
        raise ValueError("need at least two bands")
    if hi <= lo:
        raise ValueError(f"hi ({hi:.4g}) must lie above lo ({lo:.4g})")
    falling = np.flatnonzero(fmax <= fmin)
    if falling.size:
        raise ValueError(f"band {falling[0]}: fine 255 is not above fine 0")
    if np.any(np.diff(fmin) <= 0) or np.any(np.diff(fmax) <= 0):
        raise ValueError("bands do not rise with the band code")
    # a part of lo..hi that no band reaches counts as a gap
    reach = (fmax[1:] > lo) & (fmin[:-1] < hi)
    overlap = list(fmax[:-1][reach] - fmin[1:][reach])
    overlap += [gap for gap in (lo - fmin[0], fmax[-1] - hi) if gap < 0]
    return float(min(overlap) / 1e6)


# DELAY LINE

def delay_metrics(delays, middle=32, ui=500e-12, codes=64):
    delays = _vector("delays", delays)
    ui = _scalar("ui", ui, positive=True)
    if delays.size != codes:
        raise ValueError(f"delays: {delays.size} values, expected one for each of {codes} codes")
    middle = _count("middle", middle)
    if middle >= codes:
        raise ValueError(f"middle code {middle} is outside 0..{codes - 1}")
    early = (delays[middle] - delays[0]) / ui
    late = (delays[-1] - delays[middle]) / ui
    step = np.max(np.abs(np.diff(delays))) / ui
    return float(early), float(late), float(step)


# SUPPLY ENERGY

def energy_pj_per_bit(t, current, vdd, bitrate, start, stop):
    t, current = _series(t, current, ("t", "current"))
    vdd = _scalar("vdd", vdd, positive=True)
    bitrate = _scalar("bitrate", bitrate, positive=True)
    start = _scalar("start", start)
    stop = _scalar("stop", stop)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(
            f"window {start:.4g} to {stop:.4g} s is empty or outside the data ({t[0]:.4g} to {t[-1]:.4g} s)"
        )
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    magnitude = np.abs(np.concatenate(([np.interp(start, t, current)], current[inside], [np.interp(stop, t, current)])))
    charge = np.sum(0.5 * (magnitude[1:] + magnitude[:-1]) * np.diff(times))
    return float(charge / (stop - start) * vdd / bitrate * 1e12)


# TIMING

def circular_mean(times, period):
    """Mean position of events within one period, in 0..period, immune to the wrap."""
    times = _vector("times", times)
    period = _scalar("period", period, positive=True)
    angle = 2 * np.pi * times / period
    resultant = np.mean(np.exp(1j * angle))
    if abs(resultant) < 1e-6:
        raise ValueError("times are spread evenly over the period, so they have no mean phase")
    return float((np.angle(resultant) % (2 * np.pi)) * period / (2 * np.pi))


def bit_latency(t, signal, bits, ui, start, fraction, window, longest=40):
    """Latency from the first bit's start to the signal, fraction plus a whole number of UIs.

    The whole part is the one whose UI-centre signs agree best with the bits inside window.
    """
    t, signal = _series(t, signal, ("t", "signal"))
    bits = _bits("bits", bits)
    ui = _scalar("ui", ui, positive=True)
    best = None
    for whole in range(longest):
        latency = whole * ui + fraction
        centres = start + latency + (np.arange(bits.size) + 0.5) * ui
        keep = (centres > window[0]) & (centres < window[1])
        if keep.sum() < 16:
            continue
        agreement = np.mean((np.interp(centres[keep], t, signal) > 0) == bits[keep].astype(bool))
        if best is None or agreement > best[0]:
            best = (agreement, latency)
    if best is None:
        raise ValueError("no latency leaves 16 bits inside the window")
    return float(best[1])


# LANE TIMING AND LEVELS

def lock_phase_error(clocks, crossings, ui, window):
    """Worst offset of the edge clocks from the signal's crossings in window, in UI, + when late.

    Every crossing is paired with the nearest rising edge of any clock. The skew of each clock is
    taken from the clocks alone, as its mean distance from a straight line through all their edges,
    and the rest of the offsets is fitted with one level and one drift. The worst of level, drift
    and skew at the first and last crossing is returned, so that the spread of the crossings from
    ISI is averaged out while a static offset, a skewed clock or a walk through the window is kept.
    """
    if not isinstance(clocks, (list, tuple)) or not clocks:
        raise ValueError("clocks: expected a list of edge-time arrays, one a clock")
    clocks = [np.sort(_vector(f"clocks[{k}]", edges)) for k, edges in enumerate(clocks)]
    crossings = _vector("crossings", crossings)
    ui = _scalar("ui", ui, positive=True)
    begin, end = (_scalar("window", edge) for edge in window)
    crossings = np.sort(crossings[(crossings >= begin) & (crossings <= end)])
    if crossings.size < 2:
        raise ValueError("fewer than two crossings inside the window")

    times = np.concatenate(clocks)
    owner = np.concatenate([np.full(edges.size, k) for k, edges in enumerate(clocks)])
    order = np.argsort(times)
    times, owner = times[order], owner[order]
    if crossings[0] < times[0] or crossings[-1] > times[-1]:
        raise ValueError("a crossing in the window lies outside the clocks' edges")

    # skew of each clock against a line through the edges near the window
    near = np.flatnonzero((times >= crossings[0] - ui) & (times <= crossings[-1] + ui))
    counts = np.bincount(owner[near], minlength=len(clocks))
    if np.any(counts < 2):
        raise ValueError(f"clock {int(np.argmax(counts < 2))} has fewer than two edges in the window")
    slope, intercept = np.polyfit(near, times[near], 1)
    if not 0.5 * ui < slope < 2 * ui:
        raise ValueError(f"the clocks' edges are {slope:.4g} s apart against a UI of {ui:.4g} s")
    residual = (times[near] - (intercept + slope * near)) / ui
    skew = np.array([residual[owner[near] == k].mean() for k in range(len(clocks))])

    # level and drift of what the skew leaves
    after = np.clip(np.searchsorted(times, crossings), 1, times.size - 1)
    before = after - 1
    nearest = np.where(np.abs(times[after] - crossings) < np.abs(times[before] - crossings), after, before)
    offset = (times[nearest] - crossings) / ui - skew[owner[nearest]]
    middle = (crossings[0] + crossings[-1]) / 2
    half = max((crossings[-1] - crossings[0]) / 2, ui)
    drift, level = np.polyfit((crossings - middle) / half, offset, 1)
    ends = np.array([-1.0, 1.0]) * (crossings[-1] - crossings[0]) / (2 * half)
    fitted = (skew[:, None] + level + drift * ends[None, :]).ravel()
    return float(fitted[np.argmax(np.abs(fitted))])


def sampling_instants(edges, boundaries):
    """The one clock edge inside each interval [boundaries[k], boundaries[k + 1])."""
    edges = np.sort(_vector("edges", edges))
    boundaries = _vector("boundaries", boundaries)
    if boundaries.size < 2 or np.any(np.diff(boundaries) <= 0):
        raise ValueError("boundaries: need two or more increasing times")
    first = np.searchsorted(edges, boundaries[:-1], side="left")
    last = np.searchsorted(edges, boundaries[1:], side="left")
    count = last - first
    if np.any(count != 1):
        k = int(np.flatnonzero(count != 1)[0])
        raise ValueError(f"interval {k} holds {count[k]} clock edges, expected one")
    return edges[first]


def eye_height_at(t, v, times, bits):
    """Lowest one less the highest zero, with each bit read at its own instant."""
    t, v = _series(t, v)
    times = _vector("times", times)
    bits = _bits("bits", bits)
    if times.size != bits.size:
        raise ValueError(f"times: {times.size} instants for {bits.size} bits")
    if not bits.any() or bits.all():
        raise ValueError("bits: need both ones and zeros")
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError("times: an instant lies outside the waveform")
    samples = np.interp(times, t, v)
    return float(samples[bits == 1].min() - samples[bits == 0].max())


def bit_mismatches(expected, found):
    """Count of positions in which two equal-length bit records differ."""
    expected = _bits("expected", np.ravel(expected))
    found = _bits("found", np.ravel(found))
    if expected.size != found.size:
        raise ValueError(f"found: {found.size} bits against {expected.size} expected")
    return int(np.count_nonzero(expected != found))


def companion_phases(reference, companion, boundaries):
    """Place of each companion clock edge in the bit that its reference edge samples, in UI.

    Every reference edge inside the boundaries is paired with the companion edge nearest it, which
    must lie within half the reference period and answer no other reference edge. The place is
    counted from the start of the reference edge's bit in that bit's own length, so a companion
    edge in the bit before comes out negative and one in the bit after above 1."""
    reference = np.sort(_vector("reference", reference))
    companion = np.sort(_vector("companion", companion))
    boundaries = _vector("boundaries", boundaries)
    if boundaries.size < 2 or np.any(np.diff(boundaries) <= 0):
        raise ValueError("boundaries: need two or more increasing times")
    if reference.size < 2:
        raise ValueError("reference: need two edges for its period")
    reach = 0.5 * float(np.median(np.diff(reference)))
    inside = reference[(reference >= boundaries[0]) & (reference < boundaries[-1])]
    if inside.size == 0:
        raise ValueError("reference: no edge inside the boundaries")
    nearest = np.abs(companion[None, :] - inside[:, None]).argmin(axis=1)
    distance = companion[nearest] - inside
    if np.any(np.abs(distance) >= reach):
        k = int(np.flatnonzero(np.abs(distance) >= reach)[0])
        raise ValueError(f"companion: no edge within half a period of reference edge {k}")
    if np.unique(nearest).size != nearest.size:
        raise ValueError("companion: one edge is nearest to two reference edges")
    bit = np.searchsorted(boundaries, inside, side="right") - 1
    return (companion[nearest] - boundaries[bit]) / (boundaries[bit + 1] - boundaries[bit])


def instants_at_phase(boundaries, phase):
    """One instant in each bit [boundaries[k], boundaries[k + 1]), phase of its own length from its start."""
    boundaries = _vector("boundaries", boundaries)
    phase = _scalar("phase", phase)
    if boundaries.size < 2 or np.any(np.diff(boundaries) <= 0):
        raise ValueError("boundaries: need two or more increasing times")
    return boundaries[:-1] + phase * np.diff(boundaries)


def open_reach(position, v, bits, phase, threshold=0.0, limit=1.0):
    """How far the sampling phase can move earlier and later with the eye still open at threshold.

    v is read on a grid of position, in bits, with bit k spanning [k, k + 1). The eye is open at a
    phase while every one bit lies above the threshold and every zero bit below it, and each reach
    ends at the first phase, interpolated on the grid, where some one bit or some zero bit reaches
    it. An eye closed at the phase itself reaches 0 both ways. A reach longer than limit, in UI,
    raises, as does a phase whose moves leave the record."""
    position, v = _series(position, v, ("position", "v"))
    bits = _bits("bits", bits)
    phase = _scalar("phase", phase)
    threshold = _scalar("threshold", threshold)
    limit = _scalar("limit", limit, positive=True)
    if not bits.any() or bits.all():
        raise ValueError("bits: need both ones and zeros")
    step = float(np.median(np.diff(position)))
    steps = int(np.ceil(limit / step))
    if position[0] > phase - steps * step + 1e-9 or position[-1] < bits.size - 1 + phase + steps * step - 1e-9:
        raise ValueError(f"position: {bits.size} bits moved {limit} UI either side of {phase} do not fit the record")
    index = np.arange(bits.size)

    def margin(offset):
        samples = np.interp(index + phase + offset, position, v)
        return min(samples[bits == 1].min() - threshold, threshold - samples[bits == 0].max())

    if margin(0.0) <= 0:
        return 0.0, 0.0
    reaches = []
    for direction in (-1, 1):
        last = margin(0.0)
        for count in range(1, steps + 1):
            now = margin(direction * count * step)
            if now <= 0:
                reaches.append((count - 1 + last / (last - now)) * step)
                break
            last = now
        else:
            raise ValueError(f"the eye is still open {limit} UI {'before' if direction < 0 else 'after'} the phase")
    return reaches[0], reaches[1]


def common_mode_range(t, p, n, window):
    """Least and greatest (p + n) / 2 inside window."""
    t, p = _series(t, p, ("t", "p"))
    n = _series(t, n, ("t", "n"))[1]
    begin, end = (_scalar("window", edge) for edge in window)
    inside = (t >= begin) & (t <= end)
    if not begin < end or inside.sum() < 2:
        raise ValueError(f"window {begin:.4g} to {end:.4g} s holds fewer than two samples")
    common = (p[inside] + n[inside]) / 2
    return float(common.min()), float(common.max())


def period_error_ppm(period, reference):
    """Period against a reference period, in ppm, + when the period is longer."""
    period = _scalar("period", period, positive=True)
    reference = _scalar("reference", reference, positive=True)
    return float(1e6 * (period - reference) / reference)


def time_within(t, v, final, band):
    """Time at which v enters and stays within band (a fraction) of final."""
    t, v = _series(t, v)
    final = _scalar("final", final, positive=True)
    outside = np.flatnonzero(np.abs(v - final) > band * final)
    if outside.size == 0:
        return float(t[0])
    if outside[-1] == t.size - 1:
        raise ValueError(f"v: still outside {band * 100:g} % of {final:.4g} V at the end of the run")
    return float(t[outside[-1] + 1])
