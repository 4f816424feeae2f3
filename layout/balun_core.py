#!/usr/bin/env python3
import sys

import draw
from draw import M1, M2, M3, M4, M5, TM1, VIA, capacitor, center, label, marker, metal, mos, mos_with_plates, node, \
    place, resistor, snap, stack, supply_stack, tap_ring, via_array

# sizes in um, as in ip/balun_core.sp
MOS = {
    "xmcg": dict(w=112.5, l=0.22, ng=45),
    "xmcgr": dict(w=7.5, l=0.22, ng=3),
    "xmcs": dict(w=189, l=0.13, ng=54),
    "xmcsr": dict(w=39.24, l=0.13, ng=12),
    "xmcas": dict(w=162, l=0.19, ng=60),
    "xmcasr": dict(w=32.4, l=0.19, ng=12),
    "xmcasb": dict(w=5.4, l=0.19, ng=2),
}
# the devices that carry the cg or cs current: bus heights such that each bus carries it on one metal, the length of
# the drain strips strapped from their upper ends, and the drain bus's clearance over the gate bus; the cg source bus
# is Metal1 alone, since Metal2 over it couples IN to the cg drain and to xctie, and the cg and cascode drain buses
# lie over their gate buses, which keeps CP off the supply fields and CN low in the band, away from xccs
BUSES = {
    "xmcg": dict(source_bus=1.7, drain_bus=1.5, column=0.34, clearance=-0.46, doubled=False),
    "xmcs": dict(source_bus=0.45, drain_bus=0.5, column=0.34, doubled=False),
    "xmcas": dict(source_bus=0.45, drain_bus=2.2, column=0.75, clearance=-0.76),
}
RESISTORS = {
    "load": ("rppd", 4, 2.14),
    "xrcs": ("rppd", 4.2, 2.14),  # R_CS: the load unit 5 % wider, so that it tracks R_CG's units
    "xrb": ("rppd", 4, 2.43),
    "xrbr": ("rppd", 1, 9.9),
    "xrcasb": ("rppd", 1, 8.95),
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
SERIES = {"cg": CG_UNITS, "cs": 1}  # units in series and in parallel of each load
PARALLEL = {"cg": 1, "cs": CS_UNITS}

LINK_WIDTH = 1.7  # Metal1 bridge of a link over the bodies, wide enough for cg on Metal1 alone
BRIDGE_CLEARANCE = 0.45  # from the bridge to a head that carries an output
VSS_STRIP = 3.9  # height of the vss TopMetal1 along the bottom edge, under the vdd TopMetal1
# the capacitors stand this much higher than 1.2 um over the band, which the tap ring absorbs, since it rounds the top
# up to the next um
LIFT = 0.59


def main():
    top = draw.start("balun_core")
    parts = {name: mos_with_plates(name, **size, **BUSES[name]) if name in BUSES else mos(name, **size)
             for name, size in MOS.items()}
    parts.update({name: resistor(name, *sizes) for name, sizes in RESISTORS.items()})
    parts.update({name: capacitor(name, *sizes) for name, sizes in CAPACITORS.items()})
    layout(top, parts)
    draw.write({"IN": "INPUT", "CP": "OUTPUT", "CN": "OUTPUT", "IBCS": "INPUT", "IBCG": "INPUT", "IBCAS": "INPUT"})


def load_pattern():
    """The load array from left to right: R_CS units spread evenly among the R_CG units, dummies at the ends.

    With one R_CS unit between two R_CG units, R_CS sits at the centroid of R_CG, so that a linear gradient along the
    array cancels in the balance of gm_CS R_CS against gm_CG R_CG.
    """
    total = CG_UNITS + CS_UNITS
    slots = {round((i + 0.5) * total / CS_UNITS - 0.5) for i in range(CS_UNITS)}
    inner = ["cs" if i in slots else "cg" for i in range(total)]
    return ["dummy"] * DUMMIES + inner + ["dummy"] * DUMMIES


def load_heads(units, toward):
    """The net on each head, keyed (unit, side): a series string runs from VDD on the bottom head of the unit farthest
    from its device to the unit nearest it, linked alternately over the top and the bottom heads."""
    heads = {}
    other = {"a": "b", "b": "a"}
    for i, kind in enumerate(units):
        if kind == "dummy":
            heads[(i, "a")] = heads[(i, "b")] = "VDD"
    for kind, net in LOAD_NETS.items():
        members = sorted((i for i, k in enumerate(units) if k == kind), key=lambda i: toward[net] * i)
        for start in range(0, len(members), SERIES[kind]):
            string = members[start:start + SERIES[kind]]
            side = "a"
            links = [f"{net}M" if len(members) == SERIES[kind] == 2 else f"{net}M{start}.{k}"
                     for k in range(len(string) - 1)]
            for k, i in enumerate(string):
                heads[(i, side)] = "VDD" if k == 0 else links[k - 1]
                side = other[side]
                heads[(i, side)] = net if k == len(string) - 1 else links[k]
    return heads


def room(placed, heads, k, net):
    """The rows between unit k's heads that a bridge of link net may take: clear of a head on VDD or on the link by
    the Metal1 space beside a line wider than 0.3 um (M1.e), which the bridge is, and of one that carries an output by
    BRIDGE_CLEARANCE, since Metal1 beside an output's head couples to it."""
    margin = {end: 0.22 if heads[(k, end)] in ("VDD", net) else BRIDGE_CLEARANCE for end in "ab"}
    return placed[k]["a"][3] + margin["a"], placed[k]["b"][1] - margin["b"]


def bridge(placed, heads, i, j, net):
    """The Metal1 bridge of link net from unit i to unit j over the units between them: its bottom and top, at the
    bottom of the rows that those units leave, and the height at which it meets the columns over units i and j."""
    rows = [room(placed, heads, k, net) for k in range(i + 1, j)]
    low = max(below for below, _ in rows)
    high = low + LINK_WIDTH
    if high > min(above for _, above in rows):
        sys.exit(f"no room for the bridge of {net} between the heads")
    meet = max([low] + [room(placed, heads, k, net)[0] for k in (i, j)])
    return low, high, (meet + high) / 2


def landing(rect):
    """Metal1 and Metal2 over rect, joined by Via1 cuts 0.22 um apart across and 0.29 um apart up, which puts one column
    more on a unit's head than the spacing of supply_stack."""
    x0, y0, x1, y1 = rect
    metal(M1, *rect)
    metal(M2, *rect)
    via_array(draw.top, VIA[M1], x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05, 0.19, 0.22, 0.29)


def layout(top, parts):
    lane_vbcs = (0.2, 0.6)  # Metal3, where the vbcs stack meets it
    lane_ibcas = (0.9, 1.3)  # Metal4, where the ibcas stack and the IBCAS pin meet it
    lane_ibcs = (-0.6, -0.2)  # Metal4, at the IBCS pin
    # the three lanes run under the supply fields at these heights, drawn after the tap ring, which they would push
    # down; the ibcs and ibcas lanes on Metal4 are wider than 0.39 um and keep 0.24 um apart (Mn.e)
    low_ibcs, low_vbcs, low_ibcas = (-1.93, -1.53), (-1.9, -1.5), (-1.29, -0.89)
    gcs_drops = []

    # cs stack and its replica stack, with xmcasb on xrcasb to the left, low in the band, which keeps the cascode's
    # drain bus (cn) away from xccs
    rcasb, casb = parts["xrcasb"], parts["xmcasb"]
    cs, cas = parts["xmcs"], parts["xmcas"]
    csr, casr = parts["xmcsr"], parts["xmcasr"]
    y_cs = 1.9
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

    # xr: drains of the replica cs device into the sources of its cascode; the main pair meets on its Metal2 buses
    d, s = mcsr["d"], mcasr["s"]
    x0, x1 = max(d[0], s[0]), min(d[2], s[2])
    y0, y1 = max(d[1], s[1]), min(d[3], s[3])
    via_array(top, VIA[M1], x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05, 0.19, 0.22)

    # yb from xrcasb into xmcasb
    head, source = res_casb["b"], mcasb["s"]
    x_yb = x_casb - 1.0
    metal(M1, head[0], head[1], x_yb + 0.15, head[3])
    metal(M1, x_yb - 0.15, source[1], x_yb + 0.15, head[3])
    metal(M1, x_yb - 0.15, source[1], source[0] + 0.5, source[3])
    a = res_casb["a"]
    vss_straps = [(a[0], a[1], a[2])]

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
    # the replica cascode stands lower by the difference of the two cs finger widths; its gate bus joins the line
    g_r = mcasr["g"]
    metal(M1, g_r[0], min(g_r[1], gate[1]), g_r[2], max(g_r[3], gate[3]))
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

    # vbcs: both rhigh ends down to their lane; xrbcs stands low enough for the cn lane to pass over its gcs stack
    res_bcs = place(rbcs, x_rfil + 1.4, 1.5)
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
    unit_parts = [parts["xrcs"] if kind == "cs" else parts["load"] for kind in units]
    x_units = [x_arr + sum(u.size[0] + 1.0 for u in unit_parts[:i]) for i in range(len(units))]
    x_end = x_units[-1] + unit_parts[-1].size[0]
    x_rb = x_end + 1.0
    rb = parts["xrb"]
    x_cg = x_rb + rb.size[0] + 1.0
    mcg = place(cg, x_cg, y_cg, turned=True)
    x_cgr = x_cg + cg.size[0] + 1.0
    mcgr = place(cgr, x_cgr, y_cg, turned=True)

    # loads
    middle = (x_arr + x_end) / 2
    drains = {"CP": mcg["d"], "CN": mcas["d"]}
    toward = {net: 1 if center(drain)[0] > middle else -1 for net, drain in drains.items()}
    heads = load_heads(units, toward)
    y_load = y_cg + 0.08
    placed = [place(u, x, y_load) for u, x in zip(unit_parts, x_units)]
    heads_bottom = min(p["a"][1] for p in placed)
    heads_top = max(p["b"][3] for p in placed)

    # lanes: cp under the heads, as high as the cg drain bus reaches beside the cg gate bus, and cn over them, 1.75 um of
    # Metal2 for the cs current; the cn lane is the top of the band, so that the capacitors and the IN pin keep their
    # place
    lane_cp = (mcg["g"][1] - 1.34, mcg["g"][1] - 0.24)
    lane_cn = (heads_top - 0.15, heads_top + 1.6)
    zone_top = heads_bottom - 0.35

    # dummies shorted end to end over their bodies
    for i, kind in enumerate(units):
        if kind == "dummy":
            p = placed[i]
            x, _ = center(p["a"])
            metal(M1, x - 0.5, p["a"][1], x + 0.5, p["b"][3])

    # series links: neighbours on Metal1 and Metal2 over the top heads, or on Metal1 level with the bottom heads;
    # units with others between them are joined by a Metal1 bridge over the bodies, between the rows of heads, so
    # that the outputs of the units between keep their straight way out
    links = {}
    bridges = []
    for (i, side), net in heads.items():
        if net not in ("VDD", "CP", "CN"):
            links.setdefault(net, []).append((i, side))
    for net, ends in links.items():
        (i, side), (j, _) = sorted(ends)
        first, last = placed[i][side], placed[j][side]
        if j > i + 1:
            low, high, y_bridge = bridge(placed, heads, i, j, net)
            metal(M1, first[2], low, last[0], high)
            for k in (i, j):
                below, _ = room(placed, heads, k, net)
                head = placed[k][side]
                metal(M1, head[0], min(head[1], below), head[2], max(head[3], high))
            bridges.append((first[0], last[2]))
            links[net] = (center(first), center(last), y_bridge)
            continue
        if side == "b":
            supply_stack((first[0], first[1], last[2], lane_cn[1]), M1, M2)
        else:
            metal(M1, first[0], first[1], last[2], last[3])
        links[net] = (center(first), center(last), None)

    # outputs: a head on the side of its lane lands in it, any other turns into the gap beside its unit on the side of
    # its device, on Metal3 where a bridge spans the gap and down onto the lane there
    outputs = {net: sorted(i for (i, side), n in heads.items() if n == net) for net in ("CP", "CN")}
    lane_ends = {"CP": [], "CN": []}
    risers = []
    for net, indices in outputs.items():
        step = toward[net]
        for i in indices:
            side = next(side for side in "ab" if heads[(i, side)] == net)
            head = placed[i][side]
            if net == "CN" and side == "b":
                landing((head[0], head[1], head[2], lane_cn[1]))
                lane_ends[net] += [head[0], head[2]]
            elif net == "CP" and side == "a":
                landing((head[0], lane_cp[0], head[2], head[3]))
                lane_ends[net] += [head[0], head[2]]
            else:
                x = snap(center(head)[0] + step * (unit_parts[i].size[0] + 1.0) / 2)
                level = M3 if any(x0 < x < x1 for x0, x1 in bridges) else M2
                stack(head, M1, level)
                metal(level, center(head)[0], head[1] - 0.05, x + 0.25 * step, head[3] + 0.05)
                lane = lane_cp if net == "CP" else lane_cn
                metal(level, x - 0.25, min(lane[0], head[1] - 0.05), x + 0.25, max(lane[1], head[3] + 0.05))
                if level == M3:
                    stack((x - 0.25, lane[0], x + 0.25, lane[1]), M2, M3)
                risers.append((net, x))
                lane_ends[net] += [x - 0.25, x + 0.25]

    # cn: a riser from the right end of the cascode drain bus and a lane over the replicas to the r_cs heads
    d = mcas["d"]
    x_join = d[2] - 3.0
    far = max(lane_ends["CN"])
    metal(M2, x_join, d[3] - 0.1, d[2], lane_cn[0] + 0.1)
    metal(M2, x_join, lane_cn[0], far, lane_cn[1])

    # cp: a lane from the left end of the cg drain bus under the dummy and r_b to the r_cg heads
    x_cp = min(lane_ends["CP"])
    metal(M2, x_cp, lane_cp[0], drains["CP"][0] + 1.0, lane_cp[1])

    # r_b with its top head at the foot of the cg source bus, which runs on over the head on Metal1 alone
    source = mcg["s"]
    res_b = place(rb, x_rb, source[1] - rb.ports["b"][1])
    b = res_b["b"]
    metal(M1, b[0], source[1], source[0] + 0.1, source[3])

    # in up to the top plate of xccs from the middle of the bus over the head
    x_in, y_in = center(b)
    y_up = center(source)[1]
    node(x_in, y_up, M1, TM1)

    # ibcg: cg gate bus into the replica, whose drain and gate meet beside it
    gate, gate_r = mcg["g"], mcgr["g"]
    metal(M1, gate[2] - 0.5, gate[1], gate_r[0] + 0.5, gate[3])
    x_ibcg = mcgr["d"][2] + 0.7
    metal(M1, gate_r[0], gate_r[1], x_ibcg + 0.2, gate_r[3])
    d = mcgr["d"]
    metal(M2, d[0], d[1], x_ibcg + 0.2, d[3])
    metal(M2, x_ibcg - 0.2, d[1], x_ibcg + 0.2, center(gate_r)[1] + 0.2)
    node(x_ibcg, center(gate_r)[1], M1, M4)

    # sr: replica source into xrbr, whose other end goes to vss beside it
    rbr = parts["xrbr"]
    source = mcgr["s"]
    res_br = place(rbr, x_ibcg + 1.0, center(source)[1] - center(rbr.ports["b"])[1])
    metal(M1, source[0], source[1], res_br["b"][2], source[3])

    x_ibcas_up = res_br["b"][2] + 1.0

    # capacitors above the band, whose top is the cn lane (the cg source bus reaches a little higher), with the stacks
    # to their plates just under them
    band_top = lane_cn[1]
    y_node = band_top - 0.3
    mim_y = band_top + 1.2 + LIFT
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

    # vbcs up past xctie to xcbcs
    x_vbcs_up = cap_tie["bot"][2] + 1.0
    metal(M3, x_vbcs_up - 0.2, lane_vbcs[0], x_vbcs_up + 0.2, y_gap)
    node(x_vbcs_up, y_gap, M3, TM1)

    # top plates
    for x, y, rect in ((x_in, y_up, cap_cs["top"]), (x_ibcas_up, y_node, cap_tie["top"]),
                       (x_gcg, y_gap, cap_gcg["top"]), (x_vbcs_up, y_gap, cap_bcs["top"])):
        metal(TM1, x - 0.82, y - 0.82, x + 0.82, rect[1] + 1.64)
        metal(TM1, min(x - 0.82, rect[2] - 2.0), rect[1], max(x + 0.82, rect[0] + 2.0), rect[1] + 1.64)

    # tap ring
    (rx0, ry0, rx1, ry1), _ = tap_ring(vss_straps)

    # bottom plates of the decoupling capacitors to the ring
    for cap in (cap_gcg, cap_bcs):
        plate = cap["bot"]
        x, _ = center(plate)
        metal(M5, x - 1.0, plate[3] - 0.5, x + 1.0, ry1 + 0.9)
        stack((x - 1.0, ry1 + 0.1, x + 1.0, ry1 + 0.9), M1, M5)

    # supplies and pins, drawn after the ring so that it keeps its size
    edges = [snap(value) for point in top.bounding_box() for value in point]
    left, bottom, right, _ = edges
    ring_low = ry0 - 0.92
    x_cn = (mcas["d"][2] + mcasr["d"][0]) / 2
    rb_a = res_b["a"]
    x_drop = x_rb - 0.5

    # the band under the heads: vss on TopMetal1 along the bottom over a Metal5 floor, vdd on TopMetal1 above it from
    # the pin to the loads, and full stacks from over the bias lanes up, for vdd under the array as far as the cp drop
    # in the gap before r_b and for vss beyond it, under r_b, the cg device and its replica; the stacks keep 2 um from
    # the cp drop and 2.6 um under the cp lane, only 1.8 um under r_b to keep its strap short, and 0.6 um from the
    # bias lanes and the tap ring, since they are wider than 10 um (M1.f, Mn.f)
    zone_bottom = lane_ibcas[1] + 0.3
    tm1_vss = bottom + VSS_STRIP
    tm1_low = tm1_vss + 1.64
    tm1_top = lane_cp[0] - 1.3
    stack_top = lane_cp[0] - 2.6
    near_top = lane_cp[0] - 1.8
    vss_end = rb_a[2] + 0.02
    field_low = low_ibcas[1] + 0.6

    # vdd field: under the bottom heads that take vdd, and on under the cp unit below the lane; Metal1 to Metal4 reach
    # down over the bias lanes but beside the vbcs stack, Metal5 starts above the vss floor, and Metal2 and up stop
    # short of a cp riser in a gap of the array
    zone_x0 = x_ibcas + 0.62
    zone_m1_x0 = x_arr - 1.3
    fed = [i for i, kind in enumerate(units) if kind != "dummy" and heads[(i, "a")] == "VDD"]
    zone_m1_x1 = placed[max(fed)]["a"][2]
    zone_x1 = min([zone_m1_x1] + [x - 0.75 for net, x in risers if net == "CP"])
    covered = [i for i, p in enumerate(placed) if p["a"][0] < zone_m1_x1]
    if all(heads[(i, "a")] == "VDD" for i in covered):
        # every bottom head over the field takes vdd, so the field takes them in
        zone_top = max(placed[i]["a"][3] for i in covered)
    reach = x_drop - 2.0
    deep = x_vbcs + 0.55
    m5_low = max(zone_bottom, tm1_vss + 0.21)
    # the vss Metal5 floor under the TopMetal1 strip stops 0.24 um under the vdd Metal5, both wider than 0.39 um (Mn.e)
    floor_top = m5_low - 0.24
    supply_stack((zone_m1_x0, field_low, zone_x1, zone_top), M1, M3)
    supply_stack((deep, field_low, zone_m1_x0 - 0.25, zone_top), M2, M3)
    supply_stack((zone_x0, zone_bottom, deep - 0.25, zone_top), M2, M3)
    supply_stack((zone_x1 + 0.3, field_low, reach, stack_top), M1, M3)
    for rect in ((deep, field_low, zone_x1, zone_top), (zone_x0, zone_bottom, deep - 0.25, zone_top),
                 (zone_x1 + 0.3, field_low, reach, stack_top)):
        supply_stack(rect, M3, M4)
    supply_stack((zone_x0, m5_low, zone_x1, zone_top), M4, M5)
    supply_stack((zone_x1 + 0.3, m5_low, reach, stack_top), M4, M5)
    for level in (M2, M3, M4):
        metal(level, zone_x0, zone_bottom, zone_x1, zone_top)
        metal(level, deep, field_low, reach, stack_top)
    metal(M1, zone_m1_x0, field_low, zone_m1_x1, zone_top)
    metal(M1, zone_m1_x0, field_low, reach, stack_top)
    metal(M5, zone_x0, m5_low, reach, stack_top)
    supply_stack((zone_x0, tm1_low, zone_x1, zone_top), M5, TM1)
    supply_stack((zone_x1 + 0.3, tm1_low, reach, stack_top), M5, TM1)
    tied = []
    for i, p in enumerate(placed):
        head = p["a"]
        if heads[(i, "a")] == "VDD" and head[2] <= zone_m1_x1 + 1e-6:
            metal(M1, head[0], min(zone_top, head[1]) - 0.1, head[2], head[3])
        elif heads[(i, "a")] == "VDD":
            tied.append(head)

    # vss: stacks under the cs device, xrcasb and the cs replica, apart around the cn drop and joined from Metal4 up;
    # TopMetal1 from the pin along the bottom to r_b, over a Metal5 floor into the vss field, and over the lower half
    # of the cs devices
    block = (rx0 - 0.92, ring_low, x_cn - 2.0, mcs["s"][1] - 0.25)
    beside = (x_cn + 1.5, ring_low, x_ibcs - 0.58, mcsr["s"][1])
    over = y_cs + cs.size[1] / 2
    supply_stack(block, M1, M4)
    supply_stack(beside, M1, M4)
    supply_stack((block[0], ring_low, beside[2], block[3]), M4, TM1)
    for level in (M1, M2):
        metal(level, mcs["s"][0] - 0.24, block[3] - 0.1, block[2], mcs["s"][1])
    metal(TM1, left + 1.03, bottom, zone_x0 - 1.64, mcs["s"][1] + 0.45)
    metal(TM1, left + 1.03, bottom, block[2], over)
    metal(TM1, beside[0], bottom, zone_x0 - 1.64, over)
    metal(TM1, zone_x0 - 1.7, bottom, vss_end, tm1_vss)
    supply_stack((zone_x0 + 1.0, ring_low, vss_end, floor_top), M5, TM1)
    # the macro's vss trunk comes up left of the buffer, which starts under x = 19.7
    label(TM1, "VSS", (left + 1.03, bottom, 17.0, bottom + 2.0))

    # vss field from beyond the cp pin to the cg replica's resistor, raised under r_b, from where a Metal1 strap runs up
    # across the cp lane into r_b's bottom head, clear of the cg device's gate bus; the raised part stands clear of the
    # cp turn to the pin, and the replica's resistor is joined on Metal1
    a = res_br["a"]
    field = (mcg["d"][0] + 1.0, bottom + 2.25, a[0] - 0.4, stack_top)
    near = (x_drop + 2.0, bottom + 3.05, field[0] - 0.3, near_top)
    supply_stack(field, M1, M5)
    supply_stack(near, M1, M5)
    for level in (M1, M2, M3, M4):
        metal(level, near[2] - 0.1, near[1], field[0] + 0.1, field[3])
    metal(M5, near[0], ring_low, field[2], field[3])
    metal(M1, near[0] - 1.0, near[3] - 0.1, mcg["g"][0] - 0.2, rb_a[3])
    metal(M1, field[2] - 0.1, field[1], a[2], a[3])

    # vdd on TopMetal1 from the pin under the cg device, over the vss field, the cp lane and r_b's bottom head to the
    # vdd field, and over the lower ends of the load bodies; clear of the IN stack on r_b
    vdd_high = heads_bottom + 0.85
    metal(TM1, zone_x0, tm1_low, vss_end + 1.64, vdd_high)
    metal(TM1, zone_m1_x0, tm1_low, x_in - 0.82 - 1.64, vdd_high)
    metal(TM1, vss_end + 1.64, bottom, right, tm1_top)
    # the pin spans all of this TopMetal1 on the right edge, so that the macro's landing on its trunk leaves no notch
    high = metal(TM1, right - 2.0, tm1_top - 0.1, right, y_node - 0.82 - 1.66)[3]
    label(TM1, "VDD", (right - 2.0, bottom, right, high))

    # dummies beyond the vdd field's heads go to vss through r_b's bottom head beside them, which keeps supply metal
    # off the cp lane
    for head in tied:
        metal(M1, head[2] - 0.2, min(head[1], rb_a[1]), rb_a[0] + 0.2, max(head[3], rb_a[3]))

    # markers of the supply paths and of the straps that carry cg or cs; a path leaves its field's stack at the top,
    # where the strap to its head starts
    y_vdd = (tm1_low + tm1_top) / 2
    marker("balun_core.vdd.pin", right - 1.0, y_vdd)
    for kind in ("cs", "cg"):
        i = next(i for i, k in enumerate(units) if k == kind and heads[(i, "a")] == "VDD")
        x, y = center(placed[i]["a"])
        marker(f"balun_core.vdd.{kind}_turn", x, y_vdd)
        marker(f"balun_core.vdd.{kind}", x, zone_top - 0.25)
        marker(f"balun_core.vdd.{kind}_head", x, y)

    y_vss = bottom + 1.03
    marker("balun_core.vss.pin", 16.0, y_vss)
    marker("balun_core.vss.cs", center(mcs["s"])[0], y_vss)
    marker("balun_core.vss.csr", center(mcsr["s"])[0], y_vss)
    x, y = center(res_casb["a"])
    marker("balun_core.vss.casb_stack", x, y_vss)
    marker("balun_core.vss.casb", x, y)
    x, y = center(rb_a)
    marker("balun_core.vss.rb_drop", x, y_vss)
    marker("balun_core.vss.rb_zone", x, near_top - 0.25)
    marker("balun_core.vss.rb", x, y)
    x, y = center(a)
    x_stack = field[2] - 1.0
    marker("balun_core.vss.rbr_turn", x_stack, y_vss)
    marker("balun_core.vss.rbr_stack", x_stack, y)
    marker("balun_core.vss.rbr", x, y)

    x_d, y_d = center(mcs["d0"])
    marker("balun_core.x.cs", x_d, y_d)
    marker("balun_core.x.cas", x_d, center(mcas["s"])[1])

    y_lane = sum(lane_cn) / 2
    x_d, y_d = center(mcas["d0"])
    y_bus = center(mcas["d"])[1]
    x_rise = (x_join + mcas["d"][2]) / 2
    marker("balun_core.cn.cas", x_d, y_d)
    marker("balun_core.cn.bus", x_d, y_bus)
    marker("balun_core.cn.rise", x_rise, y_bus)
    marker("balun_core.cn.lane", x_rise, y_lane)
    if heads[(outputs["CN"][0], "b")] == "CN":
        marker("balun_core.cn.head", center(placed[outputs["CN"][0]]["b"])[0], y_lane)

    y_cp = (max(drains["CP"][1], lane_cp[0]) + lane_cp[1]) / 2
    x_d, y_d = center(max(mcg[key] for key in cg.ports if key[0] == "d" and key[1:].isdigit()))
    marker("balun_core.cp.cg", x_d, y_d)
    marker("balun_core.cp.bus", x_d, y_cp)
    if heads[(outputs["CP"][-1], "a")] == "CP":
        marker("balun_core.cp.head", center(placed[outputs["CP"][-1]]["a"])[0], y_cp)

    x_s, y_s = mcg["s"][2] - 0.5, center(mcg["s"])[1]
    marker("balun_core.in.cg", x_s, y_s)
    marker("balun_core.in.rb", x_in, y_s)
    marker("balun_core.in.head", x_in, y_in)

    for net, ((x_first, y_first), (x_last, y_last), y_bridge) in links.items():
        name = f"balun_core.{net.lower()}"
        if y_bridge is not None:
            marker(f"{name}.first", x_first, y_first)
            marker(f"{name}.turn", x_first, y_bridge)
            marker(f"{name}.back", x_last, y_bridge)
            marker(f"{name}.last", x_last, y_last)

    # in on TopMetal1 from the top plate of xccs to its pin on the left edge, which the lift leaves in place
    plate = cap_cs["top"]
    y_pin = plate[3] - LIFT - 3.0
    metal(TM1, left, y_pin - 1.0, plate[0] + 1.0, y_pin + 1.0)
    label(TM1, "IN", (left, y_pin - 1.0, left + 2.0, y_pin + 1.0))

    # cp down the gap before r_b and along the bias lanes to its pin under the left end of the cg drain bus, so that
    # it parts neither supply's field
    d = mcg["d"]
    jog = low_ibcas[1] + 0.25
    metal(M2, x_drop - 0.15, jog, x_drop + 0.15, lane_cp[1])
    metal(M2, x_drop - 0.15, jog, d[0] + 0.3, jog + 0.3)
    metal(M2, d[0], bottom, d[0] + 0.3, bottom + 2.0)
    label(M2, "CP", (d[0], bottom, d[0] + 0.3, bottom + 2.0))

    # cn from the right end of the cascode drain bus into the gap before the replica stack and down,
    # clear of x under the cascode's source bus and of the replicas' buses
    d = mcas["d"]
    y_cn = center(d)[1]
    metal(M2, d[2] - 0.3, y_cn - 0.15, x_cn + 0.15, y_cn + 0.15)
    metal(M2, x_cn - 0.15, bottom, x_cn + 0.15, y_cn + 0.15)
    label(M2, "CN", (x_cn - 0.15, bottom, x_cn + 0.15, bottom + 2.0))

    # ibcas down from its stack to its lane under the fields, up the riser to xctie and on to the right edge
    metal(M4, x_ibcas - 0.2, low_ibcas[0], x_ibcas + 0.2, lane_ibcas[1])
    metal(M4, x_ibcas - 0.2, low_ibcas[0], x_ibcas_up + 0.2, low_ibcas[1])
    metal(M4, x_ibcas_up - 0.2, low_ibcas[0], x_ibcas_up + 0.2, lane_ibcas[1])
    metal(M4, x_ibcas_up, lane_ibcas[0], right, lane_ibcas[1])
    label(M4, "IBCAS", (right - 2.0, lane_ibcas[0], right, lane_ibcas[1]))

    # vbcs down from its stack to its lane under the fields and up the riser
    metal(M3, x_vbcs - 0.2, low_vbcs[0], x_vbcs + 0.2, lane_vbcs[1])
    metal(M3, x_vbcs - 0.2, low_vbcs[0], x_vbcs_up + 0.2, low_vbcs[1])
    metal(M3, x_vbcs_up - 0.2, low_vbcs[0], x_vbcs_up + 0.2, lane_vbcs[1])

    # ibcs down to the lowest lane, and up to its pin at the right edge
    y_ibcs = sum(low_ibcs) / 2
    x_turn = right - 2.6
    metal(M2, x_ibcs - 0.15, y_ibcs, x_ibcs + 0.15, center(mcsr["g"])[1])
    node(x_ibcs, y_ibcs, M2, M4)
    metal(M4, x_ibcs - 0.2, low_ibcs[0], x_turn + 0.2, low_ibcs[1])
    metal(M4, x_turn - 0.2, low_ibcs[0], x_turn + 0.2, lane_ibcs[1])
    metal(M4, x_turn - 0.2, lane_ibcs[0], right, lane_ibcs[1])
    label(M4, "IBCS", (right - 2.0, lane_ibcs[0], right, lane_ibcs[1]))

    # ibcg on Metal5 over the ibcas and vbcs risers
    y_ibcg = (center(gate_r)[1] + y_node) / 2
    node(x_ibcg, y_ibcg, M4, M5)
    metal(M5, x_ibcg, y_ibcg - 0.3, right, y_ibcg + 0.3)
    label(M5, "IBCG", (right - 2.0, y_ibcg - 0.3, right, y_ibcg + 0.3))

    grown = [snap(value) for point in top.bounding_box() for value in point]
    if grown != edges:
        sys.exit(f"balun_core: the supplies or pins moved the edges from {edges} to {grown}")


if __name__ == "__main__":
    main()
