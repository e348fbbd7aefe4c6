# ------------------------------------------------------------------------------
# ratings.py    Contact, strap and junction loads against the kit
# ------------------------------------------------------------------------------
import argparse
import csv
import os
import re

from fretap.figures import FigureError, check_input_file, emit, parse_number, run

# Strip groups of the cells and replicas and the drawn cell of each. Rt and
# Riso share one cell, as do Rline and the Rb1r chain.
GROUP_CELLS = {
    "r1":    "res_r1",
    "re1":   "res_re1",
    "re2":   "res_re2",
    "rt":    "res_rt",
    "riso":  "res_rt",
    "re1r":  "res_re1r",
    "re2r":  "res_re2r",
    "rb1r":  "res_rline",
    "rline": "res_rline",
    "rb2r":  "res_rb2r",
    "rs":    "res_rs",
}

# npn13G2 self-heating: rth = 3.26 kK/W at Nx 4, scaled by (4 / Nx)^0.9, as
# the kit's VBIC card for selft = 1 gives it
RTH_NX4      = 3.26e3
RTH_EXPONENT = 0.9

KINDS       = ("strip", "collector", "power", "rail")
TRANSISTORS = ("q1", "q2")
REPLICAS    = ("q1r", "q2r")
JUNCTIONS   = TRANSISTORS + REPLICAS
RAILS       = ("vdd", "vss")

