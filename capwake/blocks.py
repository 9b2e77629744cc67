# ----------------------------------------------------------------------------
# blocks.py    Block runs that give the model its parameters
# ----------------------------------------------------------------------------

import re
import subprocess
from collections import defaultdict
from pathlib import Path

import numpy as np

from capwake.netlist import NetlistError, logical_lines, nodes_and_model

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"


class BlockError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

RESISTOR_MODELS  = {"rppd", "rhigh", "rsil"}
CAPACITOR_MODELS = {"cap_cmim"}


def subcircuits(text):
    """Ports and instance lines of every .subckt in a netlist."""
    ports, bodies, current = {}, defaultdict(list), None
    try:
        lines = logical_lines(text)
    except NetlistError as error:
        raise BlockError(str(error)) from None
    for fields in lines:
        if fields[0] == ".subckt":
            current = fields[1]
            ports[current] = [field for field in fields[2:] if "=" not in field]
        elif fields[0] == ".ends":
            current = None
        elif current is not None and not fields[0].startswith("."):
            bodies[current].append(fields)
    return ports, bodies


def two_terminal(fields):
    """Nets, kind and device text of a resistor or capacitor instance, or None."""
    name = fields[0]
    if name.startswith("c") and len(fields) >= 4 and "=" not in fields[3]:
        return fields[1:3], "capacitor", fields
    if name.startswith("r") and len(fields) >= 4 and "=" not in fields[3]:
        return fields[1:3], "resistor", fields
    if not name.startswith("x"):
        return None
    try:
        nodes, model, _ = nodes_and_model(fields)
    except NetlistError:
        return None
    if model in RESISTOR_MODELS and len(nodes) == 3:
        return nodes[:2], "resistor", fields
    if model in CAPACITOR_MODELS and len(nodes) == 2:
        return nodes, "capacitor", fields
    return None


def capacitors_between(devices, first, second):
    """Every capacitor with one plate on each of two nets."""
    found = [fields for nets, kind, fields in devices
             if kind == "capacitor" and set(nets) == {first, second}]
    if not found:
        raise BlockError(f"no capacitor between {first} and {second}")
    return found


def resistor_chain(devices, ports, first, second, driven=frozenset()):
    """Resistors from first to second, in series through nets that no other
    resistor and no transistor touches, with parallel chains side by side."""
    resistors = [(nets, fields) for nets, kind, fields in devices if kind == "resistor"]
    degree = defaultdict(int)
    for nets, fields in resistors:
        for net in set(nets):
            degree[net] += 1
    found = []
    for nets, fields in resistors:
        if first not in nets:
            continue
        chain, net = [fields], nets[1] if nets[0] == first else nets[0]
        while net not in (first, second) and net not in ports and net not in driven and degree[net] == 2:
            step = [(other, more) for other, more in resistors if net in other and more is not chain[-1]]
            if len(step) != 1:
                break
            other, more = step[0]
            chain.append(more)
            net = other[1] if other[0] == net else other[0]
        if net == second:
            found.extend(chain)
    if not found:
        raise BlockError(f"no resistor chain from {first} to {second}")
    return found


# ----------------------------------------------------------------------------
# Passives as netlisted
# ----------------------------------------------------------------------------

# Each figure of the model is measured on the very devices that the netlist
# holds, at the corner: the resistors over the voltage that they see in use,
# the capacitors at 1 MHz with their parasitic sidewall and wire capacitance.
RESISTORS = {
    "rf1": ("capwake_core", "tia1", "out1"),
    "rf2": ("capwake_core", "tia2", "out2"),
    "r1n": ("subtractor", "in1", "sum_n"),
    "r2n": ("subtractor", "sum_n", "out"),
    "r1p": ("subtractor", "in2", "sum_p"),
    "r2p": ("subtractor", "sum_p", "vcm"),
}
CAPACITORS = {
    "cf1": ("capwake_core", "tia1", "out1"),
    "cf2": ("capwake_core", "tia2", "out2"),
    "cs":  ("capwake_core", "sense", "ref"),
    "c2n": ("subtractor", "sum_n", "out"),
    "c2p": ("subtractor", "sum_p", "vss"),
    "ctap": ("subtractor", "in1_mid", "vss"),
}
SWEEP = np.round(np.arange(-1.4, 1.4001, 0.1), 3)
AC_HZ = 1e6


def instance(fields, name, mapping):
    """A copy of a device line under a new name, on the mapped nets."""
    if fields[0][0] in "rc":
        nodes, value = fields[1:3], fields[3:]
        return f"{fields[0][0]}{name} {' '.join(mapping[node] for node in nodes)} {' '.join(value)}"
    nodes, model, parameters = nodes_and_model(fields)
    return f"x{name} {' '.join(mapping.get(node, node) for node in nodes)} {model} {' '.join(parameters)}"


