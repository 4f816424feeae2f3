import importlib.util
from pathlib import Path

import numpy as np
import pytest

from satbalun import fit
from satbalun.fit import FitError
from satbalun.model import BUFFER_NODES, CORE_NODES, Buffer, Core, Nodal, Shunt, buffer_stamps, core_stamps
from test_model import saturated

ROOT = Path(__file__).resolve().parent.parent
FREQ = np.linspace(1e9, 6e9, 11)


def device(gm, gds, c, ids=1e-3):
    return saturated(gm, gds, c, sid=4e-22, ids=ids)


def bench_module():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# operating point of fingers

def finger_op(name, scale):
    values = {param: scale * (index + 1) * 1e-3 for index, param in enumerate(fit.MOS_PARAMS)}
    return {f"{name}[{param}]": value for param, value in values.items()}


def test_mos_sums_the_fingers():
    op = finger_op("xm1", 1.0) | finger_op("xm2", 2.0) | finger_op("xm3", 5.0)
    summed = fit.mos(op, ["xm1", "xm2"])

    for index, param in enumerate(fit.MOS_PARAMS):
        assert getattr(summed, param) == pytest.approx(3.0 * (index + 1) * 1e-3, rel=1e-12, abs=0)


def test_mos_takes_the_magnitude_of_a_pmos_current():
    op = finger_op("xm1", 1.0) | {"xm1[ids]": -2e-3}
    assert fit.mos(op, ["xm1"]).ids == pytest.approx(2e-3, rel=1e-12, abs=0)


def test_mos_refuses_a_missing_or_empty_operating_point():
    op = finger_op("xm1", 1.0) | finger_op("xm2", 1.0)
    del op["xm2[cgd]"]
    with pytest.raises(FitError, match=r"xm2\[cgd\]"):
        fit.mos(op, ["xm1", "xm2"])
    with pytest.raises(FitError):
        fit.mos(op, [])
    with pytest.raises(FitError):
        fit.mos(finger_op("xm1", 1.0) | {"xm1[gm]": 0.0}, ["xm1"])
    with pytest.raises(FitError):
        fit.mos(finger_op("xm1", 1.0) | {"xm1[cgg]": np.nan}, ["xm1"])


# shunts

def test_shunt_recovers_a_conductance_and_capacitance():
    omega = 2 * np.pi * FREQ
    fitted = fit.shunt(FREQ, 3e-4 + 1j * omega * 75e-15)
    assert fitted.g == pytest.approx(3e-4, rel=1e-9, abs=0)
    assert fitted.c == pytest.approx(75e-15, rel=1e-9, abs=0)


def test_shunt_takes_the_mean_conductance():
    omega = 2 * np.pi * FREQ
    conductance = np.linspace(1e-4, 3e-4, FREQ.size)
    fitted = fit.shunt(FREQ, conductance + 1j * omega * 75e-15)
    assert fitted.g == pytest.approx(2e-4, rel=1e-9, abs=0)


def test_port_and_clamp_from_current_over_voltage():
    voltage = 0.5 * np.exp(1j * np.linspace(0, 1, FREQ.size))
    current = (2e-4 + 2j * np.pi * FREQ * 120e-15) * voltage
    port = fit.port(FREQ, current, voltage)
    clamp = fit.clamp(FREQ, current, voltage)

    assert (port.g, port.c) == pytest.approx((2e-4, 120e-15), rel=1e-9, abs=0)
    assert (clamp.g_clamp, clamp.c_clamp) == pytest.approx((2e-4, 120e-15), rel=1e-9, abs=0)
    with pytest.raises(FitError):
        fit.port(FREQ, current, np.where(FREQ == 3e9, 0.0, voltage))


def test_band_refuses_bad_frequencies():
    assert np.count_nonzero(fit.band(FREQ, 2e9, 5e9)) == 7
    with pytest.raises(FitError):
        fit.band(FREQ[::-1], 2e9, 5e9)
    with pytest.raises(FitError):
        fit.band(np.where(FREQ == 3e9, np.nan, FREQ), 2e9, 5e9)
    with pytest.raises(FitError):
        fit.band(FREQ, 2e9, 2.6e9)


# residual shunts

NODES = ("in", "cp", "gate", "drain")
SHUNTS = {"in": Shunt(1e-3, 90e-15), "cp": Shunt(2e-5, 40e-15), "gate": Shunt(0.0, 25e-15), "drain": Shunt(5e-4, 0.0)}


