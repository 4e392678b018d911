import dataclasses
import re

import numpy as np

from . import cells, measure, spice
from .levels import PAD_CAP, TAIL, VTT

BACK_OHMS = 50.0  # transmitter back-termination, each side
RF_NETS = (("fop", "inp"), ("fon", "inn"))
RF_STEPS = {"up": 1.2, "down": 0.8}
LENGTH_SCALES = np.linspace(0.2, 2.6, 49)  # trial lengths over the drawn one, wide as the heads carry half of RF

DEVICES = {
    "xm1p": "nfet_01v8_lvt", "xm1n": "nfet_01v8_lvt",
    "xm2p": "nfet_01v8", "xm2n": "nfet_01v8",
    "xm3p": "nfet_01v8", "xm3n": "nfet_01v8",
    "xm4": "nfet_01v8", "xm5": "nfet_01v8",
    "xm6": "pfet_01v8", "xm7p": "pfet_01v8", "xm7n": "pfet_01v8",
}


def load(vdd):
    return "\n".join([
        "vctle vctle 0 0",
        "ibctle vdd ibctle 20u",
        "xctle outp outn ctlep ctlen vctle vctle vctle vctle ibctle vdd 0 ctle",
        f"vdd vdd 0 {vdd}",
    ])


def small_signal_deck(ctx):
    lines = [
        # TIA UNDER TEST
        f"vdut supply 0 {ctx.vdd}",
        "ibias vdd ibtia 20u",
        "xtia padp padn outp outn ibtia supply 0 tia",
        load(ctx.vdd),

        # PAD AND TRANSMITTER
        # The transmitter is a Norton source as in the lane: its back termination to VTT each side,
        # its tail shared at rest, and 1 A of differential AC current.
        f"cpadp padp 0 {PAD_CAP}",
        f"cpadn padn 0 {PAD_CAP}",
        f"vtt vtt 0 {VTT}",
        f"rbackp vtt padp {BACK_OHMS}",
        f"rbackn vtt padn {BACK_OHMS}",
        f"idrivep 0 padp dc {-TAIL / 2} ac 1",
        f"idriven 0 padn dc {-TAIL / 2} ac 1 180",

        ".control",
        spice.WRITE,
        "op",
        "let incm = (v(padp) + v(padn)) / 2",
        "let outcm = (v(outp) + v(outn)) / 2",
        "let current = -i(vdut)",
        "wrdata operating.txt incm outcm current",
        "ac dec 40 1meg 20g",
        "let pad = v(padp) - v(padn)",
        f"let taken = 1 - pad / {2 * BACK_OHMS}",
        "let gain = (v(outp) - v(outn)) / pad",
        "let open = (v(xtia.fon) - v(xtia.fop)) / pad",
        "wrdata ac.txt real(pad) imag(pad) real(taken) imag(taken) real(gain) imag(gain) real(open) imag(open)",
        ".endc",
    ]
    return "\n".join(lines)


def headroom_deck(ctx):
    names = []
    lets = []
    simulated = cells.probe_names("tia", ctx.netlist.read_text())
    for device, model in DEVICES.items():
        probe = f"@m.xtia.{simulated[device]}.msky130_fd_pr__{model}"
        lets.append(f"let h_{device} = abs({probe}[vds]) - abs({probe}[vdsat])")
        names.append(f"h_{device}")
    lines = [
        # TIA UNDER TEST
        f"vdut supply 0 {ctx.vdd}",
        "ibias vdd ibtia 20u",
        "xtia padp padn outp outn ibtia supply 0 tia",
        load(ctx.vdd),

        # TRANSMITTER HOLDING A LONG RUN OF ONES
        f"vtt vtt 0 {VTT}",
        f"rbackp vtt padp {BACK_OHMS}",
        f"rbackn vtt padn {BACK_OHMS}",
        f"itail padn 0 {TAIL}",

        ".control",
        spice.WRITE,
        "op",
        *lets,
        "let pad = v(padp) - v(padn)",
        "let out = v(outp) - v(outn)",
        f"wrdata headroom.txt pad out {' '.join(names)}",
        ".endc",
    ]
    return "\n".join(lines)


def at(freq, values, f):
    return np.interp(np.log(f), np.log(freq), values)


