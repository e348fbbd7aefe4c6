# ------------------------------------------------------------------------------
# supply.py    Gain from a supply ripple to the output and die
# ------------------------------------------------------------------------------
import argparse
import math
import os

import numpy as np

from fretap.band import db
from fretap.figures import FigureError, emit, run
from fretap.wrdata import read_vectors, require_increasing

BAND = (10e6, 16e9)

# Relative slack on band edges, for grids that land on them in print precision
EDGE_TOLERANCE = 1e-6

# Complex vectors of supply.txt, in file order
VECTORS = ("gain_r", "gain_l", "die_l")


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def read_supply(path, names=VECTORS):
    """Frequency and {name: complex vector} of a supply bench's wrdata file."""
    frequency, vectors = read_vectors(path, complex_values=True)
    if len(vectors) != len(names):
        raise FigureError(f"{path}: {len(vectors)} complex vectors, expected "
                          f"{', '.join(names)} in that order")
    require_increasing(path, frequency, "frequency")
    if frequency.size < 2:
        raise FigureError(f"{path}: {frequency.size} frequency point, the figures need a sweep")
    return frequency, dict(zip(names, vectors))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def peak(frequency, gain, band=BAND):
    """Largest |gain| in dB over the band and the frequency where it lies."""
    low, high = band
    if frequency[0] > low * (1 + EDGE_TOLERANCE) or frequency[-1] < high * (1 - EDGE_TOLERANCE):
        raise FigureError(f"data span {frequency[0]:g} to {frequency[-1]:g} Hz, "
                          f"the figure needs {low:g} to {high:g} Hz")
    inside = (frequency >= low * (1 - EDGE_TOLERANCE)) & (frequency <= high * (1 + EDGE_TOLERANCE))
    gain_db = db(gain[inside])
    index = int(np.argmax(gain_db))
    return float(gain_db[index]), float(frequency[inside][index])


def start_db(frequency, gain, start=BAND[0]):
    """|gain| in dB at exactly start, where the sweep must begin.

    A first point off start by print precision is moved onto it along the
    straight line in dB and log frequency through the first two points.
    """
    if abs(frequency[0] - start) > EDGE_TOLERANCE * start:
        raise FigureError(f"sweep starts at {frequency[0]:g} Hz, the figure needs it "
                          f"to start at {start:g} Hz")
    if frequency.size < 2:
        raise FigureError("one frequency point, the figure needs a sweep")
    first, second = db(gain[:2])
    if frequency[0] == start:
        return float(first)
    slope = (second - first) / math.log(frequency[1] / frequency[0])
    return float(first + slope * math.log(start / frequency[0]))


def rise(frequency, gain, band=BAND):
    """Largest |gain| in dB over the band above its value at the band's start, and where."""
    reference = start_db(frequency, gain, band[0])
    top, where = peak(frequency, gain, band)
    return top - reference, where


def figures(frequency, vectors):
    gain_r_db, gain_r_hz = peak(frequency, vectors["gain_r"])
    gain_l_db, gain_l_hz = peak(frequency, vectors["gain_l"])
    rise_db, rise_hz     = rise(frequency, vectors["gain_l"])
    tank_db, tank_hz     = peak(frequency, vectors["die_l"])
    return [
        ("supply_gain_db",         gain_r_db),
        ("supply_gain_freq_mhz",   gain_r_hz / 1e6),
        ("supply_gain_l_db",       gain_l_db),
        ("supply_gain_l_freq_mhz", gain_l_hz / 1e6),
        ("supply_peak_db",         rise_db),
        ("supply_peak_freq_mhz",   rise_hz / 1e6),
        ("supply_tank_db",         tank_db),
        ("supply_tank_freq_mhz",   tank_hz / 1e6),
    ]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m fretap.supply",
        description="Largest gain from the board's vdd ripple to the output with a resistive "
                    "and an inductive supply, the inductive one's peak over its 10 MHz value, "
                    "and the largest ripple on the die's vdd, from 10 MHz to 16 GHz.")
    parser.add_argument("file", help="supply.txt written by benches/supply.sp")
    arguments = parser.parse_args(argv)
    emit(figures(*read_supply(os.fspath(arguments.file))))


if __name__ == "__main__":
    raise SystemExit(run("fretap.supply", main))
