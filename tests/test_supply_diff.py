# ------------------------------------------------------------------------------
# test_supply_diff.py    Supply ripple to the differential output
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from fretap import supply_diff
from fretap.figures import FigureError

# ngspice's ac dec 50 10meg 16g
SWEEP = np.geomspace(10e6, 16e9, 161)


def resonance(peak_hz, gain, quality=2.0):
    ratio = SWEEP / peak_hz
    return gain / (1 + 1j * quality * (ratio - 1 / ratio))


def write(path, *vectors):
    rows = []
    for index, f in enumerate(SWEEP):
        parts = [f"{f:.8e}"] + [f"{v[index].real:.8e} {v[index].imag:.8e}" for v in vectors]
        rows.append(" ".join(parts))
    path.write_text("\n".join(rows) + "\n")
    return path


def figures(path):
    return dict(supply_diff.figures(*supply_diff.read_supply_diff(str(path))))


def on_grid(hz):
    return float(SWEEP[np.argmin(abs(SWEEP - hz))])


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_each_vector_gives_its_own_peak(tmp_path):
    peaks = [(on_grid(60e6), 0.1), (on_grid(80e6), 0.2), (on_grid(1e9), 3.0), (on_grid(2e9), 5.0)]
    path = write(tmp_path / "s.txt", *(resonance(hz, gain) for hz, gain in peaks))
    got = figures(path)
    for name, (hz, gain) in zip(("supply_diff", "supply_diff_l", "supply_common",
                                 "supply_common_l"), peaks):
        assert got[f"{name}_db"] == pytest.approx(20 * np.log10(gain), abs=1e-6)
        assert got[f"{name}_freq_mhz"] == pytest.approx(hz / 1e6, rel=1e-6)


def test_vectors_in_the_other_order(tmp_path):
    low, high = resonance(on_grid(60e6), 0.1), resonance(on_grid(80e6), 0.4)
    first = figures(write(tmp_path / "a.txt", low, high, low, high))
    second = figures(write(tmp_path / "b.txt", high, low, high, low))
    assert first["supply_diff_l_db"] == pytest.approx(-7.9588, abs=1e-3)
    assert second["supply_diff_db"] == pytest.approx(-7.9588, abs=1e-3)
    assert second["supply_diff_l_db"] == pytest.approx(-20.0, abs=1e-6)


def test_identical_halves_read_at_the_floor(tmp_path):
    zero = np.zeros(SWEEP.size, dtype=complex)
    common = resonance(on_grid(70e6), 5.0)
    got = figures(write(tmp_path / "s.txt", zero, zero, common, common))
    assert got["supply_diff_l_db"] == pytest.approx(-300.0)
    assert got["supply_common_l_db"] == pytest.approx(20 * np.log10(5.0), abs=1e-6)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
def test_three_vectors_fail(tmp_path):
    gain = resonance(on_grid(60e6), 0.1)
    with pytest.raises(FigureError, match="4|expected"):
        figures(write(tmp_path / "s.txt", gain, gain, gain))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "s.txt"
    path.write_text("1e7 0.1 nonsense\n")
    with pytest.raises(FigureError):
        figures(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FigureError):
        figures(tmp_path / "none.txt")


def test_short_sweep_fails(tmp_path):
    gain = resonance(on_grid(60e6), 0.1)
    path = write(tmp_path / "s.txt", gain, gain, gain, gain)
    lines = path.read_text().splitlines()[:80]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FigureError):
        figures(path)


def test_command_fails_on_bad_input(tmp_path):
    assert supply_diff.run("fretap.supply_diff", supply_diff.main,
                           [str(tmp_path / "none.txt")]) != 0
