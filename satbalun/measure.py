import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0


class MeasureError(ValueError):
    pass


def _finite(name, values):
    values = np.asarray(values)
    if values.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds nan or inf")
    return values


def _increasing(name, values):
    values = _finite(name, np.asarray(values, dtype=float))
    if values.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{name} is not strictly increasing")
    return values


def _curve(x_name, x, y_name, y):
    """A strictly increasing abscissa and finite real values of the same length."""
    x = _increasing(x_name, x)
    y = np.asarray(y)
    if np.iscomplexobj(y):
        raise MeasureError(f"{y_name} must be real")
    y = _finite(y_name, y.astype(float))
    if y.shape != x.shape:
        raise MeasureError(f"{x_name} has {x.size} points but {y_name} {y.size}")
    return x, y


def db(values):
    magnitude = np.abs(_finite("values", values))
    if np.any(magnitude == 0):
        raise MeasureError("cannot take dB of zero")
    return 20 * np.log10(magnitude)


def gain_phase(numerator, denominator):
    """Gain in dB and phase in degrees, wrapped to (-180, 180]."""
    numerator = _finite("numerator", numerator)
    denominator = _finite("denominator", denominator)
    if np.any(denominator == 0):
        raise MeasureError("denominator is zero")
    ratio = numerator / denominator
    gain = db(ratio)
    phase = np.degrees(np.angle(ratio))
    phase = np.where(phase <= -180, phase + 360, phase)[()]
    return gain, phase


def worst(freq, values, f_low, f_high, kind):
    """(value, frequency) of the least ("min") or greatest ("max") value in [f_low, f_high]."""
    if kind not in ("min", "max"):
        raise MeasureError(f"kind must be 'min' or 'max', not {kind!r}")
    freq = _increasing("freq", freq)
    values = np.asarray(values)
    if np.iscomplexobj(values):
        raise MeasureError("values must be real")
    values = _finite("values", values.astype(float))
    if values.shape != freq.shape:
        raise MeasureError(f"freq has {freq.size} points but values {values.size}")
    if not f_low <= f_high:
        raise MeasureError(f"band {f_low:g} to {f_high:g} is reversed")
    if f_low < freq[0] * (1 - 1e-9) or f_high > freq[-1] * (1 + 1e-9):
        raise MeasureError(f"band {f_low:g} to {f_high:g} is outside the sweep {freq[0]:g} to {freq[-1]:g}")

    # ngspice's dec sweep can end a hair short of its stop frequency, so a band end
    # within 1 ppb of the sweep's end is moved onto it
    f_low = max(f_low, freq[0])
    f_high = min(f_high, freq[-1])

    inside = (freq > f_low) & (freq < f_high)
    band_freq = np.concatenate(([f_low], freq[inside], [f_high]))
    band_values = np.concatenate(
        ([np.interp(f_low, freq, values)], values[inside], [np.interp(f_high, freq, values)])
    )
    index = np.argmin(band_values) if kind == "min" else np.argmax(band_values)
    return float(band_values[index]), float(band_freq[index])


def fundamental(time, signal, freq, t_start, t_stop):
    """Complex peak amplitude at freq, phase referred to a cosine at t = 0."""
    time = _increasing("time", time)
    signal = np.asarray(signal)
    if np.iscomplexobj(signal):
        raise MeasureError("signal must be real")
    signal = _finite("signal", signal.astype(float))
    if signal.shape != time.shape:
        raise MeasureError(f"time has {time.size} points but signal {signal.size}")
    if not freq > 0 or not t_stop > t_start:
        raise MeasureError("freq and the window length must be positive")

    window = t_stop - t_start
    periods = window * freq
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > 1e-6 * whole:
        raise MeasureError(f"window holds {periods:.6g} periods, not a whole number")
    slack = 1e-9 * window
    if t_start < time[0] - slack or t_stop > time[-1] + slack:
        raise MeasureError(
            f"transient {time[0]:g} to {time[-1]:g} s does not cover the window {t_start:g} to {t_stop:g} s"
        )

    # linear resampling loses gain near Nyquist, so sparse transients are refused
    taken = np.count_nonzero((time >= t_start - slack) & (time <= t_stop + slack))
    if taken < 10 * whole:
        raise MeasureError(f"only {taken} samples for {whole} periods, at least 10 per period are needed")

    count = max(4 * taken, 64 * whole)
    grid = t_start + window * np.arange(count) / count
    samples = np.interp(grid, time, signal)
    return complex(2 / count * np.sum(samples * np.exp(-2j * np.pi * freq * grid)))


def step_windows(freq, steps, step_periods, settle_periods=4):
    """(start, stop) of each step of a stepped-power transient, less its first settle_periods periods."""
    if not freq > 0:
        raise MeasureError("freq must be positive")
    if not (isinstance(steps, int) and isinstance(step_periods, int) and isinstance(settle_periods, int)):
        raise MeasureError("steps and periods are whole numbers")
    if steps < 1 or not 0 <= settle_periods < step_periods:
        raise MeasureError(f"{steps} steps of {step_periods} periods cannot settle for {settle_periods}")
    period = 1 / freq
    return [((step * step_periods + settle_periods) * period, (step + 1) * step_periods * period) for step in range(steps)]


