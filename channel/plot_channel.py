#!/usr/bin/env python3
import os
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from make_channel import FEXT_DB, LOSS_DB, target_db
from rxbench import channel, spice

OUTPUT = ROOT / "doc" / "channel.png"    # this script generates it, rerun after make_channel.py


def main():
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        os.environ["SPICE_USERINIT_DIR"] = str(folder)
        empty = folder / "empty.spice"
        empty.write_text("* empty\n")
        ctx = spice.Context("tt", 1.8, 27.0, empty, empty, folder)
        freq, thru = channel.sdd21(ctx, "ac_v", "v")
        fext = {drive: channel.sdd21(ctx, f"ac_{drive}", drive)[1] for drive in ("a", "b")}

    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.semilogx(freq / 1e9, 20 * np.log10(abs(thru)), label="victim Sdd21")
    axis.semilogx(freq / 1e9, -target_db(freq), "k:", label="fit target")
    for drive, style in (("a", "-"), ("b", "--")):
        axis.semilogx(freq / 1e9, 20 * np.log10(abs(fext[drive])), style, label=f"FEXT from lane {drive}")
    axis.plot([1, 1], [-LOSS_DB, FEXT_DB], "ko", markersize=4)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB (100 ohm differential)")
    axis.set_ylim(-70, 0)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="center left", fontsize=8)
    axis.set_title("Bench channel, ngspice .ac of channel.spice", fontsize=9)
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
