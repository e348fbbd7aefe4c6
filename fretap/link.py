# ------------------------------------------------------------------------------
# link.py    Serial-link eye and group delay
# ------------------------------------------------------------------------------
import argparse
import math
import warnings

import numpy as np

from fretap.band import EDGE_TOLERANCE, MATCH_BAND, band, covers, db
from fretap.figures import FigureError, emit, frequency_tag, run
from fretap.wrdata import read_vectors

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
STEP_BAND         = MATCH_BAND
FORWARD_MARGIN_DB = 10.0

# Source levels of a zero and a one
SOURCE_STEP       = 1.0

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
def openings(response, bits, step=None):
    """Eye opening at every grid instant of a periodic response.

    The response holds one or more whole periods of the pattern, sampled
    evenly, with bit n starting at sample n len(response) / len(bits). At
    instant s, every bit is sampled s samples after its start, wrapping round
    the period, and the opening is

        (least sample of the ones - largest sample of the zeros) / step

    With no step given, the step is the mean of the ones minus the mean of the
    zeros at that instant. An instant whose ones do not lie above its zeros on
    average is given minus infinity. There the ratio would change sign, and an
    inverted channel would read as open.
    """
    response = np.asarray(response, dtype=float)
    bits = np.asarray(bits, dtype=int)
    if response.size == 0 or response.size % bits.size:
        raise FigureError(f"{response.size} samples do not hold {bits.size} bits evenly")
    ones = bits == 1
    if not ones.any() or ones.all():
        raise FigureError("the pattern needs both ones and zeros")
    if step is not None and not step > 0:
        raise FigureError(f"level step {step:g} must be positive")
    samples_per_bit = response.size // bits.size

    starts = np.arange(bits.size) * samples_per_bit
    instants = np.arange(response.size)
    samples = response[(starts[None, :] + instants[:, None]) % response.size]
    high, low = samples[:, ones], samples[:, ~ones]
    spread = high.mean(axis=1) - low.mean(axis=1)
    inner = high.min(axis=1) - low.max(axis=1)
    scale = np.where(spread > 0, spread, 1.0) if step is None else step
    return np.where(spread > 0, inner / scale, -np.inf)


def eye_opening(response, bits, step=None):
    """(largest opening over the instants, instant in samples where it falls)."""
    by_instant = openings(response, bits, step)
    best = int(np.argmax(by_instant))
    if not np.isfinite(by_instant[best]):
        raise FigureError("the ones never lie above the zeros on average, no eye")
    return float(by_instant[best]), best


def eye_traces(response, bits, instant, bits_shown=2):
    """One trace a bit, bits_shown bit times long and centred on the instant.

    Returns the offsets from the instant in bit times and the traces, scaled
    so that the mean levels of the zeros and of the ones at the instant are 0
    and 1.
    """
    response = np.asarray(response, dtype=float)
    bits = np.asarray(bits, dtype=int)
    samples_per_bit = response.size // bits.size
    half = bits_shown * samples_per_bit // 2
    offsets = np.arange(-half, half + 1)
    starts = np.arange(bits.size) * samples_per_bit + instant
    traces = response[(starts[:, None] + offsets[None, :]) % response.size]

    centre = traces[:, half]
    zero, one = centre[bits == 0].mean(), centre[bits == 1].mean()
    if not one > zero:
        raise FigureError("the ones do not lie above the zeros at the instant")
    return offsets / samples_per_bit, (traces - zero) / (one - zero)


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


def ideal_step(network, step=SOURCE_STEP):
    """Source step times the mean |S21| over frequency from 1 to 16 GHz.

    The mean is the trapezoidal integral of the linear magnitude on the
    file's grid, band edges interpolated, over the width of the band.
    """
    f, s = band(network, *STEP_BAND)
    gain = float(np.trapezoid(np.abs(s[:, 1, 0]), f) / (f[-1] - f[0]))
    if not gain > 0:
        raise FigureError(f"|S21| is zero from {STEP_BAND[0]:g} to {STEP_BAND[1]:g} Hz, "
                          f"no level step")
    return step * gain


