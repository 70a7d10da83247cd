import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
WORK = ROOT / "build" / "flow"
DESIGN = "lucai_trim"


class FlowError(Exception):
    """A flow step or report that gives no figure."""


# REPORTS

def slack(text):
    """Worst setup and hold slack in ns from the log of one timing.tcl run."""
    problems = [line for line in text.splitlines() if line.startswith(("check:", "unannotated:", "Error"))]
    if problems:
        raise FlowError("; ".join(problems[:5]))
    found = {}
    for side, value in re.findall(r"(?m)^worst slack (max|min) (\S+)\s*$", text):
        if side in found:
            raise FlowError(f"worst {side} slack is reported twice")
        try:
            found[side] = float(value)
        except ValueError:
            raise FlowError(f"worst {side} slack reads '{value}'") from None
        if not math.isfinite(found[side]):
            raise FlowError(f"worst {side} slack is {value}, so no path is timed")
    for side in ("max", "min"):
        if side not in found:
            raise FlowError(f"no worst {side} slack in the timing log")
    return found["max"], found["min"]


def route_violations(path):
    """The detailed router's violation count from its metrics file."""
    path = Path(path)
    try:
        metrics = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"{path}: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if type(count) is not int or count < 0:
        raise FlowError(f"{path} holds no violation count")
    return count


def worst(by_corner):
    """The least of the values given for each corner."""
    if not by_corner:
        raise FlowError("no corner was timed")
    return min(by_corner.values())


def variables(text, names):
    """Values of the names from the output of ORFS's print-NAME targets."""
    found = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            found[name] = value.split()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise FlowError(f"the flow defines no {', '.join(missing)}")
    return found


# RUNS

def make(flow_home, *targets, log=None):
    command = ["make", "--no-print-directory", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", *targets]
    return subprocess.run(command, stdout=log or subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def corner_libraries(flow_home):
    done = make(flow_home, "print-CORNERS")
    if done.returncode:
        raise FlowError(f"make print-CORNERS failed:\n{done.stdout[-2000:]}")
    corners = variables(done.stdout, ["CORNERS"])["CORNERS"]
    names = [f"{corner.upper()}_LIB_FILES" for corner in corners]
    done = make(flow_home, *(f"print-{name}" for name in names))
    if done.returncode:
        raise FlowError(f"make print of the corner libraries failed:\n{done.stdout[-2000:]}")
    found = variables(done.stdout, names)
    return {corner: found[name] for corner, name in zip(corners, names)}


def time_corner(corner, libraries, results):
    environment = dict(os.environ, LUCAI_LIBERTY=" ".join(libraries), LUCAI_NETLIST=str(results / "6_final.v"),
                       LUCAI_SPEF=str(results / "6_final.spef"), LUCAI_SDC=str(SDC))
    for name in ("LUCAI_NETLIST", "LUCAI_SPEF"):
        if not Path(environment[name]).is_file():
            raise FlowError(f"{environment[name]} is missing")
    log = WORK / f"timing_{corner}.log"
    with open(log, "w") as output:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(TIMING)], env=environment,
                              stdout=output, stderr=subprocess.STDOUT)
    if done.returncode:
        raise FlowError(f"sta failed at the {corner} corner; see {log}")
    try:
        return slack(log.read_text(errors="replace"))
    except FlowError as error:
        raise FlowError(f"{corner} corner: {error}; see {log}") from None


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    try:
        for tool in ("make", "yosys", "openroad", "sta", "klayout"):
            if not shutil.which(tool):
                raise FlowError(f"{tool} is not on PATH")
        if not (flow_home / "Makefile").is_file():
            raise FlowError(f"no ORFS flow at {flow_home}")

        shutil.rmtree(WORK, ignore_errors=True)
        WORK.mkdir(parents=True)
        libraries = corner_libraries(flow_home)

        with open(WORK / "flow.log", "w") as log:
            done = make(flow_home, log=log)
        if done.returncode:
            tail = (WORK / "flow.log").read_text(errors="replace").splitlines()[-20:]
            raise FlowError("the flow failed:\n" + "\n".join(tail))

        results = WORK / "results" / "sky130hd" / DESIGN / "base"
        logs = WORK / "logs" / "sky130hd" / DESIGN / "base"
        violations = route_violations(logs / "5_2_route.json")
        setup, hold = {}, {}
        for corner, files in libraries.items():
            setup[corner], hold[corner] = time_corner(corner, files, results)
    except FlowError as error:
        print(f"Error: flow: {error}", file=sys.stderr)
        return 1

    for corner in libraries:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"setup_slack_ns = {worst(setup):.4f}")
    print(f"hold_slack_ns = {worst(hold):.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
