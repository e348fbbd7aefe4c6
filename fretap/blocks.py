# ------------------------------------------------------------------------------
# blocks.py    Fretap's blocks and their ngspice runs for the model
# ------------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fretap.figures import FigureError
from fretap.wrdata import read_vectors, require_increasing

TOP       = "fretap"
CORE      = "fretap_core"
GROUNDS   = ("vdd", "vss")
Z0        = 50.0

# Sweep of the block S-parameters, 0.1 GHz steps so 8 and 10 GHz are points
SWEEP     = (400, 0.1e9, 40e9)

# Bench elements around the taps: feeds that pass DC only, and couplers that
# pass the signal only
FEED      = "1m"
COUPLER   = "1u"

# DC feeds of the core's taps, as the lines and the output bias tee give them
DC_FEED   = {"b1_1": "vline", "b1_2": "vline", "b1_3": "vline",
             "c2_1": "vdd", "c2_2": "vdd", "c2_3": "vdd"}

# Output bias tee of the benches
L_TEE     = 100e-9
C_TEE     = 100e-12

# Seconds an ngspice run of the model may take
RUN_TIMEOUT = 900


# ------------------------------------------------------------------------------
# Netlist of the amplifier
# ------------------------------------------------------------------------------
@dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    parameters: str

    def line(self, nodes=None):
        nodes = self.nodes if nodes is None else nodes
        return " ".join([self.name, *nodes, self.cell, self.parameters]).rstrip()


@dataclass
class Block:
    """One or more instances simulated together, seen at their ports."""
    key: str
    instances: list
    ports: list
    placements: list


def _joined_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip():
            lines.append(line.strip())
    return lines


def read_top(path):
    """Global .param lines and the instances of the top subcircuit."""
    if not os.path.isfile(path):
        raise FigureError(f"{path}: no such file")
    with open(path, encoding="utf-8") as handle:
        lines = _joined_lines(handle.read())

    parameters, instances, inside, ports = [], [], False, None
    for line in lines:
        tokens = line.split()
        word = tokens[0].lower()
        if word == ".subckt" and len(tokens) > 1 and tokens[1] == TOP:
            inside, ports = True, tokens[2:]
        elif word == ".ends" and inside:
            inside = False
        elif inside and word.startswith("x"):
            named = [k for k, token in enumerate(tokens) if "=" in token]
            cell_at = (named[0] if named else len(tokens)) - 1
            if cell_at < 2:
                raise FigureError(f"{path}: instance line '{line}' has no nodes")
            instances.append(Instance(tokens[0], tokens[1:cell_at], tokens[cell_at],
                                      " ".join(tokens[cell_at + 1:])))
        elif inside:
            raise FigureError(f"{path}: line '{line}' of {TOP} is not a subcircuit instance")
        elif word == ".param":
            parameters.append(line)
    if ports is None:
        raise FigureError(f"{path}: no .subckt {TOP}")
    if inside:
        raise FigureError(f"{path}: .subckt {TOP} has no .ends")
    return ports, parameters, instances


