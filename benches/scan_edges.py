#!/usr/bin/env python3
import argparse
import copy
import os
import sys
import traceback
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from rxbench import lanerun, model_fit, scan, spice  # noqa: E402

COLUMNS = ["point", "trim_offset", "monitor_delay", "monitor_trim", "model_errors", "monitor_bit_errors",
           "monitor_bits_checked", "bit_errors", "monitor_sample_phase_ui", "status"]
# signoff keeps its ngspice start-up file outside the run folder, so the points get one of their own
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


def point_codes(codes, point):
    moved = copy.deepcopy(codes)
    moved["trims"]["tm"] = [point["trim"]]
    moved["monitor_delay"] = point["delay"]
    return moved


def row(name, point, figures=None, status="ok"):
    figures = figures or {}
    values = [name, point["offset"], point["delay"], point["trim"], int(point["model_errors"])]
    values += [f"{figures[key]:.6g}" if key in figures else "" for key in COLUMNS[5:9]]
    return values + [status]


def write_results(path, rows, run, found):
    edges = " ".join(f"{name}={found[name]:g}" for name in scan.SCAN[4:12])
    lines = [f"# transistor lane with the monitor at the scan's edges, codes and model parameters of {run}",
             f"# noiseless scan on the model: {edges}",
             ",".join(COLUMNS)]
    lines += [",".join(str(value) for value in values) for values in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def simulate(run, out, name, point, codes):
    """One transistor lane at one edge point, as a results row; a failed run is a row too."""
    folder = Path(out) / name
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = lanerun.run(scan.run_context(run, folder), point_codes(codes, point))
    except (spice.SimulationError, ValueError, OSError) as error:
        (folder / "error.txt").write_text(traceback.format_exc())
        return row(name, point, status="failed: " + str(error).replace(",", ";").splitlines()[0])
    return row(name, point, figures)


def main(argv):
    parser = argparse.ArgumentParser(description="transistor lane at the margin scan's edge codes")
    parser.add_argument("run", type=Path, help="folder of a signoff sim run of lane (or blocks) at tt")
    parser.add_argument("out", type=Path)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--harness", type=Path, default=scan.HARNESS)
    parser.add_argument("--points", nargs="+", metavar="NAME", help="only these points, by name")
    args = parser.parse_args(argv)

    try:
        figures = scan.read_run(args.run, scan.INPUTS + scan.LOCK)
        params = args.run / "model_params.txt"
        table = model_fit.read(params)
        header = scan.run_context(args.run, args.out)
        if table.get("corner") != header.corner:
            raise spice.SimulationError(f"{params} is for {table.get('corner')}, the run for {header.corner}")
        codes = scan.run_codes(figures, table)
        # the edges of the scan without the slicers' noise, as the rows take them
        trained, found = scan.run_harness(args.out / "scan", params, figures, args.harness, quiet=True)
        scan.same_codes(trained, codes)
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"scan_edges: {error}", file=sys.stderr)
        return 1

    points = scan.edge_points(found, trained)
    if args.points:
        unknown = [name for name in args.points if name not in points]
        if unknown:
            print(f"scan_edges: no point {', '.join(unknown)} (points: {', '.join(points)})", file=sys.stderr)
            return 1
        points = {name: point for name, point in points.items() if name in args.points}
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / ".spiceinit").write_text(SPICEINIT)
    os.environ["SPICE_USERINIT_DIR"] = str(args.out.resolve())
    if args.jobs > 1:
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            jobs = [pool.submit(simulate, args.run, args.out, name, point, codes) for name, point in points.items()]
            rows = [job.result() for job in jobs]
    else:
        rows = [simulate(args.run, args.out, name, point, codes) for name, point in points.items()]

    write_results(args.out / "results.csv", rows, args.run, found)
    for values in rows:
        print(",".join(str(value) for value in values))
    return 0 if all(values[-1] == "ok" for values in rows) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
