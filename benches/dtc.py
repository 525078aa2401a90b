#!/usr/bin/env python3
"""DTC bench: delay of every code, jitter estimate, supply sensitivity and power"""

import argparse
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hq import cores, dtc, spice  # noqa: E402


def main():
    # this job's simulator runs wait behind those of jobs due before it (hq.cores)
    cores.bench_due("dtc")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.HAND_CORNERS), help="corner when run outside sign-off")
    parser.add_argument("--folder", default="build/dtc_bench", help="run folder when run outside sign-off")
    arguments = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", Path(arguments.folder) / arguments.corner)).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = spice.corner_from_environment(folder, arguments.corner)
    print(f"DTC bench at {corner.name}: {corner.vdd} V, {corner.temp} C, run folder {folder}", flush=True)
    started = time.time()

    # the deck, then its figures
    result = dtc.run(corner.name, folder / "deck", log=lambda text: print(text, flush=True))
    source = "sign-off netlist" if corner.netlist is not None else "schematic (circuits/)"
    print(f"DTC from the {source}: {result.step * 1e12:.3f} ps a step, {result.range * 1e9:.4f} ns over "
          f"{dtc.CODES - 1} steps, {result.delays[0] * 1e12:.1f} ps at code 0, worst INL {result.inl_worst:.3f} "
          f"and DNL {result.dnl_worst:.3f} steps, jitter estimate {result.jitter_full * 1e12:.3f} ps at full code")
    dtc.print_figures(result)
    print(f"dtc_bench_wall_s = {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, dtc.DtcError) as error:
        print(f"DTC bench failed: {error}", file=sys.stderr)
        sys.exit(1)
