# ----------------------------------------------------------------------------
# netlist.py    Flat extraction of the core with merged fingers
# ----------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path


class NetlistError(Exception):
    pass


MAGIC_SCRIPT = """\
crashbackups stop
drc off
gds read {gds}
if {{[cellname list exists {cell}] eq 0}} {{ puts "NO CELL {cell}"; quit -noprompt }}
load {cell}
select top cell
expand
flatten {flat}
load {flat}
select top cell
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o {flat}.spice
puts "EXTRACTION DONE"
quit -noprompt
"""


# ----------------------------------------------------------------------------
# SPICE reading
# ----------------------------------------------------------------------------

def logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.lower().split() for line in lines]


def read_logical(path):
    """Logical lines of a netlist file; a missing or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist {path}")
    try:
        return logical_lines(path.read_text())
    except NetlistError as error:
        raise NetlistError(f"{path}: {error}") from None


def nodes_and_model(fields):
    """Nodes, model and parameters of an instance line."""
    positional = [field for field in fields[1:] if "=" not in field]
    parameters = [field for field in fields[1:] if "=" in field]
    if len(positional) < 2:
        raise NetlistError(f"instance {fields[0]} has no nodes")
    return positional[:-1], positional[-1], parameters


def read_schematic(path, cell):
    """Ports of the cell, and the net on each pin of its subcircuit instances."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no schematic {path}")
    ports, bodies, current = {}, defaultdict(list), None
    for fields in logical_lines(path.read_text()):
        if fields[0] == ".subckt":
            current = fields[1]
            ports[current] = [field for field in fields[2:] if "=" not in field]
        elif fields[0] == ".ends":
            current = None
        elif current is not None and fields[0].startswith("x"):
            bodies[current].append(fields)
    if cell not in ports:
        raise NetlistError(f"{path} holds no .subckt {cell}")
    pins = {}
    for fields in bodies[cell]:
        nodes, model, _ = nodes_and_model(fields)
        if model in ports and len(ports[model]) == len(nodes):
            pins[fields[0]] = dict(zip(ports[model], nodes))
    return ports[cell], pins


# ----------------------------------------------------------------------------
# Magic output
# ----------------------------------------------------------------------------

def run_magic(gds, cell, workdir, rcfile):
    workdir.mkdir(parents=True, exist_ok=True)
    flat = f"{cell}_flat"
    script = workdir / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=Path(gds).resolve(), cell=cell, flat=flat))
    log = workdir / "magic.log"
    with log.open("w") as handle:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script.resolve())],
                       cwd=workdir, stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT)
    if "EXTRACTION DONE" not in log.read_text(errors="replace"):
        raise NetlistError(f"Magic did not finish, see {log}")
    return workdir / f"{flat}.spice", workdir / f"{flat}.ext"


def read_aliases(ext_path):
    """Every label of each node, keyed by any one of them."""
    parent = {}

    def find(name):
        parent.setdefault(name, name)
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    for line in Path(ext_path).read_text(errors="replace").splitlines():
        if line.startswith("node "):
            find(line.split('"')[1])
        elif line.startswith("equiv "):
            first, second = line.split('"')[1], line.split('"')[3]
            parent[find(first)] = find(second)
    groups = defaultdict(set)
    for name in list(parent):
        groups[find(name)].add(name)
    return {name.lower(): {alias.lower() for alias in groups[find(name)]} for name in parent}


def schematic_name(aliases, ports, pins):
    """The schematic net that a node's labels name, or None."""
    names = set()
    for alias in aliases:
        if alias in ports:
            names.add(alias)
        elif alias.count(".") == 1:
            instance, pin = alias.split(".")
            if pin in pins.get(instance, {}):
                names.add(pins[instance][pin])
    if len(names) > 1:
        raise NetlistError(f"one layout node carries the nets {', '.join(sorted(names))}")
    return names.pop() if names else None


# ----------------------------------------------------------------------------
# Merging
# ----------------------------------------------------------------------------

