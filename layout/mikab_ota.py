"""Layout of mikab_ota at the cell file's default parameters, which are OTA1's."""

import math
from pathlib import Path

import klayout.db as db

import devices
import reader
from devices import label, rect, tap_ring, via_stack

ROOT = Path(__file__).resolve().parent.parent
CELL_FILE = ROOT / "cells" / "mikab_ota.spice"
NAME = "mikab_ota"

# Floorplan, in dbu: nmos devices and resistors below y = 24.5 um, the load's nwell above on the left.
WIDTH = 60000
RAIL_TOP = 800
TAIL_X = 1500
TAIL_PITCH = 4400
TAIL_Y = 10150
PAIR_X = 6000
PAIR_PITCH = 3300
PAIR_Y = 19030
RES_BODY_Y = 3600
RES_PITCH = 1000
STRIP_MAX = 12.0
RING = db.Box(200, 25000, 26000, 39100)
RING_WIDTH = 600
LOAD_X = 5200
LOAD_PITCH = 2800
LOAD_Y = 37150
CLAMP_X = 2000
DRIVER = (23700, 29000)
SINK = (48000, 31000)
HOP = (24300, 26300)
EDGE_STRIP = db.Box(58800, 0, 59600, 27800)

# Horizontal met2 tracks: name, y
TRACKS = {
    "nbias": 11500, "s1": 12300, "s2": 13100, "vssa_mid": 13900,
    "inp": 20600, "inn": 21400, "x": 22200, "d1": 23000,
    "z": 20600, "ns": 21400, "vssa_top": 23000,
    "x_load": 27200, "d1_load": 28000, "d1_gate": 37900, "en": 37900, "out": 34500,
}
HALF = 160


def box(x0, y0, x1, y1):
    return db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


class Block:
    """Top cell plus the few routing moves the block needs: met2 tracks, met1 drops and vias."""

    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell(NAME)
        self.extent = {}

    def place(self, device, trans):
        self.cell.insert(db.CellInstArray(device.cell.cell_index(), trans))
        return {name: [box.transformed(trans) for box in boxes] for name, boxes in device.pins.items()}

    def m1(self, shape):
        return rect(self.cell, "met1", shape)

    def m2(self, shape):
        return rect(self.cell, "met2", shape)

    def via1(self, x, y):
        via_stack(self.cell, db.Box(x - HALF, y - HALF, x + HALF, y + HALF), "met1", "met2")

    def reach(self, name, x):
        low, high = self.extent.get(name, (x, x))
        self.extent[name] = (min(low, x), max(high, x))

    def tracks(self):
        """Each track from its leftmost to its rightmost via; tracks that share a height must not meet."""
        drawn = {}
        for name, (low, high) in self.extent.items():
            y = TRACKS[name]
            shape = box(low - HALF, y - HALF, high + HALF, y + HALF)
            for other, previous in drawn.items():
                if previous.enlarged(140, 0).overlaps(shape):
                    raise ValueError(f"tracks {name} and {other} meet")
            drawn[name] = shape
            self.m2(shape)
        return drawn

    def drop(self, pin, name, x=None):
        """met1 from a pin to a track, with the via on the track."""
        y = TRACKS[name]
        x = pin.center().x if x is None else x
        self.m1(box(x - HALF, min(pin.bottom, y - HALF), x + HALF, max(pin.top, y + HALF)))
        self.via1(x, y)
        self.reach(name, x)
        return x

    def hop(self, x, below, inside):
        """met1 up to the n ring, met2 across it, met1 on to a track inside."""
        low, high = HOP
        self.via1(x, TRACKS[below])
        self.m1(box(x - HALF, TRACKS[below] - HALF, x + HALF, low + HALF))
        self.via1(x, low)
        self.m2(box(x - HALF, low - HALF, x + HALF, high + HALF))
        self.via1(x, high)
        self.m1(box(x - HALF, high - HALF, x + HALF, TRACKS[inside] + HALF))
        self.via1(x, TRACKS[inside])
        self.reach(below, x)
        self.reach(inside, x)

    def ptap(self, shape):
        rect(self.cell, "tap", shape)
        rect(self.cell, "psdm", shape.enlarged(125, 125))
        via_stack(self.cell, shape, "tap", "met1")
        self.m1(shape)


