import json
import resource
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import channel, frontend, measure, ring, spice, transmitter
from . import slicer as slicer_bench
from .levels import AGGRESSOR_SEEDS, MIDDLE_DELAY, UI, VTT
from .prbs import prbs

ROOT = spice.ROOT
FIRST_PASS = 20e-9
SETTLE = 20e-9
RESET_RELEASE = 5e-9
WORDS = 17


def codes_text(ctx, codes):
    lines = [spice.code_sources("b", codes["band"], 4, ctx.vdd), spice.code_sources("f", codes["fine"], 8, ctx.vdd)]
    lines += [spice.code_sources("ca", codes["ctle1"], 3, ctx.vdd), spice.code_sources("cb", codes["ctle2"], 3, ctx.vdd)]
    lines += [spice.code_sources("dly", codes["delay"], 7, ctx.vdd), f"vmute mute 0 {ctx.vdd if codes['mute'] else 0}"]
    for kind in ("td", "te"):
        for slicer in range(4):
            trim = slicer_bench.code_bits(codes["trims"][kind][slicer])
            prefix = f"{kind}{slicer}_"
            lines.append(spice.code_sources(prefix, trim, slicer_bench.BITS, ctx.vdd, node=prefix))
    return "\n".join(lines)


def lane_ports():
    names = ["padp", "padn", "iref"] + [f"b{k}" for k in range(4)] + [f"f{k}" for k in range(8)]
    names += [f"ca{k}" for k in range(3)] + [f"cb{k}" for k in range(3)] + ["mute"] + [f"dly{k}" for k in range(7)]
    names += [f"{kind}{slicer}_{bit}" for kind in ("td", "te") for slicer in range(4) for bit in range(8)]
    names += ["rst"] + [f"dq{k}" for k in range(8)] + [f"eq{k}" for k in range(8)] + ["clk250", "supply", "0"]
    return names


def deck(ctx, folder, codes, victim, ui, start, stop):
    """Whole transistor lane behind the channel, both aggressors switching."""
    sources = transmitter.lane(folder, victim, ui, start, stop, AGGRESSOR_SEEDS, VTT)
    loads = "\n".join(f"cl_dq{k} dq{k} 0 10f\ncl_eq{k} eq{k} 0 10f" for k in range(8))
    probes = ["v(xlane.si_p)", "v(xlane.si_n)", "v(clk250)", "i(vsupply)"]
    probes += [f"v(dq{k})" for k in range(8)]
    probes += [f"v(xlane.dck{k})" for k in range(4)] + [f"v(xlane.eck{k})" for k in range(4)]
    return f"""
.include {ROOT / 'cells' / 'rx_lane.spice'}
{channel.lane("padp", "padn")}
vsupply supply 0 {ctx.vdd}
iref supply iref 20u
{codes_text(ctx, codes)}
xlane {' '.join(lane_ports())} rx_lane
{loads}
cl_clk250 clk250 0 50f
* The logic holds the demux reset while the ring and bias settle after power-up, then releases it.
vrst rst 0 pwl(0 {ctx.vdd} {RESET_RELEASE:.4g} {ctx.vdd} {RESET_RELEASE + 100e-12:.4g} 0)
{sources}
* One ring phase is held a little below mid-rail in the operating point so that the ring starts.
* Holding it at 0 V stops the operating point converging at ff, and so does 0.7 V.
.ic v(xlane.ph0)=0.5
* KLU and device bypass roughly halve the run time of this deck
.options method=gear klu bypass=1
.control
{spice.WRITE}
save {' '.join(probes)}
tran 1p {stop:.4g} 0 10p
wrdata lane.dat {' '.join(probes)}
.endc
"""


def first_pass(ctx, codes, ui):
    """Ring period, edge-clock phase and data latency of the settled lane."""
    bits = prbs(7, int(FIRST_PASS / ui) + 8)
    start = 1e-9
    folder = ctx.workdir / "lane_pass1"
    folder.mkdir(parents=True, exist_ok=True)
    spice.run(ctx, "lane_pass1", deck(ctx, folder, codes, bits, ui, start, FIRST_PASS))
    data = spice.read(folder / "lane.dat")
    t = data["time"]
    half = ctx.vdd / 2
    settled = FIRST_PASS / 2
    edges = np.concatenate([measure.crossings(t, data[f"v(xlane.eck{k})"], half, +1) for k in range(4)])
    edges = np.sort(edges[edges > settled])
    ring_edges = measure.crossings(t, data["v(xlane.eck0)"], half, +1)
    ring_edges = ring_edges[ring_edges > settled]
    if ring_edges.size < 4:
        raise spice.SimulationError("lane_pass1: the ring gave fewer than four settled periods")
    period = float(np.mean(np.diff(ring_edges)))
    lane_ui = period / 4
    phase = measure.circular_mean(edges, lane_ui)
    signal = data["v(xlane.si_p)"] - data["v(xlane.si_n)"]
    crossings = measure.crossings(t, signal, 0.0)
    crossings = crossings[crossings > settled]
    if crossings.size < 8:
        raise spice.SimulationError("lane_pass1: fewer than eight data crossings at the slicer input")
    latency = measure.circular_mean(crossings - start, ui)
    return dict(period=period, ui=lane_ui, edge_phase=phase, latency_fraction=latency)


