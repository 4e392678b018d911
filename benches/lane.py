#!/usr/bin/env python3
import sys
import traceback
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from rxbench import spice  # noqa: E402


def blocks(ctx):
    from rxbench import ctle, delay, demux, frontend, ring, slicer, tia

    figures = {}
    for module in (tia, ctle, frontend, slicer, ring, delay, demux):
        figures.update(module.run(ctx))
    return figures


def lane(ctx):
    from rxbench import lanerun

    return lanerun.run(ctx)


def main(argv):
    if len(argv) != 2 or argv[1] not in ("blocks", "lane"):
        print("usage: lane.py blocks|lane", file=sys.stderr)
        return 2
    try:
        ctx = spice.Context.from_env()
        figures = {"blocks": blocks, "lane": lane}[argv[1]](ctx)
    except Exception:
        traceback.print_exc()
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