def split(total, count):
    """Strip lengths on the 5 nm grid that add up to total."""
    base = math.floor(total / count / 0.005) * 0.005
    return [round(base, 3)] * (count - 1) + [round(total - base * (count - 1), 3)]


def sizes():
    found = reader.devices(CELL_FILE, NAME)
    tails = [found[f"xt{side}{unit}"] for side in "12" for unit in "abcdefghi"]
    if len({(d.params["w"], d.params["l"]) for d in tails}) != 1:
        raise ValueError("tail units differ in size")
    for a, b in (("xin1", "xin2"), ("xld1", "xldx")):
        if (found[a].params["w"], found[a].params["l"]) != (found[b].params["w"], found[b].params["l"]):
            raise ValueError(f"{a} and {b} differ in size")
    return found


# three tail units stacked so that each drain bar lands on the source bar below it
def tail_column(layout, unit):
    cell = layout.create_cell("ota_tail_column")
    drain, source, gate = unit.pins["d"][0], unit.pins["s"][0], unit.pins["g"][0]
    step = source.bottom - drain.bottom
    gates = []
    for k in range(3):
        cell.insert(db.CellInstArray(unit.cell.cell_index(), db.Trans(0, k * step)))
        gates.append(gate.moved(0, k * step))

    # nbias spine on the left
    spine = box(gate.left - 410, gates[0].bottom, gate.left - 140, gates[-1].top)
    rect(cell, "met1", spine)
    for pad in gates:
        rect(cell, "met1", box(spine.left, pad.bottom, pad.left + 60, pad.top))
    pins = {
        "s": [drain],
        "vssa": [source.moved(0, 2 * step)],
        "nbias": [spine],
    }
    return devices.Device(cell, pins)


def draw_tails(block, found):
    unit = devices.mos(block.layout, found["xt1a"].model, found["xt1a"].params["w"], found["xt1a"].params["l"])
    column = tail_column(block.layout, unit)

    # A B B tap A A B: both sides' centroids fall on the tap column
    order = ["s1", "s2", "s2", None, "s1", "s1", "s2"]
    drops = []
    for slot, net in enumerate(order):
        x = TAIL_X + slot * TAIL_PITCH
        if net is None:
            top = TRACKS["nbias"] - 700
            block.ptap(box(x + 1000, RAIL_TOP + 600, x + 2000, top))
            block.m1(box(x + 1000, 0, x + 2000, top))
            drops.append(block.drop(box(x + 1000, top, x + 2000, top), "vssa_mid", x + 1500))
            continue
        pins = block.place(column, db.Trans(db.Trans.M0, x, TAIL_Y))
        block.m1(box(pins["vssa"][0].left, 0, pins["vssa"][0].right, pins["vssa"][0].top))
        spine = pins["nbias"][0]
        block.drop(box(spine.left, spine.top, spine.right, spine.top), "nbias", spine.center().x)
        drops.append(block.drop(pins["s"][0], net))
    right = TAIL_X + (len(order) - 1) * TAIL_PITCH + 3600
    return drops, right