def passives_deck(netlist_text, header):
    ports, bodies = subcircuits(netlist_text)
    for cell in {cell for cell, *_ in list(RESISTORS.values()) + list(CAPACITORS.values())}:
        if cell not in ports:
            raise BlockError(f"the netlist holds no .subckt {cell}")
    devices = {cell: [found for found in map(two_terminal, body) if found] for cell, body in bodies.items()}
    driven = {cell: {node for fields in body if two_terminal(fields) is None
                     for node in nodes_and_model(fields)[0]} for cell, body in bodies.items()}

    lines = ["* model passives: resistors and capacitors as netlisted", f".include {header}", ""]
    controls = []
    for name, (cell, first, second) in RESISTORS.items():
        chain = resistor_chain(devices[cell], ports[cell], first, second, driven[cell])
        mapping = {first: f"{name}_a", second: f"{name}_b", "vss": "0"}
        for k, fields in enumerate(chain):
            nodes = fields[1:4]
            for node in nodes:
                mapping.setdefault(node, f"{name}_n{len(mapping)}")
            lines.append(instance(fields, f"{name}_{k}", mapping))
        lines.append(f"v{name}_a {name}_a 0 {{vdd/2}}")
        lines.append(f"v{name}_b {name}_b {name}_m {{vdd/2}}")
        lines.append(f"v{name}_sweep {name}_m 0 0")
        controls.append(name)
    for name, (cell, first, second) in CAPACITORS.items():
        mapping = {first: f"{name}_a", second: f"{name}_b", "vss": "0"}
        for k, fields in enumerate(capacitors_between(devices[cell], first, second)):
            lines.append(instance(fields, f"{name}_{k}", mapping))
        lines.append(f"v{name}_a {name}_a 0 dc 0 ac 1")
        if second != "vss":
            lines.append(f"v{name}_b {name}_b 0 0")

    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for name in controls:
        lines += [f"dc v{name}_sweep {SWEEP[0]:g} {SWEEP[-1] + 1e-4:g} 0.1",
                  f"let i_{name} = -i(v{name}_b)",
                  f"wrdata {name}.txt i_{name}", "destroy all"]
    lines += [f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"]
    for name in CAPACITORS:
        lines += [f"let c_{name} = imag(-i(v{name}_a))/(2*pi*{AC_HZ:g})",
                  f"print c_{name}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Running ngspice
# ----------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)
ERRORS = re.compile(r"^\s*(error|fatal)|\berror:|timestep too small|"
                    r"no such vector|could not find|failed", re.IGNORECASE)


def run(deck, name, workdir):
    """Run one deck in workdir and return the figures that it echoes."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    log = workdir / f"{name}.log"
    with open(log, "w") as stream:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    bad = [line for line in text.splitlines() if ERRORS.search(line)]
    if status != 0 or bad:
        raise BlockError(f"{path} failed: " + "; ".join(bad[:3] or [f"exit {status}"]))
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise BlockError(f"{log}: not a number: {line.strip()}") from None
    return figures


def read_sweep(path):
    rows = np.loadtxt(path, skiprows=1, ndmin=2)
    if rows.shape[1] != 2 or rows.shape[0] != SWEEP.size or not np.all(np.isfinite(rows)):
        raise BlockError(f"{path} is not a {SWEEP.size}-point sweep")
    return rows[:, 0], rows[:, 1]


def passives(netlist, header, workdir):
    """Resistor I-V curves (volts, amperes) and capacitances in farads."""
    figures = run(passives_deck(Path(netlist).read_text(), header), "passives", workdir)
    values = {}
    for name in RESISTORS:
        volts, amperes = read_sweep(Path(workdir) / f"{name}.txt")
        if not np.all(np.diff(amperes) > 0):
            raise BlockError(f"the current of {name} does not rise with its voltage")
        values[name] = (volts, amperes)
    for name in CAPACITORS:
        key = f"c_{name}"
        if key not in figures or not 0 < figures[key] < 1e-9:
            raise BlockError(f"no capacitance {name} in the passives run")
        values[name] = figures[key]
    return values


def read_error(path):
    """Output levels from vcm and the opamp's input error at each."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"no opamp error sweep {path}")
    rows = np.loadtxt(path, skiprows=1, ndmin=2)
    if rows.shape[1] != 3 or rows.shape[0] < 10 or not np.all(np.isfinite(rows)):
        raise BlockError(f"{path} is not an opamp error sweep")
    levels, errors = rows[:, 1], rows[:, 2]
    if not np.all(np.diff(levels) > 0):
        raise BlockError(f"the opamp output in {path} does not follow its level")
    return levels, errors
