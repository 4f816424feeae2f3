import dataclasses
import json

import numpy as np
import pytest

from satbalun.measure import BOLTZMANN, T0
from satbalun.model import (
    BUFFER_NODES,
    Buffer,
    Chain,
    Clamp,
    Compression,
    Core,
    ModelError,
    Mos,
    Nodal,
    Shunt,
    Source,
    buffer_stamps,
    chain_from_dict,
)

RS = 51.0
FREQ = 3.5e9
CAPACITANCES = ("cgg", "cgd", "cgs", "cdg", "cdd", "cds", "csg", "csd", "css", "cgsol", "cgdol", "cjs", "cjd")


def device(gm, gmb=0.0, gds=1e-9, sid=0.0, ids=1e-3, **capacitances):
    return Mos(ids=ids, gm=gm, gmb=gmb, gds=gds, sid=sid, **(dict.fromkeys(CAPACITANCES, 0.0) | capacitances))


def saturated(gm, gds, c, sid=0.0, ids=1e-3):
    """A device with PSP-like intrinsic capacitances in saturation, in units of c."""
    return device(
        gm,
        gmb=0.2 * gm,
        gds=gds,
        sid=sid,
        ids=ids,
        cgg=c,
        cgd=0.05 * c,
        cgs=0.7 * c,
        cdg=0.3 * c,
        cdd=0.1 * c,
        cds=-0.25 * c,
        csg=0.6 * c,
        csd=0.02 * c,
        css=1.1 * c,
        cgsol=0.1 * c,
        cgdol=0.1 * c,
        cjs=0.3 * c,
        cjd=0.2 * c,
    )


def four_kt(kelvin=T0):
    return 4 * BOLTZMANN * kelvin


def ideal_buffer(shunts=None):
    return Buffer(device(50e-3), device(10e-3), 200.0, 1e-12, 100e-15, shunts or {})


def ideal_chain(r_cg=500.0, r_cs=None, gm_cs=20e-3, r_b=1e9, source=Source(RS, 1.0), clamp=Clamp(0.0, 0.0), kelvin=T0, **options):
    """Matched CG (1/gm = RS), CS gain equal to the CG's unless r_cs says otherwise, devices without capacitance."""
    gm_cg = 1 / RS
    if r_cs is None:
        r_cs = gm_cg * r_cg / gm_cs
    core = Core(
        cg=device(gm_cg, sid=four_kt() * gm_cg),
        cs=device(gm_cs, sid=four_kt() * gm_cs),
        cas=device(50e-3, sid=0.0),
        r_b=r_b,
        r_cg=r_cg,
        r_cs=r_cs,
        c_ccs=1e-9,
        c_tie=0.0,
        shunts=options.pop("core_shunts", {}),
    )
    bias = {"gcg": Shunt(1.0, 0.0), "gcas": Shunt(1.0, 0.0)}
    return Chain(core, options.pop("buffer", ideal_buffer()), clamp, kelvin, bias, source, **options)


def realistic_chain():
    core = Core(
        cg=saturated(22e-3, 1.5e-3, 60e-15, sid=3e-22),
        cs=saturated(30e-3, 2e-3, 90e-15, sid=5e-22),
        cas=saturated(30e-3, 2e-3, 80e-15, sid=4e-22),
        r_b=400.0,
        r_cg=450.0,
        r_cs=420.0,
        c_ccs=2e-12,
        c_tie=1e-12,
        shunts={"in": Shunt(1e-4, 150e-15), "cp": Shunt(2e-5, 40e-15), "x": Shunt(0.0, 20e-15), "cn": Shunt(3e-5, 45e-15), "gcs": Shunt(1e-5, 30e-15)},
    )
    buffer = Buffer(
        device(40e-3, gmb=8e-3, gds=3e-3, sid=2e-22),
        device(15e-3, gmb=3e-3, gds=1e-3, sid=1e-22),
        150.0,
        400e-15,
        100e-15,
        {"in": Shunt(0.0, 10e-15), "gate": Shunt(1e-5, 30e-15), "out": Shunt(0.0, 5e-15)},
    )
    bias = {"gcg": Shunt(5e-3, 2e-12), "gcas": Shunt(5e-3, 2e-12)}
    return Chain(core, buffer, Clamp(1e-4, 200e-15), 300.0, bias, Source(), Compression(-2.0, 1.0, 0.5), Compression(-0.05, 0.0, 2.0))


# single stages on the nodal matrix