def rational_fit(freq, h, num_order=2, den_order=3, iterations=20):
    """Zeros and poles (Hz) of N(s)/D(s) fitted to h by Sanathanan-Koerner iteration."""
    scale = 2 * np.pi * np.sqrt(freq[0] * freq[-1]) * 10
    x = 2j * np.pi * freq / scale
    weight = np.ones_like(freq)
    for _ in range(iterations):
        columns = [x**k / weight for k in range(num_order + 1)]
        columns += [-h * x**k / weight for k in range(1, den_order + 1)]
        matrix = np.array(columns).T
        lhs = np.vstack([matrix.real, matrix.imag])
        rhs = np.concatenate([(h / weight).real, (h / weight).imag])
        coef = np.linalg.lstsq(lhs, rhs, rcond=None)[0]
        num = coef[:num_order + 1]
        den = np.concatenate([[1.0], coef[num_order + 1:]])
        weight = abs(np.polyval(den[::-1], x))
    zeros = np.roots(num[::-1]) * scale / (2 * np.pi)
    poles = np.roots(den[::-1]) * scale / (2 * np.pi)
    return zeros, poles


def pole_zero(freq, open_loop, fmax=10e9):
    band = freq <= fmax
    zeros, poles = rational_fit(freq[band], open_loop[band])
    slowest = poles[np.argmin(abs(poles))]
    real_lhp = [abs(z) for z in zeros if abs(z.imag) < 1e-6 * abs(z) and z.real < 0]
    return {
        "tia_pole_hz": float(abs(slowest)),
        "tia_pole_eta": float(abs(slowest.imag / slowest.real)),
        "tia_zero_hz": float(min(real_lhp)) if real_lhp else 0.0,
        "tia_rhp_zero_hz": float(min(abs(z) for z in zeros if z.real > 0)) if any(zeros.real > 0) else 0.0,
    }


# FEEDBACK RESISTOR STEP

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if match is None:
        raise spice.SimulationError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def statements(text):
    """SPICE statements as (first line, last line, text), continuation lines joined."""
    lines = text.splitlines()
    found = []
    for index, line in enumerate(lines):
        line = re.sub(r"\s[$;].*$", "", line)
        if line.startswith("+") and found:
            first, _, joined = found[-1]
            found[-1] = (first, index, joined + " " + line[1:].strip())
        else:
            found.append((index, index, line.strip()))
    return lines, found


def _resistor_nodes(tokens):
    """The two body nodes of a resistor statement, or None for any other statement."""
    name = tokens[0].lower()
    if name.startswith("r") and len(tokens) >= 4:
        return tokens[1].lower(), tokens[2].lower()
    if name.startswith("x"):
        model = next((k for k in range(len(tokens) - 1, 0, -1) if "=" not in tokens[k]), None)
        if model is not None and model >= 3 and "res" in tokens[model].lower():
            return tokens[1].lower(), tokens[2].lower()
    return None


def feedback_resistors(text, cell="tia"):
    """Statements of the resistors joining each follower output to its pad, inside the cell."""
    lines, found = statements(text)
    inside = False
    chosen = {nets: [] for nets in RF_NETS}
    for first, last, statement in found:
        tokens = statement.split()
        if not tokens:
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            inside = len(tokens) > 1 and tokens[1].lower() == cell
            continue
        if keyword == ".ends":
            inside = False
            continue
        nodes = _resistor_nodes(tokens) if inside else None
        for nets in RF_NETS:
            if nodes is not None and set(nodes) == set(nets):
                chosen[nets].append((first, last, statement))
    for nets, picked in chosen.items():
        if not picked:
            raise spice.SimulationError(f"no resistor between {nets[0]} and {nets[1]} in subckt {cell}")
    return lines, [item for picked in chosen.values() for item in picked]


def _scaled(statement, key, factor):
    pattern = re.compile(rf"(\s{key}\s*=\s*)([-+0-9.eE]+)([a-zA-Z]*)", re.IGNORECASE)
    match = pattern.search(" " + statement)
    if match is None:
        raise spice.SimulationError(f"no {key}= on the feedback resistor: {statement}")
    value = float(match.group(2)) * factor
    return pattern.sub(lambda m: f"{m.group(1)}{value:.6g}{m.group(3)}", " " + statement, count=1).strip()


