import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import channel, frontend, measure, spice, transmitter
from . import slicer as slicer_bench
from .levels import AGGRESSOR_SEEDS, VTT
from .prbs import prbs

ROOT = spice.ROOT
START = 1e-9        # first bit sent
SWITCH = 8e-9       # later passes leave the first pass's transmitter here
PULL_STOP = 24e-9   # end of the pull pass
SETTLE = 20e-9      # compared words begin after this
WORDS = 16
RESET_RELEASE = 2e-9  # ring start and demux reset from the logic, released before SWITCH so that every pass shares it
PROBES = (["v(xlane.si_p)", "v(xlane.si_n)", "v(clk250)", "i(vsupply)"] + [f"v(dq{k})" for k in range(8)]
          + [f"v(xlane.dck{k})" for k in range(4)] + [f"v(xlane.eck{k})" for k in range(4)])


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


def deck(ctx, folder, codes, victim, boundaries, stop, notes):
    """Whole transistor lane behind the channel, victim bit k sent from boundaries[k], both
    aggressors switching halfway between."""
    sources = transmitter.lane_at(folder, victim, boundaries, stop, AGGRESSOR_SEEDS, VTT)
    loads = "\n".join(f"cl_dq{k} dq{k} 0 10f\ncl_eq{k} eq{k} 0 10f" for k in range(8))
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
save {' '.join(PROBES)}
tran 1p {stop:.4g} 0 10p
wrdata lane.dat {' '.join(PROBES)}
.endc
"""


def simulate(ctx, name, codes, victim, boundaries, stop, notes):
    """Run one pass and return its data and the CPU seconds it took."""
    folder = ctx.workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    count = min(victim.size, len(boundaries))
    spice.run(ctx, name, deck(ctx, folder, codes, victim[:count], boundaries[:count], stop, notes))
    return spice.read(folder / "lane.dat"), spice.cpu_seconds(folder)


def edge_clocks(ctx, data):
    return [measure.crossings(data["time"], data[f"v(xlane.eck{k})"], ctx.vdd / 2, +1) for k in range(4)]


def slicer_input(data):
    return data["v(xlane.si_p)"] - data["v(xlane.si_n)"]


def plan(ui):
    """Stop time and victim bits for both passes."""
    # The ring may run a few percent slower in the lane than the UI of the codes, so both passes
    # run 3 % longer than the compared words need at that UI.
    stop = SETTLE + 1.03 * (WORDS * 8 + 2) * ui
    return stop, prbs(7, int(1.2 * (stop - START) / ui) + 16)


def first_pass(ctx, codes, name="lane_pass1", stop=None):
    """Edge clocks of the free-running ring and the front end's latency, at the nominal UI. A
    shorter stop gives the same pass cut short."""
    ui = codes["ui"]
    full, victim = plan(ui)
    stop = stop or full
    boundaries = START + ui * np.arange(victim.size)
    notes = [f"Pass 1 sends at a fixed UI of {1e12 * ui:.3f} ps from {1e9 * START:g} ns and records the edge clocks."]
    data, cpu = simulate(ctx, name, codes, victim, boundaries, stop, notes)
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
                edge_phase=measure.circular_mean(settled, lane_ui), nominal_ui=ui, stop=stop, cpu=cpu,
                boundaries=boundaries.tolist())


def locked_boundaries(timing, pull=(0.0, 0.0)):
    """Pass 1's boundaries up to SWITCH, then the recorded edge clocks moved by the pull (slope,
    offset), less the latency and each clock's own skew, then the settled UI to the end."""
    ui, latency, stop = timing["ui"], timing["latency"], timing["stop"]
    clocks = [np.asarray(edges) for edges in timing["clocks"]]
    times = np.concatenate(clocks)
    owner = np.concatenate([np.full(edges.size, k) for k, edges in enumerate(clocks)])
    order = np.argsort(times)
    times, owner = times[order], owner[order]

    # Each clock's skew is left in the clocks and taken out of the transmitter, because a locked
    # loop holds the four edge clocks' mean on the crossings and can't remove a skew between them.
    keep = times - latency > SWITCH
    times, owner = times[keep], owner[keep]
    times = times + pull[1] + pull[0] * times
    index = np.arange(times.size)
    line = np.polyval(np.polyfit(index, times, 1), index)
    skew = np.array([np.mean((times - line)[owner == k]) for k in range(len(clocks))])
    locked = times - skew[owner] - latency

    before = np.asarray(timing["boundaries"])
    before = before[before < SWITCH]
    locked = locked[locked > before[-1] + ui / 2]
    count = int(np.ceil((stop - locked[-1]) / ui)) + 1
    after = locked[-1] + ui * np.arange(1, count + 1)
    return np.concatenate([before, locked, after])


