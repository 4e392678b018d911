#!/usr/bin/env python3
import sys

args = dict(arg[1:].split("=", 1) for arg in sys.argv[1:] if "=" in arg)
if "params" not in args:
    print("%Error: no +params", file=sys.stderr)
    sys.exit(1)
ppm = float(args["tx_ppm"])
phase = float(args["ref_phase_ps"])
mode = open(args["params"]).read().split()[0]
if mode == "crash" and ppm < 0:
    print("%Error: tb/train.sv:54: Assertion failed", file=sys.stderr)
    sys.exit(1)
lock = 30 + phase / 1000 + (2 if ppm < 0 else 0)
locked = 1
if mode == "nolock" and ppm > 0 and phase == 8000:
    lock, locked = float(args["limit_us"]), 0
with open(args["trace"], "w") as trace:
    trace.write("time_us,state,band,fine,phase_error_ui\n0.1,0,0,128,0.0000\n")
print(f"lock_time_us = {lock:.3f}")
print(f"locked = {locked}")
print("error_code = 0")
print(f"band = {7 if ppm > 0 else 8}")
print(f"fine = {int(phase / 100)}")
for kind in "de":
    for k in range(4):
        print(f"trim_{kind}{k} = {k - 2 if kind == 'd' else 2 - k}")
print("trim_m = -4")
print(f"delay = {args['delay']}")
print(f"monitor_delay = {args['delay']}")
print(f"ctle1 = {args['ctle1']}")
print(f"ctle2 = {args['ctle2']}")
print(f"clk250_max_mhz = {255 + phase / 1000 + (1 if ppm > 0 else 0):.3f}")
if mode != "garbled":
    print("- tb/train.sv:120: Verilog $finish")
else:
    print("Segmentation fault in trace writer")
