# ------------------------------------------------------------------------------
# characteristics.py    Electrical-characteristics table for the datasheet
# ------------------------------------------------------------------------------
import argparse
import dataclasses
import re
import statistics
import tomllib
from pathlib import Path

from fretap.crossings import CORNER_KEYS, Row, finite, value_records
from fretap.figures import FigureError, check_input_file, run

TYPICAL_CORNER = "tt"
NOT_RUN        = "not run"
EXTRACTED      = "extracted core"
MODEL          = "model"


@dataclasses.dataclass
class Characteristic(Row):
    about: str = ""


@dataclasses.dataclass
class Line:
    row: Characteristic
    least: float = None
    typical: float = None
    greatest: float = None
    source: str = ""
    missing: list = dataclasses.field(default_factory=list)
    typical_expected: bool = True
    count: int = 0

    @property
    def typical_text(self):
        if self.typical is None and self.least is not None and not self.typical_expected:
            return ""
        return number(self.typical)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def _load(path):
    check_input_file(path)
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise FigureError(f"{path}: {error}") from None


def _tables(path, root, seen=()):
    """The configuration and every file it includes, included files first."""
    path = Path(path)
    if path.resolve() in seen:
        raise FigureError(f"{path}: includes itself")
    config = _load(path)
    included = config.get("include", [])
    if isinstance(included, str):
        included = [included]
    tables = []
    for name in included:
        if not isinstance(name, str):
            raise FigureError(f"{path}: include must name files")
        tables += _tables(Path(root) / name, root, (*seen, path.resolve()))
    return tables + [(path, config)]


def read_configuration(path, root="."):
    """Corners and rows of a signoff configuration with the files that it includes."""
    corners, rows = {}, []
    for source, config in _tables(path, root):
        for entry in config.get("corner", []):
            name = entry.get("name")
            if not isinstance(name, str) or not name or name in corners:
                raise FigureError(f"{source}: every [[corner]] needs a name of its own")
            corners[name] = {key: entry.get(key, "typ") for key in CORNER_KEYS}
        for entry in config.get("spec", []):
            name, figure = entry.get("name"), entry.get("figure", "")
            bench, _, quantity = figure.rpartition(".")
            if not isinstance(name, str) or not name or not bench or not quantity:
                raise FigureError(f"{source}: every [[spec]] needs a name and a figure BENCH.NAME")
            if name in [row.name for row in rows]:
                raise FigureError(f"{source}: row {name} is given twice")
            row = Characteristic(name, bench, entry.get("unit", ""), stretch=bool(entry.get("stretch", False)),
                                 crossings=tuple(entry.get("corners", ())),
                                 samples=int(finite(entry.get("samples", 0), f"{source}: samples of row {name}")),
                                 about=entry.get("about", ""))
            if "min" in entry:
                row.low = finite(entry["min"], f"{source}: min of row {name}")
            if "max" in entry:
                row.high = finite(entry["max"], f"{source}: max of row {name}")
            rows.append(row)
    if not corners:
        raise FigureError(f"{path}: no [[corner]]")
    if not rows:
        raise FigureError(f"{path}: no [[spec]]")
    for row in rows:
        if unknown := [name for name in row.crossings if name not in corners]:
            raise FigureError(f"{path}: row {row.name} names no corner {', '.join(unknown)}")
    return corners, rows


def corner_of(where, corners):
    """Corner of a signoff 'where' ('tt', 'tt sample 4', 'tt, mean of 30 samples')."""
    name = re.split(r"[ ,]", where.strip(), maxsplit=1)[0]
    if name not in corners:
        raise FigureError(f"'{where}' is at no corner of the configuration")
    return name


def read_values(paths, corners, rows):
    """{row: [(corner, value)]} from signoff values.csv files."""
    values = {}
    for path, line, name, where, value, _ in value_records(paths, rows):
        try:
            corner = corner_of(where, corners)
        except FigureError as error:
            raise FigureError(f"{path}: line {line}: {error}") from None
        values.setdefault(name, []).append((corner, value))
    return values


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def expected_corners(row, corners):
    if row.crossings:
        return list(row.crossings)
    if row.samples:
        return [TYPICAL_CORNER if TYPICAL_CORNER in corners else next(iter(corners))]
    return list(corners)


def source_of(row, sources):
    if row.bench in sources:
        return sources[row.bench]
    return MODEL if row.bench == MODEL else EXTRACTED


