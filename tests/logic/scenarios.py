"""Cases of the logic bench: hq_ctrl against the phase-domain loop"""

import math
import os
from pathlib import Path

import numpy as np

from hq import cosim, frac
from hq.cosim import BAND, CTRL, CTRL_ENABLE, CTRL_FRAC, DIV, DTC_GAIN, FRAC0, FRAC1, PERIOD, STATUS, Harness
from hq.model import REFERENCE_FREQUENCY

COUNT_WINDOW = 32
LOCK_LIMIT = 20e-6
HELD_STEP_LOCK = 30e-3
HELD_STEP_ACQUISITION = 100e-3
TRIP_LIMIT = 300e-9
FAST_TRIP_LIMIT = 2 * PERIOD
GAP = 500e-9
SETTLE_AFTER_LOCK = 1e-6
WINDOW = COUNT_WINDOW * PERIOD
FAILURE_WINDOWS = 8
BIAS_CYCLES = 16
UNUSED_FROM = 7
FRAC_RECORD = 2e-6


class Verdict:
    """Checks of one case, each with the figure it judged."""

    def __init__(self):
        self.failed = []
        self.figures = []

    def check(self, passed, text):
        self.figures.append(text if passed else f"{text} [fail]")
        if not passed:
            self.failed.append(text)
        return passed

    def result(self, **extra):
        return {"passed": not self.failed, "figure": "; ".join(self.figures), "failed": self.failed, **extra}


def trace(harness, case):
    folder = os.environ.get("HQ_TRACES")
    if folder:
        Path(folder).mkdir(parents=True, exist_ok=True)
        harness.dump(Path(folder) / f"{case['name']}.txt")


def microseconds(value):
    return "none" if value is None else f"{value * 1e6:.2f} us"


def millivolts(value):
    return "none" if value is None else f"{value * 1e3:.1f} mV"


def first_change(harness, name, value, since):
    for when, level, vc in harness.changes(name, since):
        if level == value:
            return when, vc
    return None, None


def case_harness(dut, case, **extra):
    """Harness of a case; a case with a fraction gets the corner's behavioural DTC, or one of dtc_step."""
    harness = Harness(dut, case["parameters"], divide=case["divide"], dtc_seed=case.get("dtc_seed", 1), **extra)
    if "fraction" in case:
        if "dtc_step" in case:
            harness.dtc = frac.Dtc(case["dtc_step"], bow_steps=frac.DTC_BOW_STEPS, jitter=frac.DTC_JITTER)
        else:
            harness.dtc = frac.dtc_for(harness.parameters.corner)
    return harness


def target_frequency(case):
    return frac.ratio(case["divide"], case.get("fraction", 0)) * REFERENCE_FREQUENCY


async def start_locked(harness, divide, verdict, label="lock", fraction=None):
    """Reset, write N (and F with frac_en) and run to STATUS.locked; returns the lock time from reset release, or None."""
    await harness.reset()
    if fraction is None:
        harness.write(DIV, divide)
    else:
        cosim.write_channel(harness, divide, fraction)
    await harness.run(harness.released + LOCK_LIMIT, stop=lambda h: h.value("ready") == 1)
    lock_time = harness.time - harness.released if harness.value("ready") == 1 else None
    verdict.check(lock_time is not None, f"{label} {microseconds(lock_time)}")
    return lock_time


async def run_locked(harness, limit):
    """Run until locked is set; returns the time taken, or None."""
    start = harness.time
    await harness.run(start + limit, stop=lambda h: h.value("locked") == 1)
    return harness.time - start if harness.value("locked") == 1 else None


async def relock_after_trip(harness, verdict):
    """Time from now to a new lock, once the reference domain has cleared locked; None if either never comes."""
    start = harness.time
    await harness.run(start + 20 * PERIOD, stop=lambda h: h.value("locked") == 0)
    if not verdict.check(harness.value("locked") == 0, "locked cleared after the trip"):
        return None
    relock = await run_locked(harness, LOCK_LIMIT)
    return None if relock is None else harness.time - start


def window_check(harness, verdict):
    low, high = harness.parameters.window()
    vc = harness.settled_vc()
    verdict.check(low <= vc <= high, f"V_C {vc:.3f} V in {low:.2f} to {high:.2f} V")


def resume_time(last_rise, period, earliest, phase):
    """First time at or after earliest that lies phase degrees of fb after its rising edges."""
    offset = phase / 360.0 * period
    cycles = max(0, math.ceil((earliest - last_rise - offset) / period))
    return last_rise + offset + cycles * period


def resume_in_phase(harness, earliest, phase):
    last = harness.fb_rises[-1] if harness.fb_rises else earliest
    return resume_time(last, harness.fb_period(), earliest, phase)


# cold start

async def cold_start(dut, case):
    verdict = Verdict()
    harness = Harness(dut, case["parameters"], divide=case["divide"])
    lock_time = await start_locked(harness, case["divide"], verdict)
    if lock_time is not None:
        verdict.check(lock_time <= LOCK_LIMIT, f"limit {microseconds(LOCK_LIMIT)}")
        verdict.check(harness.value("gate_en") == 1, f"gate_en {harness.value('gate_en')}")
        window_check(harness, verdict)
        trips = [change for change in harness.changes("trip") if change[1] == 1]
        verdict.check(not trips, f"{len(trips)} watchdog trips")
    trace(harness, case)
    return verdict.result(lock_time=lock_time, band=harness.value("band"))


# calibration that cannot succeed

def reach_margin(parameters, divide, slow):
    """Counts by which the end band misses the target at the far end of its window, from the table."""
    target = divide * REFERENCE_FREQUENCY
    if slow:
        count = parameters.ring_frequency(7, parameters.force_levels[2]) / target * COUNT_WINDOW
        return COUNT_WINDOW - count, 7, count
    count = parameters.ring_frequency(0, parameters.force_levels[1]) / target * COUNT_WINDOW
    return count - COUNT_WINDOW, 0, count


