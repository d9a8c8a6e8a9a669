"""Mikab reference (restart blocks, start-up, core and OTA1): the four blocks placed and wired, written to build/gds."""

from pathlib import Path

import klayout.db as db

import devices
import mikab_core
import mikab_ota
import mikab_restart
import mikab_startup
from devices import rect, um

ROOT = Path(__file__).resolve().parents[1]
CELL = "mikab_bgr"

# floorplan, um
CHANNEL = 58.8      # first routing track, right of the core and the start-up
PITCH = 0.8
TRACK = 0.4
OTA_X = 67.5
STARTUP_Y = 48.5
PG_Y = 47.0         # pg runs back from OTA1's output above the OTA
RIGHT_TRACK = 127.4
RESTART_Y = 48.0     # the restart blocks, turned by 180 degrees, above OTA1
RAIL_COLUMN = 66.2  # met1 columns that join the vdda and vssa rails
LEFT_COLUMN = -2.0

# one vertical met3 track a net, in this order from the core outwards
# ready switches after the outputs have settled, so it keeps away from the bias nets
NETS = ("nbias", "tb", "vbg", "pg", "en", "ready", "enq", "enb", "vpg", "vng")
PINS = ("vbg", "nbias", "en", "enq", "enb", "vpg", "vng", "ready")


def box(x0, y0, x1, y1):
    return db.Box(um(x0), um(y0), um(x1), um(y1))


def via2(cell, x, y):
    """A via2 centred on (x, y) um, with its met2 pad; the met3 track covers the top side."""
    rect(cell, "via2", box(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    rect(cell, "met2", box(x - 0.185, y - 0.185, x + 0.185, y + 0.185))


def place(top, child, x, y):
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(um(x), um(y))))
    return db.Trans(um(x), um(y))