def characterise(rows, corners, values, sources=None):
    """A Line for every row: least, typical (mean at tt) and greatest value, or none."""
    lines = []
    for row in rows:
        found = values.get(row.name, [])
        line = Line(row, source=source_of(row, sources or {}),
                    typical_expected=TYPICAL_CORNER in expected_corners(row, corners))
        present = {corner for corner, _ in found}
        line.count = len(found)
        if found:
            numbers = [value for _, value in found]
            line.least, line.greatest = min(numbers), max(numbers)
            line.missing = [corner for corner in expected_corners(row, corners) if corner not in present]
        typical = [value for corner, value in found if corner == TYPICAL_CORNER]
        if typical:
            line.typical = statistics.fmean(typical)
        lines.append(line)
    return lines


def number(value):
    return NOT_RUN if value is None else f"{value:#.4g}".rstrip(".")


def escaped(text):
    """Text with RST inline markup taken literally (|Y21| is no substitution)."""
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"(?<=\w)_(?=\W|$)", r"\\_", text)


def limit_text(row):
    return row.limit + " (stretch)" * row.stretch


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for cells in [header, *rows]:
        for index, cell in enumerate(cells):
            lines.append(("   * - " if index == 0 else "     - ") + (str(cell) or r"\ "))
    return lines


def heading(text, mark):
    return [text, mark * len(text)]


def page(values_paths, command, corners, lines):
    sources = ", ".join(str(path) for path in values_paths)
    # A fragment that the datasheet includes in its section 3
    text = [f".. Generated by `make characteristics` from {sources}, written by `{command}`.",
            "   Edits by hand are lost at the next run.", ""]

    text += heading("3.1 Conditions", "~") + [""]
    text += ["Every row holds over the corners below unless it names fewer.", ""]
    text += list_table(["Corner", "Process", "vdd (V)", "Temperature (C)", "res", "cap", "hbt"],
                       [[name, corner["process"], f"{corner['vdd']:.2f}", f"{corner['temp']:g}",
                         corner["res"], corner["cap"], corner["hbt"]] for name, corner in corners.items()])

    text += [""] + heading("3.2 Characteristics", "~") + [""]
    text += [
        "The table below gives the least, typical and greatest value of each row over its corners.",
        f"The typical value is the one at {TYPICAL_CORNER}, or the mean of the samples for a mismatch row,",
        f"and is left blank for a row that is not held at {TYPICAL_CORNER}. The source column names what",
        "was simulated: the amplifier with the extracted core, a cell schematic, or the model.",
        f"A row with no value in the run reads \"{NOT_RUN}\".",
        "",
    ]
    table = []
    for line in lines:
        row = line.row
        name = row.name + f" ({line.count or row.samples} samples)" * bool(row.samples)
        source = line.source
        if line.missing:
            source += ", no value at " + ", ".join(line.missing)
        table.append([escaped(name), escaped(row.about), limit_text(row), escaped(row.unit),
                      number(line.least), line.typical_text, number(line.greatest), source])
    text += list_table(["Row", "Description", "Limit", "Unit", "Min", "Typ", "Max", "Source"], table,
                       [10, 34, 10, 6, 8, 8, 8, 16])
    return "\n".join(text) + "\n"


def parse_sources(texts):
    sources = {}
    for text in texts:
        bench, _, words = text.partition("=")
        if not bench or not words:
            raise FigureError(f"'{text}' is not BENCH=SOURCE")
        sources[bench] = words
    return sources


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m fretap.characteristics",
        description="Write the electrical-characteristics table (RST) from signoff values.csv "
                    "files and the rows of a signoff configuration.")
    parser.add_argument("values", nargs="+", help="values.csv files that signoff wrote")
    parser.add_argument("--config", required=True, help="signoff configuration, with its included limits")
    parser.add_argument("--root", default=".", help="folder that include paths start from")
    parser.add_argument("--command", default="signoff run signoff/fretap.toml",
                        help="run named in the generated comment")
    parser.add_argument("--source", action="append", default=[], metavar="BENCH=SOURCE",
                        help=f"source column for a bench (default {EXTRACTED}, or {MODEL} for bench {MODEL})")
    parser.add_argument("--output", help="RST file to write (default: standard output)")
    arguments = parser.parse_args(argv)

    sources = parse_sources(arguments.source)
    corners, rows = read_configuration(arguments.config, arguments.root)
    values = read_values(arguments.values, corners, rows)
    text = page(arguments.values, arguments.command, corners, characterise(rows, corners, values, sources))
    if arguments.output:
        Path(arguments.output).write_text(text, encoding="utf-8")
    else:
        print(text, end="")


if __name__ == "__main__":
    raise SystemExit(run("fretap.characteristics", main))
