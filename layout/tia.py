import sys
from pathlib import Path

import klayout.db as db

from sky130_draw import (BAR, DRAIN, TAP, Drawing, abba, box_size, capacitor, contact_column, middle,
                         mos_row, pad, place, resistor, row_width, tap_strip, um)

# DEVICE SIZES
# As in cells/tia.spice: w and l in um, each MOS drawn as nf fingers of w/nf.
MOS = {
    "XM1P": {"w": 150, "l": 0.15, "nf": 30},
    "XM1N": {"w": 150, "l": 0.15, "nf": 30},
    "XM2P": {"w": 160, "l": 0.15, "nf": 32},
    "XM2N": {"w": 160, "l": 0.15, "nf": 32},
    "XM3P": {"w": 410, "l": 0.5, "nf": 82},
    "XM3N": {"w": 410, "l": 0.5, "nf": 82},
    "XM4": {"w": 2, "l": 0.5, "nf": 1},
    "XM5": {"w": 4, "l": 0.5, "nf": 2},
    "XM6": {"w": 6, "l": 0.15, "nf": 1},
    "XM7P": {"w": 70, "l": 0.15, "nf": 14},
    "XM7N": {"w": 70, "l": 0.15, "nf": 14},
}
RESISTORS = {  # res_high_po body w, l
    "XRDP": (1, 2.2),
    "XRDN": (1, 2.2),
    "XRTP": (2, 0.61),
    "XRTN": (2, 0.61),
    "XRSH": (2, 2.88),
    "XRC1P": (2, 1.2),
    "XRC1N": (2, 1.2),
    "XRFP": (5.3, 0.65),
    "XRFN": (5.3, 0.65),
}
CAPACITORS = {  # cap_mim_m3_1 w, l
    "XCC1P": (7, 7),
    "XCC1N": (7, 7),
}


# ASSEMBLY
TERMINALS = {  # drain, gate, source
    "XM1P": ("drn", "inp", "vss"),
    "XM1N": ("drp", "inn", "vss"),
    "XM2P": ("vdd", "gp", "fop"),
    "XM2N": ("vdd", "gn", "fon"),
    "XM3P": ("fop", "ibias", "vss"),
    "XM3N": ("fon", "ibias", "vss"),
    "XM4": ("ibias", "ibias", "vss"),
    "XM5": ("pb", "ibias", "vss"),
    "XM6": ("pb", "pb", "vdd"),
    "XM7P": ("gp", "pb", "vdd"),
    "XM7N": ("gn", "pb", "vdd"),
}


def finger(name):
    return um(MOS[name]["w"] / MOS[name]["nf"])


