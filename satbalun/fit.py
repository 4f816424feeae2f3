import numpy as np

from .model import BUFFER_NODES, CORE_NODES, Buffer, Clamp, Compression, Core, ModelError, Mos, Nodal, Shunt, buffer_stamps, core_stamps

MOS_PARAMS = ("ids", "gm", "gmb", "gds", "sid", "cgg", "cgd", "cgs", "cdg", "cdd", "cds", "csg", "csd", "css", "cgsol", "cgdol", "cjs", "cjd")


class FitError(ValueError):
    pass


def mos(op, devices):
    """One Mos from the operating point of its fingers; op maps "device[param]" to a value."""
    if not devices:
        raise FitError("no devices given")
    total = dict.fromkeys(MOS_PARAMS, 0.0)
    for device in devices:
        for param in MOS_PARAMS:
            key = f"{device}[{param}]"
            if key not in op:
                raise FitError(f"the operating point lacks {key}")
            total[param] += op[key]
    try:
        return Mos(**(total | {"ids": abs(total["ids"])}))
    except ModelError as error:
        raise FitError(f"{devices[0]} and its fingers: {error}") from None


def band(freq, f_low, f_high):
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or not np.all(np.isfinite(freq)) or np.any(np.diff(freq) <= 0):
        raise FitError("frequencies must be finite and rising")
    inside = (freq >= f_low * (1 - 1e-9)) & (freq <= f_high * (1 + 1e-9))
    if np.count_nonzero(inside) < 3:
        raise FitError(f"fewer than three points from {f_low:g} to {f_high:g} Hz")
    return inside


