import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "logic"
TB_BINARY = BUILD / "tb" / "Vlogic_tb"
RESET_IMAGE = BUILD / "reset" / "reset_tb.vvp"
PARAMS = ROOT / "model" / "params_tt.txt"

CASE_LINE = re.compile(r"^case (\w+): (pass|fail)(?: (.*))?$")
MEASURE_LINE = re.compile(r"^measure band=(\d+) fine=(\d+) mhz=(\d+\.\d+)$")
OWNERSHIP = re.compile(r" ownership_checks=(\d+) ownership_failures=(\d+)( \(first: [^()]+\))?$")
RESET_LINE = re.compile(r"^(reset_unknowns|reset_checked_bits) = (\d+)$")
VERILATOR_FINISH = re.compile(r"^- \S+: Verilog \$finish$")
# what Verilator prints when a $fatal stops the run
VERILATOR_FATAL = re.compile(r"^\[\d+\] %Fatal: (\S+:\d+): Assertion failed in \S+: (.+)$")
VERILATOR_STOP = re.compile(r"^%Error: \S+: Verilog \$stop$|^Aborting\.\.\.$")
ICARUS_FINISH = re.compile(r"^\S+: \$finish called at \d+ \(\w+\)$")

TARGET_MHZ = 500.0          # ring for 2 GBd at four bits a ring period
# cases that run on a copy of the parameter file with these lines replaced
PARAM_CHANGES = {
    # a slicer that still remembers its last decision, at the largest hysteresis of the design review
    "scan_hysteresis": {"slicer_hysteresis_v": "0.008"},
}
# Cases that run on a copy whose ring table is scaled band by band, geometrically, so that band 0
# at fine 0 and band 15 at fine 255 sit at the lowest and highest ring of a corner (Hz).
RING_CORNERS = {
    "search_ss": (298e6, 772e6),
    "search_ff": (313e6, 881e6),
}
# Cases whose ring starts at one end of the parameter file's ring_drift_ppm and drifts to the other
# once locked, as (starting end, place of the target). A ring that speeds up walks the fine code
# down, so its case locks low in a band, and one that slows down locks high in one.
DRIFT_CASES = {
    "supply_temp_drift": ("least", "low"),
    "supply_temp_drift_down": ("greatest", "high"),
}
# Cases that miss for a known reason, each with its entry in signoff/pending. A listed case that
# misses is printed and counted apart from the failures, while a stop or an ownership failure in it
# still fails the bench.
LISTED_MISSES = {
    "scan_payload": "the model's eye on payload spreads by 2 codes between measurements of 1024 words",
    "scan_hysteresis": "the model's eye over 1024 words meets a CDR phase peak on a worst pattern that the 256 words of a point miss",
}
EVENT_US = 70.0             # phase step or data stop, after lock in every case
CARRY_BELOW_PPM = 25.0      # reference below fine code 127 in the carry cases
MEASURED_CODES = (64, 127, 128)
# the case that drives each error code of the sequencer
ERROR_CASES = {
    1: "no_reference",
    2: "band_timeout",
    3: "cannot_reach",
    4: "fine_fold",
    5: "offset_rail",
    6: "data_stop",
    7: "edge_late",
    8: "track_timeout",
    9: "prbs_timeout",
    10: "fine_drift",
    11: "loss_ring_step",
    12: "signal_loss",
}
# nine unequal offsets up to 40 mV either way, data 0 to 3, edge 0 to 3, then the monitor
SPREAD_OFFSETS_MV = (40, -35, 22, -8, 3, -40, 31, -17, -26)


class BenchError(Exception):
    pass


# PARSERS
def parse_case(text, name):
    """The one case line of a bench run, as (passed, details)."""
    found = []
    for line in text.splitlines():
        if not line.strip() or VERILATOR_FINISH.match(line):
            continue
        match = CASE_LINE.match(line)
        if not match:
            raise BenchError(f"unparsed line in case {name}: {line!r}")
        found.append(match)
    if len(found) != 1:
        raise BenchError(f"case {name} printed {len(found)} case lines, expected 1")
    match = found[0]
    if match.group(1) != name:
        raise BenchError(f"case {name} reported itself as {match.group(1)}")
    return match.group(2) == "pass", match.group(3) or ""


def parse_ownership(details, name):
    """(checks, failures) of the ownership checks at the end of a case line's details."""
    match = OWNERSHIP.search(details)
    if not match:
        raise BenchError(f"case {name} printed no ownership figures")
    checks, failures = int(match.group(1)), int(match.group(2))
    if (failures > 0) != (match.group(3) is not None):
        raise BenchError(f"case {name} gives {failures} ownership failures and {'a' if match.group(3) else 'no'} first one")
    return checks, failures


