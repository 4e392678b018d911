from pathlib import Path

import numpy as np

from .levels import TAIL
from .prbs import prbs
from .transmitter import BACK_TERMINATION, EDGE_POINTS, RAMP, SHAPE, VTT_NODE

# The transmitter counts bits on a synchronous counter. Its bits drive DACs whose edges last one
# RAMP, so their weighted sum passes from k to k + 1 in a straight line across the edge of bit k, and
# the share of the tail is read from that sum through a table whose transitions are the raised-cosine
# edges of transmitter.steering. Before the switch the counter is clocked on a fixed grid, after it
# from the ring's edge clock 0.

DIGITAL = 1e-12      # the shortest delay that XSPICE takes, on every gate
SENSE = 1e-12        # time constant of the filter that makes the solver resolve the clock's crossing
SENSE_FARADS = 1e-12  # filter capacitor
PULSE = 50e-12       # counter clock pulse
COUNT_BITS = 9
GUARD = 30e-12       # the enable flop is clocked this long before the first pulse of a ring period
# crossing of clock 0 to the digital edge, and either clock to the middle of the count's step
SENSED = SENSE * np.log(2) + DIGITAL
RING_PATH = SENSED + 6 * DIGITAL + RAMP / 2     # pulse, gather, gate, merge and counter
GRID_PATH = 3 * DIGITAL + RAMP / 2              # merge and counter, whose flops add both delays
SIDES = ("victim", "aggressor")
COUNT_NODE = "tx_count_victim"   # passes k + 0.5 at the boundary of victim bit k


def offsets(ui, latency, skew=0.0):
    """Boundaries of the four bits sampled on one ring period, after the edge of clock 0 one or more
    periods before, so that every delay is causal. The bit whose crossing is due on an edge of clock 0
    starts the front end's latency and the clock's skew before that edge."""
    period = 4 * ui
    first = period - latency - skew
    while first < RING_PATH + GUARD + DIGITAL:
        first += period
    return first + ui * np.arange(4)


def fixed_grid(ui, start, switch):
    """Victim boundaries before the switch, and the time from which the ring's boundaries are taken."""
    boundaries = start + ui * np.arange(int(np.ceil((switch - start) / ui)))
    return boundaries, boundaries[-1] + ui / 2


def share_table(bits, idle=0):
    """(count, share) points: bit k starts as the count passes k + 0.5, over one RAMP from k."""
    levels = np.concatenate([[idle], np.asarray(bits, float)])
    counts, shares = [-1.0], [levels[0]]
    for k in np.flatnonzero(np.diff(levels)):
        first = 1 if counts[-1] == k else 0
        counts.extend((k + np.linspace(0, 1, EDGE_POINTS + 1))[first:])
        shares.extend((levels[k] + (levels[k + 1] - levels[k]) * SHAPE)[first:])
    counts.append(len(bits) + 1.0)
    shares.append(levels[-1])
    return np.array(counts), np.array(shares)


def counter(side, clock):
    """Synchronous counter and the DACs that turn it into a count with one RAMP of edge."""
    lines = []
    for bit in range(COUNT_BITS):
        toggle = "tx_one" if bit == 0 else f"tx_{side}_t{bit}"
        lines.append(f"a{side}_q{bit} {toggle} {clock} null null tx_{side}_q{bit} null tx_toggle")
        if bit + 1 < COUNT_BITS:
            lines.append(f"a{side}_t{bit + 1} [{toggle} tx_{side}_q{bit}] tx_{side}_t{bit + 1} tx_and")
    outputs = " ".join(f"tx_{side}_q{bit}" for bit in range(COUNT_BITS))
    levels = " ".join(f"tx_{side}_c{bit}" for bit in range(COUNT_BITS))
    weights = "+".join(f"{2 ** bit}*v(tx_{side}_c{bit})" for bit in range(COUNT_BITS))
    lines += [f"a{side}_dac [{outputs}] [{levels}] tx_step", f"btx_count_{side} tx_count_{side} 0 v = {weights}"]
    return lines