def split_blocks(instances):
    """The core with the instances that hang on it alone, and the passives.

    Passives that are alike (same cell, values and grounded terminals) are one
    block placed several times, so each is simulated once.
    """
    cores = [instance for instance in instances if instance.cell == CORE]
    if len(cores) != 1:
        raise FigureError(f"{len(cores)} instances of {CORE}, expected 1")
    core = cores[0]

    users = {}
    for instance in instances:
        for node in set(instance.nodes):
            users.setdefault(node, set()).add(instance.name)
    private = {node for node in core.nodes
               if node not in GROUNDS and len(users[node]) == 2}

    attached, passives = [], []
    for instance in instances:
        if instance is core:
            continue
        signal = [node for node in instance.nodes if node not in GROUNDS]
        if signal and all(node in private for node in signal):
            attached.append(instance)
        else:
            passives.append(instance)

    hidden = {node for instance in attached for node in instance.nodes}
    taps = [node for node in core.nodes if node not in GROUNDS and node not in hidden]
    blocks = [Block("core", [core, *attached], taps, [taps])]

    for instance in passives:
        grounded = tuple(node if node in GROUNDS else "" for node in instance.nodes)
        key = f"{instance.cell} {instance.parameters} {grounded}"
        signal = [node for node in instance.nodes if node not in GROUNDS]
        if not signal:
            raise FigureError(f"{instance.name} has no signal node")
        for block in blocks:
            if block.key == key:
                block.placements.append(signal)
                break
        else:
            ports = [f"t{k}" for k in range(len(signal))]
            blocks.append(Block(key, [instance], ports, [signal]))
    return blocks


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def prologue(title, parameters, netlist=None):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise FigureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise FigureError(f"{path}: no such file")
    return [f"* {title}", f".include {header}", f".include {netlist}", *parameters, ""]


def _device_nodes(tokens):
    """Terminals of an extracted device line: before the model of an X line."""
    if tokens[0][0] in "Xx":
        named = next((k for k, token in enumerate(tokens) if "=" in token), len(tokens))
        return tokens[1:named - 1]
    return tokens[1:3]


def without_supply_capacitors(text):
    """The netlist less its MOS capacitors hung across the supply.

    A MOS with drain, source and bulk on one rail whose gate net reaches the
    rails only through resistors (or is a rail) carries no signal when vdd is
    an ideal source, as in the large-signal decks. Parasitic capacitors and
    the resistors stay.
    """
    parsed = []
    for line in text.split("\n"):
        tokens = line.split()
        if tokens and tokens[0][0] in "XxCcRr" and len(tokens) >= 3:
            parsed.append((line, tokens, _device_nodes(tokens)))
        else:
            parsed.append((line, tokens, None))

    def mos_capacitor(tokens, nodes):
        model = tokens[len(nodes) + 1] if len(tokens) > len(nodes) + 1 else ""
        return (re.fullmatch(r"sg13_(lv|hv)_[np]mos", model) is not None and len(nodes) == 4
                and nodes[0] in GROUNDS and nodes[0] == nodes[2] == nodes[3])

    gates = {nodes[1] for _, tokens, nodes in parsed if nodes and mos_capacitor(tokens, nodes)}
    for gate in list(gates):
        if gate in GROUNDS:
            continue
        for _, tokens, nodes in parsed:
            if not nodes or gate not in nodes or mos_capacitor(tokens, nodes):
                continue
            kind = tokens[0][0].upper()
            resistor = kind == "R" or (kind == "X" and re.search(r"\b(rppd|rsil|rhigh)\b", " ".join(tokens)))
            others = [node for node in nodes[:2] if node != gate]
            if kind == "C" or (resistor and all(node in GROUNDS for node in others)):
                continue
            gates.discard(gate)
            break
    kept = [line for line, tokens, nodes in parsed
            if not (nodes and mos_capacitor(tokens, nodes) and nodes[1] in gates)]
    return "\n".join(kept)


def core_lines(block):
    """The core and what hangs on it, with its taps fed as in the amplifier."""
    lines = ["vsup vdd 0 {vdd}"]
    for instance in block.instances:
        lines.append(instance.line(["0" if node == "vss" else node for node in instance.nodes]))
    for tap in block.ports:
        if tap in DC_FEED:
            lines.append(f"lfeed_{tap} {tap} {DC_FEED[tap]} {FEED}")
    return lines


