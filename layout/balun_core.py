#!/usr/bin/env python3
import sys

import draw
from draw import M1, M2, M3, M4, M5, TM1, VIA, capacitor, center, label, metal, mos, node, place, resistor, snap, stack, \
    tap_ring, via_array

# sizes in um, as in ip/balun_core.sp
MOS = {
    "xmcg": dict(w=112.5, l=0.22, ng=45),
    "xmcgr": dict(w=7.5, l=0.22, ng=3),
    "xmcs": dict(w=189, l=0.13, ng=54),
    "xmcsr": dict(w=21, l=0.13, ng=6),
    "xmcas": dict(w=151.2, l=0.19, ng=56),
    "xmcasr": dict(w=16.2, l=0.19, ng=6),
    "xmcasb": dict(w=5.4, l=0.19, ng=2),
}
RESISTORS = {
    "load": ("rppd", 4, 2.14),
    "xrb": ("rppd", 4, 2.43),
    "xrbr": ("rppd", 1, 9.9),
    "xrcasb": ("rppd", 1, 9.09),
    "xrbcs": ("rhigh", 0.5, 10),
    "xrfil": ("rhigh", 0.5, 2),
}
CAPACITORS = {
    "xccs": (70, 70),
    "xctie": (40, 40),
    "xcgcg": (10, 10),
    "xcbcs": (20, 20),
}
CG_UNITS = 2  # load units in series in R_CG
CS_UNITS = 1  # load units in parallel in R_CS
DUMMIES = 1  # shorted load units at each end of the array
LOAD_NETS = {"cg": "CP", "cs": "CN"}  # output fed by R_CG's series string and by R_CS's parallel units


def main():
    top = draw.start("balun_core")
    parts = {name: mos(name, **size) for name, size in MOS.items()}
    parts.update({name: resistor(name, *sizes) for name, sizes in RESISTORS.items()})
    parts.update({name: capacitor(name, *sizes) for name, sizes in CAPACITORS.items()})
    layout(top, parts)
    draw.write({"IN": "INPUT", "CP": "OUTPUT", "CN": "OUTPUT", "IBCS": "INPUT", "IBCG": "INPUT", "IBCAS": "INPUT"})


def load_pattern():
    """The load array from left to right: R_CS units spread evenly among the R_CG units, dummies at the ends."""
    total = CG_UNITS + CS_UNITS
    slots = {round((i + 0.5) * total / CS_UNITS - 0.5) for i in range(CS_UNITS)}
    inner = ["cs" if i in slots else "cg" for i in range(total)]
    return ["dummy"] * DUMMIES + inner + ["dummy"] * DUMMIES


