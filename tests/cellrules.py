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
PNP = {"sky130_fd_pr__pnp_05v5_w3p40l3p40", "sky130_fd_pr__pnp_05v5_w0p68l0p68"}
PNP_CELLS = {"vreg"}  # the bandgap reference
JUNCTION = ("ad", "as", "pd", "ps")


def subcircuits(lines):
    """Blocks of a cell file as (header words, body lines), and the lines that stand outside them."""
    blocks, outside, current = [], [], None
    for line in lines:
        head = line.split()[0].lower()
        if head == ".subckt":
            if current is not None:
                outside.append(line)
                continue
            current = (line.split(), [])
        elif head == ".ends":
            if current is None:
                outside.append(line)
                continue
            blocks.append(current)
            current = None
        elif current is None:
            outside.append(line)
        else:
            current[1].append(line)
    if current is not None:
        outside.append(" ".join(current[0]))
    return blocks, outside


def _device_problems(label, cell, body, known_cells):
    problems = []
    for line in body:
        words = line.split()
        head = words[0].lower()
        if head.startswith("."):
            if head != ".param":
                problems.append(f"{label}: control line {words[0]}")
            continue
        if head.startswith("cw_"):
            continue
        if head[0] != "x":
            problems.append(f"{label}: element {words[0]} is no kit device or wire load")
            continue
        nets = [word for word in words[1:] if "=" not in word]
        model = nets[-1].lower()
        values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if values.get("m", "1") != values.get("mult", "1"):
            problems.append(f"{label}: {words[0]} has m={values.get('m', '1')} but mult={values.get('mult', '1')}")
        if model in TRANSISTORS:
            missing = [key for key in JUNCTION if key not in values]
            if missing:
                problems.append(f"{label}: {words[0]} lacks {', '.join(missing)}")
            if model == "sky130_fd_pr__nfet_01v8_lvt":
                allowed = LVT_CELLS.get(cell, set())
                if nets[1].lower() not in allowed:
                    problems.append(f"{label}: {words[0]} is lvt off the input pair")
        elif model in (RESISTOR, CAPACITOR):
            pass
        elif model in PNP:
            if cell not in PNP_CELLS:
                problems.append(f"{label}: {words[0]} is a PNP outside the regulator")
        elif model.startswith("sky130_fd_pr__"):
            problems.append(f"{label}: {words[0]} uses {model}, not allowed here")
        elif model not in known_cells:
            problems.append(f"{label}: {words[0]} instantiates unknown {model}")
    return problems


def _instantiated(body):
    return {[word for word in line.split() if "=" not in word][-1].lower()
            for line in body if line.split()[0][0] in "xX"}


def check(path, known_cells):
    """Rule violations of one leaf cell file, as readable strings.

    The file holds one subcircuit named after it, and any unit subcircuits that it instantiates.
    """
    path = Path(path)
    name = path.stem
    blocks, outside = subcircuits(logical_lines(path.read_text()))
    problems = [f"{path.name}: line outside a subcircuit: {line}" for line in outside]
    names = [words[1].lower() for words, _ in blocks]
    if names.count(name) != 1:
        return problems + [f"{path.name}: {names.count(name)} subcircuits named {name}, expected one"]
    units = {unit for unit in names if unit != name}
    if len(units) != len(names) - 1:
        problems.append(f"{path.name}: a unit subcircuit is defined twice")
    bodies = {words[1].lower(): body for words, body in blocks}
    reached, queue = set(), [name]
    while queue:
        for model in _instantiated(bodies[queue.pop()]) & units - reached:
            reached.add(model)
            queue.append(model)
    for unit in sorted(units - reached):
        problems.append(f"{path.name}: subcircuit {unit} is not instantiated by {name}")
    for unit in sorted(units & set(known_cells)):
        problems.append(f"{path.name}: unit {unit} has the name of a leaf cell")
    for words, body in blocks:
        block = words[1].lower()
        label = path.name if block == name else f"{path.name} ({block})"
        problems += _device_problems(label, name, body, set(known_cells) | units - {block})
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
    codes = {port for port in ports if re.match(r"^(b|f|ca|cb|dly|mdly|td\d_|te\d_|tm_)\d$|^mute$", port)}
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
