import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "layout"
KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

M1, M2, M3, M4, M5, TM1 = 1, 2, 3, 4, 5, 6
METAL = {M1: 8, M2: 10, M3: 30, M4: 50, M5: 67, TM1: 126}
METAL_NAMES = {M1: "Metal1", M2: "Metal2", M3: "Metal3", M4: "Metal4", M5: "Metal5", TM1: "TopMetal1"}
VIA = {M1: 19, M2: 29, M3: 49, M4: 66, M5: 125}
ACTIV, GATPOLY, CONT = 1, 5, 6
PIN = 2  # datatype of the pin shapes under the port labels
TEXT = 25  # datatype of net labels that are no pins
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


def via_array(cell, layer, x0, y0, x1, y1, size, space):
    columns = max(1, int((x1 - x0 + space) // (size + space)))
    rows = max(1, int((y1 - y0 + space) // (size + space)))
    if x1 - x0 < size - 1e-9 or y1 - y0 < size - 1e-9:
        sys.exit(f"no room for a via on layer {layer} in {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}")
    pitch = size + space
    left = (x0 + x1 - (columns * pitch - space)) / 2
    bottom = (y0 + y1 - (rows * pitch - space)) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = snap(left + i * pitch), snap(bottom + j * pitch)
            box(cell, layer, x, y, x + size, y + size)


def stack(rect, low, high):
    """Vias from metal `low` up to metal `high` (at most Metal5) over rect, with a pad on every metal above `low`."""
    x0, y0, x1, y1 = rect
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    width, height = max(x1 - x0, 0.4), max(y1 - y0, 0.4)
    for level in range(low, high):
        via_array(top, VIA[level], x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05, 0.19, 0.22)
        metal(level + 1, cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2)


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
