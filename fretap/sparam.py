# ------------------------------------------------------------------------------
# sparam.py    S-parameter figures of a two-port
# ------------------------------------------------------------------------------
import argparse
import os
import warnings

import numpy as np

from fretap.band import MATCH_BAND, band, covers, db, s_at
from fretap.figures import FigureError, check_input_file, emit, run
from fretap.link import eye_32g, group_delay_ps

# Band edges of the CLI figures
GAIN_FREQUENCY  = 10e9
STABILITY_BAND  = (0.1e9, 40e9)


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def read_network(path):
    """Read a two-port Touchstone file as a scikit-rf Network."""
    import skrf

    check_input_file(path)
    if not path.lower().endswith(".s2p"):
        raise FigureError(f"{path}: a two-port Touchstone file must end in .s2p")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(path)
    except Exception as error:
        raise FigureError(f"{path}: not a readable Touchstone file ({error})") from None

    if network.nports != 2:
        raise FigureError(f"{path}: {network.nports} ports, expected 2")
    if len(network.f) < 2:
        raise FigureError(f"{path}: fewer than two frequency points")
    if np.any(np.diff(network.f) <= 0):
        raise FigureError(f"{path}: frequencies are not strictly increasing")
    if not np.all(np.isfinite(network.s)):
        raise FigureError(f"{path}: S-parameters hold NaN or infinite values")
    return network


def _parts(network_or_s):
    s = getattr(network_or_s, "s", network_or_s)
    s = np.asarray(s, dtype=complex)
    if s.shape[-2:] != (2, 2):
        raise FigureError(f"expected a two-port, got S of shape {s.shape}")
    return s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]


# ------------------------------------------------------------------------------
# Gain and match
# ------------------------------------------------------------------------------
def s21_db_at(network, f_hz):
    """|S21| in dB at f_hz, interpolated as in s_at."""
    return float(db(s_at(network, f_hz)[1, 0]))


def ripple_db(network, f1, f2):
    """Maximum minus minimum of |S21| in dB over [f1, f2]."""
    _, s = band(network, f1, f2)
    gain = db(s[:, 1, 0])
    return float(gain.max() - gain.min())


def max_db(network, f1, f2, parameter="s11"):
    """Largest |S11| or |S22| (or any Sij) in dB over [f1, f2]."""
    names = {"s11": (0, 0), "s12": (0, 1), "s21": (1, 0), "s22": (1, 1)}
    if parameter not in names:
        raise FigureError(f"unknown parameter {parameter}")
    row, column = names[parameter]
    _, s = band(network, f1, f2)
    return float(db(s[:, row, column]).max())


# ------------------------------------------------------------------------------
# Stability
# ------------------------------------------------------------------------------
def delta(s):
    s11, s12, s21, s22 = _parts(s)
    return s11 * s22 - s12 * s21


def mu(s):
    """Edwards-Sinsky source-side stability factor."""
    s11, s12, s21, s22 = _parts(s)
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta(s) * np.conj(s11)) + np.abs(s12 * s21))


def mu_prime(s):
    """Edwards-Sinsky load-side stability factor."""
    s11, s12, s21, s22 = _parts(s)
    return (1 - np.abs(s22) ** 2) / (np.abs(s11 - delta(s) * np.conj(s22)) + np.abs(s12 * s21))


def rollett_k(s):
    s11, s12, s21, s22 = _parts(s)
    return (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta(s)) ** 2) / (2 * np.abs(s12 * s21))


def mu_min(network, f1, f2):
    """Least mu over [f1, f2]."""
    _, s = band(network, f1, f2)
    return float(np.min(mu(s)))


# ------------------------------------------------------------------------------
# Power gains with source and load terminations
# ------------------------------------------------------------------------------
def gamma_in(s, gamma_load):
    s11, s12, s21, s22 = _parts(s)
    return s11 + s12 * s21 * gamma_load / (1 - s22 * gamma_load)


def gamma_out(s, gamma_source):
    s11, s12, s21, s22 = _parts(s)
    return s22 + s12 * s21 * gamma_source / (1 - s11 * gamma_source)


def transducer_gain(s, gamma_source=0.0, gamma_load=0.0):
    """Power into the load over the power available from the source."""
    s11, s12, s21, s22 = _parts(s)
    gs, gl = gamma_source, gamma_load
    numerator = np.abs(s21) ** 2 * (1 - np.abs(gs) ** 2) * (1 - np.abs(gl) ** 2)
    return numerator / np.abs((1 - s11 * gs) * (1 - s22 * gl) - s12 * s21 * gs * gl) ** 2


def available_gain(s, gamma_source=0.0):
    """Power available at the output over the power available from the source."""
    s11, s12, s21, s22 = _parts(s)
    gs = gamma_source
    numerator = np.abs(s21) ** 2 * (1 - np.abs(gs) ** 2)
    return numerator / (np.abs(1 - s11 * gs) ** 2 * (1 - np.abs(gamma_out(s, gs)) ** 2))


def operating_gain(s, gamma_load=0.0):
    """Power into the load over the power into the input."""
    s11, s12, s21, s22 = _parts(s)
    gl = gamma_load
    numerator = np.abs(s21) ** 2 * (1 - np.abs(gl) ** 2)
    return numerator / ((1 - np.abs(gamma_in(s, gl)) ** 2) * np.abs(1 - s22 * gl) ** 2)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def figures(network):
    if not covers(network, *STABILITY_BAND):
        raise FigureError(f"data span {network.f[0]:g} to {network.f[-1]:g} Hz, "
                          f"figures need {STABILITY_BAND[0]:g} to {STABILITY_BAND[1]:g} Hz")
    return [
        ("s21_10g_db", s21_db_at(network, GAIN_FREQUENCY)),
        ("ripple_db",  ripple_db(network, *MATCH_BAND)),
        ("s11_max_db", max_db(network, *MATCH_BAND, "s11")),
        ("s22_max_db", max_db(network, *MATCH_BAND, "s22")),
        ("mu_min",     mu_min(network, *STABILITY_BAND)),
        ("eye_32g",        eye_32g(network)),
        ("group_delay_ps", group_delay_ps(network)),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m fretap.sparam",
        description="S21 at 10 GHz, ripple and match from 1 to 16 GHz, least mu from "
                    "0.1 to 40 GHz, the 32 Gb/s PRBS7 eye opening and the group delay "
                    "variation from 1 to 16 GHz of a 2-port Touchstone file.")
    parser.add_argument("file", help="Touchstone file (.s2p), as written by ngspice wrs2p")
    arguments = parser.parse_args(argv)
    emit(figures(read_network(os.fspath(arguments.file))))


if __name__ == "__main__":
    raise SystemExit(run("fretap.sparam", main))
