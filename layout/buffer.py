#!/usr/bin/env python3
import math

import gdstk

import draw
from draw import M1, M2, M3, M4, M5, TM1, VIA, CUTS, Part, capacitor, center, draw_pcell, label, marker, metal, mos, \
    net_label, node, place, ptap, resistor, strapped_mos, supply_stack, tap_ring, um, via_array

# sizes in um, as in ip/buffer.sp; the n side is drawn as the mirror image of the p side
MOS = {"xmref": dict(w=2.8, l=0.13, ng=1)}
FOLLOWER = dict(w=65.1, l=0.13, ng=7)
SINK = dict(w=114.8, l=0.13, ng=41)
RESISTORS = {
    "xrgp": ("rhigh", 0.5, 10),
    "xrsp": ("rppd", 12, 0.65),
    "xrref": ("rppd", 0.5, 1.32),
}
CAPACITORS = {"xccp": (30, 30)}
ISOLBOX = dict(w=9, l=14.2)
WELL = 1.05  # width of the isolbox's NWell ring
RPPD_END = 0.61  # reach of an rppd's implants beyond its body
HOLE_X = -32.265  # left edge of the p side's isolated p-well
Y_FOLLOWER = 10.0  # bottom of the follower's fingers
STRAP = 2.6  # height of the outp strap and of the sink's drain bus where the strap enters, for 4.6 mA on Metal2
STEPS = 6  # the sink's drain bus narrows in steps along the sink as its current falls
SINK_MA = 4.6  # the sink's current at its worst corner (sink in layout/supply/currents.toml)
METAL2_MA = 2.0  # the LEF's DC current density of Metal2, mA/um
DRAIN_TAIL = 1.25  # reach of the follower's drain strips below its fingers, for four more Via1 rows on each
DRAIN_BLOCK = 5.38  # width of the follower's vdd stack beside its isolbox
# bottom of the vdd stacks beside and under the box; above -7 um, so that the tap ring and the leaf's bounds stay put
VDD_BASE = -7.0
OUTP_CLEAR = 3.0  # space from the vdd stack under the box to the outp strap and lane
# origin of the coupling capacitor over the vdd stacks; any higher and the tap ring, with the leaf's top edge, moves up
CAP_LIFT = 2.05
# the trunk's upper edge sets most of the inputs' capacitance to vdd, and its lower edge adds to the outputs'
TRUNK_GAP = 5.4  # from the coupling plates down to the trunk
TRUNK_CLEAR = 0.5  # from the outp strap up to the trunk
VDD_PIN = 16.0  # height of each vdd pin, the height of the macro's join
# middle of the vdd pins and level of the supply paths along the trunk; the macro centres its join here, and the join
# must also meet the macro's far decoupling plate, which bounds this level from below at about 17.2 um
VDD_LEVEL = 18.0
VSS_DEPTH = 6.0  # height of the vss stack under each degeneration resistor
VSS_PIN = 10.0  # length of the vss pin along the bottom edge


def main():
    top = draw.start("buffer")
    parts = {name: mos(name, **size) for name, size in MOS.items()}
    parts["xmfp"] = strapped_mos("xmfp", **FOLLOWER, source_plate=True, drain_bus=2.4, drain_tail=DRAIN_TAIL)
    parts["xmsp"] = strapped_mos("xmsp", **SINK, drain_bus=0.8)
    parts.update({name: resistor(name, *sizes) for name, sizes in RESISTORS.items()})
    parts.update({name: capacitor(name, *sizes) for name, sizes in CAPACITORS.items()})
    # the pcell's l runs along x, so the box is drawn 9 um wide and 14.2 um tall to hold the follower's
    # fingers upright; its well areas and perimeters are those of ip/buffer.sp
    box = draw_pcell("xisop", "isolbox", {"w": um(ISOLBOX["l"]), "l": um(ISOLBOX["w"]), "cont_ring": "O"})
    parts["xisop"] = Part(box, {}, (ISOLBOX["w"] - 2 * WELL, ISOLBOX["l"] - 2 * WELL))
    parts["tap"] = ptap("xtapp", 0.5, parts["xmfp"].size[1] + 0.5)
    layout(top, parts)
    draw.write({"INP": "INPUT", "INN": "INPUT", "OUTP": "OUTPUT", "OUTN": "OUTPUT", "IBBUF": "INPUT"})


