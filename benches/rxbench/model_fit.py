#!/usr/bin/env python3
import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rxbench import measure, pulse, ring, spice  # noqa: E402
from rxbench.levels import AGGRESSOR_SEEDS, UI  # noqa: E402
from rxbench.prbs import prbs  # noqa: E402
from rxbench.training import first_fatal  # noqa: E402

ROOT = spice.ROOT
EYE_HARNESS = ROOT / "build" / "model" / "eye" / "Veye_tb"
HARNESS_EARLIEST = 1e-9        # s, the eye harness's earliest grid start
HEIGHT_LIMIT = 0.050           # V, the specification's eye height
WIDTH_LIMIT = 0.40             # UI, the specification's eye width
MIDDLE = 64
DELAY_CODES = 128
SLICERS = 9                    # data 0 to 3, edge 0 to 3, monitor
PULSE_FROM = -UI               # first pulse sample kept, against the bit boundary
PULSE_TO = 16e-9               # last pulse sample kept
CHOICE_START = 1.25e-9         # bit 0 of the choice pattern
CHOICE_SETTLE = 40             # bits before the choice eye, longer than the pulse response
CHOICE_BITS = 127


# PARAMETER FILE

def _line(name, values):
    values = np.atleast_1d(values)
    return name + " " + " ".join(f"{float(value):.7g}" for value in values)


def block_parameters(figures, ring_table, delays, slicer_figures, mute_residual, noise, ring_kick=None,
                     with_drift=True):
    """Every parameter but the CTLE code and its pulses, in the model's names. ring_kick is the ring's
    phase gain per fine-DAC unit switched on, in UI. Without with_drift the ring's drift line is left
    out, for a bench that does not run the drift grid."""
    low, high = np.asarray(ring_table["low"], float), np.asarray(ring_table["high"], float)
    delays = np.asarray(delays, float)
    if low.shape != (16,) or high.shape != (16,):
        raise spice.SimulationError("ring.table: expected 16 bands at fine 0 and fine 255")
    if delays.shape != (DELAY_CODES,):
        raise spice.SimulationError(f"delay.table: expected {DELAY_CODES} codes, got {delays.size}")
    if not ring_table["weights"]:
        raise spice.SimulationError("ring.table: no fine-bit weights for any band")
    if ring_kick is None or not np.isfinite(ring_kick):
        raise spice.SimulationError(f"ring.kicks: no phase gain per fine-DAC unit ({ring_kick})")
    needed = ("demux_latency_ui", "ring_drift_min_ppm", "ring_drift_max_ppm") if with_drift else ("demux_latency_ui",)
    for name in needed:
        if name not in figures:
            raise spice.SimulationError(f"no {name} among the block figures")
    if with_drift:
        drift = [float(figures["ring_drift_min_ppm"]), float(figures["ring_drift_max_ppm"])]
        if drift[0] > drift[1]:
            raise spice.SimulationError(f"ring_drift_min_ppm {drift[0]:g} lies above ring_drift_max_ppm {drift[1]:g}")
    lines = [
        _line("ring_low_hz", low),
        _line("ring_high_hz", high),
    ]
    for band in sorted(ring_table["weights"]):
        weights = np.asarray(ring_table["weights"][band], float)
        if weights.shape != (8,):
            raise spice.SimulationError(f"ring.table: band {band} has {weights.size} fine weights, not 8")
        lines.append(_line("ring_weight_hz", np.concatenate([[band], weights, [ring_table["curve"][band]]])))
    lines.append(_line("ring_kick_ui_per_unit", ring_kick))
    # least and greatest change of a fixed code over supply and temperature, ppm of this table
    if with_drift:
        lines.append(_line("ring_drift_ppm", drift))
    # the block benches hold no mismatch, so all nine slicers (the monitor is the same cell)
    # carry the systematic offset
    lines += [
        _line("delay_s", delays),
        _line("slicer_offset_v", np.full(SLICERS, slicer_figures["offset_v"])),
        _line("slicer_trim_step_v", slicer_figures["trim_step_v"]),
        _line("slicer_hysteresis_v", slicer_figures["hysteresis_v"]),
        _line("slicer_noise_v", noise["slicer_noise_v"]),
        _line("slicer_sensitivity_v", slicer_figures["sensitivity_v"]),
        _line("slicer_aperture_s", slicer_figures["aperture_s"]),
        _line("demux_latency_ui", figures["demux_latency_ui"]),
        _line("tx_jitter_rms_s", noise["tx_jitter_rms_s"]),
        _line("mute_residual_v", mute_residual),
    ]
    return lines


