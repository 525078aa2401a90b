#!/usr/bin/env python3
"""Supply step in lock, whole core on transistors"""

import argparse
import math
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
# The start in lock still drifts by about 0.7 ps a reference period at 300 ns, so the step comes at 600 ns.
STEP_AT = 600e-9
STEP = -0.05
EDGE = 2e-9
STOP = 1.4e-6


def spent():
    """CPU seconds of this process and its finished simulators."""
    return sum(getattr(resource.getrusage(who), field) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
               for field in ("ru_utime", "ru_stime"))


def main():
    # this bench's simulator runs are ranked for a core as the loop bench's are (hq.cores)
    cores.due_in(jobs.minutes(cores.CONFIG)["loop"] * 60 / 2)
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS), help="corner")
    parser.add_argument("--folder", default="build/supply", help="run folder")
    parser.add_argument("--preset", required=True, help="band and V_C of the start in lock, as 4,0.5838")
    parser.add_argument("--step", type=float, default=STEP, help="supply step in volts, negative for a drop")
    parser.add_argument("--step-at", type=float, default=STEP_AT, help="start of the supply step in seconds")
    parser.add_argument("--edge", type=float, default=EDGE, help="length of the supply step's edge in seconds")
    parser.add_argument("--stop", type=float, default=STOP, help="length of the run in seconds")
    parser.add_argument("--max-step", type=float, default=loop.MAX_STEP, help="largest time step")
    parser.add_argument("--pilot", action="store_true", help="time the first 100 ns of the run and stop")
    parser.add_argument("--plot", help="PNG of the supply, V_C and the phase error")
    parser.add_argument("--measure-only", action="store_true", help="measure the finished run in the folder again, with no simulation")
    arguments = parser.parse_args()
    if arguments.pilot and arguments.measure_only:
        parser.error("--pilot and --measure-only exclude each other")

    # corner, cells and the start in lock
    started = datetime.now()
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = spice.corner_from_environment(folder, arguments.corner)
    includes = spice.cell_includes(corner)
    band, vc = arguments.preset.split(",")
    preset = loop.Preset(int(band), float(vc), math.nan, [])
    low = corner.vdd + arguments.step
    supply = (f"PWL(0 {corner.vdd} {arguments.step_at:.6g} {corner.vdd} "
              f"{arguments.step_at + arguments.edge:.6g} {low:.6g})")
    stop = PILOT if arguments.pilot else arguments.stop
    print(f"supply step at {corner.name}: every block on transistors, ring from the {loop.ring_origin(corner)}, "
          f"N = {loop.N_DIVIDE}, band {preset.band}, V_C {preset.vc} V, reference on the first fb edge, "
          f"vdd {corner.vdd} V to {low:.3f} V over {arguments.edge * 1e9:.1f} ns from {arguments.step_at * 1e9:.0f} ns, "
          f"{stop * 1e9:.0f} ns", flush=True)

    # one run of the whole core, after the first-edge run that places the reference
    if arguments.measure_only:
        waveform = folder / "supply.txt"
        if not waveform.is_file():
            raise measure.MeasureError(f"{waveform}: no finished run to measure")
        print(f"measuring the finished run {waveform} again")
        run = None
    else:
        run = loop.run_from_preset(corner, includes, folder, preset, loop.N_DIVIDE, stop, 0.0, "supply", WAVES,
                                   arguments.max_step, supply=supply)
        waveform = run.waveform
    if arguments.pilot:
        print(f"pilot_cpu_s = {run.cpu:.1f}")
        print(f"pilot_points = {run.points}")
        print(f"supply step pilot: {spent():.0f} s CPU with its simulators, {time.time() - started.timestamp():.0f} s wall")
        return 0

    # phase record, counts and V_C
    waves = measure.read_wrdata(waveform, WAVES)
    level, hysteresis = corner.vdd / 2, 0.1 * corner.vdd
    reference = measure.rising_edges(waves["time"], waves["v(ref)"], level, hysteresis)
    feedback = measure.rising_edges(waves["time"], waves["v(fb)"], level, hysteresis)
    output = measure.rising_edges(waves["time"], waves["v(clk0)"], level, hysteresis)
    record = measure.phase_record(reference, feedback)
    after = int(np.count_nonzero(reference >= arguments.step_at))
    counts = measure.cycle_counts(output, reference, after - 1)
    vc_before = float(np.interp(arguments.step_at, waves["time"], waves["v(xcore.vc)"]))
    print(f"fb minus ref: {' '.join(f'{value * 1e12:.1f}' for value in record)} ps")
    print(f"clk0 edges per reference period after the step: {' '.join(map(str, counts))}")
    print(f"V_C {vc_before:.5f} V at the step and {waves['v(xcore.vc)'][-1]:.5f} V at the end"
          + ("" if run is None else f", {run.points} time points, {run.cpu:.0f} s CPU in the step run"))

    # figures; a run that does not recover still prints the others and its plot, then fails
    figures = loop.supply_figures(reference, record, arguments.step_at, strict=False)
    print(f"level_before_ps = {figures['level'] * 1e12:.2f}")
    print(f"drift_before_ps = {figures['drift'] * 1e12:.2f}")
    print(f"phase_hit_ps = {figures['hit'] * 1e12:.2f}")
    print(f"phase_hit_at_ns = {figures['hit_time'] * 1e9:.1f}")
    print(f"departure_ps = {figures['departure'] * 1e12:.2f}")
    if figures["recovery"] is not None:
        print(f"recovery_ns = {figures['recovery'] * 1e9:.1f}")
    print(f"level_after_ps = {figures['final'] * 1e12:.2f}")
    count_error = measure.count_error(counts, loop.N_DIVIDE)

    if arguments.plot:
        ring = "extracted ring" if "extracted" in loop.ring_origin(corner) else "schematic ring"
        # a run measured again is named by the time its deck was written
        begun = datetime.fromtimestamp((folder / "supply.sp").stat().st_mtime) if arguments.measure_only else started
        title = (f"{arguments.step * 1e3:+.0f} mV supply step, {corner.name}, N = {loop.N_DIVIDE}, band {preset.band}, "
                 f"{ring}, band +/- {loop.SUPPLY_BAND * 1e12:.0f} ps\nrun: benches/supply.py, started {begun:%Y-%m-%d %H:%M}")
        from hq import plots

        plots.supply_step(waves, reference, record, figures, arguments.step_at, loop.SUPPLY_BAND, arguments.plot, title)
        print(f"plot written to {arguments.plot}")
    print(f"supply step: {spent():.0f} s CPU with its simulators, {time.time() - started.timestamp():.0f} s wall")
    if count_error:
        print(f"supply step failed: {count_error} clk0 edges off N after the step", file=sys.stderr)
        return 1
    if figures["recovery"] is None:
        print(f"supply step failed: the phase error is not back within {loop.SUPPLY_BAND * 1e12:.0f} ps of its level "
              f"before the step for the last {loop.SUPPLY_EDGES} reference edges of the run", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"supply step failed: {error}", file=sys.stderr)
        sys.exit(1)
