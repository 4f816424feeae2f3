#!/usr/bin/env python3
import math

import gdstk

import draw
from draw import M1, M2, M3, M5, TM1, VIA, Part, capacitor, center, draw_pcell, label, metal, mos, net_label, node, place, \
    ptap, resistor, stack, tap_ring, um, via_array

# sizes in um, as in ip/buffer.sp; the n side is drawn as the mirror image of the p side
MOS = {
    "xmfp": dict(w=65.1, l=0.13, ng=7),
    "xmsp": dict(w=114.8, l=0.13, ng=41),
    "xmref": dict(w=2.8, l=0.13, ng=1),
}
RESISTORS = {
    "xrgp": ("rhigh", 0.5, 10),
    "xrsp": ("rppd", 12, 0.65),
    "xrref": ("rppd", 0.5, 1.32),
}
CAPACITORS = {"xccp": (30, 30)}
ISOLBOX = dict(w=9, l=14.2)
WELL = 1.05  # width of the isolbox's NWell ring
RPPD_END = 0.61  # reach of an rppd's implants beyond its body


def main():
    top = draw.start("buffer")
    parts = {name: mos(name, **size) for name, size in MOS.items()}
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


def side(parts, y_sink, x_sink):
    """The p side, left of the axis. Returns the rectangles that the ring, the shared wires and the labels need."""
    fol, sink, gate_res, sink_res, cap = (parts[name] for name in ("xmfp", "xmsp", "xrgp", "xrsp", "xccp"))
    found = {}

    # sink, with its degeneration under its source bus
    msink = place(sink, x_sink, y_sink)
    s = msink["s"]
    res = place(sink_res, center(s)[0] - sink_res.size[0] / 2, s[1] - 0.3 - sink_res.size[1] - RPPD_END)
    head = res["b"]
    metal(M1, head[0], head[1], head[2], s[3])
    found["strap"] = res["a"]
    found["sink"] = msink

    # isolbox left of the sink, with the follower upright in it and a tap to its well on the sink's side
    hole_width, hole_height = parts["xisop"].size
    outer_x = x_sink - 1.5 - hole_width - 2 * WELL
    hole = (outer_x + WELL, WELL, outer_x + WELL + hole_width, WELL + hole_height)
    place(parts["xisop"], hole[0], hole[1])
    margin = (hole_height - (fol.size[1] + 0.75 + 1.2)) / 2
    mfol = place(fol, hole[0] + 1.0, hole[1] + margin + 0.75)
    tap = place(parts["tap"], mfol["s"][2] + 0.5, mfol["s"][1] + 0.25)

    # outp: source bus, well tap and ring, then up to the sink's drain bus and down to the pin
    source = mfol["s"]
    ring_right = hole[2] + 0.68
    metal(M1, source[2], source[1], ring_right, source[3])
    lane = (hole[2] + 0.1, hole[2] + 0.7)
    via_array(draw.top, VIA[M1], lane[0] + 0.05, source[1] + 0.05, ring_right - 0.05, source[3] - 0.05, 0.19, 0.22)
    drain = msink["d"]
    metal(M2, lane[0], source[1], lane[1], drain[3])
    metal(M2, lane[0], drain[1], drain[0] + 0.5, drain[3])
    found["outp_lane"] = lane
    found["outp_low"] = source[1]

    # gp: gate bus out to a stack beside the follower, up to the bottom plate of xccp on Metal5
    gate = mfol["g"]
    x_gp = hole[0] + 0.6
    found["gp"] = metal(M1, x_gp - 0.2, gate[1], gate[0] + 0.1, gate[3])
    node(x_gp, center(gate)[1], M1, M5)

    # vdd bus on Metal3 over the box, fed from the follower's drain bus
    y_vdd = (hole[3] + WELL + 0.5, hole[3] + WELL + 1.3)
    d = mfol["d"]
    metal(M2, d[0], d[1], d[2], y_vdd[1])
    stack((d[0], y_vdd[0], d[2], y_vdd[1]), M2, M3)

    # gate resistor left of the box, vdd at its top head and gp at its bottom head
    x_res = outer_x - 1.0 - 0.2 - gate_res.size[0]
    top_head = gate_res.ports["b"]
    rgate = place(gate_res, x_res, sum(y_vdd) / 2 - center(top_head)[1])
    x_vdd, y_head = center(rgate["b"])
    node(x_vdd, y_head, M1, M3)
    found["vdd_end"] = x_vdd
    x_rgp, y_rgp = center(rgate["a"])
    node(x_rgp, y_rgp, M1, M5)

    # coupling capacitor over the row, its bottom plate joined by both gp stacks
    y_plate = y_vdd[1] + 0.6
    # the plate stands over its own follower, away from the axis, so that the two inputs barely couple
    mcap = place(cap, min(x_gp, x_rgp) - 1.0, y_plate + 0.6)
    for x, y in ((x_gp, center(gate)[1]), (x_rgp, y_rgp)):
        metal(M5, x - 0.25, y, x + 0.25, y_plate + 1.0)
    found["plate"] = mcap["top"]
    found["vdd"] = y_vdd
    found["sp"] = s
    return found