def passive_sparameter_deck(block, parameters, output):
    """One passive block, each terminal a 50 ohm port.

    ngspice's sp takes several times longer for each port past seven, so
    every passive block has a run of its own.
    """
    lines = prologue("Fretap passive block, S-parameters", parameters)
    instance = block.instances[0]
    nodes = ["0" if node in GROUNDS else f"t{k}" for k, node in enumerate(instance.nodes)]
    lines.append(instance.line(nodes))
    port = 0
    for node in nodes:
        if node != "0":
            port += 1
            lines.append(f"vp{port} {node} 0 dc 0 ac 1 portnum {port} z0 {Z0:g}")

    # sp needs two ports, so a one-port block gets an idle second one
    if port == 1:
        port = 2
        lines += [f"vp2 idle 0 dc 0 ac 1 portnum 2 z0 {Z0:g}", f"ridle idle 0 {Z0:g}"]
    return lines + sweep_lines(port, output)


def simulated_ports(block):
    return max(2, len(block.ports))


def core_sparameter_deck(block, parameters):
    lines = prologue("Fretap core with its peaking coils, S-parameters", parameters)
    lines += core_lines(block)
    for port, tap in enumerate(block.ports, start=1):
        lines.append(f"cport{port} {tap} p{port} {COUPLER}")
        lines.append(f"vp{port} p{port} 0 dc 0 ac 1 portnum {port} z0 {Z0:g}")
    return lines + sweep_lines(len(block.ports), "core_s.txt")


def sweep_lines(ports, output):
    points, start, stop = SWEEP
    names = " ".join(f"s_{i}_{j}" for i in range(1, ports + 1) for j in range(1, ports + 1))
    return ["", ".control", "set wr_singlescale", f"sp lin {points} {start:g} {stop:g}",
            f"wrdata {output} {names}", ".endc", ".end"]


def noise_pairs(ports, pairs=None):
    """Noise runs that give a correlation matrix: each port, then for each
    pair (every pair unless given) the difference and the quadrature sum."""
    if pairs is None:
        pairs = [(p, q) for p in range(ports) for q in range(p + 1, ports)]
    runs = [("self", p, p) for p in range(ports)]
    runs += [(kind, p, q) for p, q in pairs for kind in ("difference", "quadrature")]
    return runs


def cell_pairs(taps):
    """Pairs of taps of one cell (b1_2 and c2_2). Taps of different cells,
    and vline, correlate below 1e-3 of their densities' geometric mean (all 21
    pairs run at tt), so their pairs are left out: each noise run repeats the
    operating point, which takes seconds at ff_hot."""
    suffix = [tap.rpartition("_")[2] if "_" in tap else None for tap in taps]
    return [(p, q) for p in range(len(taps)) for q in range(p + 1, len(taps))
            if suffix[p] is not None and suffix[p] == suffix[q]]


def tap_noise_lines(taps, f_hz):
    """Short-circuit noise currents of the taps, mapped to voltages.

    n_k is i_k times 1 ohm, and m_k is i_k into a capacitor of 1 ohm at f_hz,
    so -j i_k. The noiseless 1 Gohm resistor gives m_k a DC path.
    """
    capacitance = 1.0 / (2 * math.pi * f_hz)
    lines = []
    for k, tap in enumerate(taps, start=1):
        lines += [f"cshort{k} {tap} s{k} {COUPLER}",
                  f"vshort{k} s{k} 0 dc 0",
                  f"hn{k} n{k} 0 vshort{k} 1",
                  f"fm{k} 0 m{k} vshort{k} 1",
                  f"cm{k} m{k} 0 {capacitance:.9e}",
                  f"rm{k} m{k} 0 1e9 noisy=0"]
    return lines


def core_noise_deck(block, parameters, f_hz):
    lines = prologue("Fretap core taps, short-circuit noise currents", parameters)
    lines += [".options sparse", ""]
    lines += core_lines(block)
    lines += tap_noise_lines(block.ports, f_hz)
    lines += noise_control(len(block.ports), f_hz, cell_pairs(block.ports))
    return lines


