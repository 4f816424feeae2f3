#!/usr/bin/env python3
import math
import sys

import gdstk

import draw
from draw import M1, M2, M3, M5, TM1, capacitor, label, metal, node, place, ptap, stack

LEAVES = ["clamp", "balun_core", "bias", "buffer"]
LEVELS = {layer: level for level, layer in draw.METAL.items()}

# sizes in um, as in ip/wiring.sp
CAPACITORS = {"xcleft": (30, 28), "xcright": (22, 28)}

GAP_RFIN = 4.0  # clamp to core, for the rfin tee
GAP_BUFFER = 5.0  # core to buffer, for the cp and cn runs
GAP_SIDE = 1.0  # between a leaf and a trunk or a jog
TRUNK = 3.0  # supply trunks, vdd on TopMetal1 and vss on Metal5
TRUNK_SPACE = 1.5
PITCH = 1.0  # metal2 jogs of the bias lines
SIGNAL = 0.5  # width of the cp and cn runs
RFIN = 2.0  # width of the rfin tee on TopMetal1
EDGE = 1.0  # wiring past a leaf's pin to the macro's edge
EDGE_TOLERANCE = 0.2  # a ring's metal stands about 0.1 um inside its cell's edge


class Leaf:
    """A leaf's top cell as read from its GDS, placed at (dx, dy) and mirrored about a vertical axis if asked."""

    def __init__(self, name):
        library = gdstk.read_gds(str(draw.OUT / f"{name}.gds"))
        cells = {cell.name: cell for cell in library.cells}
        if name not in cells:
            sys.exit(f"{name}.gds holds no cell {name}")
        self.cell = cells[name]
        # the leaves draw their PCells and ties under the same names, so each leaf's cells take its name first
        for cell in self.cell.dependencies(True):
            cell.name = f"{name}_{cell.name}"
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        self.box = (x0, y0, x1, y1)
        self.pins = {}
        for text in self.cell.labels:
            if text.texttype != draw.PIN:
                continue
            x, y = text.origin
            shapes = [p.bounding_box() for p in self.cell.polygons if p.layer == text.layer and p.datatype == draw.PIN]
            found = [(a, b, c, d) for (a, b), (c, d) in shapes if a <= x <= c and b <= y <= d]
            if not found:
                sys.exit(f"{name}: label {text.text} stands on no pin shape")
            self.pins.setdefault(text.text, []).append((LEVELS[text.layer], found[0]))
        self.name, self.dx, self.dy, self.mirrored = name, 0.0, 0.0, False

    def rect(self, rect):
        x0, y0, x1, y1 = rect
        if self.mirrored:
            return (self.dx - x1, y0 + self.dy, self.dx - x0, y1 + self.dy)
        return (x0 + self.dx, y0 + self.dy, x1 + self.dx, y1 + self.dy)

    @property
    def bounds(self):
        return self.rect(self.box)

    def pins_on(self, text, edge):
        """(level, rect) of each pin of the port that touches the given edge of the placed leaf."""
        x0, y0, x1, y1 = self.bounds
        touches = {"left": lambda r: r[0] - x0 < EDGE_TOLERANCE, "right": lambda r: x1 - r[2] < EDGE_TOLERANCE,
                   "bottom": lambda r: r[1] - y0 < EDGE_TOLERANCE, "top": lambda r: y1 - r[3] < EDGE_TOLERANCE}[edge]
        pins = [(level, self.rect(rect)) for level, rect in self.pins.get(text, [])]
        return [(level, rect) for level, rect in pins if touches(rect)]

    def pin(self, text, edge):
        """(level, rect) of the port's one pin on the given edge."""
        pins = self.pins_on(text, edge)
        if len(pins) != 1:
            sys.exit(f"{self.name}: {len(pins)} pins {text} on its {edge} edge, expected one")
        return pins[0]

    def place(self, dx, dy, mirrored=False):
        self.dx, self.dy, self.mirrored = draw.snap(dx), draw.snap(dy), mirrored

    def reference(self):
        if self.mirrored:
            return gdstk.Reference(self.cell, (self.dx, self.dy), rotation=math.pi, x_reflection=True)
        return gdstk.Reference(self.cell, (self.dx, self.dy))