def mirror(polygons, references):
    """Copies everything drawn after the first `polygons` polygons and `references` references about the axis x = 0."""
    top = draw.top
    for polygon in top.polygons[polygons:]:
        top.add(polygon.copy().mirror((0, 0), (0, 1)))
    for reference in top.references[references:]:
        x, y = reference.origin
        top.add(gdstk.Reference(reference.cell, (-x, y), rotation=math.pi - reference.rotation,
                                x_reflection=not reference.x_reflection))


def flipped(rect):
    x0, y0, x1, y1 = rect
    return (-x1, y0, -x0, y1)


def port(level, text, rect):
    label(level, text, rect)
    net_label(level, text, rect)


def metals(rect, low, high):
    for level in range(low, high + 1):
        metal(level, *rect)


def side(parts, x_sink):
    """The p side, left of the axis. Returns the points and rectangles that the shared wires, pins and markers need."""
    fol, sink, gate_res, sink_res, cap = (parts[name] for name in ("xmfp", "xmsp", "xrgp", "xrsp", "xccp"))
    found = {}

    # isolbox with the follower upright in it and a tap to its well on the sink's side
    hole_width, hole_height = parts["xisop"].size
    hole = (HOLE_X, Y_FOLLOWER - 1.175, HOLE_X + hole_width, Y_FOLLOWER - 1.175 + hole_height)
    outer = (hole[0] - WELL, hole[1] - WELL, hole[2] + WELL, hole[3] + WELL)
    place(parts["xisop"], hole[0], hole[1])
    mfol = place(fol, hole[0] + 1.0, Y_FOLLOWER)
    fx0, fx1 = mfol.x, mfol.x + fol.size[0]
    tap = place(parts["tap"], fx1 + 0.5, Y_FOLLOWER - 0.55)
    found["follower"] = (fx0, fx1)

    # outp: the source plate down to a strap on Metal2 and Metal3 that runs under the ring to the sink's drain bus
    lower = mfol["d2"]
    strap = (fx0, lower[1] - 0.4 - STRAP, x_sink + 0.5, lower[1] - 0.4)
    metal(M3, fx0, strap[1], fx1, Y_FOLLOWER)
    metals(strap, M2, M3)
    via_array(draw.top, VIA[M2], strap[0] + 0.05, strap[1] + 0.05, strap[2] - 0.05, strap[3] - 0.05, 0.19, 0.29, 0.22)
    found["strap"] = strap
    found["lane"] = (hole[2] + 0.1, hole[2] + 0.7)

    # the box's ring and the tap join outp on Metal1 below the fingers
    tie_x = tap.x + 0.25
    metal(M1, tie_x - 0.08, hole[1] - 0.5, tie_x + 0.08, tap.y + 0.3)
    metal(M1, hole[0], strap[3] - 0.6, hole[2], hole[1] - 0.4)
    via_array(draw.top, VIA[M1], fx0 + 0.05, strap[3] - 0.55, hole[2] - 0.05, strap[3] - 0.05, 0.19, 0.29, 0.22)

    # sink, its drain bus level with the strap, and its degeneration under its source bus
    msink = place(sink, x_sink, strap[1] - sink.size[1] - 0.6)
    width = sink.size[0]
    for step in range(STEPS):
        need = 1.1 * SINK_MA / METAL2_MA * (1 - step / STEPS)
        x0, x1 = x_sink + width * step / STEPS, x_sink + width * (step + 1) / STEPS
        metal(M2, x0, strap[1], x1, strap[1] + max(0.8, min(STRAP, math.ceil(need * 10) / 10)))
    s = msink["s"]
    res = place(sink_res, center(s)[0] - sink_res.size[0] / 2, s[1] - 0.3 - sink_res.size[1] - RPPD_END)
    head = res["b"]
    metal(M1, x_sink, head[1], x_sink + width, s[3])
    found["sink"] = msink
    found["sp"] = s
    found["sp_head"] = head
    found["vss_head"] = res["a"]

    # vss: a full stack from Metal1 to TopMetal1 under the degeneration's lower head
    bottom = res["a"]
    # its left edge on the 10 nm grid, so that the arrays' cuts snap evenly
    found["vss"] = (round(found["lane"][1] + 1.0, 2), bottom[3] - VSS_DEPTH, -0.9, bottom[3])
    supply_stack(found["vss"], M1, TM1)

    # vdd: the follower's drain buses, above and below its fingers, joined on Metal2 to Metal5 to a column left of
    # the box that runs down into a stack under the box, clear of the outp strap and lane; the arrays stand in
    # separate rectangles 0.3 um apart, so that no two cuts come closer than their space
    # Metal5 stays off the box, since a vdd plate over the outp plate there adds about 0.7 fF to outp
    upper, block_right = mfol["d"], outer[0] - 0.3
    column = (block_right - DRAIN_BLOCK, VDD_BASE, block_right, upper[3])
    under = (column[0], VDD_BASE, found["lane"][0] - OUTP_CLEAR, strap[1] - OUTP_CLEAR)
    supply_stack(column, M2, M5)
    supply_stack((block_right + 0.3, VDD_BASE, under[2], under[3]), M2, M5)
    metals((block_right - 0.1, VDD_BASE, block_right + 0.3, under[3]), M2, M5)
    supply_stack((block_right + 0.3, upper[1], fx0 - 0.3, upper[3]), M2, M5)
    supply_stack(upper, M2, M5)
    metals((block_right - 0.1, upper[1], fx1, upper[3]), M2, M5)
    supply_stack((block_right + 0.3, lower[1], fx0 - 0.3, lower[3]), M2, M4)
    metal(M2, block_right - 0.1, lower[1], fx0 + 0.1, lower[3])
    metals((block_right - 0.1, lower[1], fx0 - 0.3, lower[3]), M3, M4)
    found["column"] = column
    found["under"] = under
    found["upper"] = upper
    found["source"] = mfol["s"]

    # gp: the gate bus out to a stack inside the box, up to the coupling plate on Metal5
    gate = mfol["g"]
    x_gp, y_gp = fx1 + 1.45, upper[1] + 0.7
    found["gp"] = metal(M1, gate[0], gate[1], x_gp + 0.2, gate[3])
    metal(M1, x_gp - 0.2, gate[1], x_gp + 0.2, y_gp)
    node(x_gp, y_gp, M1, M5)

    # gate resistor right of the box, gp at its upper head and vdd at its lower one
    rgate = place(gate_res, outer[2] + 0.7, y_gp - center(gate_res.ports["b"])[1])
    x_rgp = center(rgate["b"])[0]
    node(x_rgp, y_gp, M1, M5)
    metal(M5, x_gp, y_gp - 0.31, x_rgp, y_gp + 0.31)
    a = rgate["a"]
    x_vdd, y_vdd = a[2] + 0.9, Y_FOLLOWER + 2.0
    metal(M1, a[0], a[1], x_vdd + 0.2, a[3])
    metal(M1, x_vdd - 0.2, a[1], x_vdd + 0.2, y_vdd)
    node(x_vdd, y_vdd, M1, TM1)

    # coupling capacitor over the row; the plate stands over its own follower, away from the axis, so that the two
    # inputs barely couple
    mcap = place(cap, hole[0] - 3.5, upper[3] + CAP_LIFT)
    metal(M5, x_gp - 0.25, y_gp, x_gp + 0.25, upper[3] + 2.0)
    found["plate"] = mcap["top"]
    return found


