#!/usr/bin/env python3
"""Write the fitted loop parameters of each corner for the logic bench"""

import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from hq import fit, measure, spice  # noqa: E402

CORNERS = ["tt", "ss_hot", "ff_cold"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", help=f"corners to fit, from {', '.join(CORNERS)} (default: all three)")
    parser.add_argument("--folder", default="build/model/parameters", help="run folder")
    arguments = parser.parse_args()
    unknown = [corner for corner in arguments.corners if corner not in CORNERS]
    if unknown:
        parser.error(f"unknown corner {', '.join(unknown)}")

    for corner in arguments.corners or CORNERS:
        folder = Path(arguments.folder).resolve() / corner
        parameters = fit.fit(corner, folder)
        path = HERE / f"parameters_{corner}.json"
        parameters.save(path)
        print(f"wrote {path.relative_to(HERE.parent.parent)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, fit.FitError) as error:
        print(f"fit failed: {error}", file=sys.stderr)
        sys.exit(1)
