# ------------------------------------------------------------------------------
# supply.py    Peak gain from a supply ripple to the output
# ------------------------------------------------------------------------------
import argparse
import os

import numpy as np

from fretap.band import db
from fretap.figures import FigureError, emit, run
from fretap.wrdata import read_vectors, require_increasing

BAND = (10e6, 16e9)

# Relative slack on band edges, for grids that land on them in print precision
EDGE_TOLERANCE = 1e-6


def read_gain(path):
    """Frequency and complex supply-to-output gain from a wrdata file."""
    frequency, vectors = read_vectors(path, complex_values=True)
    if len(vectors) != 1:
        raise FigureError(f"{path}: {len(vectors)} vectors, expected the gain alone")
    require_increasing(path, frequency, "frequency")
    return frequency, vectors[0]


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


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m fretap.supply",
        description="Largest gain from the supply ripple to the output from 10 MHz to "
                    "16 GHz, and its frequency, from a wrdata file of the complex gain.")
    parser.add_argument("file", help="supply.txt written by benches/supply.sp")
    arguments = parser.parse_args(argv)
    gain_db, frequency = peak(*read_gain(os.fspath(arguments.file)))
    emit([("supply_gain_db", gain_db), ("supply_gain_freq_mhz", frequency / 1e6)])


if __name__ == "__main__":
    raise SystemExit(run("fretap.supply", main))