def layout(top, parts):
    ref, ref_res, sink = parts["xmref"], parts["xrref"], parts["xmsp"]
    x_sink = -ref.size[0] / 2 - 1.2 - sink.size[0]

    # p side, then its mirror image for the n side
    polygons, references = len(top.polygons), len(top.references)
    p = side(parts, x_sink)
    mirror(polygons, references)

    # sink reference on the axis, on xrref, its lower head on Metal1 into both vss stacks
    y_sink = p["sink"].y
    mref = place(ref, -ref.size[0] / 2, y_sink)
    s = mref["s"]
    rref = place(ref_res, -ref_res.size[0] / 2, s[1] - 0.3 - ref_res.size[1] - RPPD_END)
    head = rref["b"]
    metal(M1, head[0], head[1], head[2], s[3])
    vss = p["vss"]
    ref_head = rref["a"]
    metal(M1, vss[2], vss[1], -vss[2], ref_head[3])

    # ibbuf: both sink gates through the reference gate, and the reference drain down to them on either side
    gate = p["sink"]["g"]
    drain = mref["d"]
    ibbuf_gate = metal(M1, gate[2] - 0.1, gate[1], -gate[2] + 0.1, gate[3])
    for x in (-1.0, 1.0):
        node(x, center(gate)[1], M1, M2)
        metal(M2, x - 0.2, center(gate)[1], x + 0.2, drain[3])
    metal(M2, -1.2, drain[1], 1.2, drain[3])

    # tap ring, joined to both vss stacks
    (rx0, ry0, rx1, ry1), _ = tap_ring([(vss[0], vss[1], vss[2]), (-vss[2], vss[1], -vss[0])])
    edge_low, edge_high, edge_left, edge_right = ry0 - 1.0, ry1 + 1.0, rx0 - 1.0, rx1 + 1.0

    # vdd trunk across the block on TopMetal1, from the outp strap up to a distance under the coupling plates, and the
    # vdd pins at the side edges
    t0, t1 = p["strap"][3] + TRUNK_CLEAR, p["plate"][1] - TRUNK_GAP
    metal(TM1, edge_left, t0, edge_right, t1)
    vdd_pin = (edge_left, VDD_LEVEL - VDD_PIN / 2, edge_left + 2.0, VDD_LEVEL + VDD_PIN / 2)
    polygons, references = len(top.polygons), len(top.references)
    vdd_edge(p, rx0, edge_left, t0, t1, vdd_pin)
    mirror(polygons, references)

    # vss trunk under the degenerations
    metal(TM1, vss[0], vss[1], -vss[0], vss[3])
    vss_pin = (-VSS_PIN / 2, edge_low, VSS_PIN / 2, edge_low + 2.0)
    metal(TM1, vss_pin[0], edge_low, vss_pin[2], vss[1])

    # signal pins out to the edges
    lane = p["lane"]
    outp = metal(M2, lane[0], edge_low, lane[1], p["strap"][1] + 0.5)
    metal(M2, -lane[1], edge_low, -lane[0], p["strap"][1] + 0.5)
    ibbuf = metal(M2, -0.2, edge_low, 0.2, drain[3])
    plate = p["plate"]
    inp = metal(TM1, plate[2] - 2.0, plate[3] - 1.0, plate[2], edge_high)
    metal(TM1, *flipped(inp))

    # ports, and the inner nets named as in the schematic
    pin = lambda rect: (rect[0], rect[1], rect[2], rect[1] + 2.0)
    port(TM1, "VSS", vss_pin)
    port(TM1, "VDD", vdd_pin)
    port(TM1, "VDD", flipped(vdd_pin))
    port(TM1, "INP", (inp[0], edge_high - 2.0, inp[2], edge_high))
    port(TM1, "INN", flipped((inp[0], edge_high - 2.0, inp[2], edge_high)))
    port(M2, "OUTP", pin(outp))
    port(M2, "OUTN", flipped(pin(outp)))
    port(M2, "IBBUF", pin(ibbuf))
    for text, rect in (("GP", p["gp"]), ("GN", flipped(p["gp"])), ("SP", p["sp"]), ("SN", flipped(p["sp"])), ("SR", s)):
        net_label(M1, text, rect)
    net_label(M1, "IBBUF", ibbuf_gate)

    markers(p, edge_left, edge_low, ref_head)


