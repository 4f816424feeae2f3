import numpy as np
import pytest

from satbalun import measure, raw, report
from satbalun.measure import MeasureError

CORNER_HZ = 1 / (2 * np.pi * 1e3 * 159.155e-12)


def rc_gain_db(freq):
    return -10 * np.log10(1 + (freq / CORNER_HZ) ** 2)


# gain and phase

@pytest.mark.parametrize("gain_db, phase_deg", [(14.0, -60.0), (14.0, 60.0), (-6.0, 135.0), (3.0, -170.0), (20.0, 0.0)])
def test_gain_phase_known(gain_db, phase_deg):
    denominator = np.array([0.5 + 0.2j, -1.0, 2j])
    numerator = denominator * 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase_deg))

    gain, phase = measure.gain_phase(numerator, denominator)
    np.testing.assert_allclose(gain, gain_db, rtol=1e-9, atol=1e-9)
    np.testing.assert_allclose(phase, phase_deg, atol=1e-9)


def test_phase_wraps_into_the_half_open_range():
    numerator = np.exp(1j * np.radians([180.0, -180.0, 190.0, -190.0, 359.0]))

    _, phase = measure.gain_phase(numerator, np.ones(5))
    np.testing.assert_allclose(phase, [180.0, 180.0, -170.0, 170.0, -1.0], atol=1e-9)
    assert np.all((phase > -180) & (phase <= 180))


def test_gain_phase_of_a_negative_real_with_negative_zero():
    _, phase = measure.gain_phase(complex(-2.0, -0.0), 1.0)
    assert phase == 180.0


def test_gain_phase_refuses_zero_and_nan():
    with pytest.raises(MeasureError):
        measure.gain_phase(np.ones(3), np.array([1.0, 0.0, 1.0]))
    with pytest.raises(MeasureError):
        measure.gain_phase(np.array([1.0, np.nan]), np.ones(2))
    with pytest.raises(MeasureError):
        measure.gain_phase(np.zeros(2), np.ones(2))


def test_rc_lowpass_gain_and_phase_at_the_corner(cases):
    ac = raw.plot(cases / "rc_lowpass.raw", "AC")
    gain, phase = measure.gain_phase(ac["v(out)"], ac["v(in)"])

    at_corner = np.argmin(np.abs(ac.scale - 1e6))
    assert ac.scale[at_corner] == pytest.approx(1e6)
    assert gain[at_corner] == pytest.approx(-3.0103, abs=0.01)
    assert phase[at_corner] == pytest.approx(-45.0, abs=0.05)
    assert np.all(phase < 0) and np.all(np.diff(gain) < 0)


# worst value in a band

FREQ = np.array([1.0, 2.0, 3.0, 4.0, 5.0, 6.0]) * 1e9


@pytest.mark.parametrize(
    "values, kind, expected_value, expected_freq",
    [
        (np.array([10.0, 11.0, 12.0, 13.0, 14.0, 15.0]), "min", 11.5, 2.5e9),
        (np.array([10.0, 11.0, 12.0, 13.0, 14.0, 15.0]), "max", 14.5, 5.5e9),
        (np.array([15.0, 14.0, 13.0, 12.0, 11.0, 10.0]), "min", 10.5, 5.5e9),
        (np.array([15.0, 14.0, 13.0, 12.0, 11.0, 10.0]), "max", 13.5, 2.5e9),
        (np.array([15.0, 15.0, 14.0, 9.0, 14.0, 15.0]), "min", 9.0, 4e9),
        (np.array([10.0, 10.0, 12.0, 16.0, 12.0, 10.0]), "max", 16.0, 4e9),
    ],
)
def test_worst_both_orders(values, kind, expected_value, expected_freq):
    value, freq = measure.worst(FREQ, values, 2.5e9, 5.5e9, kind)

    assert value == pytest.approx(expected_value)
    assert freq == pytest.approx(expected_freq)


