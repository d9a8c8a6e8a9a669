"""Layout of mikab_startup: reference resistor, matched rows, kicks and off-state clamps."""

from pathlib import Path

import klayout.db as db

import devices
import reader
from devices import rect

ROOT = Path(__file__).resolve().parents[1]
CELL = "mikab_startup"
SPICE = ROOT / "cells" / f"{CELL}.spice"
PORTS = ("vdda", "vssa", "enb", "pg", "nbias", "vpg", "vng")
RAILS = ("vdda", "vssa")

# Rows, left to right, with finger counts. The reference resistor lies at the
# bottom, the NMOS row above it and the PMOS row above the tracks, and every
# signal runs on met3 tracks between the two rows. xkm and xknb use few, tall
# fingers to keep the PMOS row short.
NMOS_ROW = [
    ("xkpg", 10), ("xkg", 1), ("xkgc", 1), ("xrefc", 1),
    ("xrefd", 1), ("xks", 1), ("xfs", 1), ("xlims", 1),
    ("xliml", 1), ("xlibn", 1), ("xcnb", 1), ("xcvng", 1), ("xenpn", 1),
]
PMOS_ROW = [
    ("xkm", 1), ("xknb", 3), ("xkd", 1), ("xkcl", 1),
    ("xkc", 1), ("xfc", 1), ("xlimc", 1),
    ("xfd", 1), ("xfnb", 2), ("xfcl", 1), ("xlimu", 1), ("xlibp", 1),
    ("xrefs", 1), ("xcpg", 1), ("xcvpg", 1), ("xenpp", 1),
]
STRIPS = {"xrref": 5}

# met3 tracks, bottom to top; nets that share a track must not overlap
TRACKS = [
    ["kg", "fl", "vng"], ["kn", "limb"], ["ref", "rtop", "vpg"], ["lim"],
    ["nbias"], ["pg"], ["enp"], ["enb"],
]

# Every via column sits on a 0.86 um grid, with the PMOS columns half a pitch
# off the NMOS ones, so the met2 drops of the two rows never meet whatever
# the order of the tracks.
GRID = 860
PHASE = {"n": 0, "p": 430}

# dimensions in dbu; EDGE keeps the PMOS ring's nwell inside the boundary
EDGE = 180
RING = 450
GAP = 140
MARGIN = 450
CLEARANCE = 300
STRIP_PITCH = 700
TRACK_PITCH = 700
DROP = 280
PAD = 160
TRACK = 340
TRACK_END = 180
LIFT = 300


def box(x1, y1, x2, y2):
    return db.Box(int(x1), int(y1), int(x2), int(y2))


