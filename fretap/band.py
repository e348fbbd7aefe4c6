# ------------------------------------------------------------------------------
# band.py    Band selection and dB of two-port data
# ------------------------------------------------------------------------------
import numpy as np

from fretap.figures import FigureError

# Amplifier's own band, for match, ripple, eye and delay
MATCH_BAND      = (1e9, 16e9)

# Relative slack on band edges, for grids that land on them in print precision
EDGE_TOLERANCE  = 1e-9

# |S| of exactly zero is reported at this floor rather than as minus infinity
MAGNITUDE_FLOOR = 1e-15


# ------------------------------------------------------------------------------
# Magnitude
# ------------------------------------------------------------------------------
def db(magnitude):
    return 20.0 * np.log10(np.maximum(np.abs(magnitude), MAGNITUDE_FLOOR))


# ------------------------------------------------------------------------------
# Band selection
# ------------------------------------------------------------------------------
def _check_inside(network, f_hz):
    low, high = network.f[0], network.f[-1]
    if f_hz < low * (1 - EDGE_TOLERANCE) or f_hz > high * (1 + EDGE_TOLERANCE):
        raise FigureError(f"{f_hz:g} Hz is outside the data ({low:g} to {high:g} Hz)")
    return min(max(f_hz, low), high)


def s_at(network, f_hz):
    """S matrix at f_hz, linear in frequency on real and imaginary parts.

    A frequency on the grid returns that point's data unchanged.
    """
    f_hz = _check_inside(network, f_hz)
    f = network.f
    index = int(np.searchsorted(f, f_hz))
    if index < len(f) and abs(f[index] - f_hz) <= EDGE_TOLERANCE * f_hz:
        return network.s[index].copy()
    if index > 0 and abs(f[index - 1] - f_hz) <= EDGE_TOLERANCE * f_hz:
        return network.s[index - 1].copy()
    weight = (f_hz - f[index - 1]) / (f[index] - f[index - 1])
    return (1 - weight) * network.s[index - 1] + weight * network.s[index]


def band(network, f1, f2):
    """Frequencies and S matrices over [f1, f2], edges interpolated."""
    if not f1 < f2:
        raise FigureError(f"band {f1:g} to {f2:g} Hz is empty")
    f1 = _check_inside(network, f1)
    f2 = _check_inside(network, f2)
    inside = (network.f > f1 * (1 + EDGE_TOLERANCE)) & (network.f < f2 * (1 - EDGE_TOLERANCE))
    f = np.concatenate(([f1], network.f[inside], [f2]))
    s = np.concatenate(([s_at(network, f1)], network.s[inside], [s_at(network, f2)]))
    return f, s


def covers(network, f1, f2):
    return (network.f[0] <= f1 * (1 + EDGE_TOLERANCE)
            and network.f[-1] >= f2 * (1 - EDGE_TOLERANCE))