def known_stamps(nodal):
    nodal.admittance("in", None, 1 / 300.0)
    nodal.mos(device(20e-3, 1e-3, 50e-15), "cp", None, "in", None)
    nodal.admittance("cp", None, 1 / 500.0)
    nodal.capacitor("in", "gate", 2e-12)
    nodal.mos(device(30e-3, 2e-3, 80e-15), "drain", "gate", None, None)
    nodal.admittance("drain", None, 1 / 400.0)
    nodal.capacitor("cp", "drain", 10e-15)


def synthesised_voltages():
    nodal = Nodal(NODES, 2j * np.pi * FREQ)
    known_stamps(nodal)
    nodal.shunts(SHUNTS)
    solution = nodal.solve({"in": 1e-3})
    return {name: nodal.voltage(solution, name) for name in NODES}


def bare():
    nodal = Nodal(NODES, 2j * np.pi * FREQ)
    known_stamps(nodal)
    return nodal


def test_residual_shunts_recover_the_known_shunts():
    shunts = fit.residual_shunts(bare(), FREQ, synthesised_voltages(), {"in": 1e-3}, NODES)

    assert set(shunts) == set(NODES)
    for name, expected in SHUNTS.items():
        assert shunts[name].g == pytest.approx(expected.g, rel=1e-6, abs=1e-12)
        assert shunts[name].c == pytest.approx(expected.c, rel=1e-6, abs=1e-21)


def test_residual_shunts_of_some_nodes_only():
    shunts = fit.residual_shunts(bare(), FREQ, synthesised_voltages(), {"in": 1e-3}, ("cp",))
    assert list(shunts) == ["cp"]
    assert (shunts["cp"].g, shunts["cp"].c) == pytest.approx((2e-5, 40e-15), rel=1e-6, abs=0)


def test_residual_shunts_refuse_missing_nan_and_zero_voltages():
    voltages = synthesised_voltages()
    with pytest.raises(FitError, match="gate"):
        fit.residual_shunts(bare(), FREQ, {name: value for name, value in voltages.items() if name != "gate"}, {"in": 1e-3}, NODES)
    with pytest.raises(FitError):
        fit.residual_shunts(bare(), FREQ, voltages | {"cp": np.where(FREQ == 3e9, np.nan, voltages["cp"])}, {"in": 1e-3}, NODES)
    with pytest.raises(FitError, match="drain"):
        fit.residual_shunts(bare(), FREQ, voltages | {"drain": np.where(FREQ == 3e9, 0.0, voltages["drain"])}, {"in": 1e-3}, NODES)
    with pytest.raises(FitError):
        fit.residual_shunts(bare(), FREQ, {name: value[:-1] for name, value in voltages.items()}, {"in": 1e-3}, NODES)
    with pytest.raises(ValueError):
        fit.residual_shunts(bare(), FREQ, voltages | {"cp": voltages["cp"][:-1]}, {"in": 1e-3}, NODES)


# whole blocks from synthesised testbench results

def test_core_fit_recovers_its_shunts_and_resistors():
    cg, cs, cas = device(22e-3, 1.5e-3, 60e-15, ids=2e-3), device(30e-3, 2e-3, 90e-15, ids=3e-3), device(30e-3, 2e-3, 80e-15, ids=2.5e-3)
    shunts = {name: Shunt(1e-5 * (index + 1), 10e-15 * (index + 2)) for index, name in enumerate(CORE_NODES)}
    r_b, r_cg, r_cs, c_ccs, c_tie, c_buffer = 200.0, 300.0, 280.0, 2e-12, 1e-12, 60e-15
    known = Core(cg, cs, cas, r_b, r_cg, r_cs, c_ccs, c_tie, shunts)
    nodal = Nodal(CORE_NODES, 2j * np.pi * FREQ)
    core_stamps(nodal, known)
    nodal.shunts(shunts)
    for node in ("cp", "cn"):
        nodal.capacitor(node, None, c_buffer)
    current = 1e-3 * np.exp(0.3j) * np.ones(FREQ.size)
    solution = nodal.solve({"in": current})
    nodes = {name: nodal.voltage(solution, name) for name in CORE_NODES}
    op = {"vdd": 1.2, "in": r_b * 2e-3, "cp": 1.2 - r_cg * 2e-3, "cn": 1.2 - r_cs * 2.5e-3}

    fitted = fit.core(op, FREQ, nodes, cg, cs, cas, c_ccs, c_tie, c_buffer, current)
    assert (fitted.r_b, fitted.r_cg, fitted.r_cs) == pytest.approx((r_b, r_cg, r_cs), rel=1e-12, abs=0)
    for name, expected in shunts.items():
        assert (fitted.shunts[name].g, fitted.shunts[name].c) == pytest.approx((expected.g, expected.c), rel=1e-6, abs=0)


