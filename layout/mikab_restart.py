"""Layout of the restart blocks of mikab_bgr: enable qualifier, lock-out and ready, in one pair of rows."""

import math
from pathlib import Path

import klayout.db as db

import devices
import reader
from devices import rect
from mikab_startup import (EDGE, GRID, PAD, PHASE, RING, CLEARANCE, TRACK, TRACK_END, TRACK_PITCH,
                           Columns, box, drop, place_row, via2)

ROOT = Path(__file__).resolve().parents[1]
CELL = "mikab_restart"
PARENT = ROOT / "cells" / "mikab_bgr.spice"
BLOCKS = ("mikab_qualifier", "mikab_uvlo", "mikab_ready")
RAILS = ("vdda", "vssa")
# nets of mikab_bgr that leave this cell, as met2 ports on its right edge
PORTS = ("en", "enq", "enb", "pg", "ready")
# widest finger, um; wider devices are folded
FINGER = 5.0


def subckt_ports(path, name):
    for line in Path(path).read_text().splitlines():
        tokens = line.split()
        if len(tokens) > 1 and tokens[0].lower() == ".subckt" and tokens[1].lower() == name:
            return [token.lower() for token in tokens[2:] if "=" not in token]
    raise ValueError(f"{path}: no subcircuit {name}")


def flat_devices():
    """Every device of the three blocks, named instance_device, on mikab_bgr's nets."""
    found = {}
    for instance in reader.devices(PARENT, "mikab_bgr").values():
        if instance.model not in BLOCKS:
            continue
        path = ROOT / "cells" / f"{instance.model}.spice"
        ports = dict(zip(subckt_ports(path, instance.model), instance.nets))
        for device in reader.devices(path, instance.model).values():
            nets = [ports.get(net, f"{instance.name}_{net}") for net in device.nets]
            found[f"{instance.name}_{device.name}"] = reader.Device(device.name, device.model, nets, device.params)
    if not found:
        raise ValueError(f"{PARENT}: none of {', '.join(BLOCKS)} is placed")
    return found


def rows(sizes):
    nmos, pmos = [], []
    for name, spec in sizes.items():
        if not spec.model.startswith("sky130_fd_pr__") or "fet_" not in spec.model:
            raise ValueError(f"{name}: only MOS devices are drawn here, not {spec.model}")
        fingers = max(1, math.ceil(spec.params["w"] / FINGER - 1e-9))
        (nmos if "nfet" in spec.model else pmos).append((name, fingers))
    return nmos, pmos


def pack(reach):
    """Tracks, bottom to top: nets whose spans do not come within the spacing share one."""
    tracks = []
    for net, (low, high) in sorted(reach.items(), key=lambda item: item[1][0]):
        for track in tracks:
            if all(low - reach[other][1] >= 2 * TRACK_END + 300 for other in track):
                track.append(net)
                break
        else:
            tracks.append([net])
    return tracks


def place(layout, top, sizes, nmos, pmos, tracks):
    """Both rows and their rings for a given number of tracks; returns pins, rails and outline."""
    n_columns = Columns(PHASE["n"])
    p_columns = Columns(PHASE["p"])
    n_bottom = EDGE
    n_pins, n_right = place_row(top, layout, sizes, nmos, "n", EDGE + RING + 300, n_bottom + RING, n_columns)
    n_top = max(y for _, _, y in n_pins) + PAD + CLEARANCE + RING

    depth = 0
    for name, fingers in pmos:
        spec = sizes[name]
        device = devices.mos(layout, spec.model, spec.params["w"], spec.params["l"], fingers)
        depth = max(depth, device.pins["s"][0].top - device.pins["d"][0].bottom)
    track_base = n_top + TRACK_PITCH // 2
    p_bottom = n_top + TRACK_PITCH * tracks - 1000
    p_top = p_bottom + RING + depth + PAD + CLEARANCE + RING
    p_pins, p_right = place_row(top, layout, sizes, pmos, "p", EDGE + RING + 300, p_top - RING, p_columns)

    # columns right of both rows tie the vssa and vdda tracks to their rings
    tie = -(-(max(n_right, p_right) + 300) // GRID) * GRID
    width = tie + 2 * GRID + RING + EDGE + 600
    width = -(-width // 10) * 10
    return n_pins + p_pins, (n_bottom, n_top, p_bottom, p_top), track_base, width, tie


def draw(layout):
    sizes = flat_devices()
    nmos, pmos = rows(sizes)

    # first pass on a scratch layout, only to find each net's span
    scratch = db.Layout()
    scratch.dbu = layout.dbu
    pins, _, _, width, tie = place(scratch, scratch.create_cell(CELL), sizes, nmos, pmos, len(sizes) * 3)
    reach = {}
    for net, x, _ in pins:
        low, high = reach.get(net, (x, x))
        reach[net] = (min(low, x), max(high, x))
    ties = {net: tie + GRID * index for index, net in enumerate(RAILS) if net in reach}
    for net, x in ties.items():
        reach[net] = (reach[net][0], x)
    for net in PORTS:
        if net not in reach:
            raise ValueError(f"port {net} reaches no device")
        reach[net] = (reach[net][0], width + 10 * GRID)
    tracks = pack(reach)

    top = layout.create_cell(CELL)
    pins, (n_bottom, n_top, p_bottom, p_top), track_base, width, tie = place(layout, top, sizes, nmos, pmos, len(tracks))
    inner = width - EDGE
    height = p_top + EDGE
    track_y = {net: track_base + index * TRACK_PITCH for index, nets in enumerate(tracks) for net in nets}
    devices.tap_ring(top, box(EDGE, n_bottom, inner, n_top), RING, "p")
    devices.tap_ring(top, box(EDGE, p_bottom, inner, p_top), RING, "n")

    reach = {}
    for net, x, y in pins:
        drop(top, x, y, track_y[net])
        low, high = reach.get(net, (x, x))
        reach[net] = (min(low, x), max(high, x))

    # a gate or drain on a rail reaches its ring through the rail's own track
    rings = {"vssa": n_top - RING // 2, "vdda": p_bottom + RING // 2}
    for net, x in ties.items():
        drop(top, x, rings[net], track_y[net])
        low, high = reach[net]
        reach[net] = (min(low, x), max(high, x))

    ports = {}
    for net in PORTS:
        y = track_y[net]
        via2(top, width - 250, y)
        ports[net] = box(width - 500, y - 200, width, y + 200)
        rect(top, "met2", ports[net])
        reach[net] = (reach[net][0], width)
    for net, (low, high) in reach.items():
        y = track_y[net]
        left, right = low - TRACK_END, min(high + TRACK_END, width)
        right = max(right, left + 710)    # met3 minimum area
        rect(top, "met3", box(left, y - TRACK // 2, right, y + TRACK // 2))

    ports["vssa"] = box(EDGE, n_bottom, inner, n_bottom + RING)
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
