# ------------------------------------------------------------------------------
# mismatch_split.py    S21 with mismatch left in one group of the core
# ------------------------------------------------------------------------------
import argparse
import os
import re

from fretap import blocks
from fretap.figures import FigureError, emit, run
from fretap.sparam import GAIN_FREQUENCY, read_network, s21_db_at

GROUPS = ("bias", "cells")

# Kit devices whose mismatch the instance parameter mm_ok switches, in lower
# case as the extraction writes them
MISMATCH_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "rppd", "rsil", "npn13g2",
                   "cap_cmim")

# Named nets of each group in the extracted core. A net of no name belongs to
# the group of the devices it joins.
CELL_NET = re.compile(r"^(xcell\d+_\w+|(b1|x1|l2|c2)_\d+)$")
BIAS_NET = re.compile(r"^(xref_\w+|xrep\w*_\w+|pbias|vb1|vb2|vline)$")
NAMED_NET = re.compile(r"^(xcell|xref|xrep|xdecap|pbias|vb1|vb2|vline|vdd|vss|(b1|x1|l2|c2)_)")


# ------------------------------------------------------------------------------
# Grouping
# ------------------------------------------------------------------------------
def _model(tokens, nodes):
    return tokens[len(nodes) + 1] if len(tokens) > len(nodes) + 1 else ""


def device_groups(lines):
    """Group of each kit device line, by index: bias, cells or other.

    Devices that share a net of no name are one cluster, which takes the group
    of its named nets; a cell net wins over a bias net, so that Riso, between
    vb2 and a cell's bypass, counts with its cell.
    """
    devices = {}
    for index, line in enumerate(lines):
        tokens = line.split()
        if tokens and tokens[0][0] in "Xx" and len(tokens) >= 3:
            nodes = blocks._device_nodes(tokens)
            if _model(tokens, nodes).lower() in MISMATCH_MODELS:
                devices[index] = nodes

    parent = {index: index for index in devices}

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    owner = {}
    for index, nodes in devices.items():
        for node in nodes:
            if NAMED_NET.match(node):
                continue
            if node in owner:
                parent[root(index)] = root(owner[node])
            else:
                owner[node] = index

    marks = {}
    for index, nodes in devices.items():
        cluster = marks.setdefault(root(index), set())
        for node in nodes:
            if CELL_NET.match(node):
                cluster.add("cells")
            elif BIAS_NET.match(node):
                cluster.add("bias")
    groups = {}
    for index in devices:
        cluster = marks[root(index)]
        groups[index] = "cells" if "cells" in cluster else "bias" if "bias" in cluster else "other"
    return groups


def keep_mismatch(text, group):
    """The netlist with mm_ok=0 on every kit device outside group."""
    if group not in GROUPS:
        raise FigureError(f"group {group!r} is not one of {', '.join(GROUPS)}")
    lines = text.split("\n")
    groups = device_groups(lines)
    if not any(value == group for value in groups.values()):
        raise FigureError(f"no device of the {group} group in the netlist")
    for index, name in groups.items():
        if name != group:
            lines[index] += " mm_ok=0"
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def sparameter_deck(netlist, top, bench):
    """The S-parameter bench on a copy of the extracted core."""
    lines = blocks.prologue("Fretap S-parameters with mismatch in one group", [], netlist)
    lines += blocks.amplifier_text(top)
    with open(bench, encoding="utf-8") as handle:
        lines += [line.rstrip("\n") for line in handle
                  if not line.lower().startswith(".include") and not line.startswith("*")]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m fretap.mismatch_split",
        description="Run the S-parameter bench with the kit's mismatch left in one group of the "
                    "extracted core (the bias or the cells) and switched off in the rest, and "
                    "print S21 at 10 GHz.")
    parser.add_argument("group", choices=GROUPS, help="the group that keeps its mismatch")
    parser.add_argument("--top", default="spice/fretap.spice", help="netlist of the amplifier")
    parser.add_argument("--bench", default="benches/sparam.sp", help="S-parameter deck")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="folder for the run (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    folder = os.path.abspath(arguments.folder)

    extracted = os.environ.get("SIGNOFF_NETLIST")
    if not extracted or not os.path.isfile(extracted):
        raise FigureError(f"SIGNOFF_NETLIST names no file ({extracted!r})")
    with open(extracted, encoding="utf-8") as handle:
        text = keep_mismatch(handle.read(), arguments.group)
    netlist = os.path.join(folder, f"cells_{arguments.group}.spice")
    with open(netlist, "w", encoding="utf-8") as handle:
        handle.write(text)

    blocks.run_ngspice(sparameter_deck(netlist, arguments.top, arguments.bench), "split", folder)
    network = read_network(os.path.join(folder, "fretap.s2p"))
    emit([("s21_10g_db", s21_db_at(network, GAIN_FREQUENCY))])


if __name__ == "__main__":
    raise SystemExit(run("fretap.mismatch_split", main))