def length_scale(scales, ohms, factor):
    """Body length, against the drawn one, that gives factor times the resistance at scale 1."""
    scales = np.asarray(scales, dtype=float)
    ohms = np.asarray(ohms, dtype=float)
    if scales.size != ohms.size or scales.size < 2:
        raise ValueError("scales and ohms: need two or more pairs of equal count")
    if not np.all(np.isfinite(ohms)) or np.any(ohms <= 0) or np.any(np.diff(ohms) <= 0):
        raise ValueError("ohms: resistance must be positive and rise with length")
    target = factor * np.interp(1.0, scales, ohms)
    if not ohms[0] <= target <= ohms[-1]:
        raise ValueError(f"{factor} times the resistance lies outside the lengths tried")
    return float(np.interp(target, ohms, scales))


def _resistance_deck(statement, scales):
    tokens = statement.split()
    model = next(k for k in range(len(tokens) - 1, 0, -1) if "=" not in tokens[k])
    lines = []
    for index, scale in enumerate(scales):
        trial = _scaled(" ".join(tokens[model:]), "l", scale)
        grounds = " ".join("0" for _ in tokens[2:model])
        lines += [f"xtrial{index} trial{index} {grounds} {trial}", f"vtrial{index} trial{index} 0 0.1"]
    ohms = [f"r{index}" for index in range(len(scales))]
    lets = [f"let r{index} = -0.1 / i(vtrial{index})" for index in range(len(scales))]
    return "\n".join(lines + [".control", spice.WRITE, "op", *lets, f"wrdata ohms.txt {' '.join(ohms)}", ".endc"])


def stepped_netlist(ctx, factor, name):
    """Copy of the netlist with every feedback resistor's body length set for factor times its resistance.

    Only the length of each resistor between fop and inp (fon and inn) changes. The poly heads
    do not scale with length, so the length is found from the kit's own resistance at several
    lengths in one operating point run, and parasitic capacitors of an extraction stay as drawn.
    """
    lines, resistors = feedback_resistors(ctx.netlist.read_text())
    replaced = {}
    for first, last, statement in resistors:
        if statement.split()[0].lower().startswith("r"):
            tokens = statement.split()
            value = spice_number(tokens[3]) * factor
            replaced[first] = (last, " ".join(tokens[:3] + [f"{value:.6g}"] + tokens[4:]))
            continue
        folder = spice.run(ctx, f"{name}_ohms", _resistance_deck(statement, LENGTH_SCALES))
        data = spice.read(folder / "ohms.txt")
        ohms = [float(data[f"r{index}"][0]) for index in range(LENGTH_SCALES.size)]
        scale = length_scale(LENGTH_SCALES, ohms, factor)
        replaced[first] = (last, _scaled(statement, "l", scale))
    out = []
    index = 0
    while index < len(lines):
        if index in replaced:
            last, statement = replaced[index]
            out.append(statement)
            index = last + 1
        else:
            out.append(lines[index])
            index += 1
    folder = ctx.workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "stepped.spice"
    path.write_text("\n".join(out) + "\n")
    return path


def closed_loop(data):
    """Differential transimpedance and its -3 dB bandwidth.

    The transimpedance is the output over the transmitter's differential current, so the share of
    that current lost in the back termination counts, as it does in the lane."""
    freq = data["frequency"]
    pad = data["real(pad)"] + 1j * data["imag(pad)"]
    gain = data["real(gain)"] + 1j * data["imag(gain)"]
    transimpedance = gain * pad
    return float(abs(transimpedance[0])), measure.bandwidth_hz(freq, transimpedance)


def input_impedance(data):
    """Differential impedance of the pads and the TIA, the back termination taken out."""
    pad = data["real(pad)"] + 1j * data["imag(pad)"]
    taken = data["real(taken)"] + 1j * data["imag(taken)"]
    return pad / taken


def shift_pct(nominal, stepped):
    """Signed change in % of each stepped value, and the larger magnitude of them."""
    nominal = float(nominal)
    if not np.isfinite(nominal) or nominal <= 0:
        raise ValueError(f"nominal: must be positive, got {nominal}")
    signed = {}
    for name, value in stepped.items():
        value = float(value)
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name}: must be positive, got {value}")
        signed[name] = 100 * (value / nominal - 1)
    if not signed:
        raise ValueError("stepped: no values")
    return signed, max(abs(value) for value in signed.values())


