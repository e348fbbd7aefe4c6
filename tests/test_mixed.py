# ------------------------------------------------------------------------------
# test_mixed.py    Mixed-mode figures of the differential amplifier
# ------------------------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from fretap import mixed
from fretap.figures import FigureError, run

ROOT = Path(__file__).resolve().parent.parent

# Bench sweep, 0.1 GHz steps so 1, 10 and 16 GHz are points
FREQUENCY = np.linspace(0.1e9, 40e9, 400)
GHZ       = FREQUENCY / 1e9
AT_1G     = int(np.argmin(np.abs(FREQUENCY - 1e9)))
AT_10G    = int(np.argmin(np.abs(FREQUENCY - 10e9)))
AT_16G    = int(np.argmin(np.abs(FREQUENCY - 16e9)))

# Bench ports
INP, OUTP, INN, OUTN = range(4)


def db(value):
    return 20 * math.log10(abs(value))


def ramp(low, high, rising=True):
    """Linear from low at 0.1 GHz to high at 40 GHz, or the reverse."""
    values = low + (high - low) * (FREQUENCY - FREQUENCY[0]) / (FREQUENCY[-1] - FREQUENCY[0])
    return values if rising else values[::-1]


def half(s21, s11=0.0, s12=0.0, s22=0.0):
    s = np.zeros((FREQUENCY.size, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = s11, s12, s21, s22
    return s


def delayed_s21(magnitude=5.0):
    """Real and positive at 10 GHz, turning 2 pi every 10 GHz."""
    return magnitude * (1 + 0.02 * GHZ) * np.exp(-2j * np.pi * GHZ / 10)


def typical_half():
    return half(delayed_s21(),
                s11=0.1 * np.exp(-1j * np.pi * GHZ / 20),
                s12=0.01 * np.exp(-0.5j * np.pi * GHZ / 10),
                s22=0.2 * np.exp(-1j * np.pi * GHZ / 15))


def four_port(positive, negative=None):
    """Bench four-port of two uncoupled halves: inp to outp and inn to outn."""
    negative = positive if negative is None else negative
    s = np.zeros((FREQUENCY.size, 4, 4), dtype=complex)
    for ports, two_port in (((INP, OUTP), positive), ((INN, OUTN), negative)):
        for row in range(2):
            for column in range(2):
                s[:, ports[row], ports[column]] = two_port[:, row, column]
    return s


def bench_from_mixed(s):
    """Bench four-port of a mixed-mode S, ordered d1, d2, c1, c2."""
    network = skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCY, unit="hz"), s=s,
                           z0=[100, 100, 25, 25])
    network.gmm2se(p=2, z0_se=50)
    order = list(mixed.SINGLE_ENDED_ORDER)
    return network.s[:, order][:, :, order]


def renumbered(s, first, second):
    order = list(range(4))
    order[first], order[second] = second, first
    return s[:, order][:, :, order]


def write_bench_file(path, s, frequency=FREQUENCY):
    """The bench's wrdata form: frequency, then s_1_1 to s_4_4 as real and imaginary."""
    s = np.asarray(s)
    ports = s.shape[1]
    with open(path, "w", encoding="utf-8") as handle:
        for k, f in enumerate(frequency):
            fields = [f"{f:.17e}"]
            for row in range(ports):
                for column in range(ports):
                    value = s[k, row, column]
                    fields += [f"{value.real:.17e}", f"{value.imag:.17e}"]
            handle.write(" " + " ".join(fields) + "\n")
    return str(path)


def figures_of(s, frequency=FREQUENCY):
    return dict(mixed.figures(mixed.mixed_mode(frequency, s)))


def rejection_db(s21_positive, s21_negative):
    return db(abs(s21_positive + s21_negative) / abs(s21_positive - s21_negative))


# ------------------------------------------------------------------------------
# Identical halves
# ------------------------------------------------------------------------------
def test_identical_halves_convert_nothing(tmp_path):
    two_port = typical_half()
    path = write_bench_file(tmp_path / "fretap_diff.txt", four_port(two_port))
    network = mixed.read_mixed(path)

    assert np.max(np.abs(network.s[:, 1, 2])) < 1e-12
    assert np.max(np.abs(network.s[:, 3, 0])) < 1e-12
    assert np.allclose(mixed.mode(network, "dd").s, two_port, rtol=0, atol=1e-9)
    assert np.allclose(mixed.mode(network, "cc").s, two_port, rtol=0, atol=1e-9)
    assert np.allclose(network.s[:, 1, 0], two_port[:, 1, 0], rtol=0, atol=1e-9)
    assert np.allclose(network.s[:, 3, 2], two_port[:, 1, 0], rtol=0, atol=1e-9)

    values = dict(mixed.figures(network))
    assert values["sdd21_10g_db"] == pytest.approx(db(two_port[AT_10G, 1, 0]), abs=1e-9)
    assert values["mode_rejection_db"] == mixed.REJECTION_CAP_DB