def centred(x, y, width, height):
    return box(x - width // 2, y - height // 2, x + width // 2, y + height // 2)


class Columns:
    """Via columns taken in one row."""

    def __init__(self, phase):
        self.phase = phase
        self.used = set()

    def take(self, x, at_least=None):
        """The free column nearest x, and not left of at_least."""
        start = round((x - self.phase) / GRID) * GRID + self.phase
        for step in range(200):
            for column in (start + step * GRID, start - step * GRID):
                if at_least is not None and column < at_least:
                    continue
                if column not in self.used:
                    self.used.add(column)
                    return column
        raise RuntimeError("no free via column")


def via1(cell, x, y):
    rect(cell, "via", centred(x, y, 150, 150))
    rect(cell, "met1", centred(x, y, 2 * PAD, 260))


def via2(cell, x, y):
    rect(cell, "via2", centred(x, y, 200, 200))
    rect(cell, "met2", centred(x, y, DROP, 370))


def drop(cell, x, y_pin, y_track):
    """met2 from a via1 on the pin to a via2 under the track."""
    via1(cell, x, y_pin)
    via2(cell, x, y_track)
    low, high = min(y_pin, y_track), max(y_pin, y_track)
    rect(cell, "met2", box(x - DROP // 2, low - PAD, x + DROP // 2, high + PAD))


def place_row(top, layout, sizes, row, kind, x_start, y_rail, columns):
    """Places a row with its sources on the rail; returns the pins to wire and the row's right edge."""
    rail = "vssa" if kind == "n" else "vdda"
    pins = []
    cursor = x_start
    implant = db.Box()
    implant_layer = layout.layer(*devices.LAYERS["nsdm" if kind == "n" else "psdm"])
    for name, fingers in row:
        spec = sizes[name]
        device = devices.mos(layout, spec.model, spec.params["w"], spec.params["l"], fingers)
        outline = device.cell.bbox()
        gate = device.pins["g"][0]
        source = device.pins["s"][0]

        # NMOS are mirrored so that, in both rows, gates and drains face the tracks
        lowest = cursor - outline.left + gate.center().x
        gate_column = columns.take(lowest, at_least=lowest)
        x = gate_column - gate.center().x
        # a device stacked on another keeps its source bar clear of the ring
        lifted = spec.nets[2] != rail
        lift = LIFT if lifted else 0
        if kind == "n":
            trans = db.Trans(db.Trans.M0, x, y_rail + source.top + lift)
        else:
            trans = db.Trans(db.Trans.R0, x, y_rail - source.top - lift)
        top.insert(db.CellInstArray(device.cell.cell_index(), trans))
        implant += trans * device.cell.bbox_per_layer(implant_layer)

        # source bar onto the ring. A stacked device's source takes a via column of its own,
        # because a drop on the gate's column would run through the gate pad's via.
        bar = trans * source
        if lifted:
            source_column = columns.take(bar.center().x, at_least=gate_column + GRID)
            pins.append((spec.nets[2], source_column, bar.center().y))
        elif kind == "n":
            rect(top, "met1", box(bar.left, y_rail - 100, bar.right, bar.top))
        else:
            rect(top, "met1", box(bar.left, bar.bottom, bar.right, y_rail + 100))

        gate_pad = trans * gate
        pins.append((spec.nets[1], gate_column, gate_pad.center().y))

        # drain via on the free column nearest the drain bar, reached on met1
        drain = trans * device.pins["d"][0]
        drain_column = columns.take(drain.center().x, at_least=gate_column + GRID)
        middle = drain.center().y
        rect(top, "met1", box(min(drain.left, drain_column - PAD), middle - 130,
                              max(drain.right, drain_column + PAD), middle + 130))
        pins.append((spec.nets[0], drain_column, middle))

        cursor = max((trans * outline).right, drain_column + PAD) + GAP

    # one implant over the row, to leave no narrow gaps between devices
    top.shapes(implant_layer).insert(implant)
    return pins, cursor


def draw_resistor(top, layout, spec, strips, x0, y0):
    """Strips in series with a dummy at each end; returns every strip's heads and the outline."""
    length = spec.params["l"] / strips
    strip = devices.res(layout, spec.model, length)
    turned = db.Trans(db.Trans.R270) * strip.cell.bbox()
    left = x0 + RING + MARGIN - turned.left
    ys = [y0 + RING + MARGIN + turned.top + i * STRIP_PITCH for i in range(strips + 2)]
    heads = []
    covers = {name: db.Box() for name in ("npc", "psdm", "urpm")}
    for y in ys:
        trans = db.Trans(db.Trans.R270, left, y)
        top.insert(db.CellInstArray(strip.cell.cell_index(), trans))
        heads.append((trans * strip.pins["a"][0], trans * strip.pins["b"][0]))
        for name in covers:
            covers[name] += trans * strip.cell.bbox_per_layer(layout.layer(*devices.LAYERS[name]))

    # one implant and marker area over the bank, to leave no narrow gaps between strips
    for name, cover in covers.items():
        rect(top, name, cover)

    # strips 1 to strips in series, joined at alternate ends
    for i in range(1, strips):
        end = 1 if i % 2 == 1 else 0
        lower, upper = heads[i][end], heads[i + 1][end]
        rect(top, "met1", box(lower.left, lower.bottom, lower.right, upper.top))

    outline = box(x0, y0, left + turned.right + MARGIN + RING, ys[-1] + turned.top + MARGIN + RING)
    return heads, outline


def terminals(spec, heads):
    """The series chain's two ends, first net first."""
    strips = len(heads) - 2
    return [(spec.nets[1], heads[1][0]), (spec.nets[0], heads[strips][strips % 2])]


def tie_heads(top, heads, left, right):
    """met1 from the ring's sides onto the given heads."""
    for head in heads:
        if head.center().x < (left + right) // 2:
            rect(top, "met1", box(left - 100, head.bottom, head.right, head.top))
        else:
            rect(top, "met1", box(head.left, head.bottom, right + 100, head.top))


def draw(layout):
    sizes = reader.devices(SPICE, CELL)
    top = layout.create_cell(CELL)
    n_columns = Columns(PHASE["n"])
    p_columns = Columns(PHASE["p"])

    # reference resistor; its ring's top side is the NMOS ring's bottom side
    heads, bank = draw_resistor(top, layout, sizes["xrref"], STRIPS["xrref"], EDGE, EDGE)
    reference = [(net, n_columns.take(head.center().x), head.center().y)
                 for net, head in terminals(sizes["xrref"], heads)]
    dummies = [*heads[0], *heads[-1]]

    # NMOS row
    n_bottom = bank.top - RING
    n_pins, n_right = place_row(top, layout, sizes, NMOS_ROW, "n", EDGE + RING + 300, n_bottom + RING, n_columns)
    n_top = max(y for _, _, y in n_pins) + PAD + CLEARANCE + RING

    # PMOS row, hung from the vdda ring; the top tracks run over its lower side
    depth = 0
    for name, fingers in PMOS_ROW:
        spec = sizes[name]
        device = devices.mos(layout, spec.model, spec.params["w"], spec.params["l"], fingers)
        depth = max(depth, device.pins["s"][0].top - device.pins["d"][0].bottom)
    track_base = n_top + TRACK_PITCH // 2
    p_bottom = n_top + TRACK_PITCH * len(TRACKS) - 1000
    p_top = p_bottom + RING + depth + PAD + CLEARANCE + RING
    p_pins, p_right = place_row(top, layout, sizes, PMOS_ROW, "p", EDGE + RING + 300, p_top - RING, p_columns)

    width = max(bank.right, n_right + 300 + RING, p_right + 300 + RING) + EDGE
    width = -(-width // 10) * 10
    inner = width - EDGE
    track_y = {net: track_base + index * TRACK_PITCH for index, nets in enumerate(TRACKS) for net in nets}
    height = p_top + EDGE

    # rings, each the block's width; the PMOS ring's top side is the vdda rail
    tie_heads(top, dummies, EDGE + RING, inner - RING)
    devices.tap_ring(top, box(EDGE, EDGE, inner, bank.top), RING, "p")
    devices.tap_ring(top, box(EDGE, n_bottom, inner, n_top), RING, "p")
    devices.tap_ring(top, box(EDGE, p_bottom, inner, p_top), RING, "n")

    pins = n_pins + p_pins + reference

    # drops from every pin to its net's track
    reach = {}
    for net, x, y in pins:
        drop(top, x, y, track_y[net])
        low, high = reach.get(net, (x, x))
        reach[net] = (min(low, x), max(high, x))

    # signal ports on met2 at the right edge
    ports = {}
    for net in PORTS:
        if net in RAILS:
            continue
        y = track_y[net]
        via2(top, width - 250, y)
        ports[net] = box(width - 500, y - 200, width, y + 200)
        rect(top, "met2", ports[net])
        reach[net] = (reach[net][0], width)

    # tracks
    for nets in TRACKS:
        spans = sorted(reach[net] for net in nets)
        for (_, high), (low, _) in zip(spans, spans[1:]):
            if low - high < 2 * TRACK_END + 300:
                raise RuntimeError(f"nets {nets} overlap on their track")
    for net, (low, high) in reach.items():
        y = track_y[net]
        left, right = low - TRACK_END, min(high + TRACK_END, width)
        right = max(right, left + 710)    # met3 minimum area
        rect(top, "met3", box(left, y - TRACK // 2, right, y + TRACK // 2))

    ports["vssa"] = box(EDGE, EDGE, inner, EDGE + RING)
    ports["vdda"] = box(EDGE, p_top - RING, inner, p_top)
    rect(top, "prBoundary", box(0, 0, width, height))
    return top, ports


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    cell, ports = draw(layout)
    for name, shape in ports.items():
        devices.label(cell, "met1" if name in RAILS else "met2", name, shape.center())
    out = ROOT / "build" / "gds" / f"{CELL}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    print(f"wrote {out.relative_to(ROOT)}, {cell.bbox().width() / 1000:.2f} by {cell.bbox().height() / 1000:.2f} um")
