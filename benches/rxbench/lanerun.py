import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import channel, follower, frontend, measure, spice, transmitter
from . import slicer as slicer_bench
from .levels import AGGRESSOR_SEEDS, VTT
from .prbs import prbs

ROOT = spice.ROOT
START = 1e-9        # first bit sent
SWITCH = 8e-9       # the compared pass's transmitter leaves the fixed grid for the ring here
EARLY_STOP = 24e-9  # end of the pass that measures the front end's latency and the clocks' skew
SETTLE = 20e-9      # compared words begin after this
WORDS = 16
RESET_RELEASE = 2e-9  # ring start and demux reset from the logic, released before SWITCH so that both passes share it
FOLLOW_LIMIT = 5e-12  # largest distance of a followed boundary from its place on the ring (0.01 UI)
COUNT = f"v({follower.COUNT_NODE})"
PROBES = (["v(xlane.si_p)", "v(xlane.si_n)", "v(clk250)", "i(vsupply)"] + [f"v(dq{k})" for k in range(8)]
          + [f"v(xlane.dck{k})" for k in range(4)] + [f"v(xlane.eck{k})" for k in range(4)]
          + ["v(mq0)", "v(mq1)", "v(xlane.mck)"])


def monitor_codes(codes):
    """Trim and delay code of the monitor slicer, which a code set must carry."""
    trims = codes.get("trims", {}).get("tm")
    if trims is None or "monitor_delay" not in codes:
        raise spice.SimulationError("the code set has no monitor trim (trims tm) or monitor_delay")
    if len(trims) != 1:
        raise spice.SimulationError(f"the code set has {len(trims)} monitor trims, expected one")
    return int(trims[0]), int(codes["monitor_delay"])


def codes_text(ctx, codes):
    monitor_trim, monitor_delay = monitor_codes(codes)
    lines = [spice.code_sources("b", codes["band"], 4, ctx.vdd), spice.code_sources("f", codes["fine"], 8, ctx.vdd)]
    lines += [spice.code_sources("ca", codes["ctle1"], 3, ctx.vdd), spice.code_sources("cb", codes["ctle2"], 3, ctx.vdd)]
    lines += [spice.code_sources("dly", codes["delay"], 7, ctx.vdd), f"vmute mute 0 {ctx.vdd if codes['mute'] else 0}"]
    for kind in ("td", "te"):
        for slicer in range(4):
            trim = slicer_bench.code_bits(codes["trims"][kind][slicer])
            prefix = f"{kind}{slicer}_"
            lines.append(spice.code_sources(prefix, trim, slicer_bench.BITS, ctx.vdd, node=prefix))
    lines.append(spice.code_sources("tm_", slicer_bench.code_bits(monitor_trim), slicer_bench.BITS, ctx.vdd, node="tm_"))
    lines.append(spice.code_sources("mdly", monitor_delay, 7, ctx.vdd))
    return "\n".join(lines)


def lane_ports():
    names = ["padp", "padn", "iref"] + [f"b{k}" for k in range(4)] + [f"f{k}" for k in range(8)]
    names += [f"ca{k}" for k in range(3)] + [f"cb{k}" for k in range(3)] + ["mute"] + [f"dly{k}" for k in range(7)]
    names += [f"{kind}{slicer}_{bit}" for kind in ("td", "te") for slicer in range(4) for bit in range(8)]
    names += [f"tm_{bit}" for bit in range(8)] + [f"mdly{k}" for k in range(7)]
    names += ["rst"] + [f"dq{k}" for k in range(8)] + [f"eq{k}" for k in range(8)] + ["mq0", "mq1", "clk250", "supply", "0"]
    return names


def deck(ctx, codes, sources, stop, notes, probes=PROBES):
    """Whole transistor lane behind the channel, driven by the transmitter text given."""
    loads = "\n".join(f"cl_dq{k} dq{k} 0 10f\ncl_eq{k} eq{k} 0 10f" for k in range(8))
    loads += "\ncl_mq0 mq0 0 10f\ncl_mq1 mq1 0 10f"
    comments = "\n".join(f"* {line}" for line in notes)
    return f"""
.include {ROOT / 'cells' / 'rx_lane.spice'}
{channel.lane("padp", "padn")}
vsupply supply 0 {ctx.vdd}
iref supply iref 20u
{codes_text(ctx, codes)}
xlane {' '.join(lane_ports())} rx_lane
{loads}
cl_clk250 clk250 0 50f
* The logic's reset holds the ring at its start state and the demux dividers cleared, then releases both.
vrst rst 0 pwl(0 {ctx.vdd} {RESET_RELEASE:.4g} {ctx.vdd} {RESET_RELEASE + 100e-12:.4g} 0)

* TRANSMITTER
{comments}
{sources}

* START
* Every node starts from the operating point with reset asserted and the transmitter idle.
* No device bypass, because it moves the ring's period and phase.
.options method=gear klu
.control
{spice.WRITE}
save {' '.join(probes)}
tran 1p {stop:.4g} 0 10p
wrdata lane.dat {' '.join(probes)}
.endc
"""