def eye_32g(network):
    """Opening of the 32 Gb/s PRBS7 eye with 12 ps edges over the ideal step.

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
        / (source step x mean |S21| from 1 to 16 GHz)

    The figure is the largest opening over the instants, so a channel delay
    of any number of bits is found. A flat gain cancels, but a tilt across
    the band does not, so a one-pole channel reads higher here than over its
    own mean level step. A closed eye reads 0 or less. The cut at the top of the data rings, so a
    channel flat up to 40 GHz and cut there reads 0.946, where one flat up to
    500 GHz reads 1.
    """
    check_grid(network, *EYE_BAND, "the eye")
    check_forward(network)
    response, bits = linear_response(network)
    return eye_opening(response, bits, ideal_step(network))[0]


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


# ------------------------------------------------------------------------------
# Transient source and record
# ------------------------------------------------------------------------------
def pwl_points(bits, bit_time=BIT_TIME, edge=EDGE, low=0.0, high=1.0, start=0.0):
    """Breakpoints of one pattern period from start, as (time, value) pairs.

    The period starts and ends at the last bit's level, so that repeating it
    from start joins without a step. A point at time 0 holds that level
    until start.
    """
    _check_edge(bit_time, edge)
    if low == high:
        raise FigureError(f"low and high levels are both {low:g} V")
    if start < 0:
        raise FigureError(f"start {start:g} s must not be negative")
    bits = np.asarray(bits, dtype=int)
    levels = np.where(bits == 1, high, low)

    points = [(start, levels[-1])]
    for index in range(bits.size):
        if levels[index] != levels[index - 1]:
            begin = start + index * bit_time
            if begin > points[-1][0]:
                points.append((begin, levels[index - 1]))
            points.append((begin + edge, levels[index]))
    points.append((start + bits.size * bit_time, levels[-1]))
    if start > 0:
        points.insert(0, (0.0, levels[-1]))
    return points


def pwl_source(name, positive, negative, bits, bit_time=BIT_TIME, edge=EDGE, low=0.0, high=1.0,
               start=0.0, pairs_per_line=4):
    """ngspice voltage source line repeating the pattern forever from start."""
    if not name.lower().startswith("v"):
        raise FigureError(f"source name '{name}' must start with v")
    points = pwl_points(bits, bit_time, edge, low, high, start)
    texts = [f"{time:.12g} {value:.12g}" for time, value in points]
    lines = [f"{name} {positive} {negative} pwl("]
    for first in range(0, len(texts), pairs_per_line):
        lines.append("+ " + " ".join(texts[first:first + pairs_per_line]))
    lines.append(f"+ ) r={start:.12g}")
    return lines


def write_pwl(path, name, positive, negative, bit_time=BIT_TIME, edge=EDGE, low=0.0, high=1.0,
              start=0.0, seed=PRBS7_SEED):
    bits = prbs7(seed)
    lines = [f"* PRBS7 seed 0x{seed:02X}, {1 / bit_time / 1e9:.6g} Gb/s, "
             f"{edge * 1e12:.6g} ps edges, {low:g} to {high:g} V from {start:g} s"]
    lines += pwl_source(name, positive, negative, bits, bit_time, edge, low, high, start)
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")


