import os
import re
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]

# ngspice reports most failures on stdout and still exits 0
FAILURE = re.compile(
    r"(^|\s)error\b|aborted|timestep too small|singular matrix|no such vector"
    r"|could not find a valid modelname|unknown subckt|measure.*failed|failed to converge",
    re.IGNORECASE,
)
BENIGN = re.compile(r"^\s*(warning|note)\b", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


@dataclass
class Context:
    corner: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    workdir: Path

    @classmethod
    def from_env(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
        if missing:
            raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
        return cls(
            corner=os.environ.get("SIGNOFF_CORNER", "tt"),
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]),
            workdir=Path(os.environ["SIGNOFF_DIR"]),
        )


# The lane bench's transistor passes set CI's time, so the benches beside it may run their decks at a
# lower priority (NICENESS is raised by benches/lane.py for them).
NICENESS = 0


def at_condition(ctx, name, vdd, temp):
    """A context at the corner's process with another supply and temperature, its header a copy of the
    corner's with the .temp line and the vdd parameter replaced, and its decks in a folder of their own."""
    lines = ctx.header.read_text().splitlines()
    temps = [index for index, line in enumerate(lines) if re.match(r"\.temp\s", line)]
    supplies = [index for index, line in enumerate(lines) if re.match(r"\.param\s+vdd\s*=", line)]
    if len(temps) != 1 or len(supplies) != 1:
        raise SimulationError(f"{ctx.header}: {len(temps)} .temp lines and {len(supplies)} vdd parameters, need one each")
    lines[temps[0]] = f".temp {temp:g}"
    lines[supplies[0]] = f".param vdd={vdd:.6g}"
    workdir = ctx.workdir / name
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    return replace(ctx, vdd=vdd, temp=temp, header=header, workdir=workdir)


def run(ctx, name, body, includes=()):
    """Write one deck in a folder of its own, run it in batch mode and return that folder."""
    folder = ctx.workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"* {name}", f".include {ctx.header}", f".include {ctx.netlist}"]
    lines += [f".include {Path(path).resolve()}" for path in includes]
    lines += [body.strip(), ".end", ""]
    (folder / "deck.sp").write_text("\n".join(lines))

    # The run is waited for with wait4, so that its own CPU time is known while other runs go on
    # beside it in the same bench.
    with (folder / "run.log").open("w") as output:
        process = subprocess.Popen(["nice", "-n", str(NICENESS), "ngspice", "-b", "deck.sp"], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    (folder / "cpu_seconds.txt").write_text(f"{usage.ru_utime + usage.ru_stime:.3f}\n")

    log = (folder / "run.log").read_text(errors="replace")
    bad = [line for line in log.splitlines() if FAILURE.search(line) and not BENIGN.match(line)]
    if process.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit {process.returncode}"
        raise SimulationError(f"{name}: {detail} (see {folder / 'run.log'})")
    return folder


def cpu_seconds(folder):
    """CPU time of the last ngspice run in a folder."""
    path = Path(folder) / "cpu_seconds.txt"
    if not path.is_file():
        raise SimulationError(f"no CPU time in {folder}")
    return float(path.read_text())


def read(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no data file {path}")
    with path.open() as handle:
        names = handle.readline().split()
        rows = np.loadtxt(handle, ndmin=2)
    if rows.size == 0 or rows.shape[1] != len(names):
        raise SimulationError(f"{path}: {len(names)} names but {rows.shape[1] if rows.size else 0} columns")
    return {name: rows[:, index] for index, name in enumerate(names)}


def code_sources(prefix, value, bits, vdd, node=None):
    """DC sources for a digital code, one net a bit (prefix0 is the LSB)."""
    if not 0 <= value < 2**bits:
        raise ValueError(f"{prefix}: code {value} does not fit {bits} bits")
    node = node or prefix
    return "\n".join(
        f"v{node}{bit} {node}{bit} 0 {vdd if value >> bit & 1 else 0}" for bit in range(bits)
    )


WRITE = "set wr_singlescale\nset wr_vecnames\noption numdgt=10"
