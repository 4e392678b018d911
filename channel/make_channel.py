#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")
# The fit must come out the same to the last digit on every host, because signoff's rebuilt check
# compares it with the committed netlist. AVX-512 kernels in NumPy and OpenBLAS move the ninth digit,
# so both are held to the AVX2 kernels with which the committed fit was made.
os.environ["OPENBLAS_CORETYPE"] = "Haswell"
os.environ["NPY_DISABLE_CPU_FEATURES"] = "AVX512F AVX512CD AVX512VL AVX512BW AVX512DQ AVX512_SKX X86_V4"

import numpy as np
from scipy.optimize import brentq, least_squares

HERE = Path(__file__).resolve().parent

# TARGETS
Z0 = 50.0
LOSS_DB = 14.0                 # differential insertion loss at 1 GHz
FEXT_DB = -32.0                # each neighbour, differential to differential, at 1 GHz
SKIN_DB = 8.0                  # share of the 1 GHz loss that goes as sqrt(f), the rest goes as f
PAD = 200e-15
FIT_BAND = (3e6, 3e9)

# LADDER
SECTIONS = 8
SECTION_DELAY = 30e-12
BULK_DELAY = 1.0e-9
LOW_CORNERS = {1: 10e6, 3: 60e6, 5: 250e6, 7: 800e6}   # section index: corner
HIGH_CORNER = 2.5e9                                    # every section, one shared value
CAPACITIVE_SHARE = 0.2         # kc = 0.2 kl, an inductively dominated coupling

CONDUCTORS = ("ap", "an", "vp", "vn", "bp", "bn")      # board order, a and b either side of v
NEIGHBOURS = (("an", "vp"), ("vn", "bp"))
LANES = ("v", "a", "b")
PORTS = [f"{end}_{lane}{pole}" for end in ("tx", "rx") for lane in LANES for pole in "pn"]


def target_db(freq):
    return SKIN_DB * np.sqrt(freq / 1e9) + (LOSS_DB - SKIN_DB) * freq / 1e9


# NETWORK
class Network:
    def __init__(self, ports):
        self.ports = ports
        self.elements = []     # (kind, name, a, b, value)
        self.couplings = []    # (name, inductor, inductor, k)
        self.lines = []        # (name, a, b, z0, td), both ends referred to gnd

    def add(self, kind, name, a, b, value):
        self.elements.append((kind, name, a, b, value))

    def nodes(self):
        names = {n for _, _, a, b, _ in self.elements for n in (a, b)}
        names |= {n for _, a, b, _, _ in self.lines for n in (a, b)}
        names.discard("gnd")
        return sorted(names)


def skin_block(net, tag, a, b, shunt, resistance, corner):
    """Series R || L for the skin effect, and its dual R - C from the shunt node for the dielectric.

    The dual keeps R/L = G/C at every frequency, so the ladder stays at Z0 although the
    bulk of the delay is taken out of it."""
    inductance = resistance / (2 * np.pi * corner)
    net.add("R", f"skin_{tag}", a, b, resistance)
    net.add("L", f"skin_{tag}", a, b, inductance)
    net.add("R", f"diel_{tag}", shunt, f"{shunt}_{tag[-1]}", Z0**2 / resistance)
    net.add("C", f"diel_{tag}", f"{shunt}_{tag[-1]}", "gnd", inductance / Z0**2)


