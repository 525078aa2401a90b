#!/usr/bin/env python3
"""Flow bench: hq_ctrl through OpenROAD-flow-scripts on ihp-sg13g2, slack and route violations"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hq import cores  # noqa: E402
from hq.flow_reports import (FlowReportError, cell_usage, corner_slacks, route_violations, step_times,  # noqa: E402
                             worst_slacks)

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = "ihp-sg13g2"
DESIGN = "hq_ctrl"
CORNERS = ["slow", "fast"]

# the flow's own report rounds each slack to this, in ns
ROUNDING = 0.005

# threads of the flow, each holding one of the machine's cores
THREADS = 2

# CPU seconds of one whole run, which ranks its wait for cores
EXPECTED_CPU = 600


class FlowError(Exception):
    """The flow failed or left a file missing."""


def copy_design(folder):
    """Copy the configuration, constraints, hooks and RTL into the run folder, where the flow reads them."""
    design = folder / "design"
    shutil.rmtree(design, ignore_errors=True)
    shutil.copytree(ROOT / "flow", design)
    shutil.copytree(ROOT / "rtl", design / "rtl")
    return design


def run_flow(folder, design):
    """Run every step to the final report, printing each step as it starts; return the flow's CPU and wall."""
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    makefile = Path(os.environ["FLOW_HOME"]) / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"no flow Makefile at {makefile}")
    work = folder / "work"
    shutil.rmtree(work, ignore_errors=True)
    command = [
        "make", "-f", str(makefile), f"DESIGN_CONFIG={design / 'config.mk'}", f"WORK_HOME={work}",
        f"NUM_CORES={THREADS}", "finish",
    ]
    print(" ".join(command), flush=True)

    log = folder / "flow.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.time()
    step = re.compile(r"^Running (\S+), stage (\S+)")
    with cores.expect(EXPECTED_CPU), cores.core(), cores.core(), open(log, "w") as output:
        process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   env={**os.environ, "MAKEFLAGS": ""})
        for line in process.stdout:
            output.write(line)
            match = step.match(line)
            if match:
                print(f"{time.time() - start:6.0f} s  {match.group(2)}", flush=True)
        code = process.wait()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.time() - start
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    if code != 0:
        tail = log.read_text().splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"the flow stopped with exit code {code}; its output is in {log}")
    return cpu, wall


def read(path):
    """The text of a report or log that the flow must have written."""
    if not path.is_file():
        raise FlowError(f"the flow wrote no {path}")
    return path.read_text()


def main():
    cores.bench_due("flow")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="build/flow/bench", help="run folder when run outside sign-off")
    arguments = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", arguments.folder)).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    print(f"flow bench in {folder}", flush=True)

    design = copy_design(folder)
    cpu, wall = run_flow(folder, design)

    # reports of the routed design, with the RC extracted and both corners loaded
    work = folder / "work"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    corners = corner_slacks(read(reports / "6_corner_slack.rpt"), CORNERS)
    worst = worst_slacks(read(reports / "6_finish.rpt"), sides=("max",))
    violations = route_violations(read(logs / "5_2_route.log"))
    usage = cell_usage(read(logs / "6_report.log"))

    # check the corners against the flow's own worst setup slack, which it rounds
    slacks = {side: min(corners[corner][side] for corner in CORNERS) for side in ("setup", "hold")}
    if abs(slacks["setup"] - worst["setup"]) > ROUNDING + 1e-9:
        raise FlowError(f"worst setup slack {slacks['setup']:.4f} ns of the corners, {worst['setup']:.2f} ns in 6_finish.rpt")

    # the steps' own times, as a check on the bench's figure
    step_cpu = sum(step_times(read(path))["cpu_s"] for path in sorted(logs.glob("*.log")) if path.name != "6_1_merge.log")

    print(f"flow CPU of its steps: {step_cpu:.0f} s")
    print(f"threads = {THREADS}")
    print(f"cpu_s = {cpu:.0f}")
    print(f"wall_s = {wall:.0f}")
    print(f"cells = {usage['cells']}")
    print(f"area_um2 = {usage['area_um2']:.1f}")
    print(f"fill_cells = {usage['fill_cells']}")
    print(f"fill_area_um2 = {usage['fill_area_um2']:.1f}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {corners[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {corners[corner]['hold']:.4f}")
    print(f"setup_slack_ns = {slacks['setup']:.4f}")
    print(f"hold_slack_ns = {slacks['hold']:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, FlowReportError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