def test_common_gate_stage_gain_and_input_admittance():
    gm, gmb, gds, r = 20e-3, 4e-3, 1e-3, 500.0
    nodal = Nodal(("in", "cp"), 2j * np.pi * np.array([1e6, 3.5e9]))
    nodal.mos(device(gm, gmb, gds), "cp", None, "in", None)
    nodal.admittance("cp", None, 1 / r)
    solution = nodal.solve({"in": 1e-3})
    v_in, v_cp = nodal.voltage(solution, "in"), nodal.voltage(solution, "cp")

    np.testing.assert_allclose(v_cp / v_in, (gm + gmb + gds) / (1 / r + gds), rtol=1e-9)
    np.testing.assert_allclose(1e-3 / v_in, (gm + gmb + gds) / (1 + gds * r), rtol=1e-9)


def test_common_gate_stage_pole_from_its_load():
    gm, gmb, gds, r, c = 20e-3, 4e-3, 1e-3, 500.0, 200e-15
    pole = 1 / (2 * np.pi * (r / (1 + gds * r)) * c)
    nodal = Nodal(("in", "cp"), 2j * np.pi * np.array([1.0, pole]))
    nodal.mos(device(gm, gmb, gds), "cp", None, "in", None)
    nodal.admittance("cp", None, 1 / r)
    nodal.capacitor("cp", None, c)
    nodal.admittance("in", None, 1 / RS)
    solution = nodal.solve({"in": 1e-3})
    gain = nodal.voltage(solution, "cp") / nodal.voltage(solution, "in")

    np.testing.assert_allclose(gain[0], (gm + gmb + gds) / (1 / r + gds), rtol=1e-9)
    assert 20 * np.log10(abs(gain[1] / gain[0])) == pytest.approx(-10 * np.log10(2), rel=1e-6, abs=0)
    assert np.degrees(np.angle(gain[1] / gain[0])) == pytest.approx(-45.0, rel=1e-6, abs=0)


@pytest.mark.parametrize("where", ["capacitor", "device"])
def test_common_source_stage_with_its_coupling_divider(where):
    gm, gds, r, c_couple, c_gate = 30e-3, 2e-3, 400.0, 2e-12, 500e-15
    nodal = Nodal(("in", "gate", "drain"), 2j * np.pi * np.array([1e9, 3.5e9, 6e9]))
    nodal.capacitor("in", "gate", c_couple)
    if where == "capacitor":
        nodal.mos(device(gm, gds=gds), "drain", "gate", None, None)
        nodal.capacitor("gate", None, c_gate)
    else:
        nodal.mos(device(gm, gds=gds, cgg=0.8 * c_gate, cgs=0.8 * c_gate, cgsol=0.2 * c_gate), "drain", "gate", None, None)
    nodal.admittance("drain", None, 1 / r)
    solution = nodal.solve({"in": 1e-3})
    gain = nodal.voltage(solution, "drain") / nodal.voltage(solution, "in")

    expected = -c_couple / (c_couple + c_gate) * gm * r / (1 + gds * r)
    np.testing.assert_allclose(gain, expected, rtol=1e-9)
    assert np.all(gain.real < 0)
    np.testing.assert_allclose(np.abs(np.degrees(np.angle(gain))), 180.0, rtol=1e-9)


@pytest.mark.parametrize("gmb", [0.0, 0.2, 5.0])
def test_source_follower_with_its_body_on_its_source(gmb):
    gm, gds, g, c = 40e-3, 3e-3, 1e-3, 100e-15
    s = 2j * np.pi * np.array([1e6, 3.5e9, 20e9])
    nodal = Nodal(("gate", "out"), s)
    nodal.admittance("gate", None, 1.0)
    nodal.mos(device(gm, gmb * gm, gds), None, "gate", "out", "out")
    nodal.admittance("out", None, g)
    nodal.capacitor("out", None, c)
    solution = nodal.solve({"gate": 1.0})

    np.testing.assert_allclose(nodal.voltage(solution, "out") / nodal.voltage(solution, "gate"), gm / (gm + gds + g + s * c), rtol=1e-9)


def test_source_follower_with_its_body_on_ground_feels_gmb():
    gm, gmb, gds, g = 40e-3, 8e-3, 3e-3, 1e-3
    nodal = Nodal(("gate", "out"), 2j * np.pi * 1e6)
    nodal.admittance("gate", None, 1.0)
    nodal.mos(device(gm, gmb, gds), None, "gate", "out", None)
    nodal.admittance("out", None, g)
    solution = nodal.solve({"gate": 1.0})

    np.testing.assert_allclose(nodal.voltage(solution, "out") / nodal.voltage(solution, "gate"), gm / (gm + gmb + gds + g), rtol=1e-9)


def test_transconductance_direction():
    nodal = Nodal(("a", "b", "c"), 1j)
    nodal.transconductance("a", "b", "c", None, 2.0)
    expected = np.zeros((3, 3))
    expected[0, 2], expected[1, 2] = 2.0, -2.0
    np.testing.assert_allclose(nodal.y[0], expected)