def draw(layout):
    top = layout.create_cell(CELL)
    core, core_ports = mikab_core.draw(layout)
    ota, ota_ports = mikab_ota.draw(layout)
    startup, startup_ports = mikab_startup.draw(layout)
    restart, restart_ports = mikab_restart.draw(layout)

    # OTA1's vdda rail is placed level with the core's
    ota_y = core_ports["vdda"].bottom / 1000 - ota_ports["vdda"].bottom / 1000
    moved = {
        "core": place(top, core, 0, 0),
        "ota": place(top, ota, OTA_X, ota_y),
        "startup": place(top, startup, 0, STARTUP_Y),
    }
    # turned, so that its ports face the channel and its vdda ring lies next to OTA1's rail
    turned = db.Trans(db.Trans.R180, um(OTA_X) + restart.bbox().right, um(RESTART_Y) + restart.bbox().top)
    top.insert(db.CellInstArray(restart.cell_index(), turned))
    moved["restart"] = turned
    ports = {
        "core": {name: moved["core"] * b for name, b in core_ports.items()},
        "ota": {name: moved["ota"] * b for name, b in ota_ports.items()},
        "startup": {name: moved["startup"] * b for name, b in startup_ports.items()},
        "restart": {name: moved["restart"] * b for name, b in restart_ports.items()},
    }
    height = max((moved["startup"] * startup.bbox()).top, (moved["restart"] * restart.bbox()).top) / 1000

    # which block port sits on which net
    taps = {
        "nbias": [("core", "nbias"), ("ota", "nbias"), ("startup", "nbias")],
        "tb": [("core", "tb"), ("ota", "inp")],
        "vbg": [("core", "ta"), ("ota", "inn")],
        "pg": [("core", "pg"), ("startup", "pg"), ("restart", "pg")],
        "en": [("restart", "en")],
        "enq": [("ota", "en"), ("restart", "enq")],
        "enb": [("ota", "enb"), ("startup", "enb"), ("restart", "enb")],
        "ready": [("restart", "ready")],
        "vpg": [("startup", "vpg")],
        "vng": [("startup", "vng")],
    }

    # pg comes back from OTA1's output over the top of the OTA
    out = ports["ota"]["out"]
    out_y = out.center().y / 1000
    rect(top, "met2", box(out.left / 1000, out_y - 0.15, RIGHT_TRACK + 0.2, out_y + 0.15))
    rect(top, "met3", box(RIGHT_TRACK - 0.2, out_y - 0.2, RIGHT_TRACK + 0.2, PG_Y + 0.2))
    via2(top, RIGHT_TRACK, out_y)
    via2(top, RIGHT_TRACK, PG_Y)

    # channel tracks
    stubs = []
    for index, net in enumerate(NETS):
        x = CHANNEL + index * PITCH
        levels = []
        for block, name in taps[net]:
            port = ports[block][name]
            y = port.center().y / 1000
            edge = port.right / 1000 if block in ("core", "startup") else port.left / 1000
            stubs.append((net, rect(top, "met2", box(min(edge, x), y - 0.15, max(edge, x), y + 0.15))))
            via2(top, x, y)
            levels.append(y)
        if net == "pg":
            rect(top, "met2", box(x, PG_Y - 0.15, RIGHT_TRACK, PG_Y + 0.15))
            via2(top, x, PG_Y)
            levels.append(PG_Y)
        high = height if net in PINS else max(levels) + 0.2
        rect(top, "met3", box(x - TRACK / 2, min(levels) - 0.2, x + TRACK / 2, high))
        if net in PINS:
            devices.label(top, "met3", net, db.Point(um(x), um(height - 0.3)))

    # stubs come in from both sides of the channel, so two nets at one height could meet
    for (net_a, a), (net_b, b) in ((a, b) for i, a in enumerate(stubs) for b in stubs[i + 1:]):
        if net_a != net_b and a.enlarged(um(0.3), um(0.3)).overlaps(b):
            raise RuntimeError(f"channel stubs of {net_a} and {net_b} meet")

    # supply rails
    core_vdda, core_vssa = ports["core"]["vdda"], ports["core"]["vssa"]
    ota_vdda, ota_vssa = ports["ota"]["vdda"], ports["ota"]["vssa"]
    startup_vdda, startup_vssa = ports["startup"]["vdda"], ports["startup"]["vssa"]
    column = um(RAIL_COLUMN), um(RAIL_COLUMN + 0.8)
    rect(top, "met1", db.Box(core_vdda.right - 10, core_vdda.bottom, ota_vdda.left + 10, core_vdda.top))
    rect(top, "met1", db.Box(column[0], core_vdda.bottom, column[1], startup_vdda.top))
    rect(top, "met1", db.Box(startup_vdda.right - 10, startup_vdda.bottom, column[1], startup_vdda.top))
    rect(top, "met1", db.Box(core_vssa.right - 10, core_vssa.bottom, column[1], core_vssa.top))
    rect(top, "met1", db.Box(column[0], core_vssa.bottom, column[1], ota_vssa.top))
    rect(top, "met1", db.Box(column[0], ota_vssa.bottom, ota_vssa.left + 10, ota_vssa.top))
    left = um(LEFT_COLUMN), um(LEFT_COLUMN + 0.8)
    rect(top, "met1", db.Box(left[0], core_vssa.bottom, left[1], startup_vssa.top))
    rect(top, "met1", db.Box(left[0], core_vssa.bottom, core_vssa.left + 10, core_vssa.top))
    rect(top, "met1", db.Box(left[0], startup_vssa.bottom, startup_vssa.left + 10, startup_vssa.top))
    restart_vdda, restart_vssa = ports["restart"]["vdda"], ports["restart"]["vssa"]
    rect(top, "met1", db.Box(column[0], restart_vdda.bottom, restart_vdda.left + 10, restart_vdda.top))
    # the restart blocks' vssa column comes down past OTA1's right edge to its rail
    if restart_vssa.left < (moved["ota"] * ota.bbox()).right + um(0.3):
        raise RuntimeError("the restart blocks' vssa column would cross OTA1")
    rect(top, "met1", db.Box(ota_vssa.right - 10, ota_vssa.bottom, restart_vssa.right, ota_vssa.top))
    rect(top, "met1", db.Box(restart_vssa.left, ota_vssa.bottom, restart_vssa.right, restart_vssa.top))
    devices.label(top, "met1", "vdda", ota_vdda.center())
    devices.label(top, "met1", "vssa", ota_vssa.center())

    outline = top.bbox()
    rect(top, "prBoundary", outline)
    return top, outline


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    cell, outline = draw(layout)
    out = ROOT / "build" / "gds" / f"{CELL}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    print(f"wrote {out.relative_to(ROOT)}: {outline.width() / 1000:.2f} x {outline.height() / 1000:.2f} um")
