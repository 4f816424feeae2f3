import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from satbalun import bench, measure, raw, report

operating_point, chain, lone_rppd, lone_rhigh, pad = raw.read(bench.run_folder() / "noise.raw")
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
