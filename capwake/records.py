# ----------------------------------------------------------------------------
# records.py    Long records of the model at each corner
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import json
import math
import sys
from pathlib import Path

import numpy as np

from capwake import model
from capwake.model import ModelError

STEP         = 0.25e-6
SINE_HZ      = 1e3
SINE_CYCLES  = 4
STEP_PF      = (0.0, 1.0, 2.0, 3.0, 4.0, 5.0)
STEP_HOLD    = 1e-3
CORNERS      = ("tt", "slow_cold", "fast_hot")


def load_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no parameters file {path}")
    try:
        values = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: {error}") from None
    names = {field.name for field in dataclasses.fields(model.Parameters)}
    if not isinstance(values, dict) or set(values) - names:
        raise ModelError(f"{path} holds names that the model does not know")
    try:
        return model.Parameters(**{name: tuple(value) if isinstance(value, list) else value
                                   for name, value in values.items()})
    except TypeError as error:
        raise ModelError(f"{path}: {error}") from None


def find_parameters(folder):
    """parameters.json of each corner's run of the model bench."""
    found = {}
    for corner in CORNERS:
        paths = sorted(Path(folder).glob(f"**/{corner}/blocks/parameters.json"))
        if len(paths) != 1:
            raise ModelError(f"{folder} holds {len(paths)} model runs at {corner}, expected one")
        found[corner] = load_parameters(paths[0])
    return found


# ----------------------------------------------------------------------------
# 1 kHz sensor
# ----------------------------------------------------------------------------

def sine(p, seed=1):
    """Cx = 2.5 pF + 2.5 pF sin(2 pi 1 kHz t) for four cycles; the fit takes
    the last three, after the poles have settled."""
    time = np.arange(0, SINE_CYCLES / SINE_HZ, STEP)
    capacitance = 2.5e-12 + 2.5e-12 * np.sin(2 * math.pi * SINE_HZ * time)
    out = model.record(p, capacitance, STEP, seed)
    fit = time >= 1 / SINE_HZ
    phase = 2 * math.pi * SINE_HZ * time[fit]
    basis = np.column_stack([np.ones(phase.size)] + [f(n * phase) for n in range(1, 4)
                                                      for f in (np.sin, np.cos)])
    coefficients, *_ = np.linalg.lstsq(basis, out[fit], rcond=None)
    residue = out[fit] - basis @ coefficients
    amplitude = [math.hypot(coefficients[2 * n - 1], coefficients[2 * n]) for n in range(1, 4)]
    lag = -math.atan2(coefficients[2], coefficients[1])
    ideal = 0.5 * model.RF_DESIGN * p.clock_hz * p.vdd * 2.5e-12
    return time, capacitance, out, {
        "sine_amplitude_mv":   amplitude[0] * 1e3,
        "sine_gain_error_pct": (amplitude[0] / ideal - 1) * 100,
        "sine_lag_deg":        math.degrees(lag),
        "sine_harmonics_db":   20 * math.log10(math.hypot(*amplitude[1:]) / amplitude[0]),
        "sine_noise_uv_rms":   float(np.std(residue)) * 1e6,
    }


# ----------------------------------------------------------------------------
# 1 pF steps
# ----------------------------------------------------------------------------

def steps(p, seed=2):
    """Cx held at 0 to 5 pF in 1 pF steps for 1 ms each; each settled value is
    the mean of the last 100 us of its step."""
    count = int(round(STEP_HOLD / STEP))
    capacitance = np.repeat(np.array(STEP_PF) * 1e-12, count)
    time = np.arange(capacitance.size) * STEP
    out = model.record(p, capacitance, STEP, seed)
    tail = int(round(100e-6 / STEP))
    levels = np.array([out[(k + 1) * count - tail:(k + 1) * count].mean() for k in range(len(STEP_PF))])
    slope = (levels[-1] - levels[0]) / (STEP_PF[-1] - STEP_PF[0])
    line = levels[0] + slope * (np.array(STEP_PF) - STEP_PF[0])
    settle = []
    for k in range(1, len(STEP_PF)):
        segment = out[k * count:(k + 1) * count]
        outside = np.flatnonzero(np.abs(segment - levels[k]) > 1e-3)
        settle.append((outside[-1] + 1) * STEP if outside.size else 0.0)
    return time, capacitance, out, {
        "steps_sensitivity_mv_pf": slope * 1e3,
        "steps_linearity_pct":     float(np.max(np.abs(levels - line))) / 1.98 * 100,
        "steps_settle_1mv_us":     max(settle) * 1e6,
    }


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def plot(records, target):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    for name, title in (("sine", "1 kHz sensor, model"), ("steps", "1 pF steps held 1 ms, model")):
        figure, axes = pyplot.subplots(figsize=(6.4, 3.4), dpi=90)
        for corner, result in records.items():
            time, _, out, _ = result[name]
            axes.plot(time * 1e3, out, linewidth=0.8, label=corner)
        axes.set_xlabel("time (ms)")
        axes.set_ylabel("out (V)")
        axes.set_title(title)
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8)
        figure.tight_layout()
        figure.savefig(Path(target) / f"model_{name}.png")
        pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sine and step records of the model")
    parser.add_argument("runs", help="folder of the model bench's runs")
    parser.add_argument("--plots", help="folder for model_sine.png and model_steps.png")
    arguments = parser.parse_args(argv)
    try:
        records = {corner: {"sine": sine(p), "steps": steps(p)}
                   for corner, p in find_parameters(arguments.runs).items()}
    except ModelError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    for corner, result in records.items():
        for name in ("sine", "steps"):
            for figure, value in result[name][3].items():
                print(f"{corner} {figure} = {value:.6g}")
    if arguments.plots:
        plot(records, arguments.plots)
    return 0


if __name__ == "__main__":
    sys.exit(main())
