import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from satbalun import bench, measure, raw, report

FREQ = 3.5e9
WINDOW = 20 / FREQ
SPACING = 0.05e-6

plot = raw.plot(bench.run_folder() / "pd_tone.raw")
time = plot.scale
fall = measure.falling_crossing(time, plot["v(pd,board)"].real, bench.supply_volts() / 2)

# the output's fundamental in 20-period windows every 50 ns, the last one as the settled level
stops = np.arange(time[-1], fall + WINDOW, -SPACING)[::-1]
windows = [(stop - WINDOW, stop) for stop in stops]
output = measure.stepped_amplitudes(time, (plot["v(outp)"] - plot["v(outn)"]).real, FREQ, windows)
settled = measure.settled_from(measure.db(output), 1.0)
report.emit("wake_us", 1e6 * (windows[settled][1] - fall))
report.emit("settled_out_mv", 1e3 * output[-1])
