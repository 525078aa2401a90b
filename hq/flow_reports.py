"""Readers of the OpenROAD flow's reports and logs"""

import re


class FlowReportError(Exception):
    """A report or log that is missing, incomplete or holds a line the reader does not know."""


SECTION_RULE = re.compile(r"^={20,}$")
UNDERLINE = re.compile(r"^-{20,}$")
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


def sections(text):
    """The report's sections as {title: [lines]}, each title between a rule of '=' and one of '-'."""
    found = {}
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        if SECTION_RULE.match(lines[index].strip()) and index + 2 < len(lines) and UNDERLINE.match(lines[index + 2].strip()):
            title = lines[index + 1].strip()
            body = []
            index += 3
            while index < len(lines) and not SECTION_RULE.match(lines[index].strip()):
                body.append(lines[index])
                index += 1
            if title in found:
                raise FlowReportError(f"section '{title}' appears twice")
            found[title] = body
        else:
            index += 1
    return found


def section(text, title):
    """The lines of one section, which must be present."""
    found = sections(text)
    if title not in found:
        raise FlowReportError(f"no section '{title}' in the report")
    return found[title]


SIDES = {"max": "setup", "min": "hold"}


def worst_slacks(text, stage="finish", sides=("max", "min")):
    """Worst slack in ns from the stage's report_worst_slack section, as {"setup": ..., "hold": ...}.

    Every line of the section must be a slack line of one of the sides asked for, each exactly once. The flow's
    own report holds only the setup (max) line.
    """
    pattern = re.compile(rf"^worst slack (max|min) {NUMBER}$")
    found = {}
    for line in section(text, f"{stage} report_worst_slack"):
        if not line.strip():
            continue
        match = pattern.match(line.strip())
        if not match or match.group(1) not in sides:
            raise FlowReportError(f"unparsed line in the worst slack section: {line.strip()!r}")
        if match.group(1) in found:
            raise FlowReportError(f"worst slack {match.group(1)} appears twice")
        found[match.group(1)] = float(match.group(2))
    for side in sides:
        if side not in found:
            raise FlowReportError(f"no worst slack {side} in the report")
    return {SIDES[side]: found[side] for side in sides}


def corner_slacks(text, corners):
    """Worst setup and hold slack in ns at each corner, from a report with one worst slack section a corner."""
    return {corner: worst_slacks(text, stage=corner) for corner in corners}


def route_violations(log):
    """Violations left by detailed routing: the count after its last iteration, from the route log.

    The log must show that detailed routing finished, and every count line must be readable.
    """
    counts = []
    for line in log.splitlines():
        if "Number of violations" not in line:
            continue
        match = re.match(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?$", line.strip())
        if not match:
            raise FlowReportError(f"unparsed violation count: {line.strip()!r}")
        counts.append(int(match.group(1)))
    if not counts:
        raise FlowReportError("the route log holds no violation count")
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", log, re.MULTILINE):
        raise FlowReportError("the route log does not show detailed routing complete")
    return counts[-1]


def cell_usage(log):
    """Cells and their area in um^2 from the last 'Cell type report' table of a log, with and without fill.

    Rows are a type name, a count and an area; the table ends at its Total row.
    """
    lines = log.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().startswith("Cell type report:")]
    if not starts:
        raise FlowReportError("no cell type report in the log")
    row = re.compile(rf"^([A-Za-z][A-Za-z -]*?)\s+(\d+)\s+{NUMBER}$")
    fill = (0, 0.0)
    for line in lines[starts[-1] + 1:]:
        match = row.match(line.strip())
        if not match:
            raise FlowReportError(f"unparsed line in the cell type report: {line.strip()!r}")
        if match.group(1) == "Fill cell":
            fill = (int(match.group(2)), float(match.group(3)))
        if match.group(1) == "Total":
            cells, area = int(match.group(2)), float(match.group(3))
            return {"cells": cells - fill[0], "area_um2": area - fill[1], "fill_cells": fill[0],
                    "fill_area_um2": fill[1]}
    raise FlowReportError("the cell type report has no Total row")


def step_times(log):
    """Wall and CPU seconds of one flow step, from the timing line that ends its log."""
    pattern = re.compile(
        r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\. CPU time: user (\d+(?:\.\d+)?) sys (\d+(?:\.\d+)?)"
    )
    found = None
    for line in log.splitlines():
        if line.startswith("Elapsed time:"):
            match = pattern.match(line.strip())
            if not match:
                raise FlowReportError(f"unparsed time line: {line.strip()!r}")
            hours, minutes, seconds, user, system = match.groups()
            wall = int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds)
            found = {"wall_s": wall, "cpu_s": float(user) + float(system)}
    if found is None:
        raise FlowReportError("no time line in the step's log")
    return found
