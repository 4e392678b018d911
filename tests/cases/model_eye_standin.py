#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

from rxbench.prbs import prbs  # noqa: E402

args = dict(arg[1:].split("=", 1) for arg in sys.argv[1:])
table = {}
for line in Path(args["params"]).read_text().splitlines():
    words = line.split("#")[0].split()
    if words:
        table[words[0]] = words[1:]
if "pulse_victim" not in table:
    print("%Error: required parameter pulse_victim is missing", file=sys.stderr)
    sys.exit(1)

ui = float(table["ui_s"][0])
start = float(table["pulse_start_s"][0])
step = float(table["pulse_step_s"][0])
lanes = [np.array(table[name], float) for name in ("pulse_victim", "pulse_aggressor_a", "pulse_aggressor_b")]
origin = float(args["tx_phase_ui"]) * ui
t = np.arange(float(args["wave_from_s"]), float(args["wave_to_s"]) + 0.5 * float(args["wave_step_s"]),
              float(args["wave_step_s"]))
count = int((t[-1] - origin) / ui) + 2
seeds = [int(seed) for seed in args["aggressor_seeds"].split(",")]
streams = [(np.concatenate([np.zeros(64), prbs(7, count)]), origin - 64 * ui)]
streams += [(prbs(31, count + 66, seed), origin + ui / 2 - 65 * ui) for seed in seeds]
v = np.full(t.size, float(table["v_dc"][0]))
for samples, (bits, first) in zip(lanes, streams):
    grid = start + step * np.arange(samples.size)
    for k, bit in enumerate(bits):
        v += (2.0 * bit - 1) * np.interp(t - first - k * ui, grid, samples, left=0.0, right=0.0)
with open(args["wave"], "w") as out:
    out.write("time_s,v\n")
    out.writelines(f"{time:.9e},{value:.9e}\n" for time, value in zip(t, v))