# charge matrix

FF = 1e-15


def psp_device():
    return device(1e-3, cgg=5 * FF, cgd=1 * FF, cgs=3 * FF, cdg=2 * FF, cdd=4 * FF, cds=1.5 * FF, csg=2.5 * FF, csd=0.5 * FF, css=6 * FF)


def test_charge_matrix_known():
    expected = np.array(
        [
            [4.0, -2.0, -1.5, -0.5],
            [-1.0, 5.0, -3.0, -1.0],
            [-0.5, -2.5, 6.0, -3.0],
            [-2.5, -0.5, -1.5, 4.5],
        ]
    )
    np.testing.assert_allclose(psp_device().charge_matrix() / FF, expected, rtol=1e-12)


def test_charge_matrix_rows_and_columns_sum_to_zero():
    charge = saturated(20e-3, 1e-3, 1.0).charge_matrix()
    np.testing.assert_allclose(charge.sum(axis=0), 0.0, atol=1e-12)
    np.testing.assert_allclose(charge.sum(axis=1), 0.0, atol=1e-12)


def test_charge_stamp_is_not_reciprocal():
    s = 2j * np.pi * 1e9
    nodal = Nodal(("d", "g", "s", "b"), s)
    nodal.mos(psp_device(), "d", "g", "s", "b")
    y = nodal.y[0]
    gm, gds = 1e-3, 1e-9

    assert y[0, 1] == pytest.approx(gm - s * 2 * FF, rel=1e-12, abs=0)
    assert y[1, 0] == pytest.approx(-s * 1 * FF, rel=1e-12, abs=0)
    assert y[0, 1] != y[1, 0]
    assert y[2, 1] == pytest.approx(-gm - s * 2.5 * FF, rel=1e-12, abs=0)
    assert y[1, 2] == pytest.approx(-s * 3 * FF, rel=1e-12, abs=0)
    assert y[0, 0] == pytest.approx(gds + s * 4 * FF, rel=1e-12, abs=0)
    assert y[3, 3] == pytest.approx(s * 4.5 * FF, rel=1e-12, abs=0)
    np.testing.assert_allclose(y.sum(axis=0), 0.0, atol=1e-15)
    np.testing.assert_allclose(y.sum(axis=1), 0.0, atol=1e-15)


def test_overlaps_and_junctions_are_plain_capacitors():
    s = 2j * np.pi * 1e9
    nodal = Nodal(("d", "g", "s", "b"), s)
    nodal.mos(device(1e-3, gds=1e-3, cgsol=1 * FF, cgdol=2 * FF, cjs=3 * FF, cjd=4 * FF), "d", "g", "s", "b")
    y = nodal.y[0]

    assert y[1, 2] == pytest.approx(-s * 1 * FF, rel=1e-12, abs=0) and y[2, 1] == pytest.approx(-1e-3 - s * 1 * FF, rel=1e-12, abs=0)
    assert y[1, 0] == pytest.approx(-s * 2 * FF, rel=1e-12, abs=0) and y[0, 1] == pytest.approx(1e-3 - s * 2 * FF, rel=1e-12, abs=0)
    assert y[2, 3] == y[3, 2] == pytest.approx(-s * 3 * FF, rel=1e-12, abs=0)
    assert y[0, 3] == y[3, 0] == pytest.approx(-s * 4 * FF, rel=1e-12, abs=0)
    assert y[1, 1] == pytest.approx(s * 3 * FF, rel=1e-12, abs=0)


def test_mos_refuses_unphysical_values():
    with pytest.raises(ModelError):
        device(0.0)
    with pytest.raises(ModelError):
        device(1e-3, gds=0.0)
    with pytest.raises(ModelError):
        device(1e-3, sid=-1e-22)
    with pytest.raises(ModelError):
        device(1e-3, cgg=np.nan)


# the chain's gain

def buffer_gain(buffer, f):
    """Closed form for a buffer whose devices have no capacitance."""
    s = 2j * np.pi * f
    follower, sink = buffer.follower, buffer.sink
    gate, out = buffer.shunts.get("gate", Shunt()), buffer.shunts.get("out", Shunt())
    divider = s * buffer.c_couple / (s * buffer.c_couple + gate.g + s * gate.c)
    g_sink = sink.gds / (1 + (sink.gm + sink.gmb + sink.gds) * buffer.r_sink)
    return divider * follower.gm / (follower.gm + follower.gds + g_sink + out.g + s * (buffer.c_load + out.c))


