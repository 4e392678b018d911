import re
from dataclasses import dataclass, field

import numpy as np

from . import channel, frontend, spice, transmitter
from .levels import TAIL, UI, VTT

STAGE_CODES = range(8)
AGGRESSORS = ("a", "b")
STEP = 50e6                    # frequency step, a 20 ns window
TOP = 6e9                      # highest frequency simulated
SAMPLES_PER_UI = 32
LEAD = 2e-9                    # kept before the symbol starts
OPEN_CIRCUIT = TAIL * transmitter.BACK_TERMINATION     # differential open-circuit volts a symbol
INJECTION = 1 / (2 * transmitter.BACK_TERMINATION)     # Norton current for 1 V open-circuit differential
RATIO_CODE = (0, 0)            # aggressor paths measured directly here ...
CROSS_CODE = (7, 7)            # ... and here, to check the ratio
CHECK_CODE = (3, 3)            # isolated bit in transient
CHECK_BIT = 1e-9
CHECK_STOP = 6e-9
ALIAS_LIMIT = 0.02             # share of the main cursor
TOP_LIMIT = 0.02               # top fifth of the spectrum against the pulse peak
RATIO_LIMIT = 0.02             # share of the largest victim response

_cache = {}


@dataclass
class Pulses:
    """Slicer-input response to one symbol (s = +1) of the victim and of each aggressor.

    Time runs from each lane's own symbol start with the channel's bulk delay taken out, sampled
    every dt from t[0] = -LEAD. Every lane shares the bulk delay, so the aggressors keep their
    timing against the victim."""
    t: np.ndarray
    victim: dict
    aggressor: dict
    bulk_delay: float
    checks: dict = field(default_factory=dict)
    gain: float = 1.0              # large-signal gain from the isolated bit
    v_dc: float = 0.0              # differential level at the balanced operating point

    @property
    def dt(self):
        return float(self.t[1] - self.t[0])


# SPECTRA

def edge_spectrum(freq):
    """Fourier transform of the derivative of one transmitter edge (unit area), centred on 0."""
    times = transmitter.RAMP * (np.linspace(0, 1, transmitter.EDGE_POINTS + 1) - 0.5)
    rise = np.diff(transmitter.SHAPE)
    width = np.diff(times)
    centre = (times[1:] + times[:-1]) / 2
    return np.sum(rise[:, None] * np.sinc(freq[None, :] * width[:, None])
                  * np.exp(-2j * np.pi * freq[None, :] * centre[:, None]), axis=0)


def symbol_spectrum(freq, ui=UI):
    """One symbol from 0 to ui with the transmitter's edges, in open-circuit differential volts."""
    return OPEN_CIRCUIT * ui * np.sinc(freq * ui) * np.exp(-1j * np.pi * freq * ui) * edge_spectrum(freq)


def grid(freq):
    freq = np.asarray(freq, float)
    if freq.ndim != 1 or freq.size < 16:
        raise ValueError("need a 1-D frequency grid of at least 16 points")
    if freq[0] != 0.0:
        raise ValueError(f"frequency grid starts at {freq[0]:g} Hz, not 0")
    step = freq[1]
    if step <= 0 or not np.allclose(np.diff(freq), step, rtol=1e-6, atol=0):
        raise ValueError("frequency grid is not uniform")
    return freq, step