async def calibration_failure(dut, case):
    verdict = Verdict()
    harness = Harness(dut, case["parameters"], divide=case["divide"])
    parameters = harness.parameters.scaled(case["scale"])
    harness.parameters.frequency = parameters.frequency
    margin, band, count = reach_margin(harness.parameters, case["divide"], case["scale"] < 1)
    verdict.check(margin >= 2, f"band {band} counts {count:.1f} at its far end, {margin:.1f} counts out of reach")

    await harness.reset()
    harness.write(DIV, case["divide"])
    await harness.run(harness.released + LOCK_LIMIT, stop=lambda h: h.value("cal_fail") == 1)
    failed_at = harness.time - harness.released if harness.value("cal_fail") == 1 else None
    verdict.check(failed_at is not None, f"cal_fail after {microseconds(failed_at)}")
    await harness.run(harness.time + 2e-6)
    verdict.check(harness.value("cal_fail") == 1 and harness.value("pump_en") == 0,
                  f"cal_fail {harness.value('cal_fail')} pump_en {harness.value('pump_en')} 2 us later")
    opened = [change for change in harness.changes("gate_en") if change[1] == 1]
    verdict.check(not opened and harness.value("gate_en") == 0, f"gate_en opened {len(opened)} times")
    verdict.check(harness.value("band") == band, f"band {harness.value('band')}")
    trace(harness, case)
    return verdict.result(margin=margin)


# reference stopped and restarted

async def reach_stage(harness, stage, verdict):
    """Run to the point where the reference is to stop; returns False if it is never reached."""
    acquiring = lambda h: h.state_name() == "ACQUIRE"
    if stage == "acquisition":
        await harness.run(harness.released + LOCK_LIMIT, stop=acquiring)
        await harness.run(harness.time + 150e-9)
        return acquiring(harness)
    if stage == "lock_windows":
        counted = lambda h: acquiring(h) and int(h.dut.exact_windows.value) >= 2
        await harness.run(harness.released + LOCK_LIMIT, stop=counted)
        await harness.run(harness.time + 300e-9)
        return acquiring(harness)
    await harness.run(harness.released + LOCK_LIMIT, stop=lambda h: h.value("locked") == 1)
    if harness.value("locked") != 1:
        return False
    await harness.run(harness.time + SETTLE_AFTER_LOCK)
    if stage == "lock":
        return harness.value("locked") == 1

    # relock: a first gap in lock, then the judged one during the relock
    first = harness.time
    harness.stop_reference(first)
    await harness.run(first + GAP)
    harness.resume_reference(resume_in_phase(harness, harness.time, 0))
    await harness.run(harness.time + 4e-6, stop=lambda h: h.state_name() == "ACQUIRE" and h.time > first + GAP)
    await harness.run(harness.time + 400e-9)
    verdict.check(True, f"first gap {GAP * 1e9:.0f} ns in lock")
    return acquiring(harness)


async def reference_gap(dut, case, harness, verdict, limit):
    """Stop the reference now for GAP, restart it at case['phase'] of fb and judge the recovery."""
    band = harness.value("band")
    stop = harness.time
    harness.stop_reference(stop)
    await harness.run(stop + GAP)
    resume = resume_in_phase(harness, harness.time, case.get("phase", 0))
    harness.resume_reference(resume)
    missing = [entry for entry in harness.missing if entry[0] >= stop]
    first_missing, vc_before = missing[0] if missing else (None, None)

    # trip and held V_C
    tripped, vc_after = first_change(harness, "pump_en", 0, stop)
    delay = None if tripped is None or first_missing is None else tripped - first_missing
    verdict.check(delay is not None and delay <= TRIP_LIMIT, f"pump off {microseconds(delay)} after the first missing edge")
    step = None if vc_after is None else abs(vc_after - vc_before)
    verdict.check(step is not None and step <= limit, f"held step {millivolts(step)} (limit {millivolts(limit)})")
    drift = abs(harness.settled_vc() - vc_after) if vc_after is not None else None
    verdict.check(drift is not None and drift <= 1e-3, f"drift while held {millivolts(drift)}")
    gates = harness.changes("gate_en", stop)
    verdict.check(all(level == 0 for _, level, _ in gates), "gate_en low through the gap")

    # relock from the held band; locked reads 1 until the reference domain runs again
    relock = await relock_after_trip(harness, verdict)
    verdict.check(relock is not None, f"relock {microseconds(relock)} after the return")
    windows = None
    if relock is not None:
        acquiring, _ = first_change(harness, "state", cosim.STATES.index("ACQUIRE"), resume)
        windows = None if acquiring is None else (harness.time - acquiring) / WINDOW
        verdict.check(windows is not None and windows < FAILURE_WINDOWS,
                      f"relock {windows:.1f} windows after acquisition began (search after {FAILURE_WINDOWS})"
                      if windows is not None else "acquisition never began")
    forced = [change for change in harness.changes("vc_force", stop) if change[1] != 0]
    verdict.check(not forced and harness.value("band") == band, f"no search, band {harness.value('band')}")
    await harness.run(harness.time + 2 * PERIOD)
    verdict.check(harness.value("gate_en") == 1, f"gate_en {harness.value('gate_en')} after relock")
    verdict.check(harness.value("ref_lost") == 1, f"ref_lost {harness.value('ref_lost')}")
    return {"held_step": step, "relock": relock, "relock_windows": windows}


async def reference_stop(dut, case):
    verdict = Verdict()
    harness = Harness(dut, case["parameters"], divide=case["divide"])
    await harness.reset()
    harness.write(DIV, case["divide"])
    stage = case["stage"]
    if not verdict.check(await reach_stage(harness, stage, verdict), f"reached {stage}"):
        trace(harness, case)
        return verdict.result()
    limit = HELD_STEP_LOCK if stage == "lock" else HELD_STEP_ACQUISITION
    figures = await reference_gap(dut, case, harness, verdict, limit)
    trace(harness, case)
    return verdict.result(**figures)


async def missing_edge(dut, case):
    verdict = Verdict()
    harness = Harness(dut, case["parameters"], divide=case["divide"])
    await start_locked(harness, case["divide"], verdict)
    await harness.run(harness.time + SETTLE_AFTER_LOCK)
    band = harness.value("band")
    edge = harness.next_reference() + PERIOD
    harness.skip_reference_edge(edge)
    await harness.run(edge + 10 * PERIOD)

    tripped, vc_after = first_change(harness, "pump_en", 0, edge - PERIOD)
    closed, _ = first_change(harness, "gate_en", 0, edge - PERIOD)
    vc_before = harness.missing[0][1] if harness.missing else None
    delay = None if tripped is None else tripped - edge
    verdict.check(delay is not None and delay <= FAST_TRIP_LIMIT, f"pump off {microseconds(delay)} after the missing edge")
    verdict.check(closed is not None and closed <= tripped + 1e-12, "gate_en fell with pump_en")
    step = None if vc_after is None or vc_before is None else abs(vc_after - vc_before)
    verdict.check(step is not None and step <= HELD_STEP_LOCK, f"held step {millivolts(step)} (limit {millivolts(HELD_STEP_LOCK)})")
    relock = await relock_after_trip(harness, verdict)
    verdict.check(relock is not None, f"relock {microseconds(relock)}")
    await harness.run(harness.time + 2 * PERIOD)
    verdict.check(harness.value("gate_en") == 1 and harness.value("ref_lost") == 1,
                  f"gate_en {harness.value('gate_en')} ref_lost {harness.value('ref_lost')} after relock")
    verdict.check(harness.value("band") == band, f"band {harness.value('band')} held")
    trace(harness, case)
    return verdict.result()


