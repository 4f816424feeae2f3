#!/usr/bin/env python3
import math
import sys

import draw
from draw import (M1, M2, M3, TM1, antenna_diode, box, center, label, marker, metal, mos, net_label, node, ntap, place,
                  supply_stack, tap_ring)

# sizes in um, as in ip/bias.sp
ANTENNA = 1.56  # side of the antenna diode on pd
MOS = {
    "xinvp": dict(w=2, l=0.13, ng=1, kind="pmos"),
    "xinvn": dict(w=1, l=0.13, ng=1),
    "xswn": dict(w=10, l=0.13, ng=2),
    "xswp": dict(w=20, l=0.13, ng=4, kind="pmos"),
    "xshunt": dict(w=0.5, l=1, ng=1),
    "xmn0": dict(w=16, l=2, ng=8),
    "xmn1": dict(w=16, l=2, ng=8),
    "xpup": dict(w=1, l=0.13, ng=1, kind="pmos"),
    "xpdcg": dict(w=0.5, l=1, ng=1),
    "xpdcs": dict(w=0.5, l=1, ng=1),
    "xpdcas": dict(w=0.5, l=1, ng=1),
    "xpdbuf": dict(w=0.5, l=1, ng=1),
}
# the pmos diode and its outputs, each drawn as UNITS equal units
MIRROR = {
    "xmp0": dict(net="PGATE", w=240, l=1, ng=24),
    "xmp1": dict(net="IBCG", w=240, l=1, ng=24),
    "xmp2a": dict(net="IBCS", w=480, l=1, ng=48),
    "xmp2b": dict(net="IBCS", w=480, l=1, ng=48),
    "xmp2c": dict(net="IBCS", w=480, l=1, ng=48),
    "xmp3": dict(net="IBBUF", w=240, l=1, ng=24),
    "xmp4": dict(net="IBCAS", w=240, l=1, ng=24),
}
UNITS = 4
DUMMY = dict(w=20, l=1, ng=2, kind="pmos")

# the lower two rows of units; the upper two are these turned about the middle of the array,
# so that every device has one unit in each row and its centroid at the middle
ROWS = [
    "xmp0 xmp2a xmp1 xmp2b xmp3 xmp2c xmp4",
    "xmp3 xmp2c xmp4 xmp2a xmp0 xmp2b xmp1",
]
TRACKS = ["PGATE", "IBCG", "IBCS", "IBBUF", "IBCAS"]  # metal3 tracks between two rows, from the bottom
LANES = ["PGATE", "PDB", "PD", "NREF", "IREF"]  # metal3 lanes under the n-well, from the top
OUTPUTS = ["IBCG", "IBCS", "IBBUF", "IBCAS"]
EXITS = ["IBBUF", "IBCS", "IBCAS", "IBCG"]  # metal3 exits on the right edge between the track bands, from the bottom
PULLDOWNS = {"IBCG": "xpdcg", "IBCS": "xpdcs", "IBBUF": "xpdbuf", "IBCAS": "xpdcas"}

NWELL = 31
PITCH = 0.8  # metal3 tracks and lanes, 0.4 um wide
GAP = 0.8  # between the units of a row
SIDE = 2.0  # between the end units and the dummies, where the pgate riser runs
TIE_SPACE = 0.5  # ntap1 from the pmos diffusion, over its pSD and pSD.d1
TIE_WIDTH = 1.0
STUB = 1.5  # drain stub from the end of its unit
EXIT = 0.6  # gate or source exit beside a small device
SPACE = 2.5  # between small devices
BAND = 2.5  # metal2 to topmetal1 over each vdd source strip
PIN = 16.0  # topmetal1 vdd pin along the right edge, and the spine that joins the columns
COLUMN = 28.0  # widest topmetal1 column over the mirror, under the 30 um that asks for slits (Slt.c)
SLOT = 2.0  # between two columns