def test_core_fit_refuses_a_resistor_from_a_bad_operating_point():
    cg = device(22e-3, 1.5e-3, 60e-15)
    op = {"vdd": 1.2, "in": 0.4, "cp": 1.3, "cn": 0.8}
    nodes = {name: np.ones(FREQ.size, dtype=complex) for name in CORE_NODES}
    with pytest.raises(FitError, match="r_cg"):
        fit.core(op, FREQ, nodes, cg, cg, cg, 1e-12, 1e-12, 0.0, np.ones(FREQ.size))


def test_buffer_fit_recovers_its_shunts():
    follower, sink = device(40e-3, 3e-3, 70e-15, ids=5e-3), device(15e-3, 1e-3, 50e-15, ids=4e-3)
    shunts = {name: Shunt(2e-5 * (index + 1), 15e-15 * (index + 1)) for index, name in enumerate(("in",) + BUFFER_NODES)}
    r_sink, c_couple, c_load = 50.0, 400e-15, 100e-15
    nodal = Nodal(("in",) + BUFFER_NODES, 2j * np.pi * FREQ)
    buffer_stamps(nodal, Buffer(follower, sink, r_sink, c_couple, c_load), "in", "")
    nodal.shunts(shunts)
    current = 1e-3 * np.ones(FREQ.size)
    solution = nodal.solve({"in": current})
    nodes = {name: nodal.voltage(solution, name) for name in ("in",) + BUFFER_NODES}

    fitted = fit.buffer({"sink_source": r_sink * 4e-3}, FREQ, nodes, current, follower, sink, c_couple, c_load)
    assert fitted.r_sink == pytest.approx(r_sink, rel=1e-12, abs=0)
    for name, expected in shunts.items():
        assert (fitted.shunts[name].g, fitted.shunts[name].c) == pytest.approx((expected.g, expected.c), rel=1e-6, abs=0)


# compression

def polynomial_gain(amplitude, a1=5.0, r3=-0.8, r5=0.1):
    return a1 * (1 + 0.75 * r3 * amplitude**2 + 0.625 * r5 * amplitude**4)


AMPLITUDE = np.linspace(0.01, 1.0, 19)


def within(gain, limit_db=3.0):
    return 20 * np.log10(gain / gain[0]) >= -limit_db


@pytest.mark.parametrize("r3, r5", [(-0.8, 0.1), (-0.8, 0.0), (-1.0, -0.2), (-0.6, 0.2)])
def test_compression_recovers_a_known_polynomial(r3, r5):
    gain = polynomial_gain(AMPLITUDE, r3=r3, r5=r5)
    fitted = fit.compression(AMPLITUDE, gain)
    kept = AMPLITUDE[within(gain)]

    assert fitted.r3 == pytest.approx(r3, rel=1e-3, abs=0)
    assert fitted.r5 == pytest.approx(r5, rel=1e-3, abs=1e-3 * abs(r3))
    assert fitted.a_max == kept[-1]
    assert kept.size < AMPLITUDE.size


def test_compression_stops_at_the_first_point_past_the_limit():
    gain = polynomial_gain(AMPLITUDE)
    last = np.nonzero(within(gain))[0][-1]
    recovered = gain.copy()
    recovered[last + 2 :] = gain[0] * 0.95
    fitted = fit.compression(AMPLITUDE, recovered)

    assert fitted.a_max == AMPLITUDE[last]
    assert fitted.r3 == pytest.approx(-0.8, rel=1e-3, abs=0)
    assert fitted.r5 == pytest.approx(0.1, rel=1e-2, abs=0)


