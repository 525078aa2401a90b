#!/usr/bin/env python3
"""Drawn ring at the top of its range"""

import argparse
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hq import cores, measure, spice, tuning  # noqa: E402

BAND = 7
WINDOW_MARGIN = 0.35


def main():
    # this job's simulator runs wait behind those of jobs due before it (hq.cores)
    cores.bench_due("ring", cores.CONFIG.with_name("hadal_quad_ring.toml"))
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS), help="corner when run outside sign-off")
    parser.add_argument("--folder", default="build/ring/bench", help="run folder when run outside sign-off")
    arguments = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", arguments.folder)).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = spice.corner_from_environment(folder, arguments.corner)
    vc = corner.vdd - WINDOW_MARGIN
    started = time.time()
    print(f"ring bench at {corner.name}: {corner.vdd} V, {corner.temp} C, ring from {tuning.ring_source(corner)}, run folder {folder}", flush=True)

    # band 7 at the top of the V_C window
    rows = tuning.measure_frequencies(corner, folder / "top", [(BAND, vc)], workers=1)
    if len(rows) != 1 or rows[0][0] != BAND:
        raise measure.MeasureError(f"ring run answered {rows} for band {BAND} at {vc:.3f} V")
    frequency = rows[0][2]

    print(f"band {BAND} at V_C {vc:.3f} V: {frequency / 1e6:.2f} MHz")
    print(f"run time {time.time() - started:.0f} s")
    print(f"tuning_high_mhz = {frequency / 1e6:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
