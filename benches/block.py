#!/usr/bin/env python3
"""Run one block deck at a corner"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hq import spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="deck name under benches/blocks, or a path")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.HAND_CORNERS))
    parser.add_argument("--folder", help="run folder (default build/blocks/DECK_CORNER)")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE", help="override a .param of the deck")
    arguments = parser.parse_args()

    name = Path(arguments.deck).stem
    folder = Path(arguments.folder or f"build/blocks/{name}_{arguments.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = spice.corner_from_environment(folder, arguments.corner)
    parameters = dict(item.split("=", 1) for item in arguments.param)

    # run the deck and show what it printed
    print(f"{name} at {corner.name} in {folder}")
    log, cpu = spice.run_block(arguments.deck, folder, corner, parameters)
    print(log)
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimulationError as error:
        print(f"block deck failed: {error}", file=sys.stderr)
        sys.exit(1)
