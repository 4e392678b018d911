import sys
from pathlib import Path

import klayout.db as db

from sky130_draw import (DRAIN, PAD, Drawing, abba, bar_pad, box_size, capacitor, end_pad, fingers, gate_bar, place,
                         resistor, tap_rail, um)

# DEVICE SIZES
# As in cells/slicer.spice: w and l in um. Each MOS is drawn m times as nf fingers of w / nf.
# XMpp and XMr1 (XMpn and XMr2) share one diffusion, so they must stay equally wide.
MOS = {
    "XMtail": {"w": 4.4, "l": 0.15, "nf": 2},  # one tail strip and two short clk fingers
    "XMinp": {"w": 3.6, "l": 0.15, "nf": 4},
    "XMinn": {"w": 3.6, "l": 0.15, "nf": 4},
    "XMnp": {"w": 3.1, "l": 0.15, "nf": 2},  # ln strip between two dp strips
    "XMnn": {"w": 3.1, "l": 0.15, "nf": 2},
    "XMpp": {"w": 1.2, "l": 0.15, "nf": 1},
    "XMpn": {"w": 1.2, "l": 0.15, "nf": 1},
    "XMr1": {"w": 1.2, "l": 0.15, "nf": 1},
    "XMr2": {"w": 1.2, "l": 0.15, "nf": 1},
    "XMr3": {"w": 0.42, "l": 0.15, "nf": 1},  # island of its own beside XMr1
    "XMr4": {"w": 0.42, "l": 0.15, "nf": 1},
    "XMi1": {"w": 0.42, "l": 0.15, "nf": 1},
    "XMi2": {"w": 2.9, "l": 0.15, "nf": 2},
    "XMi3": {"w": 0.42, "l": 0.15, "nf": 1},
    "XMi4": {"w": 2.9, "l": 0.15, "nf": 2},
    "XMi5": {"w": 2, "l": 0.15, "nf": 2},
    "XMi6": {"w": 0.42, "l": 0.15, "nf": 1},
    "XMi7": {"w": 2, "l": 0.15, "nf": 2},
    "XMi8": {"w": 0.42, "l": 0.15, "nf": 1},
    "XMa1": {"w": 4, "l": 0.15, "nf": 2},
    "XMa2": {"w": 1, "l": 0.15, "nf": 1},
    "XMb1": {"w": 4, "l": 0.15, "nf": 2},
    "XMb2": {"w": 1, "l": 0.15, "nf": 1},
    "XMk1": {"w": 0.42, "l": 0.15, "nf": 1},
    "XMk2": {"w": 0.42, "l": 0.15, "nf": 1},
    "XMk3": {"w": 0.42, "l": 0.15, "nf": 1},
    "XMk4": {"w": 0.42, "l": 0.15, "nf": 1},
    "XMtp": {"w": 4.8, "l": 0.15, "nf": 4},
    "XMtn": {"w": 4.8, "l": 0.15, "nf": 4},
    "XMref": {"w": 0.5, "l": 8, "nf": 1, "m": 200},
    "XMpm": {"w": 0.5, "l": 8, "nf": 1, "m": 64},
    "XMpd": {"w": 1, "l": 4, "nf": 1, "m": 64},
    "XMsp": {"w": 1, "l": 4, "nf": 1, "m": 128},
    "XMsn": {"w": 1, "l": 4, "nf": 1, "m": 128},
    "XMu0": {"w": 0.5, "l": 8, "nf": 1, "m": 1},
    "XMu1": {"w": 0.5, "l": 8, "nf": 1, "m": 2},
    "XMu2": {"w": 0.5, "l": 8, "nf": 1, "m": 4},
    "XMu3": {"w": 0.5, "l": 8, "nf": 1, "m": 8},
    "XMu4": {"w": 0.5, "l": 8, "nf": 1, "m": 16},
    "XMu5": {"w": 0.5, "l": 8, "nf": 1, "m": 32},
    "XMu6": {"w": 0.5, "l": 8, "nf": 1, "m": 64},
    "XMu7": {"w": 0.5, "l": 8, "nf": 1, "m": 128},
    "XMu8": {"w": 0.5, "l": 8, "nf": 1, "m": 1},
    "XMp0": {"w": 0.42, "l": 0.15, "nf": 1, "m": 1},
    "XMn0": {"w": 0.42, "l": 0.15, "nf": 1, "m": 1},
    "XMp1": {"w": 0.42, "l": 0.15, "nf": 1, "m": 2},
    "XMn1": {"w": 0.42, "l": 0.15, "nf": 1, "m": 2},
    "XMp2": {"w": 0.42, "l": 0.15, "nf": 1, "m": 4},
    "XMn2": {"w": 0.42, "l": 0.15, "nf": 1, "m": 4},
    "XMp3": {"w": 0.42, "l": 0.15, "nf": 1, "m": 8},
    "XMn3": {"w": 0.42, "l": 0.15, "nf": 1, "m": 8},
    "XMp4": {"w": 0.42, "l": 0.15, "nf": 1, "m": 16},
    "XMn4": {"w": 0.42, "l": 0.15, "nf": 1, "m": 16},
    "XMp5": {"w": 0.42, "l": 0.15, "nf": 1, "m": 32},
    "XMn5": {"w": 0.42, "l": 0.15, "nf": 1, "m": 32},
    "XMp6": {"w": 0.42, "l": 0.15, "nf": 1, "m": 64},
    "XMn6": {"w": 0.42, "l": 0.15, "nf": 1, "m": 64},
    "XMp7": {"w": 0.42, "l": 0.15, "nf": 1, "m": 128},
    "XMn7": {"w": 0.42, "l": 0.15, "nf": 1, "m": 128},
    "XMn8": {"w": 0.42, "l": 0.15, "nf": 1, "m": 1},
    "XMv0n": {"w": 0.42, "l": 0.15, "nf": 1},
    "XMv0p": {"w": 0.42, "l": 0.15, "nf": 1},
    "XMv1n": {"w": 0.42, "l": 0.15, "nf": 1},
    "XMv1p": {"w": 0.42, "l": 0.15, "nf": 1},
    "XMv2n": {"w": 0.42, "l": 0.15, "nf": 1},
    "XMv2p": {"w": 0.42, "l": 0.15, "nf": 1},
    "XMv3n": {"w": 0.42, "l": 0.15, "nf": 1},
    "XMv3p": {"w": 0.42, "l": 0.15, "nf": 1},
    "XMv4n": {"w": 0.42, "l": 0.15, "nf": 1},
    "XMv4p": {"w": 0.42, "l": 0.15, "nf": 1},
    "XMv5n": {"w": 0.42, "l": 0.15, "nf": 1},
    "XMv5p": {"w": 0.42, "l": 0.15, "nf": 1},
    "XMv6n": {"w": 0.42, "l": 0.15, "nf": 1},
    "XMv6p": {"w": 0.42, "l": 0.15, "nf": 1},
    "XMv7n": {"w": 0.42, "l": 0.15, "nf": 1},
    "XMv7p": {"w": 0.42, "l": 0.15, "nf": 1},
}

RESISTORS = {  # res_high_po body w, l, and the straight segments it is drawn in
    "XRs1": (0.35, 105, 15),
    "XRs2": (0.35, 105, 15),
    "XRtp": (0.35, 11.1, 1),
    "XRtn": (0.35, 11.1, 1),
}
CAPACITORS = {  # cap_mim_m3_1 w, l
    "XCic": (10, 10),
    "XCtp": (10, 10),
    "XCtn": (10, 10),
}

