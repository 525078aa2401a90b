#!/usr/bin/env python3
"""Output gates switched asynchronously while the ring runs"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hq import measure, phase, spice  # noqa: E402
from quadrature import band_table, find_point, run_corner  # noqa: E402

DECK = spice.BLOCKS / "hq_gate.sp"
PINS = ["v(clk0)", "v(clk90)", "v(clk180)", "v(clk270)"]
WAVES = PINS + ["v(gate_en)", "v(bias_en)", "v(bias_dly)", "v(p1)", "v(n1)"]
EDGES = 8

# schedule, in ring periods: the converter starts the ring from bias_en, then gate_en opens and closes
START = 40
OPEN = 12
CLOSED = 12
BURSTS = {600e6: 2, 550e6: 2, 500e6: 2}
# reference stop: gate_en falls while the ring runs on the held V_C, and opens again
HELD = 30
# gate_en and bias_en fall together, bias_en rises after OFF_TIME, gate_en after REOPEN
OFF_TIME = 150e-9
REOPEN = 60e-9
# the gates must have closed this long after bias_en falls; the current is taken once the ring has stopped
CLOSED_BY = 30e-9
STOPPED_BY = 120e-9

# fractions of a period that keep each gate_en edge away from the ring's own edges
OFFSETS = [0.37, 0.61, 0.13, 0.83, 0.29, 0.71, 0.47, 0.93]


class Cases:
    """Rules broken and the shortest phase over every case of the bench."""

    def __init__(self):
        self.failures = 0
        self.shortest = np.inf

    def check(self, passed, text):
        print(f"  {'ok  ' if passed else 'FAIL'} {text}")
        if not passed:
            self.failures += 1

    def phase(self, name, time, values, vdd, period):
        shortest, runts = phase.shortest_phase(time, values, vdd, period)
        self.shortest = min(self.shortest, shortest)
        self.check(shortest >= 45.0, f"{name}: shortest high or low phase {shortest:.2f} % of the period")
        self.check(runts == 0, f"{name}: {runts} runt pulses or glitches")


def gate_times(times, stop):
    """The eight gate_en edges, unused ones placed after the end of the run."""
    times = list(times)
    if len(times) > EDGES or times != sorted(times):
        raise ValueError(f"gate_en takes at most {EDGES} edges in order, not {len(times)}")
    while len(times) < EDGES:
        times.append(stop + (len(times) + 1) * 1e-9)
    return {f"g{index + 1}": f"{value:.6g}" for index, value in enumerate(times)}


def run(corner, folder, band, vc, parameters):
    """One run of the gate deck; returns its waveforms and the echoed figures."""
    common = {"band": band, "vc": f"{vc:.6g}"}
    log, cpu = spice.run_block(DECK, folder, corner, {**common, **parameters})
    rows = spice.values(log, "gate")
    if len(rows) != 1:
        raise spice.SimulationError(f"the gate deck printed {len(rows)} result lines, expected 1")
    print(f"  run {folder.name}: {cpu:.0f} s CPU")
    if parameters.get("stopped"):
        return None, rows[0]
    waves = phase.read_waves(folder / "gate.txt", WAVES)
    return waves, rows[0]


def counts(time, values, vdd, start, stop):
    return [phase.pulse_count(time, value, vdd, start, stop) for value in values]


def first_edges(time, values, vdd, start, stop):
    """Time of each pin's first rising edge in a window, or inf."""
    found = []
    for value in values:
        rise, _ = phase.clock_edges(time, value, vdd)
        inside = rise[(rise >= start) & (rise < stop)]
        found.append(float(inside[0]) if inside.size else np.inf)
    return found


def check_bursts(cases, name, time, values, vdd, opens, stop):
    """Equal pulse counts on the four pins in every burst, and the opening order."""
    bounds = list(opens) + [stop]
    for number, (start, end) in enumerate(zip(bounds[:-1], bounds[1:]), start=1):
        found = counts(time, values, vdd, start, end)
        cases.check(len(set(found)) == 1 and found[0] > 0, f"{name}: burst {number} pulses per phase {found}")
        firsts = first_edges(time, values, vdd, start, end)
        ordered = all(earlier < later for earlier, later in zip(firsts[:-1], firsts[1:]))
        cases.check(ordered, f"{name}: burst {number} opens in the order 0, 90, 180, 270")