def test_compression_limit_moves_the_last_point():
    gain = polynomial_gain(AMPLITUDE)
    narrow = fit.compression(AMPLITUDE, gain, limit_db=2.0)
    wide = fit.compression(AMPLITUDE, gain, limit_db=3.0)

    assert narrow.a_max == AMPLITUDE[within(gain, 2.0)][-1]
    assert narrow.a_max < wide.a_max
    assert narrow.r3 == pytest.approx(-0.8, rel=1e-3, abs=0)


def test_compression_needs_one_db_when_the_stage_must_compress():
    amplitude = np.linspace(0.01, 0.3, 10)
    gain = polynomial_gain(amplitude)
    assert 20 * np.log10(gain[-1] / gain[0]) > -1

    with pytest.raises(FitError, match="1 dB"):
        fit.compression(amplitude, gain)
    fitted = fit.compression(amplitude, gain, must_compress=False)
    assert fitted.r3 == pytest.approx(-0.8, rel=1e-3, abs=0)
    assert fitted.a_max == amplitude[-1]


def test_compression_accepts_a_gain_that_fell_one_db_and_recovered():
    # 1 - 0.6 u + c u^2 bottoms out 1.5 dB down, then the sweep ends 0.8 dB down
    c = 0.36 / (4 * (1 - 10 ** (-1.5 / 20)))
    end = np.sqrt(np.sort(np.roots([c, -0.6, 1 - 10 ** (-0.8 / 20)]).real)[1])
    amplitude = np.linspace(0.01, end, 15)
    gain = polynomial_gain(amplitude, r3=-0.8, r5=c / 0.625)
    relative_db = 20 * np.log10(gain / gain[0])
    assert relative_db.min() < -1.4 and relative_db[-1] == pytest.approx(-0.8, abs=0.01)

    fitted = fit.compression(amplitude, gain)
    assert fitted.r3 == pytest.approx(-0.8, rel=1e-3, abs=0)


@pytest.mark.parametrize(
    "amplitude, gain",
    [
        (AMPLITUDE[::-1], polynomial_gain(AMPLITUDE[::-1])),
        (np.concatenate((AMPLITUDE[:5], AMPLITUDE[4:])), polynomial_gain(np.concatenate((AMPLITUDE[:5], AMPLITUDE[4:])))),
        (np.where(AMPLITUDE == AMPLITUDE[3], np.nan, AMPLITUDE), polynomial_gain(AMPLITUDE)),
        (AMPLITUDE, np.where(AMPLITUDE == AMPLITUDE[3], np.nan, polynomial_gain(AMPLITUDE))),
        (AMPLITUDE - AMPLITUDE[0], polynomial_gain(AMPLITUDE)),
        (AMPLITUDE, -polynomial_gain(AMPLITUDE)),
        (AMPLITUDE[:3], polynomial_gain(AMPLITUDE[:3])),
        (AMPLITUDE, polynomial_gain(AMPLITUDE)[:-1]),
    ],
)
def test_compression_refuses(amplitude, gain):
    with pytest.raises(FitError):
        fit.compression(amplitude, gain)


def test_compression_refuses_too_few_points_within_the_limit():
    gain = polynomial_gain(AMPLITUDE, r3=-20.0, r5=0.0)
    with pytest.raises(FitError, match="points"):
        fit.compression(AMPLITUDE, np.abs(gain))


# what the simulator prints

LOG = """
Circuit: model op

v(vdd) = 1.200000e+00
V(RFIN) = 4.500000e-01
@n.xdut.xcore.xm1.nsg13_lv_nmos[gm] = 2.200000e-02
Note: no compatibility mode selected
"""


def test_printed_reads_name_value_lines():
    values = bench_module().printed(LOG, ["v(vdd)", "v(rfin)", "@n.xdut.xcore.xm1.nsg13_lv_nmos[gm]"])
    assert values["v(vdd)"] == 1.2
    assert values["v(rfin)"] == 0.45
    assert values["@n.xdut.xcore.xm1.nsg13_lv_nmos[gm]"] == 0.022


def test_printed_refuses_a_missing_name():
    bench = bench_module()
    with pytest.raises(bench.BenchError, match="v\\(xdut.cp\\)"):
        bench.printed(LOG, ["v(vdd)", "v(xdut.cp)"])


def test_printed_refuses_an_unreadable_value():
    bench = bench_module()
    with pytest.raises(bench.BenchError, match="1.2.3"):
        bench.printed(LOG + "v(xdut.cp) = 1.2.3\n", ["v(vdd)"])
