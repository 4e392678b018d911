import math

import klayout.db as db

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


def pad(x, y, width=600, height=600):
    x, y = x // 5 * 5, y // 5 * 5
    half_width, half_height = width // 10 * 5, height // 10 * 5
    return db.Box(x - half_width, y - half_height, x + half_width, y + half_height)


def middle(box):
    return box.center().y // 5 * 5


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

    def cut(self, name, x, y):
        """One cut centred on (x, y), without the metals around it."""
        half = CUTS[name][0] // 2
        x, y = x // 5 * 5, y // 5 * 5
        return self.box(name, x - half, y - half, x + half, y + half)

    def riser(self, x, boxes, width=500):
        """A vertical met3 wire at x joining met2 boxes with via2."""
        levels = [middle(box) for box in boxes]
        for box, level in zip(boxes, levels):
            self.via("via2", pad(x, level, width + 100, min(box.height(), 1200)))
        self.wire("met3", [(x, min(levels)), (x, max(levels))], width)


# MOS ROW
def contact_column(drawing, center, bottom, top, spans=None):
    drawing.cuts("licon1", center - 85, bottom + 120, center + 85, top - 120)
    drawing.box("li1", center - 85, bottom + 40, center + 85, top - 40)
    for low, high in spans or [(bottom, top)]:
        drawing.cuts("mcon", center - 85, low + 60, center + 85, high - 60)
        drawing.box("met1", center - 130, low, center + 130, high)


def tap_strip(drawing, left, right, bottom, implant="psdm"):
    """A horizontal substrate tie (or well tie with nsdm), contacted up to met1."""
    drawing.box("tap", left, bottom, right, bottom + TAP)
    drawing.box(implant, left - 125, bottom - 125, right + 125, bottom + TAP + 125)
    drawing.cuts("licon1", left + 60, bottom + 120, right - 60, bottom + TAP - 120)
    drawing.box("li1", left, bottom + 80, right, bottom + TAP - 80)
    drawing.cuts("mcon", left + 60, bottom + 120, right - 60, bottom + TAP - 120)
    return drawing.box("met1", left, bottom + 50, right, bottom + TAP - 50)


def tap_rail(drawing, left, right, bottom, implant="psdm"):
    """tap_strip lengthened to the right until its end cuts keep 0.08 of li1."""
    pitch = 340
    while True:
        span = right - left - 120
        leftover = span - ((span + 170) // pitch * pitch - 170)
        if leftover >= 40:
            return tap_strip(drawing, left, right, bottom, implant)
        right += 10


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


# FINGER ROWS
# Gate bars in poly and li1 only, so that the strips' met1 can leave the diffusion across them.
PAD = 370          # met1 pad on a bar end, beyond the last strip
PAD_GAP = 140


def fingers(drawing, x, y, width, length, strips, gates, kind, lvt=False, reach=None, poly=None, overhang=200):
    """One diffusion from (x, y), its lower left corner, with a contact column on every strip.

    strips holds each strip's net. gates holds each finger's bar: "bottom" or "top", a (side, key) pair
    where one side holds bars of several nets, or None for a gate that ends at the diffusion. reach
    maps a strip's index to the span of its met1, which may leave the diffusion; poly maps a finger's
    index to the span of its poly, for gates that the caller joins. overhang is the bar beyond its
    outer gates, 0 beside a dummy that keeps its own gate.
    """
    draw = drawing.box
    pitch = length + DRAIN
    count = len(gates)
    assert len(strips) == count + 1
    right = x + count * pitch + DRAIN
    top = y + width
    row = Row()
    row.diff = db.Box(x, y, right, top)

    # DIFFUSION AND IMPLANT
    draw("diff", x, y, right, top)
    draw("nsdm" if kind == "n" else "psdm", x - 125, y - 125, right + 125, top + 125)
    if lvt:
        draw("lvtn", x - 180, y - 180, right + 180, top + 180)

    # STRIPS
    row.strips = []
    row.columns = []
    for index, net in enumerate(strips):
        center = x + index * pitch + DRAIN // 2
        low, high = (reach or {}).get(index, (y, top))
        drawing.cuts("licon1", center - 85, y + 120, center + 85, top - 120)
        draw("li1", center - 85, y + 40, center + 85, top - 40)
        drawing.cuts("mcon", center - 85, y + 60, center + 85, top - 60)
        row.columns.append(draw("met1", center - 130, min(low, y), center + 130, max(high, top)))
        row.strips.append((center, net))

    # GATES AND BARS
    row.gates = []
    keys = []
    for index, gate in enumerate(gates):
        side, key = gate if isinstance(gate, tuple) else (gate, gate)
        gx = x + DRAIN + index * pitch
        low = y - 700 if side == "bottom" else y - 130
        high = top + 700 if side == "top" else top + 130
        low, high = (poly or {}).get(index, (low, high))
        draw("poly", gx, low, gx + length, high)
        row.gates.append(gx)
        keys.append((side, key))
    row.bar = {}
    for side, key in dict.fromkeys(keys):
        if side is None:
            continue
        chosen = [row.gates[i] for i, k in enumerate(keys) if k == (side, key)]
        x0, x1 = min(chosen) - overhang, max(chosen) + length + overhang
        base = y - 720 if side == "bottom" else top + 330
        row.bar[key] = gate_bar(drawing, x0, x1, base)
    bars = sorted((box.bottom, box.left, box.right) for box in row.bar.values())
    for (base, left, right), (next_base, next_left, _) in zip(bars, bars[1:]):
        if base == next_base and next_left - right < 270 + 80:
            drawing.box("npc", right, base - 20, next_left, base + 350)
    sides = {side for side, _ in keys}
    row.box = db.Box(x, y - (720 if "bottom" in sides else 130), right, top + (720 if "top" in sides else 130))
    return row


def gate_bar(drawing, x0, x1, base):
    """A poly bar with its licons under li1, from base to base + 390; returns the li1."""
    drawing.box("poly", x0, base + 20, x1, base + 370)
    drawing.cuts("licon1", x0 + 60, base + 110, x1 - 60, base + 280)
    drawing.box("npc", x0 - 40, base + 10, x1 + 40, base + 380)
    return drawing.box("li1", x0, base + 30, x1, base + 360)


def bar_pad(drawing, bar, x):
    """An mcon and a met1 pad on a bar's li1 centred on x, the li1 drawn out to it."""
    left, right = x - PAD // 2, x + PAD // 2
    drawing.box("li1", min(left, bar.left), bar.bottom, max(right, bar.right), bar.top)
    drawing.cuts("mcon", left, bar.bottom + 80, right, bar.top - 80)
    return drawing.box("met1", left, bar.bottom + 20, right, bar.top - 20)


def end_pad(drawing, row, key, end):
    """bar_pad beyond the last strip of a row, on its left or right end."""
    if end == "right":
        x = row.diff.right + PAD_GAP + PAD // 2 - 10
    else:
        x = row.diff.left - PAD_GAP - PAD // 2 + 10
    return bar_pad(drawing, row.bar[key], x // 5 * 5)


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


# PLACEMENT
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
