#!/usr/bin/env python3
"""Supply step in lock, whole core on transistors"""

import argparse
import json
import resource
import sys
import time
from datetime import datetime
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hq import cores, jobs, loop, measure, spice  # noqa: E402

WAVES = loop.LOOP_WAVES + ["v(vdd_core)"]
PILOT = 100e-9
# The two short runs in lock put the start within a few uV and a few ps of lock, which in the model leaves
# less than 0.02 ps a reference period of drift from the twentieth reference edge on, so the step comes at 500 ns.
STEP_AT = 500e-9
AFTER = 800e-9
STEP = -0.05
EDGE = 2e-9
TARGET = loop.N_DIVIDE / loop.REFERENCE_PERIOD


def spent():
    """CPU seconds of this process and its finished simulators."""
    return sum(getattr(resource.getrusage(who), field) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
               for field in ("ru_utime", "ru_stime"))


def edges(waves, vdd, name):
    return measure.rising_edges(waves["time"], waves[name], vdd / 2, 0.1 * vdd)


def search(corner, folder):
    print(f"measuring the converter and ring for {TARGET / 1e6:.0f} MHz", flush=True)
    preset = loop.tune(corner, folder / "tune", TARGET)
    print(f"preset: band {preset.band}, V_C {preset.vc:.6f} V, {preset.frequency / 1e6:.2f} MHz on the tuning bench")
    return preset


def probe(corner, includes, folder, start, gain, name, max_step):
    """A short run in lock from a start, with the reference on the first fb edge, and the lock point it gives."""
    run = loop.lock_run(corner, includes, folder / name, start, loop.N_DIVIDE, 0.0, name, max_step=max_step)
    waves = measure.read_wrdata(run.waveform, loop.LOOP_WAVES)
    reference, feedback = edges(waves, corner.vdd, loop.REFERENCE_WAVE), edges(waves, corner.vdd, "v(fb)")
    point = loop.lock_point(waves["time"], waves["v(xcore.vc)"], reference, feedback, gain, loop.N_DIVIDE)
    print(f"{name}: fb minus ref {' '.join(f'{value * 1e12:.1f}' for value in point['record'])} ps")
    print(f"{name}: ring at {point['frequency'] / 1e6:.4f} MHz at a mean V_C of {point['mean_vc']:.6f} V, so V_C "
          f"{point['vc']:.6f} V in lock, and {point['phase'] * 1e12:.2f} ps over the last {loop.SUPPLY_EDGES} edges")
    return point


def settled_start(corner, includes, folder, gain, preset, max_step):
    """Band, V_C, first fb edge and phase error of a start in lock that has nothing left to settle."""
    # the transistor part's start in lock: V_C for N times the reference with the pump off
    start = loop.lock_start(corner, includes, folder / "start", preset, loop.N_DIVIDE, scaled=True)

    # The model's lock holds no phase error (its pumps cancel while both are on), so each short run starts
    # with the reference on the first fb edge. The first finds V_C in lock, the second starts there and
    # gives the phase error that the transistors hold.
    first_point = probe(corner, includes, folder, start, gain, "probe1", max_step)
    locked = loop.Preset(preset.band, first_point["vc"], TARGET, preset.table)
    print(f"in lock the core holds V_C {(locked.vc - start[0].vc) * 1e3:+.4f} mV from the pump-off V_C "
          f"{start[0].vc:.6f} V", flush=True)
    first, buffer, ring = loop.first_feedback_edge(corner, includes, locked, folder / "lock", max_step=max_step)
    print(f"core ring at {ring / 1e6:.4f} MHz with the pump off at V_C {locked.vc:.6f} V, first fb edge at "
          f"{first * 1e9:.3f} ns", flush=True)
    second_point = probe(corner, includes, folder, (locked, first, buffer, ring, ring), gain, "probe2", max_step)

    # the step run starts at the second run's V_C, its first fb edge moved by the change of the ring frequency
    vc = second_point["vc"]
    moved = ring + gain * (vc - locked.vc)
    return (loop.Preset(preset.band, vc, TARGET, preset.table), first * ring / moved, buffer, ring, moved), second_point["phase"]