async def reference_lost(dut, case):
    verdict = Verdict()
    harness = Harness(dut, case["parameters"], divide=case["divide"])
    await start_locked(harness, case["divide"], verdict)
    await harness.run(harness.time + SETTLE_AFTER_LOCK)
    stop = harness.time
    harness.stop_reference(stop)
    await harness.run(stop + 5e-6)
    first_missing, vc_before = harness.missing[0] if harness.missing else (None, None)
    tripped, vc_after = first_change(harness, "pump_en", 0, stop)
    delay = None if tripped is None or first_missing is None else tripped - first_missing
    verdict.check(delay is not None and delay <= TRIP_LIMIT, f"pump off {microseconds(delay)} after the first missing edge")
    verdict.check(harness.value("gate_en") == 0 and harness.value("pump_en") == 0,
                  f"gate_en {harness.value('gate_en')} pump_en {harness.value('pump_en')} after 5 us")
    verdict.check(harness.value("trip") == 1, f"ref_lost held in the fb domain ({harness.value('trip')})")
    step = None if vc_after is None else abs(vc_after - vc_before)
    verdict.check(step is not None and step <= HELD_STEP_LOCK, f"held step {millivolts(step)} (limit {millivolts(HELD_STEP_LOCK)})")
    drift = None if vc_after is None else abs(harness.settled_vc() - vc_after)
    verdict.check(drift is not None and drift <= 1e-3, f"drift over 5 us {millivolts(drift)}")
    trace(harness, case)
    return verdict.result()


# band that tops out short of the target, or bottoms out above it

def slow_band(parameters, band, target, share=0.98):
    """Clip a band's f-V_C table at share of the target, as a band that tops out short."""
    parameters.frequency[band] = [min(value, share * target) for value in parameters.frequency[band]]


def fast_band(parameters, band, target, share=1.02):
    """Raise a band's f-V_C table to share of the target, as a band that bottoms out above it."""
    parameters.frequency[band] = [max(value, share * target) for value in parameters.frequency[band]]


def acquired_bands(harness, since):
    """Bands in which an acquisition began since a time, in order."""
    acquire = cosim.STATES.index("ACQUIRE")
    bands, band = [], None
    for when, name, value, _ in harness.history:
        if name == "band":
            band = value
        elif name == "state" and value == acquire and when >= since and (not bands or bands[-1] != band):
            bands.append(band)
    return bands


def far_end_counted(harness, since, band):
    """True if an end band was counted with V_C forced to its far end since a time."""
    level = {7: 3, 0: 2}.get(band)
    current = None
    for when, name, value, _ in harness.history:
        if name == "band":
            current = value
        elif name == "vc_force" and value == level and when >= since and current == band:
            return True
    return False


def lock_changes(harness, since, band):
    """Times at which locked fell in a band with the reference beating over the window before, and times at
    which it rose in that band, since a time."""
    losses, locks, current = [], [], None
    for when, name, value, _ in harness.history:
        if name == "band":
            current = value
        elif name == "locked" and when >= since and current == band:
            beating = not any(when - WINDOW <= missing <= when for missing, _ in harness.missing)
            if value == 1:
                locks.append(when)
            elif value == 0 and beating:
                losses.append(when)
    return losses, locks


async def band_short(dut, case):
    verdict = Verdict()
    divide = case["divide"]
    target = target_frequency(case)
    harness = case_harness(dut, case)
    await start_locked(harness, divide, verdict, fraction=case.get("fraction"))
    await harness.run(harness.time + SETTLE_AFTER_LOCK)
    band = harness.value("band")
    fast = case.get("fast", False)
    alter = fast_band if fast else slow_band
    share = case.get("share", 1.02 if fast else 0.98)
    bands = range(band, 8) if case.get("upwards") else [band]
    neighbour = band - 1 if fast else band + 1
    changed = harness.time

    if case["variant"] == "relocking":
        harness.stop_reference(changed)
        await harness.run(changed + GAP)
        for index in bands:
            alter(harness.parameters, index, target, share)
        harness.loop.set_inputs()
        harness.resume_reference(resume_in_phase(harness, harness.time, 0))
    else:
        for index in bands:
            alter(harness.parameters, index, target, share)
        harness.loop.set_inputs()

        # the count error clears locked, or for a fast band the fast path trips on dn first
        await harness.run(changed + 20 * WINDOW, stop=lambda h: h.value("locked") == 0)
        lost = harness.time - changed if harness.value("locked") == 0 else None
        verdict.check(lost is not None, f"locked cleared {microseconds(lost)} after the change")

    # a search, then lock in the neighbour band, or cal_fail once that band has failed too
    reachable = 0 <= neighbour <= 7 and neighbour not in bands
    ended = lambda h: h.value("cal_fail") == 1 or (reachable and h.value("locked") == 1 and h.value("band") == neighbour)
    await harness.run(changed + 60e-6, stop=ended)
    searched = [change for change in harness.changes("vc_force", changed) if change[1] == 1]
    verdict.check(bool(searched), f"search {'started' if searched else 'never started'}")
    kind = "fast" if fast else "short"
    outcome = "cal_fail" if harness.value("cal_fail") == 1 else f"lock in band {harness.value('band')}" if ended(harness) else "no end"
    verdict.check(ended(harness), f"{outcome} {microseconds(harness.time - changed)} after the change (band {band} {kind})")
    tried = acquired_bands(harness, changed)
    if reachable:
        verdict.check(harness.value("locked") == 1 and harness.value("band") == neighbour and harness.value("cal_fail") == 0,
                      f"lock in the neighbour band {neighbour}, bands tried {tried}")
    else:
        verdict.check(harness.value("cal_fail") == 1, f"cal_fail with the neighbour band {neighbour} out of reach, bands tried {tried}")
        if 0 <= neighbour <= 7:
            # the search may instead end at the end band on that side, whose far-end count sets cal_fail
            end = 0 if fast else 7
            counted = far_end_counted(harness, changed, neighbour) or far_end_counted(harness, changed, end)
            verdict.check(neighbour in tried or counted,
                          f"band {neighbour} {'tried' if neighbour in tried else 'never tried'}, band {end} "
                          f"{'counted' if counted else 'not counted'} at its far end, before cal_fail")
    if harness.value("cal_fail") == 1:
        verdict.check(harness.value("pump_en") == 0 and harness.value("gate_en") == 0, "pump off and gates closed")

    # a band out of reach may relock once after it first loses lock, and never again
    for index in bands:
        losses, locks = lock_changes(harness, changed, index)
        relocks = [when for when in locks if losses and when > losses[0]]
        if losses or index == band:
            lost_at = ", ".join(microseconds(when - changed) for when in losses) or "none"
            verdict.check(len(relocks) <= 1, f"band {index} lost lock at {lost_at}, {len(relocks)} relocks after the first loss")

    # the reference kept beating, so the loss reads as lock_lost and never as ref_lost
    if case["variant"] == "locked":
        verdict.check(harness.value("lock_lost") == 1 and harness.value("ref_lost") == 0,
                      f"lock_lost {harness.value('lock_lost')} ref_lost {harness.value('ref_lost')} at the end")
    trace(harness, case)
    return verdict.result()


