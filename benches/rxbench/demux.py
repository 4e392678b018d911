from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import measure, spice
from .prbs import prbs

RING = 2e-9
UI = RING / 4
EDGE = 40e-12
SLICER_DELAY = 150e-12
SOURCE_OHMS = 500.0
FIRST_EDGE = 0.1e-9
SETTLE_CYCLES = 4
CYCLES = 24
DECKS = 2
EDGE_SEED = 0x35
WORD_INPUTS = ("a0", "a1", "r2", "r3")  # held bits that the word flops take on both wck edges
HALF_WORD = ("h0", "h1", "h2", "h3")

# The two runs release rst half a ring period before and after a rising edge of ck2, so the divider
# starts on that edge in one run and on the next in the other, and both of its states are covered.
RELEASES = (FIRST_EDGE + RING / 2 + 2 * RING - RING / 4, FIRST_EDGE + RING / 2 + 2 * RING + RING / 4)


# STIMULUS

def pulse(node, vdd, delay):
    high = RING / 2 - EDGE
    return f"v{node} {node} 0 pulse(0 {vdd} {delay:.4e} {EDGE:.1e} {EDGE:.1e} {high:.4e} {RING:.1e})"


def pwl(node, vdd, times, bits):
    points = [(0.0, 0.0)]
    level = 0
    for time, bit in zip(times, bits):
        if bit != level:
            points += [(time - EDGE / 2, level * vdd), (time + EDGE / 2, bit * vdd)]
            level = bit
    text = " ".join(f"{t:.5e} {v:.4g}" for t, v in points)
    return f"v{node} {node}_src 0 pwl({text})\nr{node} {node}_src {node} {SOURCE_OHMS}"


def streams():
    """Data bits, and the edge bit that follows each data bit, both in time order."""
    count = 4 * CYCLES
    return prbs(7, count).astype(int), prbs(7, count, seed=EDGE_SEED).astype(int)


def _deck(ctx, release):
    vdd = ctx.vdd
    data, edges = streams()
    stop = FIRST_EDGE + CYCLES * RING
    sources = []
    for kind, bits, offset in (("d", data, 0.0), ("e", edges, UI / 2)):
        for lane in range(4):
            rise = FIRST_EDGE + lane * UI + offset
            sources.append(pulse(f"{kind}ck{lane}", vdd, rise))
            decisions = rise + EDGE / 2 + RING * np.arange(CYCLES) + SLICER_DELAY
            sources.append(pwl(f"{kind}d{lane}", vdd, decisions, bits[lane::4]))

    def ports(kind, divided, reset, supply):
        names = [f"{kind}d{k}" for k in range(4)] + [f"{kind}ck{k}" for k in range(4)] + [f"{kind}q{k}" for k in range(8)]
        return " ".join(names + ["clk250", divided, reset, supply, "0"])

    inner = [f"v(x{kind}.{node})" for kind in ("data", "edge") for node in WORD_INPUTS + HALF_WORD + ("dp", "dn")]
    probes = [f"v({kind}q{k})" for kind in "de" for k in range(8)] + ["v(clk250)", "v(clk250_edge)"] + inner
    probes += ["i(vvdd_data)", "i(vvdd_edge)"]
    loads = "\n".join(f"cl_{kind}q{k} {kind}q{k} 0 10f" for kind in "de" for k in range(8))
    return f"""
vvdd_data vdd_data 0 {vdd}
vvdd_edge vdd_edge 0 {vdd}
vrst rst 0 pwl(0 {vdd} {release:.4e} {vdd} {release + EDGE:.4e} 0)
xdata {ports("d", "clk250", "rst", "vdd_data")} demux
xedge {ports("e", "clk250_edge", "vdd_edge", "vdd_edge")} demux
{loads}
cl_clk250 clk250 0 50f
{chr(10).join(sources)}
.options klu
.control
{spice.WRITE}
save {' '.join(probes)}
tran 20p {stop:.4e}
wrdata demux.txt {' '.join(probes)}
.endc
"""


# MEASUREMENT