def parse_stop(text, name):
    """Where and why a $fatal stopped case name, from the output of its run."""
    found = []
    for line in text.splitlines():
        if not line.strip() or VERILATOR_STOP.match(line) or CASE_LINE.match(line):
            continue
        match = VERILATOR_FATAL.match(line)
        if not match:
            raise BenchError(f"unparsed line in case {name}: {line!r}")
        found.append(match)
    if len(found) != 1:
        raise BenchError(f"case {name} stopped with {len(found)} $fatal messages, expected 1")
    return f"stopped by $fatal in {found[0].group(1)}: {found[0].group(2)}"


def parse_measure(text):
    """Ring frequency in MHz for every band at each measured fine code."""
    table = {}
    for line in text.splitlines():
        if not line.strip() or VERILATOR_FINISH.match(line):
            continue
        match = MEASURE_LINE.match(line)
        if not match:
            raise BenchError(f"unparsed line in the ring measurement: {line!r}")
        table[int(match.group(1)), int(match.group(2))] = float(match.group(3))
    missing = [(b, c) for c in MEASURED_CODES for b in range(16) if (b, c) not in table]
    if missing:
        raise BenchError(f"ring measurement lacks {len(missing)} points, first band {missing[0][0]} fine {missing[0][1]}")
    return table


def parse_reset(text):
    """(unknown bits, checked bits) of the Icarus reset test."""
    figures = {}
    for line in text.splitlines():
        if not line.strip() or ICARUS_FINISH.match(line):
            continue
        match = RESET_LINE.match(line)
        if not match:
            raise BenchError(f"unparsed line in the reset test: {line!r}")
        if match.group(1) in figures:
            raise BenchError(f"reset test printed {match.group(1)} twice")
        figures[match.group(1)] = int(match.group(2))
    for name in ("reset_unknowns", "reset_checked_bits"):
        if name not in figures:
            raise BenchError(f"reset test printed no {name}")
    return figures["reset_unknowns"], figures["reset_checked_bits"]


# CASE PLAN
def ring_places(table):
    """Reference offsets in ppm that put the target where the cases need it."""
    middle = [table[b, 128] for b in range(16)]
    below = [b for b in range(15) if middle[b] <= TARGET_MHZ < middle[b + 1]]
    if not below:
        raise BenchError("no two bands bracket the target at the middle fine code")
    low = below[0]
    # halfway between two middle codes is the fine set's largest first step
    worst = (middle[low] + middle[low + 1]) / 2.0
    # half a percent below the upper band's middle code
    edge = middle[low + 1] * 0.995
    # with the fine MSB at half weight the middle code runs like code 64, and a target
    # a percent below that makes the fine set step down across the fold
    folded = min(range(16), key=lambda b: abs(table[b, 64] - TARGET_MHZ))
    fold = table[folded, 64] * 0.99
    # just above a band's middle code, so that the search counts the next band up at its
    # middle code, a whole band step above the target
    above = middle[low] * 1.002
    # code 127 of the band whose middle lies nearest the target a little above the reference, so that
    # a transmitter from 0 to +300 ppm locks on the MSB carry and one at -300 ppm just below it
    nearest = min(range(16), key=lambda b: abs(middle[b] - TARGET_MHZ))
    carry = table[nearest, 127] * (1.0 - CARRY_BELOW_PPM * 1e-6)
    return {
        "worst": (worst / TARGET_MHZ - 1.0) * 1e6,
        "edge": (edge / TARGET_MHZ - 1.0) * 1e6,
        "fold": (fold / TARGET_MHZ - 1.0) * 1e6,
        # half a percent either side of halfway: high in the lower band, low in the upper one
        "high": (worst * 0.995 / TARGET_MHZ - 1.0) * 1e6,
        "low": (worst * 1.005 / TARGET_MHZ - 1.0) * 1e6,
        "above": (above / TARGET_MHZ - 1.0) * 1e6,
        "carry": (carry / TARGET_MHZ - 1.0) * 1e6,
    }


def drifted_places(places, drift_ppm):
    """Places on a ring whose every code runs drift_ppm from its table."""
    return {name: ((1.0 + ppm * 1e-6) * (1.0 + drift_ppm * 1e-6) - 1.0) * 1e6 for name, ppm in places.items()}


