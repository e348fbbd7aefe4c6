# ------------------------------------------------------------------------------
# test_link.py    PRBS7 eye, group delay and the tran source
# ------------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np
import pytest
import skrf

from fretap import link, sparam
from fretap.figures import FigureError
from fretap.sparam import read_network

CASES = Path(__file__).parent / "cases"

BIT = 1 / 32e9
EDGE = 12e-12
GRID = 32
PERIOD = 127 * BIT
FC = 7e9
TAU = 1 / (2 * math.pi * FC)
FREQUENCY = np.linspace(0.1e9, 40e9, 400)

# Mean |S21| of the pole from 1 to 16 GHz, fc / 15 GHz (asinh(16 / 7) - asinh(1 / 7))
POLE_MEAN = FC / 15e9 * (math.asinh(16e9 / FC) - math.asinh(1e9 / FC))


# ------------------------------------------------------------------------------
# Reference pattern and eye, apart from the module
# ------------------------------------------------------------------------------
def register_bits(count=127):
    """x^7 + x^6 + 1 from an all-ones register, taps at stages 7 and 6."""
    register = [1] * 7
    bits = []
    for _ in range(count):
        bit = register[6] ^ register[5]
        bits.append(bit)
        register = [bit] + register[:6]
    return np.array(bits)


BITS = register_bits()


def opening_by_loop(response, bits, step=None):
    """Best (least one - largest zero) / step over the instants.

    With no step, each instant's own mean one - mean zero is the step.
    """
    samples_per_bit = len(response) // len(bits)
    best = -math.inf
    for instant in range(len(response)):
        index = (np.arange(len(bits)) * samples_per_bit + instant) % len(response)
        ones, zeros = response[index][bits == 1], response[index][bits == 0]
        spread = ones.mean() - zeros.mean()
        if spread > 0:
            best = max(best, (ones.min() - zeros.max()) / (spread if step is None else step))
    return best


def source_level(time):
    """Linear-edged NRZ of BITS, levels 0 and 1, bit n ramping in from n BIT."""
    count = np.floor(time / BIT + 1e-9).astype(int)
    into = np.clip((time - count * BIT) / EDGE, 0.0, 1.0)
    now, before = BITS[count % 127], BITS[(count - 1) % 127]
    return before + (now - before) * into


def rc_response(times, tau=TAU):
    """Exact one-pole response to the source at the given times, from 0 V at time 0.

    The source is straight between its breakpoints, which are all stepped on,
    so each step has the closed-form response to a ramp.
    """
    times = np.asarray(times, dtype=float)
    bit_starts = np.arange(int(times.max() / BIT) + 2) * BIT
    steps = np.unique(np.concatenate(([0.0], times, bit_starts, bit_starts + EDGE)))
    steps = steps[steps <= times.max()]
    steps = steps[np.concatenate(([True], np.diff(steps) > 1e-18))]
    level = source_level(steps)

    output = np.empty(steps.size)
    output[0] = 0.0
    for k in range(steps.size - 1):
        width = steps[k + 1] - steps[k]
        slope = (level[k + 1] - level[k]) / width
        settled = -math.expm1(-width / tau)
        output[k + 1] = (output[k] * (1 - settled) + level[k] * settled
                         + slope * (width - tau * settled))
    return np.interp(times, steps, output)


def truncated_response(transfer, top=40e9):
    """Fourier series of the source through transfer(f), cut above top, on the grid.

    Each edge is a unit ramp, whose derivative is a box of width EDGE, so the
    coefficients are taken in closed form rather than from samples.
    """
    harmonics = np.arange(1, int(top * PERIOD) + 1)
    f = harmonics / PERIOD
    steps = BITS - np.roll(BITS, 1)
    edges = np.exp(-2j * math.pi * np.outer(f, np.arange(127) * BIT)) @ steps
    ramp = np.sinc(f * EDGE) * np.exp(-1j * math.pi * f * EDGE) / (2j * math.pi * f)
    coefficients = edges * ramp / PERIOD * transfer(f)
    time = np.arange(127 * GRID) * BIT / GRID
    series = np.exp(2j * math.pi * np.outer(time, f)) @ coefficients
    return BITS.mean() * transfer(0.0).real + 2 * series.real


def channel(s21, frequency=FREQUENCY):
    s = np.zeros((frequency.size, 2, 2), dtype=complex)
    s[:, 1, 0] = s21
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)


def lowpass(f):
    return 1 / (1 + 1j * np.asarray(f) / FC)


