"""Layout of mikab_core: the pnp array, the resistor bank, the PMOS mirror and the nbias diode."""

import math
from pathlib import Path

import klayout.db as db

import devices
import reader
from devices import um

ROOT = Path(__file__).resolve().parents[1]
CELL = "mikab_core"
PNP_PITCH = 6.7
RES_PITCH = 1.0
MOS_GAP = 0.42
MP_UNITS = 2
TRACK = 0.3


def box(x0, y0, x1, y1):
    return db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1)))


def wire(cell, layer, x0, y0, x1, y1, width=TRACK):
    """A straight wire from point to point, width wide."""
    half = width / 2
    return devices.rect(cell, layer, box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half))


def via(cell, x, y, bottom="met1", top="met2"):
    return devices.via_stack(cell, box(x - 0.16, y - 0.16, x + 0.16, y + 0.16), bottom, top)


def pin(device, name):
    """First box of a device pin, in um."""
    return device.pins[name][0].to_dtype(0.001)


def place(cell, device, x, y):
    cell.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(db.Point(um(x), um(y)))))


def draw(layout):
    parts = reader.devices(ROOT / "cells" / f"{CELL}.spice", CELL)
    top = layout.create_cell(CELL)

    # floorplan
    rail = 0.8
    channel = 1.2
    ax, ay = 0.67, 2.07
    px = 1.55
    bank_x = 36.9
    nmos_x, nmos_y = 36.75, 25.3
    risers = {"ta": 55.4, "tb": 56.2, "nbias": 57.0}
    width = 58.0

    # pnp array, Q1 in the centre and the eight Q2 units around it
    unit = devices.pnp(layout)
    q2 = [name for name, part in parts.items() if part.nets[2] == "eb"]
    emitter = {}
    for row in range(5):
        for column in range(5):
            x, y = ax + column * PNP_PITCH, ay + row * PNP_PITCH
            place(top, unit, x, y)
            ring = max(abs(row - 2), abs(column - 2))
            emitter[row, column] = (x + 3.35, y + 3.35)
            devices.rect(top, "met1", box(x + 3.1, y + 0.625, x + 3.6, y + 0.945))
            if ring == 2:
                devices.rect(top, "met1", box(x + 3.1, y + 1.305, x + 3.6, y + 1.825))
    assert len(q2) == 8 and parts["xq1"].nets[2] == "ea"
    span = 5 * PNP_PITCH

    # The kit cells abut, which leaves 0.26 um between neighbouring collector taps; filling the
    # seams with tap and li merges them, because 0.27 um is the least tap spacing.
    for k in range(1, 5):
        for layer in ("tap", "li"):
            devices.rect(top, layer, box(ax + k * PNP_PITCH - 0.17, ay + 0.13, ax + k * PNP_PITCH + 0.17, ay + span - 0.13))
            devices.rect(top, layer, box(ax + 0.13, ay + k * PNP_PITCH - 0.17, ax + span - 0.13, ay + k * PNP_PITCH + 0.17))
    guard = box(ax - 0.37, ay - 0.37, ax + span + 0.37, ay + span + 0.37)
    devices.tap_ring(top, guard, um(0.6), "p")

    # Q2 emitters: met1 along rows 1 and 3, met2 down columns 1 and 3
    for row in (1, 3):
        (x0, y), (x1, _) = emitter[row, 1], emitter[row, 3]
        wire(top, "met1", x0, y, x1, y, 0.6)
    for column in (1, 3):
        (x, y0), (_, y1) = emitter[1, column], emitter[3, column]
        wire(top, "met2", x, y0, x, y1, 0.6)
        for row in (1, 2, 3):
            via(top, *emitter[row, column])
    eb_y = emitter[1, 3][1]

    # Q1 emitter down to the channel under the array
    x_q1, y_q1 = emitter[2, 2]
    via(top, x_q1, y_q1)
    wire(top, "met2", x_q1, y_q1, x_q1, channel, 0.6)
    ea_riser = 35.0
    wire(top, "met2", x_q1, channel, ea_riser, channel)

    # resistor bank: dummy, R2a, R2b, R1, R1, R2b, R2a, dummy
    order = ["xr2a1", "xr2b1", "xr1a", "xr1b", "xr2b2", "xr2a2"]
    length = parts["xr2a1"].params["l"]
    by = eb_y + 3.4
    bottom_tracks = {"rb": by - 2.7, "eb": by - 3.4, "ea": by - 4.1}
    top_tracks = {"tb": by + length + 2.7, "ta": by + length + 3.4}
    strips = [None] + order + [None]
    reach = {}
    for k, name in enumerate(strips):
        x = bank_x + k * RES_PITCH
        model = parts[name].model if name else parts["xr2a1"].model
        strip = devices.res(layout, model, parts[name].params["l"] if name else length)
        place(top, strip, x, by)
        if name is None:
            side = bank_x - 0.9 if k == 0 else bank_x + 7 * RES_PITCH + 0.9
            devices.rect(top, "met1", box(side, by - 1.5, x, by - 0.5))
            devices.rect(top, "met1", box(side, by + length + 0.5, x, by + length + 1.5))
            continue
        for net in parts[name].nets[:2]:
            if net in top_tracks:
                y = top_tracks[net]
                wire(top, "met1", x, by + length + 2.0, x, y, 0.25)
                via(top, x, y)
            elif net in bottom_tracks:
                y = bottom_tracks[net]
                wire(top, "met1", x, by - 2.0, x, y, 0.25)
                via(top, x, y)
            reach.setdefault(net, []).append(x)
    middle = reach["rmid"]
    devices.rect(top, "met1", box(min(middle) - 0.125, by + length + 1.0, max(middle) + 0.125, by + length + 1.4))
    wire(top, "met2", min(reach["rb"]), bottom_tracks["rb"], max(reach["rb"]), bottom_tracks["rb"])
    wire(top, "met2", emitter[1, 3][0], eb_y, max(reach["eb"]), eb_y)
    wire(top, "met2", ea_riser, bottom_tracks["ea"], max(reach["ea"]), bottom_tracks["ea"])
    wire(top, "met2", ea_riser, channel, ea_riser, bottom_tracks["ea"])
    for net in ("ta", "tb"):
        wire(top, "met2", min(reach[net]), top_tracks[net], risers[net], top_tracks[net])
        via(top, risers[net], top_tracks[net])
    bank_ring = box(bank_x - 1.4, by - 5.1, bank_x + 7 * RES_PITCH + 1.4, by + length + 4.5)
    devices.tap_ring(top, bank_ring, um(0.5), "p")

    # nbias diode and bleed in one p-tap ring, the bleed above the diode
    diode = parts["xmn"]
    bleed = parts["xbleed"]
    mn = devices.mos(layout, diode.model, diode.params["w"], diode.params["l"])
    mb = devices.mos(layout, bleed.model, bleed.params["w"], bleed.params["l"])
    mn_gate, mn_drain, mn_source = pin(mn, "g"), pin(mn, "d"), pin(mn, "s")
    mb_gate, mb_drain, mb_source = pin(mb, "g"), pin(mb, "d"), pin(mb, "s")
    bleed_y = nmos_y + mn_source.top + 0.5 - mb_drain.bottom
    place(top, mn, nmos_x, nmos_y)
    place(top, mb, nmos_x, bleed_y)
    devices.rect(top, "met1", box(nmos_x + mn_gate.left, nmos_y + mn_drain.bottom, nmos_x + mn_gate.right, nmos_y + mn_gate.top))
    devices.rect(top, "met1", box(nmos_x + mn_gate.left, nmos_y + mn_drain.bottom, nmos_x + mn_drain.right, nmos_y + mn_drain.top))
    nmos_ring = box(nmos_x - 1.25, nmos_y + mn_drain.bottom - 1.04, nmos_x + mb_source.right + 1.1, bleed_y + mb_source.top + 0.5)
    devices.rect(top, "met1", box(nmos_x - 0.8, nmos_y + mn_source.bottom, nmos_x, nmos_y + mn_source.top))
    devices.tap_ring(top, nmos_ring, um(0.5), "p")
    gate_x = nmos_x + mn_gate.center().x
    nbias_y = nmos_y + mn_drain.center().y
    via(top, gate_x, nbias_y)
    via(top, gate_x, bleed_y + mb_gate.center().y)
    wire(top, "met2", gate_x, bleed_y + mb_gate.center().y, gate_x, nbias_y)
    wire(top, "met2", gate_x, nbias_y, risers["nbias"], nbias_y)
    via(top, risers["nbias"], nbias_y)
    bleed_drain = (nmos_x + mb_drain.center().x, bleed_y + mb_drain.center().y)
    via(top, *bleed_drain)
    wire(top, "met2", *bleed_drain, risers["tb"], bleed_drain[1])
    via(top, risers["tb"], bleed_drain[1])

    # MP1 to MP3 as equal units, ABCCBA, with a dummy at each end
    mp = parts["xmp1a"]
    unit_w = mp.params["w"]
    mos = devices.mos(layout, mp.model, unit_w, mp.params["l"])
    gate, drain, source = pin(mos, "g"), pin(mos, "d"), pin(mos, "s")
    pitch = math.ceil((source.right + MOS_GAP) / 0.05) * 0.05
    py = 40.3
    sequence = [None, "xmp1a", "xmp2a", "xmp3a", "xmp3b", "xmp2b", "xmp1b", None]
    if sum(name.startswith("xmp") for name in parts) != 3 * MP_UNITS:
        raise ValueError("MP1 to MP3 are not each two units")
    tracks = {"pg": py + gate.center().y, "ta": py - 1.45, "tb": py - 2.05, "nbias": py - 2.65}
    starts = {}
    for k, name in enumerate(sequence):
        x = px + k * pitch
        place(top, mos, x, py)
        if name is None:
            devices.rect(top, "met1", box(x + 0.03, py + gate.top, x + 0.26, py + 0.5))
            devices.rect(top, "met1", box(x + drain.left, py + unit_w - 0.5, x + drain.right, py + source.bottom))
            continue
        net = parts[name].nets[0]
        via(top, x + gate.center().x, tracks["pg"])
        wire(top, "met1", x + drain.center().x, py + drain.bottom, x + drain.center().x, tracks[net], drain.width())
        via(top, x + drain.center().x, tracks[net])
        starts.setdefault("pg", x + gate.center().x)
        starts.setdefault(net, x + drain.center().x)
    last = px + (len(sequence) - 1) * pitch + source.right

    # one psdm over the row, because the units' own implants would sit closer than 0.38 um
    devices.rect(top, "psdm", box(px - 0.125, py - 0.125, last + 0.125, py + unit_w + 0.125))
    mp_ring = box(px - 1.25, py - 3.7, last + 1.1, py + source.top + 0.5)
    devices.tap_ring(top, mp_ring, um(0.5), "n")
    devices.rect(top, "met1", box(px, py + source.bottom, last, py + source.top))
    for net, y in tracks.items():
        wire(top, "met2", starts[net], y, width - TRACK / 2, y)
    for net in ("ta", "tb", "nbias"):
        via(top, risers[net], tracks[net])
    wire(top, "met1", risers["ta"], tracks["ta"], risers["ta"], top_tracks["ta"])
    wire(top, "met1", risers["tb"], tracks["tb"], risers["tb"], top_tracks["tb"])
    wire(top, "met1", risers["nbias"], tracks["nbias"], risers["nbias"], nbias_y)

    # supply rails
    height = mp_ring.top / 1000 + 1.2
    vdda = box(0, height - 0.8, width, height)
    vssa = box(0, 0, width, rail)
    devices.rect(top, "met1", vdda)
    devices.rect(top, "met1", vssa)
    for x in (5.0, 20.0, 38.0):
        devices.rect(top, "met1", box(x, mp_ring.top / 1000 - 0.3, x + 1.0, height - 0.5))
    for x in (3.0, 30.0):
        devices.rect(top, "met1", box(x, 0.5, x + 1.0, guard.bottom / 1000 + 0.3))
    devices.rect(top, "met1", box(43.5, 0.5, 44.5, bank_ring.bottom / 1000 + 0.3))
    devices.rect(top, "met1", box(40.0, bank_ring.top / 1000 - 0.3, 41.0, nmos_ring.bottom / 1000 + 0.3))

    # ports
    ports = {"vdda": vdda, "vssa": vssa}
    for net, y in tracks.items():
        ports[net] = box(width - 0.5, y - TRACK / 2, width, y + TRACK / 2)
    devices.rect(top, "prBoundary", box(0, 0, width, height))
    return top, ports


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    cell, ports = draw(layout)
    for name, port in ports.items():
        devices.label(cell, "met1" if name in ("vdda", "vssa") else "met2", name, port.center())
    out = ROOT / "build" / "gds" / f"{CELL}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    bbox = cell.dbbox()
    print(f"wrote {out.relative_to(ROOT)}: {bbox.width():.2f} x {bbox.height():.2f} um")