def draw_pair(block, found, blocked):
    w = found["xin1"].params["w"] / 2
    unit = devices.mos(block.layout, found["xin1"].model, w, found["xin1"].params["l"])
    roles = ["dummy", "xin1", "xin2", "xin2", "xin1", "dummy"]
    nets = {"xin1": ("inp", "x", "s1"), "xin2": ("inn", "d1", "s2")}
    for i, role in enumerate(roles):
        x = PAIR_X + i * PAIR_PITCH
        pins = block.place(unit, db.Trans(db.Trans.M0, x, PAIR_Y))
        source, drain, gate = pins["s"][0], pins["d"][0], pins["g"][0]

        # source drop clear of the tail drops that come up from below
        spot = source.left + 300
        while any(abs(spot - other) < 320 + 140 for other in blocked):
            spot += 100
        if role == "dummy":
            # gate and drain tied over the top, down the outer side to the source bar
            side = source.left - 560 if i == 0 else source.right + 200
            block.m1(box(gate.left, gate.bottom, gate.right, drain.top))
            block.m1(box(min(side, gate.left), drain.bottom, max(side + 230, drain.right), drain.top))
            block.m1(box(side, source.bottom, side + 230, drain.top))
            block.m1(box(min(side, source.left), source.bottom, max(side + 230, source.right), source.top))
            block.drop(source, "vssa_mid", spot)
            continue
        gate_net, drain_net, source_net = nets[role]
        block.drop(source, source_net, spot)
        block.drop(gate, gate_net, gate.left + HALF)
        block.drop(drain, drain_net)


def draw_resistor_group(block, found, name, x0, strips, first_up):
    """Strips left to right with a dummy at each end, in series with the first terminal at the top or bottom.

    Returns the pins of every strip, dummies first and last, and the two terminal heads."""
    model = found[name].model
    placed = []
    lengths = [strips[0]] + strips + [strips[-1]]
    for i, length in enumerate(lengths):
        device = devices.res(block.layout, model, length)
        placed.append(block.place(device, db.Trans(x0 + i * RES_PITCH, RES_BODY_Y)))

    # series bridges at alternate ends
    body = placed[1:-1]
    joined = "a" if first_up else "b"
    first = body[0]["b" if first_up else "a"][0]
    for k in range(len(body) - 1):
        left, right = body[k][joined][0], body[k + 1][joined][0]
        edge = left.bottom if joined == "a" else left.top - 300
        block.m1(box(left.left, edge, right.right, edge + 300))
        joined = "b" if joined == "a" else "a"
    last = body[-1][joined][0]

    # dummies: lower heads to the rail
    for dummy in (placed[0], placed[-1]):
        head = dummy["a"][0]
        block.m1(box(head.left, 0, head.right, head.top))
    return placed, first, last


def widen(block, head, y):
    """A 0.32 um met1 pad on a resistor head for a via."""
    x = head.center().x
    block.m1(box(x - HALF, y - HALF, x + HALF, y + HALF))


def up(block, head, name):
    x = head.center().x
    widen(block, head, TRACKS[name])
    block.m1(box(x - 125, head.top - 10, x + 125, TRACKS[name] + HALF))
    block.via1(x, TRACKS[name])
    block.reach(name, x)
    return x