def case_plan(places, corner_places=None, drift_places=None):
    """Every case as (name, reference ppm, transmitter ppm against the reference, model plusargs).
    corner_places holds the places of each case in RING_CORNERS, on its own ring table, and
    drift_places those of each case in DRIFT_CASES, on the ring at its starting end."""
    worst, edge, fold = places["worst"], places["edge"], places["fold"]
    corner_places = corner_places or {name: places for name in RING_CORNERS}
    drift_places = drift_places or {name: places for name in DRIFT_CASES}
    offsets = ",".join(str(mv) for mv in SPREAD_OFFSETS_MV)
    return [
        ("lock_0", worst, 0.0, []),
        ("lock_p300", worst, 300.0, []),
        ("lock_m300", worst, -300.0, []),
        ("band_edge", edge, 0.0, []),
        ("carry_p300", places["carry"], 300.0, []),
        ("carry_0", places["carry"], 0.0, []),
        ("carry_m300", places["carry"], -300.0, []),
        # the fine set's 400 ppm allowance plus the transmitter's 300 at the CDR's entry
        ("overshoot_p700", 0.0, 700.0, ["+tx_phase_ui=0.5"]),
        ("overshoot_m700", 0.0, -700.0, ["+tx_phase_ui=0.5"]),
        ("offset_rail", 0.0, 0.0, ["+offsets_mv=0,0,400,0,0,0,0,0,0"]),
        ("cannot_reach", 0.0, 0.0, []),
        ("relock_step", 0.0, 300.0, [f"+step_at_us={EVENT_US}", "+step_ui=0.5"]),
        ("data_stop", 0.0, -300.0, [f"+stop_at_us={EVENT_US}"]),
        ("data_gap", 0.0, 300.0, []),
        ("prbs7_errors", 0.0, 0.0, []),
        ("prbs31_errors", 0.0, 0.0, ["+pattern=prbs31"]),
        ("overrides", 0.0, 0.0, []),
        ("restart", 0.0, 0.0, []),
        ("edge_late", 0.0, 0.0, []),
        ("fine_fold", fold, 0.0, []),
        ("payload_lock", 0.0, 0.0, []),
        # the CDR tracks the transmitter's offset through the scan
        ("scan_eye", 0.0, 300.0, []),
        ("scan_reset", 0.0, 0.0, []),
        ("scan_point", 0.0, -300.0, []),
        ("scan_prbs31", 0.0, 0.0, ["+pattern=prbs31"]),
        ("scan_hysteresis", 0.0, 0.0, []),
        ("scan_payload", 0.0, 0.0, []),
        # silent from the middle of the trim-high direction
        ("scan_signal_loss", 0.0, 0.0, ["+silent_at_us=150", "+silent_us=100"]),
        ("scan_detect_fail", 0.0, 0.0, []),
        # the second restart lands in a band-search count or in the fine set's 1024-cycle count
        ("restart_band", 0.0, 0.0, []),
        ("restart_fine", 0.0, 0.0, []),
        ("restart_high", places["high"], 0.0, []),
        ("restart_low", places["low"], 0.0, []),
        ("restart_window_end", 0.0, 0.0, []),
        ("signal_loss", 0.0, 0.0, ["+silent_at_us=50", "+silent_us=100"]),
        # the first training fails on noise alone, and the signal appears long after
        ("powerup_no_signal", 0.0, 0.0, ["+silent_at_us=0", "+silent_us=100"]),
        # 6 % toward the nearer rail is past it from any lock code, and 20 % slower skips one bit in five
        ("loss_ring_step", 0.0, 0.0, ["+silent_at_us=50", "+silent_us=3", "+ring_step_ppm=60000"]),
        ("loss_ring_slow", 0.0, 0.0, ["+silent_at_us=50", "+silent_us=3", "+ring_step_ppm=200000"]),
        ("locked_ring_step", 0.0, 0.0, ["+ring_step_ppm=60000"]),
        # a lock code far from the middle, so that the drift has few codes to walk to the nearer rail
        ("fine_drift", worst, 0.0, ["+drift_ppm_per_us=30"]),
        *[(name, drift_places[name][place], 0.0, []) for name, (_, place) in DRIFT_CASES.items()],
        ("no_reference", 0.0, 0.0, ["+ref_stop_us=0.5"]),
        ("band_timeout", 0.0, 0.0, []),
        ("track_timeout", 0.0, 0.0, ["+pattern=square", "+run_bits=32"]),
        ("prbs_timeout", 0.0, 0.0, ["+pattern=payload"]),
        ("offset_spread", 0.0, 0.0, [f"+offsets_mv={offsets}"]),
        *[(name, corner_places[name]["above"], 0.0, []) for name in RING_CORNERS],
    ]


