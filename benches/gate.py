#!/usr/bin/env python3
"""Output gates switched asynchronously while the ring runs"""

import argparse
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hq import cores, measure, phase, spice, tuning  # noqa: E402
from quadrature import STEPS, TOLERANCE, run_corner  # noqa: E402

DECK = spice.BLOCKS / "hq_gate.sp"
PINS = ["v(clk0)", "v(clk90)", "v(clk180)", "v(clk270)"]
WAVES = PINS + ["v(gate_en)", "v(bias_en)", "v(bias_dly)", "v(p1)", "v(n1)"]
EDGES = 10
# longest time step, in parts of a ring period (16 ps at 600 MHz)
STEPS_PER_PERIOD = 104

# schedule, in ring periods: the ring runs from the start, then gate_en opens and closes
START = 3
OPEN = 8
CLOSED = 12
BURSTS = {600e6: 2, 500e6: 2, 400e6: 2}
# targets of the switching cases alone (--switching-only), the two ends of the range
SWITCHING_ONLY = (600e6, 400e6)
# reference stop: gate_en falls while the ring runs on the held V_C, and opens again
HELD = 16
# gate_en and bias_en fall together, bias_en rises after OFF_TIME, gate_en after REOPEN
OFF_TIME = 150e-9
REOPEN = 60e-9
# the gates must have closed this long after bias_en falls; the current is taken once the ring has stopped
CLOSED_BY = 30e-9
STOPPED_BY = 120e-9

# runs at once: the three cases and the stopped run
WORKERS = 4

# CPU seconds for each nanosecond of a gate run, by which its runs are ranked for a core (hq.cores): the
# 371 ns run at 600 MHz took 688 s at tt
CPU_PER_NS = 2.0

# the run times its ring over four periods from CHECK_FROM and ends there when it is off target
CHECK_FROM = 2
CHECK_PERIODS = 6

# fractions of a period that keep each gate_en edge away from the ring's own edges
OFFSETS = [0.37, 0.61, 0.13, 0.83, 0.29, 0.71, 0.47, 0.93, 0.19, 0.57]


class Cases:
    """Rules broken and the shortest phase over every case of the bench, from cases that run side by side."""

    def __init__(self):
        self.failures = 0
        self.shortest = np.inf
        self.lock = threading.Lock()

    def check(self, passed, text):
        with self.lock:
            print(f"  {'ok  ' if passed else 'FAIL'} {text}", flush=True)
            if not passed:
                self.failures += 1

    def phase(self, name, time, values, vdd, period):
        shortest, runts = phase.shortest_phase(time, values, vdd, period)
        with self.lock:
            self.shortest = min(self.shortest, shortest)
        self.check(shortest >= 45.0, f"{name}: shortest high or low phase {shortest:.2f} % of the period")
        self.check(runts == 0, f"{name}: {runts} runt pulses or glitches")


def gate_times(times, stop):
    """Every gate_en edge, unused ones placed after the end of the run."""
    times = list(times)
    if len(times) > EDGES or times != sorted(times):
        raise ValueError(f"gate_en takes at most {EDGES} edges in order, not {len(times)}")
    while len(times) < EDGES:
        times.append(stop + (len(times) + 1) * 1e-9)
    return {f"g{index + 1}": f"{value:.6g}" for index, value in enumerate(times)}


