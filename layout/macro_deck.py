#!/usr/bin/env python3
import sys

import gdstk

import balun_core
import buffer_deck
import draw

sys.path.insert(0, str(draw.ROOT))
from satbalun.netlist import logical_lines

LEAVES = ["clamp", "balun_core", "bias", "buffer", "wiring"]
EXTRACTED = draw.ROOT / "build" / "extracted"
TOP = draw.ROOT / "ip" / "satbalun.sp"
WORK = draw.ROOT / "build" / "pex" / "satbalun"


def subcircuits(text):
    """{name: (ports, lines)} of the subcircuits in a netlist."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = (words[2:], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(words)
    return found


def flattened(cells, top):
    """The top cell with every instance of a cell expanded, its inner nets and devices named INSTANCE_NAME.

    Nodes keep the names that signoff gives a flat netlist's inner nets (xcore/x becomes xcore_x), so the testbenches'
    probes reach them. Ground stays ground.
    """
    ports, body = cells[top]
    lines = [f".subckt {top} {' '.join(ports)}"]
    for words in body:
        instance, nets, cell = words[0], words[1:-1], words[-1].lower()
        if instance[0].lower() != "x" or cell not in cells:
            sys.exit(f"{top}: {' '.join(words)} is no instance of a leaf")
        inner_ports, devices = cells[cell]
        if len(inner_ports) != len(nets):
            sys.exit(f"{top}: {instance} gives {len(nets)} nets to the {len(inner_ports)} ports of {cell}")
        outer = dict(zip((port.lower() for port in inner_ports), nets))
        rename = lambda node: node if node == "0" else outer.get(node.lower(), f"{instance}_{node}")
        for device in devices:
            name, letter = device[0], device[0][0].upper()
            positional = [word for word in device[1:] if "=" not in word]
            params = [word for word in device[1:] if "=" in word]
            if letter == "X":
                nodes, rest = positional[:-1], positional[-1:]
            elif letter in "CR":
                nodes, rest = positional[:2], positional[2:]
            else:
                sys.exit(f"{cell}: no use for {' '.join(device)}")
            lines.append(" ".join([f"{letter}{instance}_{name[1:]}"] + [rename(node) for node in nodes] + rest + params))
    return "\n".join(lines + [f".ends {top}", ""])


def joined():
    """The leaves' extracted netlists, Magic's for all but the buffer and the project's own for it, expanded flat in the
    top level of ip/satbalun.sp."""
    sources = [EXTRACTED / f"{leaf}.spice" for leaf in LEAVES if leaf != "buffer"] + [draw.OUT / "buffer.spice"]
    missing = [str(path) for path in sources if not path.exists()]
    if missing:
        sys.exit(f"no extracted netlist {', '.join(missing)}")
    cells = {}
    for path in sources:
        cells.update(subcircuits(path.read_text()))
    cells.update(subcircuits(TOP.read_text()))
    header = "* satbalun, written by layout/macro_deck.py from the leaves' extracted netlists and ip/satbalun.sp\n"
    return header + flattened(cells, "satbalun")


def dummies():
    """The drawn dummies that the schematics leave out and the kit's deck keeps: the shorted load unit of the core at the
    far end from R_B, with both ends on VDD and its body on VSS. The unit beside R_B has every terminal on VSS, and the
    bias block's end units every terminal on VDD, so the deck drops them."""
    width, length = balun_core.RESISTORS["load"][1:]
    loads = [("xrdummy", ["VDD", "VDD", "VSS"], "rppd", {"w": f"{width}u", "l": f"{length}u"})] * balun_core.DUMMIES
    return {"balun_core": loads}


def schematic():
    """The whole schematic in the kit's deck's form, one subcircuit a leaf and the top level over them."""
    extra = dummies()
    lines = []
    for cell in LEAVES + ["satbalun"]:
        ports, instances = buffer_deck.schematic(draw.ROOT / "ip" / f"{cell}.sp", cell)
        instances += [(f"{name}{k}", *rest) for k, (name, *rest) in enumerate(extra.get(cell, []))]
        lines += buffer_deck.deck_form(cell, ports, instances)
    return "\n".join(lines)


def deck_layout():
    """The macro for the deck: ties as wires, and each port's label also on the purpose that the deck reads."""
    library = buffer_deck.without_tie_texts(draw.OUT / "satbalun.gds", texts=("sub!", "well"))
    top = next(cell for cell in library.cells if cell.name == "satbalun")
    for text in [text for text in top.labels if text.texttype == draw.PIN]:
        top.add(gdstk.Label(text.text, text.origin, layer=text.layer, texttype=draw.TEXT))
    library.write_gds(str(WORK / "deck.gds"))


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    target = draw.OUT / "satbalun.spice"
    target.unlink(missing_ok=True)

    # magic can't extract the buffer's isolboxes, so the macro's netlist is joined from its leaves'
    target.write_text(joined())

    # and signoff's lvs can't read them either, so the kit's deck checks the whole macro
    (WORK / "satbalun.cir").write_text(schematic())
    deck_layout()
    buffer_deck.kit_lvs(WORK, "deck.gds", "satbalun.cir", "satbalun", mode="flat")


if __name__ == "__main__":
    main()
