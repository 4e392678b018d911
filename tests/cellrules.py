import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from rxbench.cells import logical_lines  # noqa: E402

TRANSISTORS = {
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8_hvt",
}
RESISTOR = "sky130_fd_pr__res_high_po"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
LVT_CELLS = {"tia": {"inp", "inn"}, "slicer": {"inp", "inn"}}
JUNCTION = ("ad", "as", "pd", "ps")


def check(path, known_cells):
    """Rule violations of one leaf cell file, as readable strings."""
    path = Path(path)
    name = path.stem
    problems = []
    lines = logical_lines(path.read_text())
    subckts = [line for line in lines if line.split()[0].lower() == ".subckt"]
    if len(subckts) != 1:
        return [f"{path.name}: {len(subckts)} subcircuits, expected one"]
    header = subckts[0].split()
    if header[1].lower() != name:
        problems.append(f"{path.name}: subcircuit {header[1]} is not named after its file")
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head.startswith("."):
            if head not in (".subckt", ".ends", ".param"):
                problems.append(f"{path.name}: control line {words[0]}")
            continue
        if head.startswith("cw_"):
            continue
        if head[0] != "x":
            problems.append(f"{path.name}: element {words[0]} is no kit device or wire load")
            continue
        nets = [word for word in words[1:] if "=" not in word]
        model = nets[-1].lower()
        values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if values.get("m", "1") != values.get("mult", "1"):
            problems.append(f"{path.name}: {words[0]} has m={values.get('m', '1')} but mult={values.get('mult', '1')}")
        if model in TRANSISTORS:
            missing = [key for key in JUNCTION if key not in values]
            if missing:
                problems.append(f"{path.name}: {words[0]} lacks {', '.join(missing)}")
            if model == "sky130_fd_pr__nfet_01v8_lvt":
                allowed = LVT_CELLS.get(name, set())
                if nets[1].lower() not in allowed:
                    problems.append(f"{path.name}: {words[0]} is lvt off the input pair")
        elif model in (RESISTOR, CAPACITOR):
            pass
        elif model.startswith("sky130_fd_pr__"):
            problems.append(f"{path.name}: {words[0]} uses {model}, not allowed here")
        elif model not in known_cells:
            problems.append(f"{path.name}: {words[0]} instantiates unknown {model}")
    return problems


def check_top(path, leaves):
    """The lane top may only instantiate leaf cells."""
    problems = []
    for line in logical_lines(Path(path).read_text()):
        words = line.split()
        head = words[0].lower()
        if head.startswith("."):
            continue
        if head[0] != "x":
            problems.append(f"{Path(path).name}: element {words[0]} in the top level")
        elif words[-1].lower() not in leaves:
            problems.append(f"{Path(path).name}: {words[0]} instantiates {words[-1]}, no leaf cell")
    return problems


def leaf_files(root):
    return sorted(path for path in (Path(root) / "cells").glob("*.spice") if path.stem != "rx_lane")


CODE_PIN = re.compile(r"^(b\d|f\d|c\d|mute|d\d|t\d)$")


def code_nets(path, leaf_ports):
    """Top-level code ports that reach a leaf pin other than a code input."""
    lines = logical_lines(Path(path).read_text())
    header = next(line for line in lines if line.lower().startswith(".subckt")).split()
    ports = [word.lower() for word in header[2:]]
    codes = {port for port in ports if re.match(r"^(b|f|ca|cb|dly|td\d_|te\d_)\d$|^mute$", port)}
    problems = []
    for line in lines:
        words = line.split()
        if words[0][0] not in "xX":
            continue
        pins = leaf_ports[words[-1].lower()]
        for pin, net in zip(pins, (word.lower() for word in words[1:-1])):
            if net in codes and not CODE_PIN.match(pin):
                problems.append(f"{words[0]}: code port {net} reaches pin {pin}")
    return problems