def run(corner, folder, band, vc, parameters, target=None, steps_per_period=None):
    """One run of the gate deck; returns its waveforms, the echoed figures and the ring frequency of its check.

    With a target, the run ends at its check when the ring is more than TOLERANCE off it, and the
    waveforms and figures are then None.
    """
    common = {"band": band, "vc": f"{vc:.6g}"}
    if target:
        period = 1 / target
        common.update({
            "tmax": f"{period / (steps_per_period or STEPS_PER_PERIOD):.3g}",
            "target": f"{target:.6g}",
            "tolerance": f"{TOLERANCE:.6g}",
            "check_from": f"{CHECK_FROM * period:.6g}",
            "check_to": f"{(CHECK_FROM + CHECK_PERIODS) * period:.6g}",
        })
    with cores.expect(float(parameters.get("stop", 0)) * 1e9 * CPU_PER_NS):
        log, cpu = spice.run_block(DECK, folder, corner, {**common, **parameters})
    frequency = None
    if target:
        frequency, missed = phase.frequency_check(log, target, TOLERANCE, "gate", "gate deck")
        print(f"  run {folder.name} at band {band}, V_C {vc:.4f} V: ring at {frequency / 1e6:.2f} MHz, {cpu:.0f} s CPU"
              + ("" if not missed else ", off target, run ended"))
        if missed:
            return None, None, frequency
    else:
        print(f"  run {folder.name}: {cpu:.0f} s CPU")
    rows = spice.values(log, "gate")
    if len(rows) != 1:
        raise spice.SimulationError(f"the gate deck printed {len(rows)} result lines, expected 1")
    if parameters.get("stopped"):
        return None, rows[0], frequency
    waves = phase.read_waves(folder / "gate.txt", WAVES)
    return waves, rows[0], frequency


def tuned_run(corner, folder, target, search, schedule):
    """Runs at V_C steps from a first guess, in the band that the search kept, until the run's own check is on target.

    search is the band and its frequency at vdd/2; schedule(period) gives the deck parameters of the case;
    returns waves, figures, band, V_C and the ring frequency of the run that passed.
    """
    band, middle = search
    points = [(corner.vdd / 2, middle)]
    vc = tuning.vc_guess(corner, middle, target)
    for step in range(STEPS):
        waves, row, frequency = run(corner, folder / f"switch_{target / 1e6:.0f}", band, vc, schedule(1 / target), target)
        if waves is not None:
            return waves, row, band, vc, frequency
        points.append((vc, frequency))
        vc = tuning.vc_step(corner, points, target)
    raise measure.MeasureError(f"no V_C within {TOLERANCE:.0%} of {target / 1e6:.0f} MHz in band {band} after {STEPS} steps")


def ring_period(waves, vdd):
    """Median period of the ring over a run, which leaves out the time that it stands still."""
    time = waves["time"]
    ring, _ = phase.clock_edges(time, waves["v(p1)"] - waves["v(n1)"] + vdd / 2, vdd)
    if ring.size < 3:
        raise measure.MeasureError(f"{ring.size} ring edges in the run, need 3")
    return float(np.median(np.diff(ring)))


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


def bursts(period, count, cursor=None, open_periods=None):
    """gate_en edges and openings of count bursts from cursor on (START), and the cursor after them."""
    cursor = START if cursor is None else cursor
    open_periods = open_periods or OPEN
    times, opens = [], []
    for burst in range(count):
        opens.append((cursor + OFFSETS[2 * burst]) * period)
        times += [opens[-1], (cursor + open_periods + OFFSETS[2 * burst + 1]) * period]
        cursor += open_periods + CLOSED
    return times, opens, cursor


def switching_case(corner, folder, target, search, cases):
    """gate_en opened and closed while the ring runs at target."""
    def schedule(period):
        times, _, cursor = bursts(period, BURSTS[target])
        stop = (cursor + CLOSED) * period
        return {"stop": f"{stop:.6g}", **gate_times(times, stop)}

    name = f"{target / 1e6:.0f} MHz"
    print(f"{name}: {BURSTS[target]} openings of gate_en")
    waves, _, band, vc, frequency = tuned_run(corner, folder, target, search, schedule)
    _, opens, cursor = bursts(1 / target, BURSTS[target])
    time, values = waves["time"], [waves[pin] for pin in PINS]
    period = ring_period(waves, corner.vdd)
    print(f"  ring at {1 / period / 1e6:.2f} MHz over the run, the period of every phase below")
    cases.phase(name, time, values, corner.vdd, period)
    check_bursts(cases, name, time, values, corner.vdd, opens, (cursor + CLOSED) / target)