def test_rejection_cap():
    s = np.zeros((4, 4, 4), dtype=complex)
    s[:, 1, 0] = [10.0, 0.1, 10.0, 0.1]
    assert np.all(mixed.mode_rejection(s) == mixed.REJECTION_CAP_DB)

    s[:, 3, 0] = [1e-12, 1e-12, 2e-15, 2e-15]
    assert mixed.mode_rejection(s) == pytest.approx([260.0, 220.0, 300.0, 273.98], abs=0.01)
    assert mixed.mode_rejection(s)[2] == mixed.REJECTION_CAP_DB


# ------------------------------------------------------------------------------
# Halves that differ
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("difference", [0.1, -0.05, np.exp(0.2j) - 1],
                         ids=["larger", "smaller", "phase"])
def test_gain_difference_rejection(difference):
    positive = typical_half()
    negative = positive.copy()
    negative[:, 1, 0] *= 1 + difference
    s21p, s21n = positive[:, 1, 0], negative[:, 1, 0]
    expected = rejection_db(s21p[AT_10G], s21n[AT_10G])

    network = mixed.mixed_mode(FREQUENCY, four_port(positive, negative))
    assert np.allclose(network.s[:, 1, 0], (s21p + s21n) / 2, rtol=0, atol=1e-9)
    assert np.allclose(network.s[:, 1, 2], (s21p - s21n) / 2, rtol=0, atol=1e-9)
    assert np.allclose(network.s[:, 3, 0], (s21p - s21n) / 2, rtol=0, atol=1e-9)
    assert mixed.mode_rejection_db(network, 1e9, 16e9) == pytest.approx(expected, abs=0.01)

    swapped = mixed.mixed_mode(FREQUENCY, four_port(negative, positive))
    assert mixed.mode_rejection_db(swapped, 1e9, 16e9) == pytest.approx(expected, abs=0.01)


def test_gain_difference_rejection_by_hand():
    positive = typical_half()
    negative = positive.copy()
    negative[:, 1, 0] *= 1.1
    values = figures_of(four_port(positive, negative))
    assert values["mode_rejection_db"] == pytest.approx(db(2.1 / 0.1), abs=0.01)


@pytest.mark.parametrize("larger", ["sdc21", "scd21"])
def test_rejection_takes_larger_conversion(larger):
    s = np.zeros((FREQUENCY.size, 4, 4), dtype=complex)
    s[:, :2, :2] = half(s21=2.0)
    s[:, 2:, 2:] = half(s21=2.0)
    s[:, 1, 2] = 0.02 if larger == "sdc21" else 0.002
    s[:, 3, 0] = 0.002 if larger == "sdc21" else 0.02

    network = mixed.mixed_mode(FREQUENCY, bench_from_mixed(s))
    assert np.allclose(network.s, s, rtol=0, atol=1e-12)
    assert mixed.mode_rejection_db(network, 1e9, 16e9) == pytest.approx(40.0, abs=1e-9)


# ------------------------------------------------------------------------------
# Port order and sign
# ------------------------------------------------------------------------------
def test_bench_order_gives_positive_sdd21():
    two_port = typical_half()
    assert two_port[AT_10G, 1, 0].real > 4
    assert abs(two_port[AT_10G, 1, 0].imag) < 1e-9

    network = mixed.mixed_mode(FREQUENCY, four_port(two_port))
    assert network.s[AT_10G, 1, 0].real == pytest.approx(two_port[AT_10G, 1, 0].real, rel=1e-9)