def fixed_sources(folder, victim, boundaries, stop):
    """Victim bit k sent from boundaries[k], both aggressors switching halfway between."""
    count = min(victim.size, len(boundaries))
    return transmitter.lane_at(folder, victim[:count], boundaries[:count], stop, AGGRESSOR_SEEDS, VTT)


def simulate(ctx, name, codes, sources, stop, notes, probes=PROBES):
    """Run one pass and return its data and the CPU seconds it took. sources is a function of the
    run's folder that gives the transmitter's text."""
    folder = ctx.workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    spice.run(ctx, name, deck(ctx, codes, sources(folder), stop, notes, probes))
    return spice.read(folder / "lane.dat"), spice.cpu_seconds(folder)


def edge_clocks(ctx, data):
    return [measure.crossings(data["time"], data[f"v(xlane.eck{k})"], ctx.vdd / 2, +1) for k in range(4)]


def slicer_input(data):
    return data["v(xlane.si_p)"] - data["v(xlane.si_n)"]


def plan(ui):
    """Stop time and victim bits of the compared pass."""
    # The ring may run a few percent slower in the lane than the UI of the codes, so the pass runs
    # 3 % longer than the compared words need at that UI.
    stop = SETTLE + 1.03 * (WORDS * 8 + 2) * ui
    return stop, prbs(7, int(1.2 * (stop - START) / ui) + 16)


def clock_skews(clocks, after=SWITCH):
    """Each edge clock's mean distance from the line through all four clocks' edges after a time."""
    clocks = [np.asarray(edges, float) for edges in clocks]
    clocks = [edges[edges > after] for edges in clocks]
    if min(edges.size for edges in clocks) < 2:
        raise spice.SimulationError("fewer than two edges of some edge clock to find its skew")
    times = np.concatenate(clocks)
    owner = np.concatenate([np.full(edges.size, k) for k, edges in enumerate(clocks)])
    order = np.argsort(times)
    times, owner = times[order], owner[order]
    index = np.arange(times.size)
    residual = times - np.polyval(np.polyfit(index, times, 1), index)
    return [float(np.mean(residual[owner == k])) for k in range(len(clocks))]


def first_pass(ctx, codes, name="lane_early", stop=EARLY_STOP):
    """Edge clocks of the free-running ring and the front end's latency, at the nominal UI."""
    ui = codes["ui"]
    _, victim = plan(ui)
    boundaries = START + ui * np.arange(victim.size)
    notes = [f"The early pass sends at a fixed UI of {1e12 * ui:.3f} ps from {1e9 * START:g} ns and records the edge clocks."]
    data, cpu = simulate(ctx, name, codes, lambda folder: fixed_sources(folder, victim, boundaries, stop), stop, notes)
    t = data["time"]
    clocks = edge_clocks(ctx, data)
    settled = np.concatenate(clocks)
    settled = np.sort(settled[settled > SWITCH])
    if settled.size < 16:
        raise spice.SimulationError(f"{name}: the ring gave fewer than 16 settled edge clocks")
    lane_ui = float(np.polyfit(np.arange(settled.size), settled, 1)[0])

    signal = slicer_input(data)
    crossings = measure.crossings(t, signal, 0.0)
    crossings = crossings[crossings > SWITCH]
    if crossings.size < 8:
        raise spice.SimulationError(f"{name}: fewer than eight data crossings at the slicer input")
    fraction = measure.circular_mean(crossings - START, ui)
    latency = measure.bit_latency(t, signal, victim, ui, START, fraction, (SWITCH, stop - 4 * ui))
    return dict(clocks=[edges.tolist() for edges in clocks], latency=latency, ui=lane_ui,
                skews=clock_skews(clocks), nominal_ui=ui, stop=stop, cpu=cpu)


def read_timing(folder):
    """Latency, skews and UI that the early pass of a lane run found."""
    path = Path(folder) / "timing.json"
    if not path.is_file():
        raise spice.SimulationError(f"no early-pass timing in {folder}")
    return json.loads(path.read_text())


def mute_residual(ctx, codes):
    """Data left at the slicer input with both stages muted, transmitter and aggressors running."""
    return {"mute_residual_mv": 1e3 * frontend.mute_residual_v(ctx, codes["ctle1"], codes["ctle2"])}


