import re

import numpy as np

from . import cells, channel, measure, spice, transmitter
from .levels import AGGRESSOR_SEEDS, PAD_CAP, TAIL, UI, VTT
from .prbs import prbs

STAGE_CODES = range(8)
SLICERS = 9  # four data, four edge and the monitor
NODE = re.compile(r"^([A-Za-z_][\w.]*) = ([-+]?\d\.\d+e[-+]\d+)$", re.MULTILINE)
_mute = {}  # residual of each run folder, corner and CTLE code
_held = {}  # nodesets of each run folder and corner

# Gate lines that switch a device fully on or off. Any net that an inverter drives from one of
# them is added by device_roles.
CONTROLS = {"tia": (), "ctle": ("c0", "c1", "c2", "mute")}

# Transmitter at rest behind its 50 ohm, with a differential AC source on VTT
DRIVE = f"""
itxp padp 0 dc {TAIL / 2}
itxn padn 0 dc {TAIL / 2}
rtxp padp vttp 50
rtxn padn vttn 50
vvttp vttp 0 dc {VTT} ac 0.5
vvttn vttn 0 dc {VTT} ac 0.5 180
"""


def netlist(ctx, ctle1=0, ctle2=0, mute=0, pads=True):
    """TIA, two CTLE stages and nine idle slicers as the lane has them, fed by the real bias cell.

    Behind the channel, which ends in its own 200 fF pads, pads=False keeps one pad load."""
    vdd = ctx.vdd
    slicers = "\n".join(
        f"xs{k} si_p si_n sclk sq{k}p sq{k}n {' '.join(['vss'] * 8)} ib_s{k} vdd vss slicer" for k in range(SLICERS)
    )
    return f"""
vdd vdd 0 {vdd}
vvss vss 0 0
iref vdd iref 20u
xbias iref ib_tia ib_ctle1 ib_ctle2 ib_ring {' '.join(f'ib_s{k}' for k in range(SLICERS))} vdd vss bias
rring ib_ring vss 40k
xtia padp padn ta_p ta_n ib_tia vdd vss tia
xctle1 ta_p ta_n ca_p ca_n ca0 ca1 ca2 mute ib_ctle1 vdd vss ctle
xctle2 ca_p ca_n si_p si_n cb0 cb1 cb2 mute ib_ctle2 vdd vss ctle
{slicers}
vsclk sclk 0 0
vmute mute 0 {vdd if mute else 0}
{spice.code_sources('ca', ctle1, 3, vdd)}
{spice.code_sources('cb', ctle2, 3, vdd)}
""" + (f"cpadp padp 0 {PAD_CAP}\ncpadn padn 0 {PAD_CAP}\n" if pads else "")


def nodeset(ctx):
    """Starting guesses for the operating point of the front end.

    An on switch with both ends at 0 V, and the two stages' common-mode loops in cascade, each
    defeat the first Newton solve, so without these every operating point needs gmin stepping. At
    tt it still needs it with them, so the code loops start from operating_point instead."""
    switches = [f"v(xctle{stage}.{side}{bit})=1m" for stage in (1, 2) for bit in range(3) for side in "ab"]
    outputs = [f"v({net})={2 * ctx.vdd / 3:.4g}" for net in ("ca_p", "ca_n", "si_p", "si_n")]
    return "\n.nodeset " + " ".join(switches + outputs) + "\n"


