import re
from pathlib import Path

from .spice import ROOT

FET = re.compile(r"sky130_fd_pr__[np]fet_01v8\w*")


def subckt(name, root=ROOT):
    """Ports and transistor lines of the subcircuit named after its cell file, unit subcircuits left out."""
    path = Path(root) / "cells" / f"{name}.spice"
    if not path.is_file():
        raise FileNotFoundError(f"no cell file {path}")
    ports, devices, inside = None, [], None
    for line in logical_lines(path.read_text()):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower()
            if inside == name:
                ports = [word.lower() for word in words[2:] if "=" not in word]
        elif head == ".ends":
            inside = None
        elif inside == name and head[0] == "x" and len(words) > 5 and FET.fullmatch(words[5].lower()):
            devices.append(dict(name=words[0].lower(), drain=words[1].lower(), gate=words[2].lower(),
                                source=words[3].lower(), model=words[5].lower()))
    if ports is None:
        raise ValueError(f"{path}: no .subckt line")
    return ports, devices


def logical_lines(text):
    """SPICE lines with comments dropped and '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"[$;]", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def netlist_devices(text, name):
    """Transistor lines of subcircuit `name` in a netlist's text, schematic or extracted."""
    devices, inside = [], False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower() == name
        elif head == ".ends":
            inside = False
        elif inside and head[0] == "x" and len(words) > 5 and FET.fullmatch(words[5].lower()):
            devices.append(dict(name=words[0].lower(), drain=words[1].lower(), gate=words[2].lower(),
                                source=words[3].lower(), model=words[5].lower()))
    return devices


def netlist_ports(text, name):
    """Ports of subcircuit `name` in a netlist's text, or None when it has no such subcircuit."""
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            return [word.lower() for word in words[2:] if "=" not in word]
    return None


def probe_names(name, netlist_text, root=ROOT):
    """Schematic device name -> name of one equal device in the simulated netlist.

    An extracted netlist renumbers the devices and splits them into fingers, so each schematic
    device is found by its model, gate and the pair of nets on its channel, with a finger whose
    drain is the schematic's drain taken first."""
    ports, schematic = subckt(name, root)
    simulated = netlist_devices(netlist_text, name)
    if not simulated:
        raise ValueError(f"no transistor of {name} in the simulated netlist")
    names = {}
    for device in schematic:
        channel = {device["drain"], device["source"]}
        found = [other for other in simulated
                 if other["model"] == device["model"] and other["gate"] == device["gate"]
                 and {other["drain"], other["source"]} == channel]
        if not found:
            raise ValueError(f"{name}.{device['name']}: no device with its model and nets in the simulated netlist")
        found.sort(key=lambda other: other["drain"] != device["drain"])
        names[device["name"]] = found[0]["name"]
    return names