def test_buffer_input_capacitance_is_the_plate_in_series_with_the_gate():
    buffer = ideal_buffer(shunts={"in": Shunt(0.0, 10e-15), "gate": Shunt(0.0, 300e-15)})
    chain = ideal_chain(buffer=buffer)
    c_couple = buffer.c_couple
    assert chain.buffer_input_capacitance() == pytest.approx(10e-15 + c_couple * 300e-15 / (c_couple + 300e-15), rel=1e-9, abs=0)


def test_buffer_gain_closed_form():
    buffer = realistic_chain().buffer
    freq = np.array([1e9, 3.5e9, 8e9])
    nodal = Nodal(("in",) + BUFFER_NODES, 2j * np.pi * freq)
    buffer_stamps(nodal, buffer, "in", "")
    nodal.shunts(buffer.shunts, "", "in")
    nodal.admittance("in", None, 1.0)
    solution = nodal.solve({"in": 1.0})

    np.testing.assert_allclose(nodal.voltage(solution, "out") / nodal.voltage(solution, "in"), buffer_gain(buffer, freq), rtol=1e-9)


def test_chain_gain_is_the_buffer_times_the_core_difference():
    chain = realistic_chain()
    freq = np.array([2e9, 3.5e9, 5e9])
    gains = chain.node_gains(freq)
    positive, negative = chain.outputs(freq)
    buffer = buffer_gain(chain.buffer, freq)

    np.testing.assert_allclose(positive, buffer * gains["cp"], rtol=1e-9)
    np.testing.assert_allclose(negative, buffer * gains["cn"], rtol=1e-9)
    np.testing.assert_allclose(chain.gain(freq), buffer * (gains["cp"] - gains["cn"]), rtol=1e-9)
    np.testing.assert_allclose(chain.gain_db(freq), 20 * np.log10(np.abs(buffer * (gains["cp"] - gains["cn"]))), rtol=1e-9)
    np.testing.assert_allclose(gains["in"], 1.0, rtol=1e-12)
    np.testing.assert_allclose(chain.imbalance_db(freq), 20 * np.log10(np.abs(gains["cp"] / gains["cn"])), rtol=1e-9)
    np.testing.assert_allclose(chain.phase_error_deg(freq), 180 - np.abs(np.degrees(np.angle(gains["cp"] / gains["cn"]))), rtol=1e-9)


def test_chain_scalar_frequency_gives_scalars():
    chain = realistic_chain()
    assert np.ndim(chain.gain(FREQ)) == 0
    assert np.ndim(chain.input_admittance(FREQ)) == 0
    assert chain.gain(FREQ) == pytest.approx(chain.gain(np.array([FREQ]))[0], rel=1e-12, abs=0)


def test_ideal_chain_path_gains():
    gds = 1e-9
    chain = ideal_chain(r_cg=500.0, r_cs=400.0)
    gains = chain.node_gains(FREQ)
    gm_cg = 1 / RS

    assert gains["cp"] == pytest.approx((gm_cg + gds) * 500.0 / (1 + gds * 500.0), rel=1e-6, abs=0)
    assert gains["cn"] == pytest.approx(-20e-3 * 400.0, rel=1e-6, abs=0)
    assert chain.imbalance_db(FREQ) == pytest.approx(20 * np.log10(gm_cg * 500.0 / 8.0), abs=2e-5)
    assert chain.phase_error_deg(FREQ) == pytest.approx(0.0, abs=1e-6)


def test_common_source_path_through_its_coupling_divider():
    chain = ideal_chain(r_cg=500.0, r_cs=400.0, core_shunts={"gcs": Shunt(0.0, 0.5e-9)})
    assert chain.node_gains(FREQ)["cn"] == pytest.approx(-1e-9 / 1.5e-9 * 20e-3 * 400.0, rel=1e-6, abs=0)


def cascode_chain():
    """The cs device with a real output conductance under a cascode that has gmb and gds."""
    chain = ideal_chain(r_cs=400.0)
    core = dataclasses.replace(chain.core, cs=device(20e-3, gds=2e-3, sid=5e-22), cas=device(50e-3, gmb=10e-3, gds=1e-3))
    return dataclasses.replace(chain, core=core)


def cascode_transimpedance(core):
    """v(cn) over a current drawn from x, which is what the cs channel does."""
    g_cas = core.cas.gm + core.cas.gmb + core.cas.gds
    return -1 / (1 / core.r_cs + core.cs.gds * (1 / core.r_cs + core.cas.gds) / g_cas)


def test_cascode_path_gain():
    chain = cascode_chain()
    assert chain.node_gains(FREQ)["cn"] == pytest.approx(chain.core.cs.gm * cascode_transimpedance(chain.core), rel=1e-6, abs=0)


