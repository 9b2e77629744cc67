# ----------------------------------------------------------------------------
# cost.py    Minutes of each bench in a signoff run, for doc/verification.rst
# ----------------------------------------------------------------------------

# signoff leaves one folder per run, with the command line written when the
# run starts (run.log.cmd, or command.log.cmd for a command bench) and the
# log closed when it ends (run.log, command.log).
# Each ngspice run is one thread, so with no more runs than cores the time
# between the two is the run's CPU time. A run folder without both files, or
# a bench with no run, is an error rather than a zero.

import argparse
import sys
from collections import defaultdict
from pathlib import Path


class CostError(Exception):
    pass


def run_seconds(folder):
    # a deck's run logs into run.log, a command bench's into command.log
    for log in ("run.log", "command.log"):
        start, end = folder / (log + ".cmd"), folder / log
        if start.is_file() and end.is_file():
            return end.stat().st_mtime - start.stat().st_mtime
    raise CostError(f"{folder} has neither run.log nor command.log with its .cmd")


def simulated_us(folder):
    """Last time point of the waveform a whole-macro deck writes, if any."""
    for data in sorted(folder.glob("*.dat")):
        lines = data.read_text().splitlines()
        if len(lines) < 2:
            raise CostError(f"{data} holds no waveform")
        return float(lines[-1].split()[0]) * 1e6
    return None


def benches(report):
    """Runs, simulated microseconds and CPU-minutes of each bench under report/."""
    table = defaultdict(lambda: [0, 0.0, 0.0])
    for folder in sorted(report.glob("**/spec/*/*")):
        if not folder.is_dir():
            continue
        # runs of a planted fault sit under faults/NAME/
        parts = folder.relative_to(report).parts
        where = " ".join(parts[:2]) + " " if parts[0] == "faults" else ""
        row = table[where + folder.parent.name]
        row[0] += 1
        row[1] += simulated_us(folder) or 0.0
        row[2] += run_seconds(folder) / 60
    if not table:
        raise CostError(f"no runs under {report}")
    return dict(table)


def main(argv=None):
    parser = argparse.ArgumentParser(description="minutes of each bench in signoff runs")
    parser.add_argument("reports", type=Path, nargs="+", help="build/signoff/NAME folders")
    args = parser.parse_args(argv)
    try:
        total = 0.0
        for report in args.reports:
            for name, (runs, microseconds, minutes) in sorted(benches(report).items()):
                total += minutes
                simulated = f"{microseconds:.0f}" if microseconds else "-"
                print(f"{report.name:14s} {name:34s} {runs:3d} runs {simulated:>6s} us {minutes:7.1f} min")
        print(f"{'':14s} {'all benches':34s} {'':8s} {'':9s} {total:7.1f} min")
    except CostError as error:
        print(error)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
