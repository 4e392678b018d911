import numpy as np

from . import cells, channel, measure, spice, transmitter
from .levels import AGGRESSOR_SEEDS, PAD_CAP, TAIL, UI, VTT
from .prbs import prbs

STAGE_CODES = range(8)


def netlist(ctx, ctle1=0, ctle2=0, mute=0):
    """TIA, two CTLE stages and eight idle slicers as the lane has them, fed by the real bias cell."""
    vdd = ctx.vdd
    slicers = "\n".join(
        f"xs{k} si_p si_n sclk sq{k}p sq{k}n {' '.join(['vss'] * 8)} ib_s{k} vdd vss slicer" for k in range(8)
    )
    return f"""
vdd vdd 0 {vdd}
vvss vss 0 0
iref vdd iref 20u
xbias iref ib_tia ib_ctle1 ib_ctle2 ib_ring {' '.join(f'ib_s{k}' for k in range(8))} vdd vss bias
rring ib_ring vss 40k
xtia padp padn ta_p ta_n ib_tia vdd vss tia
xctle1 ta_p ta_n ca_p ca_n ca0 ca1 ca2 mute ib_ctle1 vdd vss ctle
xctle2 ca_p ca_n si_p si_n cb0 cb1 cb2 mute ib_ctle2 vdd vss ctle
{slicers}
vsclk sclk 0 0
vmute mute 0 {vdd if mute else 0}
{spice.code_sources('ca', ctle1, 3, vdd)}
{spice.code_sources('cb', ctle2, 3, vdd)}
cpadp padp 0 {PAD_CAP}
cpadn padn 0 {PAD_CAP}
"""


def ac_deck(ctx):
    """Pad to slicer input at every pair of stage codes, in one deck."""
    vdd = ctx.vdd
    drive = f"""
itxp padp 0 dc {TAIL / 2}
itxn padn 0 dc {TAIL / 2}
rtxp padp vttp 50
rtxn padn vttn 50
vvttp vttp 0 dc {VTT} ac 0.5
vvttn vttn 0 dc {VTT} ac 0.5 180
"""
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
            ]
    body = netlist(ctx) + drive + "\n.control\n" + spice.WRITE + "\n" + "\n".join(steps) + "\n.endc\n"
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
    figures.update(headroom(ctx, first, second))
    print("front-end peaking at 1 GHz over DC, dB (rows CTLE1 code, columns CTLE2 code)")
    for first in STAGE_CODES:
        print(f"  {first}: " + " ".join(f"{peaking[first, second]:5.1f}" for second in STAGE_CODES))
    return figures


def channel_loss_db(ctx):
    """Victim Sdd21 at 1 GHz over DC."""
    return measure.peaking_db(*channel.sdd21(ctx, "channel_ac", "v", "dec 20 1e6 2e9"))


def choose(ctx):
    """Stage codes whose front-end peaking best cancels the channel's loss at 1 GHz."""
    return best_code(responses(ac_deck(ctx)), channel_loss_db(ctx))


def best_code(table, loss):
    residual = {code: measure.peaking_db(freq, slicer) + loss for code, (freq, slicer, _) in table.items()}
    first, second = min(residual, key=lambda code: (abs(residual[code]), code))
    return first, second, residual[first, second]


def pattern(count=31):
    """PRBS7 bits around its run of seven ones, so the run holds both long runs and transitions."""
    bits = prbs(7, 127 + count)
    start = max(0, int(np.flatnonzero(np.convolve(bits, np.ones(7), "valid") == 7)[0]) - 12)
    return bits[start:start + count]


def headroom(ctx, first=0, second=0):
    """vds - vdsat of every TIA and CTLE1 transistor through a 31-bit run from the channel."""
    folder = ctx.workdir / "frontend_headroom"
    folder.mkdir(parents=True, exist_ok=True)
    bits = pattern()
    start, stop = 2e-9, 2e-9 + (bits.size + 6) * UI
    devices = []
    for instance, cell in (("xtia", "tia"), ("xctle1", "ctle")):
        for device in cells.subckt(cell)[1]:
            model = device["model"]
            devices.append((f"{instance}.{device['name']}", f"@m.{instance}.{device['name']}.m{model}"))
    probes = [f"{vector}[{key}]" for _, vector in devices for key in ("vds", "vdsat", "id")]
    body = netlist(ctx, first, second) + f"""
{channel.lane("padp", "padn")}
{transmitter.lane(folder, bits, UI, start, stop, AGGRESSOR_SEEDS, VTT)}
.options method=gear klu bypass=1
.control
{spice.WRITE}
save {' '.join(probes)}
tran 1p {stop:.4g} 0 10p
wrdata headroom.dat {' '.join(probes)}
.endc
"""
    spice.run(ctx, "frontend_headroom", body)
    data = spice.read(folder / "headroom.dat")
    window = data["time"] > start + 2e-9
    rows = []
    for name, vector in devices:
        vds = data[f"{vector}[vds]"][window]
        margin = vds - data[f"{vector}[vdsat]"][window]
        current = np.abs(data[f"{vector}[id]"][window])
        if current.max() < 1e-6:
            role = "off"
        elif vds.max() < 0.05:
            role = "switch"
        else:
            role = "saturated"
        rows.append((name, role, float(margin.min()), float(current.mean())))
    print(f"headroom through a {bits.size}-bit run at {ctx.corner}: device, role, least vds - vdsat (mV), mean id (uA)")
    for name, role, margin, current in rows:
        print(f"  {name:28s} {role:9s} {1e3 * margin:8.1f} {1e6 * current:9.1f}")
    worst = min(margin for _, role, margin, _ in rows if role == "saturated")
    return {"headroom_min_mv": 1e3 * worst}