def test_common_source_noise_through_the_cascode():
    chain = cascode_chain()
    z = cascode_transimpedance(chain.core)
    a_cg = chain.node_gains(FREQ)["cp"]
    expected = chain.core.cs.sid * z**2 / (four_kt() * RS / 4 * (a_cg - chain.core.cs.gm * z) ** 2)
    assert chain.noise_terms(FREQ)["cs"] == pytest.approx(abs(expected), rel=1e-6, abs=0)


def test_swapping_the_path_strengths_flips_the_imbalance():
    stronger_cg = ideal_chain(r_cg=600.0, r_cs=600.0 / RS / 20e-3 / 1.25)
    stronger_cs = ideal_chain(r_cg=600.0 / 1.25, r_cs=600.0 / RS / 20e-3)

    assert stronger_cg.imbalance_db(FREQ) == pytest.approx(20 * np.log10(1.25), abs=2e-5)
    assert stronger_cs.imbalance_db(FREQ) == pytest.approx(-20 * np.log10(1.25), abs=2e-5)


def test_phase_error_from_a_capacitance_on_cp():
    r_cg, c = 500.0, 150e-15
    chain = ideal_chain(r_cg=r_cg, core_shunts={"cp": Shunt(0.0, c)})
    freq = np.array([1e9, 3.5e9, 5e9])
    lag = np.arctan(2 * np.pi * freq * r_cg * c)

    np.testing.assert_allclose(chain.phase_error_deg(freq), np.degrees(lag), rtol=1e-6)
    np.testing.assert_allclose(chain.imbalance_db(freq), -10 * np.log10(1 + np.tan(lag) ** 2), rtol=1e-5)


def test_cp_pole_estimate_against_the_chain():
    r_cg, c = 500.0, 150e-15
    buffer = ideal_buffer(shunts={"gate": Shunt(0.0, 100e-15)})
    core_shunts = {"cp": Shunt(0.0, c)}
    chain = ideal_chain(r_cg=r_cg, core_shunts=core_shunts, buffer=buffer)
    chain = dataclasses.replace(chain, core=dataclasses.replace(chain.core, cg=device(1 / RS, cgdol=20e-15, cjd=30e-15)))
    c_total = c + 20e-15 + 30e-15 + buffer.c_couple * 100e-15 / (buffer.c_couple + 100e-15)

    pole = chain.cp_pole_hz()
    assert pole == pytest.approx(1 / (2 * np.pi * r_cg * c_total), rel=1e-6, abs=0)
    gains = chain.node_gains(np.array([1e6, pole]))
    assert 20 * np.log10(abs(gains["cp"][1] / gains["cp"][0])) == pytest.approx(-3.01, abs=0.05)


def test_route_capacitance_adds_to_its_node():
    r_cg, c, route = 500.0, 150e-15, 40e-15
    with_shunt = ideal_chain(r_cg=r_cg, core_shunts={"cp": Shunt(0.0, c + route)})
    with_route = ideal_chain(r_cg=r_cg, core_shunts={"cp": Shunt(0.0, c)}, routes={"cp": route})
    freq = np.array([2e9, 3.5e9, 5e9])

    np.testing.assert_allclose(with_route.cg_gain(freq), with_shunt.cg_gain(freq), rtol=1e-9)
    assert with_route.cp_pole_hz() == pytest.approx(with_shunt.cp_pole_hz(), rel=1e-9)
    assert with_route.cp_pole_hz() < ideal_chain(r_cg=r_cg, core_shunts={"cp": Shunt(0.0, c)}).cp_pole_hz()

    loaded = ideal_chain(routes={"pout": 100e-15})
    assert abs(loaded.outputs(FREQ)[0]) < abs(ideal_chain().outputs(FREQ)[0])
    with pytest.raises(ModelError, match="no node"):
        ideal_chain(routes={"nowhere": 1e-15}).gain_db(FREQ)


def test_input_admittance_and_s11_of_the_ideal_chain():
    clamp = Clamp(1e-4, 200e-15)
    chain = ideal_chain(r_b=400.0, clamp=clamp, source=Source())
    freq = np.array([2e9, 3.5e9, 5e9])
    s = 2j * np.pi * freq
    gds, r_cg = 1e-9, 500.0
    y_in = (1 / RS + gds) / (1 + gds * r_cg) + 1 / 400.0 + clamp.g_clamp + s * clamp.c_clamp

    np.testing.assert_allclose(chain.input_admittance(freq), y_in, rtol=1e-6)
    z_in = 1 / y_in + 1 / (s * 20e-12)
    np.testing.assert_allclose(chain.s11(freq), (z_in - RS) / (z_in + RS), rtol=1e-6)