def shunt(freq, admittance):
    """Shunt of a conductance and a capacitance: the mean of Re(Y), and the least-squares C of Im(Y) = w C."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    admittance = np.asarray(admittance)
    if admittance.shape != omega.shape or not np.all(np.isfinite(admittance)):
        raise FitError("the admittance must be finite, one value a frequency")
    return Shunt(float(np.mean(admittance.real)), float(np.sum(omega * admittance.imag) / np.sum(omega**2)))


def residual_shunts(nodal, freq, voltages, currents, fitted):
    """Each fitted node's own shunt: the current that KCL leaves over at it, over its voltage.

    nodal holds every known branch; voltages gives the measured voltage of each of its nodes
    and currents what the testbench injects.
    """
    missing = [name for name in nodal.index if name not in voltages]
    if missing:
        raise FitError(f"no measured voltage for {', '.join(missing)}")
    v = np.column_stack([np.asarray(voltages[name], dtype=complex) for name in nodal.index])
    if v.shape[0] != nodal.s.size or not np.all(np.isfinite(v)):
        raise FitError("the measured voltages must be finite, one row a frequency")
    j = np.zeros_like(v)
    for name, current in currents.items():
        j[:, nodal.index[name]] += current
    left = j - np.einsum("fij,fj->fi", nodal.y, v)
    shunts = {}
    for name in fitted:
        node = v[:, nodal.index[name]]
        if np.any(np.abs(node) == 0):
            raise FitError(f"the voltage of {name} is zero, so its shunt cannot be read")
        shunts[name] = shunt(freq, left[:, nodal.index[name]] / node)
    return shunts


def _restrict(freq, nodes, f_low, f_high):
    inside = band(freq, f_low, f_high)
    return np.asarray(freq, dtype=float)[inside], {name: np.asarray(values)[inside] for name, values in nodes.items()}


def core(op, freq, nodes, cg, cs, cas, c_ccs, c_tie, c_buffer, source_current, f_low=2e9, f_high=5e9):
    """Core parameters from the core alone in ac; nodes maps CORE_NODES to their complex voltages.

    The resistors come from the operating point, V / I, and each node's shunt from KCL. The
    testbench's own loads (c_buffer on CP and CN) are taken out, since the model adds the buffer.
    """
    vdd, v_in, v_cp, v_cn = op["vdd"], op["in"], op["cp"], op["cn"]
    r_b = v_in / cg.ids
    r_cg = (vdd - v_cp) / cg.ids
    r_cs = (vdd - v_cn) / cas.ids
    for name, value in (("r_b", r_b), ("r_cg", r_cg), ("r_cs", r_cs)):
        if not (np.isfinite(value) and value > 0):
            raise FitError(f"{name} = {value!r} ohm from the operating point")

    freq, nodes = _restrict(freq, dict(nodes) | {"source": source_current}, f_low, f_high)
    bare = Core(cg, cs, cas, r_b, r_cg, r_cs, c_ccs, c_tie)
    nodal = Nodal(CORE_NODES, 2j * np.pi * freq)
    core_stamps(nodal, bare)
    for node in ("cp", "cn"):
        nodal.capacitor(node, None, c_buffer)
    current = nodes.pop("source")
    shunts = residual_shunts(nodal, freq, nodes, {"in": current}, CORE_NODES)
    return Core(cg, cs, cas, r_b, r_cg, r_cs, c_ccs, c_tie, shunts)


def buffer(op, freq, nodes, current, follower, sink, c_couple, c_load, f_low=2e9, f_high=5e9):
    """One side of the buffer driven in antiphase with the other, into its load.

    nodes maps "in" and BUFFER_NODES to complex voltages and current is what the input takes
    from its source; c_load is the testbench's load, which stays in the model as the
    converter's input.
    """
    r_sink = op["sink_source"] / sink.ids
    if not (np.isfinite(r_sink) and r_sink > 0):
        raise FitError(f"r_sink = {r_sink!r} ohm from the operating point")
    freq, nodes = _restrict(freq, dict(nodes) | {"current": current}, f_low, f_high)
    bare = Buffer(follower, sink, r_sink, c_couple, c_load)
    nodal = Nodal(("in",) + BUFFER_NODES, 2j * np.pi * freq)
    buffer_stamps(nodal, bare, "in", "")
    current = nodes.pop("current")
    shunts = residual_shunts(nodal, freq, nodes, {"in": current}, ("in",) + BUFFER_NODES)
    return Buffer(follower, sink, r_sink, c_couple, c_load, shunts)


def port(freq, current, voltage, f_low=2e9, f_high=5e9):
    """Shunt of a port driven by a voltage source, from the current that it takes."""
    freq, nodes = _restrict(freq, {"i": current, "v": voltage}, f_low, f_high)
    if np.any(np.abs(nodes["v"]) == 0):
        raise FitError("the port voltage is zero")
    return shunt(freq, nodes["i"] / nodes["v"])


def clamp(freq, current, voltage, f_low=2e9, f_high=5e9):
    fitted = port(freq, current, voltage, f_low, f_high)
    return Clamp(fitted.g, fitted.c)


def compression(amplitude, gain, limit_db=3.0, must_compress=True):
    """Odd polynomial y = a1 (x + r3 x^3 + r5 x^5) from gain against peak input amplitude.

    Its describing function is a1 (1 + 3/4 r3 a^2 + 5/8 r5 a^4), fitted by least squares on the
    points within limit_db of the small-signal gain, which is the first point's. A stage that
    limits the chain must_compress by 1 dB within the sweep; another is fitted as far as it goes.
    """
    amplitude = np.asarray(amplitude, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if amplitude.shape != gain.shape or amplitude.ndim != 1 or amplitude.size < 4:
        raise FitError("a compression fit needs at least four amplitudes with a gain each")
    if not (np.all(np.isfinite(amplitude)) and np.all(np.isfinite(gain)) and np.all(gain > 0)):
        raise FitError("amplitudes and gains must be finite and the gains positive")
    if np.any(np.diff(amplitude) <= 0) or amplitude[0] <= 0:
        raise FitError("amplitudes must be positive and rising")

    relative = gain / gain[0]
    beyond = np.nonzero(20 * np.log10(relative) < -limit_db)[0]
    count = beyond[0] if beyond.size else relative.size
    if count < 4:
        raise FitError(f"only {count} points lie within {limit_db} dB of the small-signal gain")
    if must_compress and 20 * np.log10(relative[:count].min()) > -1:
        raise FitError("the gain never falls 1 dB within the sweep")

    # relative gain - 1 = c2 a^2 + c4 a^4, with the first point's own share taken out
    a = amplitude[:count]
    design = np.column_stack((a**2 - a[0] ** 2, a**4 - a[0] ** 4))
    (c2, c4), *_ = np.linalg.lstsq(design, relative[:count] - 1, rcond=None)
    return Compression(r3=4 / 3 * c2, r5=8 / 5 * c4, a_max=float(a[-1]))