# Instances of each transistor in its netlisted leaf
CELL_INSTANCES = {"q1": "XQ1", "q2": "XQ2"}
BIAS_INSTANCES = {"q1r": "XQ1r", "q2r": "XQ2r"}


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def read_loads(path):
    """Read 'kind name cell value' lines into {(kind, name): [values]}."""
    check_input_file(path)
    loads = {}
    with open(path, encoding="utf-8", errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            tokens = line.split()
            if not tokens:
                continue
            where = f"{path}: line {number}"
            if len(tokens) != 4:
                raise FigureError(f"{where} is not 'kind name cell value'")
            kind, name, _, text = tokens
            if kind not in KINDS:
                raise FigureError(f"{where}: unknown kind '{kind}'")
            loads.setdefault((kind, name), []).append(parse_number(text, where, name))

    missing = [f"strip {group}" for group in GROUP_CELLS if ("strip", group) not in loads]
    missing += [f"collector {name}" for name in TRANSISTORS if ("collector", name) not in loads]
    missing += [f"power {name}" for name in JUNCTIONS if ("power", name) not in loads]
    missing += [f"rail {name}" for name in RAILS if ("rail", name) not in loads]
    if missing:
        raise FigureError(f"{path}: missing {', '.join(missing)}")
    return loads


def _table_rows(path, columns):
    check_input_file(path)
    with open(path, encoding="utf-8", errors="replace") as handle:
        lines = [line for line in handle if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or any(column not in reader.fieldnames for column in columns):
        raise FigureError(f"{path}: expected the columns {', '.join(columns)}")
    rows = list(reader)
    if not rows:
        raise FigureError(f"{path}: no rows")
    return rows


def read_contacts(path):
    """Cont cuts at the poorer end of each resistor cell, from layout/contacts.py."""
    contacts = {}
    for number, row in enumerate(_table_rows(path, ("cell", "end_a", "end_b")), start=2):
        ends = []
        for column in ("end_a", "end_b"):
            value = parse_number(row[column] or "", f"{path}: row {number}", column)
            if value < 1 or value != int(value):
                raise FigureError(f"{path}: row {number}: {column} is not a whole count of cuts")
            ends.append(int(value))
        contacts[row["cell"]] = min(ends)
    return contacts


def read_straps(path):
    """Strap width in um under each supply port, from layout/contacts.py."""
    straps = {}
    for number, row in enumerate(_table_rows(path, ("port", "layer", "width_um")), start=2):
        width = parse_number(row["width_um"] or "", f"{path}: row {number}", "width_um")
        if width <= 0:
            raise FigureError(f"{path}: row {number}: width_um must be positive")
        straps[row["port"]] = width
    return straps


def read_emitters(path, instances=tuple(CELL_INSTANCES.values())):
    """Nx of each named npn13G2 instance in a netlisted leaf."""
    check_input_file(path)
    found = {}
    with open(path, encoding="utf-8", errors="replace") as handle:
        for line in handle:
            tokens = line.split()
            if tokens and tokens[0] in instances and "npn13G2" in tokens:
                match = re.search(r"\bNx=(\d+)\b", line)
                if not match:
                    raise FigureError(f"{path}: {tokens[0]} has no Nx")
                found[tokens[0]] = int(match.group(1))
    missing = [name for name in instances if name not in found]
    if missing:
        raise FigureError(f"{path}: no npn13G2 instance {', '.join(missing)}")
    return found


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def contact_currents(loads, contacts):
    """Largest current a contact of each strip group, in A."""
    currents = {}
    for group, cell in GROUP_CELLS.items():
        if cell not in contacts:
            raise FigureError(f"no contact count for {cell} (strip group {group}) in the layout table")
        currents[group] = max(abs(value) for value in loads[("strip", group)]) / contacts[cell]
    return currents


def strap_densities(loads, straps):
    """Current a um of strap width under each supply port, in A/um."""
    densities = {}
    for rail in RAILS:
        if rail not in straps:
            raise FigureError(f"no strap width for {rail} in the layout table")
        densities[rail] = abs(loads[("rail", rail)][0]) / straps[rail]
    return densities


def thermal_resistance(emitters):
    if emitters < 1:
        raise FigureError(f"Nx {emitters} must be at least 1")
    return RTH_NX4 * (4.0 / emitters) ** RTH_EXPONENT


def junction_temperatures(loads, emitters, ambient_c):
    """Hottest junction of each transistor and replica, ambient plus rth times dissipation."""
    missing = [name for name in JUNCTIONS if name not in emitters]
    if missing:
        raise FigureError(f"no Nx for {', '.join(missing)}")
    return {name: ambient_c + thermal_resistance(emitters[name])
            * max(loads[("power", name)]) for name in JUNCTIONS}


def emitter_currents(loads, emitters):
    """Largest collector current an emitter of each transistor, in A."""
    return {name: max(abs(value) for value in loads[("collector", name)]) / emitters[name]
            for name in TRANSISTORS}


def figures(loads, contacts, straps, emitters, ambient_c):
    currents = contact_currents(loads, contacts)
    densities = strap_densities(loads, straps)
    per_emitter = emitter_currents(loads, emitters)
    junctions = junction_temperatures(loads, emitters, ambient_c)
    result = [("contact_current_ma", 1e3 * max(currents.values()))]
    result += [(f"contact_{group}_ma", 1e3 * currents[group]) for group in GROUP_CELLS]
    result += [(f"{rail}_strap_ma_um", 1e3 * densities[rail]) for rail in RAILS]
    result += [(f"{name}_emitter_ma", 1e3 * per_emitter[name]) for name in TRANSISTORS]
    result += [(f"{name}_junction_c", junctions[name]) for name in JUNCTIONS]
    result += [("junction_temp_c", max(junctions.values()))]
    return result


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m fretap.ratings",
        description="Largest current a contact of every resistor strip group, current a um "
                    "of the supply straps, current an emitter and the junction temperature of "
                    "Q1, Q2 and their replicas, from the ratings testbench's loads and the drawn "
                    "core's tables.")
    parser.add_argument("loads", help="loads.txt written by benches/ratings.sp")
    parser.add_argument("--contacts", required=True, help="contacts.csv from layout/contacts.py")
    parser.add_argument("--straps", required=True, help="straps.csv from layout/contacts.py")
    parser.add_argument("--netlist", required=True, help="netlisted gain cell, for Nx of Q1 and Q2")
    parser.add_argument("--bias-netlist", required=True,
                        help="netlisted replica leaf, for Nx of Q1r and Q2r")
    parser.add_argument("--temp", required=True, help="ambient temperature in C")
    arguments = parser.parse_args(argv)

    ambient = parse_number(arguments.temp, "--temp", "temperature")
    cell = read_emitters(os.fspath(arguments.netlist), tuple(CELL_INSTANCES.values()))
    bias = read_emitters(os.fspath(arguments.bias_netlist), tuple(BIAS_INSTANCES.values()))
    emitters = {name: cell[instance] for name, instance in CELL_INSTANCES.items()}
    emitters.update({name: bias[instance] for name, instance in BIAS_INSTANCES.items()})
    emit(figures(read_loads(os.fspath(arguments.loads)),
                 read_contacts(os.fspath(arguments.contacts)),
                 read_straps(os.fspath(arguments.straps)),
                 emitters,
                 ambient))


if __name__ == "__main__":
    raise SystemExit(run("fretap.ratings", main))
