# ------------------------------------------------------------------------------
# supply_diff.py    Gain from a supply ripple to the differential output
# ------------------------------------------------------------------------------
import argparse
import os

from fretap.figures import emit, run
from fretap.supply import peak, read_supply

# Complex vectors of supply_diff.txt, in file order
VECTORS = ("diff_r", "diff_l", "common_r", "common_l")


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def read_supply_diff(path):
    """Frequency and {name: complex vector} of the differential supply bench's file."""
    return read_supply(path, VECTORS)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def figures(frequency, vectors):
    result = []
    for name, label in (("diff_r", "supply_diff_db"), ("diff_l", "supply_diff_l_db"),
                        ("common_r", "supply_common_db"), ("common_l", "supply_common_l_db")):
        gain_db, gain_hz = peak(frequency, vectors[name])
        result += [(label, gain_db), (label.replace("_db", "_freq_mhz"), gain_hz / 1e6)]
    return result


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m fretap.supply_diff",
        description="Largest gain from the board's vdd ripple to the differential output and "
                    "to the common-mode output, with a resistive and an inductive supply, "
                    "from 10 MHz to 16 GHz.")
    parser.add_argument("file", help="supply_diff.txt written by benches/supply_diff.sp")
    arguments = parser.parse_args(argv)
    emit(figures(*read_supply_diff(os.fspath(arguments.file))))


if __name__ == "__main__":
    raise SystemExit(run("fretap.supply_diff", main))
