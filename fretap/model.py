# ------------------------------------------------------------------------------
# model.py    Fretap two-port model composed from its blocks
# ------------------------------------------------------------------------------
import argparse
import math
import os

import numpy as np

from fretap import blocks, noise
from fretap.band import db
from fretap.compression import (dbm, extreme, least_level_mean, output_p1db,
                                p1db_level)
from fretap.figures import FigureError, emit, run
from fretap.noise import BOLTZMANN, T_STANDARD
from fretap.sparam import (STABILITY_BAND, available_gain, mu, operating_gain, rollett_k,
                           transducer_gain)
from fretap.tone import phasor
from fretap.wrdata import read_vectors, require_increasing

Z0          = blocks.Z0
F_NOISE     = 8e9
F_LARGE     = 8e9
F_S21       = 10e9
KELVIN      = 273.15

# Stepped tone: a small-signal level, then 1 dB steps of 1 ns from 6 dB below
# the typical input 1 dB point to 6 dB above it. The small-signal level is held
# 1 ns longer, because the start of the tone rings for longer than a settle.
# A level rises over 25 ps, because a jump stalls the time step in compression.
PREROLL         = 1e-9
LEVEL_STEP      = 1e-9
LEVEL_SETTLE    = 0.4e-9
LEVEL_RAMP      = 25e-12
SMALL_LEVEL_DBM = -30.0
FIRST_STEP_DBM  = -16.0
STEPS           = 13

# Two tones 400 MHz apart, every product a multiple of 200 MHz, so a 5 ns
# window holds whole periods of each, and each a point of the block sweep.
# Each tone gives -6 dBm at the load in small signal, 12 dB or more below P1dB
# at every corner, where the third-order products still rise 3 dB per dB.
TONE_OFFSET     = 200e6
TONE_SETTLE     = 1e-9
TONE_WINDOW     = 5e-9
TONE_OUTPUT_DBM = -6.0

# A large-signal deck can stop on its first step at tt, with no drive at all,
# and whether it does changes with the smallest edit of the netlist, so the
# run is not continuing from its own operating point. A deck that stalls is
# run again with each of these option sets in turn until one passes. At tt the
# stepped deck's load currents moved by 1e-5 of their value with gmin 1e-10.
FALLBACK_OPTIONS = (
    {"reltol": 1e-4, "gmin": 1e-10},
    {"reltol": 1e-4, "gmin": 1e-9},
    {"reltol": 1e-4, "abstol": 1e-10},
    {"reltol": 1e-4, "trtol": 1},
)


# ------------------------------------------------------------------------------
# Composition of the node admittance matrix
# ------------------------------------------------------------------------------
def admittance(s):
    """Y of a block from its S-parameters in 50 ohm, (points, n, n)."""
    import skrf
    return skrf.network.s2y(np.asarray(s, dtype=complex), Z0)


def stamp(matrix, block, indices):
    """Add a block's port matrix between the given nodes of matrix."""
    rows = np.asarray(indices)[:, None]
    columns = np.asarray(indices)[None, :]
    matrix[..., rows, columns] += block
    return matrix


def series(admittance_value):
    """Two-port Y of one series element."""
    y = np.asarray(admittance_value, dtype=complex)[..., None, None]
    return y * np.array([[1, -1], [-1, 1]])


def kron_reduce(y, keep):
    """Y seen at the nodes in keep, every other node left open."""
    size = y.shape[-1]
    drop = [k for k in range(size) if k not in keep]
    y_kk = y[..., keep, :][..., :, keep]
    y_kd = y[..., keep, :][..., :, drop]
    y_dk = y[..., drop, :][..., :, keep]
    y_dd = y[..., drop, :][..., :, drop]
    return y_kk - y_kd @ np.linalg.solve(y_dd, y_dk)