@pytest.fixture(scope="module")
def rc_settled():
    times = 2 * PERIOD + np.arange(127 * GRID) * BIT / GRID
    return rc_response(times)


@pytest.fixture(scope="module")
def rc_exact(rc_settled):
    return opening_by_loop(rc_settled, BITS, POLE_MEAN)


# ------------------------------------------------------------------------------
# PRBS7
# ------------------------------------------------------------------------------
def test_prbs7_period_and_weight():
    bits = link.prbs7()
    assert bits.size == 127
    assert bits.sum() == 64
    assert np.array_equal(bits, BITS)
    # b[n] = b[n - 6] xor b[n - 7] round the period
    assert np.array_equal(bits, np.roll(bits, 6) ^ np.roll(bits, 7))
    windows = {tuple(np.roll(bits, -n)[:7]) for n in range(127)}
    assert len(windows) == 127


def test_every_seed_is_a_rotation():
    reference = link.prbs7()
    for seed in (1, 0x40, 0x55):
        bits = link.prbs7(seed)
        assert any(np.array_equal(bits, np.roll(reference, n)) for n in range(127))
    with pytest.raises(FigureError):
        link.prbs7(0)


# ------------------------------------------------------------------------------
# Eye of a flat channel
# ------------------------------------------------------------------------------
@pytest.mark.xfail(strict=True, reason="the cut at the data's 40 GHz top rings the ideal "
                                       "12 ps edges, so a flat channel reads 0.946")
def test_flat_channel_reads_near_one():
    assert link.eye_32g(read_network(str(CASES / "link_flat.s2p"))) >= 0.95


def test_flat_channel_reads_the_cut_ideal_eye():
    # link_flat.s2p has a gain of 4, and the source steps by 1
    ideal = opening_by_loop(4 * truncated_response(lambda f: np.ones_like(f)), BITS, 4.0)
    assert ideal == pytest.approx(0.945, abs=0.002)
    assert link.eye_32g(read_network(str(CASES / "link_flat.s2p"))) == pytest.approx(ideal, abs=0.003)


# Data up to 500 GHz, near the grid's Nyquist frequency, so that nothing rings
WIDE = np.linspace(0.1e9, 500e9, 2500)


@pytest.mark.parametrize("gain", [0.5, 1.0, 4.0])
def test_flat_channel_of_any_gain_reads_near_one(gain):
    network = channel(gain * np.exp(-2j * math.pi * WIDE * 50e-12), WIDE)
    # Edges interpolated on the chord of the turning phase lose a little
    assert link.ideal_step(network) == pytest.approx(gain, rel=1e-5)
    assert link.eye_32g(network) == pytest.approx(1.0, abs=0.01)

    # Inner opening at the output is the gain times the source step of 1
    response, bits = link.linear_response(network)
    inner = link.eye_opening(response, bits, 1.0)[0]
    assert inner == pytest.approx(gain, rel=0.01)


def test_lowpass_over_a_wide_band_reads_the_exact_rc_eye(rc_exact):
    assert link.eye_32g(channel(lowpass(WIDE), WIDE)) == pytest.approx(rc_exact, rel=0.005)


def test_exact_rc_eye_is_not_read_over_the_settled_step(rc_settled, rc_exact):
    # The pole's settled step of 1 is half as large again as its mean gain of 0.664
    assert POLE_MEAN == pytest.approx(0.6637, abs=1e-4)
    over_settled = opening_by_loop(rc_settled, BITS)
    assert rc_exact == pytest.approx(0.582, abs=0.001)
    assert rc_exact - over_settled > 0.02


def test_flat_channel_group_delay():
    network = read_network(str(CASES / "link_flat.s2p"))
    assert link.group_delay_ps(network) < 0.01
    f, delay = link.group_delay_band(network, 1e9, 16e9)
    assert f[0] == 1e9 and f[-1] == 16e9
    assert delay == pytest.approx(50e-12, abs=0.01e-12)


@pytest.mark.parametrize("gain", [0.1, 0.5, 10.0])
def test_gain_does_not_change_the_eye(gain):
    reference = link.eye_32g(channel(lowpass(FREQUENCY)))
    assert reference == pytest.approx(0.537, abs=0.003)
    assert link.eye_32g(channel(gain * lowpass(FREQUENCY))) == pytest.approx(reference, abs=1e-9)


