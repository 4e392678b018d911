#!/usr/bin/env python3
import sys

args = dict(arg[1:].split("=", 1) for arg in sys.argv[1:] if "=" in arg)
if "params" not in args or "sj_at_us" not in args:
    print("%Error: no +params or +sj_at_us", file=sys.stderr)
    sys.exit(1)
mode = open(args["params"]).readline().lstrip("# ").strip()
ppm = float(args["tx_ppm"])
amplitude = float(args["sj_uipp"])
if mode == "crash" and amplitude > 0:
    print("%Error: tb/jtol.sv:61: Assertion failed", file=sys.stderr)
    sys.exit(1)

# tracking error grows with the amplitude, more so at -300 ppm
slower = ppm < 0
if mode == "wide":
    early, late, slip = -0.05 - 0.6 * amplitude, 0.03 + 0.2 * amplitude, 1.5
else:
    early, late, slip = -0.05 - (0.35 if slower else 0.3) * amplitude, 0.03 + 0.25 * amplitude, 0.65 if slower else 0.7
errors = 37 if amplitude > slip else 0
locked = 0 if mode == "nolock" and slower else 1

figures = {
    "lock_time_us": 36.5 if locked else float(args["limit_us"]),
    "locked": locked,
    "held_lock": locked,
    "synced": 1,
    "bits": 16064,
    "bit_errors": errors,
    "early_ui": f"{max(early, -0.5):.6f}",
    "late_ui": f"{min(late, 0.5):.6f}",
    "phase_samples": 16064,
    "crossing_ps": "0.0000",
    "band": 7,
    "fine": 200,
    "delay": args["delay"],
    "ctle1": args["ctle1"],
    "ctle2": args["ctle2"],
}
if mode == "missing":
    del figures["bits"]
for name, value in figures.items():
    print(f"{name} = {value}")
if mode == "garbled":
    print("Segmentation fault in the phase recorder")
else:
    print("- tb/jtol.sv:151: Verilog $finish")
