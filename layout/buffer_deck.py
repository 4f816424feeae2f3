#!/usr/bin/env python3
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk

import draw

sys.path.insert(0, str(draw.ROOT))
from satbalun.netlist import logical_lines, value

LVS = draw.KLAYOUT_PATH / "tech" / "lvs" / "run_lvs.py"
MAGICRC = draw.KLAYOUT_PATH.parent / "magic" / "ihp-sg13g2.magicrc"
SCHEMATIC = draw.ROOT / "ip" / "buffer.sp"
WORK = draw.ROOT / "build" / "pex" / "buffer"
TAP = "xtapp"  # the tie of each isolated p-well to its follower's source
ISOLBOX_NETS = {"OUTP": "NWP", "OUTN": "NWN"}  # the deep n-well of each box, by the box's p-well net
KINDS = {"M": ("sg13_lv_nmos", "sg13_lv_pmos"), "R": ("rppd", "rhigh"), "C": ("cap_cmim",), "D": ("isolbox", "dantenna")}


def run(command, log, cwd=WORK):
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT, env=draw.klayout_env(technology=False))
    if done.returncode != 0:
        sys.exit(f"{command[0]} failed, see {log}")


def schematic(path=SCHEMATIC, name="buffer"):
    """A subcircuit's ports and instances as (name, nets, model, {parameter: text})."""
    text = path.read_text()
    lower = text.lower()
    start = lower.index(f".subckt {name}")
    body = text[start:lower.index(".ends", start)]
    lines = logical_lines(body)
    ports = lines[0].split()[2:]
    found = []
    for line in lines[1:]:
        words = [word for word in line.split() if "=" not in word]
        found.append((words[0], words[1:-1], words[-1], dict(word.split("=") for word in line.split() if "=" in word)))
    return ports, found


def deck_form(name, ports, instances):
    """A subcircuit as the kit's deck reads it: one letter a device, and each box's deep n-well on a net of its own.

    The deck joins a drawn nBuLay to nothing but the isolbox's own terminal, so the tie of the deep n-well to the output
    is not seen by it; that tie is drawn as the ring's Metal1 on the follower's source bus. Instances of the project's
    own subcircuits stay as they are.
    """
    lines = [f".subckt {name} {' '.join(ports)}"]
    for instance, nets, model, params in instances:
        letter = next((letter for letter, kinds in KINDS.items() if model in kinds), "X")
        if model == "isolbox":
            nets = [nets[0], ISOLBOX_NETS[nets[0]], nets[2]]
        values = " ".join(f"{key}={value}" for key, value in params.items())
        lines.append(f"{letter}{instance[1:]} {' '.join(nets)} {model} {values}".rstrip())
    return lines + [f".ends {name}", ""]


def without_tie_texts(source, texts=("sub!",)):
    """A GDS read with the ties' texts (sub! on a ptap1, well on an ntap1) taken out, so that the deck takes the taps
    for wires."""
    library = gdstk.read_gds(str(source))
    for cell in library.cells:
        for text in [text for text in cell.labels if text.text.lower() in texts]:
            cell.remove(text)
    return library


def copies():
    """The drawn GDS for the deck, and for Magic without the ties in the boxes, since Magic takes an isolated p-well for
    the substrate and would short each output to VSS."""
    library = without_tie_texts(draw.OUT / "buffer.gds")
    library.write_gds(str(WORK / "deck.gds"))
    top = next(cell for cell in library.cells if cell.name == "buffer")
    ties = [reference for reference in top.references if reference.cell.name == TAP]
    if len(ties) != 2:
        sys.exit(f"expected two {TAP} ties in the buffer, found {len(ties)}")
    for reference in ties:
        top.remove(reference)
    library.write_gds(str(WORK / "magic.gds"))


def kit_lvs(work, layout, netlist, cell, mode="deep"):
    """The kit's KLayout LVS deck on a layout against the deck's form of its schematic. Returns the extracted netlist."""
    folder = work / "lvs"
    log = work / "lvs.log"
    # KLayout appends to the deck's log in the run folder, and the kit's runner takes the first verdict in that log.
    # The folder is emptied first, so that a match left by an earlier run cannot hide a mismatch.
    shutil.rmtree(folder, ignore_errors=True)
    run([draw.KIT_PYTHON, str(LVS), f"--layout={layout}", f"--netlist={netlist}", f"--run_dir={folder}",
         f"--topcell={cell}", f"--run_mode={mode}"], log, cwd=work)
    deck_log = folder / f"{Path(layout).stem}.log"
    verdict = deck_log.read_text() if deck_log.exists() else ""
    passed = re.search(r"\|\s*Status\s*\|\s*PASS\s*\|", log.read_text())
    if not passed or "Netlists match" not in verdict or "Netlists don't match" in verdict:
        sys.exit(f"the layout of {cell} does not match its schematic in the kit's LVS deck, see {log}")
    return (folder / f"{Path(layout).stem}_extracted.cir").read_text()


