"""Start, end, wall and CPU time of every job of a sign-off run, read from its run folder

A job's folder holds command.log.cmd, written when the job starts, and command.log, written until it
ends (a job still running may have none yet); the benches print their CPU time as their last line
("BENCH job: N s CPU with its simulators, M s wall"), and a job's start is its end less that wall time.
Without that line the start is the time of command.log.cmd, which sign-off writes for every job of a fault
when the fault starts, before a queued job runs. Fault runs sit under faults/NAME/run/.

    python3 -m hq.jobs build/signoff/hadal_quad
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

SPENT = re.compile(r"^(\w+) job: (\d+) s CPU with its simulators, (\d+) s wall$", re.M)


def minutes(config):
    """Time-out of each bench, in minutes."""
    return {item["name"]: item["minutes"] for item in tomllib.loads(Path(config).read_text()).get("bench", [])}


def jobs(folder):
    """One row a job: its place under the run folder, start and end (seconds since the epoch) and CPU."""
    rows = []
    for command in sorted(Path(folder).rglob("command.log.cmd")):
        log = command.with_name("command.log")
        written = log.exists()
        spent = SPENT.findall(log.read_text(errors="replace")) if written else []
        place = command.parent.relative_to(folder)
        end = log.stat().st_mtime if written else None
        rows.append({
            "job": str(place),
            "bench": spent[-1][0] if spent else None,
            # the bench's own wall time gives its start; sign-off may write the command of a queued job early
            "start": end - float(spent[-1][2]) if spent else command.stat().st_mtime,
            "end": end,
            "cpu": float(spent[-1][1]) if spent else None,
        })
    if not rows:
        raise FileNotFoundError(f"no job under {folder}")
    return rows


def table(rows, limits):
    """Markdown table of the jobs in order of their start, times in minutes from the first start."""
    first = min(row["start"] for row in rows)
    lines = ["| Job | Start, min | End, min | Wall, min | CPU, s | Share of half the time-out |",
             "|---|---|---|---|---|---|"]
    for row in sorted(rows, key=lambda row: (row["start"], row["job"])):
        if row["end"] is None:
            lines.append(f"| {row['job']} | {(row['start'] - first) / 60:.1f} | no command.log | | | |")
            continue
        wall = row["end"] - row["start"]
        bench = row["bench"] or next((name for name in limits if f"/{name}/" in f"/{row['job']}/"), None)
        share = f"{wall / (limits[bench] * 30):.2f}" if bench in limits else "no bench"
        cpu = f"{row['cpu']:.0f}" if row["cpu"] is not None else "not printed"
        lines.append(f"| {row['job']} | {(row['start'] - first) / 60:.1f} | {(row['end'] - first) / 60:.1f} "
                     f"| {wall / 60:.1f} | {cpu} | {share} |")
    return "\n".join(lines)


def total(rows):
    """CPU of every job in core-minutes, rows and faults apart; jobs without a printed CPU are counted."""
    spent = {"rows": 0.0, "faults": 0.0}
    missing = 0
    for row in rows:
        if row["cpu"] is None:
            missing += 1
            continue
        spent["faults" if row["job"].startswith("faults/") else "rows"] += row["cpu"] / 60
    line = (f"CPU of the jobs: {spent['rows'] + spent['faults']:.0f} core-minutes "
            f"(rows {spent['rows']:.0f}, faults {spent['faults']:.0f})")
    if missing:
        line += f", incomplete: {missing} job(s) printed no CPU"
    return line


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("folder", help="run folder of one configuration, such as build/signoff/hadal_quad")
    parser.add_argument("--config", default="signoff/hadal_quad.toml", help="configuration that gives the time-outs")
    arguments = parser.parse_args()
    rows = jobs(arguments.folder)
    print(table(rows, minutes(arguments.config)))
    print(total(rows))
    return 1 if any(row["cpu"] is None for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
