#!/usr/bin/env python3
"""Writes the reset test's check of every flop of rx_logic, found by Yosys in the RTL."""
import json
import re
import subprocess
import sys
import tempfile
from pathlib import Path

# logic [5:0] ones [8];
UNPACKED = re.compile(r"^\s*(?:logic|reg|bit)\s*\[(\d+):0\]\s*(\w+)\s*\[(\d+)\]\s*;", re.M)


def flop_bits(module):
    """Every Q bit of a flop cell, as (signal, bit index), named by the first visible net that holds it."""
    names = {}
    for name, net in sorted(module["netnames"].items()):
        if net["hide_name"]:
            continue
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int):
                names.setdefault(bit, (name, index))
    found = []
    for name, cell in module["cells"].items():
        if "dff" not in cell["type"] and "dlatch" not in cell["type"]:
            continue
        for bit in cell["connections"]["Q"]:
            if bit not in names:
                raise SystemExit(f"flop {name} drives a net without a name")
            found.append(names[bit])
    return found


def unpacked_arrays(sources):
    """(element width, elements) of every unpacked array, by its own name."""
    arrays = {}
    for source in sources:
        for high, name, count in UNPACKED.findall(Path(source).read_text()):
            arrays.setdefault(name, set()).add((int(high) + 1, int(count)))
    return arrays


def ranges(indices):
    """Contiguous (high, low) runs of bit indices."""
    runs = []
    for index in sorted(set(indices)):
        if runs and index == runs[-1][0] + 1:
            runs[-1][0] = index
        else:
            runs.append([index, index])
    return [tuple(run) for run in runs]


def checks(bits, widths, arrays):
    """One check_bits line a contiguous run, with an unpacked array checked element by element."""
    by_signal = {}
    for name, index in bits:
        by_signal.setdefault(name, []).append(index)
    lines = []
    for name in sorted(by_signal):
        path = "dut." + name
        leaf = name.split(".")[-1]
        shapes = [shape for shape in arrays.get(leaf, ()) if shape[0] * shape[1] == widths[name]]
        if len(shapes) > 1:
            raise SystemExit(f"{name}: unpacked arrays of more than one shape")
        if shapes:
            # The flattened bit order of an unpacked array is not known here, so every element is checked whole.
            width, count = shapes[0]
            lines += [f"check_bits({path}[{element}], {width});" for element in range(count)]
            continue
        for high, low in ranges(by_signal[name]):
            select = "" if (high, low) == (widths[name] - 1, 0) else f"[{high}:{low}]"
            lines.append(f"check_bits({path}{select}, {high - low + 1});")
    return lines


def main(argv):
    if len(argv) < 4:
        print("usage: reset_flops.py OUTPUT LIBERTY RTL...", file=sys.stderr)
        return 2
    output, liberty, sources = Path(argv[1]), argv[2], argv[3:]
    with tempfile.TemporaryDirectory() as folder:
        netlist = Path(folder) / "rtl.json"
        script = (f"read_liberty -lib {liberty}; read_slang {' '.join(sources)} --top rx_logic; "
                  f"proc; opt_clean; write_json {netlist}")
        subprocess.run(["yosys", "-q", "-p", script], check=True)
        module = json.loads(netlist.read_text())["modules"]["rx_logic"]
    bits = flop_bits(module)
    if not bits:
        raise SystemExit("no flop found in rx_logic")
    widths = {name: len(net["bits"]) for name, net in module["netnames"].items()}
    lines = checks(bits, widths, unpacked_arrays(sources))
    body = "".join(f"    {line}\n" for line in lines)
    output.write_text(f"// {len(bits)} flop bits of rx_logic\ntask check_flops;\n  begin\n{body}  end\nendtask\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
