import argparse
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="activity record of one logic bench case for the flow's power report")
    parser.add_argument("record", type=Path)
    parser.add_argument("--case", required=True)
    parser.add_argument("--params", type=Path, default=logic.PARAMS)
    args = parser.parse_args(argv)

    try:
        params = args.params.resolve()
        with tempfile.TemporaryDirectory(prefix="activity_") as folder:
            workdir = Path(folder)
            places = logic.measure_places(params, workdir)
            plan = {name: (ref_ppm, tx_ppm, extra) for name, ref_ppm, tx_ppm, extra in logic.case_plan(places)}
            if args.case not in plan:
                raise logic.BenchError(f"the logic bench has no case {args.case}")
            ref_ppm, tx_ppm, extra = plan[args.case]
            partial = args.record.with_suffix(".partial")
            passed, details = logic.run_case(args.case, ref_ppm, tx_ppm, [*extra, f"+activity={partial.resolve()}"],
                                             params, workdir)
            if not passed:
                raise logic.BenchError(f"case {args.case} failed: {details}")
            lines = partial.read_text().splitlines()
            ends = [float(line.split()[1]) for line in lines if line.startswith("e ")]
            if len(ends) != 1:
                raise logic.BenchError(f"case {args.case} ended before the window of its record closed")
            # the cases step, stop or silence the lane at EVENT_US, after which the traffic is no longer steady
            if ends[0] * 1e-6 >= logic.EVENT_US:
                raise logic.BenchError(f"the window of case {args.case} closes at {ends[0] * 1e-6:.3f} us, "
                                       f"after the bench's events at {logic.EVENT_US} us")
            partial.replace(args.record)
    except (logic.BenchError, OSError) as error:
        print(f"activity record: {error}", file=sys.stderr)
        return 1

    print(f"activity record of case {args.case}: {len(lines)} lines in {args.record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
