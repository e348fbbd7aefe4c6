# ------------------------------------------------------------------------------
# crossings.py    Results page of the corner crossing runs
# ------------------------------------------------------------------------------
import argparse
import csv
import dataclasses
import math
import tomllib
from pathlib import Path

from fretap.figures import FigureError, check_input_file, parse_number, run

COLUMNS = ("row", "where", "value", "unit", "netlist")
CORNER_KEYS = ("process", "vdd", "temp", "res", "cap", "hbt")


@dataclasses.dataclass
class Row:
    name: str
    bench: str
    unit: str = ""
    low: float = None
    high: float = None
    stretch: bool = False
    crossings: tuple = ()
    samples: int = 0

    @property
    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f"at least {self.low:g}"
        if self.high is not None:
            return f"at most {self.high:g}"
        return "none"

    def margin(self, value):
        margins = [value - self.low] if self.low is not None else []
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins, default=0.0)


@dataclasses.dataclass
class Result:
    row: Row
    values: dict
    missing: list
    missed: list
    aside: dict = dataclasses.field(default_factory=dict)

    @property
    def status(self):
        words = []
        if self.missed:
            words.append("missed at " + ", ".join(self.missed))
        if self.missing:
            words.append("no value at " + ", ".join(self.missing))
        if not words:
            words.append("met" if self.row.limit != "none" else "recorded")
        return "; ".join(words) + " (stretch)" * self.row.stretch


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FigureError(f"{what} must be a finite number")
    return float(value)


def read_configuration(path):
    """Crossings, rows, the cells that each bench judges, and the names of the cells
    with a layout and of those without, from a signoff configuration."""
    check_input_file(path)
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise FigureError(f"{path}: {error}") from None

    # An included limits file would bring the sign-off corners, which this page does not judge
    if "include" in config:
        raise FigureError(f"{path}: includes another file, so its rows and corners are not all here")

    corners = {}
    for entry in config.get("corner", []):
        name = entry.get("name")
        if not isinstance(name, str) or not name or name in corners:
            raise FigureError(f"{path}: every [[corner]] needs a name of its own")
        for key in ("process", "vdd", "temp"):
            if key not in entry:
                raise FigureError(f"{path}: corner {name} has no {key}")
        corners[name] = {key: entry.get(key, "typ") for key in CORNER_KEYS}
    if not corners:
        raise FigureError(f"{path}: no [[corner]]")

    rows = []
    for entry in config.get("spec", []):
        name, figure = entry.get("name"), entry.get("figure", "")
        bench, _, quantity = figure.rpartition(".")
        if not isinstance(name, str) or not name or not bench or not quantity:
            raise FigureError(f"{path}: every [[spec]] needs a name and a figure BENCH.NAME")
        crossings = tuple(entry.get("corners", corners))
        if unknown := [crossing for crossing in crossings if crossing not in corners]:
            raise FigureError(f"{path}: row {name} names no corner {', '.join(unknown)}")
        row = Row(name, bench, entry.get("unit", ""), stretch=bool(entry.get("stretch", False)),
                  crossings=crossings, samples=int(finite(entry.get("samples", 0), f"{path}: samples of row {name}")))
        if "min" in entry:
            row.low = finite(entry["min"], f"{path}: min of row {name}")
        if "max" in entry:
            row.high = finite(entry["max"], f"{path}: max of row {name}")
        if row.limit == "none" and not row.stretch:
            raise FigureError(f"{path}: row {name} has no limit")
        if name in [other.name for other in rows]:
            raise FigureError(f"{path}: row {name} is given twice")
        rows.append(row)

    cells, views = {}, ([], [])
    for entry in config.get("cell", []):
        if "bench" in entry:
            cells.setdefault(entry["bench"], []).append(entry.get("name", "?"))
        views[0 if entry.get("layout") else 1].append(entry.get("name", "?"))
    return corners, rows, cells, views


