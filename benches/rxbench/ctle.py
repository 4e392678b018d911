import numpy as np

from . import spice

SOURCE_OHMS = 300.0  # TIA output resistance, each side
INPUT_CM = 1.2
CODES = range(8)


def response_db(data, freq):
    f = data["frequency"]
    gain = data["gain"]
    return 20 * np.log10(np.interp(freq, f, gain))


def deck(ctx):
    vdd = ctx.vdd
    lines = [
        # STAGE UNDER TEST
        f"vdut supply 0 {vdd}",
        f"vdd vdd 0 {vdd}",
        f"vdrivep drivep 0 dc {INPUT_CM} ac 0.5",
        f"vdriven driven 0 dc {INPUT_CM} ac 0.5 180",
        f"rsourcep drivep inp {SOURCE_OHMS}",
        f"rsourcen driven inn {SOURCE_OHMS}",
        spice.code_sources("c", 0, 3, vdd),
        "vmute mute 0 0",
        "ibias1 vdd bias1 20u",
        "xdut inp inn midp midn c0 c1 c2 mute bias1 supply 0 ctle",

        # SECOND STAGE AS LOAD
        "vzero zero 0 0",
        "ibias2 vdd bias2 20u",
        "xload midp midn outp outn zero zero zero zero bias2 vdd 0 ctle",

        ".control",
        spice.WRITE,
        "dc vzero 0 0 1",
        "let cm = (v(midp) + v(midn)) / 2",
        "let current = -i(vdut)",
        "wrdata operating.txt cm current",
    ]

    for code in CODES:
        lines += [f"alter vc{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(3)]
        lines += [
            "ac dec 40 10k 10g",
            "let gain = mag(v(midp) - v(midn))",
            f"wrdata code{code}.txt gain",
        ]

    # muted at code 0
    lines += [f"alter vc{bit} dc = 0" for bit in range(3)]
    lines += [
        f"alter vmute dc = {vdd}",
        "ac dec 40 10k 10g",
        "let gain = mag(v(midp) - v(midn))",
        "wrdata muted.txt gain",
        ".endc",
    ]
    return "\n".join(lines)


def run(ctx):
    folder = spice.run(ctx, "ctle_ac", deck(ctx))

    operating = spice.read(folder / "operating.txt")
    figures = {}
    codes = [spice.read(folder / f"code{code}.txt") for code in CODES]
    low = codes[0]["frequency"][0]
    figures["ctle_dc_db"] = float(response_db(codes[0], low))
    for code, data in zip(CODES, codes):
        figures[f"ctle_peaking_c{code}_db"] = float(response_db(data, 1e9) - response_db(data, low))
    figures["ctle_output_cm_v"] = float(operating["cm"][0])
    figures["ctle_current_ma"] = float(operating["current"][0] * 1e3)

    muted = spice.read(folder / "muted.txt")
    figures["ctle_mute_db"] = float(response_db(muted, 1e9) - response_db(codes[0], 1e9))

    for name, value in figures.items():
        if not np.isfinite(value):
            raise spice.SimulationError(f"ctle: {name} is not finite")
    return figures