@pytest.mark.parametrize("pair", [(INP, INN), (OUTP, OUTN)], ids=["inputs", "outputs"])
def test_swapped_pair_negates_sdd21(pair):
    two_port = typical_half()
    s = renumbered(four_port(two_port), *pair)
    network = mixed.mixed_mode(FREQUENCY, s)

    assert network.s[AT_10G, 1, 0].real == pytest.approx(-two_port[AT_10G, 1, 0].real, rel=1e-9)
    assert np.allclose(network.s[:, 1, 0], -two_port[:, 1, 0], rtol=0, atol=1e-9)
    assert np.allclose(network.s[:, 3, 2], two_port[:, 1, 0], rtol=0, atol=1e-9)


def test_both_pairs_swapped_keep_sdd21():
    two_port = typical_half()
    s = renumbered(renumbered(four_port(two_port), INP, INN), OUTP, OUTN)
    network = mixed.mixed_mode(FREQUENCY, s)
    assert np.allclose(network.s[:, 1, 0], two_port[:, 1, 0], rtol=0, atol=1e-9)


# ------------------------------------------------------------------------------
# Reference impedances
# ------------------------------------------------------------------------------
def test_matched_half_is_matched_in_both_modes():
    network = mixed.mixed_mode(FREQUENCY, four_port(half(s21=3.0)))
    assert np.allclose(network.z0, [100, 100, 25, 25])
    for name in ("dd", "cc"):
        s = mixed.mode(network, name).s
        assert np.max(np.abs(s[:, 0, 0])) < 1e-12
        assert np.max(np.abs(s[:, 1, 1])) < 1e-12
        assert np.allclose(s[:, 1, 0], 3.0, rtol=0, atol=1e-9)


def test_differential_and_common_blocks_are_not_swapped():
    differential = half(s21=2.0, s12=0.1, s11=0.1, s22=0.05)
    common = half(s21=0.5, s12=0.1, s11=0.3, s22=0.02)
    s = np.zeros((FREQUENCY.size, 4, 4), dtype=complex)
    s[:, :2, :2], s[:, 2:, 2:] = differential, common

    values = figures_of(bench_from_mixed(s))
    assert values["sdd21_10g_db"] == pytest.approx(db(2.0), abs=1e-9)
    assert values["sdd11_max_db"] == pytest.approx(db(0.1), abs=1e-9)
    assert values["sdd22_max_db"] == pytest.approx(db(0.05), abs=1e-9)
    assert values["scc11_max_db"] == pytest.approx(db(0.3), abs=1e-9)
    assert values["scc22_max_db"] == pytest.approx(db(0.02), abs=1e-9)
    assert values["mu_dd_min"] == pytest.approx(
        (1 - 0.01) / (abs(0.05 - (0.005 - 0.2) * 0.1) + 0.2), rel=1e-9)
    assert values["mu_cc_min"] == pytest.approx(
        (1 - 0.09) / (abs(0.02 - (0.006 - 0.05) * 0.3) + 0.05), rel=1e-9)


# ------------------------------------------------------------------------------
# Worst over a band, at either end
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("rising", [True, False])
def test_ripple_either_end(rising):
    gain_db = ramp(10.0, 30.0, rising)
    values = figures_of(four_port(half(s21=10 ** (gain_db / 20))))
    assert values["ripple_dd_db"] == pytest.approx(gain_db[AT_16G] - gain_db[AT_1G] if rising
                                                   else gain_db[AT_1G] - gain_db[AT_16G], abs=1e-9)
    assert values["ripple_dd_db"] == pytest.approx(20.0 * 15 / 39.9, abs=1e-6)


@pytest.mark.parametrize("parameter", ["s11", "s22"])
@pytest.mark.parametrize("rising", [True, False])
def test_largest_match_either_end(parameter, rising):
    match_db = ramp(-40.0, -10.0, rising)
    values = figures_of(four_port(half(s21=3.0, **{parameter: 10 ** (match_db / 20)})))
    expected = match_db[AT_16G] if rising else match_db[AT_1G]
    other = "22" if parameter == "s11" else "11"
    own = parameter[1:]
    assert values[f"sdd{own}_max_db"] == pytest.approx(expected, abs=1e-9)
    assert values[f"scc{own}_max_db"] == pytest.approx(expected, abs=1e-9)
    assert values[f"sdd{other}_max_db"] < -200
    assert values[f"scc{other}_max_db"] < -200


@pytest.mark.parametrize("rising", [True, False])
def test_least_mu_either_end(rising):
    reverse = ramp(0.01, 0.1, rising)
    values = figures_of(four_port(half(s21=2.0, s12=reverse)))
    assert values["mu_dd_min"] == pytest.approx(1 / (2.0 * 0.1), rel=1e-9)
    assert values["mu_cc_min"] == pytest.approx(1 / (2.0 * 0.1), rel=1e-9)