def vdd_edge(p, ring, edge, t0, t1, pin):
    """The p side's vdd beyond the stacks: the column widened over the tap ring, TopMetal1 down the edge and over the
    stacks, the pin, a tab of the trunk over the drain bus, and TopVia1 wherever TopMetal1 covers the stacks."""
    column, under, upper = p["column"], p["under"], p["upper"]
    # drawn after the ring, which is placed around everything drawn before it
    over_ring = (ring - 0.9, column[1], column[0] - 0.3, column[3])
    supply_stack(over_ring, M2, M5)
    metals((over_ring[2] - 0.1, column[1], column[0] + 0.1, column[3]), M2, M5)

    metal(TM1, edge, VDD_BASE, column[2], t0)
    metal(TM1, edge, VDD_BASE, under[2], under[3])
    metal(TM1, *pin)
    # the tab reaches the drain bus's lower edge, where the supply paths meet the whole vdd stack
    x_drain = drain_strip(p)
    metal(TM1, x_drain - 1.5, t1 - 0.1, x_drain + 1.5, upper[1] + 0.35)

    size, space, _, _, inset = CUTS[M5]
    for x0, y0, x1, y1 in ((over_ring[0], VDD_BASE, column[2], t1), (column[2], VDD_BASE, under[2], under[3])):
        via_array(draw.top, VIA[M5], x0 + inset, y0 + inset, x1 - inset, y1 - inset, size, space)


