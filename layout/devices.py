"""SKY130 device primitives for the Mikab layout scripts, drawn with klayout.db."""

import math
import os
from dataclasses import dataclass, field

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "pwell_res": (64, 13),
    "diff": (65, 20), "tap": (65, 44), "diff_res": (65, 13),
    "poly": (66, 20), "poly_res": (66, 13), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44), "cap2m": (97, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "hvtp": (78, 44), "hvi": (75, 20), "hvntm": (125, 20),
    "rpm": (86, 20), "urpm": (79, 20),
    "areaid_lvn": (81, 60), "areaid_dio": (81, 23),
    "diff_label": (65, 6), "tap_label": (65, 5), "poly_label": (66, 5),
    "li_label": (67, 5), "met1_label": (68, 5), "met2_label": (69, 5),
    "met3_label": (70, 5), "met4_label": (71, 5), "met5_label": (72, 5),
    "prBoundary": (235, 4),
}

MOS_MODELS = (
    "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt",
)
RES_MODELS = ("sky130_fd_pr__res_xhigh_po_0p35", "sky130_fd_pr__res_high_po_0p35")
PNP_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"

# Contact and via rules in dbu: size, spacing, enclosure by the layer below, enclosure by the layer above.
# Enclosures take the larger of the two directional values on every side.
CUTS = {
    "licon": (170, 190, 60, 80),
    "mcon": (170, 190, 0, 60),
    "via": (150, 170, 85, 85),
    "via2": (200, 200, 85, 65),
    "via3": (200, 200, 90, 65),
}
MIN_AREA = {"met1": 83000, "met2": 67600, "met3": 240000, "met4": 240000}


@dataclass
class Device:
    cell: db.Cell
    pins: dict = field(default_factory=dict)


def um(value):
    return int(round(value * 1000))


def _layer(cell, name):
    spec = LAYERS[name] if isinstance(name, str) else name
    return cell.layout().layer(*spec)


# returns the box drawn
def rect(cell, layer, box):
    box = db.Box(box) if not isinstance(box, db.Box) else box
    cell.shapes(_layer(cell, layer)).insert(box)
    return box


# returns the text placed, on LAYER_label for a metal name such as "met2"
def label(cell, layer_name, text, point):
    name = layer_name if layer_name.endswith("_label") else layer_name + "_label"
    if not isinstance(point, db.Point):
        point = db.Point(*point)
    shape = db.Text(text, db.Trans(point))
    cell.shapes(_layer(cell, name)).insert(shape)
    return shape


