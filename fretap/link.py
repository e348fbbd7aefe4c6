# ------------------------------------------------------------------------------
# link.py    Serial-link eye and group delay
# ------------------------------------------------------------------------------
import math
import warnings

import numpy as np

from fretap.figures import FigureError
from fretap.sparam import EDGE_TOLERANCE, MATCH_BAND, band, covers, db

# PRBS7, x^7 + x^6 + 1
PATTERN_BITS      = 127
PRBS7_SEED        = 0x7F

# Link source
BIT_TIME          = 1 / 32e9
EDGE              = 12e-12
SAMPLES_PER_BIT   = 32

# Bands and port check
GROUP_DELAY_BAND  = MATCH_BAND
FORWARD_BAND      = MATCH_BAND
FORWARD_MARGIN_DB = 10.0

# A file that stops short of the bit rate is refused, because the cut at its
# top would ring more than the amplifier does
EYE_BAND          = (0.1e9, 32e9)

# Coarser grids miss the pattern's 252 MHz line spacing and cannot unwrap
# delays beyond 2 ns
MAX_STEP          = 0.25e9


# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------
def prbs7(seed=PRBS7_SEED):
    """One period of PRBS7 (x^7 + x^6 + 1) from a 7-bit seed, as 0 and 1."""
    if not 0 < seed < 2 ** 7:
        raise FigureError(f"PRBS7 seed {seed} must lie in 1 to 127")
    state = seed
    bits = []
    for _ in range(PATTERN_BITS):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
        bits.append(feedback)
    return np.array(bits, dtype=int)


def _check_edge(bit_time, edge):
    if bit_time <= 0:
        raise FigureError(f"bit time {bit_time:g} s must be positive")
    if not 0 < edge < bit_time:
        raise FigureError(f"edge {edge:g} s must lie between 0 and the bit time {bit_time:g} s")


def source_wave(bits, bit_time=BIT_TIME, edge=EDGE, samples_per_bit=SAMPLES_PER_BIT):
    """NRZ levels 0 and 1 of a periodic bit stream, sampled samples_per_bit a bit.

    Bit n holds from n T, and the transition into it is a straight ramp from
    the previous bit's level over the first edge seconds.
    """
    _check_edge(bit_time, edge)
    bits = np.asarray(bits, dtype=float)
    offset = np.arange(samples_per_bit) * bit_time / samples_per_bit
    ramp = np.minimum(offset / edge, 1.0)
    previous = np.roll(bits, 1)
    wave = previous[:, None] + (bits - previous)[:, None] * ramp[None, :]
    return wave.ravel()


# ------------------------------------------------------------------------------
# Two-port checks
# ------------------------------------------------------------------------------
def check_grid(network, f1, f2, what):
    if not covers(network, f1, f2):
        raise FigureError(f"data span {network.f[0]:g} to {network.f[-1]:g} Hz, "
                          f"{what} needs {f1:g} to {f2:g} Hz")
    step = np.max(np.diff(network.f))
    if step > MAX_STEP * (1 + EDGE_TOLERANCE):
        raise FigureError(f"frequency step of {step:g} Hz is too coarse for {what}, "
                          f"at most {MAX_STEP:g} Hz")


def check_forward(network):
    """Refuse a file whose S21 does not clear S12 by 10 dB from 1 to 16 GHz."""
    f, s = band(network, *FORWARD_BAND)
    margin = db(s[:, 1, 0]) - db(s[:, 0, 1])
    worst = int(np.argmin(margin))
    if margin[worst] < FORWARD_MARGIN_DB:
        raise FigureError(f"|S21| is {margin[worst]:.3g} dB above |S12| at {f[worst]:g} Hz, "
                          f"less than {FORWARD_MARGIN_DB:g} dB, so the ports look swapped")


# ------------------------------------------------------------------------------
# Eye opening
# ------------------------------------------------------------------------------
def openings(response, bits):
    """Eye opening at every grid instant of a periodic response.

    The response holds one or more whole periods of the pattern, sampled
    evenly, with bit n starting at sample n len(response) / len(bits). At
    instant s, every bit is sampled s samples after its start, wrapping round
    the period, and the opening is

        (least sample of the ones - largest sample of the zeros)
        / (mean of the ones - mean of the zeros)

    An instant whose ones do not lie above its zeros on average is given minus
    infinity. There the ratio would change sign, and an inverted channel
    would read as open.
    """
    response = np.asarray(response, dtype=float)
    bits = np.asarray(bits, dtype=int)
    if response.size == 0 or response.size % bits.size:
        raise FigureError(f"{response.size} samples do not hold {bits.size} bits evenly")
    ones = bits == 1
    if not ones.any() or ones.all():
        raise FigureError("the pattern needs both ones and zeros")
    samples_per_bit = response.size // bits.size

    starts = np.arange(bits.size) * samples_per_bit
    instants = np.arange(response.size)
    samples = response[(starts[None, :] + instants[:, None]) % response.size]
    high, low = samples[:, ones], samples[:, ~ones]
    spread = high.mean(axis=1) - low.mean(axis=1)
    inner = high.min(axis=1) - low.max(axis=1)
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(spread > 0, inner / np.where(spread > 0, spread, 1.0), -np.inf)


