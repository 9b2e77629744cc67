# ----------------------------------------------------------------------------
# plots.py    Datasheet plots from a sign-off run
# ----------------------------------------------------------------------------

# Run by make plots. The PNGs that it writes into doc/ are committed.

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from capwake import measure, records
from capwake.blocks import FIGURE
from capwake.measure import MeasureError
from capwake.model import ModelError

import matplotlib
matplotlib.use("Agg")
from matplotlib import pyplot

CORNERS      = ("tt", "slow_cold", "fast_hot")
TEMPERATURES = (-40, 125)
TRANSFER_VDD = "3.3"
VSENSE       = {-1: 0.0, 1: 5.0}
LIMITS       = ROOT / "signoff" / "capwake.limits.toml"

SIZE    = (6.4, 3.4)
DPI     = 90
COLOURS = {"tt": "C0", "slow_cold": "C1", "fast_hot": "C2"}
PALETTE = 64
STYLES  = {-40: "-", 125: "--"}


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading the run
# ----------------------------------------------------------------------------



def printed_figures(folder):
    """name = value lines of a run's command.log or post.log."""
    logs = [folder / name for name in ("command.log", "post.log") if (folder / name).is_file()]
    if not logs:
        raise PlotError(f"{folder} has neither command.log nor post.log")
    figures = {}
    for log in logs:
        for line in log.read_text().splitlines():
            match = FIGURE.match(line)
            if not match:
                continue
            name = match.group(1).lower()
            try:
                value = float(match.group(2))
            except ValueError:
                raise PlotError(f"{log}: not a number: {line.strip()}") from None
            if not math.isfinite(value):
                raise PlotError(f"{log}: not a finite number: {line.strip()}")
            if name in figures and figures[name] != value:
                raise PlotError(f"{folder} prints {name} twice with different values")
            figures[name] = value
    return figures


def needed(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise PlotError(f"{where} prints no {', '.join(missing)}")
    return [figures[name] for name in names]


def point_name(cx):
    return "out_cx" + f"{cx:g}".replace(".", "p")


def read_transfer(run):
    """Out at each Cx for the six transfer runs, with the model's where printed."""
    levels = np.array(measure.TRANSFER_PF)
    names = [point_name(cx) for cx in levels]
    found = {}
    for corner in CORNERS:
        for temperature in TEMPERATURES:
            folder = run / "spec" / "transfer" / f"{corner}_temp_{temperature}_vdd_{TRANSFER_VDD}"
            if not folder.is_dir():
                raise PlotError(f"no transfer run {folder}")
            figures = printed_figures(folder)
            outputs = np.array(needed(figures, names, folder))
            modelled = None
            if all("model_" + name in figures for name in names):
                modelled = np.array([figures["model_" + name] for name in names])

            # the printed end-point figures must agree with the points
            error, slope = measure.endpoint_error(levels, outputs)
            if "linearity_pct" in figures and abs(error / measure.FULL_SCALE * 100 - figures["linearity_pct"]) > 2e-3:
                raise PlotError(f"{folder}: the points do not give the printed linearity_pct")
            if "sensitivity_mv_pf" in figures and abs(slope * 1e3 - figures["sensitivity_mv_pf"]) > 0.01:
                raise PlotError(f"{folder}: the points do not give the printed sensitivity_mv_pf")

            found[corner, temperature] = (outputs, modelled)
    return levels, found


def read_wake(run):
    """Waveform and printed figures of the wake runs at tt."""
    found = {}
    for vsense in VSENSE:
        folder = run / "spec" / "wake" / f"tt_vsense_{vsense}"
        try:
            columns = measure.load(folder / "wake.dat")
            time, out, ready = (measure.column(columns, name) for name in ("time", "out", "ready"))
            vdd = measure.constant(columns, "vdd")
            if measure.constant(columns, "vsense") != vsense:
                raise PlotError(f"{folder / 'wake.dat'} was not run at vsense = {vsense}")
        except MeasureError as error:
            raise PlotError(str(error)) from None
        ratio, settle_us, ready_us = needed(printed_figures(folder), ("fs_ratio", "settle_us", "ready_us"), folder)
        found[vsense] = {
            "time": time, "out": out, "ready": ready,
            "final": vdd / 2 + ratio * vdd * vsense,
            "twake": measure.constant(columns, "twake"),
            "stray_starts": [measure.constant(columns, name) for name in ("tbase", "texc")],
            "settle": settle_us * 1e-6, "ready_at": ready_us * 1e-6,
        }
    return found


def read_strays(run):
    """stray_exc and stray_sense in mV at each corner and vsense."""
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"no {path}")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise PlotError(f"{path} does not have the columns row,where,value,unit,netlist")
        rows = list(reader)
    found = {}
    for row in rows:
        if row["row"] not in ("stray_exc", "stray_sense"):
            continue
        match = re.fullmatch(r"(\w+) vsense=(-?1)", row["where"] or "")
        if not match or match.group(1) not in CORNERS or row["unit"] != "mV":
            raise PlotError(f"{path}: unexpected {row['row']} row: {row['where']}, {row['unit']}")
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise PlotError(f"{path}: {row['row']} at {row['where']} is not a number") from None
        key = (row["row"], match.group(1), int(match.group(2)))
        if not math.isfinite(value) or key in found:
            raise PlotError(f"{path}: {row['row']} at {row['where']} is repeated or not finite")
        found[key] = value
    missing = [f"{name} at {corner} vsense={vsense}" for name in ("stray_exc", "stray_sense")
               for corner in CORNERS for vsense in VSENSE if (name, corner, vsense) not in found]
    if missing:
        raise PlotError(f"{path} has no {', '.join(missing)}")
    return found