def pulse_lines(pulses, code):
    """The three pulses at one code, scaled by the isolated bit's large-signal gain."""
    keep = (pulses.t >= PULSE_FROM - 1e-15) & (pulses.t <= PULSE_TO)
    if not keep.any():
        raise spice.SimulationError("no pulse samples inside the kept span")
    lanes = [("pulse_victim", pulses.victim[code])]
    lanes += [(f"pulse_aggressor_{lane}", pulses.aggressor[lane][code]) for lane in pulse.AGGRESSORS]
    return [
        _line("ctle", code),
        _line("pulse_step_s", pulses.dt),
        _line("pulse_start_s", pulses.t[keep][0]),
        _line("v_dc", pulses.v_dc),
    ] + [_line(name, pulses.gain * values[keep]) for name, values in lanes]


def write(path, corner, header, block_lines, pulses, code, ui=UI):
    text = [f"# {line}" for line in header]
    text += [f"corner {corner}", _line("ui_s", ui)]
    text += pulse_lines(pulses, code) + list(block_lines)
    Path(path).write_text("\n".join(text) + "\n")
    return Path(path)


def read(path):
    """Parameter file as {name: [values]} (ring_weight_hz as a list of lines), for checks and tests."""
    table = {}
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = raw.split("#")[0].split()
        if not line:
            continue
        name, values = line[0], line[1:]
        if not values:
            raise ValueError(f"{path}:{number}: {name} has no value")
        if name == "corner":
            table[name] = values[0]
            continue
        numbers = [float(value) for value in values]
        if name == "ring_weight_hz":
            table.setdefault(name, []).append(numbers)
        elif name in table:
            raise ValueError(f"{path}:{number}: {name} given twice")
        else:
            table[name] = numbers
    return table


def ring_frequency(table, band, fine):
    """Ring frequency that the model's table gives at one band and fine code, as ring_model.sv has it:
    the measured bit weights and curve term where the file has them, else the straight line between
    fine 0 and 255."""
    if not 0 <= band < 16 or not 0 <= fine < 256:
        raise ValueError(f"band {band} or fine {fine} out of range")
    low, high = table["ring_low_hz"], table["ring_high_hz"]
    lines = table.get("ring_weight_hz", [])
    weights = {int(line[0]): line[1:9] for line in lines}
    curve = {int(line[0]): line[9] for line in lines}
    if band in weights:
        return ring.predict({"low": low, "weights": weights, "curve": curve}, band, fine)
    return low[band] + (high[band] - low[band]) * fine / 255


# MODEL EYE