def stepped_amplitudes(time, signal, freq, windows):
    """Peak amplitude of the fundamental in each window."""
    if not windows:
        raise MeasureError("no windows")
    return np.array([abs(fundamental(time, signal, freq, start, stop)) for start, stop in windows])


def compression_point(pin_dbm, gain_db, drop_db=1.0):
    """Input power at which the gain has fallen drop_db below the small-signal gain."""
    pin_dbm = _increasing("pin_dbm", pin_dbm)
    gain_db = _finite("gain_db", np.asarray(gain_db, dtype=float))
    if gain_db.shape != pin_dbm.shape:
        raise MeasureError(f"pin_dbm has {pin_dbm.size} points but gain_db {gain_db.size}")
    if pin_dbm.size < 2:
        raise MeasureError("a sweep needs at least two points")
    if not drop_db > 0:
        raise MeasureError("drop_db must be positive")

    # small-signal gain is the mean of the leading points within 0.1 dB of the first
    flat = np.abs(gain_db - gain_db[0]) <= 0.1
    leading = np.argmin(flat) if not flat.all() else flat.size
    small_signal = gain_db[:leading].mean()
    target = small_signal - drop_db

    crossings = np.nonzero((gain_db[:-1] > target) & (gain_db[1:] <= target))[0]
    if crossings.size == 0:
        raise MeasureError(
            f"gain falls to {gain_db.min():.3f} dB, never {drop_db:g} dB below {small_signal:.3f} dB"
        )
    before = crossings[0]
    after = before + 1
    fraction = (gain_db[before] - target) / (gain_db[before] - gain_db[after])
    return float(pin_dbm[before] + fraction * (pin_dbm[after] - pin_dbm[before]))


def dbm_from_peak(v_peak, r_ohm=50):
    """Power in dBm of a sine of peak voltage v_peak across r_ohm."""
    magnitude = np.abs(_finite("v_peak", v_peak))
    if np.any(magnitude == 0) or not r_ohm > 0:
        raise MeasureError("a level needs a nonzero voltage and a positive resistance")
    return 10 * np.log10(magnitude**2 / (2 * r_ohm) / 1e-3)


def available_dbm_to_peak(p_dbm, r_source):
    """Open-circuit peak voltage of a source of resistance r_source that makes p_dbm available."""
    p_dbm = _finite("p_dbm", np.asarray(p_dbm, dtype=float))
    if not r_source > 0:
        raise MeasureError("r_source must be positive")
    return np.sqrt(8 * r_source * 1e-3 * 10 ** (p_dbm / 10))


def noise_figure_db(inoise, source_ohm):
    """Noise figure of a circuit whose source resistor is noiseless, from its input-referred noise in V/rtHz."""
    inoise = np.asarray(inoise)
    if np.iscomplexobj(inoise):
        raise MeasureError("inoise must be real")
    inoise = _finite("inoise", inoise.astype(float))
    if np.any(inoise < 0):
        raise MeasureError("inoise is a magnitude and cannot be negative")
    if not source_ohm > 0:
        raise MeasureError("source_ohm must be positive")
    return 10 * np.log10(1 + inoise**2 / (4 * BOLTZMANN * T0 * source_ohm))


def pad_noise_factor(source_ohm, series_ohm, shunt_ohm, kelvin, series_reactance=0.0):
    """Noise factor of a series and shunt resistor pad at kelvin, with any reactance in series with the source."""
    if not source_ohm > 0 or not shunt_ohm > 0 or not kelvin > 0:
        raise MeasureError("source_ohm, shunt_ohm and kelvin must be positive")
    if not series_ohm >= 0:
        raise MeasureError("series_ohm cannot be negative")
    reactance = _finite("series_reactance", np.asarray(series_reactance, dtype=float))
    loop = (source_ohm + series_ohm) ** 2 + reactance**2
    return 1 + kelvin / T0 * (series_ohm / source_ohm + loop / (shunt_ohm * source_ohm))