def layout(top, parts):
    lane_vbcs = (0.2, 0.6)  # Metal3
    lane_ibcas = (0.9, 1.3)  # Metal4
    lane_ibcs = (-0.6, -0.2)  # Metal4, drawn after the tap ring, which it would push down
    lane_vdd = (3.0, 4.0)  # Metal5, drawn after the tap ring, which it would push right
    pitch = parts["load"].size[0] + 1.0
    gcs_drops = []

    # cs stack and its replica stack, with xmcasb on xrcasb to the left
    rcasb, casb = parts["xrcasb"], parts["xmcasb"]
    cs, cas = parts["xmcs"], parts["xmcas"]
    csr, casr = parts["xmcsr"], parts["xmcasr"]
    y_cs = 2.4
    y_cas = y_cs + cs.size[1] + 1.45
    x_rcasb = 0.6
    x_casb = x_rcasb + rcasb.size[0] + 1.4
    x_cs = x_casb + casb.size[0] + 1.6
    res_casb = place(rcasb, x_rcasb, y_cs - 0.3)
    mcasb = place(casb, x_casb, y_cas)
    mcs = place(cs, x_cs, y_cs)
    mcas = place(cas, x_cs, y_cas)
    x_r = x_cs + max(cs.size[0], cas.size[0]) + 1.0
    mcsr = place(csr, x_r, y_cs)
    mcasr = place(casr, x_r, y_cs + csr.size[1] + 1.45)

    # x: drains of the cs devices into the sources of the cascodes
    for lower, upper in ((mcs, mcas), (mcsr, mcasr)):
        d, s = lower["d"], upper["s"]
        x0, x1 = max(d[0], s[0]), min(d[2], s[2])
        y0, y1 = max(d[1], s[1]), min(d[3], s[3])
        via_array(top, VIA[M1], x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05, 0.19, 0.22)

    # vss from the sources down to the ring
    vss_straps = []
    for device in (mcs, mcsr):
        s = device["s"]
        count = max(1, int((s[2] - s[0]) // 5))
        for i in range(count):
            x = s[0] + (i + 0.5) * (s[2] - s[0]) / count
            vss_straps.append((x - 0.2, s[1], x + 0.2))

    # yb from xrcasb into xmcasb
    head, source = res_casb["b"], mcasb["s"]
    x_yb = x_casb - 1.0
    metal(M1, head[0], head[1], x_yb + 0.15, head[3])
    metal(M1, x_yb - 0.15, source[1], x_yb + 0.15, head[3])
    metal(M1, x_yb - 0.15, source[1], source[0] + 0.5, source[3])
    a = res_casb["a"]
    vss_straps.append((a[0], a[1], a[2]))

    # ibcas through the three cascode gates
    gate, drain = mcasb["g"], mcasb["d"]
    x_diode = x_casb - 0.4
    node(x_diode, center(gate)[1], M1, M2)
    metal(M1, x_diode, gate[1], gate[0] + 0.1, gate[3])
    metal(M2, x_diode - 0.2, center(gate)[1], x_diode + 0.2, drain[3])
    metal(M2, x_diode - 0.2, drain[1], drain[0] + 0.3, drain[3])
    x_ibcs = x_r + max(csr.size[0], casr.size[0]) + 0.6
    x_ibcas = x_ibcs + 0.8
    metal(M1, gate[2] - 0.1, gate[1], x_ibcas + 0.2, gate[3])
    y_gate = center(mcasr["g"])[1]
    node(x_ibcas, y_gate, M1, M3)
    metal(M3, x_ibcas - 0.15, sum(lane_ibcas) / 2, x_ibcas + 0.15, y_gate)
    node(x_ibcas, sum(lane_ibcas) / 2, M3, M4)

    # gcs from the left end of the cs gate bus up to the bottom plate of xccs
    g = mcs["g"]
    gcs_x = x_cs - 0.8
    metal(M1, gcs_x - 0.2, g[1], g[0], g[3])
    node(gcs_x, center(g)[1], M1, M5)
    gcs_drops.append((gcs_x, center(g)[1]))

    # ibcs: replica cascode drain, replica cs gate and the filter resistor
    rfil, rbcs = parts["xrfil"], parts["xrbcs"]
    x_rfil = x_ibcas + 0.7
    gate = mcsr["g"]
    head = rfil.ports["b"]
    res_fil = place(rfil, x_rfil, center(gate)[1] - center(head)[1])
    metal(M1, gate[0], gate[1], res_fil["b"][2], gate[3])
    d = mcasr["d"]
    metal(M2, d[0], d[1], x_ibcs + 0.15, d[3])
    metal(M2, x_ibcs - 0.15, center(gate)[1], x_ibcs + 0.15, d[3])
    node(x_ibcs, center(gate)[1], M1, M2)

    # vbcs: both rhigh ends down to their lane
    res_bcs = place(rbcs, x_rfil + 1.4, 2.0)
    a_fil, a_bcs = res_fil["a"], res_bcs["a"]
    x_vbcs = center(a_fil)[0]
    metal(M1, x_vbcs - 0.2, sum(lane_vbcs) / 2, x_vbcs + 0.2, a_fil[3])
    metal(M1, x_vbcs - 0.2, a_bcs[1], a_bcs[2], a_bcs[3])
    node(x_vbcs, sum(lane_vbcs) / 2, M1, M3)

    # gcs at the other end of xrbcs
    b = res_bcs["b"]
    node(center(b)[0], center(b)[1], M1, M5)
    gcs_drops.append(center(b))

    # common-gate device, turned so that its drain bus faces the loads and its source bus faces xccs
    cg, cgr = parts["xmcg"], parts["xmcgr"]
    y_cg = 9.9
    units = load_pattern()
    x_arr = x_rfil + 1.4 + rbcs.size[0] + 1.5
    x_rb = x_arr + (len(units) - 1) * pitch + parts["load"].size[0] + 1.0
    rb = parts["xrb"]
    x_cg = x_rb + rb.size[0] + 1.0
    mcg = place(cg, x_cg, y_cg, turned=True)
    x_cgr = x_cg + cg.size[0] + 1.0
    mcgr = place(cgr, x_cgr, y_cg, turned=True)

    # loads
    unit = parts["load"]
    y_load = y_cg + 0.08
    placed = [place(unit, x_arr + i * pitch, y_load) for i in range(len(units))]
    cs_units = [p for p, kind in zip(placed, units) if kind == "cs"]
    dummies = [p for p, kind in zip(placed, units) if kind == "dummy"]

    # lanes to the drain buses, cp under the heads and level with the cg drain bus, cn over the band
    heads_bottom = min(p["a"][1] for p in placed)
    heads_top = max(p["b"][3] for p in placed)
    link = (heads_top + 0.3, heads_top + 0.7)
    cn_low = max(mcas["d"][3], mcasr["d"][3], res_bcs["b"][3], link[1]) + 0.35
    under = (mcg["d"][1], mcg["d"][3])
    drains = {"CP": mcg["d"], "CN": mcas["d"]}
    lanes = {"CP": under, "CN": (cn_low, cn_low + 0.4)}
    middle = (placed[0]["a"][0] + placed[-1]["a"][2]) / 2
    toward = {net: 1 if center(drain)[0] > middle else -1 for net, drain in drains.items()}

    # r_cg from vdd, so that its free end is the unit nearest the device that it feeds
    string = [p for p, kind in zip(placed, units) if kind == "cg"]
    string.sort(key=lambda p: toward[LOAD_NETS["cg"]] * p.x)

    # vdd on Metal4 over the bottom heads
    vdd_heads = [p["a"] for p in cs_units + dummies] + [string[0]["a"]]
    for head in vdd_heads:
        stack(head, M1, M4)
    head = vdd_heads[0]
    vdd_bus = metal(M4, min(h[0] for h in vdd_heads), head[1] - 0.15, max(h[2] for h in vdd_heads), head[3] + 0.15)

    # dummies shorted end to end
    for p in dummies:
        stack(p["b"], M1, M2)
        x, _ = center(p["a"])
        metal(M2, x - 0.5, p["a"][1], x + 0.5, p["b"][3])

    # r_cg in series, linked alternately over the top and the bottom heads
    # the top links run above the heads, so that they cross the r_cs head of cn instead of lying on it
    for k in range(len(string) - 1):
        left, right = sorted(string[k:k + 2], key=lambda p: p.x)
        side = "b" if k % 2 == 0 else "a"
        stack(left[side], M1, M3)
        stack(right[side], M1, M3)
        if side == "b":
            for head in (left[side], right[side]):
                x, _ = center(head)
                metal(M3, x - 0.5, head[1], x + 0.5, link[1])
            metal(M3, center(left[side])[0] - 0.5, link[0], center(right[side])[0] + 0.5, link[1])
        else:
            for head in (left[side], right[side]):
                metal(M3, head[0], under[0], head[2], head[3])
            metal(M3, left[side][0], under[0], right[side][2], under[1])

    # cp and cn from the ends of their loads into the drain buses
    # an end that faces away from its lane turns into the gap beside its unit on the side of the
    # device, because a straight run would cross the unit's other head
    ends = {"cg": [(string[-1], "b" if len(string) % 2 else "a")], "cs": [(p, "b") for p in cs_units]}
    gaps = {}
    for load, net in LOAD_NETS.items():
        drain, lane, step = drains[net], lanes[net], toward[net]
        below = lane[1] < heads_bottom
        runs = []
        for p, side in ends[load]:
            head = p[side]
            stack(head, M1, M2)
            x, _ = center(head)
            if (side == "a") != below:
                x = snap(x + step * pitch / 2)
                if gaps.setdefault(x, net) != net:
                    sys.exit(f"load array {units}: CP and CN would share the gap at x = {x:.3f}")
                metal(M2, center(head)[0], head[1], x + 0.15 * step, head[3])
            if below:
                metal(M2, x - 0.15, lane[0], x + 0.15, head[3])
            else:
                metal(M2, x - 0.15, head[1], x + 0.15, lane[1])
            runs.append(x)
        far = min(runs) if step > 0 else max(runs)
        near = drain[0] if step > 0 else drain[2]
        if lane[1] < drain[1] or lane[0] > drain[3]:
            drop = near + 2.0 * step
            metal(M2, drop - 0.15, min(drain[1], lane[0]), drop + 0.15, max(drain[3], lane[1]))
            metal(M2, far - 0.15 * step, lane[0], drop + 0.15 * step, lane[1])
        else:
            metal(M2, far - 0.15 * step, lane[0], near + 0.5 * step, lane[1])

    # r_b from the cg source bus down to the ring
    res_b = place(rb, x_rb, center(mcg["s"])[1] - center(rb.ports["b"])[1])
    source = mcg["s"]
    metal(M1, center(res_b["b"])[0], source[1], source[0] + 0.5, source[3])
    a = res_b["a"]
    vss_straps.append((center(a)[0] - 0.5, a[1], center(a)[0] + 0.5))

    # in up to the top plate of xccs
    x_in, y_in = center(res_b["b"])
    stack(res_b["b"], M1, M2)
    node(x_in, y_in, M2, TM1)

    # ibcg: cg gate bus into the replica, whose drain and gate meet beside it
    gate, gate_r = mcg["g"], mcgr["g"]
    metal(M1, gate[2] - 0.5, gate[1], gate_r[0] + 0.5, gate[3])
    x_ibcg = mcgr["d"][2] + 0.7
    metal(M1, gate_r[0], gate_r[1], x_ibcg + 0.2, gate_r[3])
    d = mcgr["d"]
    metal(M2, d[0], d[1], x_ibcg + 0.2, d[3])
    metal(M2, x_ibcg - 0.2, d[1], x_ibcg + 0.2, center(gate_r)[1] + 0.2)
    node(x_ibcg, center(gate_r)[1], M1, M4)

    # sr: replica source into xrbr, whose other end goes to the ring
    rbr = parts["xrbr"]
    source = mcgr["s"]
    res_br = place(rbr, x_ibcg + 1.0, center(source)[1] - center(rbr.ports["b"])[1])
    metal(M1, source[0], source[1], res_br["b"][2], source[3])
    a = res_br["a"]
    vss_straps.append((a[0], a[1], a[2]))

    # ibcas lane from the cascode gates to the far side of xrbr
    x_ibcas_up = res_br["b"][2] + 1.0
    metal(M4, x_ibcas - 0.2, lane_ibcas[0], x_ibcas_up + 0.2, lane_ibcas[1])

    # capacitors above the band, with the stacks to their plates just under them
    band_top = top.bounding_box()[1][1]
    y_node = band_top - 0.3
    mim_y = band_top + 1.2
    for x, y in gcs_drops:
        metal(M5, x - 0.25, y, x + 0.25, mim_y + 1.0)
    ccs, ctie, cgcg, cbcs = parts["xccs"], parts["xctie"], parts["xcgcg"], parts["xcbcs"]
    cap_cs = place(ccs, 0.6, mim_y + 0.6)
    x_caps = max(cap_cs["bot"][2] + 2.0, x_in + 3.3) + 0.6
    cap_tie = place(ctie, x_caps, mim_y + 0.6)
    gap = cap_tie["bot"][3]
    cap_gcg = place(cgcg, x_caps, gap + 4.6)
    cap_bcs = place(cbcs, cap_gcg["bot"][2] + 2.6, gap + 4.6)

    # ibcg into the bottom plate of xctie and on to the top plate of xcgcg
    metal(M4, x_ibcg - 0.2, center(gate_r)[1], x_ibcg + 0.2, y_node)
    node(x_ibcg, y_node, M4, M5)
    metal(M5, x_ibcg - 0.25, y_node, x_ibcg + 0.25, mim_y + 1.0)
    x_gcg, y_gap = center(cap_gcg["top"])[0], gap + 1.6
    metal(M5, x_gcg - 0.31, gap - 1.0, x_gcg + 0.31, y_gap)
    node(x_gcg, y_gap, M5, TM1)

    # ibcas up to the top plate of xctie
    metal(M4, x_ibcas_up - 0.2, lane_ibcas[0], x_ibcas_up + 0.2, y_node)
    node(x_ibcas_up, y_node, M4, TM1)

    # vbcs lane to xcbcs, past xctie
    x_vbcs_up = cap_tie["bot"][2] + 1.0
    metal(M3, x_vbcs - 0.2, lane_vbcs[0], x_vbcs_up + 0.2, lane_vbcs[1])
    metal(M3, x_vbcs_up - 0.2, lane_vbcs[0], x_vbcs_up + 0.2, y_gap)
    node(x_vbcs_up, y_gap, M3, TM1)

    # top plates
    for x, y, rect in ((x_in, y_in, cap_cs["top"]), (x_ibcas_up, y_node, cap_tie["top"]),
                       (x_gcg, y_gap, cap_gcg["top"]), (x_vbcs_up, y_gap, cap_bcs["top"])):
        metal(TM1, x - 0.82, y - 0.82, x + 0.82, rect[1] + 1.64)
        metal(TM1, min(x - 0.82, rect[2] - 2.0), rect[1], max(x + 0.82, rect[0] + 2.0), rect[1] + 1.64)

    # tap ring
    (rx0, ry0, rx1, ry1), vss_side = tap_ring(vss_straps)

    # bottom plates of the decoupling capacitors to the ring
    for cap in (cap_gcg, cap_bcs):
        plate = cap["bot"]
        x, _ = center(plate)
        metal(M5, x - 1.0, plate[3] - 0.5, x + 1.0, ry1 + 0.9)
        stack((x - 1.0, ry1 + 0.1, x + 1.0, ry1 + 0.9), M1, M5)

    # pins on the edges that face their routes, drawn after the ring so that it keeps its size
    edges = [snap(value) for point in top.bounding_box() for value in point]
    left, bottom, right, _ = edges

    # in on TopMetal1 from the top plate of xccs to the left edge
    plate = cap_cs["top"]
    y_in = plate[3] - 3.0
    metal(TM1, left, y_in - 1.0, plate[0] + 1.0, y_in + 1.0)
    label(TM1, "IN", (left, y_in - 1.0, left + 2.0, y_in + 1.0))

    # cp down from the left end of the cg drain bus
    d = mcg["d"]
    metal(M2, d[0], bottom, d[0] + 0.3, d[3])
    label(M2, "CP", (d[0], bottom, d[0] + 0.3, bottom + 2.0))

    # cn from the right end of the cascode drain bus into the gap before the replica stack and down,
    # clear of x under the cascode's source bus and of the replicas' buses
    d = mcas["d"]
    x_cn = (d[2] + mcasr["d"][0]) / 2
    y_cn = center(d)[1]
    metal(M2, d[2] - 0.3, y_cn - 0.15, x_cn + 0.15, y_cn + 0.15)
    metal(M2, x_cn - 0.15, bottom, x_cn + 0.15, y_cn + 0.15)
    label(M2, "CN", (x_cn - 0.15, bottom, x_cn + 0.15, bottom + 2.0))

    # vdd down beside the loads and under the band to the right edge
    x = vdd_bus[0]
    stack((x, vdd_bus[1], x + 1.0, vdd_bus[3]), M4, M5)
    metal(M5, x, lane_vdd[0], x + 1.0, vdd_bus[3])
    metal(M5, x, lane_vdd[0], right, lane_vdd[1])
    label(M5, "VDD", (right - 2.0, lane_vdd[0], right, lane_vdd[1]))

    # ibcas: its lane on to the right edge, past the vbcs riser
    metal(M4, x_ibcas_up, lane_ibcas[0], right, lane_ibcas[1])
    label(M4, "IBCAS", (right - 2.0, lane_ibcas[0], right, lane_ibcas[1]))

    # ibcs down to a lane of its own under the others
    y_ibcs = sum(lane_ibcs) / 2
    metal(M2, x_ibcs - 0.15, y_ibcs, x_ibcs + 0.15, center(mcsr["g"])[1])
    node(x_ibcs, y_ibcs, M2, M4)
    metal(M4, x_ibcs - 0.2, lane_ibcs[0], right, lane_ibcs[1])
    label(M4, "IBCS", (right - 2.0, lane_ibcs[0], right, lane_ibcs[1]))

    # ibcg on Metal5 over the ibcas and vbcs risers
    y_ibcg = (center(gate_r)[1] + y_node) / 2
    node(x_ibcg, y_ibcg, M4, M5)
    metal(M5, x_ibcg, y_ibcg - 0.3, right, y_ibcg + 0.3)
    label(M5, "IBCG", (right - 2.0, y_ibcg - 0.3, right, y_ibcg + 0.3))

    # vss on three sides of the ring, each clear of the pins above it
    label(M1, "VSS", vss_side)
    y = (ry0 + ry1) / 2
    label(M1, "VSS", (rx1 + 0.08, y - 1.0, rx1 + 0.92, y + 1.0))
    x = (rx0 + rx1) / 2
    label(M1, "VSS", (x - 1.0, ry0 - 0.92, x + 1.0, ry0 - 0.08))

    grown = [snap(value) for point in top.bounding_box() for value in point]
    if grown != edges:
        sys.exit(f"balun_core: the pins moved the edges from {edges} to {grown}")


if __name__ == "__main__":
    main()
