import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from satbalun import bench, measure, raw, report

FREQ = 3.5e9
STEP_PERIODS = 10
STEPS = 19
SOURCE_OHM = 51

plot = raw.plot(bench.run_folder() / "p1db.raw")
output = plot["v(outp)"] - plot["v(outn)"]

# the last six periods of each step, after the step's edge has settled
windows = measure.step_windows(FREQ, STEPS, STEP_PERIODS)
source_peak = np.array([np.interp((start + stop) / 2, plot.scale, np.real(plot["v(env)"])) for start, stop in windows])
pin_dbm = 10 * np.log10(source_peak**2 / (8 * SOURCE_OHM) / 1e-3)
gain_db = measure.db(measure.stepped_amplitudes(plot.scale, output, FREQ, windows) / source_peak)

print(" ".join(f"{p:.0f}:{g:.2f}" for p, g in zip(pin_dbm, gain_db)))
report.emit("p1db_dbm", measure.compression_point(pin_dbm, gain_db))
