"""Quadrature, duty-cycle and shortest-phase measurements"""

from pathlib import Path

import numpy as np

from hq import spice
from hq.measure import MeasureError, falling_edges, rising_edges

# a phase reaches its rail within RAIL_BAND of vdd; a glitch leaves it by DIP and turns back
RAIL_BAND = 0.2
DIP = 0.35


def read_waves(path, names):
    """Named columns of an ngspice wrdata file, as read_wrdata gives them.

    ngspice can print a breakpoint more than once at the same time; such repeated rows are
    dropped. Time that goes backwards, a short or garbled row or a missing column still fails.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    text = path.read_text()

    # wrdata ends every row with a newline, so a file without one was cut short
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: the last row is cut short")
    lines = text.splitlines()
    header = lines[0].split() if lines else []
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: first line is not a column header starting with 'time'")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")

    # one number per column in every row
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

    # repeated times are dropped, time that goes back fails
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise MeasureError(f"{path}: time goes back at row {int(np.argmax(step < 0)) + 3}")
    data = data[np.concatenate([[True], step > 0])]
    columns = {"time": data[:, 0]}
    for name in names:
        columns[name] = data[:, header.index(name)]
    return columns


def read_clocks(path, names):
    """Time and the named clocks from an ngspice wrdata file."""
    waves = read_waves(path, names)
    return waves["time"], [waves[name] for name in names]


def clock_edges(time, value, vdd):
    """Rising and falling edges of a full-swing clock at vdd/2."""
    level, hysteresis = vdd / 2, 0.1 * vdd
    return rising_edges(time, value, level, hysteresis), falling_edges(time, value, level, hysteresis)


def common_period(rises):
    """Mean period of clocks that must run at one frequency."""
    periods = []
    for edges in rises:
        edges = np.asarray(edges, dtype=float)
        if edges.size < 3:
            raise MeasureError(f"a period needs three rising edges or more, found {edges.size}")
        periods.append((edges[-1] - edges[0]) / (edges.size - 1))
    period = float(np.mean(periods))
    if max(periods) - min(periods) > 0.01 * period:
        raise MeasureError("the clocks do not run at one frequency")
    return period


def spacings(rises, period=None):
    """Mean spacing in degrees from each clock's rising edge to the next clock's.

    rises holds the rising edges of the clocks in the order 0, 90, 180, 270, and the
    last spacing runs from the 270 clock back to the 0 clock. Each spacing is averaged
    over every edge that has an edge of the next clock less than one period later, so
    clocks out of order give spacings far from 90 degrees that add up to more than 360.
    """
    if len(rises) < 2:
        raise MeasureError("spacings need two clocks or more")
    period = period or common_period(rises)
    result = []
    for index, edges in enumerate(rises):
        following = np.asarray(rises[(index + 1) % len(rises)], dtype=float)
        gaps = []
        for edge in np.asarray(edges, dtype=float):
            later = following[following > edge]
            if later.size and later[0] - edge < period:
                gaps.append(later[0] - edge)
        if len(gaps) < 2:
            raise MeasureError(f"clock {index} has fewer than two edges followed by the next clock")
        result.append(360.0 * float(np.mean(gaps)) / period)
    return result


def quadrature_error(rises, period=None):
    """Largest distance of a spacing from 90 degrees, and the spacings."""
    found = spacings(rises, period)
    return max(abs(spacing - 90.0) for spacing in found), found


def duty_cycle(rise, fall):
    """Mean high share of whole cycles, rising edge to rising edge, in percent."""
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    highs = []
    for start, stop in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > start) & (fall < stop)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges between the rising edges at {start:.4g} and {stop:.4g} s")
        highs.append((inside[0] - start) / (stop - start))
    if len(highs) < 2:
        raise MeasureError("a duty cycle needs two whole cycles or more")
    return 100.0 * float(np.mean(highs))


def duty_error(duties):
    """Largest distance of a duty cycle from 50 %, in percent."""
    if len(duties) == 0:
        raise MeasureError("no duty cycle given")
    return max(abs(duty - 50.0) for duty in duties)


def phases(time, value, vdd, period):
    """High and low phases of a clock in percent of period, and how many were runts.

    Phases are timed between crossings of vdd/2, leaving out the open phases before the
    first and after the last crossing. A phase that never reaches its rail band (within
    20 % of vdd of the rail) is a runt. A glitch, which comes more than 35 % of vdd away
    from the rail and turns back before vdd/2, is a runt of width 0; it is looked for in
    the open phases too.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two points or more")
    if not period > 0:
        raise MeasureError("the period must be positive")

    # crossings of vdd/2, interpolated
    middle = 0.5 * vdd
    above = value > middle
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (middle - value[index]) / (value[index + 1] - value[index])
    crossings = time[index] + fraction * (time[index + 1] - time[index])

    # split into phases at the crossings
    bounds = np.concatenate([[0], index + 1, [time.size]])
    widths, runts = [], 0
    for number in range(bounds.size - 1):
        segment = value[bounds[number]:bounds[number + 1]]
        high = bool(above[bounds[number]])
        closed = 0 < number < bounds.size - 2

        # phase width, and whether it reached its rail
        if closed:
            widths.append(100.0 * (crossings[number] - crossings[number - 1]) / period)
            reached = segment.max() >= (1 - RAIL_BAND) * vdd if high else segment.min() <= RAIL_BAND * vdd
            if not reached:
                runts += 1

        # glitches inside the phase
        runts_here = glitches(segment, vdd, high)
        runts += runts_here
        widths += [0.0] * runts_here
    return widths, runts


def glitches(segment, vdd, high):
    """Excursions away from the rail that turn back before vdd/2, in one phase."""
    if not high:
        segment = vdd - segment
    settled = (1 - RAIL_BAND) * vdd
    dipped = (1 - DIP) * vdd
    count, armed, away = 0, False, False
    for level in segment:
        if level >= settled:
            if away:
                count += 1
            armed, away = True, False
        elif armed and level < dipped:
            away = True
    return count


def shortest_phase(time, values, vdd, period):
    """Shortest high or low phase over several clocks in percent of period, and the runt count."""
    shortest, runts = np.inf, 0
    for value in values:
        found, count = phases(time, value, vdd, period)
        runts += count
        if found:
            shortest = min(shortest, min(found))
    if not np.isfinite(shortest):
        raise MeasureError("no whole phase in any clock")
    return float(shortest), runts


def pulse_count(time, value, vdd, start, stop):
    """Rising edges at vdd/2 from start up to stop."""
    rise, _ = clock_edges(time, value, vdd)
    return int(np.sum((rise >= start) & (rise < stop)))


def frequency_check(log, target, tolerance, result, name="deck"):
    """The ring frequency that a deck timed at its check, and whether it missed target by more than tolerance.

    The deck ends at its check when it misses, and then prints no `result` line; the two must agree.
    """
    checks = spice.values(log, "check")
    if len(checks) != 1 or "frequency" not in checks[0]:
        raise spice.SimulationError(f"the {name} printed {len(checks)} check lines, expected 1")
    frequency = checks[0]["frequency"]
    missed = abs(frequency / target - 1) > tolerance
    if missed != (not spice.values(log, result)):
        raise spice.SimulationError(f"the {name}'s check at {frequency / 1e6:.2f} MHz disagrees with the bench's")
    return frequency, missed