def test_worst_band_ends_on_points():
    values = np.array([3.0, 1.0, 2.0, 4.0, 5.0, 0.0])

    assert measure.worst(FREQ, values, 2e9, 5e9, "min") == (1.0, 2e9)
    assert measure.worst(FREQ, values, 2e9, 5e9, "max") == (5.0, 5e9)
    assert measure.worst(FREQ, values, 1e9, 6e9, "min") == (0.0, 6e9)
    assert measure.worst(FREQ, values, 3.5e9, 3.5e9, "max") == (3.0, 3.5e9)


def test_worst_band_may_end_a_rounding_error_past_the_sweep():
    freq = np.array([1e7, 1e9, 29999999999.99989])
    values = np.array([2.0, 1.5, 3.0])

    assert measure.worst(freq, values, 1e7, 30e9, "max") == (3.0, freq[-1])
    with pytest.raises(MeasureError):
        measure.worst(freq, values, 1e7, 30.1e9, "max")


def test_worst_ignores_values_outside_the_band():
    values = np.array([-50.0, 12.0, 11.0, 13.0, 12.0, 99.0])

    assert measure.worst(FREQ, values, 2e9, 5e9, "min") == (11.0, 3e9)
    assert measure.worst(FREQ, values, 2e9, 5e9, "max") == (13.0, 4e9)


@pytest.mark.parametrize(
    "freq, values, f_low, f_high, kind",
    [
        (FREQ, np.arange(6.0), 0.5e9, 5e9, "min"),
        (FREQ, np.arange(6.0), 2e9, 6.5e9, "max"),
        (FREQ, np.arange(6.0), 5e9, 2e9, "min"),
        (FREQ, np.array([1.0, 2.0, np.nan, 4.0, 5.0, 6.0]), 2e9, 5e9, "min"),
        (FREQ, np.array([1.0, 2.0, 3.0, 4.0, 5.0, np.nan]), 2e9, 5e9, "max"),
        (FREQ[::-1], np.arange(6.0), 2e9, 5e9, "min"),
        (FREQ, np.arange(5.0), 2e9, 5e9, "min"),
        (FREQ, np.arange(6.0) + 0j, 2e9, 5e9, "min"),
        (FREQ, np.arange(6.0), 2e9, 5e9, "mean"),
    ],
)
def test_worst_refuses(freq, values, f_low, f_high, kind):
    with pytest.raises(MeasureError):
        measure.worst(freq, values, f_low, f_high, kind)


def test_worst_of_the_rc_lowpass(cases):
    ac = raw.plot(cases / "rc_lowpass.raw", "AC")
    lowpass = measure.db(ac["v(out)"] / ac["v(in)"])
    highpass = measure.db((ac["v(in)"] - ac["v(out)"]) / ac["v(in)"])

    value, freq = measure.worst(ac.scale, lowpass, 2e5, 5e6, "min")
    assert freq == 5e6 and value == pytest.approx(rc_gain_db(5e6), abs=0.1)
    value, freq = measure.worst(ac.scale, lowpass, 2e5, 5e6, "max")
    assert freq == 2e5 and value == pytest.approx(rc_gain_db(2e5), abs=0.02)
    value, freq = measure.worst(ac.scale, highpass, 2e5, 5e6, "min")
    assert freq == 2e5 and value == pytest.approx(-14.15, abs=0.1)
    value, freq = measure.worst(ac.scale, highpass, 2e5, 5e6, "max")
    assert freq == 5e6 and value == pytest.approx(-0.17, abs=0.02)


# fundamental of a transient

def uneven_time(stop, count, seed):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, count)
    return np.concatenate(([0.0], np.cumsum(steps) * stop / steps.sum()))


