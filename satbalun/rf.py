import numpy as np


class RfError(ValueError):
    pass


def _stack(s, ports):
    s = np.asarray(s)
    if s.ndim != 3 or s.shape[1:] != (ports, ports) or s.shape[0] == 0:
        raise RfError(f"expected an (n, {ports}, {ports}) array, got shape {s.shape}")
    if not np.all(np.isfinite(s)):
        raise RfError("S-parameters hold nan or inf")
    return s.astype(complex)


def mixed_mode(s):
    """[[S11, Ssd12], [Sds21, Sdd22]] of a balun with RFIN on port 1 and OUTP, OUTN on ports 2, 3."""
    s = _stack(s, 3)
    root2 = np.sqrt(2)
    mixed = np.empty((s.shape[0], 2, 2), dtype=complex)
    mixed[:, 0, 0] = s[:, 0, 0]
    mixed[:, 0, 1] = (s[:, 0, 1] - s[:, 0, 2]) / root2
    mixed[:, 1, 0] = (s[:, 1, 0] - s[:, 2, 0]) / root2
    mixed[:, 1, 1] = (s[:, 1, 1] - s[:, 1, 2] - s[:, 2, 1] + s[:, 2, 2]) / 2
    return mixed


def rollett(s2):
    """Rollett factor K and |Delta| of two-port S-parameters."""
    s2 = _stack(s2, 2)
    s11, s12, s21, s22 = s2[:, 0, 0], s2[:, 0, 1], s2[:, 1, 0], s2[:, 1, 1]
    delta = np.abs(s11 * s22 - s12 * s21)
    numerator = 1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta**2
    loop = 2 * np.abs(s12 * s21)

    # a unilateral point has K = inf, which is kept rather than refused
    k = np.full(numerator.shape, np.inf)
    np.divide(numerator, loop, out=k, where=loop != 0)
    if np.any((loop == 0) & (numerator <= 0)):
        raise RfError("K is undefined where S12 S21 = 0 and the numerator is not positive")
    return k, delta


def s_from_plot(plot, ports=3):
    """(n, ports, ports) S array from the s_i_j vectors of an ngspice sp plot."""
    rows = [[plot[f"s_{row}_{column}"] for column in range(1, ports + 1)] for row in range(1, ports + 1)]
    s = np.moveaxis(np.array(rows, dtype=complex), -1, 0)
    return _stack(s, ports)
