# ------------------------------------------------------------------------------
# model_check.py    Model against the transistor benches, by corner
# ------------------------------------------------------------------------------
import argparse
import os
import re

import numpy as np

from fretap.band import MATCH_BAND, band, db
from fretap.figures import FigureError, check_input_file, parse_number, run
from fretap.sparam import read_network

# Largest differences taken as agreement: the specification's model_s21 limit
# for S21, and the project's own for noise figure and compression
TOLERANCE = {"s21": 1.0, "s21_band": 1.0, "nf": 0.5, "p1db": 1.0}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def read_figures(path):
    """'name = value' lines of a bench log as a dictionary."""
    check_input_file(path)
    figures = {}
    with open(path, encoding="utf-8", errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            match = FIGURE_LINE.match(line)
            if match:
                figures[match.group(1)] = parse_number(match.group(2), f"{path}:{number}",
                                                       match.group(1))
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise FigureError(f"{path}: no figure {name}")
    return figures[name]


def band_difference_db(model, transistors, f1, f2):
    """Largest |S21| difference in dB over [f1, f2], on the transistors' grid."""
    frequency, s = band(transistors, f1, f2)
    model_db = np.interp(frequency, model.f, db(model.s[:, 1, 0]))
    return float(np.max(np.abs(model_db - db(s[:, 1, 0]))))


def compare(corner, model_log, model_s2p, sparam_s2p, noise_log, compression_log):
    """One corner's figures: (name, model, transistors, difference)."""
    model = read_figures(model_log)
    noise = read_figures(noise_log)
    compression = read_figures(compression_log)
    band_db = band_difference_db(read_network(model_s2p), read_network(sparam_s2p), *MATCH_BAND)
    rows = [
        ("s21", figure(model, "s21_10g_db_model", model_log),
         figure(model, "s21_10g_db_transistors", model_log)),
        ("nf", figure(model, "nf_8g_db_model", model_log),
         figure(noise, "nf_8g_db", noise_log)),
        ("p1db", figure(model, "p1db_8g_dbm", model_log),
         figure(compression, "p1db_8g_dbm", compression_log)),
    ]
    result = [(name, m, t, m - t) for name, m, t in rows]
    result.insert(1, ("s21_band", float("nan"), float("nan"), band_db))
    return corner, result


def misses(results):
    """(corner, name, difference) of every figure past its tolerance."""
    return [(corner, name, difference)
            for corner, rows in results
            for name, _, _, difference in rows
            if abs(difference) > TOLERANCE[name]]


def worst(results, name):
    """Corner and difference of the largest |difference| of one figure."""
    found = [(abs(d), corner, d) for corner, rows in results for n, _, _, d in rows if n == name]
    if not found:
        raise FigureError(f"no {name} figures")
    _, corner, difference = max(found)
    return corner, difference


LABELS = {
    "s21": ("S21 at 10 GHz", "dB"),
    "s21_band": ("Largest S21 difference, 1 to 16 GHz", "dB"),
    "nf": ("Noise figure at 8 GHz", "dB"),
    "p1db": ("Output P1dB at 8 GHz", "dBm"),
}


def page(results, command):
    lines = ["# Model against the transistors", "",
             f"Written by `make model-check` ({command}). The model and the transistor benches",
             "both run on the extracted core at each corner. A difference past its tolerance is",
             "marked as a miss.", "",
             "| Corner | Figure | Model | Transistors | Difference | Tolerance | Result |",
             "|---|---|---|---|---|---|---|"]
    for corner, rows in results:
        for name, model, transistors, difference in rows:
            label, unit = LABELS[name]
            shown = [f"{x:.2f} {unit}" if np.isfinite(x) else "-" for x in (model, transistors)]
            result = "miss" if abs(difference) > TOLERANCE[name] else "agrees"
            lines.append(f"| {corner} | {label} | {shown[0]} | {shown[1]} | {difference:+.2f} dB "
                         f"| {TOLERANCE[name]:g} dB | {result} |")
    lines += ["", "## Worst by figure", "",
              "| Figure | Corner | Difference |", "|---|---|---|"]
    for name in LABELS:
        corner, difference = worst(results, name)
        lines.append(f"| {LABELS[name][0]} | {corner} | {difference:+.2f} dB |")
    found = misses(results)
    lines += ["", f"Misses: {len(found)}." if found else "Misses: none."]
    for corner, name, difference in found:
        lines.append(f"- {corner}: {LABELS[name][0]} differs by {difference:+.2f} dB")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m fretap.model_check",
        description="Compare the model's S21, noise figure and P1dB with the transistor "
                    "benches at each corner and write a Markdown page.")
    parser.add_argument("--runs", required=True,
                        help="folder holding BENCH/CORNER of a signoff run (its spec folder)")
    parser.add_argument("--corner", action="append", required=True, help="corner name")
    parser.add_argument("--command", default="signoff sim", help="command that made the runs")
    parser.add_argument("--output", required=True, help="Markdown file to write")
    arguments = parser.parse_args(argv)

    def at(bench, corner, name):
        return os.path.join(arguments.runs, bench, corner, name)

    results = [compare(corner, at("model", corner, "command.log"), at("model", corner, "model.s2p"),
                       at("sparam", corner, "fretap.s2p"), at("noise", corner, "post.log"),
                       at("compression", corner, "post.log"))
               for corner in arguments.corner]
    text = page(results, arguments.command)
    with open(arguments.output, "w", encoding="utf-8") as handle:
        handle.write(text)
    print(text, end="")


if __name__ == "__main__":
    raise SystemExit(run("fretap.model_check", main))