def test_s11_of_a_matched_input_is_the_coupling_reactance():
    chain = ideal_chain(source=Source())
    reactance = 1 / (2j * np.pi * FREQ * 20e-12)
    assert chain.s11(FREQ) == pytest.approx(reactance / (2 * RS + reactance), abs=1e-6)
    assert abs(ideal_chain().s11(FREQ)) < 1e-6


# noise

def test_noise_cancels_the_matched_common_gate_channel():
    chain = ideal_chain()
    terms = chain.noise_terms(FREQ)

    assert terms["cs"] == pytest.approx(chain.core.cs.sid / (four_kt() * RS * chain.core.cs.gm**2), rel=1e-4, abs=0)
    assert terms["cg"] < 1e-9 * terms["cs"]


@pytest.mark.parametrize("ratio", [0.5, 1.5, 2.0])
def test_common_gate_noise_returns_when_the_paths_differ(ratio):
    balanced = ideal_chain()
    chain = dataclasses.replace(balanced, core=dataclasses.replace(balanced.core, r_cs=ratio * balanced.core.r_cs))
    terms = chain.noise_terms(FREQ)
    expected = chain.core.cg.sid * RS * (ratio - 1) ** 2 / (four_kt() * (ratio + 1) ** 2)

    assert terms["cg"] == pytest.approx(expected, rel=1e-4, abs=0)
    assert terms["cg"] > 1e6 * balanced.noise_terms(FREQ)["cg"]


def test_noise_of_the_bias_resistor_closed_form():
    freq = np.array([2e9, 3.5e9, 5e9])
    for source in (Source(), Source(RS, 1.0), Source(75.0, 5e-12)):
        chain = realistic_chain()
        chain = dataclasses.replace(chain, source=source)
        y_source = 1 / (source.r_s + 1 / (2j * np.pi * freq * source.c_couple))
        expected = chain.kelvin / T0 / (chain.core.r_b * source.r_s * np.abs(y_source) ** 2)
        np.testing.assert_allclose(chain.noise_terms(freq)["r_b"], expected, rtol=1e-9)


def test_noise_terms_scale_with_their_densities():
    chain = realistic_chain()
    terms = chain.noise_terms(FREQ)
    louder = dataclasses.replace(chain.core, cg=dataclasses.replace(chain.core.cg, sid=2 * chain.core.cg.sid))
    louder = dataclasses.replace(chain, core=louder).noise_terms(FREQ)
    hotter = dataclasses.replace(chain, kelvin=2 * chain.kelvin).noise_terms(FREQ)

    assert louder["cg"] == pytest.approx(2 * terms["cg"], rel=1e-9, abs=0)
    for name in terms:
        if name != "cg":
            assert louder[name] == pytest.approx(terms[name], rel=1e-9, abs=0)
    for name in ("r_b", "r_cg", "r_cs", "r_sink_p", "r_sink_n"):
        assert hotter[name] == pytest.approx(2 * terms[name], rel=1e-9, abs=0)
    for name in ("cg", "cs", "cas", "follower_p", "sink_p", "follower_n", "sink_n"):
        assert hotter[name] == pytest.approx(terms[name], rel=1e-9, abs=0)


def test_noise_factor_sums_the_terms():
    chain = realistic_chain()
    freq = np.array([2e9, 3.5e9, 5e9])
    terms = chain.noise_terms(freq)

    assert set(terms) == {name for name, *_ in chain.noise_sources()}
    assert all(np.all(value > 0) for value in terms.values())
    np.testing.assert_allclose(chain.noise_factor(freq), 1 + sum(terms.values()), rtol=1e-12)
    np.testing.assert_allclose(chain.nf_db(freq), 10 * np.log10(1 + sum(terms.values())), rtol=1e-12)


def test_noiseless_devices_leave_the_resistors_alone():
    chain = ideal_chain(r_b=1e12)
    quiet = dataclasses.replace(chain.core, cg=dataclasses.replace(chain.core.cg, sid=0.0), cs=dataclasses.replace(chain.core.cs, sid=0.0))
    chain = dataclasses.replace(chain, core=quiet)
    terms = chain.noise_terms(FREQ)

    for name in ("cg", "cs", "cas", "follower_p", "follower_n", "sink_p", "sink_n"):
        assert terms[name] == 0.0
    assert terms["r_b"] == pytest.approx(1 / (1e12 * RS * (1 / RS) ** 2), rel=1e-6, abs=0)


# compression

def compressed_chain(core_r3=-2.0, core_r5=0.0, core_max=None, buffer_r3=0.0, buffer_r5=0.0, buffer_max=1e3):
    if core_max is None:
        core_max = 0.8 / np.sqrt(0.75 * abs(core_r3)) if core_r5 == 0 else 1e3
    return ideal_chain(core_compression=Compression(core_r3, core_r5, core_max), buffer_compression=Compression(buffer_r3, buffer_r5, buffer_max))


