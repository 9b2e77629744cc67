# ----------------------------------------------------------------------------
# bench.py    Transfer and model benches, with the model's block runs
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from capwake import blocks, measure, model
from capwake.blocks import ROOT, BlockError

FIXTURE = ROOT / "benches" / "fixture.inc"
TRANSFER_DECK = ROOT / "benches" / "transfer.sp"
CURRENT_DECK = ROOT / "benches" / "model" / "current.sp"


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Decks as signoff composes them
# ----------------------------------------------------------------------------

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


def defined_subcircuits(text):
    return {fields[1] for fields in (line.lower().split() for line in text.splitlines())
            if len(fields) > 1 and fields[0] == ".subckt"}


def expand(text, listed, depth=0):
    """Deck text with $ROOT resolved and every include inlined, except files
    that only hold cells which the netlist brings."""
    if depth > 5:
        raise BenchError("includes nest too deep")
    lines = []
    for line in text.replace("$ROOT", str(ROOT)).splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        path = Path(match.group(1).strip("'\""))
        if not path.is_file():
            raise BenchError(f"no include file {path}")
        body = path.read_text()
        cells = defined_subcircuits(body)
        if cells and cells <= listed:
            lines.append(f"* {path.name}: cells from the sign-off netlist")
            continue
        if cells & listed:
            raise BenchError(f"{path} mixes listed cells with others")
        lines.append(f"* {path.name}")
        lines.append(expand(body, listed, depth + 1))
    return "\n".join(lines)


def compose(deck, header, netlist):
    title, _, body = Path(deck).read_text().partition("\n")
    listed = defined_subcircuits(Path(netlist).read_text())
    return f"{title}\n.include {header}\n.include {netlist}\n{expand(body, listed)}\n"


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    header, netlist, workdir = (Path(os.environ[name]).resolve() for name in names[:3])
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"no file {path}")
    return header, netlist, workdir, float(os.environ["SIGNOFF_VDD"])


def resistance(curve):
    """Resistance from the slope of a resistor's I-V sweep."""
    volts, amperes = curve
    slope = np.polyfit(volts, amperes, 1)[0]
    if not slope > 0:
        raise BlockError("a resistor sweep has no positive slope")
    return 1 / slope


