#!/usr/bin/env python3
# Controller RTL to routed layout

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
PROJECT_DIR = FLOW_DIR.parent
WORK_HOME = PROJECT_DIR / "build" / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PLATFORM = "ihp-sg13g2"
DESIGN = "controller"
STEPS = ["synth", "floorplan", "place", "cts", "route"]
LIBERTY_DIR = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"

# Setup at the slow corner, hold at the fast one, one corner in each session
CORNERS = [
    ("setup_slack_ns", "slow", "max", LIBERTY_DIR / "sg13g2_stdcell_slow_1p08V_125C.lib"),
    ("hold_slack_ns", "fast", "min", LIBERTY_DIR / "sg13g2_stdcell_fast_1p32V_m40C.lib"),
]


class FlowError(Exception):
    pass


def log(message):
    print(f"flow: {message}", flush=True)


def run_logged(command, log_path, env):
    with open(log_path, "w") as log_file:
        result = subprocess.run(command, stdout=log_file, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log_path}\n" + "\n".join(tail))


def flow_env():
    env = dict(os.environ)

    # Keep the calling make's flags and jobserver away from the flow's own make
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        env.pop(name, None)
    env["FLOW_HOME"] = str(FLOW_HOME)
    env["PDK_ROOT"] = str(PDK_ROOT)
    return env


def run_flow(env):
    config = FLOW_DIR / "config.mk"
    for step in STEPS:
        log(f"{step} ...")
        start = time.monotonic()
        command = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={config}", f"WORK_HOME={WORK_HOME}", step]
        run_logged(command, WORK_HOME / f"{step}.log", env)
        log(f"{step} done in {time.monotonic() - start:.0f} s")


def read_slack(name, corner, check, liberty, env):
    results = WORK_HOME / "results" / PLATFORM / DESIGN / "base"
    env = dict(env)
    env.update({
        "TIMING_LIBERTY": str(liberty),
        "TIMING_ODB": str(results / "5_route.odb"),
        "TIMING_SPEF": str(WORK_HOME / f"timing_{corner}.spef"),
        "TIMING_REPORT": str(WORK_HOME / f"timing_{corner}.rpt"),
        "TIMING_CHECK": check,
        "CONTROLLER_SDC": str(FLOW_DIR / "constraint.sdc"),
        "RCX_RULES": str(FLOW_HOME / "platforms" / PLATFORM / "rcx_patterns.rules"),
    })
    if not liberty.is_file():
        raise FlowError(f"missing Liberty file {liberty}")

    log(f"timing {check} at the {corner} corner ...")
    log_path = WORK_HOME / f"timing_{corner}.log"
    run_logged(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW_DIR / "timing.tcl")], log_path, env)
    found = re.findall(r"^worst_slack_ns = (\S+)$", log_path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"no worst slack in {log_path}")
    slack = float(found[0])

    # An unconstrained design reports an infinite slack
    if not abs(slack) < 1e3:
        raise FlowError(f"{name} reads {found[0]}: no constrained path at the {corner} corner")
    return slack


def read_route_violations():
    # Count the markers of the detailed router's last DRC report; every marker opens with 'violation type'
    report = WORK_HOME / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt"
    route_log = WORK_HOME / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log"
    if not report.is_file():
        raise FlowError(f"missing detailed route report {report}")
    markers = len(re.findall(r"^\s*violation type", report.read_text(), re.MULTILINE))

    # Cross-check against the router's own last count
    counts = re.findall(r"Number of violations = (\d+)", route_log.read_text()) if route_log.is_file() else []
    if not counts:
        raise FlowError(f"no violation count in {route_log}")
    if int(counts[-1]) != markers:
        raise FlowError(f"{report} lists {markers} violations, the router's log {counts[-1]}")
    return markers


def main():
    if WORK_HOME.exists():
        shutil.rmtree(WORK_HOME)
    WORK_HOME.mkdir(parents=True)
    env = flow_env()
    start = time.monotonic()
    try:
        run_flow(env)
        figures = {name: read_slack(name, corner, check, liberty, env) for name, corner, check, liberty in CORNERS}
        figures["route_violations"] = read_route_violations()
    except FlowError as error:
        log(f"FAILED: {error}")
        return 1
    log(f"finished in {time.monotonic() - start:.0f} s")

    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
