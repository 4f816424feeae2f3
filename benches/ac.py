import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from satbalun import bench, measure, raw, report

plot, lowered_point, lowered = raw.read(bench.run_folder() / "ac.raw")
pin = plot["v(rfin)"]
gain, _ = measure.gain_phase(plot["v(outp)"] - plot["v(outn)"], pin)
gain_min = measure.worst(plot.scale, gain, 2e9, 5e9, "min")[0]
report.emit("gain_min_db", gain_min)
report.emit("gain_min6_db", measure.worst(plot.scale, gain, 2e9, 6e9, "min")[0])

# gain fall at 0.9 of the corner's supply
supply = float(lowered_point["supply"][0])
if abs(supply - 0.9 * bench.supply_volts()) > 1e-6:
    raise SystemExit(f"the rerun ran at {supply:g} V, not 0.9 of the corner's {bench.supply_volts():g} V")
lowered_gain, _ = measure.gain_phase(lowered["v(outp)"] - lowered["v(outn)"], lowered["v(rfin)"])
report.emit("gain_supply_move_db", gain_min - measure.worst(lowered.scale, lowered_gain, 2e9, 5e9, "min")[0])

# phase budget: lag of each core output behind its ideal 0 or 180 degrees, and the error at the outputs
_, cp_phase = measure.gain_phase(plot["v(xdut.cp)"], pin)
_, cn_phase = measure.gain_phase(-plot["v(xdut.cn)"], pin)
out_ratio_db, out_phase = measure.gain_phase(plot["v(outp)"], plot["v(outn)"])
for label, freq in (("2g", 2e9), ("3g5", 3.5e9), ("5g", 5e9)):
    report.emit(f"cp_phase_{label}_deg", np.interp(freq, plot.scale, cp_phase))
    report.emit(f"cn_phase_{label}_deg", np.interp(freq, plot.scale, cn_phase))
    report.emit(f"phase_err_{label}_deg", 180 - np.interp(freq, plot.scale, np.abs(out_phase)))
    report.emit(f"imbalance_{label}_db", np.interp(freq, plot.scale, out_ratio_db))

# share of the input signal on the joined cg and cascode gates, which the gate tie must keep small
gate_ratio = np.abs(plot["v(xdut.ibcg)"] / pin)
report.emit("cg_gate_ratio", measure.worst(plot.scale, gate_ratio, 2e9, 5e9, "max")[0])
