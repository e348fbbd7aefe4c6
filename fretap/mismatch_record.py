# ------------------------------------------------------------------------------
# mismatch_record.py    Page of the S21 spread over mismatch by group
# ------------------------------------------------------------------------------
import argparse
import csv
import os
import re

import numpy as np

from fretap.figures import FigureError, check_input_file, parse_number, run

ROWS = {"s21_all": "every device", "s21_bias": "bias alone", "s21_cells": "cells alone"}
SAMPLE = re.compile(r"^tt sample (\d+)$")
SIMULATION = ("signoff sim runs/mismatch_split.toml sparam split_bias split_cells --corner tt "
              "--samples 30")


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def read_samples(path):
    """{row: {seed: value}} of the three rows' samples in a values.csv."""
    check_input_file(path)
    samples = {row: {} for row in ROWS}
    with open(path, encoding="utf-8", errors="replace") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise FigureError(f"{path}: expected the columns row, where and value")
        for number, record in enumerate(reader, start=2):
            match = SAMPLE.match(record["where"] or "")
            if record["row"] in ROWS and match:
                value = parse_number(record["value"] or "", f"{path}: row {number}", "value")
                samples[record["row"]][int(match.group(1))] = value
    for row, values in samples.items():
        if len(values) < 2:
            raise FigureError(f"{path}: {len(values)} samples of {row}, the spread needs two or more")
    seeds = {row: set(values) for row, values in samples.items()}
    if len({frozenset(value) for value in seeds.values()}) != 1:
        raise FigureError(f"{path}: the three rows were not run on the same seeds")
    return samples


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def spread(values):
    """Mean, standard deviation (n - 1), least and greatest of a row's samples."""
    array = np.array([values[seed] for seed in sorted(values)])
    return float(array.mean()), float(array.std(ddof=1)), float(array.min()), float(array.max())


def page(samples, source, command):
    rows = {row: spread(values) for row, values in samples.items()}
    sigma_all = rows["s21_all"][1]
    lines = [
        "# Fretap S21 spread over mismatch, bias and cells apart",
        "",
        f"This page is written by `{command}` from `{source}`, the values of",
        f"`{SIMULATION}`. The S-parameter bench runs on the",
        "extracted single-ended core at tt over the same seeds three times: with the kit's mismatch",
        "in every device, in the bias alone (reference, replica, bypasses and Rline) and in the",
        "three cells alone. A group's mismatch is switched off with the kit's instance parameter",
        "mm_ok=0 on its devices. The line terminations and the decoupling keep no mismatch in the",
        "split runs, so the two groups' variances need not add up to the whole. Switching a group",
        "off changes the draws that a seed gives the others, so the runs compare as spreads and",
        "not seed by seed.",
        "",
        "The spread of S21 at 10 GHz is given in the following table.",
        "",
        "| Mismatch in | Seeds | Mean (dB) | Sigma (dB) | Least (dB) | Greatest (dB) | Share of the variance |",
        "|---|---|---|---|---|---|---|",
    ]
    for row, label in ROWS.items():
        mean, sigma, least, greatest = rows[row]
        share = (sigma / sigma_all) ** 2 if sigma_all > 0 else float("nan")
        lines.append(f"| {label} | {len(samples[row])} | {mean:.3f} | {sigma:.4f} | {least:.3f} | "
                     f"{greatest:.3f} | {100 * share:.0f} % |")
    bias, cells = rows["s21_bias"][1], rows["s21_cells"][1]
    larger = "cells" if cells > bias else "bias"
    lines += ["", f"The {larger} set the larger part of the spread "
              f"(sigma {max(bias, cells):.3f} dB against {min(bias, cells):.3f} dB).", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m fretap.mismatch_record",
        description="Spread of S21 at 10 GHz over mismatch in every device, in the bias alone "
                    "and in the cells alone, from a signoff sim run over runs/mismatch_split.toml.")
    parser.add_argument("values", help="values.csv written by signoff sim")
    parser.add_argument("--command", default="make mismatch-split", help="command named on the page")
    parser.add_argument("--output", help="Markdown file to write (default: standard output)")
    arguments = parser.parse_args(argv)
    text = page(read_samples(os.fspath(arguments.values)), os.fspath(arguments.values),
                arguments.command)
    if arguments.output:
        with open(arguments.output, "w", encoding="utf-8") as handle:
            handle.write(text)
    else:
        print(text, end="")


if __name__ == "__main__":
    raise SystemExit(run("fretap.mismatch_record", main))
