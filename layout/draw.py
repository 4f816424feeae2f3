import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "layout"
KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
# the tools' own python, with the klayout module that the kit's decks and the spacing check need; the project's has not
KIT_PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

M1, M2, M3, M4, M5, TM1, TM2 = 1, 2, 3, 4, 5, 6, 7
METAL = {M1: 8, M2: 10, M3: 30, M4: 50, M5: 67, TM1: 126, TM2: 134}
METAL_NAMES = {M1: "Metal1", M2: "Metal2", M3: "Metal3", M4: "Metal4", M5: "Metal5", TM1: "TopMetal1", TM2: "TopMetal2"}
VIA = {M1: 19, M2: 29, M3: 49, M4: 66, M5: 125, TM1: 133}
# cut size, space across, space up, enclosure by the metal below and by the metal above, of the vias above each
# metal; Via1 to Via4 arrays of more than three rows and columns need 0.29 um one way (V1.b1 to V4.b1)
CUTS = {M1: (0.19, 0.29, 0.22, 0.05, 0.05), M2: (0.19, 0.29, 0.22, 0.05, 0.05), M3: (0.19, 0.29, 0.22, 0.05, 0.05),
        M4: (0.19, 0.29, 0.22, 0.05, 0.05), M5: (0.42, 0.42, 0.42, 0.1, 0.42), TM1: (0.9, 1.06, 1.06, 0.5, 0.5)}
MIN_WIDTH = {M1: 0.16, M2: 0.2, M3: 0.2, M4: 0.2, M5: 0.2, TM1: 1.64, TM2: 2.0}
ACTIV, GATPOLY, CONT = 1, 5, 6
PIN = 2  # datatype of the pin shapes under the port labels
TEXT = 25  # datatype of net labels that are no pins
MARKER = (63, 0)  # the kit's text layer, which carries the supply paths' markers and no net
GRID = 0.005
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}

top = None
ports = []


def start(name):
    """Opens the top cell that the helpers below draw into."""
    global top
    top = gdstk.Cell(name)
    ports.clear()
    # a failed build leaves no older views behind for sign-off to read
    for suffix in (".gds", ".lef"):
        (OUT / f"{name}{suffix}").unlink(missing_ok=True)
    return top


def snap(value):
    return round(value / GRID) * GRID


def um(value):
    return f"{value:g}u"


def klayout_env(technology=True):
    """Environment of a KLayout run, with the kit's technology if asked and a temporary folder of its own."""
    # the kit's PCell library writes its preprocessed modules under fixed names in the temporary
    # folder and removes them again, so two KLayout runs at once (fault builds in parallel) break
    # each other unless each has a folder of its own
    private = OUT / "tmp" / str(os.getpid())
    private.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, TMPDIR=str(private))
    if technology:
        env["KLAYOUT_PATH"] = str(KLAYOUT_PATH)
    return env


def draw_pcell(name, pcell, params):
    """Draws one SG13_dev PCell in KLayout and returns it as a flat gdstk cell."""
    cells = OUT / "pcells" / top.name
    cells.mkdir(parents=True, exist_ok=True)
    gds = cells / f"{name}.gds"
    script = cells / f"{name}.py"
    text = (
        "import pya\n"
        "layout = pya.Layout()\n"
        "layout.technology_name = 'sg13g2'\n"
        f"device = layout.create_cell({pcell!r}, 'SG13_dev', {params!r})\n"
        "if device is None:\n"
        f"    raise RuntimeError('no PCell {pcell} in SG13_dev')\n"
        f"cell = layout.create_cell({name!r})\n"
        "cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))\n"
        "cell.flatten(-1, True)\n"
        "if cell.bbox().empty():\n"
        f"    raise RuntimeError('PCell {pcell} drew nothing')\n"
        "options = pya.SaveLayoutOptions()\n"
        "options.write_context_info = False\n"
        "options.select_cell(cell.cell_index())\n"
        f"layout.write({str(gds)!r}, options)\n"
    )
    # a cell drawn before from the same script is reused
    if not (gds.exists() and script.exists() and script.read_text() == text):
        script.write_text(text)
        gds.unlink(missing_ok=True)
        result = subprocess.run(["klayout", "-zz", "-r", str(script)], env=klayout_env(), capture_output=True, text=True)
        if result.returncode != 0 or not gds.exists():
            sys.exit(f"klayout failed on {name} ({pcell}):\n{result.stdout}{result.stderr}")
    return {c.name: c for c in gdstk.read_gds(str(gds)).cells}[name]