def value_records(paths, rows):
    """(path, line, row, where, value, netlist) of every line of signoff values.csv files."""
    known = {row.name for row in rows}
    for path in paths:
        check_input_file(path)
        with open(path, newline="", encoding="utf-8", errors="replace") as handle:
            table = csv.reader(handle)
            header = next(table, [])
            if tuple(header) != COLUMNS:
                raise FigureError(f"{path}: the header is not {','.join(COLUMNS)}")
            for line, fields in enumerate(table, start=2):
                if not fields:
                    continue
                if len(fields) != len(COLUMNS):
                    raise FigureError(f"{path}: line {line} has {len(fields)} fields, not {len(COLUMNS)}")
                name, where, text, _, netlist = fields
                if name not in known:
                    raise FigureError(f"{path}: line {line}: row {name!r} is not in the configuration")
                value = parse_number(text, f"{path}: line {line}", name)
                yield path, line, name, where, value, netlist


def read_values(paths, corners, rows):
    """{(row, crossing): [values]} and the netlists named, from signoff values.csv files."""
    values, netlists = {}, set()
    for path, line, name, where, value, netlist in value_records(paths, rows):
        if where not in corners:
            raise FigureError(f"{path}: line {line}: {where!r} is not a crossing of the configuration")
        values.setdefault((name, where), []).append(value)
        netlists.add(netlist)
    return values, netlists


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------
def judge(rows, benches, corners, values):
    """A Result for each row of the benches, judged at the crossings that it names.
    A value that is absent is a miss. Values at other crossings are kept aside."""
    results = []
    for row in rows:
        if row.bench not in benches or row.samples:
            continue
        worst, missing, missed, aside = {}, [], [], {}
        for crossing in corners:
            found = values.get((row.name, crossing))
            if crossing not in row.crossings:
                if found:
                    aside[crossing] = min(found, key=row.margin)
                continue
            if not found:
                missing.append(crossing)
                continue
            worst[crossing] = min(found, key=row.margin)
            if row.margin(worst[crossing]) < 0:
                missed.append(crossing)
        results.append(Result(row, worst, missing, missed, aside))
    return results


def silent_benches(results, benches, corners):
    """(bench, crossing) where no row of the bench that names the crossing has a value."""
    silent = []
    for bench in benches:
        for crossing in corners:
            own = [result for result in results if result.row.bench == bench and crossing in result.row.crossings]
            if own and not any(crossing in result.values for result in own):
                silent.append((bench, crossing))
    return silent


def misses(results, benches, corners):
    silent = silent_benches(results, benches, corners)
    lines = [f"Bench {bench} gave no value at {crossing}, so none of its rows is judged there."
             for bench, crossing in silent]
    for result in results:
        row, unit = result.row, f" {result.row.unit}" * bool(result.row.unit)
        stretch = " This is a stretch row, which gates nothing." * row.stretch
        for crossing in result.missed:
            lines.append(f"{row.name} ({row.bench}) is {result.values[crossing]:.5g}{unit} at {crossing}, "
                         f"against {row.limit}{unit}.{stretch}")
        for crossing in result.missing:
            if (row.bench, crossing) not in silent:
                lines.append(f"{row.name} ({row.bench}) has no value at {crossing}.{stretch}")
    return lines


# ------------------------------------------------------------------------------
# Page
# ------------------------------------------------------------------------------
def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return text + ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]


def views_sentence(drawn, plain):
    """Which cells were simulated extracted and which as schematics."""
    parts = []
    if drawn:
        parts.append(", ".join(drawn) + " from the extracted layout")
    if plain:
        parts.append(", ".join(plain) + " from the schematic")
    if not parts:
        return "The configuration lists no cells."
    return "The cells were simulated " + ", and ".join(parts) + "."


def netlist_words(netlists):
    if not netlists:
        return "with no value read"
    return "from runs that signoff labels " + " and ".join(sorted(netlists))