class Amplifier:
    """Fretap as nodes and the blocks placed between them, at every frequency.

    Node 'port2' is the far side of the output bias tee, where the load sits.
    """

    def __init__(self, frequency, placements, core_taps):
        self.frequency = np.asarray(frequency, dtype=float)
        names = []
        for _, nodes in placements:
            names += [node for node in nodes if node not in names]
        self.nodes = names + ["port2"]
        self.core_taps = list(core_taps)

        size = len(self.nodes)
        self.y_core = None
        self.y_passive = np.zeros((len(self.frequency), size, size), dtype=complex)
        for y_block, nodes in placements:
            if nodes == self.core_taps:
                self.y_core = y_block
            else:
                stamp(self.y_passive, y_block, self.index(nodes))
        if self.y_core is None:
            raise FigureError("the core is not among the placements")

        # Output bias tee: the coil to the supply, the capacitor to port2
        omega = 2 * np.pi * self.frequency
        self.y_passive[:, self.at("out"), self.at("out")] += 1 / (1j * omega * blocks.L_TEE)
        stamp(self.y_passive, series(1j * omega * blocks.C_TEE), self.index(["out", "port2"]))
        self.y = stamp(self.y_passive.copy(), self.y_core, self.index(self.core_taps))

    def at(self, node):
        if node not in self.nodes:
            raise FigureError(f"node {node} is not in the amplifier")
        return self.nodes.index(node)

    def index(self, nodes):
        return [self.at(node) for node in nodes]

    def point(self, f_hz):
        matches = np.nonzero(np.abs(self.frequency - f_hz) <= 1e-6 * f_hz)[0]
        if len(matches) != 1:
            raise FigureError(f"{f_hz:g} Hz is not a point of the block sweep")
        return int(matches[0])

    def terminated(self, matrix, point):
        """matrix at one point with 50 ohm at the input and at port2."""
        y = matrix[point].copy()
        for node in ("in", "port2"):
            y[self.at(node), self.at(node)] += 1 / Z0
        return y

    def network(self):
        """The two-port from 'in' to 'port2' as a scikit-rf Network."""
        import skrf
        y2 = kron_reduce(self.y, self.index(["in", "port2"]))
        s = skrf.network.y2s(y2, Z0)
        return skrf.Network(frequency=skrf.Frequency.from_f(self.frequency, unit="hz"),
                            s=s, z0=Z0)


# ------------------------------------------------------------------------------
# Gains and stability
# ------------------------------------------------------------------------------
def power_gains(s):
    """GT, GA and GP between 50 ohm terminations, linear."""
    return transducer_gain(s), available_gain(s), operating_gain(s)


def stability(network, f1, f2):
    inside = (network.f >= f1 * (1 - 1e-9)) & (network.f <= f2 * (1 + 1e-9))
    if not np.any(inside):
        raise FigureError(f"no points from {f1:g} to {f2:g} Hz")
    s = network.s[inside]
    return float(np.min(rollett_k(s))), float(np.min(mu(s)))


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
def thermal_correlation(y, temperature):
    """Short-circuit noise current correlation of a passive block, 2kT(Y + Y^H)."""
    y = np.asarray(y, dtype=complex)
    return 2 * BOLTZMANN * temperature * (y + np.conj(np.swapaxes(y, -1, -2)))


def noise_factor(y, correlation, source, load):
    """F of the network y (terminated) with noise currents of the given
    correlation at its nodes, a 50 ohm source at 290 K at node source and a
    noiseless load at node load."""
    transfer = np.linalg.inv(y)[load]
    source_density = 4 * BOLTZMANN * T_STANDARD / Z0
    total = np.real(transfer @ correlation @ np.conj(transfer))
    from_source = abs(transfer[source]) ** 2 * source_density
    if from_source <= 0:
        raise FigureError("the source does not reach the output")
    return float((total + from_source) / from_source)


def amplifier_noise_factor(amplifier, point, placements, core_correlation, temperature):
    y = amplifier.terminated(amplifier.y, point)
    correlation = np.zeros_like(y)
    for y_block, nodes in placements:
        if nodes == amplifier.core_taps:
            block = core_correlation
        else:
            block = thermal_correlation(y_block[point], temperature)
        stamp(correlation, block, amplifier.index(nodes))
    return noise_factor(y, correlation, amplifier.at("in"), amplifier.at("port2"))


# ------------------------------------------------------------------------------
# Cells in place: drives and loads from the small-signal solution
# ------------------------------------------------------------------------------
def connected(y, start):
    """Nodes joined to start through nonzero admittances."""
    reach, frontier = {start}, [start]
    while frontier:
        node = frontier.pop()
        for other in np.nonzero(np.abs(y[node]) > 0)[0]:
            if int(other) not in reach:
                reach.add(int(other))
                frontier.append(int(other))
    return reach


