import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from satbalun import bench, measure, raw, report

FREQ = 3.5e9
PERIOD = 1 / FREQ

plot = raw.plot(bench.run_folder() / "chain.raw")
start, stop = 6 * PERIOD, 26 * PERIOD
output = measure.fundamental(plot.scale, plot["v(outp)"] - plot["v(outn)"], FREQ, start, stop)
pin = measure.fundamental(plot.scale, plot["v(rfin)"], FREQ, start, stop)
report.emit("tran_gain_db", float(measure.db(output / pin)))
report.emit("out_dbm", measure.dbm_from_peak(abs(output), 50))
report.emit("pin_peak_mv", 1e3 * abs(pin))
