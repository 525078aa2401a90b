"""Edge, frequency and phase-error measurements"""

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or an edge list that cannot give the figure asked for."""


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed 'time' and each requested name.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty waveform file")

    # header row names the columns
    header = lines[0].split()
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: first line is not a column header starting with 'time'")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")

    # every data row has one number per column
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    columns = {"time": time}
    for name in names:
        columns[name] = data[:, header.index(name)]
    return columns


def rising_edges(time, value, level, hysteresis=0.1):
    """Times where value rises through level, linearly interpolated.

    An edge counts only after the signal has been below level - hysteresis,
    so ringing near the threshold gives one edge, not several.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two points or more")
    low = level - hysteresis
    edges = []
    armed = bool(value[0] < low)
    for index in range(1, time.size):
        if value[index] < low:
            armed = True
        if armed and value[index - 1] < level <= value[index]:
            fraction = (level - value[index - 1]) / (value[index] - value[index - 1])
            edges.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
            armed = False
    return np.array(edges)


def falling_edges(time, value, level, hysteresis=0.1):
    """Times where value falls through level (mirror of rising_edges)."""
    return rising_edges(time, -np.asarray(value, dtype=float), -level, hysteresis)


def mean_period(edges):
    """Average period of an edge list, from its first and last edge."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("a period needs two edges or more")
    return (edges[-1] - edges[0]) / (edges.size - 1)


def last_cycles(reference, cycles):
    """The window spanning the last `cycles` reference periods."""
    reference = np.asarray(reference, dtype=float)
    if reference.size < cycles + 1:
        raise MeasureError(f"need {cycles + 1} reference edges, found {reference.size}")
    return reference[-cycles - 1], reference[-1]


def frequency_ratio(output, reference, cycles=10):
    """Output over reference frequency over the last `cycles` reference periods."""
    start, stop = last_cycles(reference, cycles)
    output = np.asarray(output, dtype=float)
    inside = output[(output >= start) & (output <= stop)]
    if inside.size < 2:
        raise MeasureError("fewer than two output edges in the window")
    reference_period = (stop - start) / cycles
    return reference_period / mean_period(inside)


def phase_errors(reference, feedback, cycles=10):
    """Feedback minus reference edge time at each of the last `cycles` reference edges.

    Each reference edge is paired with the nearest feedback edge, which must lie
    within half a reference period; positive means feedback is late.
    """
    start, stop = last_cycles(reference, cycles)
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if feedback.size == 0:
        raise MeasureError("no feedback edges")
    half_period = (stop - start) / cycles / 2
    errors = []
    for edge in reference[-cycles:]:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) > half_period:
            raise MeasureError(f"no feedback edge within half a period of the reference edge at {edge:.4g} s")
        errors.append(nearest - edge)
    return np.array(errors)


def lock_error(reference, feedback, cycles=10):
    """Largest magnitude of the phase error over the last `cycles` reference edges."""
    return float(np.max(np.abs(phase_errors(reference, feedback, cycles))))
