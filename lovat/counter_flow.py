"""counter_flow: rtl/counter.sv through ORFS on sky130hd (flow/config.mk), then its routed figures."""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
STAGES = Path("sky130hd") / "counter" / "base"
CORNERS = ("slow", "fast")
CORES = 2

SCENE = re.compile(r"^scene (\S+) (max|min)$")
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.M)
ROUTED = "[INFO DRT-0198] Complete detail routing."
MARKER = re.compile(r"^violation type:", re.M)


class FlowError(Exception):
    pass


def corner_slacks(text):
    """{(corner, "max" or "min"): [worst slack of each path group]} from flow/corners.tcl's report."""
    table, scene = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("---") or line.split() == ["Group", "Slack"]:
            continue
        found = SCENE.match(line)
        if found:
            scene = (found[1], found[2])
            if scene in table:
                raise FlowError(f"line {number}: scene {' '.join(scene)} given twice")
            table[scene] = []
            continue
        fields = line.split()
        if scene is None or len(fields) != 2:
            raise FlowError(f"line {number}: not a path group's slack: {line!r}")
        try:
            slack = float(fields[1])
        except ValueError:
            raise FlowError(f"line {number}: slack {fields[1]!r} is not a number") from None
        if not math.isfinite(slack):
            raise FlowError(f"line {number}: slack {fields[1]!r}")
        table[scene].append(slack)
    return table


def worst_slacks(text, corners=CORNERS):
    """(setup, hold): the worst max-delay and min-delay slack over every corner, in ns."""
    table = corner_slacks(text)
    for corner in corners:
        for check in ("max", "min"):
            if not table.get((corner, check)):
                raise FlowError(f"no {check}-delay slack at corner {corner}")
    setup = min(slack for corner in corners for slack in table[(corner, "max")])
    hold = min(slack for corner in corners for slack in table[(corner, "min")])
    return setup, hold


def route_violations(log_text, drc_text):
    """Violations left after the last detailed route: the router's log, held to its DRC report."""
    counts = list(VIOLATIONS.finditer(log_text))
    if not counts:
        raise FlowError("the route log gives no violation count")
    if log_text.rfind(ROUTED) < counts[-1].end():
        raise FlowError("the route log does not end its last detailed route")
    left = int(counts[-1][1])
    listed = len(MARKER.findall(drc_text))
    if listed != left:
        raise FlowError(f"the route log leaves {left} violations, its DRC report lists {listed}")
    return left


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def figures(work):
    """The three figures from a finished flow under work."""
    reports, logs = work / "reports" / STAGES, work / "logs" / STAGES
    setup, hold = worst_slacks(read(reports / "6_corners.rpt"))
    violations = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": violations}


def run_flow(work, log_path):
    """ORFS from synthesis to the final report; returns (wall, CPU) seconds."""
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder / STAGES, ignore_errors=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the ORFS Makefile")
    # an enclosing make's flags and overrides stay out of ORFS
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKEOVERRIDES", "MAKELEVEL")}
    command = ["make", f"--file={flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               "FLOW_VARIANT=base", f"NUM_CORES={CORES}"]
    before, start = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic()
    with open(log_path, "w") as log:
        flow = subprocess.Popen(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, start_new_session=True)
        status = flow.wait()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if status != 0:
        raise FlowError(f"the flow stopped with status {status} (log {log_path})")
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return time.monotonic() - start, cpu


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "counter_flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        wall, cpu = run_flow(work, work / "counter_flow.log")
        found = figures(work)
    except (FlowError, OSError) as problem:
        print(f"counter_flow failed: {problem}", file=sys.stderr)
        return 1
    print(f"counter_flow: {wall:.0f} s wall, {cpu:.0f} s CPU on {CORES} cores, in {work}", file=sys.stderr)
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"route_violations = {found['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