def main():
    top = draw.start("bias")
    parts = {name: mos(name, **size) for name, size in MOS.items()}
    for name, size in MIRROR.items():
        if size["w"] % UNITS or size["ng"] % UNITS:
            sys.exit(f"{name}: {size['w']} um in {size['ng']} fingers does not split into {UNITS} units")
        w, ng = size["w"] // UNITS, size["ng"] // UNITS
        parts[name] = mos(f"unit_{w}u_{ng}", w=w, l=size["l"], ng=ng, kind="pmos")
    parts["dummy"] = mos("dummy", **DUMMY)
    layout(top, parts)
    draw.write({"IREF": "INPUT", "PD": "INPUT", "IBCG": "OUTPUT", "IBCS": "OUTPUT", "IBBUF": "OUTPUT", "IBCAS": "OUTPUT"})


def exit_gate(device, x):
    """Gate bus out on Metal1 to a Metal2 node at x beside the device; returns the node."""
    g = device["g"]
    y = center(g)[1]
    metal(M1, min(x - 0.2, g[0]), g[1], max(x + 0.2, g[2]), g[3])
    node(x, y, M1, M2)
    return (x, y)


def drop(x, y, lane):
    """Metal2 from (x, y) to a lane given by its lower and upper edge, with a via onto it."""
    middle = sum(lane) / 2
    metal(M2, x - 0.2, min(y, middle), x + 0.2, max(y, middle))
    node(x, middle, M2, M3)


def tie_dummy(dummy, outward):
    """Gate, drain and source of a dummy unit to its source bus, on a strap at its outer side."""
    s, g, d = dummy["s"], dummy["g"], dummy["d"]
    x = s[0] - 0.4 if outward < 0 else s[2] + 0.4
    low, high = min(s[1], d[1]), max(s[3], d[3])
    metal(M1, x - 0.2, low, x + 0.2, high)
    for bus in (s, g):
        metal(M1, min(x, bus[0]), bus[1], max(x, bus[2]), bus[3])
    metal(M2, min(x - 0.2, d[0]), d[1], max(x + 0.2, d[2]), d[3])
    node(x, center(d)[1], M1, M2)