def follow_error(clock, boundaries, offsets, after):
    """Largest distance of a boundary after a time from the nearest place the follower puts bits:
    an edge of clock 0 plus one of the offsets."""
    clock, boundaries = np.asarray(clock, float), np.asarray(boundaries, float)
    boundaries = boundaries[boundaries > after]
    if boundaries.size == 0 or clock.size == 0:
        raise spice.SimulationError("no followed boundary to check against the ring")
    places = np.sort((clock[:, None] + np.asarray(offsets)[None, :]).ravel())
    return float(np.abs(boundaries[:, None] - places[None, :]).min(axis=1).max())


def run(ctx, codes, params=None):
    figures = {}
    with ThreadPoolExecutor(2) as pool:
        first = pool.submit(first_pass, ctx, codes)
        mute = pool.submit(mute_residual, ctx, codes)
    timing = first.result()
    figures.update(mute.result())

    # COMPARED PASS
    # The transmitter follows edge clock 0 in the deck itself, four bits a ring period, so that
    # the crossings fall on the edge clocks as a locked loop holds them.
    ui, latency, skew = codes["ui"], timing["latency"], timing["skews"][0]
    offsets = follower.offsets(ui, latency, skew)
    timing.update(offsets=offsets.tolist())
    (ctx.workdir / "timing.json").write_text(json.dumps(timing, indent=1))
    stop, victim = plan(ui)
    notes = [
        f"The compared pass sends the same bits at the same times as the early pass up to {1e9 * SWITCH:g} ns, so",
        "the ring starts exactly as it did there. From then on the transmitter sends four bits a period of",
        f"edge clock 0, {', '.join(f'{1e12 * offset:.1f}' for offset in offsets)} ps after each of its rising edges, which places",
        f"every crossing on an edge clock (front-end latency {1e12 * latency:.1f} ps, clock 0 skew {1e12 * skew:.2f} ps).",
        f"The words compared begin after {1e9 * SETTLE:g} ns, when the ring and the bias have settled.",
    ]

    def sources(folder):
        return follower.lane(folder, victim, ui, START, SWITCH, stop, latency, "xlane.eck0", ctx.vdd,
                             AGGRESSOR_SEEDS, VTT, skew)

    data, cpu = simulate(ctx, "lane_compared", codes, sources, stop, notes, PROBES + [COUNT])
    boundaries = follower.boundaries(data["time"], data[COUNT])
    following = follower.fixed_grid(ui, START, SWITCH)[1]
    error = follow_error(edge_clocks(ctx, data)[0], boundaries, offsets, following)
    if error > FOLLOW_LIMIT:
        raise spice.SimulationError(f"lane_compared: a bit boundary is {1e12 * error:.2f} ps from its place on the ring")
    figures.update(second_pass_figures(ctx, timing, data, victim, boundaries, following))
    figures.update(
        transmitter_follow_error_ps=1e12 * error,
        cpu_seconds_per_bit=cpu / ((stop - START) / ui),
        cpu_early_pass_seconds_per_bit=timing["cpu"] / ((timing["stop"] - START) / timing["nominal_ui"]),
    )
    if codes.get("model_period"):
        figures["ring_table_error_ppm"] = measure.period_error_ppm(1e-12 * figures["ring_period_ps"], codes["model_period"])

    # MODEL ON THE SAME BITS
    if params is not None:
        from . import model_fit

        first, count = int(figures["eye_first_bit"]), int(figures["bits_checked"])
        model = model_fit.model_eye(ctx, params, victim, ui, START, AGGRESSOR_SEEDS, first=first, count=count)
        figures.update(
            model_lane_eye_height_mv=1e3 * model["height"],
            model_lane_eye_width_ui=model["width_ui"],
            eye_height_error_pct=100 * abs(1e3 * model["height"] - figures["eye_height_mv"]) / figures["eye_height_mv"],
            eye_width_error_pct=100 * abs(model["width_ui"] - figures["eye_width_ui"]) / figures["eye_width_ui"],
        )
    return figures