def shapes(cell, layer, datatype=0):
    boxes = [p.bounding_box() for p in cell.polygons if p.layer == layer and p.datatype == datatype]
    return [(x0, y0, x1, y1) for (x0, y0), (x1, y1) in boxes]


def box(cell, layer, x0, y0, x1, y1, datatype=0):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    return (x0, y0, x1, y1)


def metal(level, x0, y0, x1, y1, cell=None):
    return box(cell or top, METAL[level], x0, y0, x1, y1)


def via_array(cell, layer, x0, y0, x1, y1, size, space, space_y=None):
    """Cuts of `size` centred in the rectangle, `space` apart across and `space_y` (default `space`) apart up."""
    space_y = space if space_y is None else space_y
    columns = max(1, int((x1 - x0 + space + 1e-9) // (size + space)))
    rows = max(1, int((y1 - y0 + space_y + 1e-9) // (size + space_y)))
    if x1 - x0 < size - 1e-9 or y1 - y0 < size - 1e-9:
        sys.exit(f"no room for a via on layer {layer} in {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}")
    pitch, pitch_y = size + space, size + space_y
    left = (x0 + x1 - (columns * pitch - space)) / 2
    bottom = (y0 + y1 - (rows * pitch_y - space_y)) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = snap(left + i * pitch), snap(bottom + j * pitch_y)
            box(cell, layer, x, y, x + size, y + size)


def stack(rect, low, high):
    """Vias from metal `low` up to metal `high` (at most Metal5) over rect, with a pad on every metal above `low`."""
    x0, y0, x1, y1 = rect
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    width, height = max(x1 - x0, 0.4), max(y1 - y0, 0.4)
    for level in range(low, high):
        via_array(top, VIA[level], x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05, 0.19, 0.22)
        metal(level + 1, cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2)


def supply_stack(rect, low, high):
    """Full via arrays from metal `low` up to metal `high` over rect, each layer's cuts at its own size, space and
    enclosures, with rect drawn on every metal from `low` to `high`; returns the cuts drawn on each via layer."""
    x0, y0, x1, y1 = rect
    counts = {}
    for level in range(low, high + 1):
        if min(x1 - x0, y1 - y0) < MIN_WIDTH[level] - 1e-9:
            sys.exit(f"a supply stack of {x1 - x0:.3f} by {y1 - y0:.3f} um is under the width of {METAL_NAMES[level]}")
        metal(level, x0, y0, x1, y1)
    for level in range(low, high):
        size, space, space_y, below, above = CUTS[level]
        inset = max(below, above)
        before = len(top.polygons)
        via_array(top, VIA[level], x0 + inset, y0 + inset, x1 - inset, y1 - inset, size, space, space_y)
        counts[level] = len(top.polygons) - before
    return counts


def marker(name, x, y):
    """A supply path's marker: a text on the kit's text layer that names a point of the path for the drop check."""
    layer, texttype = MARKER
    top.add(gdstk.Label(name, (snap(x), snap(y)), layer=layer, texttype=texttype))


def node(x, y, low, high):
    """A square via stack centred on (x, y), with its pads from metal `low` to metal `high`."""
    pads = {M1: 0.4, M2: 0.4, M3: 0.4, M4: 0.4, M5: 0.62, TM1: 1.64}
    for level in range(low, high + 1):
        half = pads[level] / 2
        metal(level, x - half, y - half, x + half, y + half)
    for level in range(low, high):
        half = 0.21 if level == M5 else 0.095
        box(top, VIA[level], x - half, y - half, x + half, y + half)


def center(rect):
    return ((rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2)


class Part:
    def __init__(self, cell, ports, size):
        self.cell, self.ports, self.size = cell, ports, size


class Placed:
    def __init__(self, part, x, y, turned):
        self.part, self.x, self.y, self.turned = part, x, y, turned

    def __getitem__(self, port):
        x0, y0, x1, y1 = self.part.ports[port]
        if self.turned:
            return (self.x - x1, self.y - y1, self.x - x0, self.y - y0)
        return (self.x + x0, self.y + y0, self.x + x1, self.y + y1)


def place(part, x, y, turned=False):
    """Places a part with its drawn area from (x, y); turned parts are rotated by 180 degrees."""
    width, height = part.size
    if turned:
        x, y = x + width, y + height
    top.add(gdstk.Reference(part.cell, (snap(x), snap(y)), rotation=math.pi if turned else 0))
    return Placed(part, snap(x), snap(y), turned)


def mos(name, w, l, ng, kind="nmos"):
    """MOS PCell with a gate strap and a gate bus on top, a source bus below and a drain bus above on Metal2."""
    finger = w / ng
    if finger < 0.3 - 1e-9 or abs(finger * 100 - round(finger * 100)) > 1e-6:
        # the PCell draws no contacts on such a finger, and KLayout goes on
        sys.exit(f"{name}: finger width {finger:g} um is under 0.3 um or off the 10 nm grid")
    device = draw_pcell(name, kind, {"w": um(w), "l": um(l), "ng": str(ng)})
    if not shapes(device, CONT):
        sys.exit(f"{name}: the PCell drew no contacts")

    cell = gdstk.Cell(name + "_wired")
    cell.add(gdstk.Reference(device))
    # the pmos PCell draws its first finger's pins on the drawing layers again, so each shape counts once
    strips = sorted({b for b in shapes(device, METAL[M1]) if b[3] - b[1] > 0.2})
    gates = sorted(set(shapes(device, GATPOLY)))
    if len(strips) != ng + 1 or len(gates) != ng:
        sys.exit(f"{name}: expected {ng} fingers, found {len(gates)} gates and {len(strips)} strips")
    height = strips[0][3] - strips[0][1]
    width = max(b[2] for b in shapes(device, ACTIV))

    # gate strap and bus, since the PCell leaves the gates without contacts
    left = min(gates[0][0], (gates[0][0] + gates[0][2]) / 2 - 0.15)
    right = max(gates[-1][2], (gates[-1][0] + gates[-1][2]) / 2 + 0.15)
    box(cell, GATPOLY, left, height + 0.16, right, height + 0.50)
    for gate in gates:
        middle = (gate[0] + gate[2]) / 2
        box(cell, CONT, middle - 0.08, height + 0.25, middle + 0.08, height + 0.41)
    gate_bus = metal(M1, 0, height + 0.20, width, height + 0.46, cell)

    # sources down on Metal1
    for strip in strips[0::2]:
        middle = (strip[0] + strip[2]) / 2
        metal(M1, middle - 0.08, -0.30, middle + 0.08, 0, cell)
    source_bus = metal(M1, 0, -0.75, width, -0.30, cell)

    # drains up on Metal2 from their gate ends, to keep the drain strips away from the sources
    for strip in strips[1::2]:
        middle = (strip[0] + strip[2]) / 2
        metal(M1, middle - 0.105, height - 0.34, middle + 0.105, height, cell)
        box(cell, VIA[M1], middle - 0.095, height - 0.24, middle + 0.095, height - 0.05)
        metal(M2, middle - 0.105, height - 0.29, middle + 0.105, height + 0.70, cell)
    drains = strips[1::2]
    drain_bus = metal(M2, min(0, drains[0][0]), height + 0.70, max(width, drains[-1][2]), height + 1.20, cell)
    return Part(cell, {"g": gate_bus, "s": source_bus, "d": drain_bus}, (width, height))


def resistor(name, kind, width, length):
    device = draw_pcell(name, kind, {"w": um(width), "l": um(length)})
    heads = sorted(shapes(device, METAL[M1]), key=lambda b: b[1])
    if len(heads) != 2:
        sys.exit(f"{name}: expected two heads on Metal1, found {len(heads)}")
    return Part(device, {"a": heads[0], "b": heads[1]}, (width, length))


def capacitor(name, width, length):
    device = draw_pcell(name, "cmim", {"w": um(width), "l": um(length)})
    (plate,) = shapes(device, METAL[TM1])
    (bottom,) = shapes(device, METAL[M5])
    return Part(device, {"top": plate, "bot": bottom}, (width, length))


def ptap(name, width, length):
    device = draw_pcell(name, "ptap1", {"w": um(width), "l": um(length)})
    return Part(device, {}, (width, length))


def ntap(name, width, length):
    """ntap1 tie on Metal1, in an NWell of its own over an nBuLay of the same size."""
    if min(width, length) < 1.0 - 1e-9:
        # narrower ties are refused to keep clear of NBL.a, since KLayout would draw them all the same
        sys.exit(f"{name}: an ntap1 of {width:g} um by {length:g} um is under 1 um wide")
    device = draw_pcell(name, "ntap1", {"w": um(width), "l": um(length)})
    (tie,) = shapes(device, METAL[M1])
    return Part(device, {"tie": tie}, (width, length))


def ring(tie, prefix, x0, y0, x1, y1):
    """Ties of 1 um made by tie(name, width, length) on the four sides of (x0, y0, x1, y1), joined on Metal1.

    The sides stand apart at the corners, so that the contacts of two cells never meet. Returns the left side on
    Metal1, for a label.
    """
    side = tie(f"{prefix}_side", 1.0, y1 - y0 + 2.0)
    across = tie(f"{prefix}_across", x1 - x0 - 0.8, 1.0)
    place(side, x0 - 1.0, y0 - 1.0)
    place(side, x1, y0 - 1.0)
    place(across, x0 + 0.4, y0 - 1.0)
    place(across, x0 + 0.4, y1)
    for rect in ((x0 - 0.92, y0 - 0.92, x0 - 0.08, y1 + 0.92), (x1 + 0.08, y0 - 0.92, x1 + 0.92, y1 + 0.92),
                 (x0 - 0.92, y0 - 0.92, x1 + 0.92, y0 - 0.08), (x0 - 0.92, y1 + 0.08, x1 + 0.92, y1 + 0.92)):
        metal(M1, *rect)
    return (x0 - 0.92, y0, x0 - 0.08, y0 + 2.0)


def tap_ring(straps):
    """A ptap1 ring on Metal1 one um around everything drawn so far, with Metal1 straps from (x0, y, x1) down into it.

    Returns the ring's inner edge and its left side on Metal1, for the VSS label.
    """
    (x0, y0), (x1, y1) = top.bounding_box()
    rx0, ry0 = math.floor(x0) - 1.0, math.floor(y0) - 1.0
    rx1, ry1 = math.ceil(x1) + 1.0, math.ceil(y1) + 1.0
    left = ring(ptap, "tap", rx0, ry0, rx1, ry1)
    for sx0, y, sx1 in straps:
        metal(M1, sx0, ry0 - 0.5, sx1, y + 0.2)
    return (rx0, ry0, rx1, ry1), left


def label(level, text, rect):
    """A port: its pin shape and label on the metal of its net, in the top cell."""
    x0, y0, x1, y1 = box(top, METAL[level], *rect, datatype=PIN)
    top.add(gdstk.Label(text, ((x0 + x1) / 2, (y0 + y1) / 2), layer=METAL[level], texttype=PIN))
    ports.append((text, level, (x0, y0, x1, y1)))


def net_label(level, text, rect):
    """A net's name on its metal in the top cell, on the label purpose that the kit's LVS deck reads; no pin, no LEF."""
    x0, y0, x1, y1 = (snap(value) for value in rect)
    top.add(gdstk.Label(text, ((x0 + x1) / 2, (y0 + y1) / 2), layer=METAL[level], texttype=TEXT))


def write(directions):
    """Writes the top cell as build/layout/NAME.gds and its abstract as NAME.lef.

    directions maps each signal port to its LEF direction (INPUT, OUTPUT or INOUT); supplies are INOUT.
    """
    names = dict.fromkeys(text for text, *_ in ports)
    missing = [name for name in names if name not in SUPPLIES and name not in directions]
    unknown = [name for name in directions if name not in names]
    if missing or unknown:
        sys.exit(f"{top.name}: no direction for {missing}, or a direction for no port {unknown}")
    OUT.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(top.name, unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(str(OUT / f"{top.name}.gds"))
    (OUT / f"{top.name}.lef").write_text(abstract(directions))


def abstract(directions):
    """LEF of the top cell: its bounding box, each port's pin shape on its metal, and all other metal as obstruction."""
    flat = top.copy(top.name + "_flat").flatten()
    (x0, y0), (x1, y1) = flat.bounding_box()
    fmt = lambda value: f"{value:.3f}"
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {top.name}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {fmt(-x0)} {fmt(-y0)} ;",
        f"  FOREIGN {top.name} {fmt(x0)} {fmt(y0)} ;",
        f"  SIZE {fmt(x1 - x0)} BY {fmt(y1 - y0)} ;",
    ]
    for name in dict.fromkeys(text for text, *_ in ports):
        direction = directions.get(name, "INOUT")
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {SUPPLIES.get(name, 'SIGNAL')} ;", "    PORT"]
        for level, rect in ((level, rect) for text, level, rect in ports if text == name):
            lines += [f"      LAYER {METAL_NAMES[level]} ;", f"        RECT {' '.join(map(fmt, rect))} ;"]
        lines += ["    END", f"  END {name}"]
    lines.append("  OBS")
    for level, layer in METAL.items():
        drawn = [p for p in flat.polygons if p.layer == layer and p.datatype == 0]
        pins = [gdstk.rectangle(rect[:2], rect[2:]) for _, on, rect in ports if on == level]
        rest = gdstk.boolean(drawn, pins, "not")
        if not rest:
            continue
        lines.append(f"    LAYER {METAL_NAMES[level]} ;")
        for polygon in rest:
            points = polygon.points
            (px0, py0), (px1, py1) = polygon.bounding_box()
            if len(points) == 4 and abs(polygon.area() - (px1 - px0) * (py1 - py0)) < 1e-9:
                lines.append(f"      RECT {fmt(px0)} {fmt(py0)} {fmt(px1)} {fmt(py1)} ;")
            else:
                lines.append(f"      POLYGON {' '.join(fmt(v) for point in points for v in point)} ;")
    lines += ["  END", f"END {top.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def antenna_diode(name, width=0.78, length=0.78):
    """The kit's dantenna (n+ diffusion to the substrate) with its port "cathode" on Metal1."""
    device = draw_pcell(name, "dantenna", {"w": um(width), "l": um(length)})
    # the PCell draws its pin on the drawing layer again, so each shape counts once
    (plate,) = set(shapes(device, METAL[M1]))
    cell = gdstk.Cell(name + "_wired")
    cell.add(gdstk.Reference(device))
    # the PCell's Metal1 ends flush with its contacts (M1.c1 asks for 0.05 um)
    cathode = metal(M1, plate[0] - 0.05, plate[1] - 0.05, plate[2] + 0.05, plate[3] + 0.05, cell)
    return Part(cell, {"cathode": cathode}, (width, length))


def mos_with_plates(name, w, l, ng, source_bus=0.45, drain_bus=0.5, column=None, clearance=0.24, doubled=True,
                    kind="nmos"):
    """MOS PCell for current, with its drain strips strapped up to a Metal2 drain bus by Via1 columns.

    The gate strap and bus are those of mos(). The source strips run down on Metal1 into a Metal1 source bus, doubled on
    Metal2 unless `doubled` is false. Each drain strip, or its upper `column` um if given, is widened on Metal1 and
    carries a column of Via1 cuts and a Metal2 strip up into the drain bus, which stands `clearance` um above the gate
    bus. A negative clearance lays the bus over the gate bus, at most down over the upper 0.3 um of the strips. The
    sources stay off Metal2 over the fingers, and a short column keeps the drain's Metal2 short, since Metal2 beside the
    source strips couples drain to source. Ports: g, s (the source bus), d (the drain bus), and for each drain strip a
    small rect d0, d1, ... low in the bus over it, for markers.
    """
    finger = w / ng
    if finger < 0.3 - 1e-9 or abs(finger * 100 - round(finger * 100)) > 1e-6:
        sys.exit(f"{name}: finger width {finger:g} um is under 0.3 um or off the 10 nm grid")
    device = draw_pcell(name, kind, {"w": um(w), "l": um(l), "ng": str(ng)})
    if not shapes(device, CONT):
        sys.exit(f"{name}: the PCell drew no contacts")

    cell = gdstk.Cell(name + "_plated")
    cell.add(gdstk.Reference(device))
    strips = sorted({b for b in shapes(device, METAL[M1]) if b[3] - b[1] > 0.2})
    gates = sorted(set(shapes(device, GATPOLY)))
    if len(strips) != ng + 1 or len(gates) != ng:
        sys.exit(f"{name}: expected {ng} fingers, found {len(gates)} gates and {len(strips)} strips")
    height = strips[0][3] - strips[0][1]
    width = max(b[2] for b in shapes(device, ACTIV))

    # gate strap and bus, as in mos()
    left = min(gates[0][0], (gates[0][0] + gates[0][2]) / 2 - 0.15)
    right = max(gates[-1][2], (gates[-1][0] + gates[-1][2]) / 2 + 0.15)
    box(cell, GATPOLY, left, height + 0.16, right, height + 0.50)
    for gate in gates:
        middle = (gate[0] + gate[2]) / 2
        box(cell, CONT, middle - 0.08, height + 0.25, middle + 0.08, height + 0.41)
    gate_bus = metal(M1, 0, height + 0.20, width, height + 0.46, cell)

    # sources down on Metal1 into their bus
    for strip in strips[0::2]:
        middle = (strip[0] + strip[2]) / 2
        metal(M1, middle - 0.105, -0.30, middle + 0.105, 0, cell)
    source = metal(M1, 0, -0.30 - source_bus, width, -0.30, cell)
    if doubled:
        metal(M2, *source, cell)
        via_array(cell, VIA[M1], 0.05, source[1] + 0.05, width - 0.05, source[3] - 0.05, *CUTS[M1][:3])

    # drains up on Metal2 into the bus
    foot = max(height - 0.30, height + 0.46 + clearance)
    drain = metal(M2, 0, foot, width, foot + drain_bus, cell)
    ports = {}
    for k, strip in enumerate(strips[1::2]):
        middle = (strip[0] + strip[2]) / 2
        low = 0 if column is None else max(0, height - column)
        metal(M1, middle - 0.105, low, middle + 0.105, height, cell)
        metal(M2, middle - 0.105, low, middle + 0.105, foot + 0.1, cell)
        via_array(cell, VIA[M1], middle - 0.095, low + 0.05, middle + 0.095, height - 0.05, 0.19, 0.22)
        ports[f"d{k}"] = (middle - 0.08, foot + 0.05, middle + 0.08, foot + 0.15)

    ports.update({"g": gate_bus, "s": source, "d": drain})
    return Part(cell, ports, (width, height))


def strapped_mos(name, w, l, ng, source_plate=False, drain_bus=1.2, lower_bus=1.3, drain_tail=0.0, kind="nmos"):
    """MOS PCell whose finger strips are strapped for current along their whole length.

    Every strip is widened on Metal1. The drain strips carry Via1 columns up to 0.38 um Metal2 strips that join a
    drain bus above the gate bus. The source strips either run down on Metal1 into a Metal1 bus below the fingers,
    or, with source_plate, rise through Via1 and Via2 columns into a Metal3 plate over the fingers; the drain
    strips then also join a second drain bus below the fingers, since a Metal2 strip is only wide enough for the
    current of a long finger when it is fed from both ends. With a source plate the drain strips can run on for
    drain_tail um below the fingers, under the lower drain bus, with more Via1 cuts. Ports: g (gate bus), d (upper
    drain bus), s (Metal1 source bus or Metal3 plate), and d2 (lower drain bus) with source_plate.
    """
    finger = w / ng
    if finger < 0.3 - 1e-9 or abs(finger * 100 - round(finger * 100)) > 1e-6:
        sys.exit(f"{name}: finger width {finger:g} um is under 0.3 um or off the 10 nm grid")
    device = draw_pcell(name, kind, {"w": um(w), "l": um(l), "ng": str(ng)})
    cell = gdstk.Cell(name + "_strapped")
    cell.add(gdstk.Reference(device))
    strips = sorted({b for b in shapes(device, METAL[M1]) if b[3] - b[1] > 0.2})
    gates = sorted(set(shapes(device, GATPOLY)))
    if len(strips) != ng + 1 or len(gates) != ng:
        sys.exit(f"{name}: expected {ng} fingers, found {len(gates)} gates and {len(strips)} strips")
    height = strips[0][3] - strips[0][1]
    width = max(b[2] for b in shapes(device, ACTIV))
    middles = [(strip[0] + strip[2]) / 2 for strip in strips]
    sources, drains = middles[0::2], middles[1::2]

    # gate strap and bus on top
    left = min(gates[0][0], (gates[0][0] + gates[0][2]) / 2 - 0.15)
    right = max(gates[-1][2], (gates[-1][0] + gates[-1][2]) / 2 + 0.15)
    box(cell, GATPOLY, left, height + 0.16, right, height + 0.50)
    for gate in gates:
        middle = (gate[0] + gate[2]) / 2
        box(cell, CONT, middle - 0.08, height + 0.25, middle + 0.08, height + 0.41)
    gate_bus = metal(M1, 0, height + 0.20, width, height + 0.46, cell)

    # strips widened on Metal1, just enough for a via column where they rise and for their own current where they
    # run down; every extra nm adds sidewall capacitance between drain and source
    def column(layer, x, low=0):
        via_array(cell, VIA[layer], x - 0.095, low + 0.05, x + 0.095, height - 0.05, 0.19, 0.22)

    tail = -drain_tail if source_plate else 0
    for x in drains:
        metal(M1, x - 0.105, tail, x + 0.105, height, cell)
    for x in sources if source_plate else []:
        metal(M1, x - 0.105, 0, x + 0.105, height, cell)

    # drains up on Metal2 strips into the bus above the gate bus, and with a source plate into one below as well
    top = height + 0.60
    bottom = -0.30 - lower_bus if source_plate else 0
    for x in drains:
        column(M1, x, tail)
        metal(M2, x - 0.19, bottom, x + 0.19, top, cell)
    extent = (min(0, drains[0] - 0.19), max(width, drains[-1] + 0.19))
    ports = {"g": gate_bus, "d": metal(M2, extent[0], top, extent[1], top + drain_bus, cell)}

    if source_plate:
        ports["d2"] = metal(M2, extent[0], bottom, extent[1], -0.30, cell)
        for x in sources:
            column(M1, x)
            metal(M2, x - 0.10, 0, x + 0.10, height, cell)
            column(M2, x)
        ports["s"] = metal(M3, min(0, sources[0] - 0.10), 0, max(width, sources[-1] + 0.10), height, cell)
    else:
        for x in sources:
            metal(M1, x - 0.12, -0.30, x + 0.12, height, cell)
        ports["s"] = metal(M1, 0, -0.75, width, -0.30, cell)
    return Part(cell, ports, (width, height))