def middle(rect):
    return ((rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2)


def run(level, points, width):
    """A Manhattan path on one metal through the listed points, each segment `width` wide and squared off at its ends."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if abs(xa - xb) > 1e-6 and abs(ya - yb) > 1e-6:
            sys.exit(f"route segment ({xa}, {ya}) to ({xb}, {yb}) on {draw.METAL_NAMES[level]} is not Manhattan")
        metal(level, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def floorplan():
    """The leaves placed in the macro's frame, which is the core's own."""
    leaves = {name: Leaf(name) for name in LEAVES}
    core, clamp, bias, buffer = (leaves[name] for name in ("balun_core", "clamp", "bias", "buffer"))
    cx0, cy0, cx1, cy1 = core.bounds

    # clamp left of the core with its pad level with the core's input
    _, rfin_core = core.pin("IN", "left")
    _, pad = clamp.pin("PAD", "right")
    clamp.place(cx0 - GAP_RFIN - pad[2], middle(rfin_core)[1] - middle(pad)[1])

    # buffer under the core, turned over so that its inputs lie under the outputs that feed them
    _, cp = core.pin("CP", "bottom")
    _, cn = core.pin("CN", "bottom")
    bx0, by0, bx1, by1 = buffer.box
    buffer.place((middle(cp)[0] + middle(cn)[0]) / 2 + (bx0 + bx1) / 2, cy0 - GAP_BUFFER - by1, mirrored=True)

    # bias right of the core, turned over so that its outputs face the core, beyond the trunks and the jogs
    jogs = 4 * PITCH
    trunks = 2 * TRUNK + TRUNK_SPACE
    x_bias = cx1 + GAP_SIDE + trunks + GAP_SIDE + jogs + GAP_SIDE
    bias.place(x_bias + bias.box[2], 0.0, mirrored=True)
    return leaves


def wiring(leaves):
    core, clamp, bias, buffer = (leaves[name] for name in ("balun_core", "clamp", "bias", "buffer"))
    top = draw.start("wiring")
    cx0, cy0, cx1, cy1 = core.bounds
    bx0, by0, bx1, by1 = buffer.bounds
    top_edge = max(leaf.bounds[3] for leaf in leaves.values()) + EDGE

    # rfin: a tee between the clamp and the core, down from the macro's top edge
    level, rfin_core = core.pin("IN", "left")
    _, pad = clamp.pin("PAD", "right")
    x_tee, y_tee = cx0 - GAP_RFIN / 2, middle(rfin_core)[1]
    run(TM1, [(x_tee, top_edge - RFIN / 2), (x_tee, y_tee)], RFIN)
    node(x_tee, y_tee, M2, TM1)
    run(M2, [(pad[0], y_tee), (x_tee, y_tee)], pad[3] - pad[1])
    metal(level, x_tee, rfin_core[1], rfin_core[2], rfin_core[3])
    pins = {"RFIN": (TM1, (x_tee - RFIN / 2, top_edge - 2.0, x_tee + RFIN / 2, top_edge))}

    # cp and cn: down out of the core, across under its edge and down onto the buffer's inputs
    y_run = cy0 - 1.5
    for net, port in (("CP", "INP"), ("CN", "INN")):
        level, out = core.pin(net, "bottom")
        _, into = buffer.pin(port, "top")
        x_out, x_in = middle(out)[0], middle(into)[0]
        run(M2, [(x_out, out[1]), (x_out, y_run), (x_in, y_run)], SIGNAL)
        node(x_in, y_run, M2, TM1)
        metal(TM1, into[0], into[3], into[2], y_run)
        pins[net] = (M2, (x_out - SIGNAL / 2, y_run - SIGNAL / 2, x_out + SIGNAL / 2, out[1]))

    # outp and outn straight down to the macro's bottom edge, past the supply trunks
    x_trunk_vdd = cx1 + GAP_SIDE
    x_trunk_vss = x_trunk_vdd + TRUNK + TRUNK_SPACE
    x_jogs = x_trunk_vss + TRUNK + GAP_SIDE + PITCH / 2
    y_ibbuf = by0 - 2.0
    y_vdd = (y_ibbuf - 2.0 - TRUNK, y_ibbuf - 2.0)
    y_vss = (y_vdd[0] - TRUNK_SPACE - TRUNK, y_vdd[0] - TRUNK_SPACE)
    bottom_edge = y_vss[0]
    for net in ("OUTP", "OUTN"):
        level, out = buffer.pin(net, "bottom")
        metal(level, out[0], bottom_edge, out[2], out[3])
        pins[net] = (level, (out[0], bottom_edge, out[2], bottom_edge + 2.0))

    # iref and pd on at the bias's outer edge
    right_edge = bias.bounds[2] + EDGE
    for net in ("IREF", "PD"):
        level, lane = bias.pin(net, "right")
        metal(level, lane[0], lane[1], right_edge, lane[3])
        pins[net] = (level, (right_edge - 2.0, lane[1], right_edge, lane[3]))

    # bias lines: metal3 across, metal2 up or down in the jog column by the bias, nested so that none crosses
    lines = sorted(("IBCS", "IBCAS", "IBCG"), key=lambda net: middle(core.pin(net, "right")[1])[1])
    outs = sorted(("IBBUF", "IBCS", "IBCAS", "IBCG"), key=lambda net: middle(bias.pin(net, "left")[1])[1])
    if outs[0] != "IBBUF" or outs[1:] != lines:
        sys.exit(f"bias outputs {outs} are not in the order of the core's inputs {lines} above IBBUF")
    for k, net in enumerate(["IBBUF"] + lines[::-1]):
        x_jog = x_jogs + k * PITCH
        _, into = bias.pin(net, "left")
        y_bias = middle(into)[1]
        run(M3, [(into[2], y_bias), (x_jog, y_bias)], into[3] - into[1])
        node(x_jog, y_bias, M2, M3)
        if net == "IBBUF":
            _, sink = buffer.pin("IBBUF", "bottom")
            x_sink = middle(sink)[0]
            run(M2, [(x_jog, y_bias), (x_jog, y_ibbuf)], 0.4)
            node(x_jog, y_ibbuf, M2, M3)
            run(M3, [(x_jog, y_ibbuf), (x_sink, y_ibbuf)], 0.4)
            node(x_sink, y_ibbuf, M2, M3)
            run(M2, [(x_sink, y_ibbuf), (x_sink, sink[1])], 0.4)
            pins[net] = (M3, (into[0] - 1.0, into[1], into[0], into[3]))
            continue
        level, out = core.pin(net, "right")
        y_core = middle(out)[1]
        x_stack = out[2] + 0.5
        metal(level, out[0], out[1], x_stack + 0.2, out[3])
        if level != M3:
            node(x_stack, y_core, min(level, M3), max(level, M3))
        run(M3, [(x_stack, y_core), (x_jog, y_core)], 0.4)
        node(x_jog, y_core, M2, M3)
        run(M2, [(x_jog, y_core), (x_jog, y_bias)], 0.4)
        pins[net] = (M3, (into[0] - 1.0, into[1], into[0], into[3]))

    # supply pins of each leaf on the side of its trunks
    sides = [(clamp, "left", "left"), (core, "left", "left"), (core, "right", "right"), (buffer, "left", "left"),
             (buffer, "right", "right"), (bias, "left", "right")]
    landings = {"left": [], "right": []}
    for leaf, edge, side in sides:
        for net in ("VDD", "VSS"):
            landings[side] += [(net, leaf, level, rect) for level, rect in leaf.pins_on(net, edge)]

    # supply trunks: on the left past the clamp, in the gap right of the core, and along the bottom
    x_left_vdd = clamp.bounds[0] - GAP_SIDE - TRUNK
    x_left_vss = x_left_vdd - TRUNK_SPACE - TRUNK
    trunk_vdd = {"left": x_left_vdd + TRUNK / 2, "right": x_trunk_vdd + TRUNK / 2}
    trunk_vss = {"left": x_left_vss + TRUNK / 2, "right": x_trunk_vss + TRUNK / 2}
    for side in ("left", "right"):
        y_high = max(rect[3] for *_, rect in landings[side]) + 1.0
        metal(TM1, trunk_vdd[side] - TRUNK / 2, y_vdd[0], trunk_vdd[side] + TRUNK / 2, y_high)
        metal(M5, trunk_vss[side] - TRUNK / 2, y_vss[0], trunk_vss[side] + TRUNK / 2, y_high)
    metal(TM1, x_left_vdd, y_vdd[0], x_trunk_vdd + TRUNK, y_vdd[1])
    metal(M5, x_left_vss, y_vss[0], x_trunk_vss + TRUNK, y_vss[1])

    # each supply pin across to its trunk
    for side, found in landings.items():
        for net, leaf, level, rect in found:
            trunk, high = (trunk_vdd, TM1) if net == "VDD" else (trunk_vss, M5)
            x, y = trunk[side], middle(rect)[1]
            near = rect[2] if side == "left" else rect[0]
            metal(level, min(near, x), rect[1], max(near, x), rect[3])
            node(x, y, level, high)

    # decoupling on either side of the buffer
    caps = {name: capacitor(name, *size) for name, size in CAPACITORS.items()}
    y_cap = cy0 - GAP_BUFFER - 3.0 - caps["xcleft"].size[1]
    left = place(caps["xcleft"], bx0 - GAP_SIDE - 2.0 - caps["xcleft"].size[0], y_cap)
    right = place(caps["xcright"], bx1 + GAP_SIDE + 2.0, y_cap)
    for placed, side in ((left, "left"), (right, "right")):
        plate, bottom = placed["top"], placed["bot"]
        x_vdd, x_vss = trunk_vdd[side], trunk_vss[side]
        metal(TM1, min(plate[0], x_vdd), plate[3] - 2.0, max(plate[2], x_vdd), plate[3])
        metal(M5, min(bottom[0], x_vss), bottom[1], max(bottom[2], x_vss), bottom[1] + 2.0)

    # substrate tie under the vss trunk
    tie = ptap("tie", 2.0, 2.0)
    x_tie, y_tie = x_left_vss + TRUNK / 2 - 1.0, y_vss[1] - 2.5
    place(tie, x_tie, y_tie)
    stack((x_tie + 0.4, y_tie + 0.4, x_tie + 1.6, y_tie + 1.6), M1, M5)

    # supplies at the bottom edge
    pins["VSS"] = (M5, (x_left_vss, bottom_edge, x_left_vss + TRUNK, bottom_edge + 2.0))
    x_pin = x_left_vdd + TRUNK / 2
    metal(TM1, x_pin - 1.0, bottom_edge, x_pin + 1.0, y_vdd[0])
    pins["VDD"] = (TM1, (x_pin - 1.0, bottom_edge, x_pin + 1.0, bottom_edge + 2.0))

    for net, (level, rect) in pins.items():
        label(level, net, rect)
    draw.write({net: "INOUT" for net in pins if net not in draw.SUPPLIES})
    return top, pins


def macro(leaves, routes, pins):
    """The IP as one cell: the leaves and the routes placed, with the ports of the whole."""
    top = draw.start("satbalun")
    for leaf in leaves.values():
        top.add(leaf.reference())
    top.add(gdstk.Reference(routes))
    for net, (level, rect) in pins.items():
        if net in ("VDD", "VSS", "RFIN", "IREF", "PD", "OUTP", "OUTN"):
            label(level, net, rect)
    draw.write({"RFIN": "INPUT", "IREF": "INPUT", "PD": "INPUT", "OUTP": "OUTPUT", "OUTN": "OUTPUT"})


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("wiring", "macro"):
        sys.exit("usage: satbalun.py wiring|macro")
    leaves = floorplan()
    routes, pins = wiring(leaves)
    if sys.argv[1] == "macro":
        macro(leaves, routes, pins)


if __name__ == "__main__":
    main()