def ring_clock(side, delays):
    """Pulses of PULSE, each a delay after the sensed edge, gathered, gated by the enable and merged
    with the fixed grid's clock."""
    lines = []
    for index, delay in enumerate(delays):
        on, late = f"tx_{side}{index}_on", f"tx_{side}{index}_late"
        lines += [
            f"a{side}{index}_delay tx_clock {on} tx_delay_{side}{index}",
            f".model tx_delay_{side}{index} d_buffer(rise_delay={delay:.9e} fall_delay={delay:.9e})",
            f"a{side}{index}_late {on} {late}_n tx_width",
            f"a{side}{index}_pulse [{on} {late}_n] tx_{side}{index}_pulse tx_and",
        ]
    pulses = " ".join(f"tx_{side}{index}_pulse" for index in range(len(delays)))
    return lines + [
        f"a{side}_gather [{pulses}] tx_{side}_ring tx_or",
        f"a{side}_gate [tx_{side}_ring tx_enable] tx_{side}_gated tx_and",
        f"a{side}_merge [tx_{side}_gated tx_{side}_grid] tx_{side}_clock tx_or",
    ]


def driver(label, count_node, bits, outp, outn, idle):
    share = f"tx_share_{label}"
    counts, shares = share_table(bits, idle)
    pairs = ",".join(f"{c:.6g},{s:.6g}" for c, s in zip(counts, shares))
    return [
        f"bshare_{label} {share} 0 v = pwl(v({count_node}),{pairs})",
        f"bitx_{label}p {outp} 0 i = {TAIL:g}*(1-v({share}))",
        f"bitx_{label}n {outn} 0 i = {TAIL:g}*v({share})",
        f"rtx_{label}p {VTT_NODE} {outp} {BACK_TERMINATION:g}",
        f"rtx_{label}n {VTT_NODE} {outn} {BACK_TERMINATION:g}",
    ]