def _cut_array(cell, cut, box, margin):
    """Cuts of one kind filling box less margin, centred; at least one."""
    size, space, _, _ = CUTS[cut]
    pitch = size + space
    inner = box.enlarged(-margin, -margin)
    columns = max(1, (inner.width() + space) // pitch)
    rows = max(1, (inner.height() + space) // pitch)
    span_x = columns * pitch - space
    span_y = rows * pitch - space
    x0 = (box.left + box.right - span_x) // 10 * 5
    y0 = (box.bottom + box.top - span_y) // 10 * 5
    for i in range(columns):
        for j in range(rows):
            rect(cell, cut, db.Box(x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size))
    return db.Box(x0, y0, x0 + span_x, y0 + span_y)


def _area_fix(box, name):
    need = MIN_AREA.get(name, 0)
    if box.width() * box.height() >= need:
        return box
    grow = math.ceil((need / max(box.height(), 1) - box.width()) / 10) * 5
    return box.enlarged(grow, 0)


# returns the box on top_layer; bottom_layer may also be poly, diff or tap (licons only, base not drawn)
def via_stack(cell, box, bottom_layer, top_layer):
    order = ["base", "li", "met1", "met2", "met3", "met4"]
    cuts = ["licon", "mcon", "via", "via2", "via3"]
    start = 0 if bottom_layer in ("poly", "diff", "tap") else order.index(bottom_layer)
    stop = order.index(top_layer)
    metal = {}
    for level in range(start, stop):
        cut = cuts[level]
        below, above = CUTS[cut][2], CUTS[cut][3]
        if cut == "licon" and bottom_layer == "poly":
            below = 80
        placed = _cut_array(cell, cut, box, max(below, above))
        for name, enclosure in ((order[level], below), (order[level + 1], above)):
            if name == "base":
                continue
            grown = placed.enlarged(enclosure, enclosure)
            metal[name] = metal.get(name, box) + grown
        if cut == "licon" and bottom_layer == "poly":
            rect(cell, "npc", placed.enlarged(100, 100))
    for name, shape in metal.items():
        rect(cell, name, _area_fix(shape, name))
    return _area_fix(metal[top_layer], top_layer)


# returns the four met1 sides; box is the ring's outer edge and width its width (0.29 um or more), both in dbu
# An "n" ring also fills box with nwell, grown by 0.18 um, so it wraps the pfets it guards.
# The ring's implant reaches 0.125 um inside it: keep a device implant of the same kind 0.38 um
# from that, or draw one implant over both.
def tap_ring(cell, box, width, kind):
    inner = box.enlarged(-width, -width)
    sides = [
        db.Box(box.left, box.bottom, box.right, inner.bottom),
        db.Box(box.left, inner.top, box.right, box.top),
        db.Box(box.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, box.right, inner.top),
    ]
    ring = db.Region(box) - db.Region(inner)
    implant = db.Region(box.enlarged(125, 125)) - db.Region(inner.enlarged(-125, -125))
    cell.shapes(_layer(cell, "tap")).insert(ring)
    cell.shapes(_layer(cell, "li")).insert(ring)
    cell.shapes(_layer(cell, "met1")).insert(ring)
    cell.shapes(_layer(cell, "psdm" if kind == "p" else "nsdm")).insert(implant)
    if kind == "n":
        rect(cell, "nwell", box.enlarged(180, 180))
    for side in sides:
        _cut_array(cell, "licon", side, 100)
        _cut_array(cell, "mcon", side, 100)
    return sides


# returns a Device with pins s (met1 bar above), d (met1 bar below) and g (met1 pad at the lower left)
# Each device carries its own implant 0.125 um past the diffusion, so devices placed closer than
# 0.63 um need one psdm or nsdm drawn over the row (implant spacing is 0.38 um).
def mos(layout, model, w, l, fingers=1):
    if model not in MOS_MODELS:
        raise ValueError(f"no MOS primitive for {model}")
    finger = int(round(w * 1000 / fingers / 5)) * 5
    gate = um(l)
    name = f"{model.split('__')[1]}_w{w:g}_l{l:g}_f{fingers}".replace(".", "p")
    sd = 290
    pitch = gate + sd
    length = (fingers + 1) * sd + fingers * gate
    strips = [db.Box(j * pitch, 0, j * pitch + sd, finger) for j in range(fingers + 1)]
    bar = db.Box(-110, -530, length - sd, -200)
    source_bar = db.Box(0, finger + 200, length, finger + 430)
    drain_strips = strips[1::2]
    drain_bar = db.Box(drain_strips[0].left + 30, -960, drain_strips[-1].right - 30, -730)
    gate_pad = db.Box(-110, -510, sd, -220)
    pins = {"d": [drain_bar], "s": [source_bar], "g": [gate_pad]}
    cell = layout.cell(name)
    if cell is not None:
        return Device(cell, pins)
    cell = layout.create_cell(name)

    # active and gates
    rect(cell, "diff", db.Box(0, 0, length, finger))
    for i in range(fingers):
        x = sd + i * pitch
        rect(cell, "poly", db.Box(x, bar.bottom, x + gate, finger + 150))
    rect(cell, "poly", bar)
    implant = "psdm" if "pfet" in model else "nsdm"
    rect(cell, implant, db.Box(0, 0, length, finger).enlarged(125, 125))
    if "pfet" in model:
        rect(cell, "nwell", db.Box(0, 0, length, finger).enlarged(180, 180))
    if model.endswith("_lvt"):
        rect(cell, "lvtn", db.Box(sd, 0, length - sd, finger).enlarged(180, 180))

    # gate contact on the poly bar, clear of the drain strips
    licon = db.Box(sd // 2 - 85, -450, sd // 2 + 85, -280)
    rect(cell, "licon", licon)
    rect(cell, "npc", licon.enlarged(100, 100))
    rect(cell, "li", licon.enlarged(80, 0))
    rect(cell, "mcon", licon)
    rect(cell, "met1", gate_pad)

    # source and drain strips
    for j, strip in enumerate(strips):
        column = strip.enlarged(0, -60)
        contacts = _cut_array(cell, "licon", column, 0)
        _cut_array(cell, "mcon", column, 0)
        rect(cell, "li", db.Box(contacts.left, contacts.bottom - 80, contacts.right, contacts.top + 80))
        x = strip.center().x
        metal = db.Box(x - 115, contacts.bottom - 60, x + 115, contacts.top + 60)
        if j % 2 == 0:
            metal = metal + db.Box(x - 115, metal.bottom, x + 115, source_bar.bottom)
        else:
            metal = metal + db.Box(x - 115, drain_bar.top, x + 115, metal.top)
        rect(cell, "met1", metal)
    rect(cell, "met1", source_bar)
    rect(cell, "met1", drain_bar)
    return Device(cell, pins)


# returns a Device with pins a (lower head) and b (upper head); the body runs up from y = 0 to l
def res(layout, model, l):
    if model not in RES_MODELS:
        raise ValueError(f"no resistor primitive for {model}")
    body = um(l)
    head_a = db.Box(-125, -2050, 125, 55)
    head_b = db.Box(-125, body - 55, 125, body + 2050)
    pins = {"a": [head_a], "b": [head_b]}
    name = f"{model.split('__')[1]}_l{l:g}".replace(".", "p")
    cell = layout.cell(name)
    if cell is not None:
        return Device(cell, pins)
    cell = layout.create_cell(name)

    # body and implants
    rect(cell, "poly_res", db.Box(-175, 0, 175, body))
    rect(cell, "poly", db.Box(-175, -2080, 175, body + 2080))
    rect(cell, "npc", db.Box(-270, -2175, 270, body + 2175))
    rect(cell, "psdm", db.Box(-285, -2190, 285, body + 2190))
    rect(cell, "urpm" if "xhigh" in model else "rpm", db.Box(-635, -2280, 635, body + 2280))

    # heads: one 0.19 by 2.0 um licon each, as the resistor contact rule wants
    for bottom in (-2000, body):
        rect(cell, "licon", db.Box(-95, bottom, 95, bottom + 2000))
        for k in range(6):
            y = bottom + 15 + k * 360
            rect(cell, "mcon", db.Box(-85, y, 85, y + 170))
    rect(cell, "li", db.Box(-175, -2080, 175, 80))
    rect(cell, "li", db.Box(-175, body - 80, 175, body + 2080))
    rect(cell, "met1", head_a)
    rect(cell, "met1", head_b)
    return Device(cell, pins)


# returns a Device with pins top (met4 over the capm) and bottom (met3 tab to the right); w along x, l along y
def mim(layout, w, l):
    width, length = um(w), um(l)
    plate = db.Box(0, 0, width, length)
    top = plate.enlarged(-195, -195)
    bottom = db.Box(width + 400, -200, width + 1400, length + 200)
    pins = {"top": [top], "bottom": [bottom]}
    name = f"cap_mim_m3_1_w{w:g}_l{l:g}".replace(".", "p")
    cell = layout.cell(name)
    if cell is not None:
        return Device(cell, pins)
    cell = layout.create_cell(name)
    rect(cell, "capm", plate)
    rect(cell, "met3", db.Box(-200, -200, bottom.right, bottom.top))
    rect(cell, "met4", top)
    _cut_array(cell, "via3", top, 90)
    return Device(cell, pins)


# returns a Device with pins e (met1 emitter), b and c (met1 strips along the lower side of the base and collector rings)
def pnp(layout):
    base = db.Box(945, 945, 5755, 1305)
    collector = db.Box(130, 130, 6570, 625)
    pins = {"e": [db.Box(1825, 1825, 4875, 4875)], "b": [base], "c": [collector]}
    cell = layout.cell("pnp_05v5_w3p40l3p40")
    if cell is not None:
        return Device(cell, pins)
    kit = layout.cell(PNP_CELL)
    if kit is None:
        library = db.Layout()
        library.read(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"))
        kit = layout.create_cell(PNP_CELL)
        kit.copy_tree(library.cell(PNP_CELL))
    cell = layout.create_cell("pnp_05v5_w3p40l3p40")
    cell.insert(db.CellInstArray(kit.cell_index(), db.Trans()))

    # met1 over the li rings, so that every pin is on met1
    for ring in (base, collector):
        rect(cell, "met1", ring)
        _cut_array(cell, "mcon", ring.enlarged(-60, 0), 0)
    return Device(cell, pins)