def gate_length(name):
    return um(MOS[name]["l"])


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tia")
    d = Drawing(layout, top)

    # BIAS ROW
    order = ["XM4"] * MOS["XM4"]["nf"] + ["XM5"] * MOS["XM5"]["nf"]
    assert finger("XM4") == finger("XM5") and gate_length("XM4") == gate_length("XM5")
    width = row_width(len(order), gate_length("XM4"))
    bias = mos_row(d, -width // 10 * 5, 0, finger("XM4"), gate_length("XM4"), order, TERMINALS, "n",
                   ["vss", "pb", "ibias"], top="ibias", tap="vss")
    stub = bias.bus["ibias"][0]
    bar = bias.bar["top"]
    d.box("met2", bar.left, stub.bottom, bar.left + 400, bar.top)
    d.via("via", db.Box(bar.left, bar.bottom, bar.left + 400, bar.top))

    # FOLLOWER SINKS
    half = MOS["XM3P"]["nf"] // 2
    order = abba("XM3P", "XM3N", half)
    width = row_width(len(order), gate_length("XM3P"))
    y = bias.box.top + 1010
    sinks = []
    for sequence in (order, order[::-1]):
        sinks.append(mos_row(d, -width // 10 * 5, y, finger("XM3P"), gate_length("XM3P"), sequence, TERMINALS,
                             "n", ["fop", "vss", "fon"], top="ibias", bottom="ibias", tap="vss",
                             trim=("fop", "fon")))
        y = sinks[-1].box.top + 300
    for lower, upper in ((bias, sinks[0]), (sinks[0], sinks[1])):
        bar = lower.bar["top"]
        d.box("met1", bar.left, bar.bottom, bar.right, upper.bar["bottom"].top)

    # SUBSTRATE TIES
    # The sink rows are longer than twice the latch-up reach of their end taps, so ties run along
    # them, broken where the bias bar rises.
    bar = bias.bar["top"]
    row = sinks[0].box
    ties = [tap_strip(d, row.left, bar.left - 600, bias.box.top + 300),
            tap_strip(d, bar.right + 600, row.right, bias.box.top + 300),
            tap_strip(d, row.left, row.right, sinks[1].box.top + 300)]

    # INPUT PAIR
    shunt_size = box_size(resistor, RESISTORS["XRSH"], db.Trans.R270)
    shunt_y = sinks[1].box.top + 1700
    y = shunt_y + shunt_size[1] + 700
    order = abba("XM1P", "XM1N", MOS["XM1P"]["nf"])
    width = row_width(len(order), gate_length("XM1P"))
    pair = mos_row(d, -width // 10 * 5, y, finger("XM1P"), gate_length("XM1P"), order, TERMINALS, "n",
                   ["drn", "vss", "drp"], top="inn", bottom="inp", tap="vss", lvt=True,
                   trim=("drn", "drp", "vss"))

    # COLUMNS
    # The follower sources rise outside the follower wells and the feedback resistors, and the
    # load resistors stand beyond them.
    feedback_size = box_size(resistor, RESISTORS["XRFP"])
    half = MOS["XM2P"]["nf"] // 2
    well = row_width(half, gate_length("XM2P")) + 400
    span = 4 * well + 3 * 1000
    source_x = max(span // 2 + 1550 + 3600, pair.box.right + 1500 + feedback_size[0] + 2400) // 10 * 10
    riser_x = source_x + 1400
    gate_column = source_x + 4700
    column = source_x + 8100

    # DRAIN SHUNT
    shunt = place(d, resistor, RESISTORS["XRSH"], 0, shunt_y, db.Trans.R270)
    for head, net in (("a", "drn"), ("b", "drp")):
        x = shunt[head].center().x // 5 * 5
        d.stack("met1", "met2", pad(x, middle(shunt[head]), 600, 800))
        d.riser(x, [pad(x, middle(shunt[head]), 600, 800), pair.bus[net][0]])

    # GROUND
    ground = [sinks[0].bus["vss"][0], sinks[1].bus["vss"][0]]
    extension = bias.bus["vss"][0]
    extension = d.box("met2", -8400, extension.bottom, 8400, extension.top)
    for side in (-1, 1):
        d.riser(side * 8000, [extension] + ground + [pair.bus["vss"][0]])
        spread = [x for x in range(16000, sinks[0].box.right - 1500, 7000) if abs(x - source_x) > 2000]
        for x in [side * x for x in spread]:
            d.riser(x, ground)
            d.wire("met3", [(x, middle(ties[0])), (x, middle(ties[2]))])
        for x in [side * x for x in [8000] + spread]:
            for tie in ties:
                if tie.left < x < tie.right:
                    d.stack("met1", "met3", pad(x, middle(tie), 600, 370))

    # FEEDBACK RESISTORS
    rfp = place(d, resistor, RESISTORS["XRFP"], pair.box.left - 1500 - feedback_size[0] // 2,
                pair.box.bottom - 200)
    rfn = place(d, resistor, RESISTORS["XRFN"], pair.box.right + 1500 + feedback_size[0] // 2,
                pair.box.top + 200 - feedback_size[1], db.Trans.R180)
    bar = pair.bar["bottom"]
    inp = d.box("met1", rfp["a"].right - 100, bar.bottom, bar.left + 100, bar.top)
    bar = pair.bar["top"]
    inn = d.box("met1", bar.right - 100, bar.bottom, rfn["a"].left + 100, bar.top)

    # MILLER CAPACITORS
    capacitor_size = box_size(capacitor, CAPACITORS["XCC1P"])
    ccp = place(d, capacitor, CAPACITORS["XCC1P"], -source_x + 600 - capacitor_size[0] // 2, pair.box.bottom - 500)
    ccn = place(d, capacitor, CAPACITORS["XCC1N"], source_x - 600 + capacitor_size[0] // 2, pair.box.bottom - 500,
                db.Trans.M90)
    for bus, plate, x in ((pair.bus["drn"][0], ccp["top"], pair.box.left + 400),
                          (pair.bus["drp"][0], ccn["top"], pair.box.right - 400)):
        d.stack("met2", "met4", pad(x, middle(bus), 600, 1000))
        end = plate.right if x < 0 else plate.left
        d.wire("met4", [(x, middle(bus)), (end, middle(bus))], 800)

    # FOLLOWERS
    ring_bottom = max(pair.box.top, rfn["box"].top) + 1200
    hole_bottom = ring_bottom + 1550
    holes = []
    followers = []
    for index, device in enumerate(("XM2P", "XM2N", "XM2N", "XM2P")):
        left = -span // 2 + index * (well + 1000)
        _, gate, source = TERMINALS[device]
        buses = ["fop", "vdd", "vdd"] if device == "XM2P" else ["vdd", "vdd", "fon"]
        row = mos_row(d, left + 200, hole_bottom + 400 - BAR, finger(device), gate_length(device),
                      [device] * half, TERMINALS, "n", buses, top=gate, tap=source, trim=("vdd",))
        holes.append(db.Box(left, hole_bottom, left + well, row.diff.top + 400))
        followers.append(row)
    outline = holes[0] + holes[-1]
    deep = outline.enlarged(1100, 1100)
    d.box("dnwell", deep.left, deep.bottom, deep.right, deep.top)
    ring = db.Region(deep.enlarged(450, 450)) - db.Region(holes)
    top.shapes(d.layer("nwell")).insert(ring)

    # WELL TIES
    strap = followers[0].bus["vdd"][0]
    well_taps = [outline.left - 795, outline.right + 795] + [holes[i].right + 500 for i in range(3)]
    for center in well_taps:
        d.box("tap", center - TAP // 2, outline.bottom, center + TAP // 2, outline.top)
        d.box("nsdm", center - TAP // 2 - 125, outline.bottom - 125, center + TAP // 2 + 125, outline.top + 125)
        contact_column(d, center, outline.bottom, outline.top)
        d.cuts("via", center - 75, strap.bottom + 55, center + 75, strap.top - 55)
    strap = d.box("met2", -riser_x - 300, strap.bottom, riser_x + 300, strap.top)

    # FOLLOWER SOURCES
    level_p = followers[0].bus["fop"][0]
    level_n = followers[1].bus["fon"][0]
    fop = d.box("met3", -source_x - 250, level_p.bottom, followers[3].box.right, level_p.top)
    fon = d.box("met3", followers[0].box.left, level_n.bottom, source_x + 250, level_n.top)
    for row, net in zip(followers, ("fop", "fon", "fon", "fop")):
        bus = row.bus[net][0]
        for x in range(bus.left + 1500, bus.right - 1000, 2500):
            d.via("via2", pad(x, middle(bus), 600, 1200))
    for side, level, net in ((-1, fop, "fop"), (1, fon, "fon")):
        x = side * source_x
        d.riser(x, [sinks[0].bus[net][0], sinks[1].bus[net][0]])
        d.wire("met3", [(x, middle(sinks[0].bus[net][0])), (x, middle(level))])
    for resistor_terminals, x in ((rfp, -source_x), (rfn, source_x)):
        head = resistor_terminals["b"]
        center = head.center().x // 5 * 5
        d.stack("met1", "met3", pad(center, middle(head), 800, 800))
        d.wire("met3", [(center, middle(head)), (x, middle(head))], 800)

    # FOLLOWER GATES
    ring_top = deep.top + 450
    level_gn = ring_top + 700
    level_gp = level_gn + 1200
    for row, device in zip(followers, ("XM2P", "XM2N", "XM2N", "XM2P")):
        bar = row.bar["top"]
        x = bar.center().x // 5 * 5
        if device == "XM2N":
            d.via("via", pad(x, middle(bar), 600, bar.height()))
            d.wire("met2", [(x, middle(bar)), (x, level_gn)], 300)
        else:
            d.wire("met1", [(x, middle(bar)), (x, level_gp)], 300)
            d.via("via", pad(x, level_gp, 600, 600))

    # LOAD RESISTORS
    # The heads that reach the top plates keep their met3 1.2 um off the bottom plates.
    column_bottom = max(ring_bottom, ccp["box"].top + 700)
    loads = {}
    for side, (rt, rd, rc) in ((-1, ("XRTP", "XRDP", "XRC1P")), (1, ("XRTN", "XRDN", "XRC1N"))):
        tap_resistor = place(d, resistor, RESISTORS[rt], side * column, column_bottom)
        load = place(d, resistor, RESISTORS[rd], side * column, tap_resistor["box"].top + 900)
        gate = place(d, resistor, RESISTORS[rc], side * gate_column, column_bottom)
        output = d.box("met1", load["a"].left, tap_resistor["b"].bottom, load["a"].right, load["a"].top)
        plate = ccp["top"] if side < 0 else ccn["top"]
        for head in (tap_resistor["a"], gate["a"]):
            x = head.center().x // 5 * 5
            y = middle(head)
            d.stack("met1", "met4", pad(x, y, 700, 700))
            d.wire("met4", [(x, y), (x, plate.top - 400)], 700)
        x = gate["b"].center().x // 5 * 5
        d.via("via", pad(x, middle(gate["b"]), 600, 600))
        d.wire("met2", [(x, middle(gate["b"])), (x, level_gp if side < 0 else level_gn)], 300)
        loads[side] = (tap_resistor, load, gate, output)
    gp = d.wire("met2", [(-gate_column, level_gp), (followers[3].bar["top"].center().x, level_gp)], 300)
    gn = d.wire("met2", [(followers[1].bar["top"].center().x, level_gn), (gate_column, level_gn)], 300)

    # PMOS LOADS
    lift = finger("XM6") - finger("XM7P")
    pmos_bottom = deep.top + 4600 + 400 + max(lift, 0)
    order = abba("XM7P", "XM7N", MOS["XM7P"]["nf"])
    width = row_width(len(order), gate_length("XM7P"))
    pmos = mos_row(d, -width // 10 * 5, pmos_bottom - BAR, finger("XM7P"), gate_length("XM7P"), order, TERMINALS,
                   "p", ["gp", "vdd", "gn"], top="pb", tap="vdd", trim=("gp", "vdd", "gn"))
    width = row_width(1, gate_length("XM6"))
    mirror = mos_row(d, pmos.box.left - 5130 - width, pmos_bottom - BAR - lift, finger("XM6"), gate_length("XM6"),
                     ["XM6"] * MOS["XM6"]["nf"], TERMINALS, "p", ["pb", "vdd"], top="pb", bottom="pb", tap="vdd")
    d.box("nwell", mirror.box.left - 400, mirror.diff.bottom - 400, pmos.box.right + 400, pmos.diff.top + 400)
    supply = pmos.bus["vdd"][0]
    d.box("met2", pmos.box.left - 3630, supply.bottom, pmos.box.right + 3630, supply.top)
    upper = mirror.bus["vdd"][0]
    d.box("met2", mirror.box.right - 100, max(upper.bottom, supply.bottom), pmos.box.left - 3530,
          min(upper.top, supply.top))

    # PMOS DRAINS TO FOLLOWER GATES
    d.riser(-3000, [pmos.bus["gp"][0], db.Box(-3300, level_gp - 300, -2700, level_gp + 300)])
    d.riser(3000, [pmos.bus["gn"][0], db.Box(2700, level_gn - 300, 3300, level_gn + 300)])

    # MIRROR DIODE AND BIAS LINE
    line = min(sinks[0].box.left - 1700, -column - 1800, ccp["box"].left - 1600)
    stub = mirror.bus["pb"][0]
    bar = mirror.bar["bottom"]
    d.box("met2", bar.left, bar.bottom, bar.left + 400, stub.top)
    d.via("via", db.Box(bar.left, bar.bottom, bar.left + 400, bar.top))
    bias_pb = bias.bus["pb"][0]
    d.box("met2", line - 400, bias_pb.bottom, bias_pb.right, bias_pb.top)
    d.via("via2", pad(line, middle(bias_pb), 600, bias_pb.height()))
    bar = mirror.bar["top"]
    d.stack("met1", "met3", db.Box(bar.left, bar.bottom, bar.left + 600, bar.top))
    d.wire("met3", [(line, middle(bias_pb)), (line, middle(bar)), (bar.left + 300, middle(bar))])
    d.box("met1", bar.right - 100, bar.bottom, pmos.bar["top"].left + 100, bar.top)

    # SUPPLY TO LOAD RESISTORS
    for side, source in ((-1, upper), (1, supply)):
        head = loads[side][1]["b"]
        x = head.center().x // 5 * 5
        d.box("met2", min(x - 300, source.left), source.bottom, max(x + 300, source.right), source.top)
        d.via("via", pad(x, middle(head), 600, 600))
        d.wire("met2", [(x, middle(head)), (x, middle(source))], 600)

    # FOLLOWER DRAINS
    # The supply reaches the follower drains from both sides, outside the source straps.
    for x, source in ((-riser_x, upper), (riser_x, supply)):
        d.riser(x, [db.Box(x - 300, source.bottom, x + 300, source.top), strap])

    # PORTS AND PROBED NETS
    d.pin("met1", "inp", inp)
    d.pin("met1", "inn", inn)
    d.pin("met1", "outn", loads[-1][3])
    d.pin("met1", "outp", loads[1][3])
    d.pin("met2", "vdd", supply)
    d.pin("met2", "vss", sinks[0].bus["vss"][0])
    d.pin("met2", "ibias", bias.bus["ibias"][0])
    d.label("met3", "fop", fop.center().x, fop.center().y)
    d.label("met3", "fon", fon.center().x, fon.center().y)
    d.label("met2", "gp", gp.center().x, gp.center().y)
    d.label("met2", "gn", gn.center().x, gn.center().y)
    for net in ("drn", "drp"):
        bus = pair.bus[net][0]
        d.label("met2", net, bus.center().x, bus.center().y)
    d.label("met2", "pb", stub.center().x, stub.center().y)

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(path, options)


if __name__ == "__main__":
    build(sys.argv[1])
