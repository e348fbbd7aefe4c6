# ------------------------------------------------------------------------------
# test_supply.py    Peak supply-to-output gain
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from fretap import supply
from fretap.figures import FigureError
from fretap.ngspice import run_deck

CASES = Path(__file__).parent / "cases"


def resonance(frequency, peak_hz, gain, quality=2.0):
    ratio = frequency / peak_hz
    return gain / (1 + 1j * quality * (ratio - 1 / ratio))


def write_gain(path, frequency, gain):
    rows = [f"{f:.8e} {g.real:.8e} {g.imag:.8e}" for f, g in zip(frequency, gain)]
    path.write_text("\n".join(rows) + "\n")
    return path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_ngspice_series_rlc_peaks_at_its_resonance(tmp_path):
    run_deck(CASES / "supply_rlc.sp", tmp_path)
    gain_db, frequency = supply.peak(*supply.read_gain(str(tmp_path / "supply_rlc.txt")))
    assert gain_db == pytest.approx(20 * math.log10(2), abs=0.01)
    assert frequency == pytest.approx(1 / (2 * math.pi * math.sqrt(10e-9 * 10e-12)), rel=0.025)


@pytest.mark.parametrize("peak_hz", [30e6, 12e9])
def test_peak_found_low_or_high_in_the_band(peak_hz):
    frequency = np.logspace(7, math.log10(16e9), 400)
    gain_db, found = supply.peak(frequency, resonance(frequency, peak_hz, 5.0))
    assert gain_db == pytest.approx(20 * math.log10(5.0), abs=0.01)
    assert found == pytest.approx(peak_hz, rel=0.02)


def test_attenuation_stays_negative():
    frequency = np.logspace(7, math.log10(16e9), 100)
    gain_db, _ = supply.peak(frequency, resonance(frequency, 1e9, 0.1))
    assert gain_db == pytest.approx(-20.0, abs=0.05)


def test_peak_outside_the_band_is_ignored():
    frequency = np.logspace(6, 11, 500)
    gain = resonance(frequency, 40e9, 10.0, quality=20) + 0.5
    gain_db, found = supply.peak(frequency, gain)
    assert found <= 16e9 * (1 + 1e-6)
    assert gain_db < 20


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------
def test_short_sweep_fails(tmp_path):
    frequency = np.logspace(8, math.log10(16e9), 50)
    path = write_gain(tmp_path / "supply.txt", frequency, resonance(frequency, 1e9, 2.0))
    with pytest.raises(FigureError, match="needs"):
        supply.peak(*supply.read_gain(str(path)))


def test_missing_file_fails(tmp_path):
    with pytest.raises(FigureError, match="no such file"):
        supply.read_gain(str(tmp_path / "supply.txt"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "supply.txt"
    path.write_text("1e7 0.1 0.0\n2e7 zero 0.0\n")
    with pytest.raises(FigureError):
        supply.read_gain(str(path))


def test_real_only_file_fails(tmp_path):
    path = tmp_path / "supply.txt"
    path.write_text("1e7 0.1\n2e7 0.2\n")
    with pytest.raises(FigureError):
        supply.read_gain(str(path))
