import numpy as np
import pytest
import skrf

from satbalun import measure, raw, rf
from satbalun.raw import RawError
from satbalun.rf import RfError

Z0 = 51.0


def active_balun(count, gain, reverse, input_match, output_match):
    s = np.zeros((count, 3, 3), dtype=complex)
    s[:, 0, 0] = input_match
    s[:, 1, 0] = gain / np.sqrt(2)
    s[:, 2, 0] = -gain / np.sqrt(2)
    s[:, 0, 1] = reverse / np.sqrt(2)
    s[:, 0, 2] = -reverse / np.sqrt(2)
    s[:, 1, 1] = s[:, 2, 2] = output_match / 2
    s[:, 1, 2] = s[:, 2, 1] = -output_match / 2
    return s


def random_s(count, ports, seed):
    generator = np.random.default_rng(seed)
    shape = (count, ports, ports)
    return 0.6 * (generator.standard_normal(shape) + 1j * generator.standard_normal(shape))


def tee_s(freq):
    legs = np.array([10.0, 20.0, 30.0])
    shunt = 1 / (1 / 100.0 + 2j * np.pi * freq * 2e-12)
    z = shunt[:, None, None] * np.ones((1, 3, 3)) + np.diag(legs)[None]
    identity = np.eye(3)
    return (z - Z0 * identity) @ np.linalg.inv(z + Z0 * identity)


# mixed-mode conversion

@pytest.mark.parametrize("gain_db, phase_deg", [(14.0, -60.0), (14.0, 60.0), (6.0, 170.0), (20.0, -120.0)])
def test_active_balun_differential_gain(gain_db, phase_deg):
    gain = 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase_deg))
    s = active_balun(4, gain, 0.01, 0.2 - 0.1j, -0.3j)

    mixed = rf.mixed_mode(s)
    measured_gain, measured_phase = measure.gain_phase(mixed[:, 1, 0], np.ones(4))
    np.testing.assert_allclose(measured_gain, gain_db, atol=1e-9)
    np.testing.assert_allclose(measured_phase, phase_deg, atol=1e-9)
    np.testing.assert_allclose(mixed[:, 0, 1], 0.01, atol=1e-12)
    np.testing.assert_allclose(mixed[:, 0, 0], 0.2 - 0.1j, atol=1e-12)
    np.testing.assert_allclose(mixed[:, 1, 1], -0.3j, atol=1e-12)


def test_swapped_outputs_turn_the_phase_over():
    gain = 10 ** (14 / 20) * np.exp(-1j * np.radians(60.0))
    s = active_balun(1, gain, 0.01, 0.0, 0.0)
    swapped = s[:, [0, 2, 1]][:, :, [0, 2, 1]]

    _, phase = measure.gain_phase(rf.mixed_mode(swapped)[:, 1, 0], 1.0)
    assert phase[0] == pytest.approx(120.0)


def test_common_mode_output_does_not_leak():
    s = np.zeros((1, 3, 3), dtype=complex)
    s[0, 1, 0] = s[0, 2, 0] = 0.7
    s[0, 1, 1] = s[0, 2, 2] = s[0, 1, 2] = s[0, 2, 1] = 0.5

    mixed = rf.mixed_mode(s)
    assert abs(mixed[0, 1, 0]) < 1e-15 and abs(mixed[0, 1, 1]) < 1e-15


def test_ideal_passive_balun():
    root2 = np.sqrt(2)
    s = np.array([[[0, 1 / root2, -1 / root2], [1 / root2, 0.5, 0.5], [-1 / root2, 0.5, 0.5]]], dtype=complex)

    mixed = rf.mixed_mode(s)
    np.testing.assert_allclose(mixed[0], [[0, 1], [1, 0]], atol=1e-12)
    k, delta = rf.rollett(mixed)
    assert k[0] == pytest.approx(1.0) and delta[0] == pytest.approx(1.0)


def test_mixed_mode_matches_scikit_rf():
    s = random_s(7, 3, seed=3)
    network = skrf.Network(frequency=skrf.Frequency(1, 7, 7, unit="GHz"), s=s, z0=Z0)
    network.renumber([1, 2, 0], [0, 1, 2])
    network.se2gmm(p=1)

    mixed = rf.mixed_mode(s)
    np.testing.assert_allclose(mixed[:, 1, 0], network.s[:, 0, 2], atol=1e-12)
    np.testing.assert_allclose(mixed[:, 0, 1], network.s[:, 2, 0], atol=1e-12)
    np.testing.assert_allclose(mixed[:, 1, 1], network.s[:, 0, 0], atol=1e-12)
    np.testing.assert_allclose(mixed[:, 0, 0], network.s[:, 2, 2], atol=1e-12)
    np.testing.assert_allclose(network.z0[:, 0], 2 * Z0)