def page(config_path, values_paths, command, corners, rows, cells, benches, results, netlists,
         views=""):
    lines = [
        "# Fretap at the corner crossings",
        "",
        f"This page is generated by `{command}` with `python -m fretap.crossings` from {config_path}, "
        f"{netlist_words(netlists)}. Edits by hand are lost at the next run.",
        "",
    ]
    if views:
        lines += [views, ""]
    lines += [
        "## 1. Crossings",
        "",
        "The benches are run at these crossings of process, supply, temperature and passive corners.",
        "",
    ]
    lines += table(["Crossing", "Process", "vdd (V)", "Temp (C)", "res", "cap", "hbt"],
                   [[name, *(f"{corner[key]:.2f}" if key == "vdd" else corner[key] for key in CORNER_KEYS)]
                    for name, corner in corners.items()])

    lines += ["", "## 2. Results"]
    for section, bench in enumerate(benches, start=1):
        held = " and ".join(cells.get(bench, []))
        own = [result for result in results if result.row.bench == bench]
        lines += ["", f"### 2.{section} Bench {bench}", ""]
        lines.append(f"Bench {bench}" + f" judges {held}, and" * bool(held) + " gave these values.")
        lines.append("")
        rows_shown = []
        for result in own:
            cells_shown = []
            for crossing in corners:
                if crossing in result.values:
                    cells_shown.append(f"{result.values[crossing]:.5g}")
                elif crossing in result.aside:
                    cells_shown.append(f"({result.aside[crossing]:.5g})")
                else:
                    cells_shown.append("no value" if crossing in result.row.crossings else "n/a")
            rows_shown.append([result.row.name, result.row.unit, result.row.limit, *cells_shown, result.status])
        lines += table(["Row", "Unit", "Limit", *corners, "Status"], rows_shown)
        if any(result.aside or set(result.row.crossings) != set(corners) for result in own):
            lines += ["", "A value in parentheses, or n/a, stands at a crossing that the row does not name, "
                      "and is not judged."]

    judged = {result.row.name for result in results}
    left_out = [f"{row.name} ({row.bench}" + ", mismatch" * bool(row.samples) + ")"
                for row in rows if row.name not in judged]
    if left_out:
        lines += ["", "These rows are not run at the crossings: " + ", ".join(left_out) + "."]

    lines += ["", "## 3. Misses", ""]
    found = misses(results, benches, corners)
    if found:
        lines.append("These rows are missed, or gave no value where they must.")
        lines.append("")
        lines += [f"- {line}" for line in found]
        folders = sorted({str(Path(path).parent) for path in values_paths})
        lines += ["", "Each run's deck and log are kept under BENCH/CROSSING in the folder of its values ("
                  + ", ".join(folders) + ")."]
    else:
        lines.append("Every row is met at every crossing that it names.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m fretap.crossings",
        description="Write the crossings page from the values.csv files of signoff sim runs: "
                    "one table a bench, each row at each crossing against its limit.")
    parser.add_argument("values", nargs="+", help="values.csv files that signoff sim wrote")
    parser.add_argument("--config", required=True, help="signoff configuration of the crossings")
    parser.add_argument("--bench", action="append", required=True, help="a bench that was run (repeat)")
    parser.add_argument("--command", default="make crossings", help="command named on the page")
    parser.add_argument("--output", help="Markdown file to write (default: standard output)")
    arguments = parser.parse_args(argv)

    corners, rows, cells, views = read_configuration(arguments.config)
    benches = list(dict.fromkeys(arguments.bench))
    if unknown := [bench for bench in benches if not any(row.bench == bench and not row.samples for row in rows)]:
        raise FigureError(f"{arguments.config}: no row of bench {', '.join(unknown)}")
    values, netlists = read_values(arguments.values, corners, rows)
    results = judge(rows, benches, corners, values)

    text = page(arguments.config, arguments.values, arguments.command, corners, rows, cells,
                benches, results, netlists, views_sentence(*views))
    if arguments.output:
        Path(arguments.output).write_text(text, encoding="utf-8")
    else:
        print(text, end="")


if __name__ == "__main__":
    raise SystemExit(run("fretap.crossings", main))
