import math
import sys
from pathlib import Path

import klayout.db as db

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

LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "lvtn": (125, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "poly": (66, 20),
    "polyres": (66, 13),
    "rpm": (86, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "capm": (89, 44),
    "met4": (71, 20),
    "met1.label": (68, 5),
    "met2.label": (69, 5),
    "met3.label": (70, 5),
    "met4.label": (71, 5),
    "met1.pin": (68, 16),
    "met2.pin": (69, 16),
    "met3.pin": (70, 16),
}

# CUTS
# size, spacing, enclosure by the metal below and above (nm)
CUTS = {
    "licon1": (170, 170, 0, 0),
    "mcon": (170, 190, 0, 60),
    "via": (150, 170, 85, 85),
    "via2": (200, 200, 85, 65),
    "via3": (200, 200, 90, 65),
}
BELOW = {"via": "met1", "via2": "met2", "via3": "met3"}
ABOVE = {"via": "met2", "via2": "met3", "via3": "met4"}

# ROW RULES (nm)
DRAIN = 280        # contacted source or drain between gates
BAR = 720          # gate bar region beyond the diffusion
TAP = 410
TAP_GAP = 300
WIRE = {"met1": 300, "met2": 400, "met3": 500, "met4": 600}


def um(value):
    return int(round(value * 1000 / 5)) * 5


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, left, bottom, right, top):
        shape = db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
        self.cell.shapes(self.layer(name)).insert(shape)
        return shape

    def cuts(self, name, left, bottom, right, top):
        size, gap = CUTS[name][:2]
        pitch = size + gap
        columns = max(1, (right - left + gap) // pitch)
        rows = max(1, (top - bottom + gap) // pitch)
        x0 = left + ((right - left) - (columns * pitch - gap)) // 10 * 5
        y0 = bottom + ((top - bottom) - (rows * pitch - gap)) // 10 * 5
        for i in range(columns):
            for j in range(rows):
                x = x0 + i * pitch
                y = y0 + j * pitch
                self.box(name, x, y, x + size, y + size)

    def via(self, name, box):
        """Cuts of one via layer in box, with both metals drawn around them."""
        size, gap, below, above = CUTS[name]
        margin = max(below, above)
        left, bottom, right, top = box.left, box.bottom, box.right, box.top
        if right - left < size + 2 * margin:
            middle = (left + right) // 10 * 5
            left, right = middle - size // 2 - margin, middle + size // 2 + margin
        if top - bottom < size + 2 * margin:
            middle = (bottom + top) // 10 * 5
            bottom, top = middle - size // 2 - margin, middle + size // 2 + margin
        self.cuts(name, left + margin, bottom + margin, right - margin, top - margin)
        self.box(BELOW[name], left, bottom, right, top)
        self.box(ABOVE[name], left, bottom, right, top)
        return db.Box(left, bottom, right, top)

    def stack(self, low, high, box):
        """Vias from metal low up to metal high over box."""
        order = ["met1", "met2", "met3", "met4"]
        names = {"met1": "via", "met2": "via2", "met3": "via3"}
        for metal in order[order.index(low):order.index(high)]:
            self.via(names[metal], box)

    def wire(self, name, points, width=None):
        width = width or WIRE[name]
        half = width // 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            last = self.box(name, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
        return last

    def label(self, name, text, x, y):
        layer = self.layer(name + ".label")
        self.cell.shapes(layer).insert(db.Text(text, db.Trans(x, y)))

    def pin(self, name, text, box):
        self.box(name + ".pin", box.left, box.bottom, box.right, box.top)
        self.cell.shapes(self.layer(name + ".pin")).insert(db.Text(text, db.Trans(box.center().x, box.center().y)))
        self.label(name, text, box.center().x, box.center().y)


# MOS ROW
def contact_column(drawing, center, bottom, top, spans=None):
    drawing.cuts("licon1", center - 85, bottom + 120, center + 85, top - 120)
    drawing.box("li1", center - 85, bottom + 40, center + 85, top - 40)
    for low, high in spans or [(bottom, top)]:
        drawing.cuts("mcon", center - 85, low + 60, center + 85, high - 60)
        drawing.box("met1", center - 130, low, center + 130, high)


def tap_strip(drawing, left, right, bottom):
    """A horizontal substrate tie, contacted up to met1."""
    drawing.box("tap", left, bottom, right, bottom + TAP)
    drawing.box("psdm", left - 125, bottom - 125, right + 125, bottom + TAP + 125)
    drawing.cuts("licon1", left + 60, bottom + 120, right - 60, bottom + TAP - 120)
    drawing.box("li1", left, bottom + 80, right, bottom + TAP - 80)
    drawing.cuts("mcon", left + 60, bottom + 120, right - 60, bottom + TAP - 120)
    return drawing.box("met1", left, bottom + 50, right, bottom + TAP - 50)


class Row:
    pass


def abba(first, second, count):
    """Gate order of two devices with count fingers each, with one centroid when count is even."""
    unit = [first, second, second, first]
    return (unit * (count // 2 + 1))[:2 * count]


def mos_row(drawing, x, y, width, length, order, terminals, kind, buses, top=None, bottom=None,
            tap=None, lvt=False, trim=()):
    """Fingers along +y with shared diffusion, from (x, y) at the lower left of the bottom gate bar.

    order lists the device of each finger; terminals gives each device's (drain, gate, source).
    Even strips are drains and odd strips sources, so a device must hold its fingers in pairs
    around its drains except at the ends. Strips of the nets in trim keep their met1 under their
    own buses only and carry their current in li1 elsewhere.
    """
    draw = drawing.box
    pitch = length + DRAIN
    count = len(order)
    left = x + (TAP + TAP_GAP if tap else 0)
    dy = y + BAR
    right = left + count * pitch + DRAIN
    row = Row()

    # STRIP NETS
    nets = []
    for index in range(count + 1):
        devices = [order[i] for i in (index - 1, index) if 0 <= i < count]
        if index % 2 == 0:
            names = {terminals[d][0] for d in devices}
        else:
            names = {terminals[d][2] for d in devices}
        assert len(names) == 1, f"strip {index} joins {names}"
        nets.append(names.pop())

    # DIFFUSION AND IMPLANT
    implant = "nsdm" if kind == "n" else "psdm"
    tap_implant = "psdm" if kind == "n" else "nsdm"
    draw("diff", left, dy, right, dy + width)
    draw(implant, left - (TAP_GAP // 2 if tap else 125), dy - 125,
         right + (TAP_GAP // 2 if tap else 125), dy + width + 125)
    if lvt:
        draw("lvtn", left - 180, dy - 180, right + 180, dy + width + 180)

    # STRIPS
    strips = []
    for index, net in enumerate(nets):
        strips.append((left + index * pitch + DRAIN // 2, net))
    if tap:
        for tap_left in (x, right + TAP_GAP):
            draw("tap", tap_left, dy, tap_left + TAP, dy + width)
            outer = tap_left - 125 if tap_left == x else tap_left + TAP + 125
            inner = tap_left + TAP + TAP_GAP // 2 if tap_left == x else tap_left - TAP_GAP // 2
            draw(tap_implant, outer, dy - 125, inner, dy + width + 125)
            strips.append((tap_left + TAP // 2, tap))
    height = (width - 400 * (len(buses) - 1)) // len(buses) // 5 * 5
    bands = [(net, dy + index * (height + 400)) for index, net in enumerate(buses)]
    for center, net in strips:
        spans = None
        if net in trim:
            spans = [(max(dy, low - 100), min(dy + width, low + height + 100)) for band, low in bands if band == net]
        contact_column(drawing, center, dy, dy + width, spans)

    # GATES AND BARS
    row.bar = {}
    for index, device in enumerate(order):
        gate = terminals[device][1]
        gx = left + DRAIN + index * pitch
        low = y + 20 if gate == bottom else dy - 130
        high = dy + width + BAR - 20 if gate == top else dy + width + 130
        draw("poly", gx, low, gx + length, high)
    for side, net in (("bottom", bottom), ("top", top)):
        if net is None:
            continue
        fingers = [left + DRAIN + i * pitch for i, d in enumerate(order) if terminals[d][1] == net]
        x0, x1 = min(fingers) - 200, max(fingers) + length + 200
        base = y if side == "bottom" else dy + width + BAR - 390
        draw("poly", x0, base + 20, x1, base + 370)
        drawing.cuts("licon1", x0 + 60, base + 110, x1 - 60, base + 280)
        draw("npc", x0 - 40, base + 10, x1 + 40, base + 380)
        draw("li1", x0, base + 30, x1, base + 360)
        drawing.cuts("mcon", x0 + 60, base + 110, x1 - 60, base + 280)
        row.bar[side] = draw("met1", x0, base + 50, x1, base + 340)

    # BUSES
    row.bus = {}
    for net, bottom_edge in bands:
        bus = draw("met2", x, bottom_edge, right + (TAP + TAP_GAP if tap else 0), bottom_edge + height)
        row.bus.setdefault(net, []).append(bus)
        for center, strip_net in strips:
            if strip_net == net:
                drawing.cuts("via", center - 75, bottom_edge + 85, center + 75, bottom_edge + height - 85)
    row.box = db.Box(x, y, right + (TAP + TAP_GAP if tap else 0), dy + width + BAR)
    row.diff = db.Box(left, dy, right, dy + width)
    return row


# PASSIVES
# The passive devices' own functions, in um.
GRID = 0.005

# RES_HIGH_PO RULES
HEAD = 2.08            # poly beyond the body marker at each end
SLOT = (0.19, 2.0)     # licon slot of a precision resistor head
SLOT_GAP = 0.52        # licon slot spacing that the kit's own heads use
SLOT_EDGE = 0.08       # poly around a slot
LI_HEAD = 2.16         # li1 reaches the end of the contact surround
MCON = 0.17
MCON_GAP = 0.19
MET1_EDGE = 0.06       # met1 around mcon on every side
RPM_EDGE = 0.2         # rpm, psdm and npc around the poly

# CAP_MIM_M3_1 RULES
MET3_EDGE = 0.2        # met3 around capm
VIA3 = 0.2
VIA3_PITCH = 0.4       # Magic merges the cuts into one contact only at exactly this pitch
VIA3_EDGE = 0.3        # capm around via3
MET4_EDGE = 0.2        # capm around the top-plate met4
STRIP_GAP = 0.4        # capm to the free met3 beside it
STRIP = 1.2            # free met3 for the bottom-plate vias


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def floor_snap(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 6)


def box(cell, index, left, bottom, right, top):
    cell.shapes(index).insert(db.DBox(snap(left), snap(bottom), snap(right), snap(top)))


def array(cell, index, left, bottom, right, top, size, gap):
    """Centred squares of one size in a rectangle, on the manufacturing grid."""
    pitch = size + gap
    columns = max(1, int((right - left + gap) / pitch + 1e-6))
    rows = max(1, int((top - bottom + gap) / pitch + 1e-6))
    x0 = left + floor_snap((right - left - columns * pitch + gap) / 2)
    y0 = bottom + floor_snap((top - bottom - rows * pitch + gap) / 2)
    for i in range(columns):
        for j in range(rows):
            x = x0 + i * pitch
            y = y0 + j * pitch
            box(cell, index, x, y, x + size, y + size)


def resistor(cell, layer, x, y, width, length):
    x, y, width, length = snap(x), snap(y), snap(width), snap(length)
    left = x + RPM_EDGE
    bottom = y + RPM_EDGE
    right = left + width
    top = bottom + length + 2 * HEAD

    # BODY AND IMPLANTS
    box(cell, layer("poly"), left, bottom, right, top)
    box(cell, layer("polyres"), left, bottom + HEAD, right, top - HEAD)

    # The implants share the rpm outline, so that resistors whose boxes abut merge them all.
    for name in ("npc", "psdm", "rpm"):
        box(cell, layer(name), x, y, right + RPM_EDGE, top + RPM_EDGE)

    # HEADS
    slot_width, slot_length = SLOT
    pitch = slot_width + SLOT_GAP
    slots = max(1, int((width - 2 * SLOT_EDGE + SLOT_GAP) / pitch + 1e-6))
    first = left + floor_snap((width - slots * pitch + SLOT_GAP) / 2)
    terminals = {}
    for name, head_bottom in (("a", bottom), ("b", top - LI_HEAD)):
        slot_bottom = bottom + SLOT_EDGE if name == "a" else top - SLOT_EDGE - slot_length
        for i in range(slots):
            slot_left = first + i * pitch
            box(cell, layer("licon1"), slot_left, slot_bottom, slot_left + slot_width, slot_bottom + slot_length)
        box(cell, layer("li1"), left, head_bottom, right, head_bottom + LI_HEAD)

        # The met1 stays 0.05 inside the li1, as in the kit's heads.
        metal = db.DBox(snap(left + 0.05), snap(head_bottom + 0.03), snap(right - 0.05), snap(head_bottom + LI_HEAD - 0.025))
        cell.shapes(layer("met1")).insert(metal)
        array(cell, layer("mcon"), metal.left + MET1_EDGE, metal.bottom + MET1_EDGE,
              metal.right - MET1_EDGE, metal.top - MET1_EDGE, MCON, MCON_GAP)
        terminals[name] = metal

    terminals["box"] = db.DBox(snap(x), snap(y), snap(right + RPM_EDGE), snap(top + RPM_EDGE))
    return terminals


def capacitor(cell, layer, x, y, width, length):
    x, y, width, length = snap(x), snap(y), snap(width), snap(length)
    left = x + MET3_EDGE
    bottom = y + MET3_EDGE
    right = left + width
    top = bottom + length
    outer = right + STRIP_GAP + STRIP

    # PLATES
    box(cell, layer("met3"), x, y, outer, top + MET3_EDGE)
    box(cell, layer("capm"), left, bottom, right, top)
    plate = db.DBox(snap(left + MET4_EDGE), snap(bottom + MET4_EDGE), snap(right - MET4_EDGE), snap(top - MET4_EDGE))
    cell.shapes(layer("met4")).insert(plate)
    array(cell, layer("via3"), left + VIA3_EDGE, bottom + VIA3_EDGE, right - VIA3_EDGE, top - VIA3_EDGE,
          VIA3, VIA3_PITCH - VIA3)

    return {
        "bottom": db.DBox(snap(right + STRIP_GAP), snap(y), snap(outer), snap(top + MET3_EDGE)),
        "top": plate,
        "box": db.DBox(snap(x), snap(y), snap(outer), snap(top + MET3_EDGE)),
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


def row_width(count, length, tap=True):
    return count * (length + DRAIN) + DRAIN + (2 * (TAP + TAP_GAP) if tap else 0)


def place(drawing, function, size, x, y, turn=db.Trans.R0):
    """Draws a passive in a scratch cell and copies it turned into the top cell, its box centred on x
    and standing on y."""
    layout = drawing.layout
    scratch = layout.create_cell("scratch")
    terminals = function(scratch, drawing.layer, 0, 0, *size)
    terminals = {key: value.to_itype(layout.dbu) for key, value in terminals.items()}
    turned = db.Trans(turn) * terminals["box"]
    trans = db.Trans(x - turned.center().x // 5 * 5, y - turned.bottom) * db.Trans(turn)
    for index in layout.layer_indexes():
        for shape in scratch.shapes(index).each():
            drawing.cell.shapes(index).insert(shape.polygon.transformed(trans))
    layout.delete_cell(scratch.cell_index())
    return {key: trans * value for key, value in terminals.items()}


def box_size(function, size, turn=db.Trans.R0):
    scratch = db.Layout()
    cell = scratch.create_cell("size")
    terminals = function(cell, lambda name: scratch.layer(*LAYERS[name]), 0, 0, *size)
    outline = db.Trans(turn) * terminals["box"].to_itype(0.001)
    return outline.width(), outline.height()


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tia")
    d = Drawing(layout, top)

    def pad(x, y, width=600, height=600):
        x, y = x // 5 * 5, y // 5 * 5
        half_width, half_height = width // 10 * 5, height // 10 * 5
        return db.Box(x - half_width, y - half_height, x + half_width, y + half_height)

    def middle(box):
        return box.center().y // 5 * 5

    def riser(x, boxes, width=500):
        """A vertical met3 wire at x joining met2 boxes with via2."""
        levels = [middle(box) for box in boxes]
        for box, level in zip(boxes, levels):
            d.via("via2", pad(x, level, width + 100, min(box.height(), 1200)))
        d.wire("met3", [(x, min(levels)), (x, max(levels))], width)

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
        riser(x, [pad(x, middle(shunt[head]), 600, 800), pair.bus[net][0]])

    # GROUND
    ground = [sinks[0].bus["vss"][0], sinks[1].bus["vss"][0]]
    extension = bias.bus["vss"][0]
    extension = d.box("met2", -8400, extension.bottom, 8400, extension.top)
    for side in (-1, 1):
        riser(side * 8000, [extension] + ground + [pair.bus["vss"][0]])
        spread = [x for x in range(16000, sinks[0].box.right - 1500, 7000) if abs(x - source_x) > 2000]
        for x in [side * x for x in spread]:
            riser(x, ground)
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
        riser(x, [sinks[0].bus[net][0], sinks[1].bus[net][0]])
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
    riser(-3000, [pmos.bus["gp"][0], db.Box(-3300, level_gp - 300, -2700, level_gp + 300)])
    riser(3000, [pmos.bus["gn"][0], db.Box(2700, level_gn - 300, 3300, level_gn + 300)])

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
        riser(x, [db.Box(x - 300, source.bottom, x + 300, source.top), strap])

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
