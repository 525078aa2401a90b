#!/usr/bin/env python3
"""Closed-loop bench of the whole core on transistors"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hq import loop, measure, spice  # noqa: E402

STOP = 1.5e-6
PILOT = 100e-9


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner when run outside sign-off")
    parser.add_argument("--folder", default="build/loop", help="run folder when run outside sign-off")
    parser.add_argument("--stop", type=float, default=STOP, help="length of the loop run in seconds")
    parser.add_argument("--pilot", action="store_true", help="time a 100 ns run of the whole deck and stop")
    parser.add_argument("--plot", help="write a lock-transient PNG here")
    arguments = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", arguments.folder)).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = spice.corner_from_environment(folder, arguments.corner)
    includes = spice.cell_includes(corner)
    print(f"loop bench at {corner.name}: {corner.vdd} V, {corner.temp} C, run folder {folder}")

    stop = PILOT if arguments.pilot else arguments.stop
    preset, cpu, points = loop.closed_loop(corner, includes, folder, stop)
    if arguments.pilot:
        print(f"pilot_cpu_s = {cpu:.1f}")
        print(f"pilot_points = {points}")
        return 0

    figures = loop.loop_figures(folder / "loop.txt", corner.vdd)
    print(f"mean phase error over the last ten cycles: {figures['mean_error_ps']:.1f} ps (fb late is positive)")
    print(f"final V_C: {figures['vc_final']:.4f} V")
    if arguments.plot:
        from hq import plots

        plots.lock_transient(figures, corner, preset, arguments.plot)
        print(f"plot written to {arguments.plot}")
    print(f"cpu_s = {cpu:.0f}")
    print(f"lock_error_ps = {figures['lock_error_ps']:.2f}")
    print(f"ratio = {figures['ratio']:.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
