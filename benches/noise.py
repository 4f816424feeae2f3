import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from satbalun import bench, measure, raw, report

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHM = 51.0

operating_point, chain, lone_rppd, lone_rhigh = raw.read(bench.run_folder() / "noise.raw")

# the source resistor sits at 290 k, so its share of inoise is exactly 4 k t0 r
factor = chain["inoise_spectrum"] ** 2 / (4 * BOLTZMANN * T0 * SOURCE_OHM)
nf_db = 10 * np.log10(factor)
report.emit("nf_max_db", measure.worst(chain.scale, nf_db, 2e9, 5e9, "max")[0])
report.emit("nf_3g5_db", np.interp(3.5e9, chain.scale, nf_db))

# poly resistors must show thermal noise near 4 k t r, or the nf above reads low
kelvin = bench.temperature_kelvin()
for name, plot in (("rppd", lone_rppd), ("rhigh", lone_rhigh)):
    ohm = float(operating_point[name][0])
    ratio = plot["onoise_spectrum"] ** 2 / (4 * BOLTZMANN * kelvin * ohm)
    report.emit(f"{name}_noise_ratio", float(np.min(ratio)))