# ------------------------------------------------------------------------------
# Ideal level step
# ------------------------------------------------------------------------------
def test_ideal_step_is_the_mean_linear_gain_in_band():
    # |S21| rises from 1 to 3 across 1 to 16 GHz, so its mean is 2, where the
    # mean in dB would give 1.89 and the rms 2.08; 10 outside must not count
    magnitude = np.where((FREQUENCY >= 1e9) & (FREQUENCY <= 16e9),
                         1 + 2 * (FREQUENCY - 1e9) / 15e9, 10.0)
    network = channel(magnitude * np.exp(-2j * math.pi * FREQUENCY * 80e-12))
    assert link.ideal_step(network) == pytest.approx(2.0, rel=1e-9)
    assert link.ideal_step(network, 0.5) == pytest.approx(1.0, rel=1e-9)


def test_ideal_step_of_the_pole_file():
    network = read_network(str(CASES / "link_lowpass.s2p"))
    assert link.ideal_step(network) == pytest.approx(POLE_MEAN, rel=1e-4)


def test_eye_is_the_inner_opening_over_the_ideal_step():
    network = read_network(str(CASES / "link_lowpass.s2p"))
    response, bits = link.linear_response(network)
    inner = link.eye_opening(response, bits, 1.0)[0]
    assert link.eye_32g(network) == pytest.approx(inner / POLE_MEAN, rel=1e-4)
    assert link.eye_32g(network) - link.eye_opening(response, bits)[0] > 0.01


def test_zero_gain_in_band_has_no_step():
    magnitude = np.where((FREQUENCY >= 0.5e9) & (FREQUENCY <= 20e9), 0.0, 1.0)
    with pytest.raises(FigureError, match="no level step"):
        link.ideal_step(channel(magnitude))


@pytest.mark.parametrize("step", [0.0, -1.0])
def test_openings_refuse_a_step_that_is_not_positive(step):
    with pytest.raises(FigureError, match="must be positive"):
        link.openings(np.arange(127 * 4, dtype=float), link.prbs7(), step)


def test_inverted_channel_has_no_eye():
    assert link.eye_32g(channel(-np.exp(-2j * math.pi * FREQUENCY * 50e-12))) < 0
    assert link.eye_32g(channel(-lowpass(FREQUENCY))) < 0


# ------------------------------------------------------------------------------
# Best instant early and late in the period
# ------------------------------------------------------------------------------
# Harmonics of the pattern fall on every fourth point, so a delay of most of a
# period needs no interpolation
FINE = np.arange(1, 641) / (4 * PERIOD)


def fine_delay(delay):
    return link.linear_response(channel(np.exp(-2j * math.pi * FINE * delay), FINE))


@pytest.mark.parametrize("bits_late", [60, 120, 126])
def test_best_instant_follows_the_delay(bits_late):
    early, early_instant = link.eye_opening(*fine_delay(10e-12))
    centre = (10e-12 + (BIT + EDGE) / 2) / (BIT / GRID)
    assert abs(early_instant - centre) < GRID / 4

    opening, instant = link.eye_opening(*fine_delay(10e-12 + bits_late * BIT))
    assert opening == pytest.approx(early, abs=1e-6)
    assert instant == (early_instant + bits_late * GRID) % (127 * GRID)