def taps_in_place(amplifier, point):
    """Per volt of open-circuit source: Thevenin drives of the taps on the
    input side, load impedances of the taps on the output side, and the
    transimpedances from those taps' currents to the load.

    A drive has the impedance of the passive network at its tap, and its
    voltage puts the small-signal tap voltage and current back exactly. A
    load is the tap's active impedance, V over I with every cell running, so
    the cells compress together as they do on the line.
    """
    y = amplifier.terminated(amplifier.y, point)
    excitation = np.zeros(len(amplifier.nodes), dtype=complex)
    excitation[amplifier.at("in")] = 1 / Z0
    voltage = np.linalg.solve(y, excitation)

    taps = amplifier.index(amplifier.core_taps)
    current = amplifier.y_core[point] @ voltage[taps]
    passive = amplifier.terminated(amplifier.y_passive, point)
    z_passive = np.linalg.inv(passive)
    output_side = connected(passive, amplifier.at("port2"))

    drives, loads, transfer = {}, {}, {}
    for k, (tap, node) in enumerate(zip(amplifier.core_taps, taps)):
        if node in output_side:
            loads[tap] = voltage[node] / -current[k]
            transfer[tap] = z_passive[amplifier.at("port2"), node]
        else:
            drives[tap] = (voltage[node] + z_passive[node, node] * current[k],
                           z_passive[node, node])
    return drives, loads, transfer, voltage[amplifier.at("port2")]


def composed_output(transfer, load_currents):
    """Load voltage from the currents the cells drive into the output line."""
    return sum(transfer[tap] * load_currents[tap] for tap in transfer)


def available_dbm(source_amplitude):
    return dbm(source_amplitude ** 2 / (8 * Z0))


def source_amplitude(power_dbm):
    return math.sqrt(8 * Z0 * 1e-3 * 10 ** (power_dbm / 10))


def load_dbm(voltage_amplitude):
    return dbm(abs(voltage_amplitude) ** 2 / (2 * Z0))


def oip3_dbm(fundamental_dbm, product_dbm):
    """Output intercept from one tone's power and its third-order product."""
    if not product_dbm < fundamental_dbm:
        raise FigureError(f"third-order product {product_dbm:.3g} dBm is not below "
                          f"the tone {fundamental_dbm:.3g} dBm")
    return fundamental_dbm + (fundamental_dbm - product_dbm) / 2


def worst_oip3(lower, upper):
    """Lower of the two sides' intercepts, each (tone dBm, product dBm)."""
    return min(oip3_dbm(*lower), oip3_dbm(*upper))


# ------------------------------------------------------------------------------
# Reading the large-signal record
# ------------------------------------------------------------------------------
def read_record(path, loads, probes):
    """Time, level, load currents by tap and probe vectors by group."""
    time, vectors = read_vectors(path)
    require_increasing(path, time, "time")
    expected = 1 + len(loads) + sum(len(v) for v in probes.values())
    if len(vectors) != expected:
        raise FigureError(f"{path}: {len(vectors)} vectors, expected {expected}")
    currents = dict(zip(loads, vectors[1:1 + len(loads)]))
    groups, at = {}, 1 + len(loads)
    for group, expressions in probes.items():
        groups[group] = vectors[at:at + len(expressions)]
        at += len(expressions)
    return time, vectors[0], currents, groups


def stepped_powers(time, level, currents, transfer, f_hz, start, step, settle, count):
    """Available input and composed output power in dBm of each level."""
    powers = []
    for k in range(count):
        begin, end = start + k * step + settle, start + (k + 1) * step
        amplitude = float(np.mean(level[(time >= begin) & (time <= end)]))
        tones = {tap: phasor(time, currents[tap], f_hz, begin, end) for tap in transfer}
        powers.append((available_dbm(amplitude), load_dbm(composed_output(transfer, tones))))
    return np.array(powers)


# ------------------------------------------------------------------------------
# The model run
# ------------------------------------------------------------------------------
def corner_temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise FigureError("SIGNOFF_TEMP is not set")
    try:
        return float(text) + KELVIN
    except ValueError:
        raise FigureError(f"SIGNOFF_TEMP '{text}' is not a number") from None


