import json
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from satbalun import netlist, report
from satbalun.deck import BenchError, environment, printed, simulate

BUDGET = ROOT / "layout" / "supply" / "currents.toml"
LEAVES = {"balun_core": "core", "buffer": "buffer", "bias": "bias"}  # the budget's name of each leaf that draws current


def metered_top(text):
    """The top level with each leaf's supply leads through an ammeter of its own, and the ammeters by leaf."""
    header = [line.split() for line in netlist.logical_lines(text) if line.lower().startswith(".subckt satbalun")]
    if len(header) != 1:
        raise BenchError("the top level holds no one .subckt satbalun")
    ports = [port.lower() for port in header[0][2:]]
    lines = [" ".join(header[0])]
    meters = {}
    for instance in netlist.subckt(text, "satbalun"):
        nodes = list(instance.nodes)
        if instance.model in LEAVES:
            for supply in ("vdd", "vss"):
                if supply not in nodes:
                    raise BenchError(f"{instance.name} has no {supply} node")
                inner = f"{supply}_{instance.name}"
                nodes[nodes.index(supply)] = inner
                meter = f"vmeter_{instance.name}_{supply}"
                lines.append(f"{meter} {supply} {inner} 0" if supply == "vdd" else f"{meter} {inner} {supply} 0")
                meters[f"{LEAVES[instance.model]}_{supply}"] = f"i(v.xdut.{meter})"
        lines.append(" ".join([instance.name, *nodes, instance.model]))
    missing = [leaf for leaf in LEAVES.values() if f"{leaf}_vdd" not in meters]
    if missing or not {"vdd", "vss"} <= set(ports):
        raise BenchError(f"the top level places no {', '.join(missing) or 'supply port'}")
    lines.append(".ends satbalun")
    return "\n".join(lines) + "\n", meters


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    cells = Path(environment("SIGNOFF_NETLIST")).read_text()
    top_text, meters = metered_top((ROOT / "ip" / "satbalun.sp").read_text())
    top = folder / "top.sp"
    top.write_text(top_text)

    # devices found by their nets, since the extracted leaves rename them finger by finger
    core = netlist.subckt(cells, "balun_core")
    buffer = netlist.subckt(cells, "buffer")
    groups = {
        "cg": [("xcore", netlist.transistors(core, "sg13_lv_nmos", "ibcg", ("cp", "in")))],
        "cs": [("xcore", netlist.transistors(core, "sg13_lv_nmos", "gcs", ("x", "vss")))],
        "follower": [("xbuf", netlist.transistors(buffer, "sg13_lv_nmos", gate, ("vdd", out))) for gate, out in (("gp", "outp"), ("gn", "outn"))],
        "sink": [("xbuf", netlist.transistors(buffer, "sg13_lv_nmos", "ibbuf", (out, source))) for out, source in (("outp", "sp"), ("outn", "sn"))],
    }
    probes = {name: [[f"@n.xdut.{leaf}.{device}.nsg13_lv_nmos[ids]" for device in devices] for leaf, devices in sides]
              for name, sides in groups.items()}
    wanted = list(meters.values())
    wanted += [probe for sides in probes.values() for side in sides for probe in side]
    tokens = {"SIGNOFF_HEADER": environment("SIGNOFF_HEADER"), "SIGNOFF_NETLIST": str(Path(environment("SIGNOFF_NETLIST"))),
              "TOP": str(top), "SENSOR": str(ROOT / "benches" / "sensor.sp"), "SUPPLY": str(ROOT / "benches" / "supply.sp"),
              "PROBES": "\n".join(f"print {name}" for name in wanted)}
    op = printed(simulate(folder, ROOT / "benches" / "currents.sp", tokens), wanted)

    # magnitudes in mA; a leaf's ammeters read the current into its vdd and out of its vss
    currents = {name: 1e3 * abs(op[meter]) for name, meter in meters.items()}
    currents["vdd"] = sum(currents[f"{leaf}_vdd"] for leaf in LEAVES.values())
    currents["vss"] = sum(currents[f"{leaf}_vss"] for leaf in LEAVES.values())
    sides = {name: [1e3 * abs(sum(op[probe] for probe in side)) for side in group] for name, group in probes.items()}
    for name, values in sides.items():
        currents[name] = max(values)

    # the core's replicas and the buffer's sink reference, by what their leaf's vss carries besides
    currents["replicas"] = currents["core_vss"] - currents["cg"] - currents["cs"]
    currents["reference"] = currents["buffer_vss"] - sum(sides["sink"])
    if min(currents["replicas"], currents["reference"]) <= 0:
        raise BenchError(f"the replicas ({currents['replicas']:.3f} mA) or the sink reference ({currents['reference']:.3f} mA) carry nothing")

    budget = tomllib.loads(BUDGET.read_text()).get("current", {})
    if set(budget) != set(currents):
        raise BenchError(f"the budget names {sorted(budget)}, the bench measures {sorted(currents)}")
    for name, value in sorted(currents.items()):
        report.emit(f"{name}_ma", value)
    report.emit("budget_use", max(currents[name] / budget[name] for name in currents))
    (folder / "currents.json").write_text(json.dumps({"corner": os.environ.get("SIGNOFF_CORNER", ""), "current": currents}, indent=1))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, netlist.NetlistError, OSError, tomllib.TOMLDecodeError, ValueError) as error:
        print(f"currents: {error}", file=sys.stderr)
        sys.exit(1)
