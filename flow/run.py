#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run.py    Sequencer through the stock ORFS flow
# ----------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
STAGE = "ihp-sg13g2/sequencer/base"

# the Liberty corners of CORNERS in config.mk
LIBERTY = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lib"
CORNERS = {
    "slow": LIBERTY / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": LIBERTY / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


def run(command, log, **options):
    log.write(f"\n$ {' '.join(str(word) for word in command)}\n")
    log.flush()
    status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, **options).returncode
    if status != 0:
        raise FlowError(f"{Path(command[0]).name} exited with {status}, see {log.name}")


def flow_environment():
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    environment["FLOW_HOME"] = str(FLOW_HOME)

    # yosys-abc keeps its scratch files under TMPDIR
    environment["TMPDIR"] = "/tmp"
    return environment


def read_json(path, keys):
    try:
        metrics = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}")
    missing = [key for key in keys if key not in metrics]
    if missing:
        raise FlowError(f"{path} lacks {', '.join(missing)}")
    return [metrics[key] for key in keys]


def number(name, text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise FlowError(f"{name} is not a number: {text!r}")
    if not math.isfinite(value):
        raise FlowError(f"{name} is not finite: {text!r}")
    return value


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

# Every run starts empty, so that no report of an earlier run can be read.
# The flow's make lvs is not used: as installed here the platform names no
# LVS deck, so it compares nothing and still exits 0.
def run_flow(work, log):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    run(["make", "-C", str(work), "-f", str(FLOW_HOME / "Makefile"),
         f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}", "finish"],
        log, env=flow_environment())


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Timing and leakage are read in one openroad session per corner with only
# that corner's Liberty loaded, as sign-off judges, on 6_final.odb and the
# flow's own 6_final.spef. That SPEF is extracted at nominal RC.
def corner_figures(work, corner, liberty, log):
    reports = work / "reports" / STAGE
    environment = flow_environment()
    environment.update(FLOW_LIBERTY=str(liberty), FLOW_RESULTS=str(work / "results" / STAGE),
                       FLOW_SDC=str(ROOT / "flow" / "constraint.sdc"),
                       FLOW_REPORT=str(reports / f"power_{corner}.rpt"))
    output = reports / f"sta_{corner}.log"
    with open(output, "w") as session:
        run(["openroad", "-no_init", "-exit", str(ROOT / "flow" / "corner_sta.tcl")],
            session, env=environment)
    log.write(output.read_text())

    figures = dict(re.findall(r"^(setup_slack_ns|hold_slack_ns|leakage_nw) = (\S+)$",
                              output.read_text(), re.MULTILINE))
    for name in ("setup_slack_ns", "hold_slack_ns", "leakage_nw"):
        if name not in figures:
            raise FlowError(f"no {name} at the {corner} corner in {output}")
    return {name: number(f"{corner} {name}", text) for name, text in figures.items()}


def route_violations(work):
    drc, antenna = read_json(work / "logs" / STAGE / "5_2_route.json",
                             ["detailedroute__route__drc_errors",
                              "detailedroute__antenna__violating__nets"])
    return int(number("drc_errors", drc)) + int(number("antenna nets", antenna))


def design_size(work, log):
    cells, die = read_json(work / "logs" / STAGE / "6_report.json",
                           ["finish__design__instance__count__stdcell",
                            "finish__design__die__area"])
    log.write(f"\ncells = {cells}\ndie_area_um2 = {die}\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow" / "orfs")
    parser.add_argument("--log", type=Path, default=ROOT / "build" / "flow" / "flow.log")
    arguments = parser.parse_args()
    work = arguments.work.resolve()
    arguments.log.parent.mkdir(parents=True, exist_ok=True)

    with open(arguments.log, "w") as log:
        try:
            run_flow(work, log)
            corners = {corner: corner_figures(work, corner, liberty, log)
                       for corner, liberty in CORNERS.items()}
            violations = route_violations(work)
            design_size(work, log)
        except FlowError as error:
            log.write(f"\nerror: {error}\n")
            print(f"flow: {error}", file=sys.stderr)
            return 1

    print(f"setup_slack_ns = {min(figures['setup_slack_ns'] for figures in corners.values()):.4f}")
    print(f"hold_slack_ns = {min(figures['hold_slack_ns'] for figures in corners.values()):.4f}")
    print(f"violations = {violations}")
    print(f"leakage_nw = {corners['slow']['leakage_nw']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
