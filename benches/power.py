import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from satbalun import bench, measure, raw, report

plot = raw.plot(bench.run_folder() / "power.raw")
time = plot.scale
supply = -np.real(plot["i(vdd)"])

mean_current = measure.late_mean(time, supply)
report.emit("power_mw", 1e3 * bench.supply_volts() * mean_current)
report.emit("supply_ma", 1e3 * mean_current)
