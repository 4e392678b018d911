from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import measure, spice
from .delay import paired_delays
from .demux import sampling_margins
from .prbs import prbs

RING = 2e-9
UI = RING / 4
EDGE = 60e-12
SOURCE_OHMS = 200.0  # ring node into its clock buffer, as the delay bench drives it
FIRST_EDGE = 0.1e-9
DATA_CODE = 64
MONITOR_CODES = (0, 127)  # the monitor's extremes against the data code
DELAY_BITS = 7
PROBE_CYCLES = 3
LATEST = 1.5 * RING  # longest insertion delay the probe leaves room for
CYCLES = 24
SEED = 0x35  # a one-cycle or one-word slip of the monitor shows in 8 or more of the compared bits
SETTLE_CYCLES = 4
COMMON_MODE = 1.2
SWING = 0.1  # differential, either way, ten times the slicer's 10 mV resolution level
INPUT_OHMS = 300.0  # CTLE output resistance, as the slicer bench has it
INPUT_EDGE = 100e-12
RELEASE = FIRST_EDGE + 2.5 * RING
LOAD = "47f"  # slicer clock, demux ck and wire, as the delay bench loads a delay


# DECKS

def _phases(vdd, phases):
    lines = []
    high = RING / 2 - EDGE
    for phase in phases:
        start = FIRST_EDGE + phase * RING / 8
        lines += [f"vph{phase} phs{phase} 0 pulse(0 {vdd} {start:.4e} {EDGE:.1e} {EDGE:.1e} {high:.4e} {RING:.1e})",
                  f"rph{phase} phs{phase} ph{phase} {SOURCE_OHMS}",
                  f"xcb{phase} ph{phase} bk{phase} vdd 0 clkbuf"]
    return lines


def _code(prefix, code, vdd):
    return spice.code_sources(prefix, code, DELAY_BITS, vdd)


def probe_deck(ctx):
    """Insertion delay of phase 0's buffer and a delay at each code that the retiming deck uses."""
    codes = (DATA_CODE,) + MONITOR_CODES
    lines = ["vdd vdd 0 {vdd}"] + _phases(ctx.vdd, (0,))
    for code in codes:
        lines += [_code(f"c{code}_", code, ctx.vdd),
                  f"xd{code} bk0 out{code} {' '.join(f'c{code}_{bit}' for bit in range(DELAY_BITS))} vdd 0 delay",
                  f"cl{code} out{code} 0 {LOAD}"]
    probes = "v(ph0) " + " ".join(f"v(out{code})" for code in codes)
    stop = FIRST_EDGE + (PROBE_CYCLES - 1) * RING + LATEST
    return "\n".join(lines + [".options method=gear klu", ".control", spice.WRITE, f"tran 1p {stop:.4e} 0 10p",
                              f"wrdata probe.txt {probes}", ".endc"])


def insertion_delays(ctx, name):
    """Delay from the rising ring phase to each code's clock, in the last cycle of the probe."""
    folder = spice.run(ctx, name, probe_deck(ctx))
    data = spice.read(folder / "probe.txt")
    # Edges are paired by count, because the insertion delay at ss is longer than a ring period.
    return {code: float(paired_delays(data["time"], data["v(ph0)"], data[f"v(out{code})"], ctx.vdd / 2, +1,
                                      PROBE_CYCLES)[-1])
            for code in (DATA_CODE,) + MONITOR_CODES}


def bits():
    """One input bit for every ring cycle, held from halfway before data clock 0 to halfway after."""
    return prbs(7, CYCLES, seed=SEED).astype(int)


def input_lines(vdd, data_delay):
    """Slicer input, both sides through the CTLE output resistance, changing 2 UI after data clock 0."""
    points = [(0.0, 0)]
    level = 0
    for cycle, bit in enumerate(bits()):
        change = FIRST_EDGE + data_delay + (cycle - 0.5) * RING
        if bit != level and change > INPUT_EDGE:
            points += [(change - INPUT_EDGE / 2, level), (change + INPUT_EDGE / 2, bit)]
        level = bit
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        text = " ".join(f"{time:.5e} {COMMON_MODE + sign * SWING / 2 * (2 * value - 1):.4g}" for time, value in points)
        lines += [f"vsi{side} si{side}s 0 pwl({text})", f"rsi{side} si{side}s si_{side} {INPUT_OHMS}",
                  f"csi{side} si_{side} 0 30f"]
    return lines