def simulate_blocks(top, folder):
    """Block runs and the whole amplifier's runs, all at once, one ngspice each."""
    _, parameters, instances = blocks.read_top(top)
    parts = blocks.split_blocks(instances)
    core, passives = parts[0], parts[1:]

    runs = [(blocks.core_sparameter_deck(core, parameters), "core_s"),
            (blocks.core_noise_deck(core, parameters, F_NOISE), "core_noise"),
            (blocks.amplifier_sparameter_deck(top, F_S21), "amplifier_s"),
            (blocks.amplifier_noise_deck(top, F_NOISE), "amplifier_noise")]
    runs += [(blocks.passive_sparameter_deck(block, parameters, f"passive_{number}_s.txt"),
              f"passive_{number}_s") for number, block in enumerate(passives)]
    blocks.run_ngspice_together(runs, folder)

    frequency, s_core = blocks.read_sparameters(os.path.join(folder, "core_s.txt"),
                                                len(core.ports))
    placements = [(admittance(s_core), core.ports)]
    for number, block in enumerate(passives):
        name = f"passive_{number}_s"
        f_block, s_block = blocks.read_sparameters(os.path.join(folder, f"{name}.txt"),
                                                   blocks.simulated_ports(block))
        ports = len(block.ports)
        s_block = s_block[:, :ports, :ports]
        if not np.allclose(f_block, frequency):
            raise FigureError(f"{name}: sweep differs from the core's")
        placements += [(admittance(s_block), nodes) for nodes in block.placements]

    correlation = blocks.read_noise(folder, len(core.ports), blocks.cell_pairs(core.ports))
    return core, parameters, frequency, placements, correlation


def transistor_figures(folder):
    frequency, s = blocks.read_sparameters(os.path.join(folder, "amplifier_s.txt"), 2)
    if abs(frequency[0] - F_S21) > 1e-6 * F_S21:
        raise FigureError("amplifier_s.txt: not at the S21 frequency")
    frequency, density = noise.read_density(os.path.join(folder, "amplifier_noise.txt"))
    inoise = noise.density_at(frequency, density, F_NOISE)
    return float(db(s[0, 1, 0])), noise.noise_figure_db(inoise, Z0)


def large_signal(core, parameters, amplifier, folder):
    point = amplifier.point(F_LARGE)
    drives, loads, transfer, linear_output = taps_in_place(amplifier, point)
    sources = {tap: impedance for tap, (_, impedance) in drives.items()}

    # Stepped tone
    levels = [SMALL_LEVEL_DBM] + [FIRST_STEP_DBM + k for k in range(STEPS)]
    corners = []
    for k, power in enumerate(levels):
        begin = PREROLL + k * LEVEL_STEP + LEVEL_RAMP if k else 0.0
        corners += [f"{begin:.6e} {source_amplitude(power):.9e}",
                    f"{PREROLL + (k + 1) * LEVEL_STEP:.6e} {source_amplitude(power):.9e}"]
    stop = PREROLL + len(levels) * LEVEL_STEP
    tone = [(F_LARGE, {tap: drive for tap, (drive, _) in drives.items()})]
    # The decoupling sits across the ideal supply here, so its MOS capacitor
    # is left out; its 288 fingers stalled the first time steps
    extracted = os.environ.get("SIGNOFF_NETLIST")
    if not extracted or not os.path.isfile(extracted):
        raise FigureError(f"SIGNOFF_NETLIST names no file ({extracted!r})")
    netlist = os.path.join(folder, "cells_large.spice")
    with open(extracted, encoding="utf-8") as source:
        text = blocks.without_supply_capacitors(source.read())
    with open(netlist, "w", encoding="utf-8") as target:
        target.write(text)

    stepped = [core, parameters, sources, loads, F_LARGE, tone, f"pwl({' '.join(corners)})",
               stop, blocks.PROBES, "stepped.txt"]
    runs = [(blocks.large_signal_deck(*stepped, netlist=netlist), "stepped")]
    fallbacks = {"stepped": [blocks.large_signal_deck(*stepped, options=options, netlist=netlist)
                             for options in FALLBACK_OPTIONS]}

    # Two tones, each driven with the line's phases at its own frequency and
    # set from the small-signal gain, so both runs go at once
    f1, f2 = F_LARGE - TONE_OFFSET, F_LARGE + TONE_OFFSET
    tones = []
    for f_hz in (f1, f2):
        at_tone, _, _, _ = taps_in_place(amplifier, amplifier.point(f_hz))
        tones.append((f_hz, {tap: drive for tap, (drive, _) in at_tone.items()}))
    gain_db = load_dbm(linear_output) - available_dbm(1.0)
    level = source_amplitude(TONE_OUTPUT_DBM - gain_db)
    two_tone = [core, parameters, sources, loads, F_LARGE, tones, f"dc {level:.9e}",
                TONE_SETTLE + TONE_WINDOW, {}, "two_tone.txt"]
    runs.append((blocks.large_signal_deck(*two_tone, netlist=netlist), "two_tone"))
    fallbacks["two_tone"] = [blocks.large_signal_deck(*two_tone, options=options, netlist=netlist)
                             for options in FALLBACK_OPTIONS]
    blocks.run_ngspice_together(runs, folder, fallbacks)

    time, level, currents, probes = read_record(os.path.join(folder, "stepped.txt"),
                                                list(loads), blocks.PROBES)
    powers = stepped_powers(time, level, currents, transfer, F_LARGE, PREROLL, LEVEL_STEP,
                            LEVEL_SETTLE, len(levels))
    p1db = output_p1db(powers)
    reached = p1db_level(powers) + 1
    end = PREROLL + reached * LEVEL_STEP

    figures = [
        ("gain_8g_small_db", powers[0, 1] - powers[0, 0]),
        ("gain_8g_linear_db", load_dbm(linear_output * source_amplitude(SMALL_LEVEL_DBM))
                              - SMALL_LEVEL_DBM),
        ("p1db_8g_dbm", p1db),
        ("q2_vce_v_p1db", extreme(time, probes["vce2"], PREROLL, end, True)),
        ("q2_ib_ua_p1db", least_level_mean(time, probes["ib2"], PREROLL, LEVEL_STEP,
                                           LEVEL_SETTLE, reached)),
        ("q1_vbc_v_p1db", extreme(time, probes["vbc1"], PREROLL, end, True)),
        ("q2_vbc_v_p1db", extreme(time, probes["vbc2"], PREROLL, end, True)),
    ]
    write_compression(os.path.join(folder, "model_compression.csv"), powers)

    time, _, currents, _ = read_record(os.path.join(folder, "two_tone.txt"), list(loads), {})

    # Each product reaches the load through the line at its own frequency
    def output_dbm(f_hz):
        _, _, line, _ = taps_in_place(amplifier, amplifier.point(f_hz))
        tones = {tap: phasor(time, currents[tap], f_hz, TONE_SETTLE, TONE_SETTLE + TONE_WINDOW)
                 for tap in line}
        return load_dbm(composed_output(line, tones))

    lower = (output_dbm(f1), output_dbm(2 * f1 - f2))
    upper = (output_dbm(f2), output_dbm(2 * f2 - f1))
    figures.append(("oip3_8g_dbm", worst_oip3(lower, upper)))
    return figures