def drain_strip(p):
    """x of the middle of the follower's fourth strip, a drain."""
    return p["follower"][0] + 0.15 + 3 * 0.51


def markers(p, edge_left, edge_low, ref_head):
    """Points of the supply paths in layout/supply/buffer.toml, each side's under its own letter."""
    fx0, _ = p["follower"]
    x_drain = drain_strip(p)
    y_drain = p["upper"][1] + 0.1
    marker("buffer.vdd.pin", edge_left + 0.5, VDD_LEVEL)

    vss = p["vss"]
    y_vss = center(vss)[1]
    marker("buffer.vss.pin", 0, edge_low + 1.0)
    marker("buffer.vss.axis", 0, y_vss)
    marker("buffer.vss.ref_stack", vss[2] - 0.6, y_vss)
    marker("buffer.vss.ref_turn", vss[2] - 0.6, center(ref_head)[1])
    marker("buffer.vss.ref", 0, center(ref_head)[1])

    strap = p["strap"]
    y_strap = center(strap)[1]
    x_head = center(p["vss_head"])[0]
    x_source = fx0 + 1.0
    x_lane = sum(p["lane"]) / 2
    x_sink = p["sink"].x + 0.5
    for letter, sign, output, source in (("p", 1, "outp", "sp"), ("n", -1, "outn", "sn")):
        marker(f"buffer.vdd.trunk_{letter}", sign * x_drain, VDD_LEVEL)
        marker(f"buffer.vdd.follower_{letter}", sign * x_drain, y_drain)
        marker(f"buffer.vss.stack_{letter}", sign * x_head, y_vss)
        marker(f"buffer.vss.sink_{letter}", sign * x_head, center(p["vss_head"])[1])
        marker(f"buffer.{output}.source", sign * x_source, p["source"][3] - 0.5)
        marker(f"buffer.{output}.exit", sign * x_source, y_strap)
        marker(f"buffer.{output}.lane", sign * x_lane, y_strap)
        marker(f"buffer.{output}.sink", sign * x_sink, y_strap)
        marker(f"buffer.{source}.bus", sign * x_head, center(p["sp"])[1])
        marker(f"buffer.{source}.head", sign * x_head, center(p["sp_head"])[1])

if __name__ == "__main__":
    main()