def pull_pass(ctx, codes, timing):
    """How far the ring moves from pass 1 once the transmitter follows it, as a line in time. The
    timing may come from pass 1 cut short at PULL_STOP, which is the same run up to there."""
    ui, latency = timing["ui"], timing["latency"]
    _, victim = plan(codes["ui"])
    notes = [
        f"The pull pass sends the same bits at the same times as pass 1 up to {1e9 * SWITCH:g} ns, and from",
        f"then on places every bit boundary on an edge clock recorded by pass 1, {1e12 * latency:.1f} ps earlier.",
    ]
    data, cpu = simulate(ctx, "lane_pull", codes, victim, locked_boundaries(timing), PULL_STOP, notes)
    locked = np.sort(np.concatenate(edge_clocks(ctx, data)))
    locked = locked[(locked > SWITCH + latency + 4 * ui) & (locked < PULL_STOP - ui)]
    recorded = np.sort(np.concatenate([np.asarray(edges) for edges in timing["clocks"]]))
    nearest = recorded[np.abs(locked[:, None] - recorded[None, :]).argmin(axis=1)]
    if locked.size < 16:
        raise spice.SimulationError("lane_pull: fewer than 16 edge clocks to fit the pull")
    moved = locked - nearest
    if np.abs(moved).max() > ui / 4:
        raise spice.SimulationError(f"lane_pull: the ring moved {1e12 * np.abs(moved).max():.1f} ps from pass 1")
    slope, offset = np.polyfit(nearest, moved, 1)
    return dict(slope=float(slope), offset=float(offset), cpu=cpu)


def read_timing(folder):
    """Ring period, UI, edge phase and latency that the first pass of a lane run found."""
    path = Path(folder) / "timing.json"
    if not path.is_file():
        raise spice.SimulationError(f"no first-pass timing in {folder}")
    return json.loads(path.read_text())


def mute_residual(ctx, codes):
    """Data left at the slicer input with both stages muted, transmitter and aggressors running."""
    return {"mute_residual_mv": 1e3 * frontend.mute_residual_v(ctx, codes["ctle1"], codes["ctle2"])}


def early_pull(ctx, codes):
    """Pull pass on the timing of pass 1 cut short, so that it can run beside the whole pass 1."""
    early = first_pass(ctx, codes, "lane_pass1_early", PULL_STOP)
    pull = pull_pass(ctx, codes, early)
    pull.update(early_cpu=early["cpu"], early_clocks=early["clocks"])
    return pull


def clock_mismatch(early, full, stop=PULL_STOP):
    """Largest difference between the edge clocks of pass 1 cut short and of the whole pass 1,
    up to one UI before the short one stopped, in seconds. Both must give the same clocks."""
    late = stop - 500e-12
    early = np.sort(np.concatenate([np.asarray(edges, float) for edges in early]))
    full = np.sort(np.concatenate([np.asarray(edges, float) for edges in full]))
    early, full = early[early < late], full[full < late]
    if early.size < 16 or early.size != full.size:
        raise spice.SimulationError(f"pass 1 gave {full.size} edge clocks before {1e9 * late:.2f} ns "
                                    f"and its short copy {early.size}")
    return float(np.abs(early - full).max())


