#!/usr/bin/env python3
"""Write the waveform cases for the measurement tests"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
EDGE = 100e-12
VDD = 1.2
# fb minus refd at each reference edge of lock_known.txt
LOCK_ERRORS = np.array([-50, -30, -12, 4, 15, 21, 23, 22, 20, 19, 18, 18]) * 1e-12


def square(period, delay, stop):
    """Corner times and values of a square wave with linear edges."""
    times, values = [0.0], [0.0]
    start = delay
    while start + period / 2 + EDGE < stop:
        times += [start, start + EDGE, start + period / 2, start + period / 2 + EDGE]
        values += [0.0, VDD, VDD, 0.0]
        start += period
    return np.array(times), np.array(values)


def edges_at(rises, high, stop):
    """Pulses rising at the given times and high for `high`, with linear edges."""
    times, values = [0.0], [0.0]
    for start in rises:
        if start + high + EDGE >= stop:
            break
        times += [start, start + EDGE, start + high, start + high + EDGE]
        values += [0.0, VDD, VDD, 0.0]
    return np.array(times), np.array(values)


def modulated(period, delay, stop, depth, rate, edge=30e-12):
    """Square wave whose edges are all moved by depth * sin(2 pi rate t)."""
    times, values = [0.0], [0.0]
    start = delay
    while start + period / 2 + edge < stop:
        for nominal, low, high in [(start, 0.0, VDD), (start + period / 2, VDD, 0.0)]:
            moved = nominal + depth * np.sin(2 * np.pi * rate * nominal)
            times += [moved - edge / 2, moved + edge / 2]
            values += [low, high]
        start += period
    return np.array(times), np.array(values)


def sample(waves, stop):
    """Rows at the union of every wave's corners, so each wave is exact between rows."""
    grid = np.unique(np.round(np.concatenate([np.append(times, stop) for times, _ in waves]), 15))
    return grid, [np.interp(grid, times, values) for times, values in waves]


def write(name, grid, columns, names):
    rows = [" ".join(["time", *names])]
    for index, time in enumerate(grid):
        rows.append(" ".join(f"{value:.12e}" for value in [time, *(column[index] for column in columns)]))
    (HERE / name).write_text("\n".join(rows) + "\n")
    return rows


def main():
    # reference 50 MHz, feedback 30 ps late, output at ten times the reference
    stop = 250e-9
    reference = square(20e-9, 5e-9, stop)
    feedback = square(20e-9, 5e-9 + 30e-12, stop)
    output = square(2e-9, 1e-9, stop)
    grid, columns = sample([reference, feedback, output], stop)
    rows = write("edges_known.txt", grid, columns, ["ref", "fb", "out"])
    print(f"edges_known.txt: {len(rows) - 1} rows")

    # cut off in the middle of a row
    text = "\n".join(rows[: len(rows) // 2]) + "\n" + rows[len(rows) // 2][:20]
    (HERE / "edges_truncated.txt").write_text(text)
    print("edges_truncated.txt: written")

    # one row with a field that is not a number
    garbled = list(rows)
    fields = garbled[40].split()
    fields[2] = "1.2e-0x"
    garbled[40] = " ".join(fields)
    (HERE / "edges_garbled.txt").write_text("\n".join(garbled) + "\n")
    print("edges_garbled.txt: written")

    # clk0 at 500 MHz with its edges moved 1 ps at the 50 MHz reference rate
    stop = 520e-9
    reference = square(20e-9, 5e-9, stop)
    clock = modulated(2e-9, 0.7e-9, stop, 1e-12, 50e6)
    grid, columns = sample([reference, clock], stop)
    rows = write("spur_known.txt", grid, columns, ["v(ref)", "v(clk0)"])
    print(f"spur_known.txt: {len(rows) - 1} rows")

    # cut off in the middle of a row
    text = "\n".join(rows[: 2 * len(rows) // 3]) + "\n" + rows[2 * len(rows) // 3][:30]
    (HERE / "spur_truncated.txt").write_text(text)
    print("spur_truncated.txt: written")

    # ten periods in lock: fb 50 ps early at the first reference edge, then the errors of LOCK_ERRORS
    stop = 228e-9
    reference = square(20e-9, 5e-9, stop)
    feedback = edges_at(5e-9 + 20e-9 * np.arange(12) + LOCK_ERRORS, 10e-9, stop)
    clock = square(2e-9, 5.4e-9, stop)
    control = (np.array([0.0, stop]), np.array([0.6, 0.6]))
    grid, columns = sample([reference, feedback, clock, control], stop)
    rows = write("lock_known.txt", grid, columns, ["v(xcore.refd)", "v(fb)", "v(clk0)", "v(xcore.vc)"])
    print(f"lock_known.txt: {len(rows) - 1} rows")

    # cut off before the tenth period ends
    text = "\n".join(rows[: 4 * len(rows) // 5]) + "\n" + rows[4 * len(rows) // 5][:25]
    (HERE / "lock_truncated.txt").write_text(text)
    print("lock_truncated.txt: written")


if __name__ == "__main__":
    main()
