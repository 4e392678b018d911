#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

from rxbench.prbs import prbs  # noqa: E402

POINTS = 64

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
grid = start + step * np.arange(lanes[0].size)
origin = float(args["tx_phase_ui"]) * ui
bits = int(args["bits"])
start_s = float(args["start_s"])


def victim(tau):
    return np.interp(tau, grid, lanes[0], left=0.0, right=0.0)


# step-response crossing of the victim pulse
tau = np.arange(start, grid[-1], step / 8)
edge = sum(victim(tau - k * ui) for k in range(0, 64)) - sum(victim(tau + k * ui) for k in range(1, 64))
rising = np.flatnonzero((edge[:-1] < 0) & (edge[1:] >= 0))[0]
crossing = tau[rising] - (tau[1] - tau[0]) * edge[rising + 1] / (edge[rising + 1] - edge[rising])

first_bit = origin + np.ceil((start_s - origin) / ui) * ui
points = int(np.ceil((first_bit + crossing + (bits + 1) * ui - start_s) / ui * POINTS)) + 1
t = start_s + np.arange(points) * ui / POINTS
count = int((t[-1] - origin) / ui) + 2
seeds = [int(seed) for seed in args["aggressor_seeds"].split(",")]
sent = prbs(7, count)
streams = [(np.concatenate([np.zeros(64), sent]), origin - 64 * ui)]
streams += [(prbs(31, count + 66, seed), origin + ui / 2 - 65 * ui) for seed in seeds]
v = np.full(t.size, float(table["v_dc"][0]))
for samples, (stream, first) in zip(lanes, streams):
    for k, value in enumerate(stream):
        v += (2.0 * value - 1) * np.interp(t - first - k * ui, grid, samples, left=0.0, right=0.0)
index = int(round((first_bit - origin) / ui))
with open(args["out"], "w") as out:
    out.write(f"# ui_s {ui:.9e}\n# first_bit_s {first_bit:.9e}\n# crossing_s {crossing:.9e}\n")
    out.write("# bits " + "".join(str(bit) for bit in sent[index:index + bits]) + "\n")
    out.writelines(f"{time:.9e} {value:.9e}\n" for time, value in zip(t, v))
print(f"points = {points}")