def edge_alignment_errors(data_sent, edge_sent, data_words, edge_words, max_shift):
    """Edge bits that do not sit in the word of their data bits.

    Data and edge words are aligned to what was sent each on its own. An edge word that lags or leads
    the data by s bits puts min(s, 8) of its bits in another word, and an edge bit that matches no
    bit sent counts as well. Returns that count, the data shift and the data errors.
    """
    data_words = np.asarray(data_words)
    edge_words = np.asarray(edge_words)
    if data_words.ndim != 2 or data_words.shape[1] != 8 or edge_words.shape != data_words.shape:
        raise ValueError(f"words must be [word, 8] arrays of one shape, got {data_words.shape} and {edge_words.shape}")
    data_shift, data_errors, _ = measure.align(data_sent, data_words.reshape(-1), max_shift, data_words.size)
    edge_shift, edge_errors, _ = measure.align(edge_sent, edge_words.reshape(-1), max_shift, edge_words.size)
    misplaced = len(data_words) * min(abs(edge_shift - data_shift), 8)
    return misplaced + edge_errors, data_shift, data_errors


def word_latency(sampled, shift, changes, falls):
    """Longest time from the sampling instant of a word's first bit to the last pin change before its read.

    sampled[j] is the sampling instant of bit j sent, shift the data shift of the first word read, changes
    the q pin crossings and falls the clk250 edges at which the words are read, one a word.
    """
    sampled = np.asarray(sampled, dtype=float)
    changes = np.sort(np.asarray(changes, dtype=float))
    falls = np.asarray(falls, dtype=float)
    if falls.size < 2 or changes.size == 0:
        raise ValueError("need two read edges and at least one pin change")
    worst = None
    for word, read in enumerate(falls[1:], start=1):
        first = shift + 8 * word
        if first >= sampled.size:
            break
        inside = changes[(changes > falls[word - 1]) & (changes < read)]
        if inside.size:
            latency = inside[-1] - sampled[first]
            worst = latency if worst is None else max(worst, latency)
    if worst is None:
        raise ValueError("no word changed its pins between two reads")
    return float(worst)


def sampling_margins(changes, edges):
    """Least time from an input change to the next sampling edge (setup) and from an edge to the next change (hold).

    Only changes that lie between two edges count.
    """
    changes = np.sort(np.asarray(changes, dtype=float))
    edges = np.sort(np.asarray(edges, dtype=float))
    if edges.size < 2:
        raise ValueError(f"need two sampling edges, got {edges.size}")
    inside = changes[(changes > edges[0]) & (changes < edges[-1])]
    if inside.size == 0:
        raise ValueError("no input change between the sampling edges")
    after = np.searchsorted(edges, inside)
    return float(np.min(edges[after] - inside)), float(np.min(inside - edges[after - 1]))


