#!/usr/bin/env python3
"""Divider bench: the modulus changed every fb period by the accumulator's sequence"""

import argparse
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hq import cores, divider_frac, measure, spice  # noqa: E402


def main():
    # this job's simulator runs wait behind those of jobs due before it (hq.cores)
    cores.bench_due("frac_divider")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS), help="corner when run outside sign-off")
    parser.add_argument("--folder", default="build/frac_divider", help="run folder when run outside sign-off")
    arguments = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", Path(arguments.folder) / arguments.corner)).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = spice.corner_from_environment(folder, arguments.corner)
    source = "sign-off netlist" if corner.netlist is not None else "schematic (circuits/)"
    print(f"divider bench at {corner.name}: {corner.vdd} V, {corner.temp} C, divider from the {source}, "
          f"run folder {folder}", flush=True)
    started = time.time()

    # every case of the corner; the module prints the worst count as frac_divide_error_counts
    divider_frac.run(corner, folder, log=lambda text: print(text, flush=True))
    print(f"frac_divider_wall_s = {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