def lane(folder, victim, ui, start, switch, stop, latency, clock, vdd, seeds, vtt, skew=0.0):
    """Victim and both neighbours, on a fixed grid of ui from start and, once past the switch, on
    the ring: four bits a period after every rising edge of clock, placed so that their crossings
    fall on the edges. The neighbours switch halfway between the victim's bits. Returns the text
    for the deck, which includes the file that it writes into folder beside the grid's file."""
    folder = Path(folder).resolve()
    if len(seeds) != 2 or seeds[0] == seeds[1]:
        raise ValueError("two different aggressor seeds are needed")
    if ui / 2 <= PULSE + GUARD + 4 * DIGITAL or ui <= RAMP:
        raise ValueError(f"ui {ui:g} s leaves no room between a victim and a neighbour pulse")
    count = int(np.ceil((stop - start) / ui * 1.1)) + 16
    if count >= 2 ** COUNT_BITS:
        raise ValueError(f"{count} bits do not fit the {COUNT_BITS}-bit counter")
    victim = np.asarray(victim)
    if victim.size < count:
        raise ValueError(f"{victim.size} victim bits for up to {count} boundaries")

    grid, enable = fixed_grid(ui, start, switch)
    neighbours = grid - ui / 2
    neighbours = neighbours[neighbours - GRID_PATH > 0]
    victim_delays = offsets(ui, latency, skew) - RING_PATH
    neighbour_delays = victim_delays + ui / 2
    ready = victim_delays[0] - GUARD

    threshold = vdd / 2
    lines = [
        f"vtx_vtt {VTT_NODE} 0 dc {vtt:g}",
        "",
        "* RING EDGE",
        f"btx_sense tx_sense 0 v = {threshold:g}*(1+tanh((v({clock})-{threshold:g})/0.01))",
        # The filter holds 1 pF so that its charge counts in the solver's truncation-error control, whose
        # charge tolerance is 10 fC. With 1 fF the solver stepped over the crossing by up to 5.5 ps at ss,
        # and the adc_bridge passes the step on to the transmitter as jitter.
        f"rtx_sense tx_sense tx_sensed {SENSE / SENSE_FARADS:g}",
        f"ctx_sense tx_sensed 0 {SENSE_FARADS:g}",
        "atx_bridge [tx_sensed tx_high] [tx_clock tx_one] tx_adc",
        f"vtx_high tx_high 0 dc {vdd:g}",
        f".model tx_adc adc_bridge(in_low={threshold:g} in_high={threshold:g} rise_delay={DIGITAL:g} fall_delay={DIGITAL:g})",
        f".model tx_width d_inverter(rise_delay={PULSE:.9e} fall_delay={PULSE:.9e})",
        f".model tx_and d_and(rise_delay={DIGITAL:g} fall_delay={DIGITAL:g})",
        f".model tx_or d_or(rise_delay={DIGITAL:g} fall_delay={DIGITAL:g})",
        f".model tx_toggle d_tff(clk_delay={DIGITAL:g} set_delay={DIGITAL:g} reset_delay={DIGITAL:g} rise_delay={DIGITAL:g} fall_delay={DIGITAL:g} ic=0)",
        f".model tx_step dac_bridge(out_low=0 out_high=1 t_rise={RAMP:.9e} t_fall={RAMP:.9e})",
        f".model tx_grid d_source(input_file=\"{folder / 'tx_grid.txt'}\")",
        "",
        "* SWITCH",
        f"vtx_enable tx_enable_v 0 pwl(0 0 {enable:.9e} 0 {enable + DIGITAL:.9e} {vdd:g})",
        "atx_enable_bridge [tx_enable_v] [tx_enable_async] tx_adc",
        "atx_ready tx_clock tx_ready tx_delay_ready",
        f".model tx_delay_ready d_buffer(rise_delay={ready:.9e} fall_delay={ready:.9e})",
        "atx_enable tx_enable_async tx_ready null null tx_enable null tx_flop",
        f".model tx_flop d_dff(clk_delay={DIGITAL:g} set_delay={DIGITAL:g} reset_delay={DIGITAL:g} rise_delay={DIGITAL:g} fall_delay={DIGITAL:g} ic=0)",
        "",
        "* FIXED GRID",
        "atx_grid [tx_victim_grid tx_aggressor_grid] tx_grid",
    ]

    # Both grids share one d_source file with a column each, in time order.
    events = []
    for column, times in enumerate((grid - GRID_PATH, neighbours - GRID_PATH)):
        for time in times:
            events += [(time, column, 1), (time + PULSE, column, 0)]
    if min(time for time, _, _ in events) <= 0:
        raise ValueError("a fixed-grid clock would start before 0")
    state, rows = [0, 0], ["0 0s 0s"]
    for time, column, value in sorted(events):
        state[column] = value
        rows.append(f"{time:.9e} {state[0]}s {state[1]}s")
    (folder / "tx_grid.txt").write_text("\n".join(rows) + "\n")

    for side, delays in zip(SIDES, (victim_delays, neighbour_delays)):
        lines += ["", f"* {side.upper()} COUNT"] + ring_clock(side, delays) + counter(side, f"tx_{side}_clock")

    lines += ["", "* DRIVERS"]
    lines += driver("victim", COUNT_NODE, victim[:count], "tx_vp", "tx_vn", 0)
    for label, seed in zip("ab", seeds):
        bits = prbs(31, count, seed)
        lines += driver(f"aggressor_{label}", "tx_count_aggressor", bits, f"tx_{label}p", f"tx_{label}n", bits[0])

    path = folder / "tx_follower.spice"
    path.write_text("\n".join(lines) + "\n")
    return f".include {path}"


def boundaries(t, count):
    """Times at which the victim's count passes k + 0.5, which are its bit boundaries."""
    t, count = np.asarray(t, float), np.asarray(count, float)
    if t.ndim != 1 or t.shape != count.shape or t.size < 2:
        raise ValueError("need matching time and count samples")
    if np.any(np.diff(count) < -1e-6):
        raise ValueError("the transmitter's count falls")
    halves = np.arange(0, int(np.floor(count.max() - 0.5)) + 1) + 0.5
    if halves.size == 0:
        raise ValueError("the transmitter sent no bit")
    return np.interp(halves, count, t)