def stray_limit():
    """The stray rows' common bound, from the locked limits."""
    rows = {spec["name"]: spec for spec in tomllib.loads(LIMITS.read_text()).get("spec", [])}
    bounds = set()
    for name in ("stray_exc", "stray_sense"):
        if name not in rows or "max" not in rows[name] or rows[name].get("min") != -rows[name]["max"]:
            raise PlotError(f"{LIMITS} has no symmetric bound for {name}")
        bounds.add(rows[name]["max"])
    if len(bounds) != 1:
        raise PlotError(f"{LIMITS} bounds stray_exc and stray_sense differently")
    return bounds.pop()


def read_model(folder):
    """Sine and step records of the model at each corner."""
    try:
        return {corner: {"sine": records.sine(p), "steps": records.steps(p)}
                for corner, p in records.find_parameters(folder).items()}
    except ModelError as error:
        raise PlotError(str(error)) from None


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def new_figure(columns=1):
    figure, axes = pyplot.subplots(1, columns, figsize=SIZE, dpi=DPI)
    for each in np.atleast_1d(axes):
        each.grid(alpha=0.3)
        each.tick_params(labelsize=8)
    return figure, axes


def shrink(path):
    """A 64-colour palette keeps each plot near a quarter of its RGBA size."""
    with Image.open(path) as image:
        small = image.convert("RGB").quantize(colors=PALETTE, method=Image.Quantize.MEDIANCUT)
    small.save(path, optimize=True)


def save(figure, target, name):
    figure.tight_layout()
    figure.savefig(target / name, dpi=DPI)
    pyplot.close(figure)
    shrink(target / name)


def plot_transfer(levels, transfer, target):
    figure, axes = new_figure()
    for (corner, temperature), (outputs, modelled) in transfer.items():
        axes.plot(levels, outputs, STYLES[temperature], marker="o", markersize=3, linewidth=1,
                  color=COLOURS[corner], label=f"{corner}, {temperature} C")
        if modelled is not None:
            axes.plot(levels, modelled, "x", markersize=6, color=COLOURS[corner])
    if any(modelled is not None for _, modelled in transfer.values()):
        axes.plot([], [], "x", color="black", label="model")
    axes.set_xlabel("Cx (pF)", fontsize=9)
    axes.set_ylabel("out (V)", fontsize=9)
    axes.set_title("Transfer at 3.3 V", fontsize=10)
    axes.legend(fontsize=7, ncol=2)
    save(figure, target, "transfer.png")


def plot_linearity(levels, transfer, target):
    figure, axes = new_figure()
    for (corner, temperature), (outputs, _) in transfer.items():
        line = outputs[0] + (outputs[-1] - outputs[0]) * (levels - levels[0]) / (levels[-1] - levels[0])
        axes.plot(levels, (outputs - line) / measure.FULL_SCALE * 100, STYLES[temperature], marker="o",
                  markersize=3, linewidth=1, color=COLOURS[corner], label=f"{corner}, {temperature} C")
    axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xlabel("Cx (pF)", fontsize=9)
    axes.set_ylabel(f"from end-point line (% of {measure.FULL_SCALE:g} V)", fontsize=9)
    axes.set_title("Linearity at 3.3 V", fontsize=10)
    axes.legend(fontsize=7, ncol=2)
    save(figure, target, "linearity.png")


