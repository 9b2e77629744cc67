# ----------------------------------------------------------------------------
# compare.py    Extrapolated short windows against long ones, outside CI
# ----------------------------------------------------------------------------

# Reads the long-window runs made from make_long.py's decks and reads each
# figure twice from the same waveform, with capwake.measure: once at the
# ends of the long windows, and once where the CI deck's shorter windows
# would end, each from the same start. The difference is the error that the
# short windows add. The strays and Cx steps happen at the long deck's
# times, so each short window is counted from that step on.

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from capwake import measure

BENCHES = Path(__file__).resolve().parent.parent
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class DeckError(Exception):
    pass


def params(name):
    """The .param lines of a deck in benches/, as written."""
    text = (BENCHES / name).read_text()
    return dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(.+?)\s*$", text, flags=re.M))


def seconds(text):
    match = re.fullmatch(r"([0-9.]+)([fpnum]?)", text)
    if not match:
        raise DeckError(f"not a time: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def lengths(deck, names):
    """Window lengths of a CI deck, each written {START + N*TAU}, in units of TAU."""
    found = params(deck)
    result = []
    for name in names:
        match = re.fullmatch(r"\{\s*\w+\s*\+\s*([0-9.]+)\s*\*\s*\w+\s*\}", found.get(name, ""))
        if not match:
            raise DeckError(f"benches/{deck}: .param {name} is not of the form {{START + N*TAU}}")
        result.append(float(match.group(1)))
    return tuple(result)


# The start of the first window (precharge released) as the fixture sets it
# from the decks' wake time, and the window lengths of the CI decks; the
# decks are read, so that this check follows them.
FIXTURE = params("fixture.inc")
START_AFTER_WAKE = re.fullmatch(r"\{\s*twake\s*\+\s*(\S+?)\s*\}", FIXTURE["tstart"])
if not START_AFTER_WAKE:
    raise DeckError("benches/fixture.inc: tstart is not of the form {twake + T}")
TSTART = seconds(params("wake.sp")["twake"]) + seconds(START_AFTER_WAKE.group(1))
WAKE = lengths("wake.sp", ("tbase", "texc", "tsense"))
TRANSFER = lengths("transfer.sp", ("stop1", "stop2", "stop3", "stop4", "stop5"))
BASELINE = lengths("baseline.sp", ("stop_base", "stop_stray"))


def moved(columns, ends):
    """The columns with the named window ends moved to the CI deck's."""
    short = dict(columns)
    for name, end in ends.items():
        short[name] = np.full_like(columns["time"], end)
    return short


def wake(path):
    columns = measure.load(path)
    tau = columns["tau"][0]
    base_end, exc_end = (columns[name][0] for name in ("tbase", "texc"))
    # each shift is read against the base of the same, shorter run
    ends = {"tbase": TSTART + WAKE[0] * tau, "texc": base_end + WAKE[1] * tau, "tsense": exc_end + WAKE[2] * tau}
    long, quick = measure.wake(columns), measure.wake(moved(columns, ends))
    return {name: (long[name], quick[name]) for name in
            ("fs_ratio", "settle_us", "ripple_mvpp", "exc_shift_mv", "sense_shift_mv")}


def transfer(path):
    columns = measure.load(path)
    tau = columns["tau"][0]
    names = [f"stop{k}" for k in range(1, 6)]
    begins = [TSTART] + [columns[name][0] for name in names[:-1]]
    ends = {name: begin + length * tau for name, begin, length in zip(names, begins, TRANSFER)}
    long, quick = measure.transfer(columns), measure.transfer(moved(columns, ends))
    return {name: (long[name], quick[name]) for name in long}


def baseline(path):
    columns = measure.load(path)
    tau = columns["tau"][0]
    ends = {"stop_base": TSTART + BASELINE[0] * tau,
            "stop_stray": columns["stop_base"][0] + BASELINE[1] * tau}
    long, quick = measure.baseline(columns), measure.baseline(moved(columns, ends))
    return {name: (long[name], quick[name]) for name in long}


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