def transistor_nets(ctx, text):
    """Names, as print all gives them, of the nets of text and of its cell instances that a transistor
    touches, less the logic lines (nets that a voltage source holds and those that inverters drive
    from them)."""
    netlist = ctx.netlist.read_text()
    statements = [line.split() for line in cells.logical_lines(text)]
    held = {"0"} | {words[1].lower() for words in statements
                    if words[0][0].lower() == "v" and len(words) > 3 and words[2] == "0"}
    found, nets = {}, set()
    for words in statements:
        if words[0][0].lower() != "x":
            continue
        cell = words[-1].lower()
        if cell not in found:
            found[cell] = cells.netlist_ports(netlist, cell), cells.netlist_devices(netlist, cell)
        ports, devices = found[cell]
        if not ports:
            continue
        instance = words[0].lower()
        outside = dict(zip(ports, (word.lower() for word in words[1:-1] if "=" not in word)))
        touched = {net for device in devices for net in (device["drain"], device["gate"], device["source"])}

        # LOGIC LINES
        logic = {port for port, net in outside.items() if net in held}
        grown = True
        while grown:
            ends = {}
            for device in devices:
                channel = {device["drain"], device["source"]}
                rail = channel & logic
                if device["gate"] in logic and len(channel) == 2 and rail and not channel <= logic:
                    kind = "p" if "pfet" in device["model"] else "n"
                    ends.setdefault((device["gate"], (channel - rail).pop()), set()).add(kind)
            driven = {output for (_, output), kinds in ends.items() if kinds == {"n", "p"}}
            grown = bool(driven - logic)
            logic |= driven

        nets |= {outside[net] for net in touched & set(outside) if outside[net] not in held}
        nets |= {f"{instance}.{net}" for net in touched - set(outside) - logic}
    return nets


def nodesets(ctx, name, circuit, options="klu"):
    """.nodeset lines from one operating point of the circuit, for the code loops that follow it.

    Every AC analysis finds its operating point afresh, which from nothing takes gmin stepping and
    from these a few Newton steps. The codes only switch devices that carry no DC current, so the
    point is the same at every code."""
    body = circuit + f"\n.options {options}\n.control\nop\nprint all\n.endc\n"
    log = (spice.run(ctx, name, body) / "run.log").read_text()

    # In each Newton step that holds the nodesets, ngspice passes over every node of the circuit for
    # each of them, and a nodeset on every net took about three quarters of the pulse deck's CPU. So
    # only the nets that transistors touch are held, and the logic lines, the channel and the
    # resistors' inner nodes follow within the same steps. Device-internal nodes carry a '#' and are
    # left to the models.
    kept = transistor_nets(ctx, circuit)
    nodes = [(node, value) for node, value in NODE.findall(log) if node in kept]
    if len(nodes) < 16 or not any(node == "si_p" for node, _ in nodes):
        raise spice.SimulationError(f"{name}: only {len(nodes)} node voltages in the log")
    return "\n".join(f".nodeset v({node})={value}" for node, value in nodes) + "\n"


def operating_point(ctx):
    """Nodesets of the front end on its transmitter at rest, found once for each bench run."""
    # The slicers' output latches hold either state at rest with their clock low. So this point is
    # found from the same guesses and by the same steps as each point of the AC deck was before,
    # Newton first and gmin stepping only where that fails, and the latches come up as they did.
    key = (str(ctx.workdir), str(ctx.netlist), ctx.corner)
    if key not in _held:
        _held[key] = nodesets(ctx, "frontend_op", netlist(ctx) + DRIVE + nodeset(ctx))
    return _held[key]


def ac_deck(ctx):
    """Pad to slicer input at every pair of stage codes, in one deck."""
    vdd = ctx.vdd
    steps = []
    for first in STAGE_CODES:
        for second in STAGE_CODES:
            sets = [f"alter vca{bit} dc={vdd if first >> bit & 1 else 0}" for bit in range(3)]
            sets += [f"alter vcb{bit} dc={vdd if second >> bit & 1 else 0}" for bit in range(3)]
            steps += sets + [
                "ac dec 2 1e6 1e9",
                "let pad = v(padp) - v(padn)",
                "let hs = (v(si_p) - v(si_n)) / pad",
                "let ht = (v(ta_p) - v(ta_n)) / pad",
                f"wrdata fe_{first}{second}.dat real(hs) imag(hs) real(ht) imag(ht)",
                "destroy all",
            ]
    # Only the pad, TIA and slicer-input nodes are kept, and each plot is dropped once written,
    # because the 64 plots of every node of the extracted TIA took 4 GB.
    save = "save v(padp) v(padn) v(ta_p) v(ta_n) v(si_p) v(si_n)"
    body = (netlist(ctx) + DRIVE + operating_point(ctx) + "\n.options klu\n.control\n" + spice.WRITE + "\n" + save + "\n"
            + "\n".join(steps) + "\n.endc\n")
    return spice.run(ctx, "frontend_ac", body)