def rf_step(ctx, transimpedance, bandwidth):
    gains, bandwidths = {}, {}
    for name, factor in RF_STEPS.items():
        stepped = dataclasses.replace(ctx, netlist=stepped_netlist(ctx, factor, f"tia_rf_{name}"))
        folder = spice.run(stepped, f"tia_rf_{name}", small_signal_deck(stepped))
        gains[name], bandwidths[name] = closed_loop(spice.read(folder / "ac.txt"))
    gain_signed, gain_worst = shift_pct(transimpedance, gains)
    bandwidth_signed, bandwidth_worst = shift_pct(bandwidth, bandwidths)
    figures = {"tia_gain_shift_pct": gain_worst, "tia_bandwidth_shift_pct": bandwidth_worst}
    for name in RF_STEPS:
        figures[f"tia_gain_shift_rf_{name}_pct"] = gain_signed[name]
        figures[f"tia_bandwidth_shift_rf_{name}_pct"] = bandwidth_signed[name]
    return figures


def run(ctx):
    folder = spice.run(ctx, "tia_ac", small_signal_deck(ctx))
    operating = spice.read(folder / "operating.txt")
    data = spice.read(folder / "ac.txt")
    freq = data["frequency"]
    zdiff = input_impedance(data)
    gain = data["real(gain)"] + 1j * data["imag(gain)"]
    open_loop = data["real(open)"] + 1j * data["imag(open)"]

    # S11 AND INPUT IMPEDANCE
    index = np.argmin(abs(freq - 1e9))
    reflection = (zdiff - 100.0) / (zdiff + 100.0)
    figures = {
        "return_loss_db": measure.return_loss_db(freq, zdiff),
        "tia_zin_dc_ohm": float(abs(zdiff[0]) / 2),
        "tia_zin_1g_ohm": float(abs(zdiff[index]) / 2),
        "tia_zin_1g_deg": float(np.degrees(np.angle(zdiff[index]))),
        "tia_s11_1g_db": float(20 * np.log10(abs(reflection[index]))),
    }

    # CLOSED LOOP, PAD TO OUTPUTS
    gain_db = 20 * np.log10(abs(gain))
    figures["tia_gain_dc_db"] = float(gain_db[0])
    figures["tia_gain_1g_db"] = float(at(freq, gain_db, 1e9))
    figures["tia_peaking_db"] = measure.peaking_db(freq, gain)
    transimpedance, bandwidth = closed_loop(data)
    figures["tia_transimpedance_ohm"] = transimpedance
    figures["tia_bandwidth_ghz"] = bandwidth / 1e9

    # OPEN LOOP, PAD TO FOLLOWERS
    open_db = 20 * np.log10(abs(open_loop))
    below = np.nonzero(open_db < open_db[0] - 3)[0]
    figures["tia_a0_db"] = float(open_db[0])
    figures["tia_a1g_db"] = float(at(freq, open_db, 1e9))
    figures["tia_a_peaking_db"] = float(open_db.max() - open_db[0])
    figures["tia_a_f3db_ghz"] = float(freq[below[0]] / 1e9) if below.size else float(freq[-1] / 1e9)

    # OPEN LOOP POLES AND ZERO
    # Fitted to the pad-to-follower response of the closed loop, so the zeros include the
    # feedthrough of RF, and the poles are those with the pads held.
    figures.update(pole_zero(freq, open_loop))

    # The operating point is the lane's, with the transmitter at rest. The open pad's own common
    # mode is open_pad_input_cm_v.
    figures["tia_input_cm_v"] = float(operating["incm"][0])
    figures["tia_output_cm_v"] = float(operating["outcm"][0])
    figures["tia_current_ma"] = float(operating["current"][0] * 1e3)

    # LONG RUN HEADROOM
    folder = spice.run(ctx, "tia_longrun", headroom_deck(ctx))
    longrun = spice.read(folder / "headroom.txt")
    margins = {device: float(longrun[f"h_{device}"][0]) for device in DEVICES}
    figures["tia_longrun_pad_vppd"] = float(2 * abs(longrun["pad"][0]))
    figures["tia_longrun_out_vppd"] = float(2 * abs(longrun["out"][0]))
    figures["tia_headroom_v"] = min(margins.values())
    for device, margin in margins.items():
        figures[f"tia_headroom_{device}_v"] = margin

    # FEEDBACK RESISTOR STEPPED BY +-20 %
    # The shifts are of the transimpedance and bandwidth of closed_loop, through the back termination.
    figures.update(rf_step(ctx, transimpedance, bandwidth))
    return figures