def build(low, high, coupling, conductors=CONDUCTORS):
    inductance, capacitance = Z0 * SECTION_DELAY, SECTION_DELAY / Z0
    neighbours = [pair for pair in NEIGHBOURS if set(pair) <= set(conductors)]
    coupled = {c for pair in neighbours for c in pair}
    mutual_c = CAPACITIVE_SHARE * coupling * capacitance
    net = Network([p for p in PORTS if p[3:] in conductors])

    for c in conductors:
        ground_c = capacitance - (mutual_c if c in coupled else 0.0)
        net.add("C", f"pad_tx_{c}", f"tx_{c}", "gnd", PAD)
        net.add("C", f"line_{c}_0", f"tx_{c}", "gnd", ground_c / 2)
        previous = f"tx_{c}"
        for k in range(1, SECTIONS + 1):
            node = f"{c}{k}"
            net.add("L", f"ext_{c}_{k}", previous, f"{node}s", inductance)
            if k in LOW_CORNERS:
                skin_block(net, f"{c}_{k}l", f"{node}s", f"{node}t", node, low[k], LOW_CORNERS[k])
                skin_block(net, f"{c}_{k}h", f"{node}t", node, node, high, HIGH_CORNER)
            else:
                skin_block(net, f"{c}_{k}h", f"{node}s", node, node, high, HIGH_CORNER)
            net.add("C", f"line_{c}_{k}", node, "gnd", ground_c * (0.5 if k == SECTIONS else 1.0))
            previous = node
        net.lines.append((f"bulk_{c}", previous, f"rx_{c}", Z0, BULK_DELAY))
        net.add("C", f"pad_rx_{c}", f"rx_{c}", "gnd", PAD)

    # COUPLING
    for first, second in neighbours:
        for k in range(SECTIONS + 1):
            a, b = (f"tx_{first}", f"tx_{second}") if k == 0 else (f"{first}{k}", f"{second}{k}")
            share = 0.5 if k in (0, SECTIONS) else 1.0
            net.add("C", f"mutual_{first}_{second}_{k}", a, b, mutual_c * share)
        for k in range(1, SECTIONS + 1):
            net.couplings.append((f"{first}_{second}_{k}", f"ext_{first}_{k}", f"ext_{second}_{k}", coupling))
    return net


def sparameters(net, freq):
    """Single-ended S matrix of the network's ports (50 ohm), one matrix a frequency."""
    nodes = net.nodes()
    index = {n: i for i, n in enumerate(nodes)}
    inductors = {name: (a, b, value) for kind, name, a, b, value in net.elements if kind == "L"}
    names = list(inductors)
    position = {n: i for i, n in enumerate(names)}
    lmatrix = np.diag([inductors[n][2] for n in names])
    for _, first, second, k in net.couplings:
        m = k * np.sqrt(inductors[first][2] * inductors[second][2])
        lmatrix[position[first], position[second]] = lmatrix[position[second], position[first]] = m
    incidence = np.zeros((len(nodes), len(names)))
    for j, n in enumerate(names):
        a, b, _ = inductors[n]
        for node, sign in ((a, 1), (b, -1)):
            if node != "gnd":
                incidence[index[node], j] += sign
    inductive = incidence @ np.linalg.inv(lmatrix) @ incidence.T

    conductance = np.zeros((len(nodes), len(nodes)))
    capacitive = np.zeros((len(nodes), len(nodes)))
    for kind, _, a, b, value in net.elements:
        if kind == "L":
            continue
        matrix, g = (conductance, 1 / value) if kind == "R" else (capacitive, value)
        for p, q, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if p != "gnd" and q != "gnd":
                matrix[index[p], index[q]] += sign * g
    ports = [index[p] for p in net.ports]
    for p in ports:
        conductance[p, p] += 1 / Z0

    # each line adds its two end currents as unknowns, so a length of n half waves stays regular
    size = len(nodes) + 2 * len(net.lines)
    result = []
    for f in np.atleast_1d(freq):
        w = 2 * np.pi * f
        y = np.zeros((size, size), complex)
        y[:len(nodes), :len(nodes)] = conductance + 1j * w * capacitive + inductive / (1j * w)
        for number, (_, a, b, z0, td) in enumerate(net.lines):
            i, j = index[a], index[b]
            near, far = len(nodes) + 2 * number, len(nodes) + 2 * number + 1
            cos, sin = np.cos(w * td), np.sin(w * td)
            y[i, near] += 1                  # current into the line at a
            y[j, far] -= 1                   # current out of the line at b
            y[near, i], y[near, j], y[near, far] = 1, -cos, -1j * z0 * sin
            y[far, near], y[far, j], y[far, far] = 1, -1j * sin / z0, -cos
        rhs = np.zeros((size, len(ports)))
        rhs[ports, np.arange(len(ports))] = 1 / Z0
        voltage = np.linalg.solve(y, rhs)[ports]
        result.append(2 * voltage - np.eye(len(ports)))
    return np.array(result)


