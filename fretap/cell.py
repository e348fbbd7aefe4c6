# ------------------------------------------------------------------------------
# cell.py    Gain cell tap loads, transfer and line pads
# ------------------------------------------------------------------------------
import argparse
import math
import os

import numpy as np

from fretap.band import band, covers, s_at
from fretap.figures import FigureError, emit, run
from fretap.sparam import read_network

# Figure frequencies
MID_BAND        = 8e9
GAIN_FREQUENCY  = 10e9
FLAT_BAND       = (1e9, 16e9)
STABILITY_BAND  = (0.1e9, 40e9)

# Line section at the 50 ohm, 25.5 GHz design point
SECTION_FF      = 250.0

# cap_cmim at typical: area and perimeter capacitance
PAD_AREA_FF     = 1.5      # fF/um2
PAD_EDGE_FF     = 0.04     # fF/um


# ------------------------------------------------------------------------------
# Y-parameters
# ------------------------------------------------------------------------------
def reference_impedances(network):
    """Real reference impedance of each port, constant over frequency."""
    z0 = np.asarray(network.z0)
    if z0.ndim == 2:
        if not np.allclose(z0, z0[0]):
            raise FigureError("reference impedance changes with frequency")
        z0 = z0[0]
    if np.any(np.abs(z0.imag) > 1e-9 * np.abs(z0.real)) or np.any(z0.real <= 0):
        raise FigureError(f"reference impedances {z0} are not real and positive")
    return z0.real


def y_from_s(s, z0):
    """Y matrices (S) from S matrices with real reference impedances z0 (ohm)."""
    s = np.asarray(s, dtype=complex)
    if s.shape[-2:] != (2, 2):
        raise FigureError(f"expected a two-port, got S of shape {s.shape}")
    scale = np.diag(1.0 / np.sqrt(np.asarray(z0, dtype=float)))
    identity = np.eye(2)
    plus = identity + s
    if np.any(np.abs(np.linalg.det(plus)) < 1e-12):
        raise FigureError("S + I is singular, so the Y-parameters are unbounded")
    return scale @ np.linalg.solve(plus, identity - s) @ scale


def y_at(network, f_hz):
    return y_from_s(s_at(network, f_hz), reference_impedances(network))


def y_band(network, f1, f2):
    f, s = band(network, f1, f2)
    return f, y_from_s(s, reference_impedances(network))


# ------------------------------------------------------------------------------
# Cell figures
# ------------------------------------------------------------------------------
def tap_capacitance_ff(network, f_hz, port):
    """Im(Yii)/omega in fF at port 1 (base) or 2 (collector)."""
    if port not in (1, 2):
        raise FigureError(f"port {port} is not 1 or 2")
    y = y_at(network, f_hz)[port - 1, port - 1]
    return float(y.imag / (2 * math.pi * f_hz) * 1e15)


def tap_conductance_ms(network, f_hz, port):
    if port not in (1, 2):
        raise FigureError(f"port {port} is not 1 or 2")
    return float(y_at(network, f_hz)[port - 1, port - 1].real * 1e3)


def least_output_conductance_ms(network, f1, f2):
    """Least Re(Y22) in mS over [f1, f2], negative where the tap gives power back."""
    _, y = y_band(network, f1, f2)
    return float(y[:, 1, 1].real.min() * 1e3)


def y21_ms(network, f_hz):
    return float(abs(y_at(network, f_hz)[1, 0]) * 1e3)


def y21_flatness_db(network, f1, f2):
    """Maximum minus minimum of |Y21| in dB over [f1, f2]."""
    _, y = y_band(network, f1, f2)
    magnitude = np.abs(y[:, 1, 0])
    if np.any(magnitude == 0):
        raise FigureError(f"Y21 is zero within {f1:g} to {f2:g} Hz")
    level = 20 * np.log10(magnitude)
    return float(level.max() - level.min())


# ------------------------------------------------------------------------------
# Pads
# ------------------------------------------------------------------------------
def pad_ff(device_ff, wiring_ff, section_ff=SECTION_FF):
    """Pad that brings a tap to section_ff, given the cell and wiring loads."""
    pad = section_ff - device_ff - wiring_ff
    if pad <= 0:
        raise FigureError(f"the cell ({device_ff:.4g} fF) and wiring ({wiring_ff:.4g} fF) "
                          f"already exceed the {section_ff:.4g} fF section")
    return pad