AREAS = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def merge_mos(devices):
    """Parallel fingers of equal size as one device with m.

    A finger whose source area is zero has its junctions drawn by the kit's
    wrapper from w and ng, so such fingers are merged only among themselves
    and keep their orientation; the others carry Magic's areas, which are
    summed and spread over the merged count."""
    groups = {}
    for drain, gate, source, bulk, model, parameters in devices:
        values = dict(parameter.split("=", 1) for parameter in parameters)
        count = number(values.pop("m", "1"))
        areas = {name: number(values.pop(name, "0")) for name in AREAS}
        size = tuple(sorted(values.items()))
        drawn = areas["as"] > 1e-50
        if drawn and source < drain:
            drain, source = source, drain
            areas = {"ad": areas["as"], "as": areas["ad"], "pd": areas["ps"], "ps": areas["pd"]}
        key = (model, drain, gate, source, bulk, size, drawn)
        group = groups.setdefault(key, {"m": 0.0, **{name: 0.0 for name in AREAS}})
        group["m"] += count
        for name in AREAS:
            group[name] += count * areas[name]
    merged = []
    for (model, drain, gate, source, bulk, size, drawn), group in groups.items():
        count = group["m"]
        parameters = [f"{name}={value}" for name, value in size]
        if drawn:
            parameters += [f"{name}={group[name] / count:.6g}" for name in AREAS]
        parameters.append(f"m={count:g}")
        merged.append((drain, gate, source, bulk, model, parameters))
    return merged


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def build(spice_path, ext_path, cell, ports, pins):
    aliases = read_aliases(ext_path)
    names = {}

    def rename(node):
        if node not in names:
            label = schematic_name(aliases.get(node, {node}), ports, pins)
            names[node] = label or "n_" + re.sub(r"[^a-z0-9_]", "_", node).strip("_")
        return names[node]

    mos, others, capacitors = [], [], defaultdict(float)
    for fields in logical_lines(Path(spice_path).read_text(errors="replace")):
        kind = fields[0][0]
        if kind == "x":
            nodes, model, parameters = nodes_and_model(fields)
            nodes = [rename(node) for node in nodes]
            if model.startswith("sg13_") and len(nodes) == 4:
                mos.append((*nodes, model, [p for p in parameters if not p.startswith("pre_layout")]))
            else:
                others.append((nodes, model, parameters))
        elif kind == "c":
            first, second = sorted((rename(fields[1]), rename(fields[2])))
            if first != second:
                capacitors[(first, second)] += number(fields[3])
        elif fields[0] not in (".subckt", ".ends", ".end"):
            raise NetlistError(f"unexpected line in Magic's netlist: {' '.join(fields)}")

    missing = [port for port in ports if port not in names.values()]
    if missing:
        raise NetlistError(f"the layout has no node for port {', '.join(missing)}")
    if not mos:
        raise NetlistError("Magic found no transistor")

    merged = merge_mos(mos)
    lines = [f"* {cell}, extracted by Magic, parallel fingers merged",
             f".subckt {cell} {' '.join(ports)}"]
    for k, (drain, gate, source, bulk, model, parameters) in enumerate(merged):
        lines.append(f"XM{k} {drain} {gate} {source} {bulk} {model} {' '.join(parameters)} pre_layout=0")
    for k, (nodes, model, parameters) in enumerate(others):
        lines.append(f"XD{k} {' '.join(nodes)} {model} {' '.join(parameters)}")
    for k, ((first, second), value) in enumerate(sorted(capacitors.items())):
        lines.append(f"CW{k} {first} {second} {value:.6g}")

    # cap-only nodes get a DC path, so that an operating point can be solved
    wired = {node for device in merged for node in device[:4]}
    wired |= {node for nodes, _, _ in others for node in nodes} | set(ports)
    floating = sorted({node for pair in capacitors for node in pair} - wired)
    for k, node in enumerate(floating):
        lines.append(f"RFLOAT{k} {node} 0 1e15")
    lines.append(f".ends {cell}")
    summary = {"devices": len(mos), "merged": len(merged), "capacitance_ff": sum(capacitors.values()) * 1e15}
    return "\n".join(lines) + "\n", summary


def main(argv=None):
    parser = argparse.ArgumentParser(description="Flat extraction of a drawn cell with merged fingers")
    parser.add_argument("gds")
    parser.add_argument("schematic")
    parser.add_argument("output")
    parser.add_argument("--cell", default="capwake_core")
    parser.add_argument("--rcfile", required=True)
    arguments = parser.parse_args(argv)
    output = Path(arguments.output)
    try:
        if not Path(arguments.gds).is_file():
            raise NetlistError(f"no layout {arguments.gds}")
        ports, pins = read_schematic(arguments.schematic, arguments.cell)
        spice, ext = run_magic(arguments.gds, arguments.cell, output.parent / "magic", arguments.rcfile)
        text, summary = build(spice, ext, arguments.cell, ports, pins)
    except NetlistError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    print(f"{output}: {summary['devices']} transistors merged into {summary['merged']}, "
          f"{summary['capacitance_ff']:.1f} fF of wiring")
    return 0


if __name__ == "__main__":
    sys.exit(main())