def record_response(time, value, start, stop, bit_time=BIT_TIME,
                    samples_per_bit=SAMPLES_PER_BIT):
    """The record over the whole pattern periods from start, on the eye grid."""
    if bit_time <= 0:
        raise FigureError(f"bit time {bit_time:g} s must be positive")
    period = PATTERN_BITS * bit_time
    if not start < stop:
        raise FigureError(f"window {start:g} to {stop:g} s is empty")
    if start < time[0] or stop > time[-1] * (1 + EDGE_TOLERANCE):
        raise FigureError(f"window {start:g} to {stop:g} s is outside the record "
                          f"({time[0]:g} to {time[-1]:g} s)")
    periods = math.floor((stop - start) / period * (1 + 1e-9))
    if periods < 1:
        raise FigureError(f"window {start:g} to {stop:g} s holds no whole pattern period "
                          f"of {period:g} s")
    count = periods * PATTERN_BITS * samples_per_bit
    grid = start + np.arange(count) * bit_time / samples_per_bit
    return np.interp(grid, time, value), periods


def read_record(path, start, stop, bit_time=BIT_TIME, out=1, seed=PRBS7_SEED):
    """Response on the eye grid and the matching bits of a tran record's window.

    The window's periods are laid end to end, and every bit of every period
    is one trace. The window need not start on a bit, because the eye tries
    every instant of the period.
    """
    time, vectors = read_vectors(path)
    if not 1 <= out <= len(vectors):
        raise FigureError(f"{path}: --out {out} asked for, file holds {len(vectors)} vectors")
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise FigureError(f"{path}: time values are not increasing")

    # ngspice writes the PWL repeat point more than once, so a repeated time
    # keeps its last sample
    keep = np.append(np.diff(time) > 0, True)
    response, periods = record_response(time[keep], vectors[out - 1][keep], start, stop, bit_time)
    return response, np.tile(prbs7(seed), periods)


def record_eye(path, start, stop, bit_time=BIT_TIME, out=1, seed=PRBS7_SEED):
    """Eye opening of a tran record, as eye_opening defines it."""
    return eye_opening(*read_record(path, start, stop, bit_time, out, seed))[0]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def _pwl(arguments):
    write_pwl(arguments.output, arguments.name, arguments.nodes[0], arguments.nodes[1],
              arguments.bit_time, arguments.edge, arguments.low, arguments.high, arguments.start)


def _tran(arguments):
    opening = record_eye(arguments.file, arguments.start, arguments.stop, arguments.bit_time,
                         arguments.out)
    emit([(f"eye_{frequency_tag(1 / arguments.bit_time)}", opening)])


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m fretap.link",
        description="PRBS7 source for an ngspice tran run, and the eye opening of its record.")
    commands = parser.add_subparsers(dest="command", required=True)

    sub = commands.add_parser("pwl", help="ngspice include file of a repeating PRBS7 source")
    sub.add_argument("output", help="include file to write")
    sub.add_argument("--name", default="vbits", help="source name (default vbits)")
    sub.add_argument("--nodes", nargs=2, default=["in", "0"], metavar=("POSITIVE", "NEGATIVE"),
                     help="source nodes (default in 0)")
    sub.add_argument("--bit-time", type=float, default=BIT_TIME, help="bit time in s")
    sub.add_argument("--edge", type=float, default=EDGE, help="transition time in s")
    sub.add_argument("--low", type=float, default=0.0, help="level of a zero in V")
    sub.add_argument("--high", type=float, default=1.0, help="level of a one in V")
    sub.add_argument("--start", type=float, default=0.0, help="start of the first period in s")
    sub.set_defaults(action=_pwl)

    sub = commands.add_parser("tran", help="eye opening of a wrdata record of a PRBS7 tran run")
    sub.add_argument("file", help="wrdata file of the tran vectors")
    sub.add_argument("--start", type=float, required=True, help="window start in s")
    sub.add_argument("--stop", type=float, required=True, help="window stop in s")
    sub.add_argument("--bit-time", type=float, default=BIT_TIME, help="bit time in s")
    sub.add_argument("--out", type=int, default=1, help="vector number of the output (default 1)")
    sub.set_defaults(action=_tran)

    arguments = parser.parse_args(argv)
    arguments.action(arguments)


if __name__ == "__main__":
    raise SystemExit(run("fretap.link", main))