def to_time(freq, h, ui=UI, delay=0.0, lead=LEAD, samples_per_ui=SAMPLES_PER_UI):
    """Response to one symbol from H (output over open-circuit differential input), delay taken out.

    Returns (t, p) with t[0] = -lead over one window 1/step. The part of the window that falls
    before the symbol starts must stay near zero, or the window is too short for the response."""
    freq, step = grid(freq)
    h = np.asarray(h, complex)
    if h.shape != freq.shape:
        raise ValueError(f"{h.size} response points against {freq.size} frequencies")
    if not np.all(np.isfinite(h)):
        raise ValueError("response contains NaN or inf")
    spectrum = h * np.exp(2j * np.pi * freq * delay) * symbol_spectrum(freq, ui)
    if not np.abs(spectrum).any():
        raise ValueError("response is zero everywhere")

    count = int(round(samples_per_ui / (ui * step)))
    if count % 2:
        count += 1
    if count // 2 + 1 < freq.size:
        raise ValueError("samples_per_ui too small for the frequency grid")
    padded = np.zeros(count // 2 + 1, complex)
    padded[:freq.size] = spectrum
    interval = 1 / (count * step)
    p = np.fft.irfft(padded, n=count) / interval
    shift = int(round(lead / interval))
    t, p = (np.arange(count) - shift) * interval, np.roll(p, shift)

    # What the top fifth of the grid adds to the pulse bounds what the grid leaves out above it.
    top = 2 * step * np.abs(spectrum[freq >= 0.8 * freq[-1]]).sum()
    if top > TOP_LIMIT * np.abs(p).max():
        raise ValueError(f"the top fifth of the grid carries {top / np.abs(p).max():.2g} of the pulse peak, "
                         f"so the grid stops too low at {freq[-1]:.3g} Hz")
    return t, p


def alias_share(t, p):
    """Largest response well before the symbol starts, as a share of the main cursor."""
    quiet = t < -transmitter.RAMP
    if not quiet.any():
        raise ValueError("no time before the symbol starts to judge the window")
    return float(np.abs(p[quiet]).max() / np.abs(p).max())


# CHANNEL DELAY

def bulk_delay(path=channel.PATH):
    """Delay of the ideal lines behind the channel's fitted ladder, the same on every conductor."""
    text = channel.netlist(path).read_text()
    delays = re.findall(r"^tbulk_\w+\s.*\btd=(\S+)", text, re.IGNORECASE | re.MULTILINE)
    if len(delays) != 6:
        raise spice.SimulationError(f"{path}: expected six bulk-delay lines, found {len(delays)}")
    values = {float(value) for value in delays}
    if len(values) != 1:
        raise spice.SimulationError(f"{path}: bulk delays differ between conductors ({sorted(values)})")
    return values.pop()


# DECK

def chain(ctx, folder):
    """Front end behind the coupled channel, the victim on the real transmitter and the neighbours
    on their Thevenin equivalents, with AC injections for each lane."""
    parts = [frontend.netlist(ctx, 0, 0, pads=False), channel.lane("padp", "padn")]

    # VICTIM, ONE ISOLATED BIT
    parts.append(f"vtx_vtt {transmitter.VTT_NODE} 0 dc {VTT:g}")
    parts.append(transmitter.driver(folder, "victim", [1, 0], UI, CHECK_BIT, CHECK_STOP, "tx_vp", "tx_vn"))

    # The driver idles with all of its tail on the p side. These sources move both sides to half
    # the tail for the AC operating point, and are switched off for the transient.
    parts.append(f"iac_vp tx_vp 0 dc {-TAIL / 2:g} ac {INJECTION:g} 180")
    parts.append(f"iac_vn tx_vn 0 dc {TAIL / 2:g} ac {INJECTION:g} 0")

    # NEIGHBOURS
    for lane in AGGRESSORS:
        for pole in "pn":
            parts.append(f"rtx_{lane}{pole} {transmitter.VTT_NODE} tx_{lane}{pole} {transmitter.BACK_TERMINATION:g}")
            parts.append(f"iac_{lane}{pole} tx_{lane}{pole} 0 dc {TAIL / 2:g} ac 0")
    return "\n".join(parts)


def _code_lines(ctx, code):
    first, second = code
    lines = [f"alter vca{bit} dc={ctx.vdd if first >> bit & 1 else 0}" for bit in range(3)]
    return lines + [f"alter vcb{bit} dc={ctx.vdd if second >> bit & 1 else 0}" for bit in range(3)]


def _drive(lane, on):
    lines = []
    for pole, phase in (("p", 180), ("n", 0)):
        lines += [f"alter @iac_{lane}{pole}[acmag]={INJECTION if on else 0:g}",
                  f"alter @iac_{lane}{pole}[acphase]={phase}"]
    return lines


def _ac(name, pad=False):
    vectors = "real(h) imag(h)" + (" real(g) imag(g)" if pad else "")
    return [f"ac lin {int(round(TOP / STEP)) + 1} 0 {TOP:g}",
            "let h = v(si_p) - v(si_n)",
            "let g = v(padp) - v(padn)",
            f"wrdata {name}.dat {vectors}",
            "destroy all"]


def deck(ctx, folder, nodesets=""):
    # Only the pad and slicer-input nodes are kept, and each plot is dropped once written, because the
    # 68 AC plots of every node took 4.7 GB and six such decks at once ran the machine out of memory.
    steps = ["save v(padp) v(padn) v(si_p) v(si_n)", "op", "wrdata dc.dat v(si_p)-v(si_n)", "destroy all"]
    for code in [(first, second) for first in STAGE_CODES for second in STAGE_CODES]:
        steps += _code_lines(ctx, code)
        label = f"{code[0]}{code[1]}"
        steps += _ac(f"v_{label}", pad=code == RATIO_CODE)
        if code in (RATIO_CODE, CROSS_CODE):
            steps += _drive("v", False)
            for lane in AGGRESSORS:
                steps += _drive(lane, True) + _ac(f"{lane}_{label}", pad=code == RATIO_CODE) + _drive(lane, False)
            steps += _drive("v", True)

    # ISOLATED BIT
    steps += [f"alter iac_{lane}{pole} dc=0" for lane in "v" for pole in "pn"]
    steps += _code_lines(ctx, CHECK_CODE)
    steps += [f"tran 5p {CHECK_STOP:g} 0 10p", "wrdata check.dat v(si_p)-v(si_n)"]
    return (chain(ctx, folder) + "\n" + nodesets + "\n.options klu\n.control\n" + spice.WRITE + "\n"
            + "\n".join(steps) + "\n.endc\n")


def operating_point(ctx, folder):
    """Nodesets of the chain at its balanced point for the code loop."""
    # noopiter goes straight to gmin stepping, which this first operating point needs
    return frontend.nodesets(ctx, "pulse_op", chain(ctx, folder), "klu noopiter")


# RESULTS

def _read_ac(folder, name, pad=False):
    data = spice.read(folder / f"{name}.dat")
    columns = list(data)
    if len(columns) != (5 if pad else 3):
        raise spice.SimulationError(f"{name}.dat: unexpected columns {columns}")
    freq = data[columns[0]]
    h = data[columns[1]] + 1j * data[columns[2]]
    if pad:
        return freq, h, data[columns[3]] + 1j * data[columns[4]]
    return freq, h


def analyse(folder):
    """Pulses from the files that deck() wrote in folder."""
    delay = bulk_delay()
    victim, spectra = {}, {}
    freq, _, pad = _read_ac(folder, "v_" + "".join(map(str, RATIO_CODE)), pad=True)
    for code in [(first, second) for first in STAGE_CODES for second in STAGE_CODES]:
        label = f"{code[0]}{code[1]}"
        grid, spectra[code] = _read_ac(folder, f"v_{label}", pad=code == RATIO_CODE)[:2]
        if not np.array_equal(grid, freq):
            raise spice.SimulationError(f"v_{label}.dat: frequencies differ from code {RATIO_CODE}")
        t, victim[code] = to_time(freq, spectra[code], delay=delay)

    # The front end loads every lane's path alike, so an aggressor reaches the slicer input through
    # the victim's own gain, in the ratio of their pad voltages. That ratio is taken at one code
    # and checked against a direct run at another.
    label = "".join(map(str, RATIO_CODE))
    checks = {"pulse_alias_pct": 100 * max(alias_share(t, p) for p in victim.values())}
    ratio = {}
    for lane in AGGRESSORS:
        _, _, pad_lane = _read_ac(folder, f"{lane}_{label}", pad=True)
        ratio[lane] = pad_lane / pad
    worst = 0.0
    cross = "".join(map(str, CROSS_CODE))
    for lane in AGGRESSORS:
        _, direct = _read_ac(folder, f"{lane}_{cross}")
        error = np.abs(direct - ratio[lane] * spectra[CROSS_CODE]).max() / np.abs(spectra[CROSS_CODE]).max()
        worst = max(worst, float(error))
    checks["pulse_crosstalk_ratio_error_pct"] = 100 * worst
    if worst > RATIO_LIMIT:
        raise spice.SimulationError(f"aggressor path at code {CROSS_CODE} differs from the ratio by "
                                    f"{100 * worst:.2g} % of the victim response")
    aggressor = {lane: {code: to_time(freq, ratio[lane] * h, delay=delay)[1] for code, h in spectra.items()}
                 for lane in AGGRESSORS}
    if checks["pulse_alias_pct"] > 100 * ALIAS_LIMIT:
        raise spice.SimulationError(f"pulse window too short: {checks['pulse_alias_pct']:.2g} % of the main "
                                    "cursor before the symbol starts")
    pulses = Pulses(t, victim, aggressor, delay, checks, v_dc=read_dc(folder / "dc.dat"))
    checks.update(transient_check(folder / "check.dat", pulses))
    pulses.gain = checks["pulse_tran_gain"]
    return pulses


def read_dc(path):
    data = spice.read(path)
    values = data[list(data)[-1]]
    if values.size != 1:
        raise spice.SimulationError(f"{path}: expected one operating point")
    return float(values[0])


def transient_check(path, pulses, code=CHECK_CODE):
    """Isolated bit in transient against the AC pulse at one code.

    The bit is a +1 among -1s, so it rises 2 p(t) above the settled level of the zeros. Returns
    the error as a share of the main cursor in %, the least-squares gain of the transient onto
    the AC pulse, and the error left once the pulse is scaled by that gain."""
    data = spice.read(path)
    columns = list(data)
    if len(columns) != 2:
        raise spice.SimulationError(f"{path}: unexpected columns {columns}")
    t = data[columns[0]] - CHECK_BIT - pulses.bulk_delay
    signal = data[columns[1]]
    rise = (signal - signal[0]) / 2
    inside = (t >= pulses.t[0]) & (t <= t[-1])
    if inside.sum() < 100 or t[-1] < 4 * UI:
        raise spice.SimulationError(f"{path}: too short a transient to check the pulse")
    expected = np.interp(t[inside], pulses.t, pulses.victim[code])
    main = np.abs(pulses.victim[code]).max()
    gain = float(np.dot(rise[inside], expected) / np.dot(expected, expected))
    return {
        "pulse_tran_error_pct": float(100 * np.abs(rise[inside] - expected).max() / main),
        "pulse_tran_gain": gain,
        "pulse_tran_scaled_error_pct": float(100 * np.abs(rise[inside] - gain * expected).max() / (gain * main)),
    }


def responses(ctx):
    """Pulses at every code, simulated once for each bench run."""
    key = (str(ctx.workdir), str(ctx.netlist), ctx.corner)
    if key not in _cache:
        folder = ctx.workdir / "pulse"
        folder.mkdir(parents=True, exist_ok=True)
        spice.run(ctx, "pulse", deck(ctx, folder, operating_point(ctx, folder)))
        _cache[key] = analyse(folder)
    return _cache[key]


# FIGURES

def cursors(t, p, instant, ui=UI):
    """p at instant + k ui for every k whose instant lies inside the window, as (k, values)."""
    first = int(np.ceil((t[0] - instant) / ui))
    last = int(np.floor((t[-1] - instant) / ui))
    k = np.arange(first, last + 1)
    return k, np.interp(instant + k * ui, t, p)


def figures(pulses, code, ui=UI):
    """Main cursor, residual ISI and each aggressor's peak crosstalk at the victim's pulse peak.

    The aggressors' symbol boundaries fall on the victim's eye centres, half a UI from its own."""
    t, p = pulses.t, pulses.victim[code]
    instant = float(t[np.argmax(p)])
    k, values = cursors(t, p, instant, ui)
    main = float(values[k == 0][0])
    result = {
        "pulse_main_mv": 1e3 * main,
        "pulse_peak_ps": 1e12 * instant,
        "pulse_isi_pct": 100 * float(np.abs(values[k != 0]).sum()) / main,
    }
    for lane in AGGRESSORS:
        _, crosstalk = cursors(t, pulses.aggressor[lane][code], instant - ui / 2, ui)
        result[f"crosstalk_{lane}_mvpp"] = 2e3 * float(np.abs(crosstalk).sum())
    return result
