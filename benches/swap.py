#!/usr/bin/env python3
"""Closed loop with behavioural stand-ins for the leaf cells not yet on transistors"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hq import loop, measure, spice  # noqa: E402

BEHAVIOURAL = Path(__file__).resolve().parent / "behavioural"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--real", default="", help="comma-separated leaf cells taken from circuits/")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default="build/swap")
    parser.add_argument("--stop", type=float, default=1.5e-6)
    arguments = parser.parse_args()

    real = [name for name in arguments.real.split(",") if name]
    unknown = [name for name in real if name not in spice.LEAVES]
    if unknown:
        parser.error(f"not a leaf cell: {', '.join(unknown)}")
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = spice.corner_from_environment(folder, arguments.corner)
    substitutes = {leaf: BEHAVIOURAL / f"{leaf}.sp" for leaf in spice.LEAVES if leaf not in real}
    parents = [parent for parent in spice.PARENTS if parent != "hq_divider"]
    divider = spice.CIRCUITS / "hq_divider.sp"
    if "hq_prescaler" not in real or "hq_counter" not in real or not divider.exists():
        divider = BEHAVIOURAL / "hq_divider.sp"
    includes = spice.cell_includes(corner, parents=[], substitutes=substitutes)
    includes += [f".include {divider}"] + [f".include {spice.CIRCUITS / f'{parent}.sp'}" for parent in parents]
    print(f"transistor cells: {', '.join(real) or 'none'}")

    run = loop.closed_loop(corner, includes, folder, arguments.stop)
    figures = loop.loop_figures(run.waveform, corner.vdd)
    print(f"lock_error_ps = {figures['lock_error_ps']:.2f}")
    print(f"mean_error_ps = {figures['mean_error_ps']:.2f}")
    print(f"ratio = {figures['ratio']:.5f}")
    print(f"vc_final = {figures['vc_final']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"swap run failed: {error}", file=sys.stderr)
        sys.exit(1)
