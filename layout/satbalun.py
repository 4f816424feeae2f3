#!/usr/bin/env python3
import math
import sys

import gdstk

import draw
from draw import M1, M2, M3, M5, TM1, TM2, capacitor, label, marker, metal, node, place, ptap, supply_stack

LEAVES = ["clamp", "balun_core", "bias", "buffer"]
LEVELS = {layer: level for level, layer in draw.METAL.items()}

# sizes in um, as in ip/wiring.sp
CAPACITORS = {"xcbuf": (20, 30), "xcbias": (30, 28)}
STACK = 3.0  # supply stacks at the ends of the clamp's lines
BRIDGE = (4.0, 7.0)  # the bias's vss bridge on TopMetal2 and the stacks at its ends, three by three TopVia2 cuts

GAP_RFIN = 4.0  # clamp to core, for the rfin tee
GAP_BUFFER = 5.0  # core to buffer, for the cp and cn runs
GAP_SIDE = 1.0  # between a leaf and a jog
GAP_BIAS = 14.5  # core to bias, for the bias lines' jogs under the vdd trunk
PITCH = 1.0  # metal2 jogs of the bias lines
BUS = 20.0  # height of the vss bus under the buffer
LEFT = 24.0  # vss riser and the clamp's supply lines left of the core's bottom edge
SPACE_TM1 = 1.64  # TM1.b
SPACE_TM2 = 2.0  # TM2.b
LINE = 2.5  # the clamp's supply lines and the bias's vss bridge, which carry no more than 0.2 ma
STRAP = 28.0  # vdd strap down the buffer's right side to the pin, under the 30 um slit rule (Slt.c.TM1)
RISER = 28.0  # widest vss riser up to the core or down from the bias, under the same rule
JOIN = 16.0  # height of the strap's join to the gap and to the buffer's pin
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
        layer, texttype = draw.MARKER
        self.markers = {text.text: tuple(text.origin) for text in self.cell.get_labels(depth=0, layer=layer, texttype=texttype)
                        if text.text.startswith(f"{name}.")}
        self.name, self.dx, self.dy, self.mirrored = name, 0.0, 0.0, False

    def rect(self, rect):
        x0, y0, x1, y1 = rect
        if self.mirrored:
            return (self.dx - x1, y0 + self.dy, self.dx - x0, y1 + self.dy)
        return (x0 + self.dx, y0 + self.dy, x1 + self.dx, y1 + self.dy)

    def marker(self, text):
        """A supply marker's point in the macro's frame."""
        if text not in self.markers:
            sys.exit(f"{self.name}: no supply marker {text}")
        x, y = self.markers[text]
        x0, y0, _, _ = self.rect((x, y, x, y))
        return (x0, y0)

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
    x_bias = cx1 + GAP_BIAS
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
    # a stack's TopMetal1 pad clear of the core's vss along its bottom edge
    y_run = cy0 - 2.5
    for net, port in (("CP", "INP"), ("CN", "INN")):
        level, out = core.pin(net, "bottom")
        _, into = buffer.pin(port, "top")
        x_out, x_in = middle(out)[0], middle(into)[0]
        run(M2, [(x_out, out[1]), (x_out, y_run), (x_in, y_run)], SIGNAL)
        node(x_in, y_run, M2, TM1)
        metal(TM1, into[0], into[3], into[2], y_run)
        pins[net] = (M2, (x_out - SIGNAL / 2, y_run - SIGNAL / 2, x_out + SIGNAL / 2, out[1]))

    # outp and outn straight down to the macro's bottom edge, under the vss bus
    x_bias0 = bias.bounds[0]
    x_jogs = x_bias0 - GAP_SIDE - 4 * PITCH + PITCH / 2
    y_ibbuf = by0 - 2.0
    bottom_edge = by0 - BUS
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

    pins.update(supplies(leaves, bottom_edge))
    for net, (level, rect) in pins.items():
        label(level, net, rect)
    draw.write({net: "INOUT" for net in pins if net not in draw.SUPPLIES})
    return top, pins


