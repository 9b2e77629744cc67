# ----------------------------------------------------------------------------
# stress.py    Device voltages and junction bias from a transient
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from capwake.netlist import NetlistError, nodes_and_model, read_logical


class StressError(Exception):
    pass


# ----------------------------------------------------------------------------
# Raw file
# ----------------------------------------------------------------------------

def read_raw(path):
    """Node voltages of an ngspice binary raw file of one real analysis,
    keyed by node name in lower case, with the time axis under 'time'."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"no raw file {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()

    fields = {}
    variables = []
    for number, line in enumerate(header):
        if line.startswith("Variables:"):
            variables = [entry.split() for entry in header[number + 1:]]
            break
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
    if fields.get("flags", "").lower() != "real":
        raise StressError(f"{path} holds no real analysis")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise StressError(f"{path} has no variable or point count") from None
    if len(variables) != count or any(len(entry) < 3 for entry in variables):
        raise StressError(f"{path} lists {len(variables)} variables, expected {count}")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points or points < 2:
        raise StressError(f"{path} is cut short: {len(body)} bytes for {points} points")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise StressError(f"{path} holds a value that is not finite")

    voltages = {}
    for column, (_, name, kind) in enumerate(entry[:3] for entry in variables):
        name = name.lower()
        if kind == "time":
            voltages["time"] = table[:, column]
        elif kind == "voltage":
            if name.startswith("v(") and name.endswith(")"):
                name = name[2:-1]
            voltages[name] = table[:, column]
    if "time" not in voltages or np.any(np.diff(voltages["time"]) <= 0):
        raise StressError(f"{path} has no rising time axis")
    return voltages


# ----------------------------------------------------------------------------
# Netlist flattening
# ----------------------------------------------------------------------------

MOS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p", "sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}

# kit cells that hold no transistor
PASSIVE = {"rppd", "rhigh", "rsil", "cap_cmim", "cap_rfcmim", "cparasitic"}

GROUND = {"0", "gnd"}


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str


def read_deck(path):
    """Logical lines of a deck and of the local files it includes, without
    its control block; model libraries are left to the simulator."""
    path = Path(path)
    try:
        lines = read_logical(path)
    except NetlistError as error:
        raise StressError(str(error)) from None
    result, control = [], False
    for fields in lines:
        keyword = fields[0]
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif control:
            continue
        elif keyword == ".include" and len(fields) > 1:
            included = Path(fields[1].strip("'\""))
            if not included.is_absolute():
                included = path.parent / included
            if included.suffix != ".lib":
                result.extend(read_deck(included))
        else:
            result.append(fields)
    return result


def definitions(lines):
    """Top-level instance lines and each subcircuit's ports and body."""
    top, cells, current = [], {}, None
    for fields in lines:
        if fields[0] == ".subckt":
            if current is not None:
                raise StressError(f"subcircuit {fields[1]} opens inside {current}")
            current = fields[1]
            cells[current] = ([field for field in fields[2:] if "=" not in field], [])
        elif fields[0] == ".ends":
            current = None
        elif not fields[0].startswith("."):
            (cells[current][1] if current else top).append(fields)
    if current is not None:
        raise StressError(f"subcircuit {current} has no .ends")
    return top, cells


def flatten(lines):
    """Every MOS of a deck with its terminals as the simulator names them."""
    top, cells = definitions(lines)
    devices = []

    def walk(instances, prefix, mapping, depth):
        if depth > 12:
            raise StressError("subcircuits nest too deep")
        for fields in instances:
            if not fields[0].startswith("x"):
                continue
            try:
                nodes, model, _ = nodes_and_model(fields)
            except NetlistError as error:
                raise StressError(str(error)) from None
            nodes = [mapping.get(node, node if node in GROUND else prefix + node) for node in nodes]
            path = prefix + fields[0]
            if model in MOS:
                if len(nodes) != 4:
                    raise StressError(f"{path} has {len(nodes)} terminals, expected 4")
                devices.append(Device(path, MOS[model], *nodes))
            elif model in cells:
                ports, body = cells[model]
                if len(ports) != len(nodes):
                    raise StressError(f"{path} gives {len(nodes)} nodes to {model} of {len(ports)} ports")
                walk(body, path + ".", dict(zip(ports, nodes)), depth + 1)
            elif model not in PASSIVE:
                raise StressError(f"{path}: no subcircuit {model}, and it is no kit passive")

    walk(top, "", {}, 0)
    if not devices:
        raise StressError("the deck holds no MOS")
    return devices


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def node_voltage(voltages, node):
    if node in GROUND:
        return 0.0
    if node not in voltages:
        raise StressError(f"the raw file has no voltage of node {node}")
    return voltages[node]