def figures(net, freq):
    """Differential figures in dB: loss and return loss of v, FEXT and NEXT from a and b."""
    s = sparameters(net, freq)
    mode = np.zeros((6, 12))
    for lane in range(6):
        mode[lane, 2 * lane], mode[lane, 2 * lane + 1] = 1 / np.sqrt(2), -1 / np.sqrt(2)
    sdd = mode @ s @ mode.T                 # ports tx v, a, b then rx v, a, b
    db = lambda x: 20 * np.log10(np.abs(x))
    return dict(loss=-db(sdd[:, 3, 0]), return_loss=-db(sdd[:, 0, 0]),
                fext_a=db(sdd[:, 3, 1]), fext_b=db(sdd[:, 3, 2]),
                next_a=db(sdd[:, 0, 1]), next_b=db(sdd[:, 0, 2]))


# FIT
def fit_shape(coupling, start):
    """Skin resistances that give the target loss shape over the fit band at this coupling."""
    freq = np.geomspace(*FIT_BAND, 30)
    target = target_db(freq)
    keys = sorted(LOW_CORNERS)

    def residual(logs):
        values = np.exp(logs)
        loss = figures(build(dict(zip(keys, values[:-1])), values[-1], coupling), freq)["loss"]
        return (loss - target) / (0.3 + 0.05 * target)

    result = least_squares(residual, np.log(start), bounds=(np.log(1e-2), np.log(200)), x_scale=1.0)
    values = np.exp(result.x)
    return dict(zip(keys, values[:-1])), values[-1]


def fit():
    keys = sorted(LOW_CORNERS)
    one = np.array([1e9])

    def rescaled(low, high, coupling):
        error = lambda s: figures(build({k: r * s for k, r in low.items()}, high * s, coupling), one)["loss"][0] - LOSS_DB
        scale = brentq(error, 0.5, 2.0, xtol=1e-6)
        return {k: r * scale for k, r in low.items()}, high * scale

    values, coupling = np.full(len(keys) + 1, 10.0), 0.4
    for _ in range(2):
        low, high = rescaled(*fit_shape(coupling, values), coupling)
        coupling = brentq(lambda k: figures(build(low, high, k), one)["fext_a"][0] - FEXT_DB, 0.02, 0.9, xtol=1e-6)
        values = np.array([low[k] for k in keys] + [high])
    low, high = rescaled(low, high, coupling)
    return low, high, coupling


# SPICE
def write(net, path):
    lines = [
        "* Generated by make_channel.py, do not edit by hand (rerun the script instead)",
        f"* victim v between lanes a and b, {LOSS_DB:g} dB differential loss and {FEXT_DB:g} dB FEXT"
        f" from each neighbour at 1 GHz, {PAD * 1e15:g} fF pads, bulk delay {BULK_DELAY * 1e9:g} ns",
        ".subckt channel " + " ".join(PORTS) + " gnd",
    ]
    for kind, name, a, b, value in net.elements:
        lines.append(f"{kind}{name} {a} {b} {value:.9g}")
    for name, first, second, k in net.couplings:
        lines.append(f"K{name} L{first} L{second} {k:.9g}")
    # lossless T for the bulk delay, rel=10 keeps its breakpoints sparse
    for name, a, b, z0, td in net.lines:
        lines.append(f"T{name} {a} gnd {b} gnd z0={z0:g} td={td:.6g} rel=10")
    lines.append(".ends channel")
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="fit the bench channel and write its netlist")
    parser.add_argument("--out", type=Path, default=HERE / "channel.spice")
    args = parser.parse_args()
    low, high, coupling = fit()
    net = build(low, high, coupling)
    write(net, args.out)
    freq = np.array([0.1e9, 0.5e9, 1e9, 2e9])
    result = figures(net, freq)
    print(f"nodes = {len(net.nodes())}")
    for i, f in enumerate(freq):
        print(f"{f / 1e9:.1f} GHz: loss {result['loss'][i]:.2f} dB (target {target_db(f):.2f}),"
              f" fext {result['fext_a'][i]:.2f} / {result['fext_b'][i]:.2f} dB,"
              f" return loss {result['return_loss'][i]:.1f} dB")
    print(f"kl = {coupling:.4f}, kc = {CAPACITIVE_SHARE * coupling:.4f}")
    print("skin ohm = " + ", ".join(f"{LOW_CORNERS[k] / 1e6:g} MHz {r:.3f}" for k, r in low.items())
          + f", {HIGH_CORNER / 1e6:g} MHz {high:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