def derived_params(params, folder, changes):
    """A copy of a parameter file in folder with the lines of the named parameters replaced."""
    left = set(changes)
    lines = []
    for line in Path(params).read_text().splitlines():
        fields = line.split("#", 1)[0].split()
        if fields and fields[0] in changes:
            if fields[0] not in left:
                raise BenchError(f"{params} gives {fields[0]} twice")
            lines.append(f"{fields[0]} {changes[fields[0]]}")
            left.discard(fields[0])
        else:
            lines.append(line)
    if left:
        raise BenchError(f"{params} has no {', '.join(sorted(left))} to replace")
    path = Path(folder) / f"params_{'_'.join(sorted(changes))}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path.resolve()


def scaled_ring(params, folder, label, lowest_hz, highest_hz):
    """A copy of a parameter file in folder whose ring table, fine weights included, is scaled by
    s(b) = s0 (s15 / s0)^(b / 15), s0 putting band 0 at fine 0 on lowest_hz and s15 band 15 at
    fine 255 on highest_hz."""
    lines = Path(params).read_text().splitlines()
    table = {}
    for line in lines:
        fields = line.split("#", 1)[0].split()
        if fields and fields[0] in ("ring_low_hz", "ring_high_hz"):
            table[fields[0]] = [float(value) for value in fields[1:]]
    if set(table) != {"ring_low_hz", "ring_high_hz"} or any(len(v) != 16 for v in table.values()):
        raise BenchError(f"{params} lacks a ring table of 16 bands")
    first = lowest_hz / table["ring_low_hz"][0]
    last = highest_hz / table["ring_high_hz"][15]
    scale = [first * (last / first) ** (b / 15.0) for b in range(16)]
    out = []
    for line in lines:
        fields = line.split("#", 1)[0].split()
        if fields and fields[0] in table:
            values = [float(v) * scale[b] for b, v in enumerate(fields[1:])]
            out.append(" ".join([fields[0], *(f"{v:.7g}" for v in values)]))
        elif fields and fields[0] == "ring_weight_hz":
            band = int(float(fields[1]))
            out.append(" ".join([fields[0], fields[1], *(f"{float(v) * scale[band]:.7g}" for v in fields[2:])]))
        else:
            out.append(line)
    path = Path(folder) / f"params_{label}.txt"
    path.write_text("\n".join(out) + "\n")
    return path.resolve()


# RUNS
def exit_error(command, result):
    # Verilator prints a $fatal and its own messages on stdout
    output = result.stderr.strip() or result.stdout.strip()
    return f"{Path(command[0]).name} exited {result.returncode}: {output[-400:]}"