def noise_control(ports, f_hz, pairs=None):
    # The noise analysis needs an input source, which nothing else uses
    lines = ["vquiet quiet 0 dc 0 ac 1", "rquiet quiet 0 1k noisy=0", "", ".control"]
    for number, (kind, p, q) in enumerate(noise_pairs(ports, pairs), start=1):
        output = {"self": f"v(n{p + 1})",
                  "difference": f"v(n{p + 1},n{q + 1})",
                  "quadrature": f"v(n{p + 1},m{q + 1})"}[kind]
        lines += [f"noise {output} vquiet lin 1 {f_hz:g} {f_hz:g}",
                  f"wrdata noise_{number:03d}.txt onoise_spectrum"]
    return lines + [".endc", ".end"]


# ------------------------------------------------------------------------------
# Running and reading
# ------------------------------------------------------------------------------
TIMESTEP_STALL = "Timestep too small"


def _start(lines, name, folder):
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n", encoding="utf-8")
    executable = shutil.which("ngspice")
    if executable is None:
        raise FigureError("ngspice is not on PATH")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    log = folder / f"{name}.log"
    with open(log, "w", encoding="utf-8") as handle:
        process = subprocess.Popen([executable, "-b", deck.name], cwd=folder, env=environment,
                                   stdout=handle, stderr=subprocess.STDOUT)
    return deck, log, process