# reference gaps inside count windows

async def count_gap(dut, case):
    verdict = Verdict()
    harness = Harness(dut, case["parameters"], divide=case["divide"])
    await harness.reset()
    harness.write(DIV, case["divide"])
    level = case["force"]
    in_window = lambda h: h.state_name() == "WINDOW" and h.value("vc_force") == level
    await harness.run(harness.released + LOCK_LIMIT, stop=in_window)
    if not verdict.check(in_window(harness), f"count window at vc_force {level} reached"):
        trace(harness, case)
        return verdict.result()
    await harness.run(harness.time + 10 * PERIOD)
    stop = harness.time
    harness.stop_reference(stop)
    await harness.run(stop + case["gap"])
    harness.resume_reference(harness.time + PERIOD / 3)

    discarded = []

    # note each discarded count once, in the cycle that reads it
    def discards(h):
        if h.state_name() == "RESULT" and int(h.dut.result_valid.value) and int(h.dut.result_gap.value):
            if not discarded or h.time - discarded[-1] > PERIOD:
                discarded.append(h.time)
        return False

    harness.watch(discards)
    lock = await run_locked(harness, LOCK_LIMIT)
    verdict.check(bool(discarded), f"{len(discarded)} count discarded after a {case['gap'] * 1e9:.0f} ns gap")
    failed = [change for change in harness.changes("cal_fail") if change[1] == 1]
    verdict.check(not failed, "no cal_fail" if not failed else "cal_fail set")
    verdict.check(lock is not None, f"lock {microseconds(lock)} after the gap")
    trace(harness, case)
    return verdict.result()


# ref-to-fb offset and jitter around the lock point

async def offset_sweep(dut, case):
    verdict = Verdict()
    harness = Harness(dut, case["parameters"], divide=case["divide"], offset=case["offset"],
                      jitter=case["jitter"], seed=case["seed"])
    lock_time = await start_locked(harness, case["divide"], verdict)
    if lock_time is not None:
        verdict.check(lock_time <= LOCK_LIMIT, f"limit {microseconds(LOCK_LIMIT)}")
        await harness.run(harness.time + 8 * WINDOW)
        verdict.check(harness.value("locked") == 1 and harness.value("lock_lost") == 0,
                      f"locked {harness.value('locked')} lock_lost {harness.value('lock_lost')} eight windows on")
    trips = [change for change in harness.changes("trip") if change[1] == 1]
    verdict.check(not trips and harness.value("ref_lost") == 0, f"{len(trips)} watchdog trips")
    trace(harness, case)
    return verdict.result(lock_time=lock_time)


# new N while locked

async def divide_change(dut, case):
    verdict = Verdict()
    start, new = case["divide"], case["new_divide"]
    harness = Harness(dut, case["parameters"], divide=start)
    await start_locked(harness, start, verdict, label=f"lock at N = {start}")
    await harness.run(harness.time + SETTLE_AFTER_LOCK)
    written = harness.time
    harness.write(DIV, new)
    await harness.run(written + 4 * PERIOD)

    closed, _ = first_change(harness, "gate_en", 0, written)
    pumped, _ = first_change(harness, "pump_en", 0, written)
    moved, _ = first_change(harness, "div", new - 8, written)
    ordered = None not in (closed, pumped) and closed <= pumped and (moved is None or closed <= moved)
    verdict.check(ordered, "gates closed before the pump and the divider changed")
    relock = await run_locked(harness, LOCK_LIMIT)
    searched = [change for change in harness.changes("vc_force", written) if change[1] == 1]
    verdict.check(bool(searched), "search at the new N" if searched else "no search")
    verdict.check(harness.value("div") == new - 8, f"div {harness.value('div')}")
    verdict.check(relock is not None, f"relock at N = {new} {microseconds(relock)} after the write")
    if relock is not None:
        window_check(harness, verdict)
        await harness.run(harness.time + 2 * PERIOD)
        verdict.check(harness.value("gate_en") == 1, f"gate_en {harness.value('gate_en')}")
    trace(harness, case)
    return verdict.result()


# reset while locked

async def reset_locked(dut, case):
    verdict = Verdict()
    harness = Harness(dut, case["parameters"], divide=case["divide"])
    await start_locked(harness, case["divide"], verdict)
    await harness.run(harness.time + SETTLE_AFTER_LOCK)
    asserted = harness.time
    await harness.drive(rst_n=0)
    levels = {name: harness.value(name) for name in ("bias_en", "gate_en", "pump_en", "locked")}
    verdict.check(all(value == 0 for value in levels.values()),
                  "at reset " + " ".join(f"{name} {value}" for name, value in levels.items()))
    await harness.run(harness.time + cosim.RESET_TIME)
    await harness.drive(rst_n=1)
    harness.released = harness.time
    harness.write(DIV, case["divide"])
    relock = await run_locked(harness, LOCK_LIMIT)
    verdict.check(relock is not None, f"lock {microseconds(relock)} after the release")
    verdict.check(asserted < harness.time, "reset applied in lock")
    trace(harness, case)
    return verdict.result()