def switching_case(corner, folder, target, table, cases):
    """gate_en opened and closed several times; at 600 MHz also the reference-stop sequence."""
    band, vc, frequency = find_point(corner, folder, target, table)
    period = 1 / frequency
    times, opens = [], []
    cursor = START
    for burst in range(BURSTS[target]):
        opens.append((cursor + OFFSETS[2 * burst]) * period)
        times += [opens[-1], (cursor + OPEN + OFFSETS[2 * burst + 1]) * period]
        cursor += OPEN + CLOSED
    held = target == max(BURSTS)
    if held:
        opens.append((cursor + OFFSETS[4]) * period)
        times += [opens[-1], (cursor + OPEN + OFFSETS[5]) * period]
        cursor += OPEN + HELD
        opens.append((cursor + OFFSETS[6]) * period)
        times += [opens[-1], (cursor + OPEN + OFFSETS[7]) * period]
        cursor += OPEN + CLOSED
    stop = (cursor + CLOSED) * period

    name = f"{target / 1e6:.0f} MHz"
    print(f"{name}: {len(opens)} openings of gate_en, {stop * 1e9:.0f} ns")
    parameters = {"stop": f"{stop:.6g}", **gate_times(times, stop)}
    waves, _ = run(corner, folder / f"switch_{target / 1e6:.0f}", band, vc, parameters)
    time, values = waves["time"], [waves[pin] for pin in PINS]
    cases.phase(name, time, values, corner.vdd, period)
    check_bursts(cases, name, time, values, corner.vdd, opens, stop)
    if held:
        print("  the last opening follows a reference stop with V_C held")
    return band, vc, frequency


def turn_off_case(corner, folder, band, vc, frequency, cases):
    """gate_en and bias_en fall together, bias_en rises again, then gate_en (R5)."""
    period = 1 / frequency
    opened = (START + OFFSETS[0]) * period
    off = (START + 2 * OPEN + OFFSETS[1]) * period
    on = off + OFF_TIME
    reopen = on + REOPEN
    closed = reopen + (OPEN + OFFSETS[2]) * period
    stop = closed + CLOSED * period
    print(f"turn-off at {frequency / 1e6:.0f} MHz: gate_en and bias_en fall at {off * 1e9:.1f} ns, "
          f"bias_en rises at {on * 1e9:.1f} ns, gate_en at {reopen * 1e9:.1f} ns")
    parameters = {
        "stop": f"{stop:.6g}",
        "off": f"{off:.6g}",
        "on": f"{on:.6g}",
        "quiet_from": f"{off + STOPPED_BY:.6g}",
        "quiet_to": f"{on:.6g}",
        **gate_times([opened, off, reopen, closed], stop),
    }
    waves, row = run(corner, folder / "turn_off", band, vc, parameters)
    time, values = waves["time"], [waves[pin] for pin in PINS]
    vdd = corner.vdd
    cases.phase("turn-off", time, values, vdd, period)

    # whole bursts, closed before the ring stops
    check_bursts(cases, "turn-off", time, values, vdd, [opened, reopen], stop)
    ring, _ = phase.clock_edges(time, waves["v(p1)"] - waves["v(n1)"] + vdd / 2, vdd)
    falls = [phase.clock_edges(time, value, vdd)[1] for value in values]
    last_fall = max(float(edges[edges < reopen][-1]) for edges in falls if np.any(edges < reopen))
    running = ring[(ring > last_fall) & (ring < on)]
    cases.check(running.size >= 2, f"turn-off: the ring runs {running.size} more cycles after the last pin falls")

    # every pin low and still from the close until gate_en rises
    quiet = (time >= off + CLOSED_BY) & (time < reopen)
    highest = max(float(value[quiet].max()) for value in values)
    cases.check(highest < 0.1 * vdd, f"turn-off: highest pin level from {CLOSED_BY * 1e9:.0f} ns after the close "
                                     f"until gate_en rises {highest:.3f} V")
    stopped = ring[(ring > off + STOPPED_BY) & (ring < on)]
    print(f"  {stopped.size} ring cycles later than {STOPPED_BY * 1e9:.0f} ns after bias_en falls")
    print(f"  phase generator supply with the ring stopped {row['quiet_current_ua']:.2f} uA")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS), help="corner when run outside sign-off")
    parser.add_argument("--seed", type=int, default=0, help="mismatch sample when run outside sign-off (0: none)")
    parser.add_argument("--folder", help="run folder when run outside sign-off")
    arguments = parser.parse_args()

    corner, folder = run_corner(arguments, "gate")
    print(f"gate bench at {corner.name}: {corner.vdd} V, {corner.temp} C, run folder {folder}")
    cases = Cases()

    # bursts at 600, 550 and 500 MHz, with the reference stop at 600 MHz
    table = band_table(corner, folder)
    point = None
    for target in sorted(BURSTS, reverse=True):
        found = switching_case(corner, folder, target, table, cases)
        point = point or found

    # gate_en and bias_en together, then the converter back on
    turn_off_case(corner, folder, *point, cases)

    # supply current with bias_en low throughout
    _, row = run(corner, folder / "stopped", 7, corner.vdd / 2, {"stopped": 1})
    print(f"stopped ring: phase generator supply {row['stopped_current_ua']:.3f} uA")

    print(f"gate_case_failures = {cases.failures}")
    print(f"stopped_current_ua = {row['stopped_current_ua']:.3f}")
    print(f"min_phase_pct = {cases.shortest:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"gate bench failed: {error}", file=sys.stderr)
        sys.exit(1)
