import re
import subprocess
from pathlib import Path

from .spice import ROOT, SimulationError

HARNESS = ROOT / "build" / "logic" / "train" / "Vtrain"
PPM = (300.0, -300.0)
REFERENCE_PERIOD_PS = 16000.0
PHASES = 4
LIMIT_US = 100.0               # above the 60 us row, so a run that never locks fails it
TX_SEED = 1
TRIMS = [f"trim_{kind}{k}" for kind in "de" for k in range(4)] + ["trim_m"]
FIGURES = ["lock_time_us", "locked", "error_code", "band", "fine", *TRIMS, "delay", "monitor_delay", "ctle1", "ctle2",
           "clk250_max_mhz"]
CODES = ["error_code", "band", "fine", *TRIMS, "delay", "monitor_delay", "ctle1", "ctle2"]

LINE = re.compile(r"^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
# Verilator reports the $finish that ends the harness on stdout
FINISH = re.compile(r"^- \S+:\d+: Verilog \$finish$")


def read_lines(text, source="Vtrain"):
    """Every figure of a harness run. Every line must be a figure or Verilator's $finish notice."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or FINISH.match(line):
            continue
        match = LINE.match(line)
        if not match:
            raise SimulationError(f"{source}: unparsed line {number}: {line!r}")
        name, value = match.groups()
        if name in figures:
            raise SimulationError(f"{source}: {name} printed twice")
        figures[name] = float(value)
    return figures


def parse(text, source="Vtrain"):
    """Training figures of one harness run, and nothing else."""
    return check(read_lines(text, source), source)


def check(figures, source="Vtrain"):
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise SimulationError(f"{source}: no {', '.join(missing)} in the output")
    unknown = [name for name in figures if name not in FIGURES]
    if unknown:
        raise SimulationError(f"{source}: unexpected figures {', '.join(unknown)}")
    if figures["locked"] not in (0.0, 1.0):
        raise SimulationError(f"{source}: locked = {figures['locked']:g}, not 0 or 1")
    if figures["clk250_max_mhz"] <= 0:
        raise SimulationError(f"{source}: clk250_max_mhz = {figures['clk250_max_mhz']:g}, clk250 never ran")
    for name in CODES:
        if figures[name] != int(figures[name]):
            raise SimulationError(f"{source}: {name} = {figures[name]:g} is not a whole number")
    return figures


def first_fatal(text):
    """The first %Fatal or %Error line of a Verilator run, or its last line, for a message."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        return ""
    fatal = [line for line in lines if "%Fatal" in line or "%Error" in line]
    return f" ({fatal[0] if fatal else lines[-1]})"


def cases():
    """(ppm, reference phase in ps) of every run, in a fixed order."""
    return [(ppm, REFERENCE_PERIOD_PS * k / PHASES) for ppm in PPM for k in range(PHASES)]


def command(harness, params_path, ctle, delay, ppm, phase_ps):
    """Harness command line of one training case."""
    # +verilator+quiet drops Verilator's closing report, so that every other line is a figure
    return [str(harness), "+verilator+quiet", f"+params={Path(params_path).resolve()}", f"+tx_ppm={ppm:g}",
            f"+ref_phase_ps={phase_ps:g}", f"+tx_seed={TX_SEED}", f"+ctle1={ctle[0]}", f"+ctle2={ctle[1]}",
            f"+delay={delay}", f"+limit_us={LIMIT_US:g}"]


def run_once(folder, params_path, ctle, delay, ppm, phase_ps, harness=HARNESS):
    name = f"train_{ppm:+.0f}ppm_{phase_ps:.0f}ps"
    trace = Path(folder) / f"{name}.csv"
    command_line = command(harness, params_path, ctle, delay, ppm, phase_ps) + [f"+trace={trace}"]
    result = subprocess.run(command_line, cwd=folder, capture_output=True, text=True)
    (Path(folder) / f"{name}.log").write_text(" ".join(command_line) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{name}: exit {result.returncode}{first_fatal(result.stdout + result.stderr)}")
    if result.stderr.strip():
        raise SimulationError(f"{name}: unexpected output on stderr: {result.stderr.strip().splitlines()[0]!r}")
    figures = parse(result.stdout, name)
    if not trace.is_file():
        raise SimulationError(f"{name}: no trace written")
    return figures, trace


def worst(results):
    """The run with the longest lock time, the first of equals."""
    if not results:
        raise SimulationError("no training runs")
    return max(results, key=lambda item: item[1]["lock_time_us"])


def train(ctx, params_path, ctle, delay, harness=HARNESS):
    harness = Path(harness)
    if not harness.is_file():
        raise SimulationError(f"no training harness {harness} (make logic)")
    if not Path(params_path).is_file():
        raise SimulationError(f"no model parameters {params_path}")
    folder = ctx.workdir / "training"
    folder.mkdir(parents=True, exist_ok=True)
    results = []
    for ppm, phase in cases():
        figures, trace = run_once(folder, params_path, ctle, delay, ppm, phase, harness)
        results.append(((ppm, phase), figures, trace))
    (ppm, phase), figures, trace = worst(results)

    codes = {
        "band": int(figures["band"]),
        "fine": int(figures["fine"]),
        "ctle1": int(figures["ctle1"]),
        "ctle2": int(figures["ctle2"]),
        "delay": int(figures["delay"]),
        "trims": {kind: [int(figures[f"trim_{kind[1]}{k}"]) for k in range(4)] for kind in ("td", "te")},
        "monitor_delay": int(figures["monitor_delay"]),
    }
    codes["trims"]["tm"] = [int(figures["trim_m"])]
    summary = {
        "lock_time_us": figures["lock_time_us"],
        "lock_runs": len(results),
        "lock_failed_runs": sum(1 for _, result, _ in results if result["locked"] != 1),
        "lock_worst_ppm": ppm,
        "lock_worst_ref_phase_ps": phase,
        "lock_error_code": figures["error_code"],
        "lock_band": figures["band"],
        "lock_fine": figures["fine"],
        "lock_delay": figures["delay"],
        "lock_monitor_delay": figures["monitor_delay"],
        "lock_ctle1": figures["ctle1"],
        "lock_ctle2": figures["ctle2"],
        "training_clk250_max_mhz": max(result["clk250_max_mhz"] for _, result, _ in results),
    }
    summary.update({f"lock_{name}": figures[name] for name in TRIMS})
    return summary, codes, trace
