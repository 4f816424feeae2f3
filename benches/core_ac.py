import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from satbalun import bench, measure, raw, report

plot = raw.plot(bench.run_folder() / "core_ac.raw")
gain, _ = measure.gain_phase(plot["v(cp)"] - plot["v(cn)"], plot["v(in)"])
report.emit("gain_min_db", measure.worst(plot.scale, gain, 2e9, 5e9, "min")[0])