TERMINALS = {  # drain, gate, source
    "XMtail": ("tail", "clk", "vss"),
    "XMinp": ("dp", "inp", "tail"),
    "XMinn": ("dn", "inn", "tail"),
    "XMnp": ("ln", "lp", "dp"),
    "XMnn": ("lp", "ln", "dn"),
    "XMpp": ("ln", "lp", "vdd"),
    "XMpn": ("lp", "ln", "vdd"),
    "XMr1": ("ln", "clk", "vdd"),
    "XMr2": ("lp", "clk", "vdd"),
    "XMr3": ("dp", "clk", "vdd"),
    "XMr4": ("dn", "clk", "vdd"),
    "XMi1": ("lnb", "ln", "vss"),
    "XMi2": ("lnb", "ln", "vdd"),
    "XMi3": ("lpb", "lp", "vss"),
    "XMi4": ("lpb", "lp", "vdd"),
    "XMi5": ("lnd", "lnb", "vss"),
    "XMi6": ("lnd", "lnb", "vdd"),
    "XMi7": ("lpd", "lpb", "vss"),
    "XMi8": ("lpd", "lpb", "vdd"),
    "XMa1": ("qp", "lnd", "vdd"),
    "XMa2": ("qp", "lpb", "vss"),
    "XMb1": ("qn", "lpd", "vdd"),
    "XMb2": ("qn", "lnb", "vss"),
    "XMk1": ("qp", "qn", "vss"),
    "XMk2": ("qp", "qn", "vdd"),
    "XMk3": ("qn", "qp", "vss"),
    "XMk4": ("qn", "qp", "vdd"),
    "XMtp": ("dp", "vtp", "tail"),
    "XMtn": ("dn", "vtn", "tail"),
    "XMref": ("ibias", "ibias", "vss"),
    "XMpm": ("pd", "ibias", "vss"),
    "XMpd": ("pd", "pd", "vdd"),
    "XMsp": ("vtp", "pd", "vdd"),
    "XMsn": ("vtn", "pd", "vdd"),
}
TERMINALS.update({f"XMu{bit}": (f"c{bit}", "ibias", "vss") for bit in range(9)})
for bit in range(8):
    TERMINALS[f"XMp{bit}"] = ("vtp", f"tb{bit}" if bit == 7 else f"t{bit}", f"c{bit}")
    TERMINALS[f"XMn{bit}"] = ("vtn", f"t{bit}" if bit == 7 else f"tb{bit}", f"c{bit}")
    TERMINALS[f"XMv{bit}n"] = (f"tb{bit}", f"t{bit}", "vss")
    TERMINALS[f"XMv{bit}p"] = (f"tb{bit}", f"t{bit}", "vdd")
TERMINALS["XMn8"] = ("vtn", "vdd", "c8")

# DAC ARRAYS
# Units sit in blocks of rows that share their gates and the slot order, one slot being two units around a
# shared drain. A pair in a slot splits the slot at a diffusion break for two single units. Every row ends
# in a dummy on both sides.
# The 128 sign units fill the outer slots of every code row, so that they share one centroid with the
# 128 units of the other bits.
SOURCE_BLOCK = [["XMref"] * 5] * 4
SPLIT_ROWS = [[("XMu2", "XMu2")], [("XMu2", "XMu2")], [("XMu1", "XMu1")], [("XMu0", "XMu8")]]
CODE_MIDDLES = ["XMu5", "XMu4", "XMu5", "XMu3", None, "XMu5", "XMu4", "XMu5"]
RETURN_ORDER = ["XMsp", "XMsn", "XMpd", "XMsn", "XMsp", "XMsn", "XMsp", "XMpd", "XMsp", "XMsn"]


def code_block(index):
    middle = CODE_MIDDLES[index]
    outer = ("XMu6", "XMpm") if index % 2 == 0 else ("XMpm", "XMu6")
    rows = [[middle]] * 4 if middle else SPLIT_ROWS
    return [["XMu7", outer[0], *row, outer[1], "XMu7"] for row in rows]


