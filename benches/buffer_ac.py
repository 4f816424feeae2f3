import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from satbalun import bench, measure, raw, report

plot = raw.plot(bench.run_folder() / "buffer_ac.raw")
gain, _ = measure.gain_phase(plot["v(outp)"] - plot["v(outn)"], plot["v(inp)"] - plot["v(inn)"])
report.emit("loss_max_db", -measure.worst(plot.scale, gain, 2e9, 5e9, "min")[0])

# input capacitance at 3.5 ghz, im(y) / w with y = i / v at the pin
omega = 2 * np.pi * 3.5e9
for side in ("p", "n"):
    admittance = -plot[f"i(vsrc{side})"] / plot[f"v(in{side})"]
    report.emit(f"in{side}_ff", float(np.interp(3.5e9, plot.scale, np.imag(admittance))) / omega * 1e15)