def turn_off_schedule(period):
    """Bursts, the reference stop and the turn-off at one period, as times in seconds."""
    times, opens, cursor = bursts(period, BURSTS[600e6])

    # reference stop, then gate_en and bias_en fall together with the gates open
    opens.append((cursor + OFFSETS[4]) * period)
    times += [opens[-1], (cursor + OPEN + OFFSETS[5]) * period]
    cursor += OPEN + HELD
    opens.append((cursor + OFFSETS[6]) * period)
    off = (cursor + OPEN + OFFSETS[7]) * period
    times.append(opens[-1])

    # bias_en back on, then gate_en for one more burst
    on = off + OFF_TIME
    reopen = on + REOPEN
    opens.append(reopen)
    closed = reopen + (OPEN + OFFSETS[9]) * period
    times += [off, reopen, closed]
    stop = closed + CLOSED * period
    return {"times": times, "opens": opens, "off": off, "on": on, "reopen": reopen, "stop": stop}


def turn_off_case(corner, folder, search, cases):
    """At 600 MHz: bursts, the reference stop, then gate_en and bias_en fall together and come back (R5)."""
    def schedule(period):
        found = turn_off_schedule(period)
        return {
            "stop": f"{found['stop']:.6g}",
            "off": f"{found['off']:.6g}",
            "on": f"{found['on']:.6g}",
            "quiet_from": f"{found['off'] + STOPPED_BY:.6g}",
            "quiet_to": f"{found['on']:.6g}",
            **gate_times(found["times"], found["stop"]),
        }

    target = 600e6
    plan = turn_off_schedule(1 / target)
    off, on, reopen, stop = plan["off"], plan["on"], plan["reopen"], plan["stop"]
    print(f"600 MHz: {len(plan['opens'])} openings of gate_en, the last two around a reference stop; gate_en and "
          f"bias_en fall at {off * 1e9:.1f} ns, bias_en rises at {on * 1e9:.1f} ns, gate_en at {reopen * 1e9:.1f} ns, "
          f"{stop * 1e9:.0f} ns")
    waves, row, band, vc, frequency = tuned_run(corner, folder, target, search, schedule)
    time, values = waves["time"], [waves[pin] for pin in PINS]
    vdd, period = corner.vdd, ring_period(waves, corner.vdd)
    print(f"  ring at {1 / period / 1e6:.2f} MHz over the run, the period of every phase below")

    # every phase over the run, and over the turn-off from the last opening before it
    cases.phase("600 MHz", time, values, vdd, period)
    late = time >= plan["opens"][-2]
    cases.phase("turn-off", time[late], [value[late] for value in values], vdd, period)

    # whole bursts, the one cut by the turn-off closed before the ring stops
    check_bursts(cases, "600 MHz", time, values, vdd, plan["opens"], stop)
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
    print("  the fourth opening follows a reference stop with V_C held")


