# ------------------------------------------------------------------------------
# test_supply.py    Supply ripple to the output and die
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from fretap import supply
from fretap.figures import FigureError
from fretap.ngspice import run_deck

CASES = Path(__file__).parent / "cases"

# ngspice's ac dec 50 10meg 16g, 161 points evenly in log frequency
SWEEP = np.geomspace(10e6, 16e9, 161)
FINE  = np.geomspace(10e6, 16e9, 20001)

NAMES = ["supply_gain_db", "supply_gain_freq_mhz", "supply_gain_l_db", "supply_gain_l_freq_mhz",
         "supply_peak_db", "supply_peak_freq_mhz", "supply_tank_db", "supply_tank_freq_mhz"]


def tank_divider(frequency, source_ohm, tank_ohm, henry, farad):
    """Ripple through source_ohm into R, L and C in parallel, the tank's voltage over the ripple."""
    omega = 2 * math.pi * np.asarray(frequency)
    admittance = 1 / tank_ohm + 1j * (omega * farad - 1 / (omega * henry))
    return 1 / (1 + source_ohm * admittance)


def tank_peak(source_ohm, tank_ohm, henry, farad):
    """Closed-form peak of tank_divider, in dB and Hz, at resonance where the tank is R."""
    return (20 * math.log10(tank_ohm / (tank_ohm + source_ohm)),
            1 / (2 * math.pi * math.sqrt(henry * farad)))


def resonance(frequency, peak_hz, gain, quality=2.0):
    ratio = frequency / peak_hz
    return gain / (1 + 1j * quality * (ratio - 1 / ratio))


def slope(frequency, start_db, db_per_decade):
    return 10 ** ((start_db + db_per_decade * np.log10(frequency / 10e6)) / 20) * (1 - 1j) / math.sqrt(2)


def write_supply(path, frequency, *vectors):
    rows = []
    for index, f in enumerate(frequency):
        parts = [f"{f:.8e}"] + [f"{v[index].real:.8e} {v[index].imag:.8e}" for v in vectors]
        rows.append(" ".join(parts))
    path.write_text("\n".join(rows) + "\n")
    return path


