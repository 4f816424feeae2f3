import argparse
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
TECH_LEF = KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
LAYER_MAP = KIT / "libs.tech" / "klayout" / "tech" / "sg13g2.map"
PATHS = ROOT / "layout" / "supply"
MACRO = "satbalun"
SUPPLIES = ("VDD", "VSS")
MARKER = (63, 0)  # the kit's text layer
MARKER_NAME = re.compile(r"[a-z][a-z0-9_]*(\.[A-Za-z0-9_]+)+")
PIN = 2  # datatype of pin shapes
LIMIT_MV = 3.0
COMMAND = "make supply-resistances"
EPSILON = 1e-6
JOIN = 1e-3  # um


class SupplyError(ValueError):
    pass


# technology

@dataclass(frozen=True)
class Layer:
    name: str
    kind: str  # ROUTING or CUT
    resistance: float  # ohm a square, or ohm a cut
    density: float  # mA an um of width, or mA a cut


def technology(text):
    """The routing and cut layers from Metal1 up, in the LEF's order, with their resistance and DC current density."""
    text = re.sub(r"#[^\n]*", "", text)
    layers = []
    for match in re.finditer(r"^\s*LAYER\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        name, body = match.groups()
        kind = re.search(r"\bTYPE\s+(\w+)\s*;", body)
        if not kind or kind.group(1) not in ("ROUTING", "CUT"):
            continue
        kind = kind.group(1)
        pattern = r"\bRESISTANCE\s+RPERSQ\s+(\S+)\s*;" if kind == "ROUTING" else r"\bRESISTANCE\s+(\S+)\s*;"
        resistance = re.search(pattern, body)
        density = re.search(r"\bDCCURRENTDENSITY\s+AVERAGE\s+(\S+)\s*;", body)
        layers.append((name, kind, resistance and resistance.group(1), density and density.group(1)))
    names = [name for name, *_ in layers]
    if "Metal1" not in names:
        raise SupplyError("the technology LEF has no routing layer Metal1")
    stack = []
    for name, kind, resistance, density in layers[names.index("Metal1"):]:
        if resistance is None or density is None:
            raise SupplyError(f"the technology LEF gives {name} no {'resistance' if resistance is None else 'current density'}")
        try:
            values = float(resistance), float(density)
        except ValueError:
            raise SupplyError(f"the technology LEF gives {name} an unreadable value") from None
        if not all(math.isfinite(v) and v > 0 for v in values):
            raise SupplyError(f"the technology LEF gives {name} a resistance or density that is not positive")
        stack.append(Layer(name, kind, *values))
    kinds = [layer.kind for layer in stack]
    if kinds[0::2] != ["ROUTING"] * len(kinds[0::2]) or kinds[1::2] != ["CUT"] * len(kinds[1::2]) or kinds[-1] != "ROUTING":
        raise SupplyError("the technology LEF's layers from Metal1 up do not alternate between metal and cut")
    return stack


def layer_numbers(text, names):
    """{layer name: (gds layer, datatype)} of the drawn metal and cut shapes, from the kit's layer map."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 4 or not fields[2].isdigit() or not fields[3].isdigit():
            continue
        name, purposes = fields[0], fields[1].split(",")
        if "NET" in purposes or "VIA" in purposes:
            found.setdefault(name, (int(fields[2]), int(fields[3])))
    missing = [name for name in names if name not in found]
    if missing:
        raise SupplyError(f"the layer map gives no drawn layer for {', '.join(missing)}")
    return {name: found[name] for name in names}


# paths

@dataclass(frozen=True)
class Step:
    at: str
    metal: str
    current: str = ""
    fingers: bool = False


@dataclass
class Route:
    cell: str
    net: str
    device: str
    steps: list


def read_paths(folder):
    """{cell: [Route]} from each NAME.toml of the folder but the budget."""
    files = sorted(p for p in Path(folder).glob("*.toml") if p.name != "currents.toml")
    if not files:
        raise SupplyError(f"no path list in {folder}")
    paths = {}
    for file in files:
        try:
            data = tomllib.loads(file.read_text())
        except tomllib.TOMLDecodeError as error:
            raise SupplyError(f"{file.name}: {error}") from None
        unknown = set(data) - {"path"}
        if unknown or not data.get("path"):
            raise SupplyError(f"{file.name}: expected [[path]] tables only")
        paths[file.stem] = [_path(file.stem, entry, f"{file.name} path {k + 1}") for k, entry in enumerate(data["path"])]
    return paths


def _path(cell, entry, where):
    if set(entry) != {"net", "device", "steps"}:
        raise SupplyError(f"{where}: a path has exactly net, device and steps")
    steps = []
    for k, step in enumerate(entry["steps"]):
        if not isinstance(step, dict) or not {"at", "metal"} <= set(step) <= {"at", "metal", "current", "fingers"}:
            raise SupplyError(f"{where}, step {k + 1}: a step has at, metal, and current unless it is the last")
        steps.append(Step(step["at"], step["metal"], step.get("current", ""), bool(step.get("fingers", False))))
    if len(steps) < 2:
        raise SupplyError(f"{where}: a path needs two steps at least")
    if any(not step.current for step in steps[:-1]) or steps[-1].current:
        raise SupplyError(f"{where}: every step but the last names the current on to the next")
    return Route(cell, entry["net"], entry["device"], steps)


def read_currents(text):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SupplyError(f"currents: {error}") from None
    currents = data.get("current")
    if not isinstance(currents, dict) or not currents:
        raise SupplyError("currents: no [current] table")
    for name, value in currents.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise SupplyError(f"currents: {name} is not a positive number of mA")
    return {name: float(value) for name, value in currents.items()}


def chained(paths, cell):
    """The paths to judge in `cell`: its own, or in the macro every leaf path behind the macro path that reaches it."""
    if cell != MACRO:
        if cell not in paths:
            raise SupplyError(f"no path list for cell {cell}")
        return list(paths[cell])
    if "wiring" not in paths:
        raise SupplyError("no path list for the macro's wiring")
    trunks = paths["wiring"]
    whole = list(trunks)
    for leaf, own in paths.items():
        if leaf == "wiring":
            continue
        for path in own:
            if path.net not in SUPPLIES:
                whole.append(path)
                continue
            start = path.steps[0]
            feeds = [t for t in trunks if t.net == path.net and (t.steps[-1].at, t.steps[-1].metal) == (start.at, start.metal)]
            if len(feeds) != 1:
                raise SupplyError(f"{len(feeds)} macro paths of {path.net} end at {start.at} on {start.metal}, where "
                                  f"{leaf}'s path to {path.device} starts; expected one")
            whole.append(Route(leaf, path.net, path.device, feeds[0].steps[:-1] + path.steps))
    return whole


# arithmetic

@dataclass
class Piece:
    """A wire (layer, length in um, squares, least width in um) or a via array (layer, cuts) of a path."""
    layer: str
    current: float  # mA
    squares: float = 0.0
    width: float = 0.0
    length: float = 0.0
    cuts: int = 0
    where: str = ""
    drop_mv: float = 0.0
    allowed: float = 0.0  # mA


@dataclass
class Result:
    path: Route
    pieces: list
    drop_mv: float = 0.0
    faults: list = field(default_factory=list)


def judge(path, pieces, stack):
    """Each piece's drop (mV) and density against the LEF, summed along the path."""
    layers = {layer.name: layer for layer in stack}
    result = Result(path, pieces)
    for piece in pieces:
        layer = layers.get(piece.layer)
        if layer is None:
            raise SupplyError(f"{piece.where}: no layer {piece.layer} in the technology")
        if layer.kind == "ROUTING":
            if piece.width <= 0 or piece.squares < 0:
                raise SupplyError(f"{piece.where}: a wire with no width")
            ohms = piece.squares * layer.resistance
            allowed = layer.density * piece.width
            need = f"{piece.current:.3g} mA on {piece.width:.3g} um of {layer.name}, {allowed:.3g} mA allowed"
        else:
            if piece.cuts < 1:
                raise SupplyError(f"{piece.where}: no cut of {layer.name}")
            ohms = layer.resistance / piece.cuts
            allowed = layer.density * piece.cuts
            need = f"{piece.current:.3g} mA through {piece.cuts} cuts of {layer.name}, {allowed:.3g} mA allowed"
        piece.drop_mv = piece.current * ohms
        piece.allowed = allowed
        result.drop_mv += piece.drop_mv
        if piece.current > allowed * (1 + EPSILON):
            result.faults.append(f"{piece.where}: {need}")
    return result


def worst(results, net):
    """The result of `net` with the largest drop."""
    found = [result for result in results if result.path.net == net]
    if not found:
        raise SupplyError(f"no path of {net}")
    return max(found, key=lambda result: result.drop_mv)


# geometry

class Layout:
    """A cell of a GDS flattened: each listed layer's drawn metal merged, its cuts, its pins and the path markers."""

    def __init__(self, gds, stack, names, cell=None):
        import gdstk
        import numpy as np

        self.gdstk, self.np = gdstk, np
        gds = Path(gds)
        if not gds.is_file():
            raise SupplyError(f"{gds}: no such file")
        library = gdstk.read_gds(str(gds))
        tops = {c.name: c for c in library.top_level()}
        name = cell or gds.stem
        if name not in tops:
            raise SupplyError(f"{gds.name} has no top cell {name}")
        top = tops[name]
        self.name = name
        self.metals = [layer.name for layer in stack if layer.kind == "ROUTING"]
        self.vias = [layer.name for layer in stack if layer.kind == "CUT"]
        self.metal, self.cuts, self.pins = {}, {}, {}
        for layer, (number, datatype) in names.items():
            drawn = top.get_polygons(layer=number, datatype=datatype)
            if layer in self.vias:
                boxes = np.array([[*p.bounding_box()[0], *p.bounding_box()[1]] for p in drawn]).reshape(-1, 4)
                self.cuts[layer] = boxes
            else:
                # shapes that only touch stay apart in a plain union, so the metal is grown a hair, joined and shrunk back
                grown = gdstk.offset(drawn, JOIN, join="miter", use_union=True) if drawn else []
                merged = gdstk.offset(grown, -JOIN, join="miter") if grown else []
                self.metal[layer] = [(p, p.bounding_box()) for p in merged]
                self.pins[layer] = (top.get_polygons(layer=number, datatype=PIN),
                                    top.get_labels(layer=number, texttype=PIN))
        self.markers = {}
        for text in top.get_labels(layer=MARKER[0], texttype=MARKER[1]):
            # the kit's PCells put their device texts (sub!, well) on the same layer
            if not MARKER_NAME.fullmatch(text.text):
                continue
            if text.text in self.markers:
                raise SupplyError(f"marker {text.text} stands twice in {name}")
            self.markers[text.text] = tuple(text.origin)

    def point(self, marker):
        if marker not in self.markers:
            raise SupplyError(f"no marker {marker} in {self.name}")
        return self.markers[marker]

    def shape(self, layer, point, where):
        """The merged shape of `layer` that holds the point."""
        if layer not in self.metal:
            raise SupplyError(f"{where}: {layer} is not a metal of the layer map")
        x, y = point
        for polygon, ((x0, y0), (x1, y1)) in self.metal[layer]:
            if x0 - EPSILON <= x <= x1 + EPSILON and y0 - EPSILON <= y <= y1 + EPSILON and polygon.contain(point):
                return polygon
        raise SupplyError(f"{where}: no {layer} under the point ({x:.3f}, {y:.3f})")

    def on_pin(self, net, layer, point):
        shapes, labels = self.pins.get(layer, ([], []))
        named = [shape for shape in shapes if any(t.text == net and shape.contain(t.origin) for t in labels)]
        return any(shape.contain(point) for shape in named)

    def wire(self, layer, start, end, where):
        """Length, squares and least width of the straight wire of `layer` from start to end."""
        (xa, ya), (xb, yb) = start, end
        along = 0 if abs(ya - yb) < EPSILON else 1 if abs(xa - xb) < EPSILON else None
        if along is None:
            raise SupplyError(f"{where}: the markers are not in line along x or y")
        polygon = self.shape(layer, start, where)
        if not polygon.contain(end):
            raise SupplyError(f"{where}: the {layer} shape at the first marker does not reach the second")
        across = 1 - along
        low, high = sorted((start[along], end[along]))
        level = start[across]
        points = polygon.points
        cuts = sorted({low, high} | {p[along] for p in points if low < p[along] < high})
        squares, least = 0.0, math.inf
        for a, b in zip(cuts, cuts[1:]):
            width = _section(points, along, (a + b) / 2, level)
            if width is None:
                raise SupplyError(f"{where}: the wire leaves its line between {a:.3f} and {b:.3f}")
            squares += (b - a) / width
            least = min(least, width)
        if not math.isfinite(least):
            raise SupplyError(f"{where}: the two markers stand on the same point")
        return high - low, squares, least

    def stack(self, lower, upper, point, fingers, where):
        """{cut layer: cuts} between metal `lower` and metal `upper` at the point, each layer between them in turn.

        fingers names the end ("lower" or "upper") whose metal is a device's separate finger strips, whose cuts count
        over every strip.
        """
        low, high = self.metals.index(lower), self.metals.index(upper)
        found = {}
        for level in range(low, high):
            cut = self.vias[level]
            below = self._region(self.metals[level], point, fingers == "lower" and level == low, where)
            above = self._region(self.metals[level + 1], point, fingers == "upper" and level + 1 == high, where)
            boxes = self.cuts[cut]
            centres = (boxes[:, 0:2] + boxes[:, 2:4]) / 2
            inside = self.np.ones(len(centres), dtype=bool)
            for polygons, ((x0, y0), (x1, y1)) in (below, above):
                near = (centres[:, 0] >= x0) & (centres[:, 0] <= x1) & (centres[:, 1] >= y0) & (centres[:, 1] <= y1)
                held = self.np.zeros(len(centres), dtype=bool)
                if near.any():
                    held[near] = self.gdstk.inside(centres[near], polygons)
                inside &= held
            found[cut] = int(inside.sum())
        return found

    def _region(self, layer, point, fingers, where):
        """(polygons, bounding box) of the metal whose cuts count: the shape at the point, or every shape of a finger layer."""
        if fingers:
            polygons = [polygon for polygon, _ in self.metal[layer]]
            if not polygons:
                raise SupplyError(f"{where}: no {layer} drawn")
            return polygons, ((-math.inf, -math.inf), (math.inf, math.inf))
        polygon = self.shape(layer, point, where)
        return [polygon], polygon.bounding_box()


def _section(points, along, position, level):
    """Width across the line through `level` of the polygon's cross-section at `position` along it, or None."""
    across = 1 - along
    crossings = []
    count = len(points)
    for k in range(count):
        p, q = points[k], points[(k + 1) % count]
        if (p[along] - position) * (q[along] - position) < 0:
            t = (position - p[along]) / (q[along] - p[along])
            crossings.append(p[across] + t * (q[across] - p[across]))
    crossings.sort()
    spans = []
    for a, b in zip(crossings[0::2], crossings[1::2]):
        # a hole's bridge splits one span into two that touch
        if spans and abs(spans[-1][1] - a) < EPSILON:
            spans[-1][1] = b
        else:
            spans.append([a, b])
    for a, b in spans:
        if a - EPSILON <= level <= b + EPSILON:
            return b - a
    return None


def budget_current(name, currents, where):
    """The budget's current of `name`, or the sum of the currents that it joins with "+"."""
    parts = name.split("+")
    missing = [part for part in parts if part not in currents]
    if missing:
        raise SupplyError(f"{where}: no current {', '.join(missing)} in the budget")
    return sum(currents[part] for part in parts)


def measure(layout, path, currents, pins=True):
    """The pieces of a path as drawn."""
    pieces = []
    label = f"{path.cell} {path.net} to {path.device}"
    first = path.steps[0]
    if pins and path.net in SUPPLIES and not layout.on_pin(path.net, first.metal, layout.point(first.at)):
        raise SupplyError(f"{label}: its first marker {first.at} is not on a {path.net} pin of {first.metal}")
    for step, after in zip(path.steps, path.steps[1:]):
        current = budget_current(step.current, currents, label)
        where = f"{label}, {step.at} to {after.at}"
        if step.at != after.at:
            if step.metal != after.metal:
                raise SupplyError(f"{where}: a wire changes metal from {step.metal} to {after.metal}")
            if step.fingers or after.fingers:
                raise SupplyError(f"{where}: finger strips join their neighbours by vias only")
            length, squares, width = layout.wire(step.metal, layout.point(step.at), layout.point(after.at), where)
            pieces.append(Piece(step.metal, current, squares=squares, width=width, length=length, where=where))
            continue
        if step.metal == after.metal:
            raise SupplyError(f"{where}: a step to the same marker on the same metal")
        for metal in (step.metal, after.metal):
            if metal not in layout.metals:
                raise SupplyError(f"{where}: {metal} is not a metal of the technology")
        lower, upper = sorted((step, after), key=lambda s: layout.metals.index(s.metal))
        if lower.fingers and upper.fingers:
            raise SupplyError(f"{where}: only one end of a via stack can be finger strips")
        fingers = "lower" if lower.fingers else "upper" if upper.fingers else None
        cuts = layout.stack(lower.metal, upper.metal, layout.point(step.at), fingers, where)
        for cut, count in cuts.items():
            pieces.append(Piece(cut, current, cuts=count, where=f"{where} ({cut})"))
    return pieces


# generated resistances

def read_resistances(text):
    values = dict(re.findall(r"\b(r(?:vdd|vss))\s*=\s*([0-9.eE+-]+)", text))
    if set(values) != {"rvdd", "rvss"}:
        raise SupplyError("the supply resistance file gives no rvdd and rvss")
    return {"VDD": float(values["rvdd"]), "VSS": float(values["rvss"])}


def write_resistances(resistances):
    """The generated include of the testbench, each value rounded up to four figures so that it bounds the drawn one."""
    def up(value):
        if value <= 0:
            return value
        scale = 10 ** (math.floor(math.log10(value)) - 3)
        return math.ceil(value / scale - 1e-9) * scale

    return (
        f"* generated by `{COMMAND}` (python -m satbalun.supply --write) from the drawn macro; not edited\n"
        "* each supply's worst path drop at its budget current, over that current: the testbench puts the whole\n"
        "* supply current through it, so that every device sees the worst drop\n"
        f".param rvdd={up(resistances['VDD']):.4g} rvss={up(resistances['VSS']):.4g}\n"
    )


# command

def run(gds, paths_folder=PATHS, currents_file=None, lef=TECH_LEF, layer_map=LAYER_MAP, limit_mv=LIMIT_MV):
    """(results, {supply: worst Result}, faults) of the cell in the GDS."""
    for file, what in ((Path(lef), "technology LEF"), (Path(layer_map), "layer map")):
        if not file.is_file():
            raise SupplyError(f"no {what} at {file}")
    stack = technology(Path(lef).read_text())
    numbers = layer_numbers(Path(layer_map).read_text(), [layer.name for layer in stack])
    currents_file = Path(currents_file or Path(paths_folder) / "currents.toml")
    if not currents_file.is_file():
        raise SupplyError(f"no current budget at {currents_file}")
    currents = read_currents(currents_file.read_text())
    layout = Layout(gds, stack, numbers)
    paths = chained(read_paths(paths_folder), layout.name)
    results = [judge(path, measure(layout, path, currents), stack) for path in paths]
    faults = [fault for result in results for fault in result.faults]
    worst_paths = {}
    for net in SUPPLIES:
        if any(result.path.net == net for result in results):
            worst_paths[net] = worst(results, net)
            if worst_paths[net].drop_mv > limit_mv:
                result = worst_paths[net]
                faults.append(f"{net}: {result.drop_mv:.3f} mV to {result.path.device} ({result.path.cell}), over {limit_mv:g} mV")
    return results, worst_paths, faults, currents


def table(results):
    lines = ["| net | to | piece | current mA | width um or cuts | squares | drop mV |", "|---|---|---|---|---|---|---|"]
    for result in results:
        for piece in result.pieces:
            size = f"{piece.width:.2f}" if not piece.cuts else str(piece.cuts)
            lines.append(f"| {result.path.net} | {result.path.device} | {piece.layer} | {piece.current:.3g} | {size} | "
                         f"{piece.squares:.2f} | {piece.drop_mv:.3f} |")
        lines.append(f"| {result.path.net} | {result.path.device} | whole path | | | | {result.drop_mv:.3f} |")
    return "\n".join(lines)


def rst(results, worst_paths, command):
    """The paths as reStructuredText tables: every path's drop and its piece nearest its density, then the worst path
    of each supply piece by piece."""
    def rows(header, body):
        lines = [".. list-table::", "   :header-rows: 1", ""]
        for row in [header] + body:
            lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
        return lines + [""]

    def name(result):
        cell = "macro" if result.path.cell == "wiring" else result.path.cell
        return f"{result.path.net}, {cell}: {result.path.device}"

    def size(piece):
        return f"{piece.cuts} cuts" if piece.cuts else f"{piece.width:.2f} um"

    lines = [f".. generated by `{command}`; not edited", ""]
    body = []
    for result in results:
        tight = max(result.pieces, key=lambda piece: piece.current / piece.allowed)
        body.append([name(result), f"{result.drop_mv:.3f}", f"{tight.layer}, {size(tight)}",
                     f"{tight.current:.3g}", f"{tight.allowed:.3g}"])
    lines += rows(["path", "drop (mV)", "piece nearest its density", "current (mA)", "limit (mA)"], body)
    for net, result in worst_paths.items():
        lines += [f"Worst {net} path, {name(result)}:", ""]
        body = [[piece.layer, size(piece), f"{piece.current:.3g}", f"{piece.allowed:.3g}", f"{piece.drop_mv:.3f}"]
                for piece in result.pieces]
        lines += rows(["piece", "width or cuts", "current (mA)", "limit (mA)", "drop (mV)"], body)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m satbalun.supply",
                                     description="current density and supply drop of the drawn supply paths")
    parser.add_argument("gds")
    parser.add_argument("--paths", default=str(PATHS))
    parser.add_argument("--lef", default=str(TECH_LEF))
    parser.add_argument("--map", default=str(LAYER_MAP))
    parser.add_argument("--limit-mv", type=float, default=LIMIT_MV)
    group = parser.add_mutually_exclusive_group()
    group.add_argument("--write", help="write each supply's resistance into this file")
    group.add_argument("--against", help="fail where the drawn resistance is over this file's")
    parser.add_argument("--table", help="write the paths as reStructuredText tables into this file (with --write)")
    args = parser.parse_args(argv)
    try:
        results, worst_paths, faults, currents = run(args.gds, args.paths, None, args.lef, args.map, args.limit_mv)
        print(table(results))
        resistances = {}
        for net, result in worst_paths.items():
            supply = budget_current(result.path.steps[0].current, currents, net)
            resistances[net] = result.drop_mv / supply
            print(f"{net}: worst {result.drop_mv:.3f} mV to {result.path.device} ({result.path.cell}) at "
                  f"{supply:.3g} mA, {resistances[net]:.4f} ohm for the whole supply current")
        if args.write or args.against:
            if set(resistances) != set(SUPPLIES):
                raise SupplyError(f"the cell's paths give no worst path for {', '.join(set(SUPPLIES) - set(resistances))}")
        if args.against:
            committed = read_resistances(Path(args.against).read_text())
            for net in SUPPLIES:
                if resistances[net] > committed[net]:
                    faults.append(f"{net}: the drawn {resistances[net]:.4f} ohm is over the committed {committed[net]:.4g} ohm")
        if faults:
            print("\n".join(["failed:"] + faults), file=sys.stderr)
            return 1
        if args.write:
            Path(args.write).write_text(write_resistances(resistances))
            print(f"wrote {args.write}")
            if args.table:
                Path(args.table).write_text(rst(results, worst_paths, COMMAND))
                print(f"wrote {args.table}")
        print("supply paths within density and drop")
        return 0
    except (SupplyError, OSError) as error:
        print(f"supply: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