# register port

REGISTERS = (("CTRL", CTRL), ("DIV", DIV), ("BAND", BAND), ("STATUS", STATUS))
FRAC_REGISTERS = (("FRAC0", FRAC0), ("FRAC1", FRAC1), ("DTC_GAIN", DTC_GAIN))


async def read_registers(harness, frac=False):
    values = {}
    listed = REGISTERS + FRAC_REGISTERS if frac else REGISTERS
    for name, address in listed:
        harness.read(address, lambda value, name=name: values.__setitem__(name, value))
    await harness.run(harness.time + (2 * len(listed) + 2) * PERIOD)
    return values


async def refused_divide(dut, case):
    verdict = Verdict()
    harness = Harness(dut, case["parameters"], divide=case["divide"])
    await start_locked(harness, case["divide"], verdict)
    for value in (7, 13, 0, 255):
        harness.write(DIV, value)
        await harness.run(harness.time + 4 * PERIOD)
        registers = await read_registers(harness)
        kept = registers.get("DIV") == case["divide"] and harness.value("div") == case["divide"] - 8
        err = harness.value("err") == 1
        verdict.check(kept and err and harness.value("locked") == 1,
                      f"N {value}: DIV {registers.get('DIV')} err {harness.value('err')} locked {harness.value('locked')}")
        harness.write(STATUS, 0x10)
        await harness.run(harness.time + 4 * PERIOD)
        verdict.check(harness.value("err") == 0, f"err cleared ({harness.value('err')})")
    trace(harness, case)
    return verdict.result()


async def unused_addresses(dut, case):
    verdict = Verdict()
    harness = Harness(dut, case["parameters"], divide=case["divide"])
    await start_locked(harness, case["divide"], verdict)
    before = await read_registers(harness, frac=True)
    written = harness.time
    for address in range(UNUSED_FROM, 16):
        harness.write(address, 0xFF)
    await harness.run(harness.time + 2 * (16 - UNUSED_FROM) * PERIOD + 10 * PERIOD)
    after = await read_registers(harness, frac=True)
    reads = []
    for address in range(UNUSED_FROM, 16):
        harness.read(address, reads.append)
    await harness.run(harness.time + 2 * (16 - UNUSED_FROM) * PERIOD + 4 * PERIOD)
    verdict.check(before == after, "registers unchanged: " + " ".join(f"{name} {value:#04x}" for name, value in after.items()))
    verdict.check(len(reads) == 16 - UNUSED_FROM and not any(reads), f"unused addresses read {sorted(set(reads))}")
    moved = [change for change in harness.changes("locked", written) + harness.changes("vc_force", written)]
    verdict.check(not moved and harness.value("locked") == 1, "lock undisturbed")
    trace(harness, case)
    return verdict.result()


# recalibration and band override from CTRL

def search_counts(parameters, divide):
    """Expected fb count of every band at V_mid over one window, from the table."""
    target = divide * REFERENCE_FREQUENCY
    vmid = parameters.force_levels[0]
    return [parameters.ring_frequency(band, vmid) / target * COUNT_WINDOW for band in range(8)]


async def recal_and_override(dut, case):
    verdict = Verdict()
    harness = Harness(dut, case["parameters"], divide=case["divide"])
    await start_locked(harness, case["divide"], verdict)
    band = harness.value("band")

    # a recal request searches again and relocks in a band the search may pick
    requested = harness.time
    harness.write(CTRL, 0x03)
    await harness.run(harness.time + 4 * PERIOD)
    registers = await read_registers(harness)
    relock = await run_locked(harness, LOCK_LIMIT)
    searched = [change for change in harness.changes("vc_force", requested) if change[1] == 1]
    verdict.check(bool(searched) and relock is not None, f"recal: search and relock {microseconds(relock)}")
    verdict.check(registers.get("CTRL") == 0x01, f"CTRL reads {registers.get('CTRL', 0):#04x} after recal")
    found = harness.value("band")
    counts = search_counts(harness.parameters, case["divide"])
    best = min(abs(count - COUNT_WINDOW) for count in counts)
    verdict.check(abs(counts[found] - COUNT_WINDOW) <= best + 1,
                  f"recal found band {found}, band {band} before ({counts[found]:.2f} and {counts[band]:.2f} counts at V_mid)")

    # an override skips the count windows and locks in the written band
    override = min(band + 1, 7) if case.get("above", True) else max(band - 1, 0)
    harness.write(BAND, override)
    started = harness.time
    harness.write(CTRL, 0x07)
    await harness.run(harness.time + 6 * PERIOD)
    relock = await run_locked(harness, LOCK_LIMIT)
    windows = [change for change in harness.changes("state", started) if change[1] == cosim.STATES.index("WINDOW")]
    registers = await read_registers(harness)
    verdict.check(not windows, f"override: {len(windows)} count windows")
    verdict.check(registers.get("BAND") == override and harness.value("band") == override,
                  f"BAND reads {registers.get('BAND')} for override {override}")
    verdict.check(relock is not None, f"lock in band {override} {microseconds(relock)}")
    trace(harness, case)
    return verdict.result()


# writes on the cycles around the end of the bias wait and of a recalibration's close

async def at_cycle(harness, state, timer, limit):
    """Run to the cycle in which the sequencer holds this state and timer value; False if it never comes."""
    seen = lambda h: h.state_name() == state and int(h.dut.timer.value) == timer
    await harness.run(harness.time + limit, stop=seen)
    return seen(harness)


async def settled_at(harness, divide, started, verdict):
    """Relock after the last write, and the checks that it took the N written."""
    relock = await run_locked(harness, LOCK_LIMIT)
    registers = await read_registers(harness)
    verdict.check(relock is not None, f"lock {microseconds(None if relock is None else harness.time - started)} after the write")
    verdict.check(harness.value("div") == divide - 8, f"div {harness.value('div')} for N = {divide}")
    verdict.check(registers.get("DIV") == divide and harness.value("err") == 0,
                  f"DIV reads {registers.get('DIV')}, err {harness.value('err')}")
    moved = [when for when, value, _ in harness.changes("div") if value == divide - 8]
    windows = [when for when, value, _ in harness.changes("state", moved[-1] if moved else math.inf)
               if value == cosim.STATES.index("WINDOW")]
    verdict.check(bool(windows), f"{len(windows)} count windows at N = {divide}")
    if relock is not None:
        window_check(harness, verdict)
        await harness.run(harness.time + 4 * WINDOW)
        verdict.check(harness.value("locked") == 1 and harness.value("lock_lost") == 0,
                      f"locked {harness.value('locked')} lock_lost {harness.value('lock_lost')} four windows on")
    return relock


