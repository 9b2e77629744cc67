# ----------------------------------------------------------------------------
# measure.py    Figures of the whole-macro benches from their waveforms
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Waveform file
# ----------------------------------------------------------------------------

def load(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    columns = dict(zip(names, data.T))
    if "time" not in columns or np.any(np.diff(columns["time"]) < 0):
        raise MeasureError(f"{path} has no rising time column")
    return columns


def column(columns, name):
    if name not in columns:
        raise MeasureError(f"the waveform has no column {name}")
    return columns[name]


def constant(columns, name):
    values = column(columns, name)
    if np.ptp(values) > 1e-12 * max(1.0, abs(values[0])):
        raise MeasureError(f"column {name} should be constant")
    return float(values[0])


# ----------------------------------------------------------------------------
# Basic measures
# ----------------------------------------------------------------------------

def window(time, values, start, stop):
    """Time-weighted mean, minimum and maximum over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    trace = np.interp(grid, time, values)
    mean = np.trapezoid(trace, grid) / (stop - start)
    return float(mean), float(trace.min()), float(trace.max())


def first_rise(time, values, level):
    """Time at which values first rise through level, interpolated."""
    above = values >= level
    edges = np.flatnonzero(~above[:-1] & above[1:])
    if edges.size == 0:
        raise MeasureError(f"the signal never rises through {level:g}")
    k = edges[0]
    return float(time[k] + (level - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k]))


def settle_time(time, values, final, band):
    """Last time at which values leave the band final +- band, interpolated."""
    outside = np.abs(values - final) > band
    if outside[-1]:
        raise MeasureError("the signal ends outside its settling band")
    if not outside.any():
        return float(time[0])
    k = np.flatnonzero(outside)[-1]
    edge = final + band if values[k] > final else final - band
    return float(time[k] + (edge - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k]))


def endpoint_error(levels, outputs):
    """Largest distance of the outputs from the line through the end points."""
    levels = np.asarray(levels, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if levels.size < 3 or levels.size != outputs.size or levels[-1] == levels[0]:
        raise MeasureError("the transfer needs three or more distinct points")
    slope = (outputs[-1] - outputs[0]) / (levels[-1] - levels[0])
    line = outputs[0] + slope * (levels - levels[0])
    return float(np.max(np.abs(outputs - line))), float(slope)


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

FULL_SCALE = 1.98
SETTLE_BAND = 10e-3


def wake(columns):
    time = column(columns, "time")
    out = column(columns, "out")
    vdd = constant(columns, "vdd")
    vsense = constant(columns, "vsense")
    twake = constant(columns, "twake")
    span = constant(columns, "tavg")
    base_end, exc_end, sense_end = (constant(columns, name) for name in ("tbase", "texc", "tsense"))
    if not base_end < exc_end < sense_end:
        raise MeasureError("the wake windows are out of order")

    final, low, high = window(time, out, base_end - span, base_end)
    current, _, _ = window(time, column(columns, "iavdd"), base_end - span, base_end)
    before = time <= base_end
    settled = settle_time(time[before], out[before], final, SETTLE_BAND)
    ready = first_rise(time, column(columns, "ready"), 0.5 * constant(columns, "vddl"))
    exc, _, _ = window(time, out, exc_end - span, exc_end)
    sense, _, _ = window(time, out, sense_end - span, sense_end)
    if vsense == 0:
        raise MeasureError("fs_ratio needs a nonzero vsense")
    return {
        "fs_ratio":        (final - vdd / 2) / (vdd * vsense),
        "settle_us":       (settled - twake) * 1e6,
        "ripple_mvpp":     (high - low) * 1e3,
        "ready_us":        (ready - twake) * 1e6,
        "ready_margin_us": (ready - settled) * 1e6,
        "power_mw":        -current * vdd * 1e3,
        "exc_shift_mv":    (exc - final) * 1e3,
        "sense_shift_mv":  (sense - final) * 1e3,
    }


TRANSFER_PF = (0.0, 1.25, 2.5, 3.75, 5.0)


def transfer(columns):
    time = column(columns, "time")
    out = column(columns, "out")
    span = constant(columns, "tavg")
    points = sorted((constant(columns, f"cx{k}"), constant(columns, f"stop{k}")) for k in range(1, 6))
    levels = [cx for cx, _ in points]
    if not np.allclose(levels, TRANSFER_PF):
        raise MeasureError(f"the transfer steps Cx through {levels} pF, expected {list(TRANSFER_PF)}")
    outputs = [window(time, out, stop - span, stop)[0] for _, stop in points]
    error, slope = endpoint_error(levels, outputs)
    figures = {
        "sensitivity_mv_pf": slope * 1e3,
        "linearity_pct":     error / FULL_SCALE * 100,
    }
    for cx, value in zip(levels, outputs):
        figures["out_cx" + f"{cx:g}".replace(".", "p")] = value
    return figures


def baseline(columns):
    time = column(columns, "time")
    out = column(columns, "out")
    span = constant(columns, "tavg")
    base, stray = (window(time, out, stop - span, stop)[0]
                   for stop in (constant(columns, name) for name in ("stop_base", "stop_stray")))
    return {"offset_mv": (base - constant(columns, "vdd") / 2) * 1e3, "sense_shift_mv": (stray - base) * 1e3}


def sleep(columns):
    time = column(columns, "time")
    span = constant(columns, "tavg")
    avdd, _, _ = window(time, column(columns, "iavdd"), time[-1] - span, time[-1])
    dvdd, _, _ = window(time, column(columns, "idvdd"), time[-1] - span, time[-1])
    return {"current_ua": -avdd * 1e6, "logic_na": -dvdd * 1e9}


BENCHES = {"wake": wake, "transfer": transfer, "baseline": baseline, "sleep": sleep}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a capwake bench run")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    try:
        figures = BENCHES[arguments.bench](load(Path(arguments.dir) / f"{arguments.bench}.dat"))
    except MeasureError as error:
        print(f"measure {arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
