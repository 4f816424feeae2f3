import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from satbalun import bench, measure, raw, report

FREQ = 3.5e9
PERIOD = 1 / FREQ
STEP_PERIODS = 10
STEPS = 19
SOURCE_OHM = 51

plot = raw.plot(bench.run_folder() / "p1db.raw")
output = plot["v(outp)"] - plot["v(outn)"]

# the last six periods of each step, after the step's edge has settled
pin_dbm, gain_db = [], []
for step in range(STEPS):
    start = (step * STEP_PERIODS + 4) * PERIOD
    stop = (step + 1) * STEP_PERIODS * PERIOD
    middle = (start + stop) / 2
    source_peak = float(np.interp(middle, plot.scale, np.real(plot["v(env)"])))
    pin_dbm.append(10 * np.log10(source_peak**2 / (8 * SOURCE_OHM) / 1e-3))
    amplitude = abs(measure.fundamental(plot.scale, output, FREQ, start, stop))
    gain_db.append(float(measure.db(amplitude / source_peak)))

print(" ".join(f"{p:.0f}:{g:.2f}" for p, g in zip(pin_dbm, gain_db)))
report.emit("p1db_dbm", measure.compression_point(np.array(pin_dbm), np.array(gain_db)))