def supplies(leaves, bottom_edge):
    """The supply network on TopMetal1, with the markers of its paths. Returns the macro's supply pins.

    VDD comes up a strap beside the buffer's right edge, joins the buffer's pin and the gap between the core and the
    bias, and climbs the gap to the core's and the bias's pins. VSS runs along a bus under the buffer, into the
    buffer's pin and up a riser to the core's bottom left corner; the bias's vss crosses the vdd strap on TopMetal2.
    """
    core, clamp, bias, buffer = (leaves[name] for name in ("balun_core", "clamp", "bias", "buffer"))
    cx0, cy0, cx1, cy1 = core.bounds
    bx0, by0, bx1, by1 = buffer.bounds
    x_bias0 = bias.bounds[0]
    _, core_vdd = core.pin("VDD", "right")
    _, core_vss = core.pin("VSS", "bottom")
    _, buffer_vdd = buffer.pin("VDD", "right")
    _, buffer_vss = buffer.pin("VSS", "bottom")
    _, bias_vdd = bias.pin("VDD", "left")
    _, bias_vss = bias.pin("VSS", "bottom")

    # vdd: the strap, its join to the buffer's pin and the gap, and the gap up to the core and the bias
    y_buffer = buffer.marker("buffer.vdd.pin")[1]
    join = (y_buffer - JOIN / 2, y_buffer + JOIN / 2)
    strap = metal(TM1, bx1, bottom_edge, bx1 + STRAP, join[1])
    # over the buffer's edge below its pin too, where its own vdd TopMetal1 reaches the edge
    metal(TM1, buffer_vdd[0], by0 + SPACE_TM1, bx1, buffer_vdd[3])
    metal(TM1, bx1, join[0], x_bias0, join[1])
    x_gap = (cx1 + x_bias0 - SPACE_TM1) / 2
    # the gap keeps its space from the bias's own TopMetal1 and reaches it at the pin only
    metal(TM1, cx1, join[0], x_bias0 - SPACE_TM1, max(core_vdd[3], bias_vdd[3]))
    metal(TM1, core_vdd[0], core_vdd[1], cx1, core_vdd[3])
    metal(TM1, x_bias0 - SPACE_TM1, bias_vdd[1], bias_vdd[2], bias_vdd[3])
    pin_vdd = (strap[0] + 1.0, bottom_edge, strap[2] - 1.0, bottom_edge + 2.0)

    # vss: the bus under the buffer, into the buffer's pin and up the riser to the core's pin
    x_line = cx0 - LEFT + LINE + 1.0  # the clamp's vss line, left of the riser
    bus = metal(TM1, x_line, bottom_edge, bx1 - SPACE_TM1, by0)
    metal(TM1, buffer_vss[0], by0, buffer_vss[2], buffer_vss[3])
    # into the core's pin, whose metal starts a hair inside the core's edge
    riser = metal(TM1, max(core_vss[0] - 12.5, bx0 - SPACE_TM1 - RISER), by0, bx0 - SPACE_TM1, core_vss[3])
    x_buffer = buffer.marker("buffer.vss.pin")[0]
    x_riser = (riser[0] + riser[2]) / 2
    # the pin under the riser, since the core's path is the longer one
    pin_vss = (x_riser - 5.0, bottom_edge, x_riser + 5.0, bottom_edge + 2.0)

    # the bias's vss down from its pin and across the strap on TopMetal2, onto the bus
    y_bridge = (bottom_edge + by0) / 2
    x_bias_vss = bias.marker("bias.vss.pin")[0]
    width, size = BRIDGE
    # as wide as the bias's pin, but at most RISER about the bridge's stack
    x0_line = max(bias_vss[0], min(x_bias_vss - RISER / 2, bias_vss[2] - RISER))
    line = metal(TM1, x0_line, y_bridge - size / 2, min(bias_vss[2], x0_line + RISER), bias_vss[3])
    x_landing = bus[2] - 1.0 - size / 2
    for x in (x_landing, x_bias_vss):
        supply_stack((x - size / 2, y_bridge - size / 2, x + size / 2, y_bridge + size / 2), TM1, TM2)
    metal(TM2, x_landing, y_bridge - width / 2, x_bias_vss, y_bridge + width / 2)

    # decoupling: one plate under the strap beside the right follower, one under the bias beside the gap, each
    # top plate on vdd and bottom plate to vss
    caps = {name: capacitor(name, *size) for name, size in CAPACITORS.items()}
    near = place(caps["xcbuf"], bx1 + (STRAP - caps["xcbuf"].size[0]) / 2, bottom_edge + 1.0)
    bottom = near["bot"]
    metal(M5, bus[2] - 4.0, bottom[1], bottom[0] + 1.0, bottom[1] + 2.0)
    supply_stack((bus[2] - 4.0, bottom[1], bus[2] - 1.0, bottom[1] + 2.0), M5, TM1)
    far = place(caps["xcbias"], x_bias0 + 3.0, bias.bounds[1] - 3.0 - caps["xcbias"].size[1])
    plate, bottom = far["top"], far["bot"]
    metal(TM1, x_bias0 - 1.0, join[0], plate[0] + 1.0, join[1])
    if not (plate[1] < join[0] and join[1] < plate[3]):
        sys.exit("the join does not meet the far decoupling plate")
    metal(M5, bottom[2] - 1.0, bottom[1], line[2], bottom[1] + 2.0)
    supply_stack((line[0], bottom[1], line[2], bottom[1] + 2.0), M5, TM1)

    # the clamp, which draws no current: vss up a line on the left, vdd up a TopMetal2 line beside it
    _, clamp_vss = clamp.pin("VSS", "left")
    _, clamp_vdd = clamp.pin("VDD", "left")
    x_vdd_line = x_line - LINE - 1.0
    metal(TM1, x_line, bottom_edge, x_line + LINE, clamp_vss[3])
    supply_stack((x_line, clamp_vss[1], x_line + LINE, clamp_vss[3]), M1, TM1)
    metal(M1, x_line, clamp_vss[1], clamp_vss[2], clamp_vss[3])
    y_vdd = (clamp_vdd[1] + clamp_vdd[3]) / 2
    supply_stack((x_vdd_line, y_vdd - LINE / 2, x_vdd_line + LINE, y_vdd + LINE / 2), M2, TM2)
    metal(M2, x_vdd_line, clamp_vdd[1], clamp_vdd[2], clamp_vdd[3])
    metal(TM2, x_vdd_line, bottom_edge, x_vdd_line + LINE, y_vdd + LINE / 2)
    supply_stack((strap[0] + 1.0, bottom_edge, strap[0] + 1.0 + STACK, bottom_edge + LINE), TM1, TM2)
    metal(TM2, x_vdd_line, bottom_edge, strap[0] + 1.0 + STACK, bottom_edge + LINE)

    # substrate tie in the riser
    tie = ptap("tie", 3.0, 3.0)
    x_tie, y_tie = riser[0] + 2.0, (riser[1] + riser[3]) / 2
    place(tie, x_tie, y_tie)
    supply_stack((x_tie + 0.4, y_tie + 0.4, x_tie + 2.6, y_tie + 2.6), M1, TM1)

    # markers of the paths from the pins to the leaves' pins
    x_vdd = (pin_vdd[0] + pin_vdd[2]) / 2
    marker("wiring.vdd.pin", x_vdd, bottom_edge + 1.0)
    marker("wiring.vdd.join", x_vdd, y_buffer)
    marker("wiring.vdd.gap", x_gap, y_buffer)
    marker("wiring.vdd.core", x_gap, core.marker("balun_core.vdd.pin")[1])
    marker("wiring.vdd.bias", x_gap, bias.marker("bias.vdd.pin")[1])
    y_core = core.marker("balun_core.vss.pin")[1]
    marker("wiring.vss.pin", x_riser, bottom_edge + 1.0)
    marker("wiring.vss.bus", x_riser, y_bridge)
    marker("wiring.vss.buffer", x_buffer, y_bridge)
    marker("wiring.vss.core", x_riser, y_core)
    marker("wiring.vss.landing", x_landing, y_bridge)
    marker("wiring.vss.bias", x_bias_vss, y_bridge)
    return {"VDD": (TM1, pin_vdd), "VSS": (TM1, pin_vss)}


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
