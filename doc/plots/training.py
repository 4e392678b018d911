#!/usr/bin/env python3
# Generates doc/training_tt.png from the trace of one training run (time_us,state,band,fine,phase_error_ui):
#   python3 doc/plots/training.py build/signoff/lane.sim.blocks/spec/blocks/tt/training/TRACE.csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
HEADER = "time_us,state,band,fine,phase_error_ui"


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no trace {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != HEADER:
        raise ValueError(f"{path}: header is not '{HEADER}'")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        values = line.split(",")
        if len(values) != 5:
            raise ValueError(f"{path}:{number}: expected 5 values, got {len(values)}")
        try:
            rows.append([float(value) for value in values])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line!r}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time does not rise")
    return {name: data[:, k] for k, name in enumerate(HEADER.split(","))}


def plot(trace, out):
    figure, axes = plt.subplots(3, 1, figsize=(5, 4.6), dpi=110, sharex=True)
    time = trace["time_us"]
    axes[0].step(time, trace["state"], where="post", color="tab:gray")
    axes[0].set_ylabel("state")
    axes[1].step(time, trace["fine"], where="post", color="tab:blue")
    axes[1].set_ylabel("fine code", color="tab:blue")
    band = axes[1].twinx()
    band.step(time, trace["band"], where="post", color="tab:orange")
    band.set_ylabel("band", color="tab:orange")
    # dots, because the error wraps at half a UI
    axes[2].plot(time, trace["phase_error_ui"], ".", markersize=2, color="tab:green")
    axes[2].set_ylabel("phase error (UI)")
    axes[2].set_ylim(-0.5, 0.5)
    axes[2].set_xlabel("time from reset (us)")
    for axis in axes:
        axis.grid(alpha=0.3)
    axes[0].set_title("Training on the model from reset", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: training.py TRACE_CSV [PNG]", file=sys.stderr)
        return 2
    out = Path(argv[2]) if len(argv) == 3 else ROOT / "doc" / "training_tt.png"
    try:
        plot(read(argv[1]), out)
    except ValueError as error:
        print(f"training.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