def write_compression(path, powers):
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("pin_dbm,pout_dbm,gain_db\n")
        for pin, pout in powers:
            handle.write(f"{pin:.4f},{pout:.4f},{pout - pin:.4f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m fretap.model",
        description="Compose Fretap from block simulations at the corner that signoff sets, "
                    "and print its gains, stability, noise figure, compression and intercept.")
    parser.add_argument("--top", default="spice/fretap.spice", help="netlist of the amplifier")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="folder for the runs (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    folder = os.path.abspath(arguments.folder)
    temperature = corner_temperature()

    core, parameters, frequency, placements, correlation = simulate_blocks(arguments.top, folder)
    amplifier = Amplifier(frequency, placements, core.ports)
    network = amplifier.network()
    network.write_touchstone(os.path.join(folder, "model"))

    gt, ga, gp = power_gains(network.s[amplifier.point(F_LARGE)])
    k_min, mu_min = stability(network, *STABILITY_BAND)
    nf_model = 10 * math.log10(amplifier_noise_factor(
        amplifier, amplifier.point(F_NOISE), placements, correlation, temperature))
    s21_model = float(db(network.s[amplifier.point(F_S21), 1, 0]))
    s21_transistors, nf_transistors = transistor_figures(folder)

    figures = [
        ("gt_8g_db", 10 * math.log10(gt)),
        ("ga_8g_db", 10 * math.log10(ga)),
        ("gp_8g_db", 10 * math.log10(gp)),
        ("k_min", k_min),
        ("mu_min", mu_min),
        ("s21_10g_db_model", s21_model),
        ("s21_10g_db_transistors", s21_transistors),
        ("s21_error_db", abs(s21_model - s21_transistors)),
        ("nf_8g_db_model", nf_model),
        ("nf_8g_db_transistors", nf_transistors),
    ]
    figures += large_signal(core, parameters, amplifier, folder)
    emit(figures)


if __name__ == "__main__":
    raise SystemExit(run("fretap.model", main))