def noise_shares(contributions, inoise, onoise, source_ohm, depth=3):
    """Each noise source's part of F - 1, summed over instances cut to `depth` path levels.

    contributions maps ngspice's summary names (onoise_<kind>.<path>) to V/rtHz at the
    output. A name that extends another by "_..." is a part of that source and is skipped.
    """
    if not contributions:
        raise MeasureError("no noise contributions")
    for name, value in (("inoise", inoise), ("onoise", onoise)):
        if not (np.isfinite(value) and value > 0):
            raise MeasureError(f"{name} must be a positive number, not {value!r}")
    if not source_ohm > 0:
        raise MeasureError("source_ohm must be positive")
    source_at_output = 4 * BOLTZMANN * T0 * source_ohm * (onoise / inoise) ** 2

    names = set(contributions)
    shares = {}
    for name, value in contributions.items():
        if not name.startswith("onoise_") or name == "onoise_":
            raise MeasureError(f"{name!r} is not a noise contribution")
        if not (np.isfinite(value) and value >= 0):
            raise MeasureError(f"{name}: {value!r} is not a noise density")
        stem = name.split("_")
        if any("_".join(stem[:cut]) in names for cut in range(2, len(stem))):
            continue
        # onoise_<kind>.<path>.<model> for devices in subcircuits, onoise_<instance> at the top
        path = name.split(".")[1:-1][:depth]
        group = ".".join(path) if path else name.removeprefix("onoise_")
        shares[group] = shares.get(group, 0.0) + value**2 / source_at_output
    return shares


def device_shares(shares, devices):
    """({device: part of F - 1}, remainder) from the parts of each device's instances.

    shares maps instance paths to their parts, as noise_shares gives them, and devices maps each device to its
    instance paths. A device none of whose instances makes noise (a capacitor) is left out, and the remainder is
    the sum of the parts that no device claims.
    """
    if not shares:
        raise MeasureError("no noise shares")
    for name, value in shares.items():
        if not (np.isfinite(value) and value >= 0):
            raise MeasureError(f"{name}: {value!r} is not a part of F - 1")
    owner = {}
    for device, instances in devices.items():
        if not instances:
            raise MeasureError(f"device {device} has no instance")
        for instance in instances:
            if instance in owner:
                raise MeasureError(f"{instance} belongs to both {owner[instance]} and {device}")
            owner[instance] = device
    parts = {}
    remainder = 0.0
    for instance, value in shares.items():
        if instance in owner:
            parts[owner[instance]] = parts.get(owner[instance], 0.0) + value
        else:
            remainder += value
    return parts, remainder


def falling_crossing(x, y, level):
    """First x at which y falls through level, interpolated linearly."""
    x, y = _curve("x", x, "y", y)
    if y[0] <= level:
        raise MeasureError(f"y starts at {y[0]:g}, not above {level:g}")
    falls = np.nonzero((y[:-1] > level) & (y[1:] <= level))[0]
    if falls.size == 0:
        raise MeasureError(f"y never falls to {level:g}")
    before = falls[0]
    fraction = (y[before] - level) / (y[before] - y[before + 1])
    return float(x[before] + fraction * (x[before + 1] - x[before]))


def settle_time(time, values, limit):
    """Time after which values stay under limit: the last fall through it, interpolated."""
    time, values = _curve("time", time, "values", values)
    over = np.nonzero(values >= limit)[0]
    if over.size == 0:
        return float(time[0])
    last = over[-1]
    if last == values.size - 1:
        raise MeasureError(f"still at {values[-1]:g} at the end, over {limit:g}")
    fraction = (values[last] - limit) / (values[last] - values[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def settled_from(levels_db, tolerance_db):
    """Index of the first level from which every later one stays within tolerance_db of the last."""
    levels_db = np.asarray(levels_db)
    if np.iscomplexobj(levels_db):
        raise MeasureError("levels must be real")
    levels_db = _finite("levels_db", levels_db.astype(float))
    if levels_db.ndim != 1 or levels_db.size < 2:
        raise MeasureError("at least two levels are needed")
    if not tolerance_db > 0:
        raise MeasureError("tolerance_db must be positive")
    outside = np.abs(levels_db - levels_db[-1]) > tolerance_db
    if outside[-2]:
        raise MeasureError(f"the last two levels differ by {abs(levels_db[-2] - levels_db[-1]):.3g} dB, not settled")
    return int(np.nonzero(outside)[0][-1] + 1) if outside.any() else 0


def burst_windows(freq, first, spacing, bursts, burst_periods, settle_periods):
    """(start, stop) of each tone burst less its first settle_periods periods."""
    if not freq > 0 or not spacing > 0:
        raise MeasureError("freq and spacing must be positive")
    if not (isinstance(bursts, int) and isinstance(burst_periods, int) and isinstance(settle_periods, int)):
        raise MeasureError("bursts and periods are whole numbers")
    if bursts < 1 or not 0 <= settle_periods < burst_periods or burst_periods / freq >= spacing:
        raise MeasureError(f"{bursts} bursts of {burst_periods} periods cannot settle for {settle_periods} or overlap")
    period = 1 / freq
    return [(first + k * spacing + settle_periods * period, first + k * spacing + burst_periods * period) for k in range(bursts)]


def late_mean(time, values):
    """Mean of values over the last half of the run, by the trapezoid rule because the steps are uneven."""
    time, values = _curve("time", time, "values", values)
    late = time >= time[-1] / 2
    if np.count_nonzero(late) < 2:
        raise MeasureError("the last half of the run holds fewer than two points")
    return float(np.trapezoid(values[late], time[late]) / (time[late][-1] - time[late][0]))
