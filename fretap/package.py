# ------------------------------------------------------------------------------
# package.py    Ground-inductance limit from the package sweep
# ------------------------------------------------------------------------------
import argparse
import os
import re
from types import SimpleNamespace

from fretap.crossings import value_records
from fretap.figures import FigureError, parse_number, run

RIPPLE_ROW = "ripple_package"
MU_ROW     = "mu_package"
RIPPLE_MAX = 2.0
MU_MIN     = 1.0

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9}


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def inductance(text, where):
    """Henries from an ngspice value such as 10p or 0.001p."""
    match = re.fullmatch(r"([0-9.eE+-]+)([fpn]?)", text)
    if not match:
        raise FigureError(f"{where}: '{text}' is not an inductance")
    return parse_number(match[1], where, "lground") * SCALE.get(match[2], 1.0)


def split_where(where, context):
    """Corner and inductance from a 'corner lground=VALUE' label."""
    match = re.fullmatch(r"(\S+) lground=(\S+)", where)
    if not match:
        raise FigureError(f"{context}: '{where}' names no corner and lground")
    return match[1], inductance(match[2], context)


def read_sweep(path):
    """{corner: {henries: {row: value}}} from a values.csv of the sweep."""
    rows = [SimpleNamespace(name=RIPPLE_ROW), SimpleNamespace(name=MU_ROW)]
    sweep = {}
    for file, line, name, where, value, _ in value_records([path], rows):
        corner, henries = split_where(where, f"{file}: line {line}")
        point = sweep.setdefault(corner, {}).setdefault(henries, {})
        if name in point:
            raise FigureError(f"{file}: line {line}: {name} at {where} is given twice")
        point[name] = value
    if not sweep:
        raise FigureError(f"{path}: no sweep points")
    for corner, points in sweep.items():
        for henries, point in points.items():
            missing = [row for row in (RIPPLE_ROW, MU_ROW) if row not in point]
            if missing:
                raise FigureError(f"{path}: {corner} at {henries * 1e12:g} pH has no {', '.join(missing)}")
    return sweep


# ------------------------------------------------------------------------------
# Limit
# ------------------------------------------------------------------------------
def holds(point):
    return point[MU_ROW] > MU_MIN and point[RIPPLE_ROW] <= RIPPLE_MAX


def ground_limit(points):
    """Largest swept inductance below which every point holds, or None."""
    limit = None
    for henries in sorted(points):
        if not holds(points[henries]):
            break
        limit = henries
    return limit


# ------------------------------------------------------------------------------
# Page
# ------------------------------------------------------------------------------
def page(sweep, command):
    limits = {corner: ground_limit(points) for corner, points in sweep.items()}
    known = [limit for limit in limits.values() if limit is not None]
    overall = min(known) if len(known) == len(limits) else None

    lines = ["# Fretap common ground inductance", "",
             f"This page is written by `{command}`. It runs the package S-parameter bench (vdd",
             "through 0.1 ohm and 1 nH) with the inductance between the die's ground and the ports'",
             "ground swept, on the extracted core with the schematic coils and terminations, and",
             f"takes the largest inductance up to which mu stays above {MU_MIN:g} from 0.1 to 40 GHz and",
             f"the ripple within {RIPPLE_MAX:g} dB from 1 to 16 GHz at every smaller step. The smallest",
             "step, 0.001 pH, stands for no inductance.", ""]
    if overall is None:
        lines.append("No swept inductance holds both limits at every corner.")
    else:
        lines.append(f"The limit over the corners swept is {overall * 1e12:g} pH.")
    lines += ["", "| Corner | Inductance (pH) | Ripple (dB) | mu | Holds |", "|---|---|---|---|---|"]
    for corner in sorted(sweep):
        for henries in sorted(sweep[corner]):
            point = sweep[corner][henries]
            lines.append(f"| {corner} | {henries * 1e12:g} | {point[RIPPLE_ROW]:.2f} | "
                         f"{point[MU_ROW]:.3f} | {'yes' if holds(point) else 'no'} |")
    lines.append("")
    for corner in sorted(limits):
        limit = limits[corner]
        text = "none" if limit is None else f"{limit * 1e12:g} pH"
        lines.append(f"Limit at {corner}: {text}.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m fretap.package",
        description="Largest common ground inductance that keeps mu above 1 and the ripple "
                    "within 2 dB, from the values of the package sweep.")
    parser.add_argument("values", help="values.csv of signoff sim runs/package.toml")
    parser.add_argument("--command", required=True, help="command named on the page")
    parser.add_argument("--output", required=True, help="page to write")
    arguments = parser.parse_args(argv)
    text = page(read_sweep(os.fspath(arguments.values)), arguments.command)
    with open(arguments.output, "w", encoding="utf-8") as handle:
        handle.write(text)


if __name__ == "__main__":
    raise SystemExit(run("fretap.package", main))