def plot_wake(wake, target):
    figure, (whole, detail) = new_figure(2)
    for vsense, run in wake.items():
        time = (run["time"] - run["twake"]) * 1e6
        label = f"Cx = {VSENSE[vsense]:g} pF"
        colour = "C0" if vsense < 0 else "C1"
        whole.plot(time, run["out"], linewidth=0.8, color=colour, label=f"out, {label}")
        late = time >= 0.5 * run["settle"] * 1e6
        detail.plot(time[late], (run["out"][late] - run["final"]) * 1e3, linewidth=0.8, color=colour, label=label)
        detail.axvline(run["settle"] * 1e6, color=colour, linewidth=0.6, linestyle=":")
    first = next(iter(wake.values()))
    whole.plot((first["time"] - first["twake"]) * 1e6, first["ready"], color="black", linewidth=0.8,
               linestyle="--", label="ready (dvdd)")

    # the wake runs add 10 pF on exc, then on sense, once the base window ends
    for start, text in zip(first["stray_starts"], ("+10 pF exc", "+10 pF sense")):
        at = (start - first["twake"]) * 1e6
        detail.axvline(at, color="tab:gray", linewidth=0.6)
        detail.text(at + 1, 2.3 * measure.SETTLE_BAND * 1e3, text, fontsize=6, va="top")

    # settling band and the rise of ready
    band = measure.SETTLE_BAND * 1e3
    detail.axhspan(-band, band, color="tab:gray", alpha=0.2, label=f"±{band:g} mV")
    detail.axvline(first["ready_at"] * 1e6, color="black", linewidth=0.8, linestyle="--", label="ready")
    detail.set_ylim(-2.5 * band, 2.5 * band)

    whole.set_xlabel("time from wake (us)", fontsize=9)
    whole.set_ylabel("V", fontsize=9)
    whole.set_title("Wake at tt", fontsize=10)
    whole.legend(fontsize=7)
    detail.set_xlabel("time from wake (us)", fontsize=9)
    detail.set_ylabel("out - settled value (mV)", fontsize=9)
    detail.set_title("Settling (dotted: settle time)", fontsize=10)
    detail.legend(fontsize=7)
    save(figure, target, "wake.png")


def plot_strays(strays, limit, target):
    figure, axes = new_figure()
    groups = [(corner, vsense) for corner in CORNERS for vsense in VSENSE]
    place = np.arange(len(groups))
    width = 0.38
    for offset, name, label in ((-width / 2, "stray_exc", "10 pF on exc"),
                                (width / 2, "stray_sense", "10 pF on sense")):
        axes.bar(place + offset, [strays[name, corner, vsense] for corner, vsense in groups], width, label=label)
    for bound in (-limit, limit):
        axes.axhline(bound, color="tab:red", linewidth=1, linestyle="--")
    axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xticks(place, [f"{corner}\nCx = {VSENSE[vsense]:g} pF" for corner, vsense in groups], fontsize=7)
    axes.set_ylim(-1.2 * limit, 1.2 * limit)
    axes.set_ylabel("shift of out (mV)", fontsize=9)
    axes.set_title(f"Stray shifts, limit ±{limit:g} mV", fontsize=10)
    axes.legend(fontsize=7)
    save(figure, target, "strays.png")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a finished sign-off run")
    parser.add_argument("--run", default="build/signoff/capwake", help="sign-off run folder")
    parser.add_argument("--model", help="folder of the model bench's runs (default: RUN/spec/model)")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNGs")
    arguments = parser.parse_args(argv)
    run, target = Path(arguments.run), Path(arguments.out)
    model = Path(arguments.model) if arguments.model else run / "spec" / "model"

    # every input is read before any PNG is written, so a failed run leaves
    # the committed plots as they were
    try:
        if not run.is_dir():
            raise PlotError(f"no sign-off run folder {run}")
        levels, transfer = read_transfer(run)
        wake = read_wake(run)
        strays = read_strays(run)
        limit = stray_limit()
        model_records = read_model(model)
    except (PlotError, MeasureError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    target.mkdir(parents=True, exist_ok=True)
    plot_transfer(levels, transfer, target)
    plot_linearity(levels, transfer, target)
    plot_wake(wake, target)
    plot_strays(strays, limit, target)
    records.plot(model_records, target)
    for name in ("model_sine.png", "model_steps.png"):
        shrink(target / name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