def responses(folder):
    table = {}
    for first in STAGE_CODES:
        for second in STAGE_CODES:
            data = spice.read(folder / f"fe_{first}{second}.dat")
            keys = list(data)
            freq = data[keys[0]]
            slicer = data[keys[1]] + 1j * data[keys[2]]
            tia = data[keys[3]] + 1j * data[keys[4]]
            table[first, second] = (freq, slicer, tia)
    return table


def run(ctx):
    table = responses(ac_deck(ctx))
    loss = channel_loss_db(ctx)
    peaking = {code: measure.peaking_db(freq, slicer) for code, (freq, slicer, _) in table.items()}
    freq, slicer, tia = table[0, 0]
    figures = {
        "peaking_low_db": peaking[0, 0],
        "peaking_high_db": peaking[7, 7],
        "tia_peaking_share_db": measure.peaking_db(freq, tia),
        "frontend_gain_dc_db": 20 * np.log10(abs(slicer[0])),
        "channel_loss_1g_db": -loss,
    }
    first, second, residual = best_code(table, loss)
    figures.update(ctle1_code=first, ctle2_code=second, flatness_db=residual)
    figures.update(cmrr(ctx, first, second))
    figures.update(headroom(ctx, first, second))
    print("front-end peaking at 1 GHz over DC, dB (rows CTLE1 code, columns CTLE2 code)")
    for first in STAGE_CODES:
        print(f"  {first}: " + " ".join(f"{peaking[first, second]:5.1f}" for second in STAGE_CODES))
    return figures


def channel_loss_db(ctx):
    """Victim Sdd21 at 1 GHz over DC."""
    return measure.peaking_db(*channel.sdd21(ctx, "channel_ac", "v", "dec 20 1e6 2e9"))


def best_code(table, loss):
    residual = {code: measure.peaking_db(freq, slicer) + loss for code, (freq, slicer, _) in table.items()}
    first, second = min(residual, key=lambda code: (abs(residual[code]), code))
    return first, second, residual[first, second]


def pattern(count=31):
    """PRBS7 bits around its run of seven ones, so the run holds both long runs and transitions."""
    bits = prbs(7, 127 + count)
    start = max(0, int(np.flatnonzero(np.convolve(bits, np.ones(7), "valid") == 7)[0]) - 12)
    return bits[start:start + count]


CMRR_BAND = (10e6, 4e9)
CMRR_NAMES = ("padd", "padc", "outd", "outc")


def cmrr(ctx, first=0, second=0):
    """Differential over common-mode gain from pad to slicer input at 1 GHz, and its least value
    over CMRR_BAND with the frequency there, at the given codes."""
    steps = ["save v(padp) v(padn) v(si_p) v(si_n)"]
    for mode, phase in (("dm", 180), ("cm", 0)):
        steps.append(f"alter @vvttn[acphase] = {phase}")
        for name, sweep in (("", "lin 1 1e9 1e9"), ("_band", f"dec 20 {CMRR_BAND[0]:g} {CMRR_BAND[1]:g}")):
            steps += [
                f"ac {sweep}",
                "let padd = v(padp) - v(padn)",
                "let padc = (v(padp) + v(padn)) / 2",
                "let outd = v(si_p) - v(si_n)",
                "let outc = (v(si_p) + v(si_n)) / 2",
                f"wrdata {mode}{name}.dat {' '.join(f'real({n}) imag({n})' for n in CMRR_NAMES)}",
            ]
    body = (netlist(ctx, first, second) + DRIVE + operating_point(ctx) + "\n.options klu\n.control\n" + spice.WRITE + "\n"
            + "\n".join(steps) + "\n.endc\n")
    folder = spice.run(ctx, "frontend_cmrr", body)
    dm, cm = (phasors(folder / f"{mode}.dat") for mode in ("dm", "cm"))
    figures = {"frontend_cmrr_1g_db": cmrr_db(dm["outd"][0], dm["padd"][0], cm["outc"][0], cm["padc"][0])}
    lowest, where = cmrr_lowest(phasors(folder / "dm_band.dat"), phasors(folder / "cm_band.dat"))
    figures.update(frontend_cmrr_min_db=lowest, frontend_cmrr_min_ghz=where / 1e9)
    return figures


