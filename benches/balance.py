import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from satbalun import bench, measure, raw, report

plot = raw.plot(bench.run_folder() / "balance.raw")
ratio_db, phase = measure.gain_phase(plot["v(outp)"], plot["v(outn)"])
phase_error = 180 - np.abs(phase)
report.emit("imbalance_db", measure.worst(plot.scale, np.abs(ratio_db), 2e9, 5e9, "max")[0])
report.emit("phase_err_deg", measure.worst(plot.scale, np.abs(phase_error), 2e9, 5e9, "max")[0])