def file_figures(path):
    return dict(supply.figures(*supply.read_supply(str(path))))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_ngspice_deck_reads_its_three_circuits(tmp_path):
    run_deck(CASES / "supply_rlc.sp", tmp_path)
    figures = file_figures(tmp_path / "supply_rlc.txt")
    tank_db, tank_hz = tank_peak(10, 100, 1e-9, 100e-12)
    low_db = 20 * math.log10(abs(tank_divider(10e6, 10, 100, 1e-9, 100e-12)))

    # Series RLC times 2
    assert figures["supply_gain_db"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert figures["supply_gain_freq_mhz"] == pytest.approx(tank_hz / 1e6, rel=0.025)

    # Points 4.7 % apart miss a tank of Q 2.9 by up to 0.08 dB
    assert figures["supply_gain_l_db"] == pytest.approx(tank_db, abs=0.1)
    assert figures["supply_gain_l_freq_mhz"] == pytest.approx(tank_hz / 1e6, rel=0.025)
    assert figures["supply_peak_db"] == pytest.approx(tank_db - low_db, abs=0.1)
    assert figures["supply_tank_db"] == pytest.approx(tank_db, abs=0.1)
    assert figures["supply_tank_freq_mhz"] == pytest.approx(2 * tank_hz / 1e6, rel=0.025)


def test_tank_divider_peak_in_closed_form(tmp_path):
    gain_l = tank_divider(FINE, 10, 100, 1e-9, 100e-12)
    path = write_supply(tmp_path / "supply.txt", FINE, 0.1 * gain_l, gain_l, 0.1 * gain_l)
    figures = file_figures(path)
    tank_db, tank_hz = tank_peak(10, 100, 1e-9, 100e-12)

    # 1 / |1 + 0.1 - j 10 (2 pi 10 MHz 100 pF - 1 / (2 pi 10 MHz 1 nH))| at 10 MHz
    low_db = -20 * math.log10(math.hypot(1.1, 10 * (2 * math.pi * 1e7 * 1e-10
                                                       - 1 / (2 * math.pi * 1e7 * 1e-9))))
    assert tank_db == pytest.approx(-0.8279, abs=1e-4)
    assert low_db == pytest.approx(-44.033, abs=1e-3)
    assert figures["supply_gain_l_db"] == pytest.approx(tank_db, abs=0.05)
    assert figures["supply_gain_l_freq_mhz"] == pytest.approx(tank_hz / 1e6, rel=0.01)
    assert figures["supply_peak_db"] == pytest.approx(tank_db - low_db, abs=0.05)
    assert figures["supply_peak_freq_mhz"] == pytest.approx(tank_hz / 1e6, rel=0.01)


def test_each_vector_feeds_its_own_figures(tmp_path):
    gain_r = tank_divider(FINE, 1, 100, 4e-9, 100e-12)
    gain_l = tank_divider(FINE, 10, 100, 1e-9, 100e-12)
    die_l = tank_divider(FINE, 50, 100, 0.25e-9, 100e-12)
    figures = file_figures(write_supply(tmp_path / "supply.txt", FINE, gain_r, gain_l, die_l))
    expected = {"supply_gain": tank_peak(1, 100, 4e-9, 100e-12),
                "supply_gain_l": tank_peak(10, 100, 1e-9, 100e-12),
                "supply_tank": tank_peak(50, 100, 0.25e-9, 100e-12)}
    for name, (peak_db, peak_hz) in expected.items():
        assert figures[f"{name}_db"] == pytest.approx(peak_db, abs=0.05)
        assert figures[f"{name}_freq_mhz"] == pytest.approx(peak_hz / 1e6, rel=0.01)


def test_attenuation_stays_negative(tmp_path):
    flat = np.full(SWEEP.size, 0.1 + 0j)
    figures = file_figures(write_supply(tmp_path / "supply.txt", SWEEP, flat, flat, flat))
    assert figures["supply_gain_db"] == pytest.approx(-20.0, abs=1e-6)
    assert figures["supply_gain_l_db"] == pytest.approx(-20.0, abs=1e-6)
    assert figures["supply_tank_db"] == pytest.approx(-20.0, abs=1e-6)
    assert figures["supply_peak_db"] == pytest.approx(0.0, abs=1e-6)


def test_peak_outside_the_band_is_ignored():
    frequency = np.logspace(6, 11, 500)
    gain = resonance(frequency, 40e9, 10.0, quality=20) + 0.5
    gain_db, found = supply.peak(frequency, gain)
    assert found <= 16e9 * (1 + 1e-6)
    assert gain_db < 20


# ------------------------------------------------------------------------------
# Peaks at the ends of the sweep, and the larger of two
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("db_per_decade", [6.0, -6.0])
def test_peak_at_each_end_of_the_sweep(tmp_path, db_per_decade):
    curve = slope(SWEEP, -20.0, db_per_decade)
    figures = file_figures(write_supply(tmp_path / "supply.txt", SWEEP, curve, curve, curve))
    top_db = -20.0 + max(db_per_decade * math.log10(1600), 0.0)
    top_mhz = 16e3 if db_per_decade > 0 else 10.0
    for name in ("supply_gain", "supply_gain_l", "supply_tank"):
        assert figures[f"{name}_db"] == pytest.approx(top_db, abs=1e-6)
        assert figures[f"{name}_freq_mhz"] == pytest.approx(top_mhz, rel=1e-6)
    assert figures["supply_peak_db"] == pytest.approx(top_db + 20.0, abs=1e-6)
    assert figures["supply_peak_freq_mhz"] == pytest.approx(top_mhz, rel=1e-6)


@pytest.mark.parametrize("larger_first", [True, False])
@pytest.mark.parametrize("vector", supply.VECTORS)
def test_larger_of_two_resonances_in_either_order(tmp_path, larger_first, vector):
    # Tanks of Q 29 and 5.7 at 503.3 MHz and 2516.5 MHz, each 0.909 high
    heights = (4.0, 2.0) if larger_first else (2.0, 4.0)
    low = heights[0] * tank_divider(FINE, 100, 1000, 1e-9, 100e-12)
    high = heights[1] * tank_divider(FINE, 100, 1000, 1e-9, 4e-12)
    curves = {name: np.full(FINE.size, 0.01 + 0j) for name in supply.VECTORS}
    curves[vector] = low + high
    figures = file_figures(write_supply(tmp_path / "supply.txt", FINE, *curves.values()))

    name = {"gain_r": "supply_gain", "gain_l": "supply_gain_l", "die_l": "supply_tank"}[vector]
    expected_mhz = 503.29 if larger_first else 2516.5
    assert figures[f"{name}_db"] == pytest.approx(20 * math.log10(4 * 1000 / 1100), abs=0.1)
    assert figures[f"{name}_freq_mhz"] == pytest.approx(expected_mhz, rel=0.01)
    others = [other for other in ("supply_gain", "supply_gain_l", "supply_tank") if other != name]
    for other in others:
        assert figures[f"{other}_db"] == pytest.approx(-40.0, abs=1e-6)


# ------------------------------------------------------------------------------
# Start of the sweep
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("offset", [-5e-7, 5e-7])
def test_start_off_by_print_precision_is_moved_onto_10_mhz(offset):
    frequency = SWEEP * (1 + offset)
    gain = slope(frequency, -20.0, 20.0)
    assert supply.start_db(frequency, gain) == pytest.approx(-20.0, abs=1e-9)


@pytest.mark.parametrize("start", [10e6 * (1 + 2e-6), 10e6 * (1 - 2e-6), 9e6])
def test_start_off_10_mhz_fails(start):
    frequency = np.geomspace(start, 16e9, 161)
    with pytest.raises(FigureError, match="sweep starts at"):
        supply.rise(frequency, slope(frequency, -20.0, 6.0))


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------
def test_sweep_starting_above_10_mhz_fails(tmp_path):
    frequency = np.geomspace(20e6, 16e9, 150)
    curve = slope(frequency, -20.0, 6.0)
    path = write_supply(tmp_path / "supply.txt", frequency, curve, curve, curve)
    with pytest.raises(FigureError, match="needs 1e\\+07 to 1.6e\\+10 Hz"):
        file_figures(path)


def test_sweep_stopping_short_fails(tmp_path):
    frequency = np.geomspace(10e6, 10e9, 150)
    curve = slope(frequency, -20.0, 6.0)
    path = write_supply(tmp_path / "supply.txt", frequency, curve, curve, curve)
    with pytest.raises(FigureError, match="data span"):
        file_figures(path)


def test_two_vectors_fail(tmp_path):
    curve = slope(SWEEP, -20.0, 6.0)
    path = write_supply(tmp_path / "supply.txt", SWEEP, curve, curve)
    with pytest.raises(FigureError, match="2 complex vectors, expected gain_r, gain_l, die_l"):
        supply.read_supply(str(path))


def test_real_only_columns_fail(tmp_path):
    path = tmp_path / "supply.txt"
    path.write_text("1e7 0.1\n2e7 0.2\n")
    with pytest.raises(FigureError, match="do not hold complex vectors"):
        supply.read_supply(str(path))


def test_garbled_number_fails(tmp_path):
    curve = slope(SWEEP, -20.0, 6.0)
    path = write_supply(tmp_path / "supply.txt", SWEEP, curve, curve, curve)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FigureError, match="data line 41 is not numeric"):
        supply.read_supply(str(path))