def eye_opening(response, bits):
    """(largest opening over the instants, instant in samples where it falls)."""
    by_instant = openings(response, bits)
    best = int(np.argmax(by_instant))
    if not np.isfinite(by_instant[best]):
        raise FigureError("the ones never lie above the zeros on average, no eye")
    return float(by_instant[best]), best


def linear_response(network, bit_time=BIT_TIME, edge=EDGE, samples_per_bit=SAMPLES_PER_BIT,
                    seed=PRBS7_SEED):
    """One period of the PRBS7 response through S21 on the eye grid, and the bits."""
    import skrf

    check_grid(network, *EYE_BAND, "the eye")
    bits = prbs7(seed)
    wave = source_wave(bits, bit_time, edge, samples_per_bit)
    spectrum = np.fft.rfft(wave)
    harmonics = np.arange(spectrum.size) / (bits.size * bit_time)
    inside = harmonics <= network.f[-1] * (1 + EDGE_TOLERANCE)

    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        extended = network.extrapolate_to_dc()
        lines = np.minimum(harmonics[inside], extended.f[-1])
        s21 = extended.interpolate(skrf.Frequency.from_f(lines, unit="hz")).s[:, 1, 0]

    transfer = np.zeros(spectrum.size, dtype=complex)
    transfer[inside] = s21
    return np.fft.irfft(spectrum * transfer, n=wave.size), bits


def eye_32g(network):
    """Opening of the 32 Gb/s PRBS7 eye with 12 ps edges, at its best instant.

    S21 is extended to DC by scikit-rf's extrapolate_to_dc, since the data
    starts at 0.1 GHz. The source is the periodic PRBS7 stream (127 bits,
    x^7 + x^6 + 1, a fixed seed) at levels 0 and 1, each transition a
    straight 12 ps ramp. It is sampled 32 times a bit over one pattern period,
    and its spectrum is multiplied by S21 at the harmonics k / (127 T), taken
    by cubic interpolation and set to zero above the data's top frequency.
    The inverse FFT is the periodic output, which equals the sum of the
    shifted pulse responses over one period.

    At every one of the 127 x 32 instants of the period, each bit is sampled
    that long after its start, and the opening is

        (least sample of the ones - largest sample of the zeros)
        / (mean of the ones - mean of the zeros)

    The figure is the largest opening over the instants, so a channel delay
    of any number of bits is found. Because it is taken over the mean level
    step, neither the gain nor AC coupling changes it. A flat channel reads
    0.93 rather than 1, because the cut at 40 GHz rings, and a closed eye
    reads 0 or less.
    """
    check_grid(network, *EYE_BAND, "the eye")
    check_forward(network)
    response, bits = linear_response(network)
    return eye_opening(response, bits)[0]


# ------------------------------------------------------------------------------
# Group delay
# ------------------------------------------------------------------------------
def group_delay(network):
    """Frequencies and group delay of S21 in s on the file's grid.

    The delay is -d(phase)/d(omega) of the unwrapped phase, by central
    differences inside the grid and one-sided differences at its ends.
    """
    if len(network.f) < 3:
        raise FigureError(f"{len(network.f)} frequency points, group delay needs 3")
    phase = np.unwrap(np.angle(network.s[:, 1, 0]))
    return network.f.copy(), -np.gradient(phase, 2 * math.pi * network.f)


def group_delay_band(network, f1, f2):
    """Group delay over [f1, f2], the band edges interpolated on the grid."""
    check_grid(network, f1, f2, "the group delay")
    f, delay = group_delay(network)
    inside = (f > f1 * (1 + EDGE_TOLERANCE)) & (f < f2 * (1 - EDGE_TOLERANCE))
    edges = np.interp([f1, f2], f, delay)
    return (np.concatenate(([f1], f[inside], [f2])),
            np.concatenate(([edges[0]], delay[inside], [edges[1]])))


def group_delay_ps(network, f1=GROUP_DELAY_BAND[0], f2=GROUP_DELAY_BAND[1]):
    """Largest minus least group delay of S21 over [f1, f2], in ps."""
    check_grid(network, f1, f2, "the group delay")
    check_forward(network)
    _, delay = group_delay_band(network, f1, f2)
    return float(delay.max() - delay.min()) * 1e12