def main():
    # this bench's simulator runs are ranked for a core as the loop bench's are (hq.cores)
    cores.due_in(jobs.minutes(cores.CONFIG)["loop"] * 60 / 2)
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS), help="corner")
    parser.add_argument("--folder", default="build/supply", help="run folder")
    parser.add_argument("--step", type=float, default=STEP, help="supply step in volts, negative for a drop")
    parser.add_argument("--step-at", type=float, default=STEP_AT, help="start of the supply step in seconds")
    parser.add_argument("--edge", type=float, default=EDGE, help="length of the supply step's edge in seconds")
    parser.add_argument("--stop", type=float, help=f"length of the run in seconds (default the step time and {AFTER * 1e9:.0f} ns)")
    parser.add_argument("--max-step", type=float, default=loop.MAX_STEP, help="largest time step")
    parser.add_argument("--pilot", action="store_true", help="time the first 100 ns of the step run from the preset and stop")
    parser.add_argument("--preset", help="band and V_C of a pilot, as 2,0.5992, in place of the band search")
    parser.add_argument("--plot", help="PNG of the supply, V_C and the phase error")
    parser.add_argument("--measure-only", action="store_true", help="measure the finished run in the folder again, with no simulation")
    arguments = parser.parse_args()
    if arguments.pilot and arguments.measure_only:
        parser.error("--pilot and --measure-only exclude each other")
    if arguments.preset and not arguments.pilot:
        parser.error("--preset serves a pilot only; the step run starts from the band search")

    # corner and cells
    started = datetime.now()
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = spice.corner_from_environment(folder, arguments.corner)
    includes = spice.cell_includes(corner)
    settings = folder / "start.json"

    # the run measured again keeps the settings it was made with
    run = None
    if arguments.measure_only:
        waveform = folder / "supply.txt"
        if not waveform.is_file() or not settings.is_file():
            raise measure.MeasureError(f"{folder}: no finished run to measure (supply.txt and start.json)")
        run_settings = json.loads(settings.read_text())
        if run_settings["corner"] != corner.name:
            raise measure.MeasureError(f"the run in {folder} was made at {run_settings['corner']}, not {corner.name}")
        print(f"measuring the finished run {waveform} again, with the settings in {settings.name}")
    else:
        stop = arguments.stop or arguments.step_at + AFTER
        run_settings = {"corner": corner.name, "step": arguments.step, "step_at": arguments.step_at,
                        "edge": arguments.edge, "stop": PILOT if arguments.pilot else stop}
    step_at = run_settings["step_at"]
    low = corner.vdd + run_settings["step"]
    supply = (f"PWL(0 {corner.vdd} {step_at:.6g} {corner.vdd} "
              f"{step_at + run_settings['edge']:.6g} {low:.6g})")
    print(f"supply step at {corner.name}: every block on transistors, ring from the {loop.ring_origin(corner)}, "
          f"N = {loop.N_DIVIDE}, vdd {corner.vdd} V to {low:.3f} V over {run_settings['edge'] * 1e9:.1f} ns from "
          f"{step_at * 1e9:.0f} ns, {run_settings['stop'] * 1e9:.0f} ns", flush=True)

    # a pilot starts from the preset with the pump off and the reference on the first fb edge
    if arguments.pilot:
        if arguments.preset:
            band, vc = arguments.preset.split(",")
            preset = loop.Preset(int(band), float(vc), TARGET, [])
        else:
            preset = search(corner, folder)
        first, buffer, ring = loop.first_feedback_edge(corner, includes, preset, folder / "pilot_start",
                                                       max_step=arguments.max_step)
        run = loop.lock_run(corner, includes, folder, (preset, first, buffer, ring, ring), loop.N_DIVIDE, 0.0, "pilot",
                            WAVES, stop=PILOT, supply=supply, max_step=arguments.max_step)
        print(f"pilot_cpu_s = {run.cpu:.1f}")
        print(f"pilot_points = {run.points}")
        print(f"supply step pilot: {spent():.0f} s CPU with its simulators, {time.time() - started.timestamp():.0f} s wall")
        return 0

    # start in lock, then the step run
    if not arguments.measure_only:
        preset = search(corner, folder)
        start, phase = settled_start(corner, includes, folder, loop.tuning_gain(preset), preset, arguments.max_step)
        run_settings.update(band=start[0].band, vc=start[0].vc, phase=phase, first_edge=start[1])
        settings.write_text(json.dumps(run_settings, indent=1) + "\n")
        print(f"start: band {start[0].band}, V_C {start[0].vc:.6f} V, first fb edge at {start[1] * 1e9:.3f} ns, "
              f"fb minus ref {phase * 1e12:.2f} ps", flush=True)
        run = loop.lock_run(corner, includes, folder, start, loop.N_DIVIDE, -phase, "supply", WAVES,
                            stop=run_settings["stop"], supply=supply, max_step=arguments.max_step)
        waveform = run.waveform

    # phase record, counts and V_C
    waves = measure.read_wrdata(waveform, WAVES)
    reference = edges(waves, corner.vdd, loop.REFERENCE_WAVE)
    output = edges(waves, corner.vdd, "v(clk0)")
    record = measure.phase_record(reference, edges(waves, corner.vdd, "v(fb)"))
    after = int(np.count_nonzero(reference >= step_at))
    counts = measure.cycle_counts(output, reference, after - 1)
    vc_before = float(np.interp(step_at, waves["time"], waves["v(xcore.vc)"]))
    print(f"fb minus ref: {' '.join(f'{value * 1e12:.1f}' for value in record)} ps")
    print(f"clk0 edges per reference period after the step: {' '.join(map(str, counts))}")
    print(f"V_C {vc_before:.5f} V at the step and {waves['v(xcore.vc)'][-1]:.5f} V at the end"
          + ("" if run is None else f", {run.points} time points, {run.cpu:.0f} s CPU in the step run"))

    # figures; a run that fails a check still prints the others and its plot
    figures = loop.supply_figures(reference, record, step_at, strict=False)
    print(f"drift over the last {loop.DRIFT_EDGES} reference edges before the step and of the run, "
          f"levels over the last {loop.SUPPLY_EDGES}")
    print(f"level_before_ps = {figures['level'] * 1e12:.2f}")
    print(f"drift_before_ps = {figures['drift'] * 1e12:.3f}")
    print(f"phase_hit_ps = {figures['hit'] * 1e12:.2f}")
    print(f"phase_hit_at_ns = {figures['hit_time'] * 1e9:.1f}")
    print(f"level_after_ps = {figures['final'] * 1e12:.2f}")
    print(f"drift_after_ps = {figures['final_drift'] * 1e12:.3f}")
    if figures["recovery"] is not None:
        print(f"recovery_ns = {figures['recovery'] * 1e9:.1f}")
    count_error = measure.count_error(counts, loop.N_DIVIDE)

    if arguments.plot:
        ring = "extracted ring" if "extracted" in loop.ring_origin(corner) else "schematic ring"
        # a run measured again is named by the time its deck was written
        begun = datetime.fromtimestamp((folder / "supply.sp").stat().st_mtime) if arguments.measure_only else started
        title = (f"{run_settings['step'] * 1e3:+.0f} mV supply step, {corner.name}, N = {loop.N_DIVIDE}, "
                 f"band {run_settings['band']}, {ring}, recovery within {loop.SUPPLY_BAND * 1e12:.0f} ps of the final level\n"
                 f"run: benches/supply.py --corner {corner.name}, started {begun:%Y-%m-%d %H:%M}")
        from hq import plots

        plots.supply_step(waves, reference, record, figures, step_at, loop.SUPPLY_BAND, arguments.plot, title)
        print(f"plot written to {arguments.plot}")
    print(f"supply step: {spent():.0f} s CPU with its simulators, {time.time() - started.timestamp():.0f} s wall")

    failures = []
    if count_error:
        failures.append(f"{count_error} clk0 edges off N after the step")
    if abs(figures["drift"]) > loop.SUPPLY_DRIFT:
        failures.append(f"the start had not settled: the phase error drifts by {figures['drift'] * 1e12:+.3f} ps a "
                        f"reference period before the step, more than {loop.SUPPLY_DRIFT * 1e12:.2f} ps")
    if figures["recovery"] is None:
        failures.append(f"the phase error is not within {loop.SUPPLY_BAND * 1e12:.0f} ps of its final level for the "
                        f"last {loop.SUPPLY_EDGES} reference edges of the run")
    for failure in failures:
        print(f"supply step failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"supply step failed: {error}", file=sys.stderr)
        sys.exit(1)
