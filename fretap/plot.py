# ------------------------------------------------------------------------------
# plot.py    Datasheet plots of Fretap
# ------------------------------------------------------------------------------
import argparse
import csv
import dataclasses
import os

import numpy as np

from fretap import compression, link, noise, supply
from fretap.band import EDGE_TOLERANCE, MATCH_BAND, band, db
from fretap.figures import FigureError, check_input_file, parse_number, run
from fretap.sparam import STABILITY_BAND, mu, read_network, rollett_k
from fretap.tone import read_out_and_source

GAIN_LIMIT_DB   = 11.0
MATCH_LIMIT_DB  = -7.0
NOISE_LIMIT_DB  = 8.0
NOISE_BAND      = (1e9, 16e9)

FIGURE_SIZE_IN  = (6.4, 3.6)
DPI             = 100

MODEL_COLUMNS   = ["pin_dbm", "pout_dbm", "gain_db"]

# A model CSV whose gain_db is further than this from pout_dbm - pin_dbm is refused
GAIN_TOLERANCE_DB = 0.05

CORNER_COLOURS = {
    "tt":      "black",
    "ss_hot":  "tab:red",
    "ss_cold": "tab:blue",
    "ff_hot":  "tab:orange",
    "ff_cold": "tab:cyan",
}


@dataclasses.dataclass
class Sweep:
    pin_dbm: np.ndarray
    pout_dbm: np.ndarray
    p1db_in_dbm: float
    p1db_out_dbm: float

    @property
    def gain_db(self):
        return self.pout_dbm - self.pin_dbm


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def labelled_paths(texts):
    """['tt=a.s2p', ...] into {'tt': 'a.s2p', ...}, in the order given."""
    paths = {}
    for text in texts:
        name, _, path = text.partition("=")
        if not name or not path:
            raise FigureError(f"'{text}' is not NAME=FILE")
        if name in paths:
            raise FigureError(f"{name} is given twice")
        paths[name] = path
    if not paths:
        raise FigureError("no input files")
    return paths


def read_networks(paths):
    return {name: read_network(os.fspath(path)) for name, path in paths.items()}


def read_model_sweep(path):
    """Pin and Pout in dBm from a model CSV with columns pin_dbm,pout_dbm,gain_db."""
    check_input_file(path)
    rows = []
    with open(path, newline="", encoding="utf-8", errors="replace") as handle:
        table = csv.reader(handle)
        header = [name.strip() for name in next(table, [])]
        if header != MODEL_COLUMNS:
            raise FigureError(f"{path}: the header is not {','.join(MODEL_COLUMNS)}")
        for line, fields in enumerate(table, start=2):
            if not any(field.strip() for field in fields):
                continue
            if len(fields) != len(MODEL_COLUMNS):
                raise FigureError(f"{path}: line {line} has {len(fields)} fields, not {len(MODEL_COLUMNS)}")
            rows.append([parse_number(text.strip(), f"{path}: line {line}", name)
                         for text, name in zip(fields, MODEL_COLUMNS)])
    if len(rows) < 2:
        raise FigureError(f"{path}: fewer than two levels")

    table = np.array(rows)
    if np.any(np.abs(table[:, 2] - (table[:, 1] - table[:, 0])) > GAIN_TOLERANCE_DB):
        raise FigureError(f"{path}: gain_db is not pout_dbm - pin_dbm")
    return table[:, :2]


def transistor_powers(path, f_hz, start, step, settle, rs, rl, out=1, source=2):
    """Available input and output power in dBm of each whole level of a stepped record."""
    time, vectors = read_out_and_source(path, out, source, whole=True)
    levels = compression.whole_levels(time, start, step)
    return compression.level_powers(time, vectors[out - 1], vectors[source - 1],
                                    f_hz, start, step, settle, levels, rs, rl)


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------
def sparameter_curves(networks):
    """{name: (frequency in GHz, |S21|, |S11|, |S22| in dB)} over each whole file."""
    return {name: (network.f / 1e9, db(network.s[:, 1, 0]), db(network.s[:, 0, 0]),
                   db(network.s[:, 1, 1]))
            for name, network in networks.items()}