def deck(ctx, monitor_code, data_delay):
    """Data slicer 0, the demux and the monitor with its delay, slicer and retiming, on one input."""
    vdd = ctx.vdd
    data = " ".join(f"dly{bit}" for bit in range(DELAY_BITS))
    monitor = " ".join(f"mdly{bit}" for bit in range(DELAY_BITS))
    zero_trim = " ".join(["0"] * 8)
    lines = ["vdd vdd 0 {vdd}", "vvdd_delay vdd_delay 0 {vdd}", "vvdd_slicer vdd_slicer 0 {vdd}",
             "vvdd_retime vdd_retime 0 {vdd}", "iref vdd ib0 20u", "irefm vdd ibm 20u"]
    lines += _phases(vdd, (0, 2, 4, 6))
    lines += [_code("dly", DATA_CODE, vdd), _code("mdly", monitor_code, vdd)]
    lines += [f"xdd{k} bk{2 * k} dck{k} {data} vdd 0 delay" for k in range(4)]
    lines.append(f"xdm bk0 mck {monitor} vdd_delay 0 delay")
    lines += input_lines(vdd, data_delay)
    lines += [f"xsd0 si_p si_n dck0 dp0 dn0 {zero_trim} ib0 vdd 0 slicer",
              f"xsm si_p si_n mck mp mn {zero_trim} ibm vdd_slicer 0 slicer"]
    # data slicers 1 to 3 are not needed for dq0 and dq4, so their demux inputs stay low
    lines.append("xdmd dp0 0 0 0 dck0 dck1 dck2 dck3 " + " ".join(f"dq{k}" for k in range(8)) + " clk250 clk250 rst vdd 0 demux")
    lines.append("xrm mp dck2 clk250 mq0 mq1 vdd_retime 0 retime")
    lines += [f"cl_dq{k} dq{k} 0 10f" for k in range(8)] + ["cl_mq0 mq0 0 10f", "cl_mq1 mq1 0 10f"]
    lines.append("cl_clk250 clk250 0 56f $ route to the logic, and the edge demux's wck buffer")
    lines.append(f"vrst rst 0 pwl(0 {vdd} {RELEASE:.4e} {vdd} {RELEASE + EDGE:.4e} 0)")
    probes = ["v(ph0)", "v(dck0)", "v(dck2)", "v(mck)", "v(mp)", "v(clk250)", "v(dq0)", "v(dq4)", "v(mq0)", "v(mq1)",
              "i(vvdd_delay)", "i(vvdd_slicer)", "i(vvdd_retime)"]
    stop = FIRST_EDGE + CYCLES * RING
    return "\n".join(lines + [".options method=gear klu", ".control", spice.WRITE, f"save {' '.join(probes)}",
                              f"tran 1p {stop:.4e} 0 10p", f"wrdata retime.txt {' '.join(probes)}", ".endc"])


# MEASUREMENT

def average_current(t, current, start, stop):
    """Mean current drawn from a supply source between two times."""
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 2 or stop <= start:
        raise spice.SimulationError(f"no current samples between {start:.4g} s and {stop:.4g} s")
    return float(-np.trapezoid(current[window], t[window]) / (stop - start))


def _run(ctx, name, monitor_code, delays):
    vdd = ctx.vdd
    level = vdd / 2
    folder = spice.run(ctx, name, deck(ctx, monitor_code, delays[DATA_CODE]))
    data = spice.read(folder / "retime.txt")
    t = data["time"]
    falls = measure.crossings(t, data["v(clk250)"], level, -1)
    rises = measure.crossings(t, data["v(clk250)"], level, +1)
    settle = FIRST_EDGE + SETTLE_CYCLES * RING + delays[DATA_CODE]
    falls, rises = falls[falls > settle], rises[rises > settle]
    if falls.size < 4 or rises.size < 4:
        raise spice.SimulationError(f"{name}: clk250 has {falls.size} falling edges after settling")

    # WORDS ON CLK250 FALLING
    words = measure.sample_bus(t, [data[f"v({pin})"] for pin in ("dq0", "dq4", "mq0", "mq1")], data["v(clk250)"], level)
    words = words[measure.crossings(t, data["v(clk250)"], level, -1) > settle]
    mismatches = measure.bit_mismatches(words[:, :2], words[:, 2:])
    sent = bits()
    _, data_errors, checked = measure.align(sent, words[:, :2].reshape(-1), sent.size - words[:, :2].size,
                                            min_checked=words[:, :2].size)

    # CAPTURE FLOP AND PINS
    capture = measure.crossings(t, data["v(dck2)"], level, +1)
    capture_setup, capture_hold = sampling_margins(measure.crossings(t, data["v(mp)"], level, 0), capture[capture > settle])
    pins = np.concatenate([measure.crossings(t, data[f"v({pin})"], level, 0) for pin in ("mq0", "mq1")])
    pin_setup, pin_hold = sampling_margins(pins, falls)

    # CURRENTS OVER WHOLE CLK250 PERIODS
    start, stop = rises[0], rises[-1]
    currents = {part: average_current(t, data[f"i(vvdd_{part})"], start, stop) for part in ("delay", "slicer", "retime")}
    return dict(mismatches=mismatches, data_errors=data_errors, checked=checked, capture_setup=capture_setup,
                capture_hold=capture_hold, pin_setup=pin_setup, pin_hold=pin_hold, **currents)


def run(ctx):
    delays = insertion_delays(ctx, "retime_probe")
    with ThreadPoolExecutor(len(MONITOR_CODES)) as pool:
        runs = list(pool.map(lambda code: _run(ctx, f"retime_{code:03d}", code, delays), MONITOR_CODES))
    return {
        "retime_word_errors": float(sum(run["mismatches"] for run in runs)),
        "retime_data_errors": float(sum(run["data_errors"] for run in runs)),
        "retime_bits_checked": float(min(run["checked"] for run in runs)),
        "retime_monitor_early_ui": (delays[DATA_CODE] - delays[MONITOR_CODES[0]]) / UI,
        "retime_monitor_late_ui": (delays[MONITOR_CODES[1]] - delays[DATA_CODE]) / UI,
        "retime_capture_setup_ps": 1e12 * min(run["capture_setup"] for run in runs),
        "retime_capture_hold_ps": 1e12 * min(run["capture_hold"] for run in runs),
        "retime_pin_setup_ps": 1e12 * min(run["pin_setup"] for run in runs),
        "retime_pin_hold_ps": 1e12 * min(run["pin_hold"] for run in runs),
        "retime_current_ua": 1e6 * max(run["retime"] for run in runs),
        "monitor_slicer_current_ua": 1e6 * max(run["slicer"] for run in runs),
        "monitor_delay_current_ua": 1e6 * max(run["delay"] for run in runs),
    }
