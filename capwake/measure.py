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


# ----------------------------------------------------------------------------
# Settled value from the tail
# ----------------------------------------------------------------------------

# Once the subtracter and filter poles have died, out settles as one
# exponential with tau = Rf·Cf, so three equal averages that end at stop fix
# its final value. Where a step is large, its own averages give tau; a small
# shift (a stray) is fitted with the tau of the large step before it in the
# same run, because the ratio of its steps is then mostly simulator noise,
# and a tail that moves less than QUIET is only held to the range of tau. A
# fit that would move the last average by more than MOVING is refused: the
# residue of the faster poles then outgrows the 1 mV that the transfer and
# the shifts can take (doc/verification.rst, section 2, holds the check
# against runs settled 1.6 to 2 times as long).
FIT_BLOCKS = 3
QUIET      = 0.2e-3
MOVING     = 100e-3
TAU_SPREAD = (0.55, 1.15)


def block_means(time, values, stop, span, count):
    return np.array([window(time, values, stop - (count - k) * span, stop - (count - k - 1) * span)[0]
                     for k in range(count)])


def tail_shape(time, stop, span, tau):
    """Unit tail exp(-(t - stop)/tau) and its mean over each fit block."""
    starts = stop - (FIT_BLOCKS - np.arange(FIT_BLOCKS)) * span
    means = tau / span * (np.exp(-(starts - stop) / tau) - np.exp(-(starts + span - stop) / tau))
    return np.exp(-(time - stop) / tau), means


def tail_tau(means, span, stop, tau_slowest):
    """Time constant of a tail from the ratio of its successive steps."""
    steps = np.diff(means)
    low, high = (factor * tau_slowest for factor in TAU_SPREAD)
    earlier = float(np.dot(steps[:-1], steps[:-1]))
    ratio = float(np.dot(steps[1:], steps[:-1])) / earlier if earlier > 0 else np.inf
    if abs(means[-1] - means[0]) <= QUIET:
        # a tail that has all but gone: its steps are noise, so tau is only
        # held to its range, and the fit moves the value by a few uV
        return min(max(-span / np.log(ratio), low), high) if 0 < ratio < 1 else high
    if not 0 < ratio < 1:
        raise MeasureError(f"out before {stop * 1e6:.2f} us is not a decaying tail "
                           f"(averages {', '.join(f'{mean:.5f}' for mean in means)} V)")
    tau = -span / np.log(ratio)
    if not low <= tau <= high:
        raise MeasureError(f"out before {stop * 1e6:.2f} us decays with {tau * 1e6:.2f} us, outside "
                           f"{low * 1e6:.2f} to {high * 1e6:.2f} us: the tail is not yet Rf·Cf alone")
    return tau


def settled(time, values, stop, span, tau_slowest, tau=None):
    """Final value of a tail that ends at stop, with its tau and the amplitude
    of the tail at stop. Without tau, the tail's own steps give it."""
    means = block_means(time, values, stop, span, FIT_BLOCKS)
    if tau is None:
        tau = tail_tau(means, span, stop, tau_slowest)
    _, shape = tail_shape(time, stop, span, tau)
    (final, amplitude), *_ = np.linalg.lstsq(np.column_stack([np.ones(FIT_BLOCKS), shape]), means, rcond=None)
    if abs(final - means[-1]) > MOVING:
        raise MeasureError(f"out before {stop * 1e6:.2f} us is still {abs(final - means[-1]) * 1e3:.1f} mV "
                           f"from its final value, more than {MOVING * 1e3:.0f} mV")
    return float(final), float(tau), float(amplitude)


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
    fit_span = constant(columns, "tfit")
    tau_slowest = constant(columns, "tau")
    base_end, exc_end, sense_end = (constant(columns, name) for name in ("tbase", "texc", "tsense"))
    if not base_end < exc_end < sense_end:
        raise MeasureError("the wake windows are out of order")
    if vsense == 0:
        raise MeasureError("fs_ratio needs a nonzero vsense")

    final, tau, amplitude = settled(time, out, base_end, fit_span, tau_slowest)
    before = time <= base_end

    # ripple about the fitted tail, which still moves in the last average
    inside = (time >= base_end - span) & before
    trend = amplitude * tail_shape(time[inside], base_end, fit_span, tau)[0]
    ripple = np.ptp(out[inside] - trend)

    # A run whose window ends before out is inside the band takes the time at
    # which the fitted tail, with half the ripple on it, enters the band.
    reach = abs(amplitude) + ripple / 2
    if reach < SETTLE_BAND:
        settled_at = settle_time(time[before], out[before], final, SETTLE_BAND)
    elif ripple / 2 < SETTLE_BAND:
        settled_at = base_end + tau * np.log(abs(amplitude) / (SETTLE_BAND - ripple / 2))
    else:
        raise MeasureError(f"the ripple of {ripple * 1e3:.1f} mV leaves out outside its settling band")

    current, _, _ = window(time, column(columns, "iavdd"), base_end - span, base_end)
    ready = first_rise(time, column(columns, "ready"), 0.5 * constant(columns, "vddl"))
    exc = settled(time, out, exc_end, fit_span, tau_slowest, tau)[0]
    sense = settled(time, out, sense_end, fit_span, tau_slowest, tau)[0]
    return {
        "fs_ratio":        (final - vdd / 2) / (vdd * vsense),
        "settle_us":       (settled_at - twake) * 1e6,
        "ripple_mvpp":     ripple * 1e3,
        "ready_us":        (ready - twake) * 1e6,
        "ready_margin_us": (ready - settled_at) * 1e6,
        "power_mw":        -current * vdd * 1e3,
        "exc_shift_mv":    (exc - final) * 1e3,
        "sense_shift_mv":  (sense - final) * 1e3,
    }


TRANSFER_PF = (0.0, 1.25, 2.5, 3.75, 5.0)


def transfer(columns):
    time = column(columns, "time")
    out = column(columns, "out")
    points = sorted((constant(columns, f"cx{k}"), constant(columns, f"stop{k}")) for k in range(1, 6))
    levels = [cx for cx, _ in points]
    if not np.allclose(levels, TRANSFER_PF):
        raise MeasureError(f"the transfer steps Cx through {levels} pF, expected {list(TRANSFER_PF)}")
    fit_span = constant(columns, "tfit")
    tau_slowest = constant(columns, "tau")
    outputs = [settled(time, out, stop, fit_span, tau_slowest)[0] for _, stop in points]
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
    fit_span = constant(columns, "tfit")
    tau = constant(columns, "tau")
    base, stray = (settled(time, out, constant(columns, name), fit_span, tau, tau)[0]
                   for name in ("stop_base", "stop_stray"))
    return {"offset_mv": (base - constant(columns, "vdd") / 2) * 1e3, "sense_shift_mv": (stray - base) * 1e3}


def sleep(columns):
    time = column(columns, "time")
    span = constant(columns, "tavg")
    avdd, _, _ = window(time, column(columns, "iavdd"), time[-1] - span, time[-1])
    dvdd, _, _ = window(time, column(columns, "idvdd"), time[-1] - span, time[-1])
    return {"current_ua": -avdd * 1e6, "logic_na": -dvdd * 1e9}


BENCHES = {"wake": wake, "transfer": transfer, "baseline": baseline, "sleep": sleep}


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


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
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