def stability_curves(networks):
    """{name: (frequency in GHz, Rollett K, mu)} over the stability band."""
    curves = {}
    for name, network in networks.items():
        f, s = band(network, *STABILITY_BAND)
        curves[name] = (f / 1e9, rollett_k(s), mu(s))
    return curves


def noise_curves(paths, rs):
    """{name: (frequency in GHz, NF in dB)} over the noise band from wrdata records."""
    low, high = NOISE_BAND
    curves = {}
    for name, path in paths.items():
        frequency, density = noise.read_density(os.fspath(path))
        if frequency[0] > low * (1 + EDGE_TOLERANCE) or frequency[-1] < high * (1 - EDGE_TOLERANCE):
            raise FigureError(f"{path}: sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not "
                              f"cover {low:g} to {high:g} Hz")
        inside = (frequency >= low * (1 - EDGE_TOLERANCE)) & (frequency <= high * (1 + EDGE_TOLERANCE))
        curves[name] = (frequency[inside] / 1e9,
                        10.0 * np.log10(noise.noise_factor(density[inside], rs)))
    return curves


def compression_sweep(powers):
    """Pin, Pout and the 1 dB point of rising levels, as fretap.compression finds it."""
    powers = np.asarray(powers, dtype=float)
    p1db_out = compression.output_p1db(powers)
    small_signal_gain = powers[0, 1] - powers[0, 0]
    p1db_in = p1db_out - small_signal_gain + compression.COMPRESSION_DB
    return Sweep(powers[:, 0], powers[:, 1], p1db_in, p1db_out)


def eye_curves(response, bits, step=None):
    """(time from the best instant in ps, normalised traces, opening) of an eye.

    The opening is over step where one is given, else over the measured step;
    the traces are drawn over the measured step either way.
    """
    opening, instant = link.eye_opening(response, bits, step)
    offsets, traces = link.eye_traces(response, bits, instant)
    return offsets * link.BIT_TIME * 1e12, traces, opening


def group_delay_curves(networks):
    """{name: (frequency in GHz, group delay in ps)} over the group delay band."""
    curves = {}
    for name, network in networks.items():
        link.check_forward(network)
        f, delay = link.group_delay_band(network, *link.GROUP_DELAY_BAND)
        curves[name] = (f / 1e9, delay * 1e12)
    return curves


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
def supply_curves(paths):
    curves = {}
    for name, path in paths.items():
        frequency, vectors = supply.read_supply(path)
        for vector in ("gain_r", "gain_l"):
            supply.peak(frequency, vectors[vector])
        curves[name] = (frequency, db(vectors["gain_r"]), db(vectors["gain_l"]))
    return curves


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _colour(name, index):
    return CORNER_COLOURS.get(name, f"C{index % 10}")


def _save(plt, figure, path, run_text):
    if run_text:
        figure.text(0.01, 0.015, run_text, fontsize=6, color="0.35")
        figure.tight_layout(rect=(0, 0.035, 1, 1))
    else:
        figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": "fretap.plot"})
    plt.close(figure)


def _band_line(axis, edges_hz, level, style):
    axis.plot([edge / 1e9 for edge in edges_hz], [level] * 2, style, linewidth=0.8)