@pytest.mark.parametrize("shift", [3, 4000, 4060])
def test_openings_pick_the_open_instant(shift):
    # Triangles two bits wide, so only the centre of a bit is free of its neighbours
    bits = link.prbs7()
    pulse = np.maximum(0.0, 1 - np.abs(np.arange(127 * GRID) - GRID) / GRID)
    impulses = np.zeros(127 * GRID)
    impulses[np.arange(127) * GRID] = bits
    response = np.fft.irfft(np.fft.rfft(impulses) * np.fft.rfft(pulse), n=impulses.size)
    response = np.roll(response, shift - GRID // 2)

    opening, instant = link.eye_opening(response, bits)
    assert opening == pytest.approx(1.0, abs=1e-9)
    assert instant == (shift + GRID // 2) % response.size
    assert np.sum(link.openings(response, bits) > 1 - 1e-9) == 1
    assert opening == pytest.approx(opening_by_loop(response, bits))


# ------------------------------------------------------------------------------
# One-pole low-pass
# ------------------------------------------------------------------------------
def test_exact_rc_eye_is_partly_closed(rc_exact):
    assert 0.5 < rc_exact < 0.6


@pytest.mark.xfail(strict=True, reason="the cut at 40 GHz closes the linear eye of the "
                                       "7 GHz pole by 0.045, 8 % of the exact 0.582")
def test_lowpass_reads_the_exact_rc_eye(rc_exact):
    eye = link.eye_32g(read_network(str(CASES / "link_lowpass.s2p")))
    assert eye == pytest.approx(rc_exact, rel=0.03)


def test_lowpass_reads_the_cut_rc_eye(rc_exact):
    cut = opening_by_loop(truncated_response(lowpass), BITS, POLE_MEAN)
    eye = link.eye_32g(read_network(str(CASES / "link_lowpass.s2p")))
    assert eye == pytest.approx(cut, abs=0.003)
    assert rc_exact - 0.05 < eye < rc_exact


def test_lowpass_group_delay_closed_form():
    network = read_network(str(CASES / "link_lowpass.s2p"))
    f, delay = link.group_delay_band(network, 1e9, 16e9)
    expected = TAU / (1 + (f / FC) ** 2)
    assert delay == pytest.approx(expected, abs=0.01e-12)
    variation = (expected[0] - expected[-1]) * 1e12
    assert variation == pytest.approx(18.629, abs=0.001)
    assert link.group_delay_ps(network) == pytest.approx(variation, abs=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_group_delay_rising_and_falling(sign):
    # Delay 30 ps plus or minus 1 ps a GHz
    slope = sign * 1e-21
    phase = -2 * math.pi * FREQUENCY * 30e-12 - math.pi * slope * FREQUENCY ** 2
    network = channel(np.exp(1j * phase))
    f, delay = link.group_delay_band(network, 1e9, 16e9)
    assert delay == pytest.approx(30e-12 + slope * f, abs=1e-18)
    assert link.group_delay_ps(network) == pytest.approx(15.0, abs=1e-6)
    assert link.group_delay_ps(network, 2e9, 5.05e9) == pytest.approx(3.05, abs=1e-6)


# ------------------------------------------------------------------------------
# Files the figures refuse
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("case, message", [
    ("link_swapped.s2p", "swapped"),
    ("link_garbled.s2p", "not a readable Touchstone"),
    ("link_narrow.s2p", "data span"),
    ("link_from_1g.s2p", "data span"),
    ("link_coarse.s2p", "too coarse"),
    ("link_none.s2p", "no such file"),
])
def test_bad_files_fail(case, message):
    with pytest.raises(FigureError, match=message):
        link.eye_32g(read_network(str(CASES / case)))
    if case not in ("link_from_1g.s2p", "link_coarse.s2p"):
        with pytest.raises(FigureError, match=message):
            link.group_delay_ps(read_network(str(CASES / case)))


@pytest.mark.parametrize("case", ["link_from_1g.s2p", "link_coarse.s2p"])
def test_group_delay_needs_a_fine_grid(case):
    with pytest.raises(FigureError, match="too coarse"):
        link.group_delay_ps(read_network(str(CASES / case)))


def test_swapped_ports_fail_at_one_point():
    s12 = np.zeros(FREQUENCY.size)
    s12[FREQUENCY == 8e9] = 0.9
    network = channel(np.ones(FREQUENCY.size))
    network.s[:, 0, 1] = s12
    with pytest.raises(FigureError, match="swapped"):
        link.eye_32g(network)
    network.s[:, 0, 1] = s12 / 3.2
    assert link.eye_32g(network) > 0.9


# ------------------------------------------------------------------------------
# sparam command line
# ------------------------------------------------------------------------------
def test_sparam_prints_the_link_figures(capsys):
    assert sparam.run("test", sparam.main, [str(CASES / "link_lowpass.s2p")]) == 0
    lines = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["s21_10g_db", "ripple_db", "s11_max_db", "s22_max_db", "mu_min",
                     "eye_32g", "group_delay_ps"]
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    assert values["s21_10g_db"] == pytest.approx(-10 * math.log10(1 + (10 / 7) ** 2), abs=1e-4)
    assert values["eye_32g"] == pytest.approx(0.537, abs=0.003)
    assert values["group_delay_ps"] == pytest.approx(18.629, abs=0.01)


@pytest.mark.parametrize("case", ["link_swapped.s2p", "link_garbled.s2p", "link_none.s2p"])
def test_sparam_fails_on_bad_files(capsys, case):
    assert sparam.run("test", sparam.main, [str(CASES / case)]) == 1
    assert capsys.readouterr().out == ""


# ------------------------------------------------------------------------------
# PWL source
# ------------------------------------------------------------------------------
def read_pwl(path):
    text = Path(path).read_text()
    statement = " ".join(line.lstrip("+") for line in text.splitlines() if not line.startswith("*"))
    match = re.fullmatch(r"\s*(\S+) (\S+) (\S+) pwl\(([^)]*)\)\s*r=(\S+)\s*", statement)
    assert match, statement
    numbers = np.array([float(token) for token in match.group(4).split()])
    return match.group(1, 2, 3), numbers[0::2], numbers[1::2], float(match.group(5))


@pytest.mark.parametrize("start", [0.0, 1.3e-9])
def test_pwl_breakpoints_carry_the_pattern(tmp_path, start):
    bit, edge, low, high = 50e-12, 10e-12, -0.1, 0.3
    path = tmp_path / "bits.inc"
    argv = ["pwl", str(path), "--name", "vdata", "--nodes", "src", "0", "--bit-time", str(bit),
            "--edge", str(edge), "--low", str(low), "--high", str(high), "--start", str(start)]
    assert link.run("test", link.main, argv) == 0
    names, time, value, repeat = read_pwl(path)
    assert names == ("vdata", "src", "0")
    assert repeat == start
    assert np.all(np.diff(time) > 0)
    assert time[0] == 0.0 and time[-1] == pytest.approx(start + 127 * bit, rel=1e-12)
    assert value[time == repeat] == value[-1]

    middle = start + (np.arange(127) + 0.5) * bit + edge / 2
    assert np.array_equal(np.interp(middle, time, value), np.where(BITS == 1, high, low))

    # Every change of level is one ramp of the edge, from the start of a bit
    ramps = np.nonzero(np.diff(value))[0]
    assert len(ramps) == np.count_nonzero(BITS != np.roll(BITS, 1))
    assert np.diff(time)[ramps] == pytest.approx(edge, rel=1e-9)
    bits_in = (time[ramps] - start) / bit
    assert bits_in == pytest.approx(np.round(bits_in), abs=1e-9)


@pytest.mark.parametrize("options", [
    ["--edge", "40e-12"],
    ["--edge", "0"],
    ["--low", "1", "--high", "1"],
    ["--name", "ibits"],
    ["--start=-1e-9"],
])
def test_pwl_options_refused(tmp_path, options):
    path = tmp_path / "bits.inc"
    assert link.run("test", link.main, ["pwl", str(path), "--bit-time", "31.25e-12", *options]) == 1
    assert not path.exists()


# ------------------------------------------------------------------------------
# Eye of a tran record
# ------------------------------------------------------------------------------
def write_record(path, stop, step=BIT / 41, repeat=None):
    time = np.arange(0.0, stop, step)
    output = rc_response(time)
    if repeat is not None:
        index = int(np.searchsorted(time, repeat))
        time = np.insert(time, index, [time[index]] * 2)
        output = np.insert(output, index, [output[index]] * 2)
    np.savetxt(path, np.column_stack((time, output)), fmt="%.12e")


def test_record_eye_matches_the_exact_rc(tmp_path, rc_settled):
    # A record has no S21, so its eye is read over its own mean level step
    path = tmp_path / "prbs.txt"
    write_record(path, 3.2 * PERIOD, repeat=2 * PERIOD)
    opening = link.record_eye(str(path), 0.9 * PERIOD + 0.37e-12, 3.1 * PERIOD)
    assert opening == pytest.approx(opening_by_loop(rc_settled, BITS), abs=0.002)


def test_record_command_prints_the_eye(tmp_path, capsys):
    path = tmp_path / "prbs.txt"
    write_record(path, 2.2 * PERIOD)
    argv = ["tran", str(path), "--start", str(PERIOD), "--stop", str(2.1 * PERIOD)]
    assert link.run("test", link.main, argv) == 0
    name, value = capsys.readouterr().out.split(" = ")
    assert name == "eye_32g" and 0.5 < float(value) < 0.6


@pytest.mark.parametrize("start, stop", [
    (1.2 * PERIOD, 2.1 * PERIOD),
    (0.5 * PERIOD, 2.5 * PERIOD),
    (1.0 * PERIOD, 0.5 * PERIOD),
])
def test_record_window_needs_a_whole_period(tmp_path, start, stop):
    path = tmp_path / "prbs.txt"
    write_record(path, 2.2 * PERIOD)
    with pytest.raises(FigureError):
        link.record_eye(str(path), start, stop)


def test_record_running_backwards_fails(tmp_path):
    path = tmp_path / "prbs.txt"
    time = np.linspace(0.0, 2 * PERIOD, 1000)
    time[500] = time[498]
    np.savetxt(path, np.column_stack((time, np.sin(time / BIT))))
    with pytest.raises(FigureError, match="not increasing"):
        link.record_eye(str(path), 0.0, 1.5 * PERIOD)