def read_timing(folder):
    """Ring period, UI, edge phase and latency that the first pass of a lane run found."""
    path = Path(folder) / "timing.json"
    if not path.is_file():
        raise spice.SimulationError(f"no first-pass timing in {folder}")
    return json.loads(path.read_text())


def choose_codes(ctx, figures):
    """Codes from this corner's block runs: ring nearest 500 MHz, CTLE flattest against the channel at 1 GHz."""
    with ThreadPoolExecutor(2) as pool:
        clock = pool.submit(ring.choose, ctx, 1 / (4 * UI))
        equalizer = pool.submit(frontend.choose, ctx)
        band, fine, frequency = clock.result()
        first, second, residual = equalizer.result()
    figures.update(lane_band=band, lane_fine=fine, lane_ctle1=first, lane_ctle2=second, lane_flatness_db=residual)
    trims = {"td": [0] * 4, "te": [0] * 4}
    return dict(band=band, fine=fine, ctle1=first, ctle2=second, delay=MIDDLE_DELAY, mute=0, trims=trims,
                ui=1 / (4 * frequency))


def mute_residual(ctx, codes):
    """Data left at the slicer input with both stages muted, transmitter and aggressors running."""
    folder = ctx.workdir / "lane_mute"
    folder.mkdir(parents=True, exist_ok=True)
    stop = 25e-9
    victim = prbs(7, int(stop / UI) + 8)
    body = frontend.netlist(ctx, codes["ctle1"], codes["ctle2"], mute=1, pads=False) + f"""
{channel.lane("padp", "padn")}
{transmitter.lane(folder, victim, UI, 1e-9, stop, AGGRESSOR_SEEDS, VTT)}
.options method=gear klu bypass=1
.control
{spice.WRITE}
save v(si_p) v(si_n)
tran 1p {stop:.4g} 0 10p
wrdata mute.dat v(si_p) v(si_n)
.endc
"""
    spice.run(ctx, "lane_mute", body)
    data = spice.read(folder / "mute.dat")
    settled = data["time"] > stop / 2
    signal = (data["v(si_p)"] - data["v(si_n)"])[settled]
    return {"mute_residual_mv": 1e3 * float(np.ptp(signal))}


def run(ctx, codes=None):
    figures = {}
    if codes is None:
        codes = choose_codes(ctx, figures)
    with ThreadPoolExecutor(2) as pool:
        timing = pool.submit(first_pass, ctx, codes, codes["ui"])
        muted = pool.submit(mute_residual, ctx, codes)
        timing = timing.result()
        figures.update(muted.result())
    (ctx.workdir / "timing.json").write_text(json.dumps(timing, indent=1))
    ui = timing["ui"]
    start = (timing["edge_phase"] - timing["latency_fraction"]) % ui + 1e-9
    stop = SETTLE + WORDS * 8 * ui + 24 * ui
    victim = prbs(7, int((stop - start) / ui) + 8)

    folder = ctx.workdir / "lane_pass2"
    folder.mkdir(parents=True, exist_ok=True)
    began = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(ctx, "lane_pass2", deck(ctx, folder, codes, victim, ui, start, stop))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began
    data = spice.read(folder / "lane.dat")
    t = data["time"]

    # BITS THROUGH THE DEMUX
    words = measure.sample_bus(t, [data[f"v(dq{k})"] for k in range(8)], data["v(clk250)"], ctx.vdd / 2)
    edges = measure.crossings(t, data["v(clk250)"], ctx.vdd / 2, -1)
    words = words[edges > SETTLE][:WORDS]
    if len(words) < WORDS:
        raise spice.SimulationError(f"lane_pass2: only {len(words)} settled words")
    received = words.reshape(-1)
    shift, errors, checked = measure.align(victim, received, victim.size - received.size, min_checked=received.size)

    # EYE AT THE SLICER INPUT
    signal = data["v(xlane.si_p)"] - data["v(xlane.si_n)"]
    window = (SETTLE, stop - 4 * ui)
    latency = measure.bit_latency(t, signal, victim, ui, start, timing["latency_fraction"], window)
    first = int(np.ceil((window[0] - start - latency) / ui))
    count = int((window[1] - start - latency) / ui) - first
    eye = measure.eye(t, signal, ui, start + latency + first * ui, victim[first:first + count])

    figures.update(
        bit_errors=errors,
        bits_checked=checked,
        eye_height_mv=1e3 * eye["height"],
        eye_width_ui=eye["width_ui"],
        energy_pj_per_bit=measure.energy_pj_per_bit(t, data["i(vsupply)"], ctx.vdd, 1 / ui, *window),
        ring_period_ps=1e12 * timing["period"],
        eye_bits=count,
        cpu_seconds_per_bit=cpu / ((stop - start) / ui),
    )
    return figures