def available_dbm(pin, pin_over_emf=0.5):
    """Available power from RS for a peak pin, half the emf at a matched input."""
    return 10 * np.log10((pin / pin_over_emf) ** 2 / (8 * RS) / 1e-3)


def test_matched_input_takes_half_the_emf():
    assert abs(compressed_chain().pin_over_emf(FREQ)) == pytest.approx(0.5, rel=1e-6, abs=0)


def test_a_loaded_input_refers_the_intercept_and_the_one_db_point_through_its_divider():
    chain = dataclasses.replace(compressed_chain(core_r3=-2.0), core=dataclasses.replace(compressed_chain().core, r_b=100.0))
    ratio = (1 / RS) / (2 / RS + 1 / 100.0)
    pin = np.sqrt((1 - 10 ** (-1 / 20)) / (0.75 * 2.0))

    assert chain.pin_over_emf(FREQ) == pytest.approx(ratio, rel=1e-6, abs=0)
    assert chain.input_ip3_dbm(FREQ) == pytest.approx(available_dbm(np.sqrt(4 / 6.0), ratio), abs=1e-5)
    assert chain.input_p1db_dbm(FREQ) == pytest.approx(available_dbm(pin, ratio), abs=0.005)


def test_compression_factor_closed_form():
    compression = Compression(-2.0, 1.5, 0.4)
    amplitude = np.array([0.0, 0.1, 0.3, 0.4, 0.41])
    expected = 1 - 1.5 * amplitude**2 + 0.9375 * amplitude**4
    np.testing.assert_allclose(compression.factor(amplitude[:4]), expected[:4], rtol=1e-12)
    assert np.isnan(compression.factor(amplitude[4]))


@pytest.mark.parametrize("r3", [-0.5, -2.0, -8.0])
def test_input_ip3_closed_form(r3):
    chain = compressed_chain(core_r3=r3)
    assert chain.input_ip3_dbm(FREQ) == pytest.approx(available_dbm(np.sqrt(4 / (3 * abs(r3)))), abs=1e-5)


def test_input_ip3_adds_the_buffer_referred_through_the_core():
    chain = compressed_chain(core_r3=-0.5, buffer_r3=-0.02)
    side = (1 / RS) * 500.0
    r3 = -0.5 - 0.02 * side**2
    assert chain.input_ip3_dbm(FREQ) == pytest.approx(available_dbm(np.sqrt(4 / (3 * abs(r3)))), abs=1e-5)


def test_input_ip3_refuses_expansion_and_missing_parameters():
    with pytest.raises(ModelError):
        compressed_chain(core_r3=0.5).input_ip3_dbm(FREQ)
    with pytest.raises(ModelError):
        ideal_chain().input_ip3_dbm(FREQ)
    with pytest.raises(ModelError):
        ideal_chain().input_p1db_dbm(FREQ)


@pytest.mark.parametrize("r3", [-0.5, -2.0, -8.0])
def test_input_p1db_closed_form(r3):
    pin = np.sqrt((1 - 10 ** (-1 / 20)) / (0.75 * abs(r3)))
    assert compressed_chain(core_r3=r3).input_p1db_dbm(FREQ) == pytest.approx(available_dbm(pin), abs=0.005)


def test_compressed_gain_starts_at_the_small_signal_gain():
    chain = compressed_chain()
    assert chain.compressed_gain_db(FREQ, -80.0) == pytest.approx(chain.gain_db(FREQ), abs=1e-6)


def test_input_p1db_takes_the_first_crossing_of_a_gain_that_dips_and_recovers():
    # 1 - 1.5 u + c u^2 bottoms out 2 dB down and crosses 1 dB down at two u = a^2
    c = 2.25 / (4 * (1 - 10 ** (-2 / 20)))
    chain = compressed_chain(core_r3=-2.0, core_r5=c / 0.625)
    roots = np.sort(np.roots([c, -1.5, 1 - 10 ** (-1 / 20)]).real)

    assert chain.input_p1db_dbm(FREQ) == pytest.approx(available_dbm(np.sqrt(roots[0])), abs=0.005)
    assert available_dbm(np.sqrt(roots[1])) - available_dbm(np.sqrt(roots[0])) > 5


