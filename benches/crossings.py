#!/usr/bin/env python3
"""Block benches and the fitted model at the crossings of the ranges"""

import argparse
import json
import os
import shlex
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hq import crossings, spice  # noqa: E402

PRINTING = threading.Lock()
PROGRESS = []


def say(text):
    line = f"{datetime.now(timezone.utc).strftime('%H:%M:%S')} {text}"
    with PRINTING:
        print(line, flush=True)
        for path in PROGRESS:
            with open(path, "a") as log:
                log.write(line + "\n")


def run_job(root, crossing, job, environment):
    """Run one bench at one crossing in its own folder and record its exit, CPU and wall time."""
    folder = root / crossing / job
    folder.mkdir(parents=True, exist_ok=True)
    for stale in (crossings.RECORD, crossings.OUTPUT, crossings.ERRORS):
        (folder / stale).unlink(missing_ok=True)
    command = [sys.executable] + crossings.JOBS[job] + ["--corner", crossing, "--folder", str(folder / "run")]
    started = time.time()
    say(f"start {crossing} {job}: {shlex.join(command[1:])}")

    # wait4 gives the CPU time of the bench and of every simulator it waited for
    with open(folder / crossings.OUTPUT, "w") as output, open(folder / crossings.ERRORS, "w") as errors:
        process = subprocess.Popen(command, cwd=spice.ROOT, env=environment, stdout=output, stderr=errors)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    record = {
        "crossing": crossing,
        "job": job,
        "command": shlex.join(["python3"] + command[1:]),
        "extracted": environment.get("HQ_EXTRACTED", ""),
        "exit": code,
        "started": datetime.fromtimestamp(started, timezone.utc).isoformat(timespec="seconds"),
        "wall_s": round(time.time() - started, 1),
        "cpu_s": round(usage.ru_utime + usage.ru_stime, 1),
    }
    (folder / crossings.RECORD).write_text(json.dumps(record, indent=1) + "\n")
    say(f"end {crossing} {job}: exit {code}, {record['cpu_s']:.0f} s CPU, {record['wall_s']:.0f} s wall")
    return record


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--crossing", action="append", choices=sorted(spice.CROSSINGS), help="crossing to run (default every one)")
    parser.add_argument("--job", action="append", choices=list(crossings.JOBS), help="bench to run (default every one)")
    parser.add_argument("--folder", default="build/crossings", help="run folders, one a crossing and bench")
    parser.add_argument("--cores", type=int, default=3, help="simulator runs at once over every bench")
    parser.add_argument("--results", default=str(crossings.RESULTS), help="results file written at the end")
    parser.add_argument("--command", default="python3 benches/crossings.py", help="command named in the results file")
    parser.add_argument("--write-only", action="store_true", help="write the results file from the run folders as they are")
    arguments = parser.parse_args()

    root = Path(arguments.folder).resolve()
    if arguments.write_only:
        crossings.write(root, Path(arguments.results), arguments.command)
        print(f"results written to {arguments.results} from {root}")
        return 0

    # the drawn ring's extracted netlist must be there, as the sign-off benches use it
    extracted = spice.ROOT / "build" / "extracted"
    if not (extracted / "hq_cco.spice").is_file():
        print(f"crossings failed: no {extracted / 'hq_cco.spice'}; run signoff extract first", file=sys.stderr)
        return 1
    environment = dict(os.environ, HQ_EXTRACTED=str(extracted), HQ_CORE_COUNT=str(arguments.cores), PYTHONUNBUFFERED="1")

    # keep lock files of its own, so that --cores counts the simulators of this run alone
    root.mkdir(parents=True, exist_ok=True)
    environment.setdefault("HQ_CORES", str(root / "cores"))

    # hold every numerical library to one thread, as every ngspice run is
    for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
        environment[name] = "1"

    PROGRESS.append(root / "progress.log")
    names = arguments.crossing or list(spice.CROSSINGS)
    jobs = arguments.job or list(crossings.JOBS)
    started = time.time()
    say(f"crossings {', '.join(names)}: {len(jobs)} benches each, {arguments.cores} simulator runs at once, in {root}")

    # every bench at once; the core locks (hq.cores) hold the simulators to --cores
    with ThreadPoolExecutor(max_workers=len(names) * len(jobs)) as pool:
        runs = [pool.submit(run_job, root, name, job, environment) for name in names for job in jobs]
        records = [run.result() for run in runs]
    failed = sum(1 for record in records if record["exit"] != 0)
    cpu = sum(record["cpu_s"] for record in records)
    say(f"{len(records)} runs, {failed} with a non-zero exit, {cpu:.0f} s CPU, {time.time() - started:.0f} s wall")

    # results file from every run folder
    crossings.write(root, Path(arguments.results), arguments.command)
    say(f"results written to {arguments.results}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