def layout(top, parts):
    rows = [row.split() for row in ROWS]
    rows += [row[::-1] for row in reversed(rows)]
    counts = {name: sum(row.count(name) for row in rows) for name in MIRROR}
    if any(count != UNITS for count in counts.values()):
        sys.exit(f"unit pattern {counts} does not hold {UNITS} units of each device")

    unit_width = max(parts[name].size[0] for name in MIRROR)
    height = parts["xmp0"].size[1]
    dummy = parts["dummy"]
    x_units = dummy.size[0] + SIDE
    x_riser = dummy.size[0] + SIDE / 2
    x_dummy = x_units + len(rows[0]) * (unit_width + GAP) - GAP + SIDE

    # rows: upright and turned in turn, each pair facing a channel of drain tracks
    band = (len(TRACKS) - 1) * PITCH + 0.4
    ys = [0.0, height + 1.2 + 0.5 + band + 0.5 + 1.2]
    ys += [ys[1] + height + 2 * TIE_SPACE + TIE_WIDTH + y for y in ys]
    tracks = []
    for k in (0, 2):
        base = ys[k] + height + 1.2 + 0.5
        tracks.append({net: (base + i * PITCH, base + i * PITCH + 0.4) for i, net in enumerate(TRACKS)})

    stubs = {net: [] for net in TRACKS}
    gate_lines = []
    vdd_buses = []
    first_sources = []
    for k, (row, y) in enumerate(zip(rows, ys)):
        turned = k % 2 == 1
        placed = None
        for i, name in enumerate(row):
            x = x_units + i * (unit_width + GAP) + (unit_width - parts[name].size[0]) / 2
            placed = place(parts[name], x, y, turned)
            if i == 0:
                first_sources.append((name, placed["s"]))
            d = placed["d"]
            track = tracks[k // 2][MIRROR[name]["net"]]
            x_stub = d[2] - STUB if turned else d[0] + STUB
            drop(x_stub, center(d)[1], track)
            stubs[MIRROR[name]["net"]].append((x_stub, k // 2))
        g, s = placed["g"], placed["s"]
        gate_lines.append(metal(M1, x_riser - 0.2, g[1], g[2], g[3]))
        vdd_buses.append((s[1], s[3]))
        for x, outward in ((0.0, -1), (x_dummy, 1)):
            tie_dummy(place(dummy, x, y, turned), outward)

    # ntap ring round the array and the small pmos devices under it, with a tie between the two pairs
    small = {name: parts[name] for name in ("xpup", "xinvp", "xswp")}
    strip_bus = vdd_buses[0][0] - 0.5
    y_small = {name: strip_bus - 0.75 - part.size[1] for name, part in small.items()}
    x0, x1 = -1.0, x_dummy + dummy.size[0] + 1.0
    y0 = min(y_small.values()) - 1.5
    y1 = ys[3] + height + TIE_SPACE
    draw.ring(ntap, "well", x0, y0, x1, y1)
    place(ntap("well_middle", x1 - x0 - 0.8, TIE_WIDTH), x0 + 0.4, ys[2] - TIE_SPACE - TIE_WIDTH)
    box(top, NWELL, x0 - 1.24, y0 - 1.24, x1 + 1.24, y1 + 1.24)
    strips = [(strip_bus + 0.25, vdd_buses[0][1]), (vdd_buses[1][0], vdd_buses[2][1]), (vdd_buses[3][0], y1 + 0.92)]
    for low, high in strips:
        metal(M1, x0 - 0.5, low, x1 + 0.5, high)

    # metal3 lanes under the ring
    lanes = {net: (y0 - 1.7 - i * PITCH - 0.4, y0 - 1.7 - i * PITCH) for i, net in enumerate(LANES)}
    reach = {net: [] for net in LANES}

    # small pmos devices, turned, with their sources up against the vdd bus of the first row
    x = x_riser + 1.0
    small_placed = {}
    for name, part in small.items():
        small_placed[name] = place(part, x, y_small[name], turned=True)
        x += part.size[0] + SPACE
    pup, invp, swp = (small_placed[name] for name in small)
    # the inverter's strap is wider than its source, since the drop check books the block's whole vdd current on it
    for device, wider in ((pup, 0.0), (invp, 0.3)):
        s = device["s"]
        metal(M1, s[0] - wider, s[1], s[2] + wider, strip_bus + 0.6)

    # pgate: xpup's drain into the riser, which joins the gate lines, the tracks and its lane
    d = pup["d"]
    metal(M2, x_riser - 0.2, d[1], d[2], d[3])
    riser_top = center(gate_lines[-1])[1]
    metal(M2, x_riser - 0.2, sum(lanes["PGATE"]) / 2, x_riser + 0.2, riser_top)
    for line in gate_lines:
        node(x_riser, center(line)[1], M1, M2)
    for pair_tracks in tracks:
        node(x_riser, sum(pair_tracks["PGATE"]) / 2, M2, M3)
    node(x_riser, sum(lanes["PGATE"]) / 2, M2, M3)
    reach["PGATE"].append(x_riser)

    # small pmos gates and drains, xpup's gate out on the right, away from the riser
    for device, gate, drain in ((pup, "PDB", None), (invp, "PD", "PDB"), (swp, "PD", "IREF")):
        g = device["g"]
        xg, yg = exit_gate(device, g[2] + EXIT if device is pup else g[0] - EXIT)
        drop(xg, yg, lanes[gate])
        reach[gate].append(xg)
        if device is invp:
            x_antenna = xg
        if drain:
            d = device["d"]
            xd = center(d)[0]
            drop(xd, center(d)[1], lanes[drain])
            reach[drain].append(xd)

    # xswp's source, on the top, down its right side to nref
    s, g = swp["s"], swp["g"]
    xs = s[2] + EXIT
    metal(M1, xs - 0.2, g[1], xs + 0.2, s[3])
    metal(M1, s[2] - 0.1, s[1], xs + 0.2, s[3])
    node(xs, center(g)[1], M1, M2)
    drop(xs, center(g)[1], lanes["NREF"])
    reach["NREF"].append(xs)

    # small nmos devices in a row under the lanes, tops level
    y_top = min(lane[0] for lane in lanes.values()) - 0.5

    # antenna diode on pd, straight under the inverter's gate drop
    diode = antenna_diode("antenna", ANTENNA, ANTENNA)
    antenna = place(diode, x_antenna - diode.size[0] / 2, y_top - 1.2 - diode.size[1])
    y_diode = center(antenna["cathode"])[1]
    metal(M2, x_antenna - 0.2, y_diode, x_antenna + 0.2, sum(lanes["PD"]) / 2)
    node(x_antenna, y_diode, M1, M2)

    x = xs + 1.0 + SPACE
    nmos = {}
    for name in ("xinvn", "xswn", "xshunt", "xmn0", "xmn1"):
        part = parts[name]
        nmos[name] = place(part, x, y_top - 1.2 - part.size[1])
        x += part.size[0] + SPACE
    straps = []

    # gates out on the left, drains straight up
    for name, gate, drain in (("xinvn", "PD", "PDB"), ("xswn", "PDB", "IREF"), ("xshunt", "PD", "NREF"),
                              ("xmn1", None, "PGATE")):
        device = nmos[name]
        if gate:
            xg, yg = exit_gate(device, device["g"][0] - EXIT)
            drop(xg, yg, lanes[gate])
            reach[gate].append(xg)
        d = device["d"]
        drop(center(d)[0], center(d)[1], lanes[drain])
        reach[drain].append(center(d)[0])

    # xswn's source up its right side to nref
    device = nmos["xswn"]
    s, g = device["s"], device["g"]
    xs = s[2] + EXIT
    metal(M1, s[2] - 0.1, s[1], xs + 0.2, s[3])
    metal(M1, xs - 0.2, s[1], xs + 0.2, center(g)[1])
    node(xs, center(g)[1], M1, M2)
    drop(xs, center(g)[1], lanes["NREF"])
    reach["NREF"].append(xs)

    # nref: xmn0 as a diode on its left, its gate bus on through xmn1
    mn0, mn1 = nmos["xmn0"], nmos["xmn1"]
    xg, yg = exit_gate(mn0, mn0["g"][0] - EXIT)
    d = mn0["d"]
    metal(M2, xg - 0.2, d[1], d[2], d[3])
    drop(xg, yg, lanes["NREF"])
    reach["NREF"].append(xg)
    metal(M1, mn0["g"][0], mn0["g"][1], mn1["g"][2], mn0["g"][3])

    # sources of the nmos devices to the ring, except xswn's
    for name in ("xinvn", "xshunt", "xmn0", "xmn1"):
        s = nmos[name]["s"]
        xm = center(s)[0]
        straps.append((xm - 0.2, s[1], xm + 0.2))

    # output spines beyond the ring, each on its pull-down and its two tracks
    spines = {}
    x = x1 + 1.0 + EXIT + 0.6
    y_pull = y_top - 1.2 - parts["xpdcg"].size[1]
    for net in OUTPUTS:
        device = place(parts[PULLDOWNS[net]], x, y_pull)
        xg, yg = exit_gate(device, device["g"][0] - EXIT)
        drop(xg, yg, lanes["PD"])
        reach["PD"].append(xg)
        s, d = device["s"], device["d"]
        straps.append((center(s)[0] - 0.2, s[1], center(s)[0] + 0.2))
        x_spine = center(d)[0]
        spines[net] = metal(M2, x_spine - 0.2, d[1], x_spine + 0.2, sum(tracks[-1][net]) / 2 + 0.2)
        for pair_tracks in tracks:
            node(x_spine, sum(pair_tracks[net]) / 2, M2, M3)
        x += device.part.size[0] + EXIT + 0.9

    # tracks and lanes, each from its first via to its last
    for k, pair_tracks in enumerate(tracks):
        for net, (low, high) in pair_tracks.items():
            ends = [x for x, pair_index in stubs[net] if pair_index == k]
            ends.append(x_riser if net == "PGATE" else center(spines[net])[0])
            metal(M3, min(ends) - 0.2, low, max(ends) + 0.2, high)
    lane_rects = {}
    for net, (low, high) in lanes.items():
        lane_rects[net] = metal(M3, min(reach[net]) - 0.2, low, max(reach[net]) + 0.2, high)

    # substrate ring
    (rx0, ry0, rx1, ry1), _ = tap_ring(straps)
    left, right = rx0 - 1.0, rx1 + 1.0

    # iref and pd out to the left edge on their lanes
    for net in ("IREF", "PD"):
        lane = lane_rects[net]
        lane_rects[net] = metal(M3, left, lane[1], lane[2], lane[3])

    # outputs and vdd out to the right edge between the two track bands, over the spines on metal3
    middle = (max(high for _, high in tracks[0].values()) + min(low for low, _ in tracks[1].values())) / 2
    exits = {}
    for i, net in enumerate(EXITS):
        y = middle + (i - len(EXITS) / 2) * 1.0
        x = center(spines[net])[0]
        node(x, y, M2, M3)
        exits[net] = metal(M3, x - 0.2, y - 0.2, right, y + 0.2)

    # vdd: metal1 to metal2 on each source strip, metal2 to topmetal1 on a band over it, topmetal1 columns on top
    x_stack = x_riser + 0.5
    bands = []
    for low, high in strips:
        supply_stack((x_stack, low, x1 + 0.5, high), M1, M2)
        y_band = (low + high) / 2
        bands.append(y_band)
        supply_stack((x_stack, y_band - BAND / 2, x1 + 0.5, y_band + BAND / 2), M2, TM1)
    y_pin = bands[1]
    span = right - x_stack
    count = math.ceil((span + SLOT) / (COLUMN + SLOT))
    width = (span - (count - 1) * SLOT) / count
    for k in range(count):
        x = x_stack + k * (width + SLOT)
        metal(TM1, x, bands[0] - BAND / 2, x + width, bands[-1] + BAND / 2)
    metal(TM1, x_stack, y_pin - PIN / 2, right, y_pin + PIN / 2)
    vdd_pin = (right - 2.0, y_pin - PIN / 2, right, y_pin + PIN / 2)

    # vdd markers: the pin, the left end of each strip, and the inverter's source
    marker("bias.vdd.pin", right - 1.0, y_pin)
    x_far = center(first_sources[0][1])[0]
    marker("bias.vdd.left", x_far, y_pin)
    for k in (0, 1, 3):
        name, s = first_sources[k]
        marker(f"bias.vdd.row{k}_{name}", x_far, center(s)[1])
    x_inverter = center(invp["s"])[0]
    marker("bias.vdd.inverter_turn", x_inverter, y_pin)
    marker("bias.vdd.inverter_strip", x_inverter, sum(strips[0]) / 2)
    marker("bias.vdd.xinvp", x_inverter, center(invp["s"])[1])

    # vss: one stack from the ring up to the sources of the nmos pair, its topmetal1 down to the bottom edge
    s0, s1 = mn0["s"], mn1["s"]
    supply_stack((s0[0], ry0 - 0.92, s1[2], s0[3]), M1, TM1)
    vss_pin = metal(TM1, s0[0], ry0 - 1.0, s1[2], s0[3])
    x0_source, x1_source, y_source = center(s0)[0], center(s1)[0], center(s0)[1]
    marker("bias.vss.pin", x0_source, ry0 - 0.5)
    marker("bias.vss.xmn0", x0_source, y_source)
    marker("bias.vss.turn", x1_source, ry0 - 0.5)
    marker("bias.vss.xmn1", x1_source, y_source)

    # ports at the edges, and the inner nets by name for the testbenches' probes
    label(TM1, "VDD", vdd_pin)
    label(TM1, "VSS", vss_pin)
    for net in ("IREF", "PD"):
        label(M3, net, (left, lane_rects[net][1], left + 1.5, lane_rects[net][3]))
    for net in OUTPUTS:
        label(M3, net, (right - 1.5, exits[net][1], right, exits[net][3]))
    for net in ("PGATE", "NREF", "PDB"):
        net_label(M3, net, lane_rects[net])


if __name__ == "__main__":
    main()
