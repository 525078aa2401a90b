#!/usr/bin/env python3
"""Tuning range, band overlap, divide error at the ring's ceiling and supply pushing"""

import argparse
import os
import shlex
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hq import cores, measure, spice, tuning  # noqa: E402

WINDOW_MARGIN = 0.35
TRANSFER_BANDS = (0, 3, 7)
TRANSFER_LEVELS = (0.35, 0.45, 0.55, 0.65, 0.75)


def transfer(corner, folder, workers):
    """Converter's V_C to I_X transfer with its real loads, over bands 0, 3 and 7 across the window."""
    levels = list(TRANSFER_LEVELS) + [round(corner.vdd - WINDOW_MARGIN, 6)]
    points = [(band, vc) for band in TRANSFER_BANDS for vc in levels]
    rows = tuning.converter_transfer(corner, folder / "transfer", points, workers=workers)
    for row in rows:
        print(f"band {row['band']} at {row['vc']:.3f} V: I_X {row['ix'] * 1e6:.2f} uA, slope {row['slope'] * 1e6:.1f} uA/V, "
              f"-3 dB {row['pole_hz'] / 1e6:.1f} MHz, peaking {row['peaking_db']:.2f} dB")
    lowest = min(rows, key=lambda row: row["pole_hz"])
    print(f"lowest pole at band {lowest['band']}, {lowest['vc']:.3f} V")
    print(f"converter_pole_lowest_mhz = {lowest['pole_hz'] / 1e6:.1f}")
    print(f"converter_peaking_highest_db = {max(row['peaking_db'] for row in rows):.2f}")
    return 0


def main():
    # this job's simulator runs wait behind those of jobs due before it (hq.cores)
    cores.bench_due("tuning")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.HAND_CORNERS), help="corner when run outside sign-off")
    parser.add_argument("--folder", default="build/tuning/bench", help="run folder when run outside sign-off")
    parser.add_argument("--workers", type=int, default=tuning.MAX_WORKERS, help="ngspice runs at once (two at most)")
    parser.add_argument("--levels", type=int, default=3, help="V_C levels a band across the window, ends included")
    parser.add_argument("--transfer", action="store_true", help="run only the converter's transfer with its real loads")
    arguments = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", arguments.folder)).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = spice.corner_from_environment(folder, arguments.corner)
    if arguments.levels < 2:
        parser.error("--levels needs both window ends")
    started = time.time()
    low, high = WINDOW_MARGIN, corner.vdd - WINDOW_MARGIN
    print(f"tuning bench at {corner.name}: {corner.vdd} V, {corner.temp} C, window {low:.2f} to {high:.2f} V, run folder {folder}")
    print(f"ring from {tuning.ring_source(corner)}", flush=True)
    if arguments.transfer:
        return transfer(corner, folder, arguments.workers)

    # every band across the V_C window, both ends included
    levels = [round(low + (high - low) * index / (arguments.levels - 1), 6) for index in range(arguments.levels)]
    low, high = levels[0], levels[-1]
    points = [(band, vc) for band in range(8) for vc in levels]
    rows = tuning.measure_frequencies(corner, folder / "range", points, workers=arguments.workers)
    command = " ".join(["benches/tuning.py"] + [shlex.quote(argument) for argument in sys.argv[1:]])
    tuning.save_curves(folder / "curves.json", corner, rows, command)
    spans = {}
    for band, vc, frequency in rows:
        if vc in (low, high):
            spans.setdefault(band, {})[vc] = frequency
    spans = {band: (ends[low], ends[high]) for band, ends in spans.items()}
    for band, (bottom, top) in sorted(spans.items()):
        print(f"band {band}: {bottom / 1e6:.1f} MHz at {low:.2f} V, {top / 1e6:.1f} MHz at {high:.2f} V")

    # ring at its ceiling with the divider on it
    divide = tuning.divide_check(corner, folder / "divide", band=7, vc=corner.vdd, workers=arguments.workers)
    ceiling = max(item["frequency"] for item in divide)
    print(f"ring at band 7 and V_C = vdd: {ceiling / 1e6:.1f} MHz")

    # supply steps with V_C held, at the points of the band search
    points = tuning.search_points(rows, corner)
    pushing = tuning.measure_pushing(corner, folder / "pushing", points, workers=arguments.workers)
    for row in pushing:
        print(f"band {row['band']} at {row['vc']:.4f} V for {row['target'] / 1e6:.0f} MHz: "
              f"{row['nominal'] / 1e6:.3f} MHz at {corner.vdd:.3f} V, {row['frequency'] / 1e6:.3f} MHz at {row['vdd']:.3f} V, "
              f"{row['pushing']:+.3f} %")

    print(f"run time {time.time() - started:.0f} s")
    print(f"tuning_low_mhz = {spans[0][0] / 1e6:.2f}")
    print(f"tuning_high_mhz = {spans[7][1] / 1e6:.2f}")
    print(f"band_overlap_pct = {tuning.band_overlap(spans):.1f}")
    print(f"ceiling_mhz = {ceiling / 1e6:.1f}")
    print(f"divide_error_counts = {tuning.worst_divide_error(divide)}")
    print(f"supply_pushing_pct = {tuning.worst_pushing(pushing):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"tuning bench failed: {error}", file=sys.stderr)
        sys.exit(1)
