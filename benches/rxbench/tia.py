import numpy as np

from . import cells, measure, spice
from .levels import PAD_CAP, TAIL, VTT

BACK_OHMS = 50.0  # transmitter back-termination, each side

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

        # PAD AND DIFFERENTIAL CURRENT DRIVE
        f"cpadp padp 0 {PAD_CAP}",
        f"cpadn padn 0 {PAD_CAP}",
        "idrivep 0 padp dc 0 ac 1",
        "idriven 0 padn dc 0 ac 1 180",

        ".control",
        spice.WRITE,
        "op",
        "let incm = (v(padp) + v(padn)) / 2",
        "let outcm = (v(outp) + v(outn)) / 2",
        "let current = -i(vdut)",
        "wrdata operating.txt incm outcm current",
        "ac dec 40 1meg 20g",
        "let pad = v(padp) - v(padn)",
        "let gain = (v(outp) - v(outn)) / pad",
        "let open = (v(xtia.fon) - v(xtia.fop)) / pad",
        "wrdata ac.txt real(pad) imag(pad) real(gain) imag(gain) real(open) imag(open)",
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


def input_cm(ctx):
    """Self-set input common mode at this corner, the value VTT is referred to at tt."""
    folder = spice.run(ctx, "tia_ac", small_signal_deck(ctx))
    return float(spice.read(folder / "operating.txt")["incm"][0])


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


def run(ctx):
    folder = spice.run(ctx, "tia_ac", small_signal_deck(ctx))
    operating = spice.read(folder / "operating.txt")
    data = spice.read(folder / "ac.txt")
    freq = data["frequency"]
    zdiff = data["real(pad)"] + 1j * data["imag(pad)"]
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
    return figures