def test_input_p1db_passes_a_shallow_dip_to_the_later_crossing():
    # the core dips 0.5 dB and recovers, then the buffer's fifth-order term takes the gain down
    c = 2.25 / (4 * (1 - 10 ** (-0.5 / 20)))
    chain = compressed_chain(core_r3=-2.0, core_r5=c / 0.625, buffer_r5=-6.8e-4, buffer_max=6.0)
    p1db = chain.input_p1db_dbm(FREQ)
    dip = available_dbm(np.sqrt(1.5 / (2 * c)))

    assert p1db > dip + 3
    assert chain.compressed_gain_db(FREQ, p1db) - chain.gain_db(FREQ) == pytest.approx(-1.0, abs=0.01)
    below = np.arange(-50.0, p1db - 0.05, 0.01)
    drop = chain.compressed_gain_db(FREQ, below) - chain.gain_db(FREQ)
    assert np.all(drop > -1) and drop.min() < -0.4


def test_input_p1db_refuses_a_gain_that_recovers_before_one_db():
    c = 2.25 / (4 * (1 - 10 ** (-0.5 / 20)))
    with pytest.raises(ModelError):
        compressed_chain(core_r3=-2.0, core_r5=c / 0.625).input_p1db_dbm(FREQ)


def test_compressed_gain_closed_form_with_both_stages():
    chain = compressed_chain(core_r3=-2.0, core_r5=1.0, core_max=0.6, buffer_r3=-0.01, buffer_r5=0.002, buffer_max=5.0)
    powers = np.array([-30.0, -10.0, -5.0, -2.0])
    pin = np.sqrt(8 * RS * 1e-3 * 10 ** (powers / 10)) / 2
    core = 1 - 1.5 * pin**2 + 0.625 * pin**4
    side = pin * (1 / RS) * 500.0 * core
    buffer = 1 - 0.0075 * side**2 + 0.00125 * side**4

    np.testing.assert_allclose(chain.compressed_gain_db(FREQ, powers) - chain.gain_db(FREQ), 20 * np.log10(core * buffer), rtol=1e-6)


def test_input_p1db_refuses_a_crossing_past_amplitudes_the_buffer_was_not_fitted_on():
    # the core's output rises past the buffer's fitted range, then falls back into it far beyond 1 dB down
    chain = compressed_chain(core_r3=-2.0, core_max=0.8, buffer_max=1.5)
    drop = chain.compressed_gain_db(FREQ, np.arange(-50.0, 10.0, 0.05)) - chain.gain_db(FREQ)
    assert np.isnan(drop).any() and np.nanmin(drop) < -10 and np.all(drop[: np.argmax(np.isnan(drop))] > -1)

    with pytest.raises(ModelError):
        chain.input_p1db_dbm(FREQ)


def test_input_p1db_refuses_to_pass_the_fitted_amplitudes():
    pin = np.sqrt((1 - 10 ** (-1 / 20)) / (0.75 * 2.0))
    with pytest.raises(ModelError):
        compressed_chain(core_r3=-2.0, core_max=0.9 * pin).input_p1db_dbm(FREQ)
    assert compressed_chain(core_r3=-2.0, core_max=1.1 * pin).input_p1db_dbm(FREQ) == pytest.approx(available_dbm(pin), abs=0.005)


def test_input_p1db_refuses_a_sweep_that_starts_past_the_crossing():
    c = 2.25 / (4 * (1 - 10 ** (-2 / 20)))
    chain = compressed_chain(core_r3=-2.0, core_r5=c / 0.625)
    assert chain.compressed_gain_db(FREQ, 0.0) - chain.gain_db(FREQ) < -1
    with pytest.raises(ModelError):
        chain.input_p1db_dbm(FREQ, low=0.0)


# parameters as the bench writes them

def test_chain_from_dict_round_trip():
    chain = dataclasses.replace(realistic_chain(), routes={"in": 10e-15, "cp": 10e-15, "pout": 12e-15})
    assert chain_from_dict(json.loads(json.dumps(dataclasses.asdict(chain)))) == chain
    plain = ideal_chain()
    assert chain_from_dict(dataclasses.asdict(plain)) == plain


@pytest.mark.parametrize("path", [("core",), ("buffer",), ("clamp",), ("kelvin",), ("bias",), ("source",), ("routes",), ("core", "cg"), ("core", "shunts"), ("buffer", "follower"), ("core", "cs", "gm")])
def test_chain_from_dict_missing_key(path):
    values = json.loads(json.dumps(dataclasses.asdict(dataclasses.replace(realistic_chain(), routes={"cp": 10e-15}))))
    holder = values
    for key in path[:-1]:
        holder = holder[key]
    del holder[path[-1]]
    with pytest.raises(ModelError):
        chain_from_dict(values)


def test_chain_from_dict_unknown_key():
    values = dataclasses.asdict(realistic_chain())
    values["clamp"]["g_extra"] = 1.0
    with pytest.raises(ModelError):
        chain_from_dict(values)