async def bias_exit_write(dut, case):
    """DIV written on a cycle near the end of the start-up bias wait; offset 0 is its last cycle."""
    verdict = Verdict()
    harness = Harness(dut, case["parameters"], divide=case["divide"])
    await harness.reset()
    harness.write(DIV, case["divide"])
    offset = case["offset"]
    state, timer = ("BIAS", BIAS_CYCLES - 1 + offset) if offset <= 0 else ("SETTLE", offset - 1)
    reached = await at_cycle(harness, state, timer, 2e-6)
    if not verdict.check(reached, f"write on {state} cycle {timer}"):
        trace(harness, case)
        return verdict.result()
    written = harness.time
    harness.write(DIV, case["new_divide"])
    await settled_at(harness, case["new_divide"], written, verdict)
    lock_time = harness.time - harness.released if harness.value("locked") == 1 else None
    verdict.check(lock_time is not None and lock_time <= LOCK_LIMIT, f"lock {microseconds(lock_time)} after reset release")
    trace(harness, case)
    return verdict.result()


async def second_write(dut, case):
    """A first write in lock that starts a recalibration, then DIV written a few cycles after it."""
    verdict = Verdict()
    harness = Harness(dut, case["parameters"], divide=case["divide"])
    await start_locked(harness, case["divide"], verdict)
    await harness.run(harness.time + SETTLE_AFTER_LOCK)
    written = harness.time
    address, value = case["first"]
    harness.write(address, value)
    harness.write(DIV, case["new_divide"], cycles=case["cycles"])
    await harness.run(harness.time + (case["cycles"] + 4) * PERIOD)
    await settled_at(harness, case["new_divide"], written, verdict)
    trace(harness, case)
    return verdict.result()


# band override that cannot lock

async def override_out_of_reach(dut, case):
    verdict = Verdict()
    divide = case["divide"]
    target = divide * REFERENCE_FREQUENCY
    harness = Harness(dut, case["parameters"], divide=divide)
    await start_locked(harness, divide, verdict)
    fast = case["fast"]
    override = harness.value("band") + (-1 if fast else 1)
    share = (COUNT_WINDOW + (1 if fast else -1) * case["counts"]) / COUNT_WINDOW
    (fast_band if fast else slow_band)(harness.parameters, override, target, share)
    harness.loop.set_inputs()
    counts = [value / target * COUNT_WINDOW for value in harness.parameters.frequency[override]]
    miss = min(counts) - COUNT_WINDOW if fast else COUNT_WINDOW - max(counts)
    verdict.check(miss >= case["counts"] - 1e-9, f"band {override} {miss:.1f} counts out of reach over the whole table")

    # override in the band that cannot reach
    harness.write(BAND, override)
    started = harness.time
    harness.write(CTRL, 0x07)
    await harness.run(started + LOCK_LIMIT, stop=lambda h: h.value("cal_fail") == 1)
    failed = harness.time - started if harness.value("cal_fail") == 1 else None
    verdict.check(failed is not None, f"cal_fail {microseconds(failed)} after the override")
    await harness.run(harness.time + 2e-6)
    registers = await read_registers(harness)
    verdict.check(harness.state_name() == "FAILED" and harness.value("pump_en") == 0,
                  f"state {harness.state_name()} pump_en {harness.value('pump_en')} 2 us later")
    verdict.check(registers.get("STATUS") == 0x02, f"STATUS reads {registers.get('STATUS', 0):#04x}")
    verdict.check(harness.value("band") == override, f"band {harness.value('band')} held")
    opened = [change for change in harness.changes("gate_en", started + 4 * PERIOD) if change[1] == 1]
    verdict.check(not opened, f"gate_en opened {len(opened)} times after the override")

    # a recalibration in the band the search had found leaves the failure
    harness.write(BAND, override + (1 if fast else -1))
    harness.write(CTRL, 0x07)
    relock = await run_locked(harness, LOCK_LIMIT)
    verdict.check(relock is not None and harness.value("cal_fail") == 0,
                  f"recal: lock {microseconds(relock)} in band {harness.value('band')}, cal_fail {harness.value('cal_fail')}")
    trace(harness, case)
    return verdict.result(failed_after=failed)


# fractional-N mode

def right_gain(harness, case):
    return harness.dtc.right_gain(PERIOD / frac.ratio(case["divide"], case["fraction"]))


def picked_band_check(harness, case, verdict):
    """The band in use is one the search can pick at N_frac: within one count of the best at V_mid."""
    counts = search_counts(harness.parameters, frac.ratio(case["divide"], case["fraction"]))
    best = min(abs(count - COUNT_WINDOW) for count in counts)
    band = harness.value("band")
    verdict.check(abs(counts[band] - COUNT_WINDOW) <= best + 1,
                  f"band {band} ({counts[band]:.2f} counts at V_mid, best {COUNT_WINDOW + best:.2f} or {COUNT_WINDOW - best:.2f})")


def pfd_error(harness, since):
    """rms and largest fb-to-delayed-reference error (s) of the cycles recorded since a time."""
    errors = np.array([entry["fb_time"] - entry["pfd_time"] for entry in harness.records
                       if entry["ref_time"] >= since and "fb_time" in entry and "pfd_time" in entry])
    if not errors.size:
        return None, None
    return float(np.sqrt(np.mean(errors ** 2))), float(np.max(np.abs(errors)))


def no_false_alarms(harness, verdict, since=-math.inf):
    trips = [change for change in harness.changes("trip", since) if change[1] == 1]
    verdict.check(not trips and harness.value("lock_lost") == 0 and harness.value("ref_lost") == 0,
                  f"{len(trips)} watchdog trips, lock_lost {harness.value('lock_lost')} ref_lost {harness.value('ref_lost')}")