def second_pass_figures(ctx, timing, data, victim, boundaries, following):
    ui, latency = timing["ui"], timing["latency"]
    count = min(victim.size, boundaries.size)
    victim, boundaries = victim[:count], boundaries[:count]
    t = data["time"]

    # BITS THROUGH THE DEMUX
    words = measure.sample_bus(t, [data[f"v(dq{k})"] for k in range(8)], data["v(clk250)"], ctx.vdd / 2)
    monitor = measure.sample_bus(t, [data["v(mq0)"], data["v(mq1)"]], data["v(clk250)"], ctx.vdd / 2)
    edges = measure.crossings(t, data["v(clk250)"], ctx.vdd / 2, -1)
    words, monitor = words[edges > SETTLE][:WORDS], monitor[edges > SETTLE][:WORDS]
    if len(words) < WORDS:
        raise spice.SimulationError(f"lane_compared: only {len(words)} settled words")

    # The monitor's mq0 and mq1 carry its decisions of the bits that data slicer 0 puts on dq0 and dq4.
    monitor_errors = measure.bit_mismatches(words[:, [0, 4]], monitor)
    received = words.reshape(-1)
    shift, errors, checked = measure.align(victim, received, victim.size - received.size, min_checked=received.size)
    if boundaries[shift] < following + 4 * ui:
        raise spice.SimulationError(
            f"lane_compared: the compared bits begin at {1e9 * boundaries[shift]:.2f} ns, before the transmitter follows the ring")

    # COMPARED BITS AT THE SLICER INPUT
    arrivals = boundaries[shift:shift + checked + 1] + latency
    window = (arrivals[0], arrivals[-1])
    compared = victim[shift:shift + checked]
    signal = slicer_input(data)

    # The eye is read against the bits' own arrival times, resampled on a grid of 128 points a bit,
    # because the boundaries follow the ring and are not exactly one UI apart. The grid runs one bit
    # past the compared bits on each side, so that the monitor's phase can move beyond their ends.
    if shift < 1 or shift + checked + 2 > boundaries.size:
        raise spice.SimulationError("lane_compared: no bit before or after the compared bits to resample")
    around = boundaries[shift - 1:shift + checked + 2] + latency
    if around[-1] > t[-1]:
        raise spice.SimulationError("lane_compared: the bit after the compared bits arrives after the stop")
    position = np.linspace(-1.0, checked + 1.0, 128 * (checked + 2) + 1)
    resampled = np.interp(np.interp(position, np.arange(-1, checked + 2), around), t, signal)
    eye = measure.eye(position, resampled, 1.0, 0.0, compared)

    clocks = edge_clocks(ctx, data)
    crossings = measure.crossings(t, signal, 0.0)
    lock = measure.lock_phase_error(clocks, crossings, ui, window)
    data_clocks = np.concatenate([measure.crossings(t, data[f"v(xlane.dck{k})"], ctx.vdd / 2, +1) for k in range(4)])
    samples = measure.sampling_instants(data_clocks, arrivals)
    sample_phase = float(np.mean((samples - arrivals[:-1]) / np.diff(arrivals)))
    low, high = measure.common_mode_range(t, data["v(xlane.si_p)"], data["v(xlane.si_n)"], window)

    # MONITOR
    # The monitor samples only data slicer 0's bits, but its phase is read over every compared bit,
    # as the margin scan's long record takes it over every position of the pattern.
    monitor_clock = measure.crossings(t, data["v(xlane.mck)"], ctx.vdd / 2, +1)
    first_clock = measure.crossings(t, data["v(xlane.dck0)"], ctx.vdd / 2, +1)
    monitor_phase = float(np.mean(measure.companion_phases(first_clock, monitor_clock, arrivals)))
    monitor_height = measure.eye_height_at(t, signal, measure.instants_at_phase(arrivals, monitor_phase), compared)
    monitor_early, monitor_late = measure.open_reach(position, resampled, compared, monitor_phase)

    # RING
    merged = np.sort(np.concatenate(clocks))
    merged = merged[(merged >= window[0]) & (merged <= window[1])]
    period = 4 * float(np.polyfit(np.arange(merged.size), merged, 1)[0])

    return dict(
        bit_errors=errors,
        bits_checked=checked,
        eye_height_mv=1e3 * eye["height"],
        eye_width_ui=eye["width_ui"],
        eye_height_at_sample_mv=1e3 * measure.eye_height_at(t, signal, samples, compared),
        sample_phase_ui=sample_phase,
        eye_best_phase_ui=eye["phase"],
        lock_phase_error_ui=lock,
        slicer_cm_min_v=low,
        slicer_cm_max_v=high,
        energy_pj_per_bit=measure.energy_pj_per_bit(t, data["i(vsupply)"], ctx.vdd, 1 / ui, *window),
        ring_period_ps=1e12 * period,
        front_end_latency_ps=1e12 * latency,
        eye_bits=checked,
        eye_first_bit=shift,
        monitor_bit_errors=monitor_errors,
        monitor_bits_checked=monitor.size,
        monitor_sample_phase_ui=monitor_phase,
        monitor_eye_height_mv=1e3 * monitor_height,
        monitor_eye_early_ui=monitor_early,
        monitor_eye_late_ui=monitor_late,
    )
