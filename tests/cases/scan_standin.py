#!/usr/bin/env python3
import shutil
import sys
from pathlib import Path

CASES = Path(__file__).resolve().parent / "scan"

args = dict(arg[1:].split("=", 1) for arg in sys.argv[1:] if "=" in arg)
Path("args.txt").write_text("\n".join(sys.argv[1:]) + "\n")
text = Path(args["params"]).read_text()
case = text.split()[2]
noisy = args.get("quiet_scan") != "1"
if case == "crash":
    print("%Error: rtl/margin_scan.sv:88: Assertion failed", file=sys.stderr)
    sys.exit(1)
lines = (CASES / "good.txt").read_text().splitlines()
if case == "otherband":
    lines = [line.replace("band = 7", "band = 8") for line in lines]
if noisy:
    lines = [line.replace("scan_trim_high = 38.5", "scan_trim_high = 37.5").replace("scan_trim_low = -41", "scan_trim_low = -40")
             .replace("scan_trim_high_prev0 = 38", "scan_trim_high_prev0 = 37").replace("scan_trim_high_prev1 = 39", "scan_trim_high_prev1 = 38")
             .replace("scan_trim_low_prev0 = -42", "scan_trim_low_prev0 = -41").replace("scan_trim_low_prev1 = -40", "scan_trim_low_prev1 = -39")
             for line in lines]
if args.get("scan") != "1" or case == "noscan":
    lines = [line for line in lines if not line.startswith("scan_")]
if "scan_grid" in args and case != "nogrid":
    shutil.copy(CASES / "grid.csv", args["scan_grid"])
print("\n".join(lines))
if case == "stderr":
    print("%Warning: scan grid truncated", file=sys.stderr)
