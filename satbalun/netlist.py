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


def body(text, name):
    """The lines of subcircuit `name`, each with its fields, between its .subckt and .ends lines."""
    state = None
    found = []
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if len(fields) < 2:
                raise NetlistError(f"bad subcircuit line {line!r}")
            if fields[1].lower() == name.lower():
                if state is not None:
                    raise NetlistError(f"subcircuit {name} is defined twice")
                state = True
            elif state is True:
                raise NetlistError(f"subcircuit {fields[1]} opens inside {name}")
            continue
        if keyword == ".ends":
            if state is True:
                state = False
            continue
        if state is True:
            found.append((line, fields))
    if state is None:
        raise NetlistError(f"no subcircuit {name}")
    if state is True:
        raise NetlistError(f"subcircuit {name} has no .ends")
    return found


def subckt(text, name):
    """Instances of subcircuit `name`, with lower-case names, nodes and models."""
    instances = []
    for line, fields in body(text, name):
        if not fields[0].lower().startswith("x"):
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
    for line, fields in body(text, name):
        if not fields[0].lower().startswith("c"):
            continue
        if len(fields) < 4:
            raise NetlistError(f"bad capacitor line {line!r}")
        farads = value(fields[3])
        for net in {fields[1].lower(), fields[2].lower()} & set(wanted):
            wanted[net] += farads
            seen.add(net)
    missing = sorted(set(wanted) - seen)
    if missing:
        raise NetlistError(f"no capacitor on {', '.join(missing)} in {name}")
    return wanted


def _is_transistor(instance):
    if not instance.model.endswith(("nmos", "pmos")):
        return False
    if len(instance.nodes) != 4:
        raise NetlistError(f"{instance.name}: a transistor needs four nodes, not {len(instance.nodes)}")
    return True


def _signature(instance, nets):
    """A device's model and nets as the match compares them, each net renamed through `nets` where it is listed."""
    nodes = [nets.get(node, node) for node in instance.nodes]
    if _is_transistor(instance):
        return instance.model, nodes[1], tuple(sorted((nodes[0], nodes[2])))
    if len(nodes) < 2:
        raise NetlistError(f"{instance.name}: a device needs two nodes")
    return instance.model, tuple(sorted(nodes[:2]))


def match(schematic, extracted):
    """{schematic device: [extracted instances]}, each extracted instance given to the schematic device of its model on its nets.

    A transistor is known by its gate and its two channel nets in either order, any other device by its first two
    nodes in either order. Schematic devices on the same nets are one device, their names joined by "_". An inner
    net that the extraction renamed is taken to be the one unnamed extracted net on which its devices all find a
    partner. Extracted instances that fit no schematic device (dummies) are left out.
    """
    if not schematic:
        raise NetlistError("the schematic holds no device")
    if not extracted:
        raise NetlistError("the extraction holds no device")
    schematic_nets = {node for instance in schematic for node in instance.nodes}
    extracted_nets = {node for instance in extracted for node in instance.nodes}
    found = {_signature(instance, {}) for instance in extracted}

    # renamed inner nets
    renamed = {}
    for net in sorted(schematic_nets - extracted_nets):
        candidates = extracted_nets - schematic_nets
        on_net = [instance for instance in schematic if net in instance.nodes]
        for instance in on_net:
            candidates = {other for other in candidates if _signature(instance, renamed | {net: other}) in found}
        if len(candidates) != 1:
            devices = ", ".join(instance.name for instance in on_net)
            raise NetlistError(f"net {net} of {devices} is on {'no' if not candidates else 'more than one'} extracted net")
        other = candidates.pop()
        if other in renamed.values():
            raise NetlistError(f"extracted net {other} stands for two nets of the schematic")
        renamed[net] = other

    # schematic devices by their nets, parallel ones together
    names = {}
    for instance in schematic:
        names.setdefault(_signature(instance, renamed), []).append(instance.name)
    devices = {"_".join(group): [] for group in names.values()}
    for instance in extracted:
        group = names.get(_signature(instance, {}))
        if group:
            devices["_".join(group)].append(instance.name)
    missing = [name for name, instances in devices.items() if not instances]
    if missing:
        raise NetlistError(f"no extracted device for {', '.join(missing)}")
    return devices
