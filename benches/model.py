import dataclasses
import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from satbalun import fit, measure, netlist, raw, report
from satbalun.deck import BenchError, environment, printed
from satbalun.deck import simulate as run_deck
from satbalun.model import Chain

DECKS = ROOT / "benches" / "model"
FREQ = 3.5e9
STEPS = 19
STEP_PERIODS = 10
SOURCE_OHM = 51.0
LOAD_F = 100e-15  # the converter's input, a side
MOS_PARAMS = fit.MOS_PARAMS


def params(values):
    return ".param " + " ".join(f"{name}={value:.9g}" for name, value in values.items())


def stepped_gains(plot, drive, output, reference):
    """(peak drive, gain) of each step: the last six periods of ten."""
    windows = measure.step_windows(FREQ, STEPS, STEP_PERIODS)
    amplitudes = measure.stepped_amplitudes(plot.scale, drive, FREQ, windows)
    gains = measure.stepped_amplitudes(plot.scale, output, FREQ, windows) / measure.stepped_amplitudes(plot.scale, reference, FREQ, windows)
    return amplitudes, gains


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    cells_path = environment("SIGNOFF_NETLIST")
    kelvin = float(environment("SIGNOFF_TEMP")) + 273.15
    cells = Path(cells_path).read_text()

    # the top level without its includes, since the cells come from the sign-off's netlist
    top = folder / "top.sp"
    top.write_text("".join(line for line in (ROOT / "ip" / "satbalun.sp").read_text().splitlines(True) if not line.lower().startswith(".include")))
    tokens = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": cells_path, "TOP": str(top), "SENSOR": str(ROOT / "benches" / "sensor.sp"),
              "SUPPLY": str(ROOT / "benches" / "supply.sp")}

    # devices found by their nets, since an extracted core renames them finger by finger
    core_cells = netlist.subckt(cells, "balun_core")
    bias_cells = netlist.subckt(cells, "bias")
    buffer_cells = netlist.subckt(cells, "buffer")
    groups = {
        "cg": ["xcore." + name for name in netlist.transistors(core_cells, "sg13_lv_nmos", "ibcg", ("cp", "in"))],
        "cs": ["xcore." + name for name in netlist.transistors(core_cells, "sg13_lv_nmos", "gcs", ("x", "vss"))],
        "cas": ["xcore." + name for name in netlist.transistors(core_cells, "sg13_lv_nmos", "ibcas", ("cn", "x"))],
        "follower": ["xbuf." + name for name in netlist.transistors(buffer_cells, "sg13_lv_nmos", "gp", ("vdd", "outp"))],
        "sink": ["xbuf." + name for name in netlist.transistors(buffer_cells, "sg13_lv_nmos", "ibbuf", ("outp", "sp"))],
    }
    lines = ("ibcg", "ibcs", "ibcas", "ibbuf")
    mirrors = {line: ["xbias." + name for name in netlist.transistors(bias_cells, "sg13_lv_pmos", "pgate", ("vdd", line))] for line in lines}
    ccs = "xcore." + netlist.two_terminal(core_cells, "cap_cmim", ("in", "gcs"))[0]
    tie = "xcore." + netlist.two_terminal(core_cells, "cap_cmim", ("ibcg", "ibcas"))[0]
    ccp = "xbuf." + netlist.two_terminal(buffer_cells, "cap_cmim", ("inp", "gp"))[0]

    # operating point of the whole chain
    wanted = ["v(vdd)", "v(rfin)", "v(xdut.cp)", "v(xdut.cn)", "v(xdut.xbuf.sp)"] + [f"v(xdut.{line})" for line in lines]
    probes = []
    for devices in groups.values():
        for device in devices:
            probes += [f"@n.xdut.{device}.nsg13_lv_nmos[{param}]" for param in MOS_PARAMS]
    for devices in mirrors.values():
        probes += [f"@n.xdut.{device}.nsg13_lv_pmos[ids]" for device in devices]
    probes += [f"@c.xdut.{plate}.c1[capacitance]" for plate in (ccs, tie, ccp)]
    log = run_deck(folder, DECKS / "op.sp", tokens | {"PROBES": "\n".join(f"print {name}" for name in probes)})
    op = printed(log, wanted + probes)

    def device_op(devices):
        return {f"{device}[{param}]": op[f"@n.xdut.{device}.nsg13_lv_nmos[{param}]"] for device in devices for param in MOS_PARAMS}

    def plate(name):
        return op[f"@c.xdut.{name}.c1[capacitance]"]

    devices = {name: fit.mos(device_op(names), names) for name, names in groups.items()}
    currents = {line: abs(sum(op[f"@n.xdut.{device}.nsg13_lv_pmos[ids]"] for device in names)) for line, names in mirrors.items()}
    levels = {"vdd": op["v(vdd)"], "in": op["v(rfin)"], "cp": op["v(xdut.cp)"], "cn": op["v(xdut.cn)"], "sink_source": op["v(xdut.xbuf.sp)"]}

    # buffer, then the core into the buffer's input load, then the clamp and the bias lines
    buffer_tokens = tokens | {"PARAMS": params({"ibbuf": currents["ibbuf"], "v_cp": levels["cp"], "v_cn": levels["cn"]})}
    run_deck(folder, DECKS / "buffer.sp", buffer_tokens)
    plot = raw.plot(folder / "buffer_ac.raw")
    buffer_ac = {"in": plot["v(inp)"], "gate": plot["v(xbuf.gp)"], "out": plot["v(outp)"], "sink": plot["v(xbuf.sp)"]}
    buffer = fit.buffer(levels, plot.scale, buffer_ac, -plot["i(vinp)"], devices["follower"], devices["sink"], plate(ccp), LOAD_F)
    c_buffer = fit.port(plot.scale, -plot["i(vinp)"], plot["v(inp)"]).c

    core_tokens = tokens | {"PARAMS": params({"ibcg": currents["ibcg"], "ibcs": currents["ibcs"], "ibcas": currents["ibcas"], "c_buffer": c_buffer})}
    run_deck(folder, DECKS / "core.sp", core_tokens)
    plot = raw.plot(folder / "core_ac.raw")
    names = {"in": "v(in)", "gcs": "v(xcore.gcs)", "cp": "v(cp)", "gcg": "v(ibcg)", "gcas": "v(ibcas)", "x": "v(xcore.x)", "cn": "v(cn)"}
    core_ac = {node: plot[vector] for node, vector in names.items()}
    source_current = (plot["v(src)"] - plot["v(node)"]) / SOURCE_OHM
    core = fit.core(levels, plot.scale, core_ac, devices["cg"], devices["cs"], devices["cas"], plate(ccs), plate(tie), c_buffer, source_current)

    run_deck(folder, DECKS / "clamp.sp", tokens | {"PARAMS": params({"v_in": levels["in"]})})
    plot = raw.plot(folder / "clamp_ac.raw")
    clamp = fit.clamp(plot.scale, -plot["i(vpad)"], np.ones(len(plot)))

    run_deck(folder, DECKS / "bias.sp", tokens | {"PARAMS": params({f"v_{line}": op[f"v(xdut.{line})"] for line in lines})})
    cg_line, cas_line = raw.read(folder / "bias_ac.raw")
    bias = {
        "gcg": fit.port(cg_line.scale, -cg_line["i(vcg)"], np.ones(len(cg_line))),
        "gcas": fit.port(cas_line.scale, -cas_line["i(vcas)"], np.ones(len(cas_line))),
    }

    # compression of each stage on its own input
    run_deck(folder, DECKS / "core_tran.sp", core_tokens)
    plot = raw.plot(folder / "core_tran.raw")
    pin, core_gain = stepped_gains(plot, plot["v(in)"], plot["v(cp)"] - plot["v(cn)"], plot["v(in)"])
    core_compression = fit.compression(pin, core_gain)
    run_deck(folder, DECKS / "buffer_tran.sp", buffer_tokens)
    plot = raw.plot(folder / "buffer_tran.raw")
    drive, buffer_gain = stepped_gains(plot, plot["v(inp)"], plot["v(outp)"] - plot["v(outn)"], plot["v(inp)"] - plot["v(inn)"])
    buffer_compression = fit.compression(drive, buffer_gain, must_compress=False)

    # the routes between blocks, which no block deck sees, each taken whole to ground
    nodes = {"rfin": "in", "cp": "cp", "cn": "cn", "outp": "pout", "outn": "nout"}
    routes = netlist.wire_capacitances(cells, "wiring", nodes)
    routes = {nodes[net]: c for net, c in routes.items()}

    chain = Chain(core, buffer, clamp, kelvin, bias, core_compression=core_compression, buffer_compression=buffer_compression, routes=routes)

    # transistors at the same corner
    run_deck(folder, DECKS / "chain.sp", tokens)
    ac_plot, noise_plot = raw.read(folder / "chain.raw")
    transistor = ac_plot["v(outp)"] - ac_plot["v(outn)"]
    gain_db, _ = measure.gain_phase(transistor, ac_plot["v(rfin)"])
    imbalance_db, difference = measure.gain_phase(ac_plot["v(outp)"], ac_plot["v(outn)"])
    phase_err_deg = 180 - np.abs(difference)
    nf_db = measure.noise_figure_db(noise_plot["inoise_spectrum"], SOURCE_OHM)

    def at(values):
        return float(np.interp(FREQ, ac_plot.scale, np.real(values)))

    model_gain = float(chain.gain_db(FREQ))
    report.emit("gain_err_db", abs(model_gain - at(gain_db)))
    report.emit("model_gain_db", model_gain)
    report.emit("transistor_gain_db", at(gain_db))
    report.emit("model_nf_db", float(chain.nf_db(FREQ)))
    report.emit("transistor_nf_db", at(nf_db))
    report.emit("model_imbalance_db", float(chain.imbalance_db(FREQ)))
    report.emit("transistor_imbalance_db", at(imbalance_db))
    report.emit("model_phase_err_deg", float(chain.phase_error_deg(FREQ)))
    report.emit("transistor_phase_err_deg", at(phase_err_deg))
    report.emit("model_p1db_dbm", chain.input_p1db_dbm(FREQ))

    # parameters and curves for the records, beside the transistors' own
    (folder / "model.json").write_text(
        json.dumps(
            {
                "corner": os.environ.get("SIGNOFF_CORNER", ""),
                "kelvin": kelvin,
                "parameters": dataclasses.asdict(chain),
                "transistors": {
                    "freq": ac_plot.scale.tolist(),
                    "gain_db": np.real(gain_db).tolist(),
                    "nf_db": np.real(nf_db).tolist(),
                    "imbalance_db": np.real(imbalance_db).tolist(),
                    "phase_err_deg": phase_err_deg.tolist(),
                },
                "core_compression": {"pin_peak_v": pin.tolist(), "gain": core_gain.tolist()},
                "buffer_compression": {"drive_peak_v": drive.tolist(), "gain": buffer_gain.tolist()},
            },
            indent=1,
        )
    )


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, netlist.NetlistError, raw.RawError, measure.MeasureError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