def magic_capacitors():
    """(net, net, farads) between the drawn nets, from Magic's capacitance-only extraction."""
    script = WORK / "extract.tcl"
    script.write_text("drc off\ngds readonly true\ngds read magic.gds\nload buffer\nselect top cell\nexpand\n"
                      "extract do local\nextract no resistance\nextract all\next2spice lvs\next2spice cthresh 0\n"
                      "ext2spice subcircuit top on\next2spice hierarchy off\next2spice -o magic.spice\nquit -noprompt\n")
    (WORK / "magic.spice").unlink(missing_ok=True)
    run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)], WORK / "magic.log")
    if not (WORK / "magic.spice").exists():
        sys.exit(f"Magic wrote no netlist, see {WORK / 'magic.log'}")
    found = []
    for line in logical_lines((WORK / "magic.spice").read_text()):
        words = line.split()
        if words[0][0] in "Cc" and len(words) >= 4:
            found.append((words[1], words[2], value(words[3])))
    if not found:
        sys.exit("Magic found no capacitance in the buffer")
    return found


def on_net(node, nets):
    """A Magic node on one of the schematic's nets. Magic keeps each box's n-well apart from its ring's ntap, and a
    poly resistor's body apart from the substrate under it; the well is the output of its side (the p side lies at
    x < 0) and the body is VSS."""
    if node in nets:
        return node
    if re.fullmatch(r"w_n?\d+_n?\d+#", node):
        return "OUTP" if node.startswith("w_n") else "OUTN"
    if re.fullmatch(r"xr\w+/a_\d+_\d+#", node):
        return "VSS"
    sys.exit(f"Magic's node {node} is on no net of the schematic")


def netlist(ports, instances, extracted, capacitors):
    """The deck's devices with the schematic's finger counts, the box's deep n-well on its output, and Magic's wiring."""
    nets = set(ports) | {net for _, instance_nets, *_ in instances for net in instance_nets}
    fingers = {(tuple(sorted((nets_[0], nets_[2]))), nets_[1]): params.get("ng", "1") for _, nets_, model, params in instances
               if model == "sg13_lv_nmos"}
    lines = [f"* buffer, extracted by the project from {draw.OUT / 'buffer.gds'}", f".subckt buffer {' '.join(ports)}"]
    for number, line in enumerate(logical_lines(extracted)):
        words = line.replace("\\", "").split()
        letter, rest = words[0][0].upper(), words[1:]
        params = {key.lower(): text for key, _, text in (word.partition("=") for word in rest if "=" in word)}
        terminals = [word for word in rest if "=" not in word]
        if letter == ".":
            continue
        if letter == "M":
            drain, gate, source, body, model = terminals
            ng = fingers.get((tuple(sorted((drain, source))), gate))
            if ng is None:
                sys.exit(f"the deck found a transistor on {drain} {gate} {source} that the schematic does not hold")
            sizes = " ".join(f"{key}={params[key]}" for key in ("w", "l", "as", "ad", "ps", "pd"))
            lines.append(f"X{number} {drain} {gate} {source} {body} {model} {sizes} ng={ng}")
        elif letter == "R":
            a, b, bulk, model = terminals
            lines.append(f"X{number} {a} {b} {bulk} {model} w={params['w']} l={params['l']}")
        elif letter == "C":
            top_plate, bottom_plate, model = terminals
            lines.append(f"X{number} {top_plate} {bottom_plate} {model} w={params['w']} l={params['l']}")
        elif letter == "D":
            well, _, substrate, model = terminals
            area, perimeter = value(params["a"]) * 1e12, value(params["p"]) * 1e6
            root = math.sqrt((perimeter / 4) ** 2 - area)
            width, length = perimeter / 4 - root, perimeter / 4 + root
            lines.append(f"X{number} {well} {well} {substrate} {model} w={width:.4g}u l={length:.4g}u")
        else:
            sys.exit(f"the deck found a device the buffer has no use for: {line}")
    wires = {}
    for a, b, farads in capacitors:
        a, b = sorted((on_net(a, nets), on_net(b, nets)))
        if a != b:
            wires[a, b] = wires.get((a, b), 0.0) + farads
    lines += [f"Cw{n} {a} {b} {farads:.6g}" for n, ((a, b), farads) in enumerate(sorted(wires.items()))]
    return "\n".join(lines + [".ends buffer", ""])


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    target = draw.OUT / "buffer.spice"
    target.unlink(missing_ok=True)
    ports, instances = schematic()
    (WORK / "buffer.cir").write_text("\n".join(deck_form("buffer", ports, instances)))
    copies()
    extracted = kit_lvs(WORK, "deck.gds", "buffer.cir", "buffer")
    target.write_text(netlist(ports, instances, extracted, magic_capacitors()))


if __name__ == "__main__":
    main()
