"""Layout of the restart blocks of mikab_bgr: enable qualifier, lock-out and ready, in stacked pairs of rows."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

import devices
import reader
from devices import rect
from mikab_startup import (CLEARANCE, EDGE, GRID, LIFT, PAD, PHASE, RING, TRACK, TRACK_END, TRACK_PITCH,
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

# Pairs of rows, bottom to top: an NMOS row on a p-tap ring, the pair's met3 tracks, and a PMOS
# row hung from an n-tap ring. The lock-out's long pfets fill three PMOS rows, so its last two
# pairs have no NMOS row. Nets that reach more than one pair are joined by met2 on a via column
# left free in every pair between.
PAIRS = [
    ("xready",
     ("xclear", "xcap", "xwaitn", "xdonen", "xdoner", "xorn1", "xorn2"),
     ("xcopy", "xwaitp", "xwaitc", "xdonep", "xorp1", "xorp2")),
    ("xqualifier",
     ("xinn", "xfdn", "xfcap", "xfbn1", "xfbn2", "xfbnf", "xefn1", "xefn2", "xqn1", "xqn2", "xqn3", "xkn1",
      "xkn2", "xlbn", "xqbn", "xtn1", "xtn2", "xtn3", "xtcap", "xebn"),
     ("xinp", "xfup", "xfbp1", "xfbp2", "xfbpf", "xefp", "xefq", "xqp1", "xqp2", "xqp3", "xkp1", "xkp2",
      "xlbp", "xqbp", "xtp1", "xtp2", "xtp3", "xebp")),
    ("xuvlo",
     ("xenn", "xnd1", "xnd2", "xsink", "xsense", "xhyst", "xhsw", "xnbreset", "xdown"),
     ("xenp", "xbs", "xb1", "xb2", "xb3")),
    ("xuvlo", ("xlift",), ("xb4", "xrep", "xpull", "xnbc", "xsreset", "xup", "xenable")),
]

# The core's gate node takes the lowest track of its pair, over the vssa ring, with a vssa track
# above it along its whole length: a few fF from the ready flag's edge would kick the core after
# it has settled.
SHIELDED = "pg"

# dimensions in dbu; the vssa column runs left of the rings and the vdda column right of them
COLUMN = 800
RAIL_GAP = 300
PAIR_GAP = 700
ROW_START = EDGE + COLUMN + RAIL_GAP + RING + 300


@dataclass
class Pair:
    pins: list
    columns: Columns
    bottom: int = 0
    n_top: int = 0
    p_bottom: int = 0
    p_top: int = 0
    right: int = 0
    nets: dict = field(default_factory=dict)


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
    """PAIRS as rows of (device, fingers); every device of the blocks must be listed exactly once."""
    listed = [f"{instance}_{name}" for instance, nmos, pmos in PAIRS for name in nmos + pmos]
    missing = sorted(set(sizes) - set(listed))
    unknown = sorted(set(listed) - set(sizes))
    twice = sorted({name for name in listed if listed.count(name) > 1})
    if missing or unknown or twice:
        raise ValueError(f"row lists out of step with the cells: missing {missing}, unknown {unknown}, twice {twice}")
    pairs = []
    for instance, nmos, pmos in PAIRS:
        pair = []
        for names, kind in ((nmos, "nfet"), (pmos, "pfet")):
            row = []
            for name in names:
                spec = sizes[f"{instance}_{name}"]
                if not spec.model.startswith(f"sky130_fd_pr__{kind}_"):
                    raise ValueError(f"{instance}_{name}: a {spec.model} cannot go in the {kind} row")
                row.append((f"{instance}_{name}", max(1, math.ceil(spec.params["w"] / FINGER - 1e-9))))
            pair.append(row)
        pairs.append(pair)
    return pairs


def depth(layout, sizes, row):
    """Height of a PMOS row below its rail, from the source bars to the lowest drain bar."""
    deepest = 0
    for name, fingers in row:
        spec = sizes[name]
        device = devices.mos(layout, spec.model, spec.params["w"], spec.params["l"], fingers)
        lift = LIFT if spec.nets[2] != "vdda" else 0
        deepest = max(deepest, device.pins["s"][0].top - device.pins["d"][0].bottom + lift)
    return deepest


def stack(layout, top, sizes, pairs, tracks):
    """Places every pair from the bottom up, each with its number of tracks."""
    placed = []
    y = EDGE
    for (nmos, pmos), count in zip(pairs, tracks):
        n_columns, p_columns = Columns(PHASE["n"]), Columns(PHASE["p"])
        pair = Pair([], n_columns, bottom=y, n_top=y)
        if nmos:
            pins, right = place_row(top, layout, sizes, nmos, "n", ROW_START, y + RING, n_columns)
            pair.pins += pins
            pair.right = right
            pair.n_top = max(level for _, _, level in pins) + PAD + CLEARANCE + RING
        pair.p_bottom = pair.n_top + max(TRACK_PITCH * count - 1000, 0)
        pair.p_top = pair.p_bottom + RING + depth(layout, sizes, pmos) + PAD + CLEARANCE + RING
        pins, right = place_row(top, layout, sizes, pmos, "p", ROW_START, pair.p_top - RING, p_columns)
        pair.pins += pins
        pair.right = max(pair.right, right)
        placed.append(pair)
        y = pair.p_top + PAIR_GAP
    return placed


def pack(reach):
    """Tracks, bottom to top: nets whose spans do not come within the spacing share one."""
    tracks = [[SHIELDED], ["vssa"]] if SHIELDED in reach else []
    reserved = len(tracks)
    for net, (low, high) in sorted(reach.items(), key=lambda item: item[1][0]):
        if reserved and net in (SHIELDED, "vssa"):
            continue
        for track in tracks[reserved:]:
            if all(low - reach[other][1] >= 2 * TRACK_END + 300 for other in track):
                track.append(net)
                break
        else:
            tracks.append([net])
    return tracks


def spans(pairs, right, ports_x, rails_x):
    """Each pair's nets with their spans along x; returns the columns that join pairs and each port's pair."""
    holders = {}
    for index, pair in enumerate(pairs):
        pair.nets = {}
        for net, x, _ in pair.pins:
            low, high = pair.nets.get(net, (x, x))
            pair.nets[net] = (min(low, x), max(high, x))
            holders.setdefault(net, []).append((index, x))

    # a net in several pairs gets one column, free in every pair it passes, near the middle of its pins
    risers = {}
    for net in sorted(holders):
        if net in RAILS or len({index for index, _ in holders[net]}) < 2:
            continue
        first = min(index for index, _ in holders[net])
        last = max(index for index, _ in holders[net])
        middle = sum(x for _, x in holders[net]) // len(holders[net])
        start = round((middle - PHASE["n"]) / GRID) * GRID + PHASE["n"]
        for step in range(400):
            column = start + (step + 1) // 2 * GRID * (1 if step % 2 else -1)
            if ROW_START <= column <= right and all(column not in pairs[k].columns.used for k in range(first, last + 1)):
                break
        else:
            raise RuntimeError(f"no free column for {net}")
        for k in range(first, last + 1):
            pairs[k].columns.used.add(column)
        risers[net] = (column, first, last)
        for index in {index for index, _ in holders[net]}:
            low, high = pairs[index].nets[net]
            pairs[index].nets[net] = (min(low, column), max(high, column))

    # each port leaves from the first pair that holds its net; rails reach their columns
    exits = {}
    for net in PORTS:
        if net not in holders:
            raise ValueError(f"port {net} reaches no device")
        exits[net] = min(index for index, _ in holders[net])
        pairs[exits[net]].nets[net] = (pairs[exits[net]].nets[net][0], ports_x)
    for pair in pairs:
        if SHIELDED in pair.nets:
            low, high = pair.nets[SHIELDED]
            shield = pair.nets.get("vssa", (low, high))
            pair.nets["vssa"] = (min(shield[0], low), max(shield[1], high))
        for net, x in rails_x.items():
            if net in pair.nets:
                low, high = pair.nets[net]
                pair.nets[net] = (min(low, x), max(high, x))
    return risers, exits


def draw(layout):
    sizes = flat_devices()
    pairs_rows = rows(sizes)

    # first pass on a scratch layout, only to find the columns and each net's span
    scratch = db.Layout()
    scratch.dbu = layout.dbu
    trial = stack(scratch, scratch.create_cell(CELL), sizes, pairs_rows, [len(sizes)] * len(PAIRS))
    right = max(pair.right for pair in trial)
    ring_right = -(-(right + 300 + RING) // 10) * 10
    rails_x = {"vssa": EDGE + COLUMN // 2, "vdda": ring_right + RAIL_GAP + COLUMN // 2}
    width = ring_right + RAIL_GAP + COLUMN + EDGE
    risers, exits = spans(trial, right, width - 250, rails_x)
    tracks = [pack(pair.nets) for pair in trial]

    top = layout.create_cell(CELL)
    pairs = stack(layout, top, sizes, pairs_rows, [len(t) for t in tracks])
    for pair, first in zip(pairs, trial):
        pair.nets = first.nets
    ring_left = EDGE + COLUMN + RAIL_GAP
    height = pairs[-1].p_top + EDGE
    track_y = []
    for pair, nets in zip(pairs, tracks):
        base = pair.n_top + TRACK_PITCH // 2
        track_y.append({net: base + index * TRACK_PITCH for index, names in enumerate(nets) for net in names})

    # rings, and the rail columns that join them
    for pair in pairs:
        if pair.n_top > pair.bottom:
            devices.tap_ring(top, box(ring_left, pair.bottom, ring_right, pair.n_top), RING, "p")
            rect(top, "met1", box(EDGE, pair.bottom, ring_left + RING, pair.bottom + RING))
        else:
            # no NMOS row: the nwell runs on down to the pair below, so the two never come too close
            rect(top, "nwell", box(ring_left - 180, pair.bottom - PAIR_GAP, ring_right + 180, pair.p_bottom))
        devices.tap_ring(top, box(ring_left, pair.p_bottom, ring_right, pair.p_top), RING, "n")
        rect(top, "met1", box(ring_right - RING, pair.p_top - RING, width - EDGE, pair.p_top))
    ports = {
        "vssa": box(EDGE, pairs[0].bottom, EDGE + COLUMN, pairs[-1].p_top),
        "vdda": box(width - EDGE - COLUMN, pairs[0].bottom, width - EDGE, pairs[-1].p_top),
    }
    rect(top, "met1", ports["vssa"])
    rect(top, "met1", ports["vdda"])

    # drops from every pin to its net's track, and rail ties
    for index, pair in enumerate(pairs):
        ys = track_y[index]
        for net, x, y in pair.pins:
            drop(top, x, y, ys[net])
        for net, x in rails_x.items():
            if net in ys:
                drop(top, x, ys[net], ys[net])
        for net, (low, high) in pair.nets.items():
            y = ys[net]
            left, right_end = low - TRACK_END, min(high + TRACK_END, width)
            right_end = max(right_end, left + 710)    # met3 minimum area
            rect(top, "met3", box(left, y - TRACK // 2, right_end, y + TRACK // 2))

    for net, index in exits.items():
        y = track_y[index][net]
        via2(top, width - 250, y)
        ports[net] = rect(top, "met2", box(width - 500, y - 200, width, y + 200))

    # risers between pairs
    for net, (column, first, last) in risers.items():
        low, high = track_y[first][net], track_y[last][net]
        for index in range(first, last + 1):
            if net in track_y[index]:
                via2(top, column, track_y[index][net])
        rect(top, "met2", box(column - 140, low - PAD, column + 140, high + PAD))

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