def plot_sparameters(network, path, title, run_text=""):
    plt = _pyplot()
    frequency_ghz = network.f / 1e9
    figure, axis = plt.subplots(figsize=FIGURE_SIZE_IN, dpi=DPI)
    axis.plot(frequency_ghz, db(network.s[:, 1, 0]), label="S21")
    axis.plot(frequency_ghz, db(network.s[:, 0, 0]), label="S11")
    axis.plot(frequency_ghz, db(network.s[:, 1, 1]), label="S22")
    axis.plot(frequency_ghz, db(network.s[:, 0, 1]), label="S12")

    _band_line(axis, MATCH_BAND, GAIN_LIMIT_DB, "k--")
    _band_line(axis, MATCH_BAND, MATCH_LIMIT_DB, "k:")

    axis.set_xlim(0, frequency_ghz[-1])
    axis.set_ylim(-60, 30)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("Magnitude (dB)")
    axis.set_title(title, fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="lower left", fontsize=8, ncol=4)
    _save(plt, figure, path, run_text)


def plot_corners(curves, path, title, run_text=""):
    plt = _pyplot()
    figure, axes = plt.subplots(1, 3, figsize=FIGURE_SIZE_IN, dpi=DPI, sharex=True)
    panels = (("S21", 1, GAIN_LIMIT_DB, "k--"), ("S11", 2, MATCH_LIMIT_DB, "k:"),
              ("S22", 3, MATCH_LIMIT_DB, "k:"))
    for axis, (label, column, limit, style) in zip(axes, panels):
        for index, (name, curve) in enumerate(curves.items()):
            axis.plot(curve[0], curve[column], color=_colour(name, index), linewidth=0.9, label=name)
        _band_line(axis, MATCH_BAND, limit, style)
        axis.set_title(label, fontsize=9)
        axis.set_xlabel("Frequency (GHz)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    high = max(curve[0][-1] for curve in curves.values())
    axes[0].set_xlim(0, high)
    axes[0].set_ylim(-10, 30)
    axes[1].set_ylim(-40, 0)
    axes[2].set_ylim(-40, 0)
    axes[0].set_ylabel("Magnitude (dB)", fontsize=8)
    axes[0].legend(loc="lower left", fontsize=6)
    figure.suptitle(title, fontsize=10)
    _save(plt, figure, path, run_text)


def plot_stability(curves, model, path, title, run_text=""):
    plt = _pyplot()
    figure, axes = plt.subplots(1, 2, figsize=FIGURE_SIZE_IN, dpi=DPI, sharex=True)
    lines = [(name, curve, _colour(name, index), "-") for index, (name, curve) in enumerate(curves.items())]
    lines += [(name, curve, "0.3", "--") for name, curve in model.items()]
    for axis, column, label in ((axes[0], 1, "Rollett K"), (axes[1], 2, "mu")):
        for name, curve, colour, style in lines:
            axis.plot(curve[0], curve[column], color=colour, linestyle=style, linewidth=0.9, label=name)
        axis.axhline(1.0, color="k", linewidth=0.8, linestyle=":")
        axis.set_xscale("log")
        axis.set_yscale("log")
        axis.set_title(label, fontsize=9)
        axis.set_xlabel("Frequency (GHz)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_xlim(STABILITY_BAND[0] / 1e9, STABILITY_BAND[1] / 1e9)
    axes[0].legend(loc="upper right", fontsize=6)
    for axis in axes:
        low, high = axis.get_ylim()
        axis.set_ylim(min(low, 0.5), max(high, 2.0))
    figure.suptitle(title, fontsize=10)
    _save(plt, figure, path, run_text)


def plot_noise(curves, path, title, run_text=""):
    plt = _pyplot()
    figure, axis = plt.subplots(figsize=FIGURE_SIZE_IN, dpi=DPI)
    for index, (name, (frequency_ghz, nf_db)) in enumerate(curves.items()):
        axis.plot(frequency_ghz, nf_db, color=_colour(name, index), marker=".", markersize=3,
                  linewidth=0.9, label=name)
    _band_line(axis, NOISE_BAND, NOISE_LIMIT_DB, "k--")
    axis.set_xlim(NOISE_BAND[0] / 1e9, NOISE_BAND[1] / 1e9)
    axis.set_ylim(0, NOISE_LIMIT_DB + 2)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("Noise figure (dB)")
    axis.set_title(title, fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="lower left", fontsize=7, ncol=5)
    _save(plt, figure, path, run_text)


def plot_compression(sweeps, path, title, run_text=""):
    plt = _pyplot()
    figure, (power_axis, gain_axis) = plt.subplots(1, 2, figsize=FIGURE_SIZE_IN, dpi=DPI, sharex=True)
    styles = {"transistors": ("tab:blue", "-", "o"), "model": ("tab:red", "--", "s")}
    for index, (name, sweep) in enumerate(sweeps.items()):
        colour, style, marker = styles.get(name, (f"C{index}", "-", "o"))
        label = f"{name}, P1dB {sweep.p1db_out_dbm:.1f} dBm"
        power_axis.plot(sweep.pin_dbm, sweep.pout_dbm, color=colour, linestyle=style,
                        marker=".", markersize=3, linewidth=0.9, label=label)
        gain_axis.plot(sweep.pin_dbm, sweep.gain_db, color=colour, linestyle=style,
                       marker=".", markersize=3, linewidth=0.9, label=name)

        # 1 dB points
        p1db_gain = sweep.p1db_out_dbm - sweep.p1db_in_dbm
        power_axis.plot(sweep.p1db_in_dbm, sweep.p1db_out_dbm, marker=marker, color=colour,
                        markerfacecolor="none", markersize=7)
        gain_axis.plot(sweep.p1db_in_dbm, p1db_gain, marker=marker, color=colour,
                       markerfacecolor="none", markersize=7)

    power_axis.set_ylabel("Output power (dBm)", fontsize=8)
    gain_axis.set_ylabel("Gain (dB)", fontsize=8)
    for axis in (power_axis, gain_axis):
        axis.set_xlabel("Available input power (dBm)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    power_axis.legend(loc="lower right", fontsize=6)
    figure.suptitle(title, fontsize=10)
    _save(plt, figure, path, run_text)


def plot_eye(eyes, path, title, run_text=""):
    plt = _pyplot()
    figure, axis = plt.subplots(figsize=FIGURE_SIZE_IN, dpi=DPI)
    colours = {"linear": "tab:blue", "tran record": "tab:red"}
    for index, (name, (time_ps, traces, opening)) in enumerate(eyes.items()):
        colour = colours.get(name, f"C{index}")
        axis.plot(time_ps, traces.T, color=colour, linewidth=0.5, alpha=0.25)
        basis = "ideal" if name == "linear" else "measured"
        axis.plot([], [], color=colour, label=f"{name}, opening {opening:.3f} over the {basis} step")
    axis.axvline(0.0, color="k", linewidth=0.8, linestyle=":")
    for level in (0.0, 1.0):
        axis.axhline(level, color="k", linewidth=0.5, linestyle="--")
    half = link.BIT_TIME * 1e12
    axis.set_xlim(-half, half)
    axis.set_xlabel("Time from the sampling instant (ps)")
    axis.set_ylabel("Level over the mean step")
    axis.set_title(title, fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper right", fontsize=7)
    _save(plt, figure, path, run_text)


def plot_group_delay(curves, path, title, run_text=""):
    plt = _pyplot()
    figure, axis = plt.subplots(figsize=FIGURE_SIZE_IN, dpi=DPI)
    for index, (name, (frequency_ghz, delay_ps)) in enumerate(curves.items()):
        label = f"{name}, {np.ptp(delay_ps):.2f} ps"
        axis.plot(frequency_ghz, delay_ps, color=_colour(name, index), linewidth=0.9, label=label)
    axis.set_xlim(link.GROUP_DELAY_BAND[0] / 1e9, link.GROUP_DELAY_BAND[1] / 1e9)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("Group delay of S21 (ps)")
    axis.set_title(title, fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="best", fontsize=7)
    _save(plt, figure, path, run_text)


def plot_supply(curves, path, title, run_text=""):
    plt = _pyplot()
    figure, axis = plt.subplots(figsize=FIGURE_SIZE_IN, dpi=DPI)
    # Solid through 1 ohm, dashed through 0.1 ohm and 1 nH
    for index, (name, (frequency, resistive_db, inductive_db)) in enumerate(curves.items()):
        inside = (frequency >= supply.BAND[0] * (1 - EDGE_TOLERANCE)) & \
                 (frequency <= supply.BAND[1] * (1 + EDGE_TOLERANCE))
        colour = _colour(name, index)
        axis.semilogx(frequency[inside], resistive_db[inside], color=colour, linewidth=0.9,
                      label=f"{name}, 1 ohm, peak {resistive_db[inside].max():.1f} dB")
        axis.semilogx(frequency[inside], inductive_db[inside], color=colour, linewidth=0.9,
                      linestyle="--", label=f"{name}, 1 nH, peak {inductive_db[inside].max():.1f} dB")
    axis.set_xlim(supply.BAND[0], supply.BAND[1])
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("vdd ripple to output (dB)")
    axis.set_title(title, fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="lower left", fontsize=6, ncol=2)
    _save(plt, figure, path, run_text)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def _supply(arguments):
    plot_supply(supply_curves(labelled_paths(arguments.files)), arguments.output,
                arguments.title, arguments.run)


def _sparam(arguments):
    network = read_network(arguments.file)
    if not np.all(network.f > 0):
        raise FigureError(f"{arguments.file}: frequencies must be positive")
    plot_sparameters(network, arguments.output, arguments.title, arguments.run)


def _corners(arguments):
    curves = sparameter_curves(read_networks(labelled_paths(arguments.files)))
    plot_corners(curves, arguments.output, arguments.title, arguments.run)


def _stability(arguments):
    curves = stability_curves(read_networks(labelled_paths(arguments.files)))
    model = {}
    if arguments.model:
        model = stability_curves({"model": read_network(arguments.model)})
    plot_stability(curves, model, arguments.output, arguments.title, arguments.run)


def _noise(arguments):
    curves = noise_curves(labelled_paths(arguments.files), arguments.rs)
    plot_noise(curves, arguments.output, arguments.title, arguments.run)


def _compression(arguments):
    powers = transistor_powers(arguments.file, arguments.freq, arguments.start, arguments.step,
                               arguments.settle, arguments.rs, arguments.rl)
    sweeps = {"transistors": compression_sweep(powers),
              "model": compression_sweep(read_model_sweep(arguments.model))}
    plot_compression(sweeps, arguments.output, arguments.title, arguments.run)


def _eye(arguments):
    network = read_network(arguments.file)
    link.check_grid(network, *link.EYE_BAND, "the eye")
    link.check_forward(network)
    eyes = {"linear": eye_curves(*link.linear_response(network), link.ideal_step(network))}
    if arguments.record:
        if arguments.start is None or arguments.stop is None:
            raise FigureError("a record needs --start and --stop")
        response, bits = link.read_record(arguments.record, arguments.start, arguments.stop)
        eyes["tran record"] = eye_curves(response, bits)
    elif arguments.start is not None or arguments.stop is not None:
        raise FigureError("--start and --stop need a record")
    plot_eye(eyes, arguments.output, arguments.title, arguments.run)


def _group_delay(arguments):
    curves = group_delay_curves(read_networks(labelled_paths(arguments.files)))
    plot_group_delay(curves, arguments.output, arguments.title, arguments.run)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m fretap.plot",
        description="Datasheet plots of Fretap, each a 640 x 360 PNG.")
    commands = parser.add_subparsers(dest="command", required=True)

    def command(name, action, text, title):
        sub = commands.add_parser(name, help=text, description=text)
        sub.add_argument("--title", default=title, help="plot title")
        sub.add_argument("--run", default="", help="line under the plot naming the run that made it")
        sub.set_defaults(action=action)
        return sub

    sub = command("sparam", _sparam, "|S21|, |S11|, |S22| and |S12| of one two-port Touchstone file.", "")
    sub.add_argument("file", help="Touchstone .s2p file")
    sub.add_argument("output", help="PNG file to write")

    sub = command("corners", _corners, "|S21|, |S11| and |S22| of several .s2p files, a panel each.",
                  "Fretap S-parameters")
    sub.add_argument("files", nargs="+", metavar="NAME=FILE", help="corner name and its .s2p file")
    sub.add_argument("--output", required=True, help="PNG file to write")

    sub = command("stability", _stability, "Rollett K and mu from 0.1 to 40 GHz of several .s2p files.",
                  "Fretap stability")
    sub.add_argument("files", nargs="+", metavar="NAME=FILE", help="corner name and its .s2p file")
    sub.add_argument("--model", help="model .s2p file, drawn dashed")
    sub.add_argument("--output", required=True, help="PNG file to write")

    sub = command("noise", _noise, "Noise figure from 1 to 16 GHz of several wrdata files of "
                  "the input-referred noise density.", "Fretap noise figure")
    sub.add_argument("files", nargs="+", metavar="NAME=FILE", help="corner name and its wrdata file")
    sub.add_argument("--rs", type=float, default=50.0, help="source resistance in ohm")
    sub.add_argument("--output", required=True, help="PNG file to write")

    sub = command("compression", _compression, "Output power and gain against available input "
                  "power, from a stepped-tone record and a model CSV.", "Fretap compression")
    sub.add_argument("file", help="wrdata file of the stepped tone, vectors out and source first")
    sub.add_argument("--model", required=True, help="model CSV with columns pin_dbm,pout_dbm,gain_db")
    sub.add_argument("--freq", type=float, required=True, help="tone frequency in Hz")
    sub.add_argument("--start", type=float, required=True, help="start of the first level in s")
    sub.add_argument("--step", type=float, required=True, help="duration of a level in s")
    sub.add_argument("--settle", type=float, default=0.0, help="time left out of each level in s")
    sub.add_argument("--rs", type=float, default=50.0, help="source resistance in ohm")
    sub.add_argument("--rl", type=float, default=50.0, help="load resistance in ohm")
    sub.add_argument("--output", required=True, help="PNG file to write")

    sub = command("eye", _eye, "Eye of the 32 Gb/s PRBS7 response of one .s2p file, with "
                  "the eye of a tran record drawn over it.", "Fretap eye, 32 Gb/s PRBS7")
    sub.add_argument("file", help="Touchstone .s2p file")
    sub.add_argument("output", help="PNG file to write")
    sub.add_argument("--record", help="wrdata file of a PRBS7 tran run, output vector first")
    sub.add_argument("--start", type=float, help="start of the record's window in s")
    sub.add_argument("--stop", type=float, help="stop of the record's window in s")

    sub = command("group-delay", _group_delay, "Group delay of S21 from 1 to 16 GHz of several "
                  ".s2p files.", "Fretap group delay")
    sub.add_argument("files", nargs="+", metavar="NAME=FILE", help="corner name and its .s2p file")
    sub.add_argument("--output", required=True, help="PNG file to write")

    sub = command("supply", _supply, "Gain from a vdd ripple through 1 ohm and through 0.1 ohm and 1 nH to the output from "
                  "10 MHz to 16 GHz of several wrdata files of the supply bench.",
                  "Fretap supply to output")
    sub.add_argument("files", nargs="+", metavar="NAME=FILE", help="corner name and its supply.txt")
    sub.add_argument("--output", required=True, help="PNG file to write")

    arguments = parser.parse_args(argv)
    if not arguments.output.lower().endswith(".png"):
        raise FigureError(f"{arguments.output}: the plot is written as PNG")
    arguments.action(arguments)


if __name__ == "__main__":
    raise SystemExit(run("fretap.plot", main))