def run(ctx, codes, params=None):
    figures = {}
    with ThreadPoolExecutor(3) as pool:
        first = pool.submit(first_pass, ctx, codes)
        pull = pool.submit(early_pull, ctx, codes)
        mute = pool.submit(mute_residual, ctx, codes)
    timing = first.result()
    timing["pull"] = pull.result()
    figures.update(mute.result())

    # The pull was fitted against the short copy's clocks, so they must be those of pass 1.
    mismatch = clock_mismatch(timing["pull"].pop("early_clocks"), timing["clocks"])
    if mismatch > 1e-12:
        raise spice.SimulationError(f"pass 1 and its short copy differ by {1e12 * mismatch:.2f} ps in their edge clocks")
    figures["early_pass_clock_mismatch_ps"] = 1e12 * mismatch
    (ctx.workdir / "timing.json").write_text(json.dumps(timing, indent=1))

    ui, latency, pull = timing["ui"], timing["latency"], timing["pull"]
    stop, victim = plan(codes["ui"])
    boundaries = locked_boundaries(timing, (pull["slope"], pull["offset"]))
    notes = [
        f"Pass 2 sends the same bits at the same times as pass 1 up to {1e9 * SWITCH:g} ns, so the ring",
        "starts exactly as it did there. From then on every bit boundary is placed on an edge clock",
        f"recorded by pass 1, {1e12 * latency:.1f} ps earlier (the front end's latency), so that the",
        "slicer-input crossings fall on the edge clocks as a locked loop holds them. The recorded edges",
        f"are moved by {1e6 * pull['slope']:.0f} ppm, the pull on the ring that the pull pass measured once",
        "the transmitter followed it.",
        f"The words compared begin after {1e9 * SETTLE:g} ns, when the ring and the bias have settled.",
    ]
    data, cpu = simulate(ctx, "lane_pass2", codes, victim, boundaries, stop, notes)
    figures.update(second_pass_figures(ctx, timing, data, victim, boundaries))
    figures.update(
        ring_pull_ppm=1e6 * pull["slope"],
        cpu_seconds_per_bit=cpu / ((stop - START) / ui),
        cpu_first_pass_seconds_per_bit=timing["cpu"] / ((timing["stop"] - START) / timing["nominal_ui"]),
        cpu_pull_pass_seconds_per_bit=(pull["cpu"] + pull["early_cpu"]) / ((PULL_STOP - START) / ui),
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


def second_pass_figures(ctx, timing, data, victim, boundaries):
    ui, latency = timing["ui"], timing["latency"]
    count = min(victim.size, boundaries.size)
    victim, boundaries = victim[:count], boundaries[:count]
    t = data["time"]

    # BITS THROUGH THE DEMUX
    words = measure.sample_bus(t, [data[f"v(dq{k})"] for k in range(8)], data["v(clk250)"], ctx.vdd / 2)
    edges = measure.crossings(t, data["v(clk250)"], ctx.vdd / 2, -1)
    words = words[edges > SETTLE][:WORDS]
    if len(words) < WORDS:
        raise spice.SimulationError(f"lane_pass2: only {len(words)} settled words")
    received = words.reshape(-1)
    shift, errors, checked = measure.align(victim, received, victim.size - received.size, min_checked=received.size)
    if boundaries[shift] < SWITCH + 4 * ui:
        raise spice.SimulationError(
            f"lane_pass2: the compared bits begin at {1e9 * boundaries[shift]:.2f} ns, before the transmitter follows the ring")

    # COMPARED BITS AT THE SLICER INPUT
    arrivals = boundaries[shift:shift + checked + 1] + latency
    window = (arrivals[0], arrivals[-1])
    compared = victim[shift:shift + checked]
    signal = slicer_input(data)

    # The eye is read against the bits' own arrival times, resampled on a grid of 128 points a bit,
    # because the boundaries follow the ring and are not exactly one UI apart.
    position = np.linspace(0.0, checked, 128 * checked + 1)
    resampled = np.interp(np.interp(position, np.arange(arrivals.size), arrivals), t, signal)
    eye = measure.eye(position, resampled, 1.0, 0.0, compared)

    clocks = edge_clocks(ctx, data)
    crossings = measure.crossings(t, signal, 0.0)
    lock = measure.lock_phase_error(clocks, crossings, ui, window)
    data_clocks = np.concatenate([measure.crossings(t, data[f"v(xlane.dck{k})"], ctx.vdd / 2, +1) for k in range(4)])
    samples = measure.sampling_instants(data_clocks, arrivals)
    sample_phase = float(np.mean((samples - arrivals[:-1]) / np.diff(arrivals)))
    low, high = measure.common_mode_range(t, data["v(xlane.si_p)"], data["v(xlane.si_n)"], window)

    # RING AGAINST PASS 1 AND THE MODEL
    merged = np.sort(np.concatenate(clocks))
    merged = merged[(merged >= window[0]) & (merged <= window[1])]
    period = 4 * float(np.polyfit(np.arange(merged.size), merged, 1)[0])
    recorded = np.concatenate([np.asarray(edges) for edges in timing["clocks"]])
    pull = timing.get("pull", {"slope": 0.0, "offset": 0.0})
    recorded = recorded + pull["offset"] + pull["slope"] * recorded
    prediction = np.abs(merged[:, None] - recorded[None, :]).min(axis=1)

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
        edge_clock_prediction_ps=1e12 * float(prediction.max()),
        front_end_latency_ps=1e12 * latency,
        eye_bits=checked,
        eye_first_bit=shift,
    )
