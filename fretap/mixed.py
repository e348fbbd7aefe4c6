# ------------------------------------------------------------------------------
# mixed.py    Mixed-mode figures of the differential amplifier
# ------------------------------------------------------------------------------
import argparse
import os

import numpy as np

from fretap.band import MAGNITUDE_FLOOR, MATCH_BAND, band, covers, db
from fretap.blocks import read_sparameters
from fretap.figures import FigureError, emit, run
from fretap.sparam import GAIN_FREQUENCY, STABILITY_BAND, max_db, mu_min, ripple_db, s21_db_at

# Bench ports (inp, outp, inn, outn) taken in se2gmm's pair order (inp, inn, outp, outn)
SINGLE_ENDED_ORDER = (0, 2, 1, 3)

PORTS           = 4
PORT_Z0         = 50.0
DIFFERENTIAL_Z0 = 100.0
COMMON_Z0       = 25.0

# Mode rejection reported for halves with no conversion at all
REJECTION_CAP_DB = 300.0

# Two-port blocks of the mixed-mode matrix, ordered d1, d2, c1, c2
MODES = {"dd": (slice(0, 2), slice(0, 2)),
         "dc": (slice(0, 2), slice(2, 4)),
         "cd": (slice(2, 4), slice(0, 2)),
         "cc": (slice(2, 4), slice(2, 4))}


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------
def mixed_mode(frequency, s):
    """Mixed-mode network from S in the bench's port order."""
    import skrf

    frequency = np.asarray(frequency, dtype=float)
    s = np.asarray(s, dtype=complex)
    if s.shape != (frequency.size, PORTS, PORTS):
        raise FigureError(f"expected S of shape ({frequency.size}, {PORTS}, {PORTS}), got {s.shape}")
    if frequency.size < 2:
        raise FigureError("fewer than two frequency points")
    if np.any(np.diff(frequency) <= 0):
        raise FigureError("frequencies are not strictly increasing")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(s))):
        raise FigureError("S-parameters hold NaN or infinite values")

    order = list(SINGLE_ENDED_ORDER)
    single_ended = s[:, order][:, :, order]
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                           s=single_ended, z0=PORT_Z0)
    network.se2gmm(p=2, z0_mm=np.array([DIFFERENTIAL_Z0, DIFFERENTIAL_Z0, COMMON_Z0, COMMON_Z0]))
    return network


def read_mixed(path):
    frequency, s = read_sparameters(path, PORTS)
    try:
        return mixed_mode(frequency, s)
    except FigureError as error:
        raise FigureError(f"{path}: {error}") from None


def mode(network, name):
    """One two-port block (dd, dc, cd or cc) of a mixed-mode network."""
    import skrf

    rows, columns = MODES[name]
    return skrf.Network(frequency=network.frequency, s=network.s[:, rows, columns],
                        z0=network.z0[:, rows])


# ------------------------------------------------------------------------------
# Mode rejection
# ------------------------------------------------------------------------------
def mode_rejection(s):
    """|Sdd21| over the larger of |Sdc21| and |Scd21|, in dB, at each point.

    Identical halves convert nothing, and their conversion terms come out as
    rounding noise or exact zeros. Below MAGNITUDE_FLOOR the rejection is set
    to REJECTION_CAP_DB instead of a ratio to noise, and no point reads above it.
    """
    s = np.asarray(s, dtype=complex)
    conversion = np.maximum(np.abs(s[..., 1, 2]), np.abs(s[..., 3, 0]))
    rejection = np.minimum(db(s[..., 1, 0]) - db(conversion), REJECTION_CAP_DB)
    return np.where(conversion < MAGNITUDE_FLOOR, REJECTION_CAP_DB, rejection)


def mode_rejection_db(network, f1, f2):
    """Least mode rejection over [f1, f2]."""
    _, s = band(network, f1, f2)
    return float(np.min(mode_rejection(s)))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def figures(network):
    if not covers(network, *STABILITY_BAND):
        raise FigureError(f"data span {network.f[0]:g} to {network.f[-1]:g} Hz, "
                          f"figures need {STABILITY_BAND[0]:g} to {STABILITY_BAND[1]:g} Hz")
    differential = mode(network, "dd")
    common = mode(network, "cc")
    return [
        ("sdd21_10g_db",      s21_db_at(differential, GAIN_FREQUENCY)),
        ("ripple_dd_db",      ripple_db(differential, *MATCH_BAND)),
        ("sdd11_max_db",      max_db(differential, *MATCH_BAND, "s11")),
        ("sdd22_max_db",      max_db(differential, *MATCH_BAND, "s22")),
        ("scc11_max_db",      max_db(common, *MATCH_BAND, "s11")),
        ("scc22_max_db",      max_db(common, *MATCH_BAND, "s22")),
        ("mu_dd_min",         mu_min(differential, *STABILITY_BAND)),
        ("mu_cc_min",         mu_min(common, *STABILITY_BAND)),
        ("mode_rejection_db", mode_rejection_db(network, *MATCH_BAND)),
    ]


def write_touchstone(network, path):
    """Mixed-mode Touchstone file, each port's impedance in its comments."""
    if not path.lower().endswith(".s4p"):
        raise FigureError(f"{path}: a four-port Touchstone file must end in .s4p")
    try:
        network.write_touchstone(path, write_z0=True)
    except OSError as error:
        raise FigureError(f"{path}: cannot be written ({error.strerror})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m fretap.mixed",
        description="Mixed-mode figures of the four-port differential bench: Sdd21 at "
                    "10 GHz, ripple, match and mode rejection from 1 to 16 GHz, and the "
                    "least mu of the differential and common-mode two-ports from 0.1 to 40 GHz.")
    parser.add_argument("file", help="wrdata file of s_1_1 to s_4_4, ports inp, outp, inn, outn")
    parser.add_argument("--touchstone", metavar="OUT.s4p",
                        help="also write the mixed-mode network (d1, d2, c1, c2)")
    arguments = parser.parse_args(argv)

    network = read_mixed(os.fspath(arguments.file))
    values = figures(network)
    if arguments.touchstone:
        write_touchstone(network, arguments.touchstone)
    emit(values)


if __name__ == "__main__":
    raise SystemExit(run("fretap.mixed", main))