@pytest.mark.parametrize("rising", [True, False])
def test_least_rejection_either_end(rising):
    difference = ramp(0.01, 0.2, rising)
    positive = half(s21=4.0)
    negative = half(s21=4.0 * (1 + difference))
    worst = difference[AT_16G] if rising else difference[AT_1G]
    values = figures_of(four_port(positive, negative))
    assert values["mode_rejection_db"] == pytest.approx(db((2 + worst) / worst), abs=1e-6)


# ------------------------------------------------------------------------------
# Touchstone output
# ------------------------------------------------------------------------------
def test_touchstone_holds_mixed_mode_network(tmp_path, capsys):
    positive = typical_half()
    negative = positive.copy()
    negative[:, 1, 0] *= 1.1
    path = write_bench_file(tmp_path / "fretap_diff.txt", four_port(positive, negative))
    output = tmp_path / "fretap_diff_mixed.s4p"

    mixed.main([path, "--touchstone", str(output)])
    assert "sdd21_10g_db = " in capsys.readouterr().out
    written = skrf.Network(str(output))
    assert np.allclose(written.z0, [100, 100, 25, 25])
    assert np.allclose(written.s, mixed.read_mixed(path).s, rtol=0, atol=1e-12)


def test_touchstone_needs_s4p(tmp_path):
    path = write_bench_file(tmp_path / "fretap_diff.txt", four_port(typical_half()))
    with pytest.raises(FigureError, match="s4p"):
        mixed.main([path, "--touchstone", str(tmp_path / "mixed.txt")])


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
def garbled(path):
    write_bench_file(path, four_port(typical_half()))
    lines = path.read_text(encoding="utf-8").splitlines()
    lines[200] = lines[200].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")
    return path


def counted(path, count):
    """count S-parameters of 0.1 + 0.2j on the bench sweep."""
    columns = [FREQUENCY] + [np.full(FREQUENCY.size, part) for _ in range(count) for part in (0.1, 0.2)]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")
    return path


def not_increasing(path):
    frequency = FREQUENCY.copy()
    frequency[[50, 51]] = frequency[[51, 50]]
    return write_bench_file(path, four_port(typical_half()), frequency)


def holding_nan(path):
    s = four_port(typical_half())
    s[100, 1, 0] = complex(float("nan"), 0)
    return write_bench_file(path, s)


def narrow_band(path):
    inside = FREQUENCY <= 20e9
    return write_bench_file(path, four_port(typical_half())[inside], FREQUENCY[inside])


FAILURES = {
    "garbled":        (garbled, "not numeric"),
    "nine":           (lambda path: counted(path, 9), "9 S-parameters"),
    "twelve":         (lambda path: counted(path, 12), "12 S-parameters"),
    "missing":        (lambda path: path, "no such file"),
    "not_increasing": (not_increasing, "not strictly increasing"),
    "nan":            (holding_nan, "NaN"),
    "narrow_band":    (narrow_band, "figures need"),
}


@pytest.mark.parametrize("case", FAILURES)
def test_bad_input_fails(case, tmp_path, capsys):
    make, message = FAILURES[case]
    path = str(make(tmp_path / "fretap_diff.txt"))
    with pytest.raises(FigureError, match=message):
        mixed.main([path])
    assert run("fretap.mixed", mixed.main, [path]) == 1
    assert "fretap.mixed: error:" in capsys.readouterr().err


@pytest.mark.parametrize("case", ["garbled", "twelve", "narrow_band"])
def test_command_exits_nonzero(case, tmp_path):
    make, _ = FAILURES[case]
    path = str(make(tmp_path / "fretap_diff.txt"))
    result = subprocess.run([sys.executable, "-m", "fretap.mixed", path], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr


def test_command_prints_every_figure(tmp_path):
    path = write_bench_file(tmp_path / "fretap_diff.txt", four_port(typical_half()))
    result = subprocess.run([sys.executable, "-m", "fretap.mixed", path], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["sdd21_10g_db", "ripple_dd_db", "sdd11_max_db", "sdd22_max_db",
                     "scc11_max_db", "scc22_max_db", "mu_dd_min", "mu_cc_min",
                     "mode_rejection_db"]