NFET_BLOCKS = [SOURCE_BLOCK if index % 3 == 0 else code_block(index - 1 - index // 3) for index in range(13)]
PFET_BLOCKS = [[RETURN_ORDER if index % 2 == 0 else RETURN_ORDER[::-1]] * 4 for index in range(4)]
ROW_GAP = 270      # between the rows of a block, crossed by the shared gates
BREAK = 270        # diffusion break of a split slot

# STEERING
# Islands of each switch row, top row first: two devices in ABBA fingers around shared c strips, or a
# finger order. The vtp and vtn strips leave downward, the c strips upward.
SWITCH_ROWS = [
    [("XMp5", "XMn5", 32), ("XMp7", "XMn7", 64)],
    [("XMp4", "XMn4", 16), ("XMp3", "XMn3", 8), ("XMp2", "XMn2", 4), ("XMp7", "XMn7", 64)],
    [("XMp1", "XMn1", 2), ["XMn8", "XMn0", "XMp0"], ("XMp6", "XMn6", 64)],
]
VERTICAL = 400     # met3 of the code and c risers
VERTICAL_GAP = 300
LINE = 340         # met4 of the code lines
CAP_LIFT = 800     # MIMs stand off the switch row's met3

# BUFFER BAND
# Columns from the axis outward, left side first: pfet, nfet, whether the gates are one poly, and the
# ends of the column that carry its gate pads (pfet bar, nfet bar). Each side drives the output whose
# pull-down its own lnb or lpb gates, so that lnb and lpb stay on their side and lnd and lpd cross.
COLUMNS = [
    ("XMk4", "XMk3", True, ("inner", None)),
    ("XMb1", "XMb2", False, ("inner", "outer")),
    ("XMi2", "XMi1", True, ("inner", None)),
    ("XMi6", "XMi5", True, ("inner", None)),
]
MIRROR = {"XMi2": "XMi4", "XMi1": "XMi3", "XMi6": "XMi8", "XMi5": "XMi7", "XMb1": "XMa1", "XMb2": "XMa2",
          "XMk4": "XMk2", "XMk3": "XMk1"}
# Track levels from the pfets up. No level lies beside one that overlaps it and moves the other way.
BAND_TRACKS = [("ln", "lp"), ("lnb", "lpb"), ("qn",), ("lnd",), ("lpd",), ("qp",)]
LATCH_DROP = 700   # ln and lp tracks below the first level, away from the qn and qp tracks
BAND_MIDDLE = 1800

# CORE GRID (nm)
# The core's strips sit on one grid of pitch PITCH about the cell's axis, so that a strip's met1 can run
# straight through the rows above and below it.
PITCH = 430
TRACK = 300        # met2 track
TRACK_PITCH = 440
TRACK_LIFT = 400   # dp and dn tracks off the inn bar
NODE_PITCH = 470   # between the dp and dn levels, for the landings of the crossing
TAIL_GAP = 1400    # tail diffusion to the trim pair's, keeping the clk poly off the vtp bar
PAIR_INNER = 2     # inner source strip of each regeneration nfet
TWIST = 480        # height steps of the cross-coupling twist
TWIST_GAP = 250    # its turns either side of the axis


def finger(name):
    return um(MOS[name]["w"] / MOS[name]["nf"])


def gate_length(name):
    return um(MOS[name]["l"])


def grid(index):
    return index * PITCH


def middle_y(box):
    return box.center().y // 5 * 5


def track(d, y, left, right):
    return d.box("met2", left, y - TRACK // 2, right, y + TRACK // 2)


def column(d, x, low, high):
    return d.box("met1", x - 130, low, x + 130, high)


def link(d, x, low, high):
    """A strip's met1 at minimum width where it leaves its diffusion, to keep off its neighbours."""
    return d.box("met1", x - 70, low, x + 70, high)


def land(d, x, y):
    """A via from a strip's link to the met2 above, on a landing of contact-column width."""
    d.box("met1", x - 130, y - 160, x + 130, y + 160)
    d.cut("via", x, y)


def pair_order(first, second, count):
    """Fingers of two devices around shared drains, AABB BBAA, with one centroid."""
    assert count % 4 == 0, "a common-centroid pair needs a multiple of 4 fingers a device"
    unit = [first, first, second, second, second, second, first, first]
    return (unit * (count // 4))[:2 * count]


def strip_nets(order, start_with_source=True):
    """Each strip's net for fingers that alternate source and drain strips."""
    nets = []
    for index in range(len(order) + 1):
        devices = {order[i] for i in (index - 1, index) if 0 <= i < len(order)}
        names = {TERMINALS[device][2 if (index % 2 == 0) == start_with_source else 0] for device in devices}
        assert len(names) == 1, f"strip {index} joins {names}"
        nets.append(names.pop())
    return nets


# STRONGARM CORE
def core(d, y):
    """The StrongARM from the tail diffusion at y up to the supply rail, and the band above; returns its nets."""
    net = {}

    # TAIL
    count = MOS["XMtail"]["nf"]
    assert count % 2 == 0 and count <= 8
    nets = ["tail" if i % 2 == 0 else "vss" for i in range(-count // 2, count // 2 + 1)]
    width = finger("XMtail")
    x = grid(-count // 2) - DRAIN // 2
    tail = fingers(d, x, y, width, gate_length("XMtail"), nets, ["bottom"] * count, "n")
    rail = tap_rail(d, grid(-count // 2) - 1200, grid(count // 2) + 1200, y - 860 - 410)
    for center, strip in tail.strips:
        if strip == "vss":
            column(d, center, rail.bottom, y)
    net["clk_tail"] = [end_pad(d, tail, "bottom", "left"), end_pad(d, tail, "bottom", "right")]
    net["rail"] = rail

    # TRIM AND INPUT PAIRS
    # Both rows put tail on the even strips and dp, dn on the odd ones, at the same places.
    count = MOS["XMinp"]["nf"]
    assert MOS["XMtp"]["nf"] == count and MOS["XMinn"]["nf"] == count and MOS["XMtn"]["nf"] == count
    half = count
    rows = {}
    strap_y = y + width // 2 // 5 * 5
    low = y + width + TAIL_GAP
    for name, (first, second), lvt in (("trim", ("XMtp", "XMtn"), False), ("input", ("XMinp", "XMinn"), True)):
        order = pair_order(first, second, count)
        nets = strip_nets(order)
        gates = ["bottom" if device == first else "top" for device in order]
        width = finger(first)
        rows[name] = fingers(d, grid(-half) - DRAIN // 2, low, width, gate_length(first), nets, gates, "n", lvt=lvt)
        low = low + width + 1610
    trim, pair = rows["trim"], rows["input"]
    d.box("npc", grid(-half) + 100, trim.diff.top + 700, grid(half) - 100, pair.diff.bottom - 700)
    # Between the rows the strips run at minimum width, since dp and dn lie next to tail all the way.
    # Every strip also reaches across the bar beyond its rows on the other side, so that tail, dp and dn
    # pass the inp and inn bars, and the vtp and vtn bars, alike.
    for center, strip in pair.strips:
        under_tail = strip == "tail" and abs(center) <= grid(MOS["XMtail"]["nf"] // 2)
        bottom = tail.diff.bottom if under_tail else strap_y if strip == "tail" else trim.diff.bottom - 720
        top = pair.diff.top + 720 if strip == "tail" else pair.diff.top
        link(d, center, bottom, top)
    net["vtp"] = end_pad(d, trim, "bottom", "left")
    net["vtn"] = end_pad(d, trim, "top", "right")
    net["inp"] = end_pad(d, pair, "bottom", "left")
    net["inn"] = end_pad(d, pair, "top", "right")

    # TAIL STRAP
    # It runs over the tail device, away from both pairs' bars.
    strap = track(d, strap_y, grid(-half) - 160, grid(half) + 160)
    for center, strip in pair.strips:
        if strip == "tail":
            land(d, center, strap_y)
    net["tail"] = strap

    # BAR ENDS
    # Every bar's li1 reaches out to both ends of its row as far as to its pad, and carries a pad on the
    # far end too, so that the strips crossing it see the same on both sides.
    for row, side, pad in ((trim, "bottom", net["vtp"]), (trim, "top", net["vtn"]), (pair, "bottom", net["inp"]),
                           (pair, "top", net["inn"])):
        bar = row.bar[side]
        x = pad.center().x // 5 * 5
        d.box("li1", min(-pad.right, pad.left), bar.bottom, max(-pad.left, pad.right), bar.top)
        bar_pad(d, bar, -x)

    # INTEGRATING NODES
    # dp and dn cross the axis as a twisted pair on two levels over the same span, lifted off the inn bar:
    # dp high on the left and low on the right, dn the mirror image, with dn's crossing in met1. The
    # regeneration sources come down to the high level; each input strip rises to its node's level, and
    # the two inner dn strips are joined in met1 under the crossing.
    low_y = pair.diff.top + 720 + 140 + TRACK // 2 + TRACK_LIFT
    high_y = low_y + NODE_PITCH
    extent = grid(PAIR_INNER + MOS["XMnp"]["nf"]) + 160
    bridge = grid(1)
    d.box("met2", -extent, high_y - 150, 150, high_y + 150)
    d.box("met2", -150, low_y - 150, 150, high_y + 150)
    d.box("met2", -150, low_y - 150, extent, low_y + 150)
    d.box("met2", -extent, low_y - 150, -bridge + 130, low_y + 150)
    d.box("met2", -bridge - 130, low_y - 160, -bridge + 130, low_y + 160)
    d.box("met2", bridge - 130, high_y - 150, extent, high_y + 150)
    d.box("met2", bridge - 130, high_y - 160, bridge + 130, high_y + 160)
    d.box("met1", -bridge - 130, low_y - 130, bridge + 130, low_y + 130)

    def level_of(strip, x):
        return high_y if (strip == "dp") == (x < 0) else low_y

    for center, strip in pair.strips:
        if strip in ("dp", "dn"):
            link(d, center, pair.diff.top, level_of(strip, center))
            land(d, center, level_of(strip, center))
    net["node_labels"] = {"dp": (-extent // 2, high_y), "dn": (extent // 2, high_y)}

    # REGENERATION PAIR
    # Each side's nfet has its drain between two sources, the inner one PAIR_INNER places off the axis, so
    # that the sources stand over tail strips of the input pair and its drain over a dp or dn strip.
    # The pfet above the inner finger shares its poly; the latch precharge above the outer finger takes
    # clk from a bar over the pfets, so that the outer nfet finger's poly ends at the nfet bar.
    count = MOS["XMnp"]["nf"]
    assert count == 2 and MOS["XMnn"]["nf"] == count
    assert all(MOS[name]["nf"] == 1 for name in ("XMpp", "XMpn", "XMr1", "XMr2", "XMr3", "XMr4"))
    assert finger("XMpp") == finger("XMr1"), "the latch precharge shares the pfet's diffusion"
    low = high_y + 300
    width_n, width_p = finger("XMnp"), finger("XMpp")
    width_r = finger("XMr3")
    bar_base = low + width_n + 330
    high = bar_base + 720
    clk_base = high + max(width_p, width_r) + 330
    full = (low - 130, high + width_p + 130)
    regen = {}
    precharge = {}
    pfet_rows = []
    for side, (nfet, pfet, latch, node_fet) in ((-1, ("XMnp", "XMpp", "XMr1", "XMr3")),
                                               (1, ("XMnn", "XMpn", "XMr2", "XMr4"))):
        first = PAIR_INNER if side > 0 else -PAIR_INNER - count
        inner_finger = count - 1 if side < 0 else 0
        span = {i: full if i == inner_finger else (low - 130, bar_base + 370) for i in range(count)}
        n_row = fingers(d, grid(first) - DRAIN // 2, low, width_n, gate_length(nfet), strip_nets([nfet] * count),
                        [None] * count, "n", poly=span)
        bar = gate_bar(d, n_row.gates[0] - 200, n_row.gates[-1] + gate_length(nfet) + 200, bar_base)
        node = TERMINALS[nfet][2]
        drain = TERMINALS[nfet][0]
        order = [latch, pfet] if side < 0 else [pfet, latch]
        nets = ["vdd", drain, "vdd"]
        to_bar = (high - 130, clk_base + 370)
        poly = {i: full if order[i] == pfet else to_bar for i in range(2)}
        p_row = fingers(d, grid(first) - DRAIN // 2, high, width_p, gate_length(pfet), nets, [None, None], "p",
                        poly=poly)
        for center, strip in n_row.strips:
            if strip == node:
                link(d, center, high_y, low)
                land(d, center, high_y)
            else:
                link(d, center, low, high)
        regen[side] = (n_row, p_row, bar)
        net[drain] = [c for c, strip in n_row.strips if strip == drain][0]

        # NODE PRECHARGE
        # Its island stands two places beyond the pfets, and its drain joins the outer nfet source beside it.
        outer = grid(first + count) if side > 0 else grid(first)
        place = outer + side * 2 * PITCH
        nets = ["vdd", node] if side > 0 else [node, "vdd"]
        left = min(place, place + side * PITCH)
        island = fingers(d, left - DRAIN // 2, high, width_r, gate_length(node_fet), nets, [None], "p",
                         poly={0: to_bar})
        x = place + side * PITCH
        level = low + width_n // 2
        column(d, x, level - 100, high)
        d.box("met1", min(x, outer), level - 100, max(x, outer), level + 100)
        boxes = [island.diff, p_row.diff]
        d.box("psdm", min(b.left for b in boxes), high - 125, max(b.right for b in boxes),
              high + max(width_p, width_r) + 125)
        gates = [island.gates[0], p_row.gates[order.index(latch)]]
        precharge[side] = gate_bar(d, min(gates) - 200, max(gates) + gate_length(latch) + 200, clk_base)
        pfet_rows += [p_row, island]

    # CROSS-COUPLING
    # Each latch node crosses to the opposite bar as a twisted pair: ln runs over its own pfets, drops
    # beside the axis, crosses it and drops again onto the bar's pad beside the axis, and lp does the mirror
    # image. Where the two would meet, lp drops to met1, since a met3 bridge couples to the clock risers.
    pad_y = bar_base + 195
    mid_y = pad_y + TWIST
    top_y = mid_y + TWIST
    pads = {}
    for side in (-1, 1):
        n_row = regen[side][0]
        edge = n_row.diff.right if side < 0 else n_row.diff.left
        pads[side] = (edge - side * (140 + PAD // 2 - 10)) // 5 * 5
        bar_pad(d, regen[side][2], pads[side])
    for side, name in ((-1, "ln"), (1, "lp")):
        start = net[name]
        target = pads[-side]
        near, far = side * TWIST_GAP, -side * TWIST_GAP
        d.cut("via", start, top_y)
        d.box("met2", min(start, near) - 160, top_y - 160, max(start, near) + 160, top_y + 160)
        if name == "ln":
            d.box("met2", near - 150, mid_y - 150, near + 150, top_y + 150)
            d.box("met2", min(near, far) - 150, mid_y - 150, max(near, far) + 150, mid_y + 150)
            d.box("met2", far - 150, pad_y - 150, far + 150, mid_y + 150)
            d.box("met2", min(far, target) - 150, pad_y - 160, max(far, target) + 160, pad_y + 160)
            d.cut("via", target, pad_y)
        else:
            d.cut("via", near, top_y)
            d.box("met1", near - 130, mid_y - 130, near + 130, top_y + 160)
            d.box("met1", min(near, far) - 130, mid_y - 130, max(near, far) + 130, mid_y + 130)
            d.box("met1", far - 130, pad_y - 145, far + 130, mid_y + 130)
            d.box("met1", min(far, target) - 130, pad_y - 145, max(far, target) + 130, pad_y + 145)
    net["jumper"] = {"ln": top_y - 150, "lp": top_y - 150}

    # SUPPLY RAIL AND WELL
    supply_y = clk_base + 390 + 300
    reach = PAIR_INNER + count + 4
    extent = max(grid(reach) + 1200, band_extent())
    supply = tap_rail(d, -extent, extent, supply_y, "nsdm")
    for row in pfet_rows:
        for center, strip in row.strips:
            if strip == "vdd":
                column(d, center, row.diff.bottom, supply.top)
    d.box("nwell", supply.left - 180, high - 400, supply.right + 180, supply_y + 410 + 180)
    net["well"] = supply.right + 180

    # CLOCK
    # Both clock risers come down outside the precharge bars to the two ends of the tail bar. Their pads
    # keep clear of the node precharge's drain column beside the bar's end.
    clocks = []
    for side, tail_pad in zip((-1, 1), net["clk_tail"]):
        bar = precharge[side]
        x = (bar.left - 420) // 5 * 5 if side < 0 else (bar.right + 420) // 5 * 5
        pad = bar_pad(d, bar, x)
        low_y = tail_pad.center().y // 5 * 5
        high_y = pad.center().y // 5 * 5
        d.stack("met1", "met3", db.Box(x - 160, high_y - 160, x + 160, high_y + 160))
        d.via("via", db.Box(tail_pad.center().x - 160, low_y - 150, tail_pad.center().x + 160, low_y + 150))
        d.box("met2", min(x, tail_pad.center().x) - 200, low_y - 150, max(x, tail_pad.center().x) + 200, low_y + 150)
        d.via("via2", db.Box(x - 200, low_y - 200, x + 200, low_y + 200))
        clocks.append(d.box("met3", x - 200, low_y - 200, x + 200, high_y + 200))
    net["clk"] = clocks

    net["regen"] = regen
    net["supply"] = supply
    band(d, net, supply)
    return net


def band_extent():
    start = 2
    for p_name, n_name, _, pad_ends in COLUMNS:
        start += max(MOS[p_name]["nf"], MOS[n_name]["nf"]) + 3 + (pad_ends[1] == "outer")
    return grid(start) + 600


def band(d, net, supply):
    """Buffers and SR latch as gate-sharing columns between the supply rail and a ground rail above."""
    width_p = max(finger(p_name) for p_name, _, _, _ in COLUMNS)
    width_n = max(finger(n_name) for _, n_name, _, _ in COLUMNS)
    p_top = supply.top + 450 + width_p
    n_bottom = p_top + BAND_MIDDLE
    base_p = p_top + 330
    levels = {}
    for index, names in enumerate(BAND_TRACKS):
        for name in names:
            levels[name] = p_top - 240 + index * TRACK_PITCH - (LATCH_DROP if index == 0 else 0)
    pins = {}

    def pin(name, x):
        pins.setdefault(name, []).append(x)

    def jog(pad, name):
        x = pad.center().x // 5 * 5
        y = levels[name]
        column(d, x, min(y - 160, pad.bottom), max(y + 160, pad.top))
        d.cut("via", x, y)
        pin(name, x)

    rails = []
    for side in (-1, 1):
        start = 2
        for p_name, n_name, shared, pad_ends in COLUMNS:
            if side > 0:
                p_name, n_name = MIRROR[p_name], MIRROR[n_name]
            count = max(MOS[p_name]["nf"], MOS[n_name]["nf"])
            islands = []
            for name, kind in ((p_name, "p"), (n_name, "n")):
                nf = MOS[name]["nf"]
                nets = strip_nets([name] * nf)
                width = finger(name)
                y = p_top - width if kind == "p" else n_bottom
                if shared:
                    span = (y - 130, base_p + 370) if kind == "p" else (base_p + 20, y + width + 130)
                    gates, poly = [None] * nf, {i: span for i in range(nf)}
                else:
                    gates, poly = ["top" if kind == "p" else "bottom"] * nf, None
                if side < 0:
                    nets, gates = nets[::-1], gates[::-1]
                    x = -grid(start + nf) - DRAIN // 2
                else:
                    x = grid(start) - DRAIN // 2
                row = fingers(d, x, y, width, gate_length(name), nets, gates, kind, poly=poly)
                islands.append((name, kind, row))
            p_row, n_row = islands[0][2], islands[1][2]
            drain = TERMINALS[p_name][0]
            assert TERMINALS[n_name][0] == drain
            drains = {}
            for name, kind, row in islands:
                source = TERMINALS[name][2]
                for center, strip in row.strips:
                    if strip == source and kind == "p":
                        column(d, center, supply.bottom, row.diff.top)
                    elif strip == source:
                        column(d, center, row.diff.bottom, n_bottom + width_n + 450 + 410)
                    else:
                        drains.setdefault(center, []).append(row.diff)
            for center, boxes in drains.items():
                column(d, center, min(box.bottom for box in boxes), max(box.top for box in boxes))
                d.cut("via", center, levels[drain])
                pin(drain, center)
            gates_x = p_row.gates + n_row.gates
            if shared:
                bars = {"p": gate_bar(d, min(gates_x) - 200, max(gates_x) + gate_length(p_name) + 200, base_p)}
            else:
                bars = {"p": p_row.bar["top"], "n": n_row.bar["bottom"]}
            inner = side * (grid(start) - 455)
            outer = side * (grid(start + count) + 455)
            for kind, end in zip(("p", "n"), pad_ends):
                if end is None:
                    continue
                name = p_name if kind == "p" else n_name
                pad = bar_pad(d, bars[kind], inner if end == "inner" else outer)
                jog(pad, TERMINALS[name][1])
            # A pad on this column's outer end and one on the next column's inner end need a place more.
            start += count + 3 + (pad_ends[1] == "outer")
        rails.append(side * (grid(start) + 600))

    # RISERS FROM THE REGENERATION NODES
    for name in ("ln", "lp"):
        x = net[name]
        d.box("met2", x - 150, net["jumper"][name], x + 150, levels[name] + 150)
        pin(name, x)

    # TRACKS
    for name, xs in pins.items():
        net[name + "_track"] = track(d, levels[name], min(xs) - 160, max(xs) + 160)

    # RAILS AND WELL
    assert rails[0] >= supply.left and rails[1] <= supply.right
    ground = tap_rail(d, supply.left, supply.right, n_bottom + width_n + 450)
    d.box("nwell", supply.left - 180, supply.bottom - 50 - 180, supply.right + 180, p_top + 600)
    net["ground"] = ground

    # GROUND RISERS
    # The band's ground rail comes down outside the clock risers to the rail under the tail.
    rail = net["rail"]
    level = middle_y(rail)
    net["ground_risers"] = [-(supply.right - 400), supply.right - 400]
    for side in (-1, 1):
        x = side * (supply.right - 400)
        d.stack("met1", "met3", db.Box(x - 200, ground.bottom, x + 200, ground.top))
        d.box("met3", x - 200, level - 200, x + 200, ground.top)
        d.via("via2", db.Box(x - 200, level - 200, x + 200, level + 200))
        d.box("met2", min(x, rail.center().x) - 200, level - 150, max(x, rail.center().x) + 200, level + 150)
        end = rail.left if side < 0 else rail.right - 400
        d.via("via", db.Box(end, rail.bottom, end + 400, rail.top))


# DAC ARRAY
def unit_block(d, x, y, rows, kind, extend=None):
    """A block of unit rows over its own tap rail at y, centred on x; returns its rail, tracks and top."""
    supply = "vss" if kind == "n" else "vdd"
    unit = rows[0][0] if isinstance(rows[0][0], str) else rows[0][0][0]
    length, width = gate_length(unit), finger(unit)
    gate = TERMINALS[unit][1]
    pitch = length + DRAIN

    # STRIPS AND FINGERS
    layouts = []
    for slots in rows:
        islands = [([supply, supply], ["dummy"])]
        for slot in slots:
            strips, devices = islands[-1]
            if isinstance(slot, str):
                devices += [slot, slot]
                strips += [TERMINALS[slot][0], supply]
            else:
                devices.append(slot[0])
                strips.append(TERMINALS[slot[0]][0])
                islands.append(([TERMINALS[slot[1]][0], supply], [slot[1]]))
        islands[-1][0].append(supply)
        islands[-1][1].append("dummy")
        layouts.append(islands)
    shape = [len(devices) for _, devices in layouts[0]]
    assert all([len(devices) for _, devices in islands] == shape for islands in layouts)
    total = sum(count * pitch + DRAIN for count in shape) + BREAK * (len(shape) - 1)
    left = x - total // 10 * 5
    starts = []
    for count in shape:
        starts.append(left)
        left += count * pitch + DRAIN + BREAK

    # ROWS
    rail_y = y
    low = y + 1270
    row_pitch = width + ROW_GAP
    high = low + (len(rows) - 1) * row_pitch + width
    drawn = []
    for index, islands in enumerate(layouts):
        row_y = low + index * row_pitch
        pieces = []
        for start, (strips, devices) in zip(starts, islands):
            poly = {i: (low - 700, high + 130) for i in range(len(devices))} if index == 0 else None
            pieces.append(fingers(d, start, row_y, width, length, strips, [None] * len(devices), kind, poly=poly))
        drawn.append(pieces)
    d.box("nsdm" if kind == "n" else "psdm", starts[0] - 125, low - 125, starts[-1] + shape[-1] * pitch + DRAIN + 125,
          high + 125)

    # GATE BAR AND DUMMY TIES
    gates = [(g, device) for piece, (_, devices) in zip(drawn[0], layouts[0])
             for g, device in zip(piece.gates, devices)]
    units = [g for g, device in gates if device != "dummy"]
    bar = gate_bar(d, min(units), max(units) + length, low - 720)
    rail = tap_rail(d, starts[0] - 600, starts[-1] + shape[-1] * pitch + DRAIN + 600, rail_y,
                     "psdm" if kind == "n" else "nsdm")
    for g, device in gates:
        if device == "dummy":
            middle = g + length // 2
            d.cuts("licon1", middle - 85, low - 610, middle + 85, low - 440)
            d.box("npc", middle - 185, low - 710, middle + 185, low - 340)
            d.box("li1", middle - 85, rail_y + 80, middle + 85, low - 360)

    # COLUMNS
    pieces = {}
    for piece_index, (start, count) in enumerate(zip(starts, shape)):
        for strip in range(count + 1):
            center = drawn[0][piece_index].strips[strip][0]
            nets = [islands[piece_index][0][strip] for islands in layouts]
            if all(n == supply for n in nets):
                column(d, center, rail.bottom, high)
                continue
            first = 0
            for index in range(1, len(nets) + 1):
                if index == len(nets) or nets[index] != nets[first]:
                    pieces.setdefault(nets[first], []).append((center, first, index - 1))
                    first = index

    # TRACKS
    # Each drain net takes one track that every one of its column pieces reaches, nearest first. The top
    # row's pieces rise as far as the tracks need.
    lowest = low - 525 + 150 + 140 + 150
    last_row = len(rows) - 1
    for headroom in range(300, 3000, 100):
        segments = {}
        for name, items in pieces.items():
            for center, first, last in items:
                bottom = low + first * row_pitch - (0 if first == 0 else ROW_GAP // 2 - 70)
                top = low + last * row_pitch + width + (ROW_GAP // 2 - 70 if last < last_row else headroom)
                segments.setdefault(name, []).append((center, bottom, top))
        bounds = {n: (max(max(b for _, b, _ in s) + 160, lowest), min(t for _, _, t in s) - 160)
                  for n, s in segments.items()}
        levels = {}
        level = None
        for name in sorted(bounds, key=lambda n: bounds[n][1]):
            floor, ceiling = bounds[name]
            level = floor if level is None else max(floor, level + TRACK_PITCH)
            if level > ceiling:
                break
            levels[name] = level // 5 * 5
        if len(levels) == len(bounds):
            break
    assert len(levels) == len(bounds), f"no tracks for the block at {y}"
    for items in segments.values():
        for center, bottom, top in items:
            column(d, center, bottom, top)
    row_left, row_right = starts[0], starts[-1] + shape[-1] * pitch + DRAIN
    tracks = {}
    for name, level in levels.items():
        x0, x1 = (extend or {}).get(name, (row_left, row_right))
        tracks[name] = track(d, level, min(x0, row_left), max(x1, row_right))
        for center, bottom, top in segments[name]:
            if bottom + 160 <= level <= top - 160:
                d.cut("via", center, level)

    # BAR TRACK
    level = low - 525
    drains = [center for center, bottom, top in segments.get(TERMINALS[unit][0], []) if bottom == low]
    drains = drains or [center for items in segments.values() for center, bottom, top in items if bottom == low]
    for center in (drains[0], drains[-1]):
        pad = bar_pad(d, bar, center)
        d.cut("via", center, level)
    x0, x1 = (extend or {}).get(gate, (row_left, row_right))
    tracks[gate + "_bar"] = track(d, level, min(x0, drains[0] - 160), max(x1, drains[-1] + 160))
    top = max([high + 300] + [top + 140 for items in segments.values() for _, _, top in items])
    return {"rail": rail, "tracks": tracks, "top": top, "left": row_left, "right": row_right, "supply": supply,
            "devices": [device for islands in layouts for _, devices in islands for device in devices]}


def dac(d, y, extend):
    """The pfet returns from y and the nfet sinks above them; returns their blocks."""
    blocks = []
    for rows in PFET_BLOCKS:
        blocks.append(unit_block(d, 0, y, rows, "p", extend))
        y = blocks[-1]["top"]
    well = db.Box(min(b["rail"].left for b in blocks) - 180, blocks[0]["rail"].bottom - 50 - 180,
                  max(b["rail"].right for b in blocks) + 180, y + 180)
    d.box("nwell", well.left, well.bottom, well.right, well.top)
    y = well.top + 700
    for rows in NFET_BLOCKS:
        blocks.append(unit_block(d, 0, y, rows, "n", extend))
        y = blocks[-1]["top"]

    counts = {}
    for block in blocks:
        for device in block["devices"]:
            counts[device] = counts.get(device, 0) + 1
    for name in ("XMref", "XMpm", "XMpd", "XMsp", "XMsn") + tuple(f"XMu{bit}" for bit in range(9)):
        assert counts[name] == MOS[name]["m"], f"{name}: {counts[name]} units drawn"
    return blocks


# STEERING
def switch_row(d, x, y, islands, forbidden):
    """One row of switch islands from x, with its diffusion at y; returns its pads, c risers and tracks.

    Each island moves right until its gate pads clear the risers in forbidden, which grows by its own.
    """
    width = finger("XMp0")
    result = {"pads": [], "c": [], "bottom": y - 2200, "top": y + width + 1250}
    vtn_y, vtp_y = y - 1000, y - 1440
    vtp_x, vtn_x = [], []
    start = x
    for island in islands:
        if isinstance(island, tuple):
            order = abba(island[0], island[1], island[2])
            nets = strip_nets(order, start_with_source=False)
        else:
            order = island
            nets = strip_nets(order)
        gates = [("bottom" if name[2] == "p" or name == "XMn8" else "top", name) for name in order]

        # GATE PADS
        # The top bar's pad takes the left end and the bottom bars' the right, except for a single
        # bottom finger on the left; pads of one end stand 700 nm apart, so that their risers clear.
        # An end strip of c keeps its own riser place, so the pads there start one place further out.
        plan = []
        ends = {"left": int(nets[0].startswith("c")), "right": int(nets[-1].startswith("c"))}
        for side, name in dict.fromkeys(gates):
            first = [i for i, (s, n) in enumerate(gates) if n == name][0]
            end = "left" if side == "top" or first == 0 and len(order) < 4 else "right"
            plan.append((name, end, 315 + (VERTICAL + VERTICAL_GAP) * ends[end]))
            ends[end] += 1
        span = len(order) * (gate_length(order[0]) + DRAIN) + DRAIN

        def places(left):
            return [left - offset if end == "left" else left + span + offset for _, end, offset in plan]

        def clear(place):
            return all(abs(place - other) >= VERTICAL + VERTICAL_GAP for other in forbidden)

        # A short island also keeps one c strip of each of its nets clear for a riser.
        pitch = gate_length(order[0]) + DRAIN
        x += max([offset for _, end, offset in plan if end == "left"], default=0)
        def riser_free(left):
            groups = {}
            for offset, net in zip((DRAIN // 2 + i * pitch for i in range(len(nets))), nets):
                if net.startswith("c"):
                    groups.setdefault(net, []).append(left + offset)
            own = places(left)
            free = [c for xs in groups.values() for c in xs if all(abs(c - p) >= VERTICAL + VERTICAL_GAP for p in own)]
            return all(len(xs) > 4 or any(clear(c) and c in free for c in xs) for xs in groups.values())

        while not (all(clear(p) for p in places(x)) and riser_free(x)):
            x += 50
        row = fingers(d, x, y, width, gate_length(order[0]), nets, gates, "n")
        for (name, end, offset), px in zip(plan, places(x)):
            pad = bar_pad(d, row.bar[name], px)
            d.stack("met1", "met3", db.Box(px - 185, pad.bottom - 30, px + 185, pad.top + 30))
            result["pads"].append((TERMINALS[name][1], px, middle_y(pad)))
            forbidden.append(px)

        # STRIPS
        c_strips = []
        for center, strip in row.strips:
            if strip in ("vtp", "vtn"):
                level = vtp_y if strip == "vtp" else vtn_y
                column(d, center, level - 160, y + width)
                d.cut("via", center, level)
                (vtp_x if strip == "vtp" else vtn_x).append(center)
            else:
                column(d, center, y, y + width + 1160)
                d.cut("via", center, y + width + 1000)
                c_strips.append((center, strip))
        for name in dict.fromkeys(strip for _, strip in c_strips):
            centers = [center for center, strip in c_strips if strip == name]
            track(d, y + width + 1000, centers[0] - 200, centers[-1] + 200)

        for name in dict.fromkeys(strip for _, strip in c_strips):
            strips = [(center, strip) for center, strip in c_strips if strip == name]
            if len(strips) <= 4:
                choices = [center for center, _ in strips if clear(center)]
                assert choices, f"no riser place for {name}"
                center = min(choices, key=lambda c: abs(c - row.diff.center().x))
                forbidden.append(center)
                strips = [(center, name)]
            result["c"].append((strips, row.diff.center().x, y + width + 1000))
        x = row.diff.right + max([offset for _, end, offset in plan if end == "right"], default=0) + 700
    result["left"], result["right"] = start, x
    result["vtp"] = track(d, vtp_y, min(vtp_x) - 160, max(vtp_x) + 160)
    result["vtn"] = track(d, vtn_y, min(vtn_x) - 160, max(vtn_x) + 160)
    result["rail"] = tap_rail(d, start, x, y - 2200)
    return result


def c_risers(rows, forbidden):
    """Picks each island's c riser: the c strip nearest the island's middle that keeps clear of the others."""
    for row in rows:
        chosen = []
        for strips, middle, level in row["c"]:
            if len(strips) == 1:
                chosen.append((strips[0][1], strips[0][0], level))
                continue
            for center, name in sorted(strips, key=lambda item: abs(item[0] - middle)):
                if all(abs(center - other) >= VERTICAL + VERTICAL_GAP for other in forbidden):
                    break
            else:
                raise AssertionError(f"no riser place for {strips[0][1]}")
            chosen.append((name, center, level))
            forbidden.append(center)
        row["c"] = chosen


def inverters(d, x, rail_y):
    """The code inverters from x over a ground rail at rail_y, pfets above; returns their pins, rails and top."""
    width_n, width_p = finger("XMv0n"), finger("XMv0p")
    y = rail_y + 1270
    p_y = y + width_n + 1050
    bar_base = y + width_n + 330
    pins = []
    offsets = inverter_pins()
    for bit in range(8):
        left = x + bit * 5 * PITCH
        n_row = fingers(d, left, y, width_n, gate_length("XMv0n"), ["vss", f"tb{bit}"], [None], "n",
                        poly={0: (y - 130, p_y + width_p + 130)})
        p_row = fingers(d, left, p_y, width_p, gate_length("XMv0p"), ["vdd", f"tb{bit}"], [None], "p")
        bar = gate_bar(d, n_row.gates[0] - 200, n_row.gates[0] + gate_length("XMv0n") + 200, bar_base)
        pad_x, drain = x + offsets[2 * bit], x + offsets[2 * bit + 1]
        assert drain == n_row.strips[1][0] and pad_x == n_row.diff.right + 1015
        column(d, drain, y, p_y + width_p)
        pad = bar_pad(d, bar, pad_x)
        d.stack("met1", "met3", db.Box(pad_x - 185, pad.bottom - 30, pad_x + 185, pad.top + 30))
        level = (y + width_n + p_y) // 10 * 5
        d.stack("met1", "met3", db.Box(drain - 160, level - 185, drain + 160, level + 185))
        pins.append((f"t{bit}", pad_x, middle_y(pad)))
        pins.append((f"tb{bit}", drain, level))
        column(d, n_row.strips[0][0], rail_y + 50, y)
        column(d, p_row.strips[0][0], p_y, p_y + width_p + 860)
    right = x + 8 * 5 * PITCH
    ground = tap_rail(d, x - 600, right, rail_y)
    supply = tap_rail(d, x - 600, right, p_y + width_p + 450, "nsdm")
    top = p_y + width_p + 450 + 410 + 180
    d.box("nwell", x - 600 - 180, p_y - 400, right + 180, top)
    return {"pins": pins, "ground": ground, "supply": supply, "right": right, "top": top}


def inverter_pins():
    """x of each inverter's input pad and output riser from the block's left end."""
    offsets = []
    for bit in range(8):
        left = bit * 5 * PITCH
        offsets += [left + PITCH + DRAIN + 1015, left + DRAIN // 2 + PITCH]
    return offsets


def code_lines(d, pins, low, high, others):
    """met4 lines that join each code net's met3 risers, in free levels between low and high."""
    nets = {}
    for name, x, y in pins:
        nets.setdefault(name, []).append((x, y))
    xs = sorted(x for _, x, _ in pins) + sorted(others)
    xs.sort()
    assert all(b - a >= VERTICAL + VERTICAL_GAP for a, b in zip(xs, xs[1:])), "code risers too close"
    slots = list(range(low + 300, high - 300, LINE + VERTICAL_GAP))
    lines = {}
    for name in sorted(nets, key=lambda n: sum(y for _, y in nets[n]) / len(nets[n])):
        points = nets[name]
        wanted = sum(y for _, y in points) / len(points)
        level = min(slots, key=lambda s: abs(s - wanted))
        slots.remove(level)
        for x, y in points:
            low_y, high_y = min(y, level) - 200, max(y, level) + 200
            if high_y - low_y < 700:
                low_y = (low_y + high_y) // 10 * 5 - 350
                high_y = low_y + 700
            d.box("met3", x - VERTICAL // 2, low_y, x + VERTICAL // 2, high_y)
            d.cut("via3", x, level)
        left, right = min(x for x, _ in points), max(x for x, _ in points)
        lines[name] = d.box("met4", min(left - 200, right - 600), level - LINE // 2, right + 200, level + LINE // 2)
    return lines


# ASSEMBLY
def riser(d, x, levels, width=VERTICAL):
    """A met3 riser at x through met2 levels, with a via2 on each."""
    for level in levels:
        d.cut("via2", x, level)
    return d.box("met3", x - width // 2, min(levels) - 200, x + width // 2, max(levels) + 200)


def to_riser(d, x, rail):
    """A met1 rail drawn out to x and stacked up to met3 there."""
    d.box("met1", min(x - 200, rail.left), rail.bottom, max(x + 200, rail.right), rail.top)
    level = middle_y(rail)
    d.stack("met1", "met3", db.Box(x - 200, level - 200, x + 200, level + 200))
    return level


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("slicer")
    d = Drawing(layout, top)

    # EDGE RISERS
    # ibias, pd, vtp, vss and vdd come down the left side of the arrays, vtn the right.
    half = unit_block_width() // 2
    edge = {name: -half - 1900 - index * (VERTICAL + VERTICAL_GAP) for index, name in
            enumerate(("ibias", "pd", "vtp", "vss", "vdd"))}
    edge["vtn"] = half + 1900
    extend = {name: (x - 200, x - 200) for name, x in edge.items()}
    extend["vtn"] = (edge["vtn"] + 200, edge["vtn"] + 200)
    levels = {name: [] for name in edge}

    # DAC ARRAYS
    blocks = dac(d, 0, extend)
    for block in blocks:
        for name, box in block["tracks"].items():
            name = name.replace("_bar", "")
            if name in edge:
                levels[name].append(middle_y(box))
        levels[block["supply"]].append(to_riser(d, edge[block["supply"]], block["rail"]))
    left = min(block["left"] for block in blocks)
    right = max(block["right"] for block in blocks)

    # SWITCH ROWS
    # The code inverters follow the bottom row, under the long islands of the rows above, which
    # have no pads there.
    forbidden = []
    rows = []
    y = blocks[-1]["top"] + 2200 + 600
    for islands in SWITCH_ROWS[::-1]:
        rows.append(switch_row(d, left + 700, y, islands, forbidden))
        top = rows[-1]["top"]
        if len(rows) == 1:
            inverter_x = rows[0]["right"] + 1600
            while any(abs(inverter_x + offset - other) < VERTICAL + VERTICAL_GAP
                      for offset in inverter_pins() for other in forbidden):
                inverter_x += 50
            forbidden += [inverter_x + offset for offset in inverter_pins()]
            supply_x = inverter_x + inverter_pins()[-2] + VERTICAL + VERTICAL_GAP
            forbidden.append(supply_x)
            inv = inverters(d, inverter_x, rows[0]["rail"].bottom - 50)
            top = max(top, inv["top"] + 500)
        y = top + 2200
    rows = rows[::-1]
    assert max(row["right"] for row in rows) < right + 600
    c_risers(rows, forbidden)
    for row in rows:
        levels["vtp"].append(middle_y(row["vtp"]))
        levels["vtn"].append(middle_y(row["vtn"]))
        d.box("met2", edge["vtp"] - 200, row["vtp"].bottom, row["vtp"].left, row["vtp"].top)
        d.box("met2", row["vtn"].right, row["vtn"].bottom, edge["vtn"] + 200, row["vtn"].top)
        levels["vss"].append(to_riser(d, edge["vss"], row["rail"]))

    # C RISERS
    for row in rows:
        for name, x, level in row["c"]:
            found = [middle_y(block["tracks"][name]) for block in blocks if name in block["tracks"]]
            riser(d, x, [level] + found)

    # CODE INVERTERS AND LINES
    # The inverters' supply and XMn8's gate reach the vdd riser on a code line of their own.
    ground, supply = inv["ground"], inv["supply"]
    bottom_rail = rows[-1]["rail"]
    d.box("met1", bottom_rail.right - 200, ground.bottom, ground.left + 200, ground.top)
    d.box("met1", supply.left, supply.bottom, max(supply.right, supply_x + 200), supply.top)
    d.stack("met1", "met3", db.Box(supply_x - 200, middle_y(supply) - 200, supply_x + 200, middle_y(supply) + 200))
    pads = [pad for row in rows for pad in row["pads"]] + inv["pins"]
    pads += [("vdd", supply_x, middle_y(supply)), ("vdd", edge["vdd"], middle_y(supply))]
    lines = code_lines(d, pads, rows[-1]["bottom"], rows[0]["top"], [x for row in rows for _, x, _ in row["c"]])

    # STRONGARM AND TRIM NETWORK
    net = core(d, rows[0]["top"] + 600 + 1270)
    net["core_bottom"] = rows[0]["top"] + 600
    trim = trim_network(d, net, edge)
    levels["vtp"].append(trim["vtp"])
    levels["vtn"].append(trim["vtn"])
    levels["vss"].append(trim["vss"])
    levels["vdd"].append(trim["vdd"])

    # EDGE RISERS
    risers = {name: riser(d, x, levels[name]) for name, x in edge.items()}

    # PORTS AND PROBED NETS
    d.pin("met2", "inp", trim["inp"])
    d.pin("met2", "inn", trim["inn"])
    d.pin("met3", "clk", net["clk"][0])
    d.pin("met2", "qp", net["qp_track"])
    d.pin("met2", "qn", net["qn_track"])
    for name in ("ibias", "vdd", "vss"):
        d.pin("met3", name, risers[name])
    for bit in range(8):
        line = lines[f"t{bit}"]
        d.label("met4", f"t{bit}", line.left + 200, middle_y(line))
    for name in ("ln", "lp"):
        d.label("met1", name, net[name], net["regen"][-1][0].diff.bottom + 100)
    for name, (x, level) in net["node_labels"].items():
        d.label("met2", name, x, level)
    d.label("met2", "tail", net["tail"].center().x, middle_y(net["tail"]))
    for name in ("vtp", "vtn", "vic"):
        box = trim[name + "_line"]
        d.label("met2" if name != "vic" else "met4", name, box.center().x, middle_y(box))

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(path, options)


def trim_network(d, net, edge):
    """The sense resistors, trim resistors and MIMs on both sides of the core, and their wiring."""
    result = {}
    bottom = net["core_bottom"]
    rail = net["rail"]
    ground_level = middle_y(rail)
    vic_points = []

    # The MIMs' bottom plates take vss from the core's ground risers on a line above the vtp pad's.
    plate_ground = middle_y(net["vtp"]) + 600
    for x in net["ground_risers"]:
        d.cut("via2", x, plate_ground)
    seg_size = box_size(resistor, RESISTORS["XRs1"][:1] + (RESISTORS["XRs1"][1] / RESISTORS["XRs1"][2],))
    for side, sense, trim, cap, node in ((-1, "XRs1", "XRtp", "XCtp", "vtp"), (1, "XRs2", "XRtn", "XCtn", "vtn")):
        width, length, count = RESISTORS[sense]
        pitch = seg_size[0]
        inner = net["well"] + 600
        heads = []
        for index in range(count):
            x = side * (inner + pitch // 2 + index * pitch)
            heads.append(place(d, resistor, (width, length / count), x, bottom))
        x = side * (inner + pitch // 2 + count * pitch)
        width_t, length_t, _ = RESISTORS[trim]
        trim_heads = place(d, resistor, (width_t, length_t), x, bottom)
        # Where it stands above the sense segments, the trim resistor widens its implants to the rpm width.
        body = trim_heads["box"]
        outer = body.right if side > 0 else body.left
        for name in ("npc", "psdm", "rpm"):
            d.box(name, outer, body.bottom, outer + side * 800, body.top)

        # SERPENTINE
        # Neighbouring segments join at the top and bottom heads in turn.
        for index in range(count - 1):
            end = "b" if index % 2 == 0 else "a"
            first, second = heads[index][end], heads[index + 1][end]
            d.box("met1", min(first.left, second.left), first.bottom, max(first.right, second.right), first.top)
        assert count % 2 == 1, "the sense resistor must end at its top"
        far = heads[-1]["b"]

        # INPUT
        head = heads[0]["a"]
        hx, hy = head.center().x // 5 * 5, middle_y(head)
        pad = net["inp" if side < 0 else "inn"]
        px = pad.center().x // 5 * 5
        if side < 0:
            # The inp pad steps up in met1 to clear the tail strap.
            level = max(middle_y(pad), net["tail"].top + 140 + 150)
            column(d, px, pad.bottom, level + 160)
        else:
            level = middle_y(pad)
        d.cut("via", px, level)
        line = d.box("met2", min(px, hx) - 200, level - 150, max(px, hx) + 200, level + 150)
        d.stack("met1", "met3", db.Box(hx - 185, hy - 185, hx + 185, hy + 185))
        d.box("met3", hx - 200, hy - 200, hx + 200, level + 200)
        d.via("via2", db.Box(hx - 200, level - 200, hx + 200, level + 200))
        result["inp" if side < 0 else "inn"] = line

        # TRIM NODE
        # The trim pad's met2 runs out past the trim resistor and its MIM to the edge riser.
        pad = net[node]
        px = pad.center().x // 5 * 5
        level = middle_y(pad)
        d.cut("via", px, level)
        head = trim_heads["a"]
        tx = head.center().x // 5 * 5
        d.box("met1", tx - 160, middle_y(head), tx + 160, level + 160)
        d.cut("via", tx, level)
        size = box_size(capacitor, CAPACITORS[cap])
        # The stack to the MIM's top plate keeps its met3 1.34 um off the capm.
        stack_x = side * (abs(tx) + 800)
        cap_edge = side * (abs(tx) + 800 + 250 + 1400)
        cap_x = cap_edge + side * size[0] // 2
        turn = db.Trans.M90 if side < 0 else db.Trans.R0
        plates = place(d, capacitor, CAPACITORS[cap], cap_x, bottom + CAP_LIFT, turn)
        d.stack("met2", "met4", db.Box(stack_x - 250, level - 250, stack_x + 250, level + 250))
        plate = plates["top"]
        d.box("met4", min(stack_x, plate.left) - 200, level - 300, max(stack_x, plate.right) + 200, level + 300)
        strip = plates["bottom"]
        d.cut("via2", strip.center().x // 5 * 5, plate_ground)
        if side > 0:
            d.box("met2", net["ground_risers"][1] - 200, plate_ground - 150, plates["bottom"].right, plate_ground + 150)
        far_x = edge[node]
        result[node + "_line"] = d.box("met2", min(px, far_x) - 200, level - 150, max(px, far_x) + 200, level + 150)
        result[node] = level

        # VIC
        vic_points.append((far.center().x // 5 * 5, middle_y(far)))
        # The trim head's stack stands where the head is farthest from the level of the supply feed,
        # which passes the head on its way to the edge riser.
        head = trim_heads["b"]
        feed = middle_y(net["supply"])
        stack_y = max((middle_y(head), head.top - 300, head.bottom + 300), key=lambda y: abs(y - feed))
        vic_points.append((head.center().x // 5 * 5, stack_y))
        result[side] = (heads, trim_heads, plates)

    # COMMON MODE FILTER
    # The vic line crosses over the core's supply rail, away from the clk bars.
    vic_level = max([y for _, y in vic_points] + [middle_y(net["supply"])])
    size = box_size(capacitor, CAPACITORS["XCic"])
    left_cap = result[-1][2]["box"]
    plates = place(d, capacitor, CAPACITORS["XCic"], left_cap.left - 1400 - size[0] // 2, bottom + CAP_LIFT,
                   db.Trans.M90)
    d.cut("via2", plates["bottom"].center().x // 5 * 5, plate_ground)
    d.box("met2", plates["bottom"].left, plate_ground - 150, net["ground_risers"][0] + 200, plate_ground + 150)
    plate = plates["top"]
    px = plate.center().x // 5 * 5
    d.box("met4", px - 300, plate.top - 600, px + 300, vic_level + 300)

    # The vic line crosses the core in met4, over the ground risers.
    for x, y in vic_points:
        d.stack("met1", "met4", db.Box(x - 250, y - 250, x + 250, y + 250))
        d.box("met4", x - 300, min(y, vic_level) - 300, x + 300, vic_level + 300)
    # The two risers of a side stand closer than the met4 spacing, so the gap between them is filled.
    for side in (-1, 1):
        (x0, y0), (x1, y1) = [(x, y) for x, y in vic_points if (x > 0) == (side > 0)]
        d.box("met4", min(x0, x1), max(min(y0, vic_level), min(y1, vic_level)) - 300, max(x0, x1), vic_level + 300)
    xs = [x for x, _ in vic_points] + [px]
    result["vic_line"] = d.box("met4", min(xs) - 300, vic_level - 300, max(xs) + 300, vic_level + 300)

    # GROUND AND SUPPLY FEEDS
    d.box("met2", edge["vss"] - 200, ground_level - 150, net["ground_risers"][0] + 200, ground_level + 150)
    result["vss"] = ground_level
    supply = net["supply"]
    level = middle_y(supply)
    d.cut("via", supply.left + 200, level)
    d.box("met2", edge["vdd"] - 200, level - 150, supply.left + 360, level + 150)
    result["vdd"] = level
    return result


def unit_block_width():
    """Width of the widest unit row, dummies included."""
    widths = []
    for rows in PFET_BLOCKS + NFET_BLOCKS:
        unit = rows[0][0] if isinstance(rows[0][0], str) else rows[0][0][0]
        pitch = gate_length(unit) + DRAIN
        fingers_count = 2 + sum(2 if isinstance(slot, str) else 2 for slot in rows[0])
        breaks = sum(1 for slot in rows[0] if not isinstance(slot, str))
        widths.append(fingers_count * pitch + DRAIN * (1 + breaks) + BREAK * breaks)
    return max(widths)


if __name__ == "__main__":
    build(sys.argv[1])