def layout(top, parts):
    ref, ref_res, sink = parts["xmref"], parts["xrref"], parts["xmsp"]
    y_sink = RPPD_END + ref_res.size[1] + RPPD_END + 0.3 + 0.75
    x_sink = -ref.size[0] / 2 - 1.2 - sink.size[0]

    # p side, then its mirror image for the n side
    polygons, references = len(top.polygons), len(top.references)
    p = side(parts, y_sink, x_sink)
    mirror(polygons, references)
    straps = [(a[0], a[1], a[2]) for a in (p["strap"], flipped(p["strap"]))]

    # sink reference on the axis, on xrref
    mref = place(ref, -ref.size[0] / 2, y_sink)
    s = mref["s"]
    rref = place(ref_res, -ref_res.size[0] / 2, s[1] - 0.3 - ref_res.size[1] - RPPD_END)
    head = rref["b"]
    metal(M1, head[0], head[1], head[2], s[3])
    a = rref["a"]
    straps.append((a[0], a[1], a[2]))

    # ibbuf: both sink gates through the reference gate, and the reference drain down to them on either side
    gate = p["sink"]["g"]
    drain = mref["d"]
    ibbuf_gate = metal(M1, gate[2] - 0.1, gate[1], -gate[2] + 0.1, gate[3])
    for x in (-1.0, 1.0):
        node(x, center(gate)[1], M1, M2)
        metal(M2, x - 0.2, center(gate)[1], x + 0.2, drain[3])
    metal(M2, -1.2, drain[1], 1.2, drain[3])

    # tap ring, then the pins out to the block's edges, vdd across both sides and out at either end
    (rx0, ry0, rx1, ry1), vss_side = tap_ring(straps)
    edge_low, edge_high = ry0 - 1.0, ry1 + 1.0
    vdd = metal(M3, rx0 - 1.0, p["vdd"][0], rx1 + 1.0, p["vdd"][1])
    lane = p["outp_lane"]
    outp = metal(M2, lane[0], edge_low, lane[1], p["outp_low"])
    metal(M2, -lane[1], edge_low, -lane[0], p["outp_low"])
    ibbuf = metal(M2, -0.2, edge_low, 0.2, drain[3])
    plate = p["plate"]
    inp = metal(TM1, plate[2] - 2.0, plate[3] - 1.0, plate[2], edge_high)
    metal(TM1, *flipped(inp))

    # ports, and the inner nets named as in the schematic
    pin = lambda rect: (rect[0], rect[1], rect[2], rect[1] + 2.0)
    port(M1, "VSS", vss_side)
    port(M1, "VSS", flipped(vss_side))
    port(M3, "VDD", (vdd[0], vdd[1], vdd[0] + 2.0, vdd[3]))
    port(M3, "VDD", (vdd[2] - 2.0, vdd[1], vdd[2], vdd[3]))
    port(TM1, "INP", (inp[0], edge_high - 2.0, inp[2], edge_high))
    port(TM1, "INN", flipped((inp[0], edge_high - 2.0, inp[2], edge_high)))
    port(M2, "OUTP", pin(outp))
    port(M2, "OUTN", flipped(pin(outp)))
    port(M2, "IBBUF", pin(ibbuf))
    for text, rect in (("GP", p["gp"]), ("GN", flipped(p["gp"])), ("SP", p["sp"]), ("SN", flipped(p["sp"])), ("SR", s)):
        net_label(M1, text, rect)
    net_label(M1, "IBBUF", ibbuf_gate)


if __name__ == "__main__":
    main()