def model_wave(ctx, params_path, ui, start, count, aggressor_seeds, harness=EYE_HARNESS, label="eye"):
    """Slicer input of the model over count bits of PRBS7 from start, the neighbours on PRBS31.

    Returns (t, v, crossing), crossing being the model's own delay from a transmitter boundary to
    its crossing at the slicer input."""
    harness = Path(harness)
    if not harness.is_file():
        raise spice.SimulationError(f"no model eye harness {harness} (make model)")
    if not Path(params_path).is_file():
        raise spice.SimulationError(f"no model parameters {params_path}")
    folder = ctx.workdir / "model_eye"
    folder.mkdir(parents=True, exist_ok=True)
    wave = folder / f"{label}.txt"
    wave.unlink(missing_ok=True)

    # The harness runs at the file's ui_s, so a copy carries the UI of the run compared. Over a
    # hundred bits even the ring's 0.1 % from 500 ps would move the model a tenth of a UI.
    lines = [(_line("ui_s", ui) if line.split()[:1] == ["ui_s"] else line)
             for line in Path(params_path).read_text().splitlines()]
    params = folder / f"{label}_params.txt"
    params.write_text("\n".join(lines) + "\n")
    if start < HARNESS_EARLIEST:
        raise spice.SimulationError(f"model eye: bit 0 at {start:.4g} s, before the harness's {HARNESS_EARLIEST:g} s")
    # The harness lists the bits that start at or after its start_s and rounds its times to the
    # femtosecond. The grid therefore begins a quarter UI before bit 0, and bit 0 is moved 1e-4 UI
    # late (50 fs at 500 ps), so that rounding never drops it from the list.
    grid_start = max(HARNESS_EARLIEST, start - ui / 4)
    command = [str(harness), f"+params={params}", f"+tx_phase_ui={start / ui + 1e-4:.15g}",
               "+pattern=prbs7", "+tx_seed=127", f"+aggressor_seeds={aggressor_seeds[0]},{aggressor_seeds[1]}",
               f"+bits={count}", f"+start_s={grid_start:.15g}", f"+out={wave}"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{label}.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise spice.SimulationError(f"model eye: exit {result.returncode}{first_fatal(result.stdout + result.stderr)}")
    t, v, header = read_wave(wave)
    if abs(header["ui_s"] - ui) > 1e-6 * ui or abs(header["first_bit_s"] - start) > 1e-3 * ui:
        raise spice.SimulationError(f"{wave}: the model ran at ui {header['ui_s']:.6g} s from "
                                    f"{header['first_bit_s']:.6g} s, not {ui:.6g} s from {start:.6g} s")
    if not np.array_equal(header["bits"], prbs(7, count)):
        raise spice.SimulationError(f"{wave}: the model sent other bits than PRBS7 from its all-ones seed")
    if t[-1] < start + header["crossing_s"] + count * ui:
        raise spice.SimulationError(f"{wave}: ends before the last bit has crossed")
    return t, v, header["crossing_s"]


def read_wave(path):
    """Grid and header of the eye harness's file: '# ui_s', '# first_bit_s', '# crossing_s' and
    '# bits' lines, then 'time value' rows."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"model eye: no waveform {path}")
    header, rows = {}, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "#":
                if len(words) != 3 or words[1] not in ("ui_s", "first_bit_s", "crossing_s", "bits"):
                    raise ValueError("unknown header line")
                header[words[1]] = words[2] if words[1] == "bits" else float(words[2])
            elif len(words) == 2:
                rows.append([float(words[0]), float(words[1])])
            else:
                raise ValueError("expected time and value")
        except ValueError as error:
            raise spice.SimulationError(f"{path}:{number}: {error}: {line!r}") from None
    missing = [name for name in ("ui_s", "first_bit_s", "crossing_s", "bits") if name not in header]
    if missing:
        raise spice.SimulationError(f"{path}: no {', '.join(missing)} in the header")
    if set(header["bits"]) - {"0", "1"}:
        raise spice.SimulationError(f"{path}: bits are not 0 and 1")
    header["bits"] = np.array([int(bit) for bit in header["bits"]], dtype=np.uint8)
    rows = np.array(rows)
    if rows.shape[0] < 16:
        raise spice.SimulationError(f"{path}: fewer than 16 rows")
    t, v = rows[:, 0], rows[:, 1]
    if np.any(np.diff(t) <= 0) or not np.all(np.isfinite(v)):
        raise spice.SimulationError(f"{path}: time does not rise or a value is not finite")
    return t, v, header


def model_eye(ctx, params_path, victim, ui, start, aggressor_seeds, harness=EYE_HARNESS, first=0, count=None):
    """measure.eye() of the model's slicer input over the bits of a transistor run.

    victim holds every bit sent from start, PRBS7 from its all-ones seed, and the eye takes
    victim[first:first + count], each UI from the model's crossing."""
    victim = np.asarray(victim)
    if not np.array_equal(victim, prbs(7, victim.size)):
        raise ValueError("model_eye: the victim bits are not PRBS7 from its all-ones seed")
    count = victim.size - first if count is None else count
    t, v, crossing = model_wave(ctx, params_path, ui, start, victim.size, aggressor_seeds, harness)
    return measure.eye(t, v, ui, start + crossing + first * ui, victim[first:first + count])


def heights(t, v, ui, t_first, bits, phases):
    """Lowest one less highest zero at each phase, as in measure.eye()."""
    bits = np.asarray(bits)
    times = t_first + (np.arange(bits.size)[:, None] + np.asarray(phases)[None, :]) * ui
    samples = np.interp(times, t, v)
    return samples[bits == 1].min(axis=0) - samples[bits == 0].max(axis=0)


def margin(eye):
    """Smaller of the height and width margins, each as a share of its limit."""
    return min(eye["height"] / HEIGHT_LIMIT, eye["width_ui"] / WIDTH_LIMIT)


def best_code(eyes):
    """Code with the largest smaller margin, then the larger other margin, then the lower code."""
    if not eyes:
        raise ValueError("no eyes to choose from")

    def rank(code):
        eye = eyes[code]
        pair = sorted([eye["height"] / HEIGHT_LIMIT, eye["width_ui"] / WIDTH_LIMIT])
        return (pair[0], pair[1], [-c for c in code])
    return max(eyes, key=rank)


def delay_choice(delays, crossing_phase, phase_margins, phases, ui=UI):
    """Delay code whose data-clock phase is nearest the phase of largest margin.

    The edge clocks sit on the crossings at the middle code, so a data clock at code c samples
    at crossing + ui / 2 + delay(c) - delay(middle). Only codes within half a UI of the middle
    are taken, because a data clock moved further samples the neighbouring bit, and the logic
    would then pair each edge bit with the wrong data bits."""
    delays = np.asarray(delays, float)
    target = phases[int(np.argmax(phase_margins))]
    crossing = (crossing_phase + 0.5) % 1.0 - 0.5
    offset = (delays - delays[MIDDLE]) / ui
    sampled = crossing + 0.5 + offset
    distance = np.where(np.abs(offset) < 0.5, np.abs(sampled - target), np.inf)
    code = int(np.argmin(distance))
    return code, float(sampled[code])


def phase_margins(t, v, ui, t_first, bits, phases):
    """Margin at each sampling phase: height over its limit, or the distance to the nearer eye
    edge over half the width limit, whichever is smaller."""
    height = heights(t, v, ui, t_first, bits, phases)
    open_phases = phases[height > 0]
    result = np.full(phases.size, -np.inf)
    if open_phases.size == 0:
        return height, result
    for k, phase in enumerate(phases):
        if height[k] <= 0:
            continue
        left = phases[:k + 1][height[:k + 1] <= 0]
        right = phases[k:][height[k:] <= 0]
        edge_left = left[-1] if left.size else phases[0]
        edge_right = right[0] if right.size else phases[-1]
        distance = min(phase - edge_left, edge_right - phase)
        result[k] = min(height[k] / HEIGHT_LIMIT, distance / (WIDTH_LIMIT / 2))
    return height, result


# FIT

def load_budget():
    import importlib.util

    path = ROOT / "model" / "budget.py"
    if not path.is_file():
        raise spice.SimulationError(f"no {path}")
    spec = importlib.util.spec_from_file_location("budget", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def collect(ctx):
    """Block figures that the model takes, each from the bench that owns it."""
    from rxbench import delay, frontend, ring, slicer

    budget = load_budget()

    return dict(
        ring_table=ring.table(ctx),
        ring_kick=ring.kicks(ctx)["per_unit"],
        delays=delay.table(ctx),
        slicer_figures=slicer.model_figures(ctx),
        mute_residual=frontend.mute_residual_v(ctx),
        noise=budget.model_noise(),
    )


def choose(ctx, pulses, block_lines, harness=EYE_HARNESS):
    """Model eye of the choice pattern at every code."""
    folder = ctx.workdir / "model_fit"
    folder.mkdir(parents=True, exist_ok=True)
    bits = prbs(7, CHOICE_SETTLE + CHOICE_BITS)
    eyes, waves = {}, {}
    for code in sorted(pulses.victim):
        path = write(folder / f"params_{code[0]}{code[1]}.txt", ctx.corner, [], block_lines, pulses, code)
        t, v, crossing = model_wave(ctx, path, UI, CHOICE_START, bits.size, AGGRESSOR_SEEDS, harness,
                                    label=f"choice_{code[0]}{code[1]}")
        first = CHOICE_START + crossing + CHOICE_SETTLE * UI
        eyes[code] = measure.eye(t, v, UI, first, bits[CHOICE_SETTLE:])
        waves[code] = (t, v, first)
    return eyes, waves


def fit(ctx, figures, harness=EYE_HARNESS, pulses=None, with_drift=True):
    if pulses is None:
        pulses = pulse.responses(ctx)
    blocks = collect(ctx)
    block_lines = block_parameters(figures, **blocks, with_drift=with_drift)
    eyes, waves = choose(ctx, pulses, block_lines, harness)
    code = best_code(eyes)
    eye = eyes[code]

    # DATA-CLOCK DELAY
    t, v, first = waves[code]
    bits = prbs(7, CHOICE_SETTLE + CHOICE_BITS)[CHOICE_SETTLE:]
    crossings = measure.crossings(t, v, 0.0)
    crossing_phase = measure.circular_mean(crossings - first, UI) / UI
    phases = np.linspace(0.0, 1.0, 65)
    _, margins = phase_margins(t, v, UI, first, bits, phases)
    delay_code, phase = delay_choice(blocks["delays"], crossing_phase, margins, phases)
    height_at_delay = float(heights(t, v, UI, first, bits, [phase])[0])

    header = [f"Fitted model parameters at {ctx.corner} from the block benches, written by benches/rxbench/model_fit.py"]
    path = write(ctx.workdir / "model_params.txt", ctx.corner, header, block_lines, pulses, code)
    codes = {"ctle1": code[0], "ctle2": code[1], "delay": delay_code}
    printed = {
        "model_ctle1": code[0],
        "model_ctle2": code[1],
        "model_delay_code": delay_code,
        "model_eye_height_mv": 1e3 * eye["height"],
        "model_eye_width_ui": eye["width_ui"],
        "model_height_margin": eye["height"] / HEIGHT_LIMIT,
        "model_width_margin": eye["width_ui"] / WIDTH_LIMIT,
        "model_margin": margin(eye),
        "model_eye_height_at_delay_mv": 1e3 * height_at_delay,
        "model_eye_bits": len(bits),
    }
    printed.update(pulse.figures(pulses, code))
    printed.update(pulses.checks)
    return path, codes, printed


# TYPICAL SET

def typical(out, run):
    """Committed typical set from the parameter file that a blocks run at tt wrote in its folder."""
    source = Path(run) / "model_params.txt"
    if not source.is_file():
        raise spice.SimulationError(f"no {source} (run signoff sim signoff/lane.toml blocks --corner tt first)")
    table = read(source)
    if table.get("corner") != "tt":
        raise spice.SimulationError(f"{source} is for corner {table.get('corner')}, not tt")
    lines = [line for line in source.read_text().splitlines() if not line.startswith("#")]
    header = ["# Generated by benches/rxbench/model_fit.py --typical from a blocks run at tt "
              "(make model-params-tt), do not edit by hand"]
    Path(out).write_text("\n".join(header + lines) + "\n")
    return table


def main(argv):
    parser = argparse.ArgumentParser(description="write the committed typical model parameter set")
    parser.add_argument("--typical", metavar="OUT", required=True, type=Path)
    parser.add_argument("--run", metavar="FOLDER", required=True, type=Path,
                        help="folder of a blocks run at tt, which holds model_params.txt")
    args = parser.parse_args(argv)
    try:
        table = typical(args.typical, args.run)
    except (OSError, ValueError, spice.SimulationError) as error:
        print(f"model_fit: {error}", file=sys.stderr)
        return 1
    print(f"{args.typical}: ctle {int(table['ctle'][0])} {int(table['ctle'][1])}, "
          f"{len(table['pulse_victim'])} pulse samples a lane")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