@pytest.mark.parametrize("amplitude, phase_deg", [(0.25, 30.0), (0.25, -30.0), (1.5, 150.0), (0.01, -120.0)])
def test_fundamental_known(amplitude, phase_deg):
    freq = 3.5e9
    time = uneven_time(20e-9, 4000, seed=7)
    phase = np.radians(phase_deg)
    signal = (
        0.6
        + amplitude * np.cos(2 * np.pi * freq * time + phase)
        + 0.3 * amplitude * np.cos(2 * np.pi * 2 * freq * time + 1.0)
        + 0.1 * amplitude * np.cos(2 * np.pi * 3 * freq * time - 0.5)
    )

    start = 5e-9
    stop = start + 40 / freq
    result = measure.fundamental(time, signal, freq, start, stop)
    assert abs(result) == pytest.approx(amplitude, rel=0.01)
    assert np.degrees(np.angle(result)) == pytest.approx(phase_deg, abs=1.0)


def test_fundamental_of_the_rc_lowpass(cases):
    tran = raw.plot(cases / "rc_lowpass.raw", "Transient")
    source = measure.fundamental(tran.scale, tran["v(in)"], 1e6, 1e-6, 3e-6)
    output = measure.fundamental(tran.scale, tran["v(out)"], 1e6, 1e-6, 3e-6)

    # the source is sin(), a cosine lagging by 90 degrees
    assert abs(source) == pytest.approx(1.0, rel=0.01)
    assert np.degrees(np.angle(source)) == pytest.approx(-90.0, abs=1.0)
    gain, phase = measure.gain_phase(output, source)
    assert gain == pytest.approx(-3.0103, abs=0.05)
    assert phase == pytest.approx(-45.0, abs=0.5)


def test_fundamental_refuses():
    freq = 1e9
    time = np.linspace(0, 10e-9, 2001)
    signal = np.cos(2 * np.pi * freq * time)

    with pytest.raises(MeasureError, match="whole number"):
        measure.fundamental(time, signal, freq, 2e-9, 7.5e-9)
    with pytest.raises(MeasureError, match="cover"):
        measure.fundamental(time, signal, freq, 6e-9, 11e-9)
    with pytest.raises(MeasureError, match="cover"):
        measure.fundamental(time + 1e-9, signal, freq, 0.0, 5e-9)
    with pytest.raises(MeasureError, match="per period"):
        measure.fundamental(time[::40], signal[::40], freq, 0.0, 10e-9)
    with pytest.raises(MeasureError):
        measure.fundamental(time, np.where(time > 8e-9, np.nan, signal), freq, 2e-9, 7e-9)
    with pytest.raises(MeasureError):
        measure.fundamental(time[::-1], signal, freq, 2e-9, 7e-9)
    with pytest.raises(MeasureError):
        measure.fundamental(time, signal[:-1], freq, 2e-9, 7e-9)


# stepped-power transients

def test_step_windows_known():
    windows = measure.step_windows(1e9, 3, 10)
    assert np.array(windows) == pytest.approx(np.array([(4e-9, 10e-9), (14e-9, 20e-9), (24e-9, 30e-9)]))
    assert np.array(measure.step_windows(2e9, 1, 10, settle_periods=0)) == pytest.approx(np.array([(0.0, 5e-9)]))


@pytest.mark.parametrize("steps, step_periods, settle_periods", [(0, 10, 4), (3, 10, 10), (3, 4, 5), (3, 10, -1), (3, 10.0, 4)])
def test_step_windows_refuse(steps, step_periods, settle_periods):
    with pytest.raises(MeasureError):
        measure.step_windows(1e9, steps, step_periods, settle_periods)