def sense_pad():
    """The fixture's pad capacitance on the sense pin."""
    for line in FIXTURE.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == "cpad_sense":
            return parse_value(fields[3])
    raise BenchError(f"{FIXTURE} has no cpad_sense")


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def parse_value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise BenchError(f"not a value: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def sense_wiring(netlist):
    """Capacitance from the core's sense net to every other net but ref, as
    extracted; the transistors' junctions are not in it."""
    ports, bodies = blocks.subcircuits(Path(netlist).read_text())
    total = 0.0
    for fields in bodies.get("capwake_core", []):
        if fields[0].startswith("c") and "sense" in fields[1:3] and "ref" not in fields[1:3]:
            total += parse_value(fields[3])
    return total


def characterise(header, netlist, workdir, vdd):
    """Model parameters at this corner, from the block runs."""
    workdir = Path(workdir) / "blocks"
    passives = blocks.passives(netlist, header, workdir)
    opamp = blocks.run(compose(blocks.DECKS / "opamp.sp", header, netlist), "opamp", workdir)
    held = blocks.run(compose(blocks.DECKS / "held.sp", header, netlist), "held", workdir)
    levels, errors = blocks.read_error(workdir / "opamp_error.txt")
    for name in ("gbw_hz",):
        if name not in opamp:
            raise BlockError(f"the opamp run printed no {name}")
    for name in ("vcm_v", "vcmx_v", "out1_v", "out2_v", "out_v", "onoise_v"):
        if name not in held:
            raise BlockError(f"the held run printed no {name}")

    vcm = held["vcm_v"]
    partial = model.Parameters(
        vdd=vdd,
        rf1=resistance(passives["rf1"]), rf2=resistance(passives["rf2"]),
        cf1=passives["cf1"], cf2=passives["cf2"], cs=passives["cs"],
        r1n=resistance(passives["r1n"]), r2n=resistance(passives["r2n"]),
        r1p=resistance(passives["r1p"]), r2p=resistance(passives["r2p"]),
        c2n=passives["c2n"], c_tap=passives["ctap"],
        c_stray=sense_pad() + sense_wiring(netlist),
        vcm=vcm, vcmx=held["vcmx_v"], vos1=held["out1_v"] - vcm, vos2=held["out2_v"] - vcm,
        vos_sub=0.0, gbw_hz=opamp["gbw_hz"], error_levels=tuple(levels), error_volts=tuple(errors),
        onoise_v=held["onoise_v"])

    # the held run's out, less what the two TIA offsets give through the
    # subtracter, is its own offset times its noise gain
    g, g_reference = model.gain(partial), model.reference_gain(partial)
    rest = held["out_v"] - vcm - g_reference * partial.vos2 + g * partial.vos1
    parameters = dataclasses.replace(partial, vos_sub=rest / (1 + g))

    # kept with the run, for the records and plots made after sign-off
    (workdir / "parameters.json").write_text(json.dumps(dataclasses.asdict(parameters), indent=1) + "\n")
    return parameters


def model_figures(p):
    """What the model says at this corner, as bench figures."""
    figures = {
        "model_sensitivity_mv_pf": model.sensitivity(p) * 1e-9,
        "model_offset_mv":         (model.settled(p.cs, p) - p.vdd / 2) * 1e3,
        "model_ripple_mvpp":       max(model.ripple(cx, p) for cx in (0.0, 5e-12)) * 1e3,
        "model_settle_us":         max(model.settle_time(cx, p) for cx in (0.0, 5e-12)) * 1e6,
        "model_noise_ff_rms":      model.input_noise_ff(p),
        "model_rf_kohm":           0.5 * (p.rf1 + p.rf2) * 1e-3,
        "model_cs_pf":             p.cs * 1e12,
        "model_cf_pf":             0.5 * (p.cf1 + p.cf2) * 1e12,
        "model_gbw_mhz":           p.gbw_hz * 1e-6,
    }
    return figures


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def transfer_bench():
    header, netlist, workdir, vdd = environment()
    parameters = characterise(header, netlist, workdir, vdd)
    blocks.run(compose(TRANSFER_DECK, header, netlist), "transfer", workdir)
    figures = measure.transfer(measure.load(workdir / "transfer.dat"))
    differences = []
    for cx in measure.TRANSFER_PF:
        key = "out_cx" + f"{cx:g}".replace(".", "p")
        predicted = model.settled(cx * 1e-12, parameters)
        figures["model_" + key] = predicted
        differences.append(abs(predicted - figures[key]))
    figures["model_agreement_mv"] = max(differences) * 1e3
    figures.update(model_figures(parameters))
    return figures


def model_bench():
    header, netlist, workdir, vdd = environment()
    parameters = characterise(header, netlist, workdir, vdd)
    currents = blocks.run(compose(CURRENT_DECK, header, netlist), "current", workdir)
    for name in ("start_ua", "running_ua", "sleep_ua"):
        if name not in currents:
            raise BlockError(f"the current run printed no {name}")
    figures = model_figures(parameters)
    figures.update(currents)
    figures["average_current_ua"] = model.average_current(
        currents["start_ua"], currents["running_ua"], currents["sleep_ua"], parameters.clock_hz)
    return figures


BENCHES = {"transfer": transfer_bench, "model": model_bench}


def main(argv=None):
    parser = argparse.ArgumentParser(description="capwake benches that run the model")
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args(argv)
    try:
        figures = BENCHES[arguments.bench]()
    except (BenchError, BlockError, measure.MeasureError, model.ModelError) as error:
        print(f"bench {arguments.bench}: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