def pad_capacitance_ff(side_um, area_ff=PAD_AREA_FF, edge_ff=PAD_EDGE_FF):
    return area_ff * side_um ** 2 + 4 * edge_ff * side_um


def pad_side_um(capacitance_ff, area_ff=PAD_AREA_FF, edge_ff=PAD_EDGE_FF):
    """Side of a square cap_cmim of the given capacitance."""
    if capacitance_ff <= 0:
        raise FigureError(f"pad of {capacitance_ff:g} fF has no side")
    if area_ff <= 0 or edge_ff < 0:
        raise FigureError(f"pad area {area_ff:g} fF/um2 and edge {edge_ff:g} fF/um are not physical")
    edge = 4 * edge_ff
    return (-edge + math.sqrt(edge ** 2 + 4 * area_ff * capacitance_ff)) / (2 * area_ff)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def figures(network, base_wiring_ff, collector_wiring_ff, section_ff=SECTION_FF,
            area_ff=PAD_AREA_FF, edge_ff=PAD_EDGE_FF):
    low, high = STABILITY_BAND
    if not covers(network, low, high):
        raise FigureError(f"data span {network.f[0]:g} to {network.f[-1]:g} Hz, "
                          f"figures need {low:g} to {high:g} Hz")

    cin = tap_capacitance_ff(network, MID_BAND, 1)
    cout = tap_capacitance_ff(network, MID_BAND, 2)
    base_pad = pad_ff(cin, base_wiring_ff, section_ff)
    collector_pad = pad_ff(cout, collector_wiring_ff, section_ff)
    return [
        ("cin_8g_ff",        cin),
        ("cout_8g_ff",       cout),
        ("gout_8g_ms",       tap_conductance_ms(network, MID_BAND, 2)),
        ("gout_min_ms",      least_output_conductance_ms(network, *STABILITY_BAND)),
        ("y21_flatness_db",  y21_flatness_db(network, *FLAT_BAND)),
        ("y21_10g_ms",       y21_ms(network, GAIN_FREQUENCY)),
        ("base_pad_ff",      base_pad),
        ("collector_pad_ff", collector_pad),
        ("base_pad_um",      pad_side_um(base_pad, area_ff, edge_ff)),
        ("collector_pad_um", pad_side_um(collector_pad, area_ff, edge_ff)),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m fretap.cell",
        description="Tap capacitances and collector conductance at 8 GHz, the least collector "
                    "conductance from 0.1 to 40 GHz, Y21 at 10 GHz and its flatness "
                    "from 1 to 16 GHz, and the square cap_cmim pads that bring each line section "
                    "to its design capacitance, from the S-parameters of one gain cell "
                    "(port 1 at b1, port 2 at c2).")
    parser.add_argument("file", help="Touchstone file (.s2p), as written by ngspice wrs2p")
    parser.add_argument("--base-wiring-ff", type=float, required=True,
                        help="fixed load on a base tap besides the cell, in fF")
    parser.add_argument("--collector-wiring-ff", type=float, required=True,
                        help="fixed load on a collector tap besides the cell, in fF")
    parser.add_argument("--section-ff", type=float, default=SECTION_FF,
                        help=f"line section capacitance in fF (default {SECTION_FF:g})")
    parser.add_argument("--pad-area-ff", type=float, default=PAD_AREA_FF,
                        help=f"pad capacitance a um2 in fF (default {PAD_AREA_FF:g})")
    parser.add_argument("--pad-edge-ff", type=float, default=PAD_EDGE_FF,
                        help=f"pad capacitance a um of edge in fF (default {PAD_EDGE_FF:g})")
    arguments = parser.parse_args(argv)

    for name in ("base_wiring_ff", "collector_wiring_ff"):
        if getattr(arguments, name) < 0:
            parser.error(f"--{name.replace('_', '-')} must not be negative")
    if arguments.section_ff <= 0:
        parser.error("--section-ff must be positive")

    network = read_network(os.fspath(arguments.file))
    emit(figures(network, arguments.base_wiring_ff, arguments.collector_wiring_ff,
                 arguments.section_ff, arguments.pad_area_ff, arguments.pad_edge_ff))


if __name__ == "__main__":
    raise SystemExit(run("fretap.cell", main))