def _run(ctx, release, index):
    vdd = ctx.vdd
    level = vdd / 2
    folder = spice.run(ctx, f"demux{index}", _deck(ctx, release))
    data = spice.read(folder / "demux.txt")
    t = data["time"]
    clock = data["v(clk250)"]
    falls = measure.crossings(t, clock, level, -1)
    rises = measure.crossings(t, clock, level, +1)

    # The held divider must not toggle, and the running one not before its release.
    toggles = measure.crossings(t, data["v(clk250_edge)"], level, 0).size + int(np.count_nonzero(rises < release))

    # The first word after release still holds a stale first half, so words count from the second.
    if rises.size < 2:
        raise spice.SimulationError(f"demux{index}: clk250 rises {rises.size} times after reset")
    settle = max(FIRST_EDGE + SETTLE_CYCLES * RING, rises[1])
    if falls[falls > settle].size < 6 or rises[rises > settle].size < 6:
        raise spice.SimulationError(f"demux{index}: clk250 has {falls[falls > settle].size} falling edges after settling")

    # WORDS ON CLK250 FALLING
    words = {}
    for kind in "de":
        waves = [data[f"v({kind}q{k})"] for k in range(8)]
        words[kind] = measure.sample_bus(t, waves, clock, level)[falls > settle]
    sent, edge_sent = streams()
    misplaced, shift, errors = edge_alignment_errors(sent, edge_sent, words["d"], words["e"], sent.size - words["d"].size)

    # SUPPLY CURRENT OVER WHOLE CLK250 PERIODS
    start = rises[rises > settle][0]
    periods = int((rises[-1] - start) / (2 * RING))
    window = (t >= start) & (t <= start + periods * 2 * RING)
    current = {kind: -np.trapezoid(data[f"i(vvdd_{kind})"][window], t[window]) / (periods * 2 * RING)
               for kind in ("data", "edge")}

    # Q PINS AGAINST CLK250 FALLING, WHERE THE LOGIC SAMPLES
    pins = [measure.crossings(t, data[f"v({kind}q{k})"], level, 0) for kind in "de" for k in range(8)]
    setup, hold = sampling_margins(np.concatenate(pins), falls[falls > settle])

    # LATENCY FROM THE FIRST BIT'S SAMPLING INSTANT TO ITS WORD ON THE PINS
    bit = np.arange(sent.size)
    sampled = FIRST_EDGE + (bit % 4) * UI + (bit // 4) * RING + EDGE / 2
    latency = word_latency(sampled, shift, np.concatenate(pins[:8]), falls[falls > settle])

    # WORD FLOPS AGAINST THEIR OWN CLOCK
    word_setup, word_hold = np.inf, np.inf
    for kind in ("data", "edge"):
        rising_dp = measure.crossings(t, data[f"v(x{kind}.dp)"], level, +1)
        rising_dn = measure.crossings(t, data[f"v(x{kind}.dn)"], level, +1)
        rising_dp, rising_dn = rising_dp[rising_dp > settle], rising_dn[rising_dn > settle]
        held = np.concatenate([measure.crossings(t, data[f"v(x{kind}.{node})"], level, 0) for node in WORD_INPUTS])
        half = np.concatenate([measure.crossings(t, data[f"v(x{kind}.{node})"], level, 0) for node in HALF_WORD])
        for changes, edges in ((held, rising_dn), (held, rising_dp), (half, rising_dp)):
            margin = sampling_margins(changes, edges)
            word_setup, word_hold = min(word_setup, margin[0]), min(word_hold, margin[1])

    settled = rises[rises > settle]
    high = [falls[falls > rise][0] - rise for rise in settled[:-1]]
    return dict(errors=errors, checked=words["d"].size, phase=shift % 8, misplaced=misplaced, toggles=toggles,
                current=current["data"], edge_current=current["edge"], setup=setup, hold=hold,
                word_setup=word_setup, word_hold=word_hold, latency=latency, duty=float(np.mean(high) / (2 * RING)))


def run(ctx):
    with ThreadPoolExecutor(min(DECKS, len(RELEASES))) as pool:
        runs = list(pool.map(lambda index: _run(ctx, RELEASES[index], index), range(len(RELEASES))))
    return {
        "demux_errors": float(sum(run["errors"] for run in runs)),
        "demux_bits_checked": float(min(run["checked"] for run in runs)),
        "demux_word_phase": float(runs[0]["phase"]),
        "demux_word_phase_late": float(runs[1]["phase"]),
        "demux_edge_alignment_errors": float(sum(run["misplaced"] for run in runs)),
        "demux_edges_in_reset": float(sum(run["toggles"] for run in runs)),
        "demux_current_ua": max(run["current"] for run in runs) * 1e6,
        "demux_edge_current_ua": max(run["edge_current"] for run in runs) * 1e6,
        "demux_setup_margin_ps": min(run["setup"] for run in runs) * 1e12,
        "demux_hold_margin_ps": min(run["hold"] for run in runs) * 1e12,
        "demux_word_setup_ps": min(run["word_setup"] for run in runs) * 1e12,
        "demux_word_hold_ps": min(run["word_hold"] for run in runs) * 1e12,
        "demux_latency_ui": max(run["latency"] for run in runs) / UI,
        "demux_clk250_duty": max((run["duty"] for run in runs), key=lambda duty: abs(duty - 0.5)),
    }
