import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from satbalun import bench, measure, netlist, raw, report

operating_point, chain, lone_rppd, lone_rhigh, pad, summary = raw.read(bench.run_folder() / "noise.raw", repeated="first")
kelvin = bench.temperature_kelvin()


def value(name):
    return float(operating_point[name][0])


# chain
nf_db = measure.noise_figure_db(chain["inoise_spectrum"], value("source_ohm"))
report.emit("nf_max_db", measure.worst(chain.scale, nf_db, 2e9, 5e9, "max")[0])
report.emit("nf_3g5_db", np.interp(3.5e9, chain.scale, nf_db))

# poly resistors must show thermal noise near 4 k t r, or the nf above reads low
for name, plot in (("rppd", lone_rppd), ("rhigh", lone_rhigh)):
    ohm = value(name)
    ratio = plot["onoise_spectrum"] ** 2 / (4 * measure.BOLTZMANN * kelvin * ohm)
    report.emit(f"{name}_noise_ratio", float(np.min(ratio)))

# resistive pad against its closed form, the coupling capacitor adding to the series arm
pad_db = measure.noise_figure_db(pad["inoise_spectrum"], value("pad_source_ohm"))
reactance = -1 / (2 * np.pi * pad.scale * value("pad_coupling_f"))
expected = measure.pad_noise_factor(
    value("pad_source_ohm"), value("pad_series_ohm"), value("pad_shunt_ohm"), kelvin, reactance
)
error_db = pad_db - 10 * np.log10(expected)
report.emit("pad_nf_3g5_db", np.interp(3.5e9, pad.scale, pad_db))
report.emit("pad_nf_error_db", error_db[np.argmax(np.abs(error_db))])

# part of f - 1 from each instance at 5 ghz, then from each schematic device
contributions = {name: float(summary[name][0]) for name in summary.vectors if name.startswith("onoise_") and name != "onoise_spectrum"}
shares = measure.noise_shares(
    contributions, float(summary["inoise_spectrum"][0]), float(summary["onoise_spectrum"][0]), value("source_ohm")
)
report.emit("noise_share_sum", sum(shares.values()))
for block in ("xcore", "xbuf", "xbias", "xclamp"):
    report.emit(f"noise_share_{block[1:]}", sum(share for group, share in shares.items() if group.startswith(f"xdut.{block}.")))

# an extracted leaf renumbers its devices, so they are found by their nets in the netlist that was simulated
cells = (bench.run_folder() / "cells.spice").read_text()
top = netlist.subckt((ROOT / "ip" / "satbalun.sp").read_text(), "satbalun")
devices = {}
for block in top:
    path = ROOT / "ip" / f"{block.model}.sp"
    if not path.exists():
        continue
    found = netlist.match(netlist.subckt(path.read_text(), block.model), netlist.subckt(cells, block.model))
    for device, instances in found.items():
        devices[f"{block.name[1:]}_{device}"] = [f"xdut.{block.name}.{instance}" for instance in instances]
parts, remainder = measure.device_shares(shares, devices)
for device, share in sorted(parts.items(), key=lambda item: -item[1]):
    report.emit(f"noise_share_{device}", share)
report.emit("noise_share_rest", remainder)