def draw(layout):
    found = sizes()
    block = Block(layout)
    cell = block.cell

    # substrate rail and the right-hand tap strip
    block.ptap(box(200, 100, WIDTH - 200, 700))
    block.m1(box(0, 0, WIDTH, RAIL_TOP))
    block.ptap(box(EDGE_STRIP.left + 100, RAIL_TOP + 600, EDGE_STRIP.right - 100, EDGE_STRIP.top - 300))
    block.m1(EDGE_STRIP)

    # tail arrays
    tail_drops, tail_right = draw_tails(block, found)

    # input pair
    draw_pair(block, found, tail_drops)

    # degeneration resistor: two strips, both terminals at the top
    deg_x = tail_right + 1600
    deg, first, last = draw_resistor_group(block, found, "xdeg", deg_x, split(found["xdeg"].params["l"], 2), True)
    up(block, first, "s1")
    up(block, last, "s2")
    for dummy in (deg[0], deg[-1]):
        up(block, dummy["b"][0], "vssa_mid")

    # low-pass resistor, nbias in at the bottom, ns out at the top
    rs_l = found["xrs"].params["l"]
    rs_x = deg_x + 5 * RES_PITCH + 800
    rs, first, last = draw_resistor_group(block, found, "xrs", rs_x, split(rs_l, math.ceil(rs_l / STRIP_MAX)), False)
    nbias_x = rs_x - RES_PITCH - 300
    feed_y = first.bottom + 450
    block.m1(box(nbias_x - HALF, feed_y - HALF, nbias_x + HALF, TRACKS["nbias"] + HALF))
    block.via1(nbias_x, TRACKS["nbias"])
    block.reach("nbias", nbias_x)
    block.via1(nbias_x, feed_y)
    widen(block, first, feed_y)
    block.via1(first.center().x, feed_y)
    block.m2(box(nbias_x - HALF, feed_y - HALF, first.center().x + HALF, feed_y + HALF))
    up(block, last, "ns")

    # nulling resistor, both terminals at the top
    rz_l = found["xrz"].params["l"]
    rz_x = rs_x + len(rs) * RES_PITCH + 1200
    rz_count = math.ceil(rz_l / STRIP_MAX)
    rz_count += rz_count % 2
    rz, first, last = draw_resistor_group(block, found, "xrz", rz_x, split(rz_l, rz_count), True)
    up(block, first, "x")
    up(block, last, "z")
    for group in (rs, rz):
        for dummy in (group[0], group[-1]):
            up(block, dummy["b"][0], "vssa_top")

    # nwell with its guard ring; the ring's top side runs on as the vdda rail
    tap_ring(cell, RING, RING_WIDTH, "n")
    rail_bottom = RING.top - RING_WIDTH
    block.m1(box(0, rail_bottom, WIDTH, RING.top))

    # mirror load, gates up, drains down
    w = found["xld1"].params["w"] / 2
    unit = devices.mos(layout, found["xld1"].model, w, found["xld1"].params["l"])
    roles = ["dummy", "xld1", "xldx", "xldx", "xld1", "dummy"]
    for i, role in enumerate(roles):
        pins = block.place(unit, db.Trans(db.Trans.R270, LOAD_X + i * LOAD_PITCH, LOAD_Y))
        source, drain, gate = pins["s"][0], pins["d"][0], pins["g"][0]
        block.m1(box(source.left, source.bottom, source.right, rail_bottom + 100))
        if role == "dummy":
            bridge = box(drain.left, gate.top + 60, source.right, gate.top + 290)
            block.m1(bridge)
            block.m1(box(gate.left, gate.bottom, gate.right, bridge.top))
            block.m1(box(drain.left, drain.bottom, drain.right, bridge.top))
            continue
        block.drop(drain, "d1_load" if role == "xld1" else "x_load")
        block.drop(gate, "d1_gate")

    # off-state clamp at the left end of the ring
    clamp = found["xclx"]
    pins = block.place(devices.mos(layout, clamp.model, clamp.params["w"], clamp.params["l"]),
                       db.Trans(db.Trans.R270, CLAMP_X, LOAD_Y))
    source = pins["s"][0]
    block.m1(box(source.left, source.bottom, source.right, rail_bottom + 100))
    block.drop(pins["d"][0], "x_load")
    block.drop(pins["g"][0], "en")

    # x and d1 come up from the pair's tracks over the ring
    d1_x, x_x = 3800, 4600
    block.hop(d1_x, "d1", "d1_load")
    block.hop(x_x, "x", "x_load")
    block.m1(box(d1_x - HALF, TRACKS["d1_load"], d1_x + HALF, TRACKS["d1_gate"] + HALF))
    block.via1(d1_x, TRACKS["d1_gate"])
    block.reach("d1_gate", d1_x)

    # second-stage driver, gate down to x, drain up to out
    driver = found["xdrv"]
    pins = block.place(devices.mos(layout, driver.model, driver.params["w"], driver.params["l"]),
                       db.Trans(db.Trans.R90, *DRIVER))
    source = pins["s"][0]
    block.m1(box(source.left, source.bottom, source.right, rail_bottom + 100))
    block.drop(pins["g"][0], "x_load")
    block.drop(pins["d"][0], "out")

    # sink, source down to the tap strip, gate from ns
    sink = found["xsink"]
    pins = block.place(devices.mos(layout, sink.model, sink.params["w"], sink.params["l"], fingers=2),
                       db.Trans(db.Trans.M0, *SINK))
    source, gate = pins["s"][0], pins["g"][0]
    block.m1(box(source.left, source.bottom, EDGE_STRIP.right, source.top))
    block.drop(pins["d"][0], "out")
    ns_up = gate.left - 1000
    block.m1(box(ns_up - HALF, TRACKS["ns"] - HALF, ns_up + HALF, gate.top))
    block.m1(box(ns_up - HALF, gate.bottom, gate.right, gate.top))
    block.via1(ns_up, TRACKS["ns"])
    block.reach("ns", ns_up)

    # vssa tracks end on the tap strips
    strip_x = EDGE_STRIP.center().x
    block.via1(strip_x, TRACKS["vssa_top"])
    block.reach("vssa_top", strip_x)

    # capacitors over the devices: the low-pass one on the left, the Miller one on the right
    cs, cc = found["xcs"], found["xcc"]
    cs_at = (3000, 1500)
    cc_at = (40000, 2500)
    cs_cap = devices.mim(layout, cs.params["w"], cs.params["l"])
    cc_cap = devices.mim(layout, cc.params["w"], cc.params["l"])
    cs_pins = block.place(cs_cap, db.Trans(*cs_at))
    cc_pins = block.place(cc_cap, db.Trans(*cc_at))

    # xcs bottom plate down to the vssa rail
    tab = cs_pins["bottom"][0]
    rect(cell, "met3", box(cs_at[0] - 200, 0, tab.right, cs_at[1]))
    for x in range(cs_at[0] + 1000, tab.right, 4000):
        via_stack(cell, box(x - 200, 200, x + 200, 600), "met1", "met3")

    # xcs top plate out to the right, down to ns
    top = cs_pins["top"][0]
    ns_pad = (tab.right + 1300, TRACKS["ns"])
    rect(cell, "met4", box(top.right - 1000, ns_pad[1] - 400, ns_pad[0] + 400, ns_pad[1] + 400))
    via_stack(cell, box(ns_pad[0] - 200, ns_pad[1] - 200, ns_pad[0] + 200, ns_pad[1] + 200), "met2", "met4")
    block.reach("ns", ns_pad[0])

    # xcc top plate up to z, bottom plate's tab up to out
    top = cc_pins["top"][0]
    z_pad = (top.center().x, TRACKS["z"])
    rect(cell, "met4", box(z_pad[0] - 400, top.top - 1000, z_pad[0] + 400, z_pad[1] + 400))
    via_stack(cell, box(z_pad[0] - 200, z_pad[1] - 200, z_pad[0] + 200, z_pad[1] + 200), "met2", "met4")
    block.reach("z", z_pad[0])
    tab = cc_pins["bottom"][0]
    out_x = tab.center().x
    rect(cell, "met3", box(tab.left, tab.top - 1000, tab.right, TRACKS["out"] + 400))
    via_stack(cell, box(out_x - 200, TRACKS["out"] - 200, out_x + 200, TRACKS["out"] + 200), "met2", "met3")
    block.reach("out", out_x)

    # ports: signal tracks run out to the block's edge
    height = RING.top + 200
    for name in ("inp", "inn", "nbias", "en"):
        block.reach(name, 0)
    block.reach("out", WIDTH)
    block.tracks()
    ports = {}
    for name in ("inp", "inn", "nbias", "en"):
        y = TRACKS[name]
        ports[name] = box(0, y - HALF, 1000, y + HALF)
    ports["out"] = box(WIDTH - 1000, TRACKS["out"] - HALF, WIDTH, TRACKS["out"] + HALF)

    # enb is not used inside; its pin is a bare stub so that the port exists
    ports["enb"] = block.m2(box(0, 35500 - HALF, 1000, 35500 + HALF))
    ports["vssa"] = box(0, 0, WIDTH, RAIL_TOP)
    ports["vdda"] = box(0, rail_bottom, WIDTH, RING.top)
    rect(cell, "prBoundary", box(0, 0, WIDTH, height))
    return cell, ports


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    cell, ports = draw(layout)
    for name, shape in ports.items():
        label(cell, "met1" if name in ("vdda", "vssa") else "met2", name, shape.center())
    out = ROOT / "build" / "gds" / f"{NAME}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
