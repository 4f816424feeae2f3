import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from satbalun import bench, measure, raw, report

OFF_LIMIT = 10e-6
LINES = ("ibcg", "ibcs", "ibcas", "ibbuf", "xbias.pgate", "xcore.gcs")

wake, off = raw.read(bench.run_folder() / "pd_wake.raw")
half = bench.supply_volts() / 2

# wake-up: each burst's output against the last one
time = wake.scale
fall = measure.falling_crossing(time, wake["v(pd,board)"].real, half)
windows = measure.burst_windows(bench.WAKE_HZ, *bench.WAKE_BURSTS)
output = measure.stepped_amplitudes(time, (wake["v(outp)"] - wake["v(outn)"]).real, bench.WAKE_HZ, windows)
peak = wake["v(level)"].real[0]
for start, stop in windows:
    envelope = wake["v(env)"].real[(time >= start) & (time <= stop)]
    if envelope.size == 0 or np.abs(envelope - peak).max() > 1e-3 * peak:
        raise SystemExit(f"the sensor is not at its full level through the burst at {1e6 * start:.2f} us")
settled = measure.settled_from(measure.db(output), 1.0)
report.emit("wake_us", 1e6 * (windows[settled][1] - fall))
report.emit("settled_out_mv", 1e3 * output[-1])
report.emit("first_burst_db", float(measure.db(output[0] / output[-1])))

# every bias line from its power-down level to within a tenth of its step
for line in LINES:
    level = wake[f"v(xdut.{line})"].real
    step = abs(level[-1] - level[0])
    name = line.split(".")[-1]
    report.emit(f"{name}_off_v", level[0])
    report.emit(f"{name}_up_us", 1e6 * (measure.settle_time(time, np.abs(level - level[-1]), 0.1 * step) - fall))

# power-down: until the supply and reference current stays under its limit
if np.abs(off["v(env)"].real).max() > 0:
    raise SystemExit("the sensor is not quiet through the power-down transient")
rise = measure.falling_crossing(off.scale, -off["v(pd,board)"].real, -half)
report.emit("off_us", 1e6 * (measure.settle_time(off.scale, -off["i(vdd)"].real, OFF_LIMIT) - rise))