@pytest.mark.parametrize("levels", [(0.01, 0.1, 0.5, 1.0), (1.0, 0.5, 0.1, 0.01)])
def test_stepped_amplitudes_follow_each_step_in_either_order(levels):
    freq = 3.5e9
    windows = measure.step_windows(freq, len(levels), 10)
    time = uneven_time(len(levels) * 10 / freq, 6000, seed=11)

    # each step starts with a two-period burst at three times its level, which the window must leave out
    step = np.minimum((time * freq // 10).astype(int), len(levels) - 1)
    amplitude = np.asarray(levels)[step] * np.where(time * freq % 10 < 2, 3.0, 1.0)
    signal = 0.4 + amplitude * np.sin(2 * np.pi * freq * time)

    found = measure.stepped_amplitudes(time, signal, freq, windows)
    assert found == pytest.approx(levels, rel=0.02)


def test_stepped_amplitudes_refuse_a_cut_transient():
    freq = 1e9
    windows = measure.step_windows(freq, 4, 10)
    time = np.linspace(0, 35e-9, 7001)
    with pytest.raises(MeasureError, match="cover"):
        measure.stepped_amplitudes(time, np.sin(2 * np.pi * freq * time), freq, windows)
    with pytest.raises(MeasureError):
        measure.stepped_amplitudes(time, np.sin(2 * np.pi * freq * time), freq, [])


# compression

def third_order(pin_dbm, knee):
    peak = measure.available_dbm_to_peak(pin_dbm, 50) / 2
    return 20 * np.log10(10 * (1 - knee * peak**2))


@pytest.mark.parametrize("drop_db", [1.0, 3.0])
def test_compression_of_a_third_order_curve(drop_db):
    knee = 40.0
    pin = np.arange(-50.0, -7.99, 0.5)
    gain = third_order(pin, knee)

    peak = np.sqrt((1 - 10 ** (-drop_db / 20)) / knee)
    expected = measure.dbm_from_peak(peak, 50)
    result = measure.compression_point(pin, gain, drop_db)
    assert result == pytest.approx(expected, abs=0.2)
    assert 10 ** (result / 10) == pytest.approx(10 ** (expected / 10), rel=0.1)


def test_compression_of_a_tanh_curve():
    scale = 2.0
    pin = np.arange(-40.0, 10.01, 1.0)
    peak = measure.available_dbm_to_peak(pin, 50) / 2
    gain = 20 * np.log10(np.tanh(scale * peak) / peak)

    low, high = 1e-3, 2.0
    for _ in range(100):
        middle = (low + high) / 2
        if np.tanh(middle) / middle > 10 ** (-1 / 20):
            low = middle
        else:
            high = middle
    expected = measure.dbm_from_peak(low / scale, 50)
    assert measure.compression_point(pin, gain) == pytest.approx(expected, abs=0.2)


def test_compression_after_gain_expansion():
    pin = np.arange(-40.0, 0.01, 1.0)
    gain = np.full(pin.size, 15.0)
    gain[pin >= -20] += 0.5
    gain[pin >= -10] = 15.0 - (pin[pin >= -10] + 10) * 0.4

    assert measure.compression_point(pin, gain) == pytest.approx(-7.5)


def test_compression_small_signal_gain_is_the_flat_start():
    pin = np.array([-40.0, -35.0, -30.0, -25.0, -20.0, -15.0])
    gain = np.array([15.0, 15.08, 15.04, 14.8, 14.0, 13.0])

    assert measure.compression_point(pin, gain) == pytest.approx(-25.0 + 5 * (14.8 - 14.04) / 0.8)


@pytest.mark.parametrize(
    "pin, gain",
    [
        (np.arange(-40.0, 0.0, 1.0), np.linspace(15.0, 14.2, 40)),
        (np.arange(-40.0, 0.0, 1.0)[::-1], np.linspace(15.0, 10.0, 40)),
        (np.array([-30.0, -20.0, -20.0, -10.0]), np.array([15.0, 15.0, 14.0, 13.0])),
        (np.arange(-40.0, 0.0, 1.0), np.linspace(15.0, 10.0, 39)),
        (np.arange(-40.0, 0.0, 1.0), np.where(np.arange(40) == 30, np.nan, np.linspace(15.0, 10.0, 40))),
        (np.array([-30.0]), np.array([15.0])),
    ],
)
def test_compression_refuses(pin, gain):
    with pytest.raises(MeasureError):
        measure.compression_point(pin, gain)


# power levels

def test_dbm_helpers():
    assert measure.dbm_from_peak(1.0) == pytest.approx(10.0)
    assert measure.dbm_from_peak(np.sqrt(0.1)) == pytest.approx(0.0)
    assert measure.dbm_from_peak(1.0, 100) == pytest.approx(10 * np.log10(5.0))
    assert measure.dbm_from_peak(-1j) == pytest.approx(10.0)
    assert measure.available_dbm_to_peak(0.0, 50) == pytest.approx(np.sqrt(0.4))
    assert measure.available_dbm_to_peak(-40.0, 51) == pytest.approx(np.sqrt(8 * 51 * 1e-7))


def test_available_power_reaches_a_matched_load():
    for p_dbm, r_source in ((-40.0, 51.0), (-20.0, 38.0), (5.0, 64.0)):
        open_circuit = measure.available_dbm_to_peak(p_dbm, r_source)
        assert measure.dbm_from_peak(open_circuit / 2, r_source) == pytest.approx(p_dbm)


def test_dbm_refuses():
    with pytest.raises(MeasureError):
        measure.dbm_from_peak(0.0)
    with pytest.raises(MeasureError):
        measure.dbm_from_peak(np.nan)
    with pytest.raises(MeasureError):
        measure.available_dbm_to_peak(0.0, 0.0)


# noise figure

def thermal_noise(ohm, kelvin=290.0):
    return np.sqrt(4 * 1.380649e-23 * kelvin * ohm)


def available_gain(source, series, shunt):
    thevenin = shunt / (source + series + shunt)
    output_ohm = 1 / (1 / (source + series) + 1 / shunt)
    return thevenin**2 * source / output_ohm


@pytest.mark.parametrize("ohm", [51.0, 200.0])
def test_noise_figure_known(ohm):
    excess = np.array([0.0, 1.0, 3.0, 9.0])

    nf_db = measure.noise_figure_db(thermal_noise(ohm) * np.sqrt(excess), ohm)
    np.testing.assert_allclose(nf_db, [0.0, 3.0103, 6.0206, 10.0], atol=1e-4)


def test_noise_figure_is_referred_to_the_given_source():
    assert measure.noise_figure_db(thermal_noise(51.0), 102.0) == pytest.approx(10 * np.log10(1.5))
    assert measure.noise_figure_db(thermal_noise(51.0, 317.0), 51.0) == pytest.approx(10 * np.log10(1 + 317 / 290))


@pytest.mark.parametrize("series, shunt", [(20.0, 100.0), (50.0, 100.0), (0.0, 51.0), (120.0, 30.0)])
def test_pad_at_t0_is_its_loss(series, shunt):
    assert measure.pad_noise_factor(51.0, series, shunt, 290.0) == pytest.approx(1 / available_gain(51.0, series, shunt))


def test_pad_known():
    assert measure.pad_noise_factor(50.0, 50.0, 100.0, 290.0) == pytest.approx(4.0)
    assert measure.pad_noise_factor(50.0, 0.0, 50.0, 290.0) == pytest.approx(2.0)
    assert measure.pad_noise_factor(50.0, 0.0, 50.0, 580.0) == pytest.approx(3.0)
    np.testing.assert_allclose(measure.pad_noise_factor(50.0, 0.0, 50.0, 290.0, [-50.0, 0.0, 50.0]), [3.0, 2.0, 3.0])


def test_pad_from_ngspice(cases):
    noise = raw.plot(cases / "pad_noise.raw", "Noise")
    reactance = -1 / (2 * np.pi * noise.scale * 2e-12)

    expected = 10 * np.log10(measure.pad_noise_factor(51.0, 20.0, 100.0, 358.15, reactance))
    nf_db = measure.noise_figure_db(noise["inoise_spectrum"], 51.0)
    np.testing.assert_allclose(nf_db, expected, atol=0.01)
    assert nf_db[0] == pytest.approx(6.272, abs=0.01)


@pytest.mark.parametrize(
    "inoise, ohm",
    [
        (np.array([1e-9, np.nan]), 51.0),
        (np.array([1e-9, -1e-9]), 51.0),
        (np.array([1e-9 + 0j]), 51.0),
        (np.array([]), 51.0),
        (np.array([1e-9]), 0.0),
        (np.array([1e-9]), np.nan),
    ],
)
def test_noise_figure_refuses(inoise, ohm):
    with pytest.raises(MeasureError):
        measure.noise_figure_db(inoise, ohm)


@pytest.mark.parametrize(
    "source, series, shunt, kelvin, reactance",
    [
        (0.0, 20.0, 100.0, 300.0, 0.0),
        (51.0, -1.0, 100.0, 300.0, 0.0),
        (51.0, 20.0, 0.0, 300.0, 0.0),
        (51.0, 20.0, 100.0, 0.0, 0.0),
        (51.0, np.nan, 100.0, 300.0, 0.0),
        (51.0, 20.0, 100.0, 300.0, [1.0, np.nan]),
    ],
)
def test_pad_refuses(source, series, shunt, kelvin, reactance):
    with pytest.raises(MeasureError):
        measure.pad_noise_factor(source, series, shunt, kelvin, reactance)


# printed figures

def test_emit_prints_one_line(capsys):
    report.emit("gain_min_db", np.float64(14.123456789))
    report.emit("k_min", 3, digits=3)
    report.emit("p1db_dbm", np.array(-18.25))

    assert capsys.readouterr().out == "gain_min_db = 14.1235\nk_min = 3\np1db_dbm = -18.25\n"


@pytest.mark.parametrize("value", [float("nan"), np.inf, -np.inf, "14.0", 1 + 2j, None, True, np.array([1.0, 2.0])])
def test_emit_refuses_non_figures(capsys, value):
    with pytest.raises(report.ReportError):
        report.emit("gain_min_db", value)
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("name", ["", "gain min", "gain=1", "1gain", None])
def test_emit_refuses_bad_names(name):
    with pytest.raises(report.ReportError):
        report.emit(name, 1.0)


# noise shares

def _source_density(onoise, inoise, source_ohm=51.0):
    return 4 * measure.BOLTZMANN * measure.T0 * source_ohm * (onoise / inoise) ** 2


def test_noise_shares_known_parts():
    inoise, onoise = 1e-9, 3e-9
    unit = _source_density(onoise, inoise) ** 0.5
    contributions = {
        "onoise_n.xdut.xcore.xmcs.nsg13_lv_nmos": unit * 0.5**0.5,
        "onoise_n.xdut.xcore.xmcs.nsg13_lv_nmos_idid": unit * 10,
        "onoise_n.xdut.xcore.xrb.nr1": unit * 0.25**0.5,
        "onoise_n.xdut.xcore.xrb.nr1_end": unit * 10,
        "onoise_d.xdut.xbuf.xiso.xdpwdnw.dinner": unit * 0.04**0.5,
        "onoise_rpad": unit * 0.01**0.5,
    }
    shares = measure.noise_shares(contributions, inoise, onoise, 51.0)
    assert shares == pytest.approx(
        {"xdut.xcore.xmcs": 0.5, "xdut.xcore.xrb": 0.25, "xdut.xbuf.xiso": 0.04, "rpad": 0.01}
    )


def test_noise_shares_add_fingers_of_one_instance_cut_by_depth():
    inoise, onoise = 2e-9, 4e-9
    unit = _source_density(onoise, inoise) ** 0.5
    contributions = {
        "onoise_n.xdut.xcore.x7.nsg13_lv_nmos": unit * 0.1**0.5,
        "onoise_n.xdut.xcore.x8.nsg13_lv_nmos": unit * 0.3**0.5,
    }
    assert measure.noise_shares(contributions, inoise, onoise, 51.0, depth=2) == pytest.approx({"xdut.xcore": 0.4})
    assert measure.noise_shares(contributions, inoise, onoise, 51.0) == pytest.approx(
        {"xdut.xcore.x7": 0.1, "xdut.xcore.x8": 0.3}
    )


@pytest.mark.parametrize(
    "contributions, inoise, onoise",
    [
        ({}, 1e-9, 3e-9),
        ({"onoise_n.x1.nr1": 1e-9}, 0.0, 3e-9),
        ({"onoise_n.x1.nr1": 1e-9}, 1e-9, float("nan")),
        ({"onoise_n.x1.nr1": -1e-9}, 1e-9, 3e-9),
        ({"inoise_spectrum": 1e-9}, 1e-9, 3e-9),
    ],
)
def test_noise_shares_refuse_bad_input(contributions, inoise, onoise):
    with pytest.raises(measure.MeasureError):
        measure.noise_shares(contributions, inoise, onoise, 51.0)



# noise shares by device

DEVICES = {"core_xmcs": ["xdut.xcore.x3", "xdut.xcore.x7"], "core_xrb": ["xdut.xcore.x1"], "core_xccs": ["xdut.xcore.x9"]}


def test_device_shares_add_fingers_and_keep_the_rest():
    shares = {"xdut.xcore.x3": 0.3, "xdut.xcore.x7": 0.4, "xdut.xcore.x1": 0.25, "xdut.xcore.x20": 0.02, "rpad": 0.01}
    parts, remainder = measure.device_shares(shares, DEVICES)
    assert parts == pytest.approx({"core_xmcs": 0.7, "core_xrb": 0.25})
    assert remainder == pytest.approx(0.03)


def test_device_shares_do_not_depend_on_order():
    shares = {"xdut.xcore.x1": 0.5, "xdut.xcore.x3": 0.1, "xdut.xcore.x7": 0.2}
    backwards = dict(reversed(list(shares.items())))
    devices = dict(reversed(list(DEVICES.items())))
    assert measure.device_shares(shares, DEVICES) == measure.device_shares(backwards, devices)
    assert measure.device_shares(shares, DEVICES)[0] == pytest.approx({"core_xmcs": 0.3, "core_xrb": 0.5})


@pytest.mark.parametrize(
    "shares, devices",
    [
        ({}, DEVICES),
        ({"xdut.xcore.x1": float("nan")}, DEVICES),
        ({"xdut.xcore.x1": -0.1}, DEVICES),
        ({"xdut.xcore.x1": 0.1}, {"core_xrb": []}),
        ({"xdut.xcore.x1": 0.1}, {"core_xrb": ["xdut.xcore.x1"], "core_xrcs": ["xdut.xcore.x1"]}),
    ],
)
def test_device_shares_refuse_bad_input(shares, devices):
    with pytest.raises(MeasureError):
        measure.device_shares(shares, devices)


# power-down mode: crossings, settling and the settled burst

def test_falling_crossing_of_a_known_ramp():
    level = np.linspace(0.0, 1.2, 121)
    current = np.where(level < 0.6, 13.0, 13.0 - 26.0 * (level - 0.6))
    assert measure.falling_crossing(level, current, 6.5) == pytest.approx(0.85, abs=1e-9)


def test_falling_crossing_takes_the_first_fall():
    x = np.arange(6.0)
    assert measure.falling_crossing(x, [4.0, 0.0, 4.0, 0.0, 4.0, 0.0], 2.0) == pytest.approx(0.5)
    assert measure.falling_crossing(x, [4.0, 4.0, 4.0, 0.0, 4.0, 0.0], 2.0) == pytest.approx(2.5)


@pytest.mark.parametrize(
    "x, y",
    [
        ([0.0, 1.0, 2.0], [1.0, 2.0, 3.0]),  # starts under the level
        ([0.0, 1.0, 2.0], [5.0, 4.0, 3.0]),  # never falls to it
        ([0.0, 1.0, 2.0], [5.0, float("nan"), 1.0]),
        ([0.0, 2.0, 1.0], [5.0, 4.0, 1.0]),
        ([0.0, 1.0], [5.0, 4.0, 1.0]),
    ],
)
def test_falling_crossing_refuses(x, y):
    with pytest.raises(MeasureError):
        measure.falling_crossing(x, y, 2.0)


def test_settle_time_of_an_exponential_decay():
    time = np.linspace(0.0, 1e-6, 2001)
    current = 13e-3 * np.exp(-time / 50e-9)
    expected = 50e-9 * np.log(13e-3 / 10e-6)
    assert measure.settle_time(time, current, 10e-6) == pytest.approx(expected, rel=1e-3)


def test_settle_time_takes_the_last_excursion():
    time = np.arange(8.0)
    late = [20.0, 5.0, 5.0, 20.0, 5.0, 5.0, 5.0, 5.0]
    early = [20.0, 5.0, 5.0, 5.0, 5.0, 5.0, 5.0, 5.0]
    assert measure.settle_time(time, late, 10.0) == pytest.approx(3 + 10 / 15)
    assert measure.settle_time(time, early, 10.0) == pytest.approx(10 / 15)
    assert measure.settle_time(time, [1.0] * 8, 10.0) == 0.0


def test_settle_time_refuses_a_run_that_ends_over_the_limit():
    with pytest.raises(MeasureError):
        measure.settle_time(np.arange(4.0), [20.0, 5.0, 5.0, 20.0], 10.0)
    with pytest.raises(MeasureError):
        measure.settle_time(np.arange(4.0), [20.0, 5.0, float("inf"), 5.0], 10.0)


def test_settled_from_finds_the_first_burst_that_stays():
    levels = [-6.6, -3.3, -1.5, -0.7, -0.3, 0.0]
    assert measure.settled_from(levels, 1.0) == 3
    assert measure.settled_from([0.0, -0.3, -0.7, -0.2, 0.0], 1.0) == 0


def test_settled_from_sees_a_late_excursion():
    assert measure.settled_from([-0.2, 0.1, -1.6, 0.0, 0.1], 1.0) == 3
    assert measure.settled_from([-1.6, 0.1, -0.2, 0.0, 0.1], 1.0) == 1


@pytest.mark.parametrize("levels", [[0.0], [], [-3.0, 0.0], [0.0, float("nan"), 0.0]])
def test_settled_from_refuses(levels):
    with pytest.raises(MeasureError):
        measure.settled_from(levels, 1.0)


def test_burst_windows_of_the_wake_up_bursts():
    windows = measure.burst_windows(3.5e9, 0.25e-6, 0.2e-6, 15, 10, 3)
    assert len(windows) == 15
    assert windows[0] == pytest.approx((0.25e-6 + 3 / 3.5e9, 0.25e-6 + 10 / 3.5e9))
    assert windows[-1][0] == pytest.approx(0.25e-6 + 14 * 0.2e-6 + 3 / 3.5e9)


@pytest.mark.parametrize("args", [(0.0, 0.0, 0.2e-6, 3, 10, 3), (3.5e9, 0.0, 0.2e-6, 3, 10, 10), (3.5e9, 0.0, 1e-9, 3, 10, 3), (3.5e9, 0.0, 0.2e-6, 0, 10, 3)])
def test_burst_windows_refuses(args):
    with pytest.raises(MeasureError):
        measure.burst_windows(*args)


def test_late_mean_over_uneven_steps():
    time = np.concatenate((np.linspace(0.0, 1e-6, 11), np.linspace(1.05e-6, 2e-6, 4)))
    current = np.where(time < 1e-6, 5.0, 2.0) + 1e5 * (time - 1e-6) * (time >= 1e-6)
    # 2 + 1e5 (t - 1 us) over 1 to 2 us has the mean 2.05
    assert measure.late_mean(time, current) == pytest.approx(2.05, rel=1e-9)


def test_late_mean_refuses_garbled_input():
    with pytest.raises(MeasureError):
        measure.late_mean([0.0, 1.0, 2.0], [1.0, float("nan"), 1.0])
    with pytest.raises(MeasureError):
        measure.late_mean([0.0, 2.0, 1.0], [1.0, 1.0, 1.0])
    with pytest.raises(MeasureError):
        measure.late_mean([0.0, 1.0], [1.0, 1.0, 1.0])
