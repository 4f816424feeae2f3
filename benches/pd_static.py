import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from satbalun import bench, measure, raw, report

sweep, standby = raw.read(bench.run_folder() / "pd_static.raw")
supply = bench.supply_volts()

# threshold: where the supply current has fallen to half of its pd-low value
level = sweep["v(pd,board)"].real
current = -sweep["i(vdd)"].real
if abs(level[0]) > 1e-9 or abs(level[-1] - supply) > 1e-3:
    raise SystemExit(f"the pd sweep runs from {level[0]:g} to {level[-1]:g} V, not 0 to {supply:g} V")
threshold = measure.falling_crossing(level, current, current[0] / 2)
report.emit("on_ma", 1e3 * current[0])
report.emit("pd_threshold_frac", threshold / supply)

# standby: mean over the last half of the transient
if standby["v(pd,board)"].real.min() < 0.99 * supply:
    raise SystemExit("pd was not held high through the standby transient")
report.emit("standby_ua", 1e6 * measure.late_mean(standby.scale, -standby["i(vdd)"].real))
for node in ("rfin", "outp", "outn", "iref"):
    report.emit(f"off_{node}_v", standby[f"v({node})"].real[-1])