async def frac_cold_start(dut, case):
    """Cold start in the mode: STATUS.locked and the gain within 2 % of the right one within 20 us."""
    verdict = Verdict()
    harness = case_harness(dut, case)
    gains = cosim.track_gain(harness)
    right = right_gain(harness, case)
    lock_time = await start_locked(harness, case["divide"], verdict, fraction=case["fraction"])
    settled = None
    if lock_time is not None:
        # judge the gain from the cold-start limit on, and the PFD error over the record after it
        await harness.run(max(harness.time, harness.released + LOCK_LIMIT))
        harness.recording = True
        started = harness.time
        await harness.run(harness.time + FRAC_RECORD)
        harness.recording = False
        settled = cosim.frac_settle(harness, gains, right)
        verdict.check(settled is not None and max(settled, lock_time) <= LOCK_LIMIT,
                      f"gain settled {microseconds(settled)}, {gains[-1][1] / right:.4f} of the right one")
        verdict.check(harness.value("gate_en") == 1, f"gate_en {harness.value('gate_en')}")
        window_check(harness, verdict)
        picked_band_check(harness, case, verdict)
        rms, worst = pfd_error(harness, started)
        verdict.check(rms is not None, f"PFD error {rms * 1e12:.1f} ps rms, {worst * 1e12:.1f} ps at most over "
                      f"{FRAC_RECORD * 1e6:.0f} us" if rms is not None else "no PFD error recorded")
    no_false_alarms(harness, verdict)
    trace(harness, case)
    return verdict.result(lock_time=lock_time, settle_time=settled)


async def frac_write(dut, case):
    """F written in lock (FRAC0, then FRAC1): a search at the new N_frac and lock with the gain settled."""
    verdict = Verdict()
    harness = case_harness(dut, case)
    gains = cosim.track_gain(harness)
    await start_locked(harness, case["divide"], verdict, fraction=case["fraction"])
    await harness.run(harness.time + SETTLE_AFTER_LOCK)
    written = harness.time
    new = case["new_fraction"]
    harness.write(FRAC0, new & 0xFF)
    harness.write(FRAC1, new >> 8)
    await harness.run(written + 6 * PERIOD)
    closed, _ = first_change(harness, "gate_en", 0, written)
    verdict.check(closed is not None, f"gate_en fell {microseconds(None if closed is None else closed - written)} after the write")
    await harness.run(harness.time + LOCK_LIMIT, stop=lambda h: h.value("ready") == 1)
    relock = harness.time - written if harness.value("ready") == 1 else None
    verdict.check(relock is not None and relock <= LOCK_LIMIT, f"relock {microseconds(relock)} after the write")
    searched = [change for change in harness.changes("vc_force", written) if change[1] == 1]
    verdict.check(bool(searched), "search at the new F" if searched else "no search")
    moved = dict(case, fraction=new)
    right = right_gain(harness, moved)
    await harness.run(harness.time + SETTLE_AFTER_LOCK)
    since = [(when, gain) for when, gain in gains if when >= written]
    settled = cosim.settle_time(*zip(*since), right) if since else None
    verdict.check(settled is not None and settled - written <= LOCK_LIMIT,
                  f"gain settled {microseconds(None if settled is None else settled - written)} after the write, "
                  f"{gains[-1][1] / right:.4f} of the right one")
    registers = await read_registers(harness, frac=True)
    verdict.check(registers.get("FRAC0") == new & 0xFF and registers.get("FRAC1") == new >> 8 and harness.value("err") == 0,
                  f"FRAC0 {registers.get('FRAC0')} FRAC1 {registers.get('FRAC1')} err {harness.value('err')}")
    picked_band_check(harness, moved, verdict)
    no_false_alarms(harness, verdict)
    trace(harness, case)
    return verdict.result(relock=relock)


def gain_at(gains, when):
    """Gain word noted last at or before a time."""
    earlier = [gain for at, gain in gains if at <= when]
    return earlier[-1] if earlier else None


async def frac_reference_stop(dut, case):
    """The reference stopped for 500 ns in the mode, in lock or in acquisition, and the gain held across it."""
    verdict = Verdict()
    harness = case_harness(dut, case)
    gains = cosim.track_gain(harness)
    await harness.reset()
    cosim.write_channel(harness, case["divide"], case["fraction"])
    stage = case["stage"]
    if stage == "acquisition":
        await harness.run(harness.released + LOCK_LIMIT, stop=lambda h: h.state_name() == "ACQUIRE")
        await harness.run(harness.time + 150e-9)
        reached = harness.state_name() == "ACQUIRE"
    else:
        await harness.run(harness.released + LOCK_LIMIT, stop=lambda h: h.value("ready") == 1)
        await harness.run(harness.time + SETTLE_AFTER_LOCK)
        reached = harness.value("ready") == 1
    if not verdict.check(reached, f"reached {stage}"):
        trace(harness, case)
        return verdict.result()
    before = gain_at(gains, harness.time)
    stopped = harness.time
    limit = HELD_STEP_LOCK if stage == "lock" else HELD_STEP_ACQUISITION
    figures = await reference_gap(dut, case, harness, verdict, limit)

    # the gain across the gap: at most the two updates that can come before the trip reaches the reference domain
    relocked = [when for when, value, _ in harness.changes("locked", stopped) if value == 1]
    after = gain_at(gains, relocked[0]) if relocked else None
    step = frac.FAST_STEP if stage == "lock" else frac.FINE_STEP
    change = None if after is None or before is None else after - before
    verdict.check(change is not None and abs(change) <= 2 * step,
                  f"gain {before} before the gap and {after} at the relock (at most {2 * step} apart)")
    trace(harness, case)
    return verdict.result(gain_change=change, **figures)


async def frac_convergence(dut, case):
    """The gain from a reset value of share times the right one, with the DTC step chosen to make it so."""
    verdict = Verdict()
    harness = case_harness(dut, case)
    gains = cosim.track_gain(harness)
    right = right_gain(harness, case)
    verdict.check(abs(frac.GAIN_RESET / right - case["share"]) < 0.01, f"reset gain {frac.GAIN_RESET / right:.3f} of the right one")
    lock_time = await start_locked(harness, case["divide"], verdict, fraction=case["fraction"])
    await harness.run(harness.released + LOCK_LIMIT + FRAC_RECORD)
    settled = cosim.frac_settle(harness, gains, right)
    verdict.check(settled is not None and settled <= LOCK_LIMIT,
                  f"gain settled {microseconds(settled)} after reset release, {gains[-1][1] / right:.4f} of the right one "
                  f"{microseconds(harness.time - harness.released)} after it")
    verdict.check(harness.value("ready") == 1, f"locked {harness.value('ready')} at the end")
    no_false_alarms(harness, verdict)
    trace(harness, case)
    return verdict.result(lock_time=lock_time, settle_time=settled)