def test_one_row_fails(tmp_path):
    path = tmp_path / "supply.txt"
    path.write_text("1.0e7 0.1 0.0 0.2 0.0 0.3 0.0\n")
    with pytest.raises(FigureError, match="1 frequency point, the figures need a sweep"):
        supply.read_supply(str(path))


def test_falling_frequency_fails(tmp_path):
    curve = slope(SWEEP, -20.0, 6.0)
    path = write_supply(tmp_path / "supply.txt", SWEEP[::-1], curve, curve, curve)
    with pytest.raises(FigureError, match="not strictly increasing"):
        supply.read_supply(str(path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(FigureError, match="no such file"):
        supply.read_supply(str(tmp_path / "supply.txt"))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def test_command_prints_the_eight_figures(tmp_path, capsys):
    gain_l = tank_divider(FINE, 10, 100, 1e-9, 100e-12)
    path = write_supply(tmp_path / "supply.txt", FINE, 2 * gain_l, gain_l, 0.5 * gain_l)
    assert supply.run("test", supply.main, [str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == NAMES
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    assert values["supply_gain_db"] - values["supply_gain_l_db"] == pytest.approx(6.0206, abs=1e-3)
    assert values["supply_tank_db"] - values["supply_gain_l_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert values["supply_peak_db"] == pytest.approx(43.205, abs=0.01)


def test_command_fails_on_two_vectors(tmp_path, capsys):
    curve = slope(SWEEP, -20.0, 6.0)
    path = write_supply(tmp_path / "supply.txt", SWEEP, curve, curve)
    assert supply.run("test", supply.main, [str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "expected gain_r, gain_l, die_l" in captured.err
