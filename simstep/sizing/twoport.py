import numpy as np
import skrf

Z0 = 50.0


# ABCD and admittance arrays are (frequencies, 2, 2), complex.

def _abcd(a, b, c, d):
    a, b, c, d = np.broadcast_arrays(a, b, c, d)
    result = np.empty(a.shape + (2, 2), dtype=complex)
    result[..., 0, 0], result[..., 0, 1], result[..., 1, 0], result[..., 1, 1] = a, b, c, d
    return result


def series(z):
    z = np.asarray(z, dtype=complex)
    return _abcd(np.ones_like(z), z, np.zeros_like(z), np.ones_like(z))


def shunt(y):
    y = np.asarray(y, dtype=complex)
    return _abcd(np.ones_like(y), np.zeros_like(y), y, np.ones_like(y))


def cascade(*parts):
    result = parts[0]
    for part in parts[1:]:
        result = result @ part
    return result


def abcd_to_y(abcd):
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    return _abcd(d / b, -(a * d - b * c) / b, -1 / b, a / b)


def add_channel(y, conductance):
    """Stamps a channel conductance between drain (0) and source (2) of a 4-terminal admittance array."""
    d, s = 0, 2
    y[:, d, d] += conductance
    y[:, s, s] += conductance
    y[:, d, s] -= conductance
    y[:, s, d] -= conductance


def y_to_abcd(y):
    y11, y12, y21, y22 = y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1]
    return _abcd(-y22 / y21, -1 / y21, -(y11 * y22 - y12 * y21) / y21, -y11 / y21)


def parallel(*parts):
    """Two-ports side by side between the same pair of ports."""
    return y_to_abcd(sum(abcd_to_y(part) for part in parts))


def reduce(y, keep):
    """Node admittance matrices (frequencies, n, n) reduced to the nodes in keep, the others left floating."""
    drop = [k for k in range(y.shape[-1]) if k not in keep]
    kept = y[:, keep][:, :, keep]
    if not drop:
        return kept
    return kept - y[:, keep][:, :, drop] @ np.linalg.solve(y[:, drop][:, :, drop], y[:, drop][:, :, keep])


def to_network(abcd, frequencies):
    frequency = skrf.Frequency.from_f(np.asarray(frequencies, dtype=float), unit="hz")
    return skrf.Network(frequency=frequency, s=skrf.network.a2s(abcd, Z0), z0=Z0)