def test_mixed_mode_refuses_bad_shapes():
    with pytest.raises(RfError):
        rf.mixed_mode(np.zeros((4, 2, 2)))
    with pytest.raises(RfError):
        rf.mixed_mode(np.zeros((3, 3)))
    with pytest.raises(RfError):
        rf.mixed_mode(np.full((2, 3, 3), np.nan))


# stability factor

def attenuator(loss):
    s = np.zeros((loss.size, 2, 2), dtype=complex)
    s[:, 0, 1] = s[:, 1, 0] = loss
    return s


def test_matched_attenuator():
    k, delta = rf.rollett(attenuator(np.array([0.5, 0.1, 0.9])))

    np.testing.assert_allclose(k, [2.125, (1 + 1e-4) / 0.02, (1 + 0.9**4) / (2 * 0.81)])
    np.testing.assert_allclose(delta, [0.25, 0.01, 0.81])


def test_active_balun_stability():
    gain = 10 ** (14 / 20) * np.exp(-1j * np.radians(60.0))
    s = active_balun(1, gain, 0.05, 0.3, 0.2j)

    k, delta = rf.rollett(rf.mixed_mode(s))
    product = 0.05 * gain
    expected_delta = abs(0.3 * 0.2j - product)
    assert delta[0] == pytest.approx(expected_delta)
    assert k[0] == pytest.approx((1 - 0.09 - 0.04 + expected_delta**2) / (2 * abs(product)))


@pytest.mark.parametrize("order, kind, at_start", [(1, "min", False), (-1, "min", True), (1, "max", True), (-1, "max", False)])
def test_least_and_most_k_in_both_orders(order, kind, at_start):
    freq = np.linspace(1e7, 3e10, 31)
    loss = np.linspace(0.2, 0.8, 31)[::order]
    k, _ = rf.rollett(attenuator(loss))

    value, where = measure.worst(freq, k, freq[0], freq[-1], kind)
    edge = 0 if at_start else -1
    assert where == freq[edge]
    assert value == pytest.approx((1 + loss[edge] ** 4) / (2 * loss[edge] ** 2))


def test_unilateral_k_is_infinite():
    s = np.zeros((2, 2, 2), dtype=complex)
    s[:, 1, 0] = 3.0
    s[:, 0, 0] = 0.2

    k, delta = rf.rollett(s)
    assert np.all(np.isinf(k)) and delta == pytest.approx(0.0)


def test_rollett_matches_scikit_rf():
    s = random_s(9, 2, seed=11)
    network = skrf.Network(frequency=skrf.Frequency(1, 9, 9, unit="GHz"), s=s, z0=Z0)

    k, delta = rf.rollett(s)
    np.testing.assert_allclose(k, network.stability, rtol=1e-12)
    np.testing.assert_allclose(delta, np.abs(network.s[:, 0, 0] * network.s[:, 1, 1] - network.s[:, 0, 1] * network.s[:, 1, 0]))


def test_rollett_refuses_bad_shapes():
    with pytest.raises(RfError):
        rf.rollett(np.zeros((3, 3, 3)))


# S-parameters from ngspice

def test_tee_from_ngspice(cases):
    sp = raw.plot(cases / "tee_3port.raw", "SP")

    s = rf.s_from_plot(sp)
    assert s.shape == (10, 3, 3) and s.dtype == complex
    np.testing.assert_allclose(s, tee_s(sp.scale), atol=1e-9)
    np.testing.assert_allclose(s, np.swapaxes(s, 1, 2), atol=1e-12)


def test_tee_mixed_mode_and_stability_from_ngspice(cases):
    sp = raw.plot(cases / "tee_3port.raw", "SP")
    expected = tee_s(sp.scale)

    mixed = rf.mixed_mode(rf.s_from_plot(sp))
    np.testing.assert_allclose(mixed[:, 1, 0], (expected[:, 1, 0] - expected[:, 2, 0]) / np.sqrt(2), atol=1e-9)
    assert np.all(np.abs(mixed[:, 1, 0]) > 0.03)
    k, _ = rf.rollett(mixed)
    network = skrf.Network(frequency=skrf.Frequency.from_f(sp.scale, unit="Hz"), s=mixed, z0=Z0)
    np.testing.assert_allclose(k, network.stability, rtol=1e-9)
    assert np.all(k > 1)


def test_s_from_plot_of_fewer_ports(cases):
    sp = raw.plot(cases / "tee_3port.raw", "SP")

    np.testing.assert_array_equal(rf.s_from_plot(sp, ports=2), rf.s_from_plot(sp)[:, :2, :2])


def test_s_from_plot_refuses_missing_vectors(cases):
    sp = raw.plot(cases / "tee_3port.raw", "SP")
    ac = raw.plot(cases / "rc_lowpass.raw", "AC")

    with pytest.raises(RawError, match="s_1_4"):
        rf.s_from_plot(sp, ports=4)
    with pytest.raises(RawError):
        rf.s_from_plot(ac)