def _finish(deck, log, process):
    try:
        returncode = process.wait(timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise FigureError(f"{deck}: ngspice ran over {RUN_TIMEOUT} s") from None
    text = log.read_text(encoding="utf-8", errors="replace")
    if returncode != 0 or re.search(r"^\s*(Error|ERROR)\b|error:", text, re.MULTILINE):
        raise FigureError(f"{deck}: ngspice failed, see {log}")
    return text


def run_ngspice(lines, name, folder):
    """Write a deck and run it in folder; its log goes to a file beside it."""
    return _finish(*_start(lines, name, folder))


def run_ngspice_together(runs, folder, fallbacks=None):
    """Run several decks at once, one ngspice each, and fail if any fails.

    fallbacks maps a run's name to the decks that replace it, in turn, while
    it stops on a time step too small; a run passes once one of them passes.
    """
    fallbacks = fallbacks or {}
    started = [(name, _start(lines, name, folder)) for lines, name in runs]
    failures, again = [], []
    for name, run in started:
        try:
            _finish(*run)
        except FigureError as error:
            if name in fallbacks and _stalled(run[1]):
                again.append(name)
            else:
                failures.append(str(error))
    for name in again:
        decks = list(fallbacks[name])
        for number, lines in enumerate(decks, start=1):
            run = _start(lines, name, folder)
            try:
                _finish(*run)
                break
            except FigureError as error:
                if number == len(decks) or not _stalled(run[1]):
                    failures.append(f"{error} (after {number} of {len(decks)} reruns "
                                    f"for a time step too small)")
                    break
    if failures:
        raise FigureError("; ".join(failures))
    return again


def _stalled(log):
    return TIMESTEP_STALL in log.read_text(encoding="utf-8", errors="replace")


def read_sparameters(path, ports):
    """Frequency and S of shape (points, ports, ports) from a wrdata file."""
    frequency, vectors = read_vectors(path, complex_values=True)
    require_increasing(path, frequency, "frequency")
    if len(vectors) != ports * ports:
        raise FigureError(f"{path}: {len(vectors)} S-parameters, expected {ports * ports}")
    s = np.array(vectors).T.reshape(len(frequency), ports, ports)
    return frequency, s


def read_noise(folder, ports, pairs=None):
    """Correlation matrix of the taps' noise currents, A^2/Hz, one-sided."""
    runs = noise_pairs(ports, pairs)
    power = []
    for number in range(1, len(runs) + 1):
        _, vectors = read_vectors(os.path.join(folder, f"noise_{number:03d}.txt"))
        if len(vectors) != 1 or len(vectors[0]) != 1:
            raise FigureError(f"noise_{number:03d}.txt: expected one density at one frequency")
        power.append(float(vectors[0][0]) ** 2)

    correlation = np.zeros((ports, ports), dtype=complex)
    for (kind, p, q), value in zip(runs, power):
        if kind == "self":
            correlation[p, p] = value
    for (kind, p, q), value in zip(runs, power):
        both = correlation[p, p].real + correlation[q, q].real
        if kind == "difference":
            correlation[p, q] += (both - value) / 2
        elif kind == "quadrature":
            correlation[p, q] += 1j * (value - both) / 2
    upper = np.triu(correlation, 1)
    return np.diag(np.diag(correlation)) + upper + upper.conj().T


# ------------------------------------------------------------------------------
# Large-signal run of the cells in place
# ------------------------------------------------------------------------------
# A point every 2.5 ps at most, 50 a period at 8 GHz
TRAN_STEP = 2.5e-12

# Q2 collector-emitter, its base current, and the base-collector voltage inside
# the collector resistance of both stages, by the extracted core's flat names
CELLS = (1, 2, 3)
PROBES = {
    "vce2": [f"v(c2_{k}) - v(xcore.xcell{k}_e2)" for k in CELLS],
    "ib2":  [f"1e6 * @q.xcore.xcell{k}_xq2.qnpn13g2[ib]" for k in CELLS],
    "vbc1": [f"@q.xcore.xcell{k}_xq1.qnpn13g2[vbc]" for k in CELLS],
    "vbc2": [f"@q.xcore.xcell{k}_xq2.qnpn13g2[vbc]" for k in CELLS],
}


def impedance_lines(name, first, last, impedance, f_hz):
    """Resistance and reactance in series from first to last, equal to
    impedance at f_hz, and open at DC.

    An inductive part is followed by a coupling capacitor, and a capacitive
    one blocks DC itself, so no node between two capacitors floats.
    """
    omega = 2 * math.pi * f_hz
    resistance, reactance = impedance.real, impedance.imag
    lines = [f"r{name} {first} {name}_r {resistance:.9e}"]
    if reactance >= 0:
        lines += [f"l{name} {name}_r {name}_l {max(reactance, 1e-6) / omega:.9e}",
                  f"c{name} {name}_l {last} {COUPLER}"]
    else:
        lines.append(f"c{name} {name}_r {last} {-1 / (omega * reactance):.9e}")
    return lines


def admittance_lines(name, first, impedance, f_hz):
    """Conductance and susceptance in parallel from first to ground, behind a
    coupling capacitor, equal to impedance at f_hz.

    A capacitive load in series form would leave the collector open below
    the band, where the cell then rings for nanoseconds after each step.
    """
    omega = 2 * math.pi * f_hz
    admittance = 1 / impedance
    if admittance.real <= 0:
        raise FigureError(f"load {name} of {impedance:.4g} ohm is not passive")
    lines = [f"c{name} {first} {name}_p {COUPLER}",
             f"r{name} {name}_p 0 {1 / admittance.real:.9e}"]
    if admittance.imag >= 0:
        lines.append(f"cp{name} {name}_p 0 {max(admittance.imag, 1e-12) / omega:.9e}")
    else:
        lines.append(f"lp{name} {name}_p 0 {-1 / (omega * admittance.imag):.9e}")
    return lines


def large_signal_deck(block, parameters, drives, loads, f_center, tones, level, stop, save,
                      output, options=None, netlist=None):
    """The core driven at its taps by Thevenin sources and loaded at the others.

    drives and loads map a tap to its source or load impedance at f_center.
    tones lists (frequency, open-circuit phasor per volt of level by tap),
    and level is the ngspice source text of v(level). options adds to or
    overrides the simulator options (method gear, reltol 1e-3). netlist
    replaces the sign-off netlist, for a copy without the supply capacitors.
    """
    lines = prologue("Fretap cells in place, large signal", parameters, netlist)
    # reltol 1e-3 moved P1dB by 0.004 dB and OIP3 by 0.02 dB from 1e-4 at
    # ff_hot, at 0.6 of the run time. The model reruns a deck that stalls.
    chosen = {"method": "gear", "reltol": 1e-3, **(options or {})}
    lines += [".options " + " ".join(f"{key}={value:g}" if isinstance(value, float)
                                     else f"{key}={value}" for key, value in chosen.items()), ""]
    lines += core_lines(block)
    lines += [f"vlevel level 0 {level}"]
    for tap, impedance in drives.items():
        waves = " + ".join(f"{abs(phasors[tap]):.9e} * sin(2 * pi * {f:.9e} * time"
                           f" + {np.angle(phasors[tap]):.9f})" for f, phasors in tones)
        lines.append(f"bth_{tap} th_{tap} 0 v = v(level) * ({waves})")
        lines += impedance_lines(f"s_{tap}", f"th_{tap}", tap, impedance, f_center)
    for tap, impedance in loads.items():
        lines.append(f"vsense_{tap} {tap} ld_{tap} dc 0")
        lines += admittance_lines(f"l_{tap}", f"ld_{tap}", impedance, f_center)

    # Device quantities are kept over the run only when saved ahead of it.
    # The run goes two steps past the stop, so the last window ends inside.
    names = ["v(level)"] + [f"i(vsense_{tap})" for tap in loads]
    saved = list(names)
    for expression in (e for expressions in save.values() for e in expressions):
        saved += [v for v in re.findall(r"v\([^)]*\)|@[\w.]+\[\w+\]", expression)
                  if v not in saved]
    lines += ["", ".control", f"save {' '.join(saved)}",
              f"tran {TRAN_STEP:g} {stop + 2 * TRAN_STEP:.9e} 0 {TRAN_STEP:g}"]
    for group, expressions in save.items():
        for k, expression in enumerate(expressions, start=1):
            lines.append(f"let {group}_{k} = {expression}")
            names.append(f"{group}_{k}")
    lines += ["set wr_singlescale", f"wrdata {output} {' '.join(names)}", ".endc", ".end"]
    return lines


# ------------------------------------------------------------------------------
# Whole amplifier on the transistors
# ------------------------------------------------------------------------------
def amplifier_text(path):
    """fretap.spice without its include of the schematic core."""
    with open(path, encoding="utf-8") as handle:
        return [line.rstrip("\n") for line in handle if not line.lower().startswith(".include")]


def amplifier_sparameter_deck(top_path, f_hz):
    lines = prologue("Fretap on the transistors, S21", [])
    lines += amplifier_text(top_path)
    lines += ["xdut in out vdd 0 fretap", "vsup vdd 0 {vdd}",
              f"ltee vdd out {L_TEE:g}", f"ctee out port2 {C_TEE:g}",
              f"vp1 in 0 dc 0 ac 1 portnum 1 z0 {Z0:g}",
              f"vp2 port2 0 dc 0 ac 1 portnum 2 z0 {Z0:g}",
              "", ".control", "set wr_singlescale",
              f"sp lin 1 {f_hz:g} {f_hz:g}",
              "wrdata amplifier_s.txt s_1_1 s_1_2 s_2_1 s_2_2", ".endc", ".end"]
    return lines


def amplifier_noise_deck(top_path, f_hz):
    # Source and load are noiseless, so the input-referred density is the
    # amplifier's own, as in the noise bench
    lines = prologue("Fretap on the transistors, noise", [])
    lines += [".options sparse"]
    lines += amplifier_text(top_path)
    lines += ["xdut in out vdd 0 fretap", "vsup vdd 0 {vdd}",
              f"ltee vdd out {L_TEE:g}", f"ctee out load {C_TEE:g}", f"rload load 0 {Z0:g} noisy=0",
              "vsrc src 0 dc 0 ac 1", f"rsrc src in {Z0:g} noisy=0",
              "", ".control", f"noise v(load) vsrc lin 1 {f_hz:g} {f_hz:g}",
              "wrdata amplifier_noise.txt inoise_spectrum", ".endc", ".end"]
    return lines
