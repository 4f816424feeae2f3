import re
from dataclasses import dataclass

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.I)


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    model: str
    params: dict


def logical_lines(text):
    """The netlist's lines with continuations joined, comments and blank lines left out."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt(text, name):
    """Instances of subcircuit `name`, with lower-case names, nodes and models."""
    body = None
    instances = []
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if len(fields) < 2:
                raise NetlistError(f"bad subcircuit line {line!r}")
            if fields[1].lower() == name.lower():
                if body is not None:
                    raise NetlistError(f"subcircuit {name} is defined twice")
                body = True
            elif body is True:
                raise NetlistError(f"subcircuit {fields[1]} opens inside {name}")
            continue
        if keyword == ".ends":
            if body is True:
                body = False
            continue
        if body is not True or not keyword.startswith("x"):
            continue
        positional = [field for field in fields if "=" not in field]
        params = {}
        for field in fields:
            if "=" in field:
                key, _, value = field.partition("=")
                params[key.lower()] = value
        if len(positional) < 3:
            raise NetlistError(f"bad instance line {line!r}")
        instances.append(
            Instance(
                positional[0].lower(),
                tuple(node.lower() for node in positional[1:-1]),
                positional[-1].lower(),
                params,
            )
        )
    if body is None:
        raise NetlistError(f"no subcircuit {name}")
    if body is True:
        raise NetlistError(f"subcircuit {name} has no .ends")
    return instances


def transistors(instances, model, gate, channel):
    """Names of the devices of `model` whose gate is `gate` and whose drain and source are the two nets of `channel`."""
    gate = gate.lower()
    channel = sorted(net.lower() for net in channel)
    found = []
    for instance in instances:
        if instance.model != model.lower():
            continue
        if len(instance.nodes) != 4:
            raise NetlistError(f"{instance.name}: a transistor needs four nodes, not {len(instance.nodes)}")
        drain, gate_node, source, _ = instance.nodes
        if gate_node == gate and sorted((drain, source)) == channel:
            found.append(instance.name)
    if not found:
        raise NetlistError(f"no {model} with its gate on {gate} between {' and '.join(channel)}")
    return found


def two_terminal(instances, model, nets):
    """Names of the `model` instances between the two nets, in either order."""
    nets = sorted(net.lower() for net in nets)
    found = [
        instance.name
        for instance in instances
        if instance.model == model.lower() and sorted(instance.nodes[:2]) == nets
    ]
    if not found:
        raise NetlistError(f"no {model} between {' and '.join(nets)}")
    return found


def value(text):
    """A SPICE number with its scale suffix (10f, 1.5meg, 2e-15)."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    number, scale = match.groups()
    return float(number) * SCALES.get((scale or "").lower(), 1.0)


def wire_capacitances(text, name, nets):
    """{net: farads} of the plain capacitors (C lines) of subcircuit `name` on each of `nets`, whatever the other end."""
    wanted = {net.lower(): 0.0 for net in nets}
    seen = set()
    inside = False
    found_subckt = False
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == name.lower()
            found_subckt = found_subckt or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("c"):
            continue
        if len(fields) < 4:
            raise NetlistError(f"bad capacitor line {line!r}")
        farads = value(fields[3])
        for net in {fields[1].lower(), fields[2].lower()} & set(wanted):
            wanted[net] += farads
            seen.add(net)
    if not found_subckt:
        raise NetlistError(f"no subcircuit {name}")
    missing = sorted(set(wanted) - seen)
    if missing:
        raise NetlistError(f"no capacitor on {', '.join(missing)} in {name}")
    return wanted
