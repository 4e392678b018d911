import re
import resource
import subprocess
import sys
import time
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MIN_SPAN_NS = 0.1
MIN_ANNOTATED_PCT = 95.0    # a scope or naming mismatch leaves only the ports, well under 1 %
BLOCK_TOTAL_TOLERANCE = 0.01
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
INSTANCE_GROUPS = ("sequential", "combinational", "clock")
TOP_BLOCK = "rx_logic"      # the top module's own registers
LOOSE_BLOCK = "other"       # cells that reach no register either way


class ReportError(Exception):
    pass


def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from error


# SIGN-OFF TIMING REPORTS
def sections(text):
    found = {}
    name = None
    for line in text.splitlines():
        heading = re.fullmatch(r"== (\w+)", line.strip())
        if heading:
            name = heading.group(1)
            if name in found:
                raise ReportError(f"section {name} appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    return {key: "\n".join(lines) for key, lines in found.items()}


def section(parts, name):
    if name not in parts:
        raise ReportError(f"section {name} is missing")
    return parts[name]


def worst_slack(parts, side):
    kind = {"setup": "max", "hold": "min"}[side]
    values = re.findall(rf"^worst slack {kind} ({NUMBER})\s*$", section(parts, side), re.M)
    if len(values) != 1:
        raise ReportError(f"section {side} holds {len(values)} worst slacks, not one")
    return float(values[0])


def clock_periods(parts):
    periods = {}
    for line in section(parts, "clocks").splitlines():
        row = re.fullmatch(rf"(\S+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})(?:\s+\(generated\))?", line.strip())
        if row:
            periods[row.group(1)] = float(row.group(2))
    if not periods:
        raise ReportError("section clocks lists no clock")
    return periods


def clock_mhz(parts, name):
    periods = clock_periods(parts)
    if name not in periods:
        raise ReportError(f"clock {name} is not in section clocks")
    if periods[name] <= 0:
        raise ReportError(f"clock {name} has a period of {periods[name]}")
    return 1000.0 / periods[name]


def derate_pct(parts):
    spans = {}
    for line in section(parts, "derate").splitlines():
        row = re.fullmatch(rf"(late|early) ({NUMBER}) ({NUMBER}) ({NUMBER})", line.strip())
        if row:
            if row.group(1) in spans:
                raise ReportError(f"derate {row.group(1)} appears twice")
            spans[row.group(1)] = (float(row.group(2)), float(row.group(3)))
    for side in ("late", "early"):
        if side not in spans:
            raise ReportError(f"derate {side} is missing")
        if spans[side][1] < MIN_SPAN_NS:
            raise ReportError(f"derate {side} was measured on a path of {spans[side][1]} ns")
    late = 100.0 * (spans["late"][0] / spans["late"][1] - 1.0)
    early = 100.0 * (1.0 - spans["early"][0] / spans["early"][1])
    # The spans are printed to 1 fs, which leaves the ratio good to about 0.001 %.
    return round(min(late, early), 2)


def design_area(parts):
    match = re.search(rf"^Design area ({NUMBER}) um\^2 ({NUMBER})% utilization", section(parts, "area"), re.M)
    if not match:
        raise ReportError("section area holds no design area")
    return float(match.group(1)), float(match.group(2))


def total_power_mw(parts):
    match = re.search(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%", section(parts, "power"), re.M)
    if not match:
        raise ReportError("section power holds no total")
    return 1000.0 * float(match.group(4))


# SIMULATED ACTIVITY
def power_groups_w(text, name):
    """Total power of every group and of the design in a report_power table, in watts."""
    groups = {}
    for line in text.splitlines():
        row = re.fullmatch(rf"(\w+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%", line.strip())
        if row and row.group(1) in (*POWER_GROUPS, "Total"):
            if row.group(1) in groups:
                raise ReportError(f"section {name} gives {row.group(1)} twice")
            groups[row.group(1)] = float(row.group(5))
    missing = [group for group in (*POWER_GROUPS, "Total") if group not in groups]
    if missing:
        raise ReportError(f"section {name} holds no {', '.join(missing)} power")
    return groups


def activity_annotation(parts):
    """(annotated pins, pins, annotated percent) from OpenSTA's annotation report."""
    text = section(parts, "power_activity")
    read = re.findall(r"^Annotated (\d+) pin activities\.\s*$", text, re.M)
    vcd = re.findall(r"^vcd\s+(\d+)\s*$", text, re.M)
    unannotated = re.findall(r"^unannotated\s+(\d+)\s*$", text, re.M)
    if len(read) != 1 or len(unannotated) != 1:
        raise ReportError("section power_activity holds no activity annotation report")
    # the report leaves out its vcd line when no pin was annotated
    annotated = int(vcd[0]) if len(vcd) == 1 else 0
    if annotated == 0 or int(read[0]) == 0:
        raise ReportError("the VCD annotated no pin")
    if annotated != int(read[0]):
        raise ReportError(f"read_vcd annotated {read[0]} pins and the annotation report counts {annotated}")
    pins = annotated + int(unannotated[0])
    percent = 100.0 * annotated / pins
    if percent < MIN_ANNOTATED_PCT:
        raise ReportError(f"the VCD annotated {annotated} of {pins} pins ({percent:.2f} %), under {MIN_ANNOTATED_PCT} %")
    return annotated, pins, percent


def replay_window_us(text):
    """Length of the replayed window in us, once the routed netlist has followed the record throughout."""
    rows = re.findall(rf"^replay window_ps=({NUMBER}) end_ps=({NUMBER}) checked=(\d+) mismatches=(\d+) locked=(\S+)\s*$",
                      text, re.M)
    if len(rows) != 1:
        raise ReportError(f"the replay log holds {len(rows)} summaries, not one")
    start, end, checked, mismatches, locked = rows[0]
    if int(checked) == 0:
        raise ReportError("the replay compared no output")
    if int(mismatches) != 0:
        raise ReportError(f"the routed netlist left the record at {mismatches} of {checked} word clocks")
    if locked != "1":
        raise ReportError(f"the routed netlist ends its window with locked={locked}")
    if float(end) <= float(start) or float(start) < 0.0:
        raise ReportError(f"the replay window runs from {start} to {end} ps")
    return (float(end) - float(start)) * 1e-6


def instance_powers(text):
    """Every line of the instance power table as name: (group, register, total W, loads)."""
    instances = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            name, _cell, group, register = fields[:4]
            total = float(fields[7])
            count = int(fields[8])
        except (ValueError, IndexError):
            raise ReportError(f"garbled instance power line: {line!r}") from None
        loads = fields[9:]
        if group not in INSTANCE_GROUPS or register not in ("0", "1") or len(loads) != count:
            raise ReportError(f"garbled instance power line: {line!r}")
        if name in instances:
            raise ReportError(f"instance {name} appears twice in the instance power table")
        instances[name] = (group, register == "1", total, loads)
    if not instances:
        raise ReportError("the instance power table is empty")
    return instances


def home_block(name, register):
    # the flow flattens the design, and only registers and a few named cells keep their module
    if "." in name:
        return name.split(".", 1)[0]
    return TOP_BLOCK if register else None


def block_shares(instances):
    """Each instance's shares by block. A cell without a module in its name is shared out by the
    registers that its outputs reach, and a cell that reaches none (an output buffer, the bus read
    mux, a clock tree load) by the registers behind its drivers."""
    registers = [name for name, (_, register, _, _) in instances.items() if register]
    bit = {name: 1 << index for index, name in enumerate(registers)}
    masks = defaultdict(int)
    for name in registers:
        masks[home_block(name, True)] |= bit[name]
    drivers = defaultdict(list)
    for name, (_, _, _, loads) in instances.items():
        for load in loads:
            drivers[load].append(name)

    ahead, behind = {}, {}
    ahead_path, behind_path = set(), set()
    sys.setrecursionlimit(max(sys.getrecursionlimit(), 20000))

    def reach(name, links, memo, on_path, step):
        if name in memo:
            return memo[name]
        if name in on_path:
            raise ReportError(f"the netlist loops through {name} without a register")
        on_path.add(name)
        bits = 0
        for other in links(name):
            if other in bit:
                bits |= bit[other]
            elif other in instances:
                bits |= step(other)
        on_path.discard(name)
        memo[name] = bits
        return bits

    def forward(name):
        return reach(name, lambda n: instances[n][3], ahead, ahead_path, forward)

    def backward(name):
        return reach(name, lambda n: drivers[n], behind, behind_path, lambda n: forward(n) or backward(n))

    shares = {}
    for name, (_, register, _, _) in instances.items():
        home = home_block(name, register)
        if home is not None:
            shares[name] = {home: 1.0}
            continue
        bits = forward(name) or backward(name)
        if not bits:
            shares[name] = {LOOSE_BLOCK: 1.0}
            continue
        count = bits.bit_count()
        shares[name] = {block: (bits & mask).bit_count() / count for block, mask in masks.items() if bits & mask}
    return shares


def block_power_mw(instances, total_w):
    """Power by block and group in mW, with the register count of each block. The sum must agree
    with the design total of report_power."""
    rows = defaultdict(lambda: dict.fromkeys((*INSTANCE_GROUPS, "registers"), 0.0))
    for name, share in block_shares(instances).items():
        group, register, power, _ = instances[name]
        for block, fraction in share.items():
            rows[block][group] += 1000.0 * power * fraction
            if register:
                rows[block]["registers"] += fraction
    summed = sum(row[group] for row in rows.values() for group in INSTANCE_GROUPS)
    if total_w <= 0.0 or abs(summed - 1000.0 * total_w) > BLOCK_TOTAL_TOLERANCE * 1000.0 * total_w:
        raise ReportError(f"the instances add up to {summed:.3f} mW and report_power gives {1000.0 * total_w:.3f} mW")
    return dict(rows)


def block_table(rows):
    """Markdown table of the blocks, largest first, and their total."""
    lines = [
        "| Block | Registers | Sequential (mW) | Combinational (mW) | Clock (mW) | Total (mW) | Share (%) |",
        "|---|---|---|---|---|---|---|",
    ]
    total = sum(row[group] for row in rows.values() for group in INSTANCE_GROUPS)
    order = sorted(rows, key=lambda block: -sum(rows[block][group] for group in INSTANCE_GROUPS))
    for block in order + ["Total"]:
        row = rows[block] if block != "Total" else {
            key: sum(other[key] for other in rows.values()) for key in (*INSTANCE_GROUPS, "registers")}
        block_total = sum(row[group] for group in INSTANCE_GROUPS)
        name = f"`{block}`" if block != "Total" else block
        lines.append(f"| {name} | {row['registers']:.0f} | {row['sequential']:.3f} | {row['combinational']:.3f} | "
                     f"{row['clock']:.3f} | {block_total:.3f} | {100.0 * block_total / total:.1f} |")
    return "\n".join(lines) + "\n"


def activity_figures(work, typical, table):
    """Figures of the typical session's power from the replayed activity, with the block table
    written to table."""
    dump = work / "activity" / "window.vcd"
    if not dump.is_file():
        raise ReportError(f"no activity dump {dump}")
    figures = {"power_activity_window_us": replay_window_us(read_report(work / "activity" / "replay.log"))}
    annotated, _, figures["power_activity_annotated_pct"] = activity_annotation(typical)
    figures["power_activity_annotated_pins"] = annotated
    groups = power_groups_w(section(typical, "power_activity"), "power_activity")
    figures["power_activity_mw"] = 1000.0 * groups["Total"]
    for group in ("Sequential", "Combinational", "Clock"):
        figures[f"power_activity_{group.lower()}_mw"] = 1000.0 * groups[group]
    blocks = block_power_mw(instance_powers(read_report(work / "signoff" / "instance_power.txt")), groups["Total"])
    table.write_text(block_table(blocks))
    print(f"power by block at tt, simulated activity: {table}", file=sys.stderr)
    return figures


# FLOW REPORTS
def route_drc_violations(drc_text, route_log):
    # The router's own count must agree with the entries of its report.
    counts = re.findall(r"Number of violations = (\d+)", route_log)
    if not counts:
        raise ReportError("the route log gives no violation count")
    entries = len(re.findall(r"^\s*violation type:", drc_text, re.M))
    if int(counts[-1]) != entries:
        raise ReportError(f"the route log counts {counts[-1]} violations and its report lists {entries}")
    return entries


def antenna_violations(route_log):
    # The last check in the route log is the one after antenna repair.
    nets = re.findall(r"Found (\d+) net violations", route_log)
    pins = re.findall(r"Found (\d+) pin violations", route_log)
    if not nets or not pins:
        raise ReportError("the route log holds no antenna check")
    return int(nets[-1])


def cell_count(text):
    # Fill and tap cells are left out, so the count compares with synthesis.
    rows = dict(re.findall(r"^\s*(\w[\w -]*?)\s+(\d+)\s+" + NUMBER + r"\s*$", text, re.M))
    if "Total" not in rows:
        raise ReportError("the cell usage report holds no total")
    return int(rows["Total"]) - int(rows.get("Fill cell", 0)) - int(rows.get("Tap cell", 0))


# RUN
def main():
    work = Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else ROOT / "build" / "flow"
    reports = work / "reports" / "sky130hd" / "rx_logic" / "base"
    logs = work / "logs" / "sky130hd" / "rx_logic" / "base"
    signoff = work / "signoff"

    start = time.monotonic()
    # the logic bench's record that the flow replays for its power report
    record = subprocess.run(["make", "-s", "activity"], cwd=ROOT)
    if record.returncode != 0:
        print(f"make activity failed with code {record.returncode}", file=sys.stderr)
        return 1
    # The flow has time to spare beside the transistor lanes, so it yields the cores to them.
    run = subprocess.run(["nice", "-n", "10", str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if run.returncode != 0:
        print(f"flow/run.sh failed with code {run.returncode}", file=sys.stderr)
        return 1

    try:
        figures = {}
        for corner in ("slow", "fast"):
            parts = sections(read_report(signoff / f"{corner}.log"))
            figures[f"setup_slack_{corner}_ns"] = worst_slack(parts, "setup")
            figures[f"hold_slack_{corner}_ns"] = worst_slack(parts, "hold")
            derate = derate_pct(parts)
            figures["derate_pct"] = min(derate, figures.get("derate_pct", derate))
            for figure, clock in (("word_clock_mhz", "word_clk"), ("demux_clock_mhz", "clk250")):
                mhz = clock_mhz(parts, clock)
                figures[figure] = min(mhz, figures.get(figure, mhz))
        route_log = read_report(logs / "5_2_route.log")
        figures["route_drc_violations"] = route_drc_violations(read_report(reports / "5_route_drc.rpt"), route_log)
        figures["antenna_violations"] = antenna_violations(route_log)
        typical = sections(read_report(signoff / "typical.log"))
        figures["area_um2"], figures["utilization_pct"] = design_area(typical)
        figures["power_typical_mw"] = total_power_mw(typical)
        figures["cells"] = cell_count(read_report(logs / "6_report.log"))
        figures.update(activity_figures(work, typical, reports / "power_blocks.md"))
    except (ReportError, OSError) as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1

    figures["cpu_minutes"] = (usage.ru_utime + usage.ru_stime) / 60.0
    figures["wall_minutes"] = wall / 60.0
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