def peak(values):
    """Largest value over time, and its index."""
    values = np.atleast_1d(values)
    index = int(np.argmax(values))
    return float(values[index]), index


def stresses(devices, voltages):
    """Largest gate-source, gate-drain, drain-source and gate-bulk voltage,
    and the largest forward bias of any source, drain or well junction, each
    with the device and time where it occurs."""
    time = voltages["time"]
    worst = {name: (-np.inf, "", 0.0) for name in ("vgs", "vgd", "vds", "vgb", "junction")}

    def keep(name, values, device):
        value, index = peak(np.asarray(values, dtype=float))
        if value > worst[name][0]:
            worst[name] = (value, device.name, float(time[min(index, len(time) - 1)]))

    for device in devices:
        drain, gate, source, bulk = (node_voltage(voltages, node) for node in
                                     (device.drain, device.gate, device.source, device.bulk))
        keep("vgs", np.abs(np.subtract(gate, source)), device)
        keep("vgd", np.abs(np.subtract(gate, drain)), device)
        keep("vds", np.abs(np.subtract(drain, source)), device)
        keep("vgb", np.abs(np.subtract(gate, bulk)), device)
        if device.kind == "n":
            keep("junction", np.subtract(bulk, drain), device)
            keep("junction", np.subtract(bulk, source), device)
        else:
            keep("junction", np.subtract(drain, bulk), device)
            keep("junction", np.subtract(source, bulk), device)
            # n-well against the grounded substrate
            keep("junction", np.negative(bulk), device)
    return worst


def excursions(devices, voltages, rail):
    """How far each MOS terminal goes above the rail or below ground, largest
    first, with the time where it does."""
    top = node_voltage(voltages, rail)
    time = voltages["time"]
    result = []
    for node in sorted({node for device in devices for node in
                        (device.drain, device.gate, device.source, device.bulk)}):
        values = node_voltage(voltages, node)
        above, below = peak(np.subtract(values, top)), peak(np.negative(values))
        value, index = max(above, below)
        result.append((value, node, float(time[min(index, len(time) - 1)])))
    return sorted(result, reverse=True)


def figures(deck, raw, rail="avdd"):
    devices = flatten(read_deck(deck))
    voltages = read_raw(raw)
    worst = stresses(devices, voltages)
    for name, (value, device, time) in worst.items():
        print(f"worst {name}: {value:.4f} V at {device}, {time * 1e6:.4f} us", file=sys.stderr)
    beyond = excursions(devices, voltages, rail)
    for value, node, time in beyond[:20]:
        print(f"beyond the rails: {value:.4f} V at {node}, {time * 1e6:.4f} us", file=sys.stderr)

    result = {f"{name}_max_v": worst[name][0] for name in ("vgs", "vgd", "vds", "vgb")}
    result["junction_v"] = worst["junction"][0]
    result["rail_excess_v"] = beyond[0][0]
    result["devices"] = len(devices)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Device voltages and junction bias of a bench run")
    parser.add_argument("bench", help="name of the bench; its run wrote BENCH.raw")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--rail", default="avdd", help="node of the upper rail")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.dir)
    try:
        result = figures(folder / "run.sp", folder / f"{arguments.bench}.raw", arguments.rail)
    except StressError as error:
        print(f"stress {arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