def step_comparison(corner, folder, band, vc, steps, start, open_periods):
    """By hand: two bursts at 600 MHz at one band and V_C for each longest step, with their figures."""
    target = 600e6
    times, opens, cursor = bursts(1 / target, 2, start, open_periods)
    stop = (cursor + CLOSED) / target
    print(f"gate deck at {corner.name}, band {band}, V_C {vc} V, bursts of {open_periods} periods from period {start}")
    for step in steps:
        run_folder = folder / f"step_{step * 1e12:.0f}ps"
        parameters = {"stop": f"{stop:.6g}", **gate_times(times, stop)}
        waves, _, _ = run(corner, run_folder, band, vc, parameters, target, steps_per_period=1 / (target * step))
        if waves is None:
            raise measure.MeasureError(f"band {band} at V_C {vc} V is off 600 MHz")
        time, values = waves["time"], [waves[pin] for pin in PINS]
        period = ring_period(waves, corner.vdd)
        shortest, runts = phase.shortest_phase(time, values, corner.vdd, period)
        bounds = list(opens) + [stop]
        found = [counts(time, values, corner.vdd, start, end) for start, end in zip(bounds[:-1], bounds[1:])]
        log = (run_folder / "hq_gate.log").read_text()
        iterations = [line.split("=")[-1].strip() for line in log.splitlines() if line.startswith("Total iterations")]
        print(f"  {step * 1e12:.0f} ps: shortest phase {shortest:.3f} %, pulses {found}, {runts} runts, "
              f"ring {1e-6 / period:.3f} MHz, {iterations[-1] if iterations else 'unknown'} iterations", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.HAND_CORNERS), help="corner when run outside sign-off")
    parser.add_argument("--seed", type=int, default=0, help="mismatch sample when run outside sign-off (0: none)")
    parser.add_argument("--folder", help="run folder when run outside sign-off")
    parser.add_argument("--band", type=int, help="by hand, with --vc and --step: band of a step comparison")
    parser.add_argument("--vc", type=float, help="by hand: V_C of a step comparison")
    parser.add_argument("--step", type=float, action="append", help="by hand: one run at this longest step in seconds, once for each step")
    parser.add_argument("--open", type=int, help="by hand: periods that gate_en stays open in a step comparison")
    parser.add_argument("--start", type=int, help="by hand: periods before the first opening in a step comparison")
    parser.add_argument("--switching-only", action="store_true",
                        help="only the switching cases at 600 and 400 MHz, without the reference stop, the turn-off and the stopped run")
    arguments = parser.parse_args()
    # this job's simulator runs wait behind those of jobs due before it (hq.cores)
    cores.bench_due("gate_fast_hot" if arguments.switching_only else "gate")
    compared = (arguments.band, arguments.vc, arguments.step)
    if any(item is not None for item in compared) and any(item is None for item in compared):
        parser.error("--band, --vc and --step go together")
    if arguments.switching_only and any(item is not None for item in compared):
        parser.error("--switching-only runs the sign-off cases, not a step comparison")
    if os.environ.get("SIGNOFF_HEADER") and arguments.step:
        parser.error("--band, --vc, --step, --open and --start are for runs by hand")

    if arguments.step:
        corner, folder = run_corner(arguments, "gate")
        step_comparison(corner, folder, arguments.band, arguments.vc, arguments.step,
                        arguments.start or START, arguments.open or OPEN)
        return 0

    corner, folder = run_corner(arguments, "gate")
    print(f"gate bench at {corner.name}: {corner.vdd} V, {corner.temp} C, run folder {folder}")
    cases = Cases()

    if arguments.switching_only:
        # the searches run one after another, each reusing the band points of the one before
        known = {}
        with ThreadPoolExecutor(max_workers=len(SWITCHING_ONLY)) as pool:
            cases_run = []
            for target in SWITCHING_ONLY:
                search = tuning.band_search(corner, folder / "bands", target, known)
                cases_run.append(pool.submit(switching_case, corner, folder, target, search, cases))
            for item in cases_run:
                item.result()
        print(f"gate_case_failures = {cases.failures}")
        print(f"min_phase_pct = {cases.shortest:.3f}")
        return 0

    # The 600 MHz turn-off run is the longest of the bench, so start it, and the stopped run, as soon as the
    # 600 MHz band search is done; the 500 and 400 MHz searches follow beside it, each reusing the band points of
    # the searches before it, and then their bursts.
    known = {}
    targets = sorted(BURSTS, reverse=True)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        first = tuning.band_search(corner, folder / "bands", targets[0], known)
        cases_run = [pool.submit(turn_off_case, corner, folder, first, cases)]
        stopped = pool.submit(run, corner, folder / "stopped", 7, corner.vdd / 2, {"stopped": 1})
        for target in targets[1:]:
            search = tuning.band_search(corner, folder / "bands", target, known)
            cases_run.append(pool.submit(switching_case, corner, folder, target, search, cases))
        for item in cases_run:
            item.result()
        _, row, _ = stopped.result()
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
