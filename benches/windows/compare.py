# ----------------------------------------------------------------------------
# compare.py    Extrapolated short windows against long ones, outside CI
# ----------------------------------------------------------------------------

# Reads the long-window runs made from make_long.py's decks and reads each
# figure twice from the same waveform: once at the end of the long window,
# and once where the CI deck's shorter window would end, from the same
# start, with the same extrapolation. The difference is the error that the
# short window adds. The strays of the wake bench are switched at the long
# deck's times, so a short stray window is read from that switching on.

import argparse
import sys
from pathlib import Path

import numpy as np

from capwake import measure

TSTART = 13e-6
TAU = 8.9e-6
TAU_TYPICAL = 7.2e-6

# window lengths of the CI decks, in their tau
WAKE = (5.5, 2.5, 3.5)
TRANSFER = (3.5, 4.0, 4.0, 4.5, 4.0)
BASELINE = (3.0, 3.0)


def wake(path):
    columns = measure.load(path)
    time, out = columns["time"], columns["out"]
    base_end, exc_end = (columns[name][0] for name in ("tbase", "texc"))
    long = measure.wake(columns)
    short = dict(columns)
    short["tbase"] = np.full_like(time, TSTART + WAKE[0] * TAU)
    short["texc"] = np.full_like(time, base_end + WAKE[1] * TAU)
    short["tsense"] = np.full_like(time, exc_end + WAKE[2] * TAU)
    # the shifts are read against the base of the same window length
    quick = measure.wake(short)
    final, tau, _ = measure.settled(time, out, TSTART + WAKE[0] * TAU, 3e-6, TAU)
    exc = measure.settled(time, out, base_end + WAKE[1] * TAU, 3e-6, TAU, tau)[0]
    sense = measure.settled(time, out, exc_end + WAKE[2] * TAU, 3e-6, TAU, tau)[0]
    quick["exc_shift_mv"] = (exc - final) * 1e3
    quick["sense_shift_mv"] = (sense - final) * 1e3
    return {name: (long[name], quick[name]) for name in
            ("fs_ratio", "settle_us", "ripple_mvpp", "exc_shift_mv", "sense_shift_mv")}


def transfer(path):
    columns = measure.load(path)
    time, out = columns["time"], columns["out"]
    stops = [columns[f"stop{k}"][0] for k in range(1, 6)]
    levels = [columns[f"cx{k}"][0] for k in range(1, 6)]
    begins = [TSTART] + stops[:-1]
    long = [measure.settled(time, out, stop, 3e-6, TAU)[0] for stop in stops]
    quick = [measure.settled(time, out, begin + length * TAU, 3e-6, TAU)[0]
             for begin, length in zip(begins, TRANSFER)]
    order = np.argsort(levels)
    figures = {}
    for name, points in (("long", long), ("quick", quick)):
        error, slope = measure.endpoint_error(np.array(levels)[order], np.array(points)[order])
        figures[name] = (slope * 1e3, error / 1.98 * 100)
    return {"sensitivity_mv_pf": (figures["long"][0], figures["quick"][0]),
            "linearity_pct": (figures["long"][1], figures["quick"][1]),
            "largest_point_mv": (0.0, max(abs(a - b) for a, b in zip(long, quick)) * 1e3)}


def baseline(path):
    columns = measure.load(path)
    time, out = columns["time"], columns["out"]
    base_end, stray_end = columns["stop_base"][0], columns["stop_stray"][0]
    half = columns["vdd"][0] / 2
    read = lambda stop: measure.settled(time, out, stop, 3e-6, TAU_TYPICAL, TAU_TYPICAL)[0]
    long_base, long_stray = read(base_end), read(stray_end)
    quick_base, quick_stray = read(TSTART + BASELINE[0] * TAU_TYPICAL), read(base_end + BASELINE[1] * TAU_TYPICAL)
    return {"offset_mv": ((long_base - half) * 1e3, (quick_base - half) * 1e3),
            "sense_shift_mv": ((long_stray - long_base) * 1e3, (quick_stray - quick_base) * 1e3)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="short windows against long ones")
    parser.add_argument("runs", type=Path, nargs="+", help="--out folders of the long-window runs")
    args = parser.parse_args(argv)
    readers = {"wake_long": (wake, "wake.dat"), "transfer_long": (transfer, "transfer.dat"),
               "baseline_long": (baseline, "baseline.dat")}
    runs = [run for folder in args.runs for bench in readers for run in sorted((folder / "spec" / bench).glob("*"))]
    for run in runs:
        bench = run.parent.name
        reader, name = readers[bench]
        try:
            figures = reader(run / name)
        except measure.MeasureError as error:
            print(f"{bench} {run.name}: {error}")
            return 1
        print(f"{bench} {run.name}: " + ", ".join(
            f"{key} {long:.4g} -> {quick - long:+.3g}" for key, (long, quick) in figures.items()))
    if not runs:
        print("no long-window runs under " + ", ".join(str(folder) for folder in args.runs))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