def phasors(path):
    data = spice.read(path)
    missing = [name for name in CMRR_NAMES if f"real({name})" not in data or f"imag({name})" not in data]
    if missing:
        raise spice.SimulationError(f"{path}: no {', '.join(missing)}")
    waves = {name: data[f"real({name})"] + 1j * data[f"imag({name})"] for name in CMRR_NAMES}
    waves["frequency"] = data["frequency"]
    return waves


def cmrr_lowest(dm, cm):
    """Least differential over common-mode gain in dB across the two sweeps, and its frequency."""
    freq = np.asarray(dm["frequency"], dtype=float)
    if freq.size == 0 or not np.array_equal(freq, np.asarray(cm["frequency"], dtype=float)):
        raise ValueError("cmrr: the two sweeps do not share their frequencies")
    values = [cmrr_db(dm["outd"][k], dm["padd"][k], cm["outc"][k], cm["padc"][k]) for k in range(freq.size)]
    k = int(np.argmin(values))
    return values[k], float(freq[k])


def cmrr_db(out_dm, in_dm, out_cm, in_cm):
    """Differential gain over common-mode gain in dB, from complex phasors."""
    values = [complex(value) for value in (out_dm, in_dm, out_cm, in_cm)]
    if not all(np.isfinite(value.real) and np.isfinite(value.imag) for value in values):
        raise ValueError("cmrr: phasor not finite")
    if any(abs(value) == 0 for value in values):
        raise ValueError("cmrr: zero phasor, gain undefined")
    out_dm, in_dm, out_cm, in_cm = values
    return float(20 * np.log10(abs(out_dm / in_dm) / abs(out_cm / in_cm)))


def device_roles(devices, controls):
    """Switch or amplifier for each device, from what drives its gate.

    A switch is a device whose gate is a code or mute line, or the output of an inverter (an
    NMOS to vss and a PMOS to vdd on one such line). Its vds says nothing about its role, because
    an amplifier pushed out of saturation has a small vds as well."""
    lines = {net.lower() for net in controls}
    grown = True
    while grown:
        grown = False
        for low in devices:
            for high in devices:
                inverter = (low["gate"] == high["gate"] and low["gate"] in lines and low["drain"] == high["drain"]
                            and low["source"] == "vss" and high["source"] == "vdd" and "nfet" in low["model"]
                            and "pfet" in high["model"])
                if inverter and low["drain"] not in lines:
                    lines.add(low["drain"])
                    grown = True
    return {device["name"]: "switch" if device["gate"] in lines else "amplifier" for device in devices}


def common_mode_range(t, positive, negative, start):
    """Least and greatest (positive + negative) / 2 after start."""
    t, positive = measure._series(t, positive, ("t", "positive"))
    _, negative = measure._series(t, negative, ("t", "negative"))
    window = t >= start
    if window.sum() < 2:
        raise ValueError(f"fewer than two samples after {start:.4g} s")
    middle = (positive[window] + negative[window]) / 2
    return float(middle.min()), float(middle.max())


