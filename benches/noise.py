import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from satbalun import bench, measure, raw, report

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

# part of f - 1 from each instance at 5 ghz; an extracted core shows up finger by finger
contributions = {name: float(summary[name][0]) for name in summary.vectors if name.startswith("onoise_") and name != "onoise_spectrum"}
shares = measure.noise_shares(
    contributions, float(summary["inoise_spectrum"][0]), float(summary["onoise_spectrum"][0]), value("source_ohm")
)
report.emit("noise_share_sum", sum(shares.values()))
for block in ("xcore", "xbuf", "xbias", "xclamp"):
    report.emit(f"noise_share_{block[1:]}", sum(share for group, share in shares.items() if group.startswith(f"xdut.{block}.")))
for group, share in sorted(shares.items(), key=lambda item: -item[1]):
    if share >= 0.01:
        report.emit("noise_share_" + group.removeprefix("xdut.").replace(".", "_"), share)
