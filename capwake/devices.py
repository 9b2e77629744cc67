# ----------------------------------------------------------------------------
# devices.py    Gate lengths and MIM area of the macro's netlists
# ----------------------------------------------------------------------------

import argparse
import sys
from collections import Counter
from pathlib import Path

from capwake.bench import BenchError, parse_value
from capwake.blocks import ROOT
from capwake.netlist import NetlistError, nodes_and_model, read_logical

NETLISTS = [ROOT / "spice" / "capwake.spice", ROOT / "spice" / "capwake_core.spice"]
CELL_NETLISTS = ROOT / "build" / "netlist"

# shortest gate that the kit's process specification rates at 3.3 V (27 C)
RATED_LENGTH = {"sg13_hv_nmos": 0.6e-6, "sg13_hv_pmos": 0.5e-6}

# rule MIM.g of the kit's layout rules: one MIM device at most 75 um by 75 um
MIM_SIDE = 75e-6
MIM_BUDGET = 120000e-12


class DeviceError(Exception):
    pass


def value(text):
    try:
        return parse_value(text)
    except BenchError as error:
        raise DeviceError(str(error)) from None


def read_cells(paths):
    """Body of every subcircuit in the netlists, by cell name."""
    cells, current = {}, None
    for path in paths:
        try:
            lines = read_logical(path)
        except NetlistError as error:
            raise DeviceError(str(error)) from None
        for fields in lines:
            if fields[0] == ".subckt":
                current = fields[1]
                if current in cells:
                    raise DeviceError(f"{path}: cell {current} is defined twice")
                cells[current] = []
            elif fields[0] == ".ends":
                current = None
            elif current is not None and fields[0].startswith("x"):
                try:
                    _, model, parameters = nodes_and_model(fields)
                except NetlistError as error:
                    raise DeviceError(f"{path}: {error}") from None
                settings = dict(parameter.split("=", 1) for parameter in parameters)
                cells[current].append((fields[0], model, settings))
    if not cells:
        raise DeviceError("the netlists define no cell")
    return cells


def parameter(settings, name, instance, default=None):
    if name not in settings:
        if default is None:
            raise DeviceError(f"{instance} has no {name}")
        return default
    return value(settings[name])


def short_gates(cells):
    """Every hv MOS drawn shorter than its rated length."""
    found = []
    for cell, instances in cells.items():
        for instance, model, settings in instances:
            if model in RATED_LENGTH:
                length = parameter(settings, "l", f"{cell}/{instance}")
                if length < RATED_LENGTH[model] * (1 - 1e-9):
                    found.append((cell, instance, model, length))
    return found


def mim_devices(cells):
    """Every MIM: cell, instance, width, length and multiplier."""
    found = []
    for cell, instances in cells.items():
        for instance, model, settings in instances:
            if model == "cap_cmim":
                name = f"{cell}/{instance}"
                found.append((cell, instance, parameter(settings, "w", name), parameter(settings, "l", name),
                               int(parameter(settings, "m", name, default=1.0))))
    return found


def oversized(cells):
    return [device for device in mim_devices(cells) if max(device[2], device[3]) > MIM_SIDE * (1 + 1e-9)]


def placements(cells, top):
    """How many times each cell is placed under the top cell, itself once."""
    if top not in cells:
        raise DeviceError(f"no cell {top}")
    count = Counter()

    def walk(cell, times, depth):
        if depth > 10:
            raise DeviceError("cells nest too deep")
        count[cell] += times
        for _, model, settings in cells[cell]:
            if model in cells:
                walk(model, times * int(parameter(settings, "m", model, default=1.0)), depth + 1)

    walk(top, 1, 0)
    return count


def mim_areas(cells, top="capwake"):
    """MIM area of each device under the top cell, counted with its
    multiplier and the placements of its cell, largest first."""
    count = placements(cells, top)
    rows = [(cell, instance, width * length * units * count[cell], units * count[cell])
            for cell, instance, width, length, units in mim_devices(cells) if count[cell]]
    return sorted(rows, key=lambda row: -row[2])


def macro_netlists():
    """The top level, the core and every cell netlist of the build, less the
    stability bench's probe copy and the core's LVS copy."""
    cells = [path for path in sorted(CELL_NETLISTS.glob("*.spice"))
             if not path.name.endswith("_probe.spice") and path.name != "capwake_core.spice"]
    if not cells:
        raise DeviceError(f"no cell netlists in {CELL_NETLISTS}: run make netlist first")
    return NETLISTS + cells


def main(argv=None):
    parser = argparse.ArgumentParser(description="MIM area and gate lengths of the macro")
    parser.add_argument("netlists", nargs="*", type=Path)
    arguments = parser.parse_args(argv)
    try:
        cells = read_cells(arguments.netlists or macro_netlists())
        rows = mim_areas(cells)
        short = short_gates(cells)
        large = oversized(cells)
    except DeviceError as error:
        print(f"devices: {error}", file=sys.stderr)
        return 1
    print(f"{'cell':<14} {'device':<8} {'units':>5} {'um2':>9}")
    for cell, instance, area, units in rows:
        print(f"{cell:<14} {instance:<8} {units:>5} {area * 1e12:>9.0f}")
    total = sum(row[2] for row in rows)
    print(f"{'total':<14} {'':<8} {'':>5} {total * 1e12:>9.0f}")
    for cell, instance, model, length in short:
        print(f"short gate: {cell}/{instance} {model} l={length * 1e6:g}u")
    for cell, instance, width, length, _ in large:
        print(f"MIM over 75 um: {cell}/{instance} {width * 1e6:g}u by {length * 1e6:g}u")
    return 0 if total <= MIM_BUDGET and not short and not large else 1


if __name__ == "__main__":
    sys.exit(main())