def headroom(ctx, first=0, second=0):
    """vds - vdsat of every TIA and CTLE1 transistor through a 31-bit run from the channel."""
    folder = ctx.workdir / "frontend_headroom"
    folder.mkdir(parents=True, exist_ok=True)
    bits = pattern()
    start, stop = 2e-9, 2e-9 + (bits.size + 6) * UI
    devices = []
    text = ctx.netlist.read_text()
    for instance, cell in (("xtia", "tia"), ("xctle1", "ctle")):
        cell_devices = cells.subckt(cell)[1]
        roles = device_roles(cell_devices, CONTROLS[cell])
        simulated = cells.probe_names(cell, text)
        for device in cell_devices:
            name, model = device["name"], device["model"]
            devices.append((f"{instance}.{name}", f"@m.{instance}.{simulated[name]}.m{model}", roles[name]))
    probes = [f"{vector}[{key}]" for _, vector, _ in devices for key in ("vds", "vdsat", "id")]
    nodes = ["v(ta_p)", "v(ta_n)", "v(ca_p)", "v(ca_n)", "v(si_p)", "v(si_n)"]
    # Bypass is kept here because this run times no clock and samples no data.
    body = netlist(ctx, first, second, pads=False) + f"""
{channel.lane("padp", "padn")}
{transmitter.lane(folder, bits, UI, start, stop, AGGRESSOR_SEEDS, VTT)}
.options method=gear klu bypass=1
.control
{spice.WRITE}
save {' '.join(probes + nodes)}
tran 1p {stop:.4g} 0 10p
wrdata headroom.dat {' '.join(probes + nodes)}
.endc
"""
    spice.run(ctx, "frontend_headroom", body)
    data = spice.read(folder / "headroom.dat")
    settled = start + 2e-9
    window = data["time"] > settled
    rows = []
    for name, vector, role in devices:
        # Magic names either end of an extracted finger its drain, so the signs are dropped.
        vds = np.abs(data[f"{vector}[vds]"][window])
        margin = vds - np.abs(data[f"{vector}[vdsat]"][window])
        current = np.abs(data[f"{vector}[id]"][window])
        if role == "amplifier" and current.max() < 1e-6:
            role = "off"
        rows.append((name, role, float(margin.min()), float(current.mean())))
    print(f"headroom through a {bits.size}-bit run at {ctx.corner}: device, least vds - vdsat (mV), mean id (uA)")
    for group in ("amplifier", "off", "switch"):
        print(f"  {group}:")
        for name, role, margin, current in rows:
            if role == group:
                print(f"    {name:28s} {1e3 * margin:8.1f} {1e6 * current:9.1f}")
    amplifiers = [(margin, name) for name, role, margin, _ in rows if role == "amplifier"]
    worst, worst_name = min(amplifiers)
    print(f"  least margin of a saturated device: {worst_name} {1e3 * worst:.1f} mV")

    figures = {"headroom_min_mv": 1e3 * worst}
    ranges = {}
    for label, stem in (("tia output", "ta"), ("ctle1 output", "ca"), ("slicer input", "si")):
        ranges[stem] = common_mode_range(data["time"], data[f"v({stem}_p)"], data[f"v({stem}_n)"], settled)
        print(f"  {label} common mode {ranges[stem][0]:.3f} to {ranges[stem][1]:.3f} V")
    figures["frontend_slicer_cm_min_v"], figures["frontend_slicer_cm_max_v"] = ranges["si"]
    return figures


def mute_residual_v(ctx, ctle1=0, ctle2=0):
    """Peak-to-peak data left at the slicer input with both stages muted, transmitter and aggressors running."""
    key = (str(ctx.workdir), ctx.corner, ctle1, ctle2)
    if key not in _mute:
        _mute[key] = _mute_residual_v(ctx, ctle1, ctle2)
    return _mute[key]


def _mute_residual_v(ctx, ctle1, ctle2):
    folder = ctx.workdir / f"mute_{ctle1}{ctle2}"
    folder.mkdir(parents=True, exist_ok=True)
    stop = 25e-9
    victim = prbs(7, int(stop / UI) + 8)
    body = netlist(ctx, ctle1, ctle2, mute=1, pads=False) + f"""
{channel.lane("padp", "padn")}
{transmitter.lane(folder, victim, UI, 1e-9, stop, AGGRESSOR_SEEDS, VTT)}
* No device bypass, because it would hide a residual of microvolts.
.options method=gear klu
.control
{spice.WRITE}
save v(si_p) v(si_n)
tran 1p {stop:.4g} 0 10p
wrdata mute.dat v(si_p) v(si_n)
.endc
"""
    spice.run(ctx, f"mute_{ctle1}{ctle2}", body)
    data = spice.read(folder / "mute.dat")
    settled = data["time"] > stop / 2
    return float(np.ptp((data["v(si_p)"] - data["v(si_n)"])[settled]))