def run(command, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(exit_error(command, result))
    return result.stdout


def ring_drift(params):
    """(least, greatest) drift of the ring at a fixed code over supply and temperature, in ppm of its
    table, from the parameter file's line "ring_drift_ppm LEAST GREATEST"."""
    found = []
    for line in Path(params).read_text().splitlines():
        fields = line.split("#", 1)[0].split()
        if fields and fields[0] == "ring_drift_ppm":
            found.append(fields[1:])
    if not found:
        raise BenchError(f"{params} has no ring_drift_ppm line (regenerate it with make model-params-tt)")
    if len(found) > 1:
        raise BenchError(f"{params} gives ring_drift_ppm twice")
    if len(found[0]) != 2:
        raise BenchError(f"ring_drift_ppm of {params} needs its least and greatest drift: {' '.join(found[0])!r}")
    try:
        least, greatest = (float(value) for value in found[0])
    except ValueError:
        raise BenchError(f"ring_drift_ppm of {params} is not two numbers: {' '.join(found[0])!r}") from None
    if least > greatest:
        raise BenchError(f"ring_drift_ppm of {params} gives its least drift above its greatest")
    return least, greatest


def ctle_codes(params):
    """CTLE codes of the pulse responses in a parameter file (its line "ctle C1 C2"), 0 where it has none."""
    for line in Path(params).read_text().splitlines():
        fields = line.split("#", 1)[0].split()
        if fields and fields[0] == "ctle":
            if len(fields) != 3:
                raise BenchError(f"ctle line of {params} needs two codes: {line!r}")
            return {"ctle1": int(fields[1]), "ctle2": int(fields[2])}
    return {"ctle1": 0, "ctle2": 0}


def case_outcome(name, ref_ppm, tx_ppm, extra, params, workdir):
    """(passed, details, stopped by a $fatal) of one case."""
    # the transmitter rides on the moved reference
    tx_total = ((1.0 + ref_ppm * 1e-6) * (1.0 + tx_ppm * 1e-6) - 1.0) * 1e6
    command = [
        str(TB_BINARY), f"+params={params}", f"+case={name}", f"+ref_ppm={ref_ppm:.3f}",
        f"+tx_ppm={tx_total:.3f}", f"+event_us={EVENT_US}", "+verilator+quiet", *extra,
    ] + [f"+{key}={code}" for key, code in ctle_codes(params).items()]
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    if result.returncode == 0:
        return (*parse_case(result.stdout, name), False)
    # A $fatal of the model or of the testbench fails this case alone. Any other stop fails the bench.
    if not any(VERILATOR_FATAL.match(line) for line in result.stdout.splitlines()):
        raise BenchError(f"case {name}: {exit_error(command, result)}")
    return False, parse_stop(result.stdout, name), True


def run_case(name, ref_ppm, tx_ppm, extra, params, workdir):
    """(passed, details) of one case, on its own checks and its ownership checks."""
    passed, details, stopped = case_outcome(name, ref_ppm, tx_ppm, extra, params, workdir)
    if not stopped and parse_ownership(details, name)[1] > 0:
        passed = False
    return passed, details


def run_cases(plan, params, corner_params, workdir):
    """Runs every case of the plan and lists it on stderr, as (cases, failed cases, listed misses).
    A case that a $fatal stopped is failed and has no ownership figures."""
    cases = failures = listed = checks = ownership_failures = 0
    for name, ref_ppm, tx_ppm, extra in plan:
        if name in PARAM_CHANGES:
            case_params = derived_params(params, workdir, PARAM_CHANGES[name])
        else:
            case_params = corner_params.get(name, params)
        passed, details, stopped = case_outcome(name, ref_ppm, tx_ppm, extra, case_params, workdir)
        owned = True
        if not stopped:
            case_checks, case_failures = parse_ownership(details, name)
            checks += case_checks
            ownership_failures += case_failures
            owned = case_failures == 0
        cases += 1
        if passed and owned:
            result = "pass" if name not in LISTED_MISSES else "pass (listed as a miss)"
        elif name in LISTED_MISSES and owned and not stopped:
            listed += 1
            result = f"MISS (listed: {LISTED_MISSES[name]})"
        else:
            failures += 1
            result = "MISS"
        print(f"{result} {name}: {details}", file=sys.stderr)
    print(f"ownership: checks={checks} failures={ownership_failures}", file=sys.stderr)
    return cases, failures, listed


def measure_places(params, workdir):
    """Ring places of a parameter file, from the measure case run on it."""
    measure = [str(TB_BINARY), f"+params={params}", "+case=measure", "+verilator+quiet"]
    measure += [f"+{key}={code}" for key, code in ctle_codes(params).items()]
    return ring_places(parse_measure(run(measure, workdir)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="logic bench around the lane model")
    parser.add_argument("--params", type=Path, default=PARAMS)
    parser.add_argument("--no-build", action="store_true", help="use the binaries as they are")
    args = parser.parse_args(argv)

    try:
        if not args.no_build:
            run(["make", "-s", "logic"], ROOT)
        for needed in (TB_BINARY, RESET_IMAGE, args.params):
            if not Path(needed).is_file():
                raise BenchError(f"missing {needed}")
        params = Path(args.params).resolve()
        ends = dict(zip(("least", "greatest"), ring_drift(params)))
        workdir = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_"))
        workdir.mkdir(parents=True, exist_ok=True)

        places = measure_places(params, workdir)
        print("ring places (ppm): " + " ".join(f"{k}={v:.0f}" for k, v in places.items()), file=sys.stderr)
        corner_params = {name: scaled_ring(params, workdir, name, *ring) for name, ring in RING_CORNERS.items()}
        corner_places = {name: measure_places(path, workdir) for name, path in corner_params.items()}
        drift_places = {name: drifted_places(places, ends[end]) for name, (end, _) in DRIFT_CASES.items()}

        plan = case_plan(places, corner_places, drift_places)
        cases, failures, listed = run_cases(plan, params, corner_params, workdir)
        unknowns, checked = parse_reset(run(["vvp", "-n", str(RESET_IMAGE)], workdir))
    except (BenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"listed_misses = {listed}")
    print(f"cases = {cases}")
    print(f"reset_unknowns = {unknowns}")
    print(f"reset_checked_bits = {checked}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
