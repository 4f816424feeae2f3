import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from satbalun import bench, measure, raw, report, rf

plot = raw.plot(bench.run_folder() / "sp.raw")
s = rf.s_from_plot(plot)
two_port = rf.mixed_mode(s)
k, _ = rf.rollett(two_port)

s11_db = measure.db(two_port[:, 0, 0])
report.emit("s11_max_db", measure.worst(plot.scale, s11_db, 2e9, 5e9, "max")[0])

report.emit("k_min", measure.worst(plot.scale, k, 10e6, 30e9, "min")[0])
report.emit("sds21_min_db", measure.worst(plot.scale, measure.db(two_port[:, 1, 0]), 2e9, 5e9, "min")[0])