async def frac_refused(dut, case):
    """N = 12 with F > 0 refused through DIV, FRAC0 and CTRL, each with err and the register kept."""
    verdict = Verdict()
    harness = case_harness(dut, case)
    await start_locked(harness, case["divide"], verdict, fraction=case["fraction"])

    async def refused(address, value, label, expect):
        harness.write(address, value)
        await harness.run(harness.time + 4 * PERIOD)
        registers = await read_registers(harness, frac=True)
        kept = all(registers.get(name) == level for name, level in expect.items())
        verdict.check(kept and harness.value("err") == 1,
                      f"{label}: err {harness.value('err')}, " + " ".join(f"{name} {registers.get(name)}" for name in expect))
        harness.write(STATUS, 0x10)
        await harness.run(harness.time + 4 * PERIOD)

    async def taken(address, value):
        harness.write(address, value)
        await harness.run(harness.time + 4 * PERIOD)

    fraction = case["fraction"]
    ctrl = CTRL_ENABLE | CTRL_FRAC
    await refused(DIV, 12, "DIV 12 with F > 0", {"DIV": case["divide"], "CTRL": ctrl})
    verdict.check(harness.value("ready") == 1, f"lock kept ({harness.value('ready')})")

    # F = 0 and N = 12 in the mode, then F > 0
    await taken(FRAC0, 0)
    await taken(FRAC1, 0)
    await taken(DIV, 12)
    await refused(FRAC0, 1, "FRAC0 1 with N = 12", {"FRAC0": 0, "FRAC1": 0, "DIV": 12})
    await refused(FRAC1, fraction >> 8, "FRAC1 with N = 12", {"FRAC0": 0, "FRAC1": 0, "DIV": 12})

    # the mode off, F stored, then frac_en refused as a whole write
    await taken(CTRL, CTRL_ENABLE)
    await taken(FRAC1, fraction >> 8)
    await refused(CTRL, CTRL_ENABLE | CTRL_FRAC | 0x02, "CTRL frac_en with N = 12 and F > 0",
                  {"CTRL": CTRL_ENABLE, "FRAC1": fraction >> 8, "DIV": 12})
    relock = await run_ready(harness, LOCK_LIMIT)
    verdict.check(relock is not None and harness.value("div") == 4 and harness.value("dtc") == frac.IDLE_CODE,
                  f"lock at N = 12 in integer mode {microseconds(relock)} later, div {harness.value('div')} "
                  f"dtc {harness.value('dtc')}")
    trace(harness, case)
    return verdict.result()


async def run_ready(harness, limit):
    start = harness.time
    await harness.run(start + limit, stop=lambda h: h.value("ready") == 1)
    return harness.time - start if harness.value("ready") == 1 else None


async def frac_known_answer(dut, case):
    """hq_ctrl against hq.frac.Accumulator: every code, modulus and gain word from the calibration start, with
    bb from a seeded generator once the loop has locked."""
    verdict = Verdict()
    harness = case_harness(dut, case)
    divide, fraction = case["divide"], case["fraction"]
    state = {"model": None, "modulus": None, "compared": 0, "after_lock": 0, "first": None}
    generator = np.random.default_rng(case["bb_seed"])

    def compare(label, got, expected):
        state["compared"] += 1
        if got != expected and state["first"] is None:
            state["first"] = f"{label} {got} for {expected} at {harness.time * 1e6:.3f} us"

    def fall(h, cycle):
        if not int(h.dut.frac_mode.value):
            return
        if int(h.dut.accumulator_start.value):
            if state["model"] is None:
                state["model"] = frac.Accumulator(divide, fraction)
            else:
                state["model"].start(divide, fraction)
        model = state["model"]
        if model is None:
            return
        code, modulus = model.update(int(h.dut.bb.value), bool(int(h.dut.adapt_enable.value)),
                                     idle=not int(h.dut.pump_on.value))
        compare("code", int(h.dut.dtc.value), code)
        compare("gain", int(h.dut.gain.value), model.gain)
        state["modulus"] = modulus
        if h.bb_source is not None:
            state["after_lock"] += 1

    def rise(h, cycle):
        # the start of a calibration loads div with N itself
        if state["modulus"] is not None and not int(h.dut.accumulator_start.value):
            compare("modulus", 8 + h.values["div"], state["modulus"])
        state["modulus"] = None

    harness.fall_hooks.append(fall)
    harness.rise_hooks.append(rise)
    await harness.reset()
    cosim.write_channel(harness, divide, fraction)
    await harness.run(harness.released + LOCK_LIMIT, stop=lambda h: h.value("locked") == 1)
    if verdict.check(harness.value("locked") == 1, f"lock {microseconds(harness.time - harness.released)}"):
        harness.bb_source = lambda h, cycle: int(generator.integers(2))
        cycles = case["cycles"]
        await harness.run(harness.time + 2 * cycles * PERIOD, stop=lambda h: state["after_lock"] >= cycles)
    verdict.check(state["first"] is None and state["after_lock"] >= case["cycles"],
                  f"{state['compared']} values compared, {state['after_lock']} updates with bb from the generator, "
                  f"first difference: {state['first'] or 'none'}")
    trace(harness, case)
    return verdict.result(compared=state["compared"])


SCENARIOS = {
    "frac_cold_start": frac_cold_start,
    "frac_write": frac_write,
    "frac_reference_stop": frac_reference_stop,
    "frac_convergence": frac_convergence,
    "frac_refused": frac_refused,
    "frac_known_answer": frac_known_answer,
    "recal_and_override": recal_and_override,
    "cold_start_case": cold_start,
    "calibration_failure": calibration_failure,
    "reference_stop": reference_stop,
    "missing_edge": missing_edge,
    "reference_lost": reference_lost,
    "band_short": band_short,
    "count_gap": count_gap,
    "offset_sweep": offset_sweep,
    "divide_change": divide_change,
    "reset_locked": reset_locked,
    "refused_divide": refused_divide,
    "unused_addresses": unused_addresses,
    "bias_exit_write": bias_exit_write,
    "second_write": second_write,
    "override_out_of_reach": override_out_of_reach,
}
