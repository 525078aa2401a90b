#!/usr/bin/env python3
"""Tuning range, band overlap and divide error at the ring's ceiling"""

import argparse
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hq import measure, spice, tuning  # noqa: E402

WINDOW_MARGIN = 0.35


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS), help="corner when run outside sign-off")
    parser.add_argument("--folder", default="build/tuning/bench", help="run folder when run outside sign-off")
    parser.add_argument("--workers", type=int, default=tuning.MAX_WORKERS, help="ngspice runs at once (two at most)")
    arguments = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", arguments.folder)).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = spice.corner_from_environment(folder, arguments.corner)
    started = time.time()
    low, high = WINDOW_MARGIN, corner.vdd - WINDOW_MARGIN
    print(f"tuning bench at {corner.name}: {corner.vdd} V, {corner.temp} C, window {low:.2f} to {high:.2f} V, run folder {folder}")

    # every band at both ends of the V_C window
    points = [(band, vc) for band in range(8) for vc in (low, high)]
    rows = tuning.measure_frequencies(corner, folder / "range", points, workers=arguments.workers)
    spans = {}
    for band, vc, frequency in rows:
        spans.setdefault(band, {})[vc] = frequency
    spans = {band: (ends[low], ends[high]) for band, ends in spans.items()}
    for band, (bottom, top) in sorted(spans.items()):
        print(f"band {band}: {bottom / 1e6:.1f} MHz at {low:.2f} V, {top / 1e6:.1f} MHz at {high:.2f} V")

    # ring at its ceiling with the divider on it
    divide = tuning.divide_check(corner, folder / "divide", band=7, vc=corner.vdd, workers=arguments.workers)
    ceiling = max(item["frequency"] for item in divide)
    print(f"ring at band 7 and V_C = vdd: {ceiling / 1e6:.1f} MHz")

    print(f"run time {time.time() - started:.0f} s")
    print(f"tuning_low_mhz = {spans[0][0] / 1e6:.2f}")
    print(f"tuning_high_mhz = {spans[7][1] / 1e6:.2f}")
    print(f"band_overlap_pct = {tuning.band_overlap(spans):.1f}")
    print(f"ceiling_mhz = {ceiling / 1e6:.1f}")
    print(f"divide_error_counts = {tuning.worst_divide_error(divide)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"tuning bench failed: {error}", file=sys.stderr)
        sys.exit(1)
