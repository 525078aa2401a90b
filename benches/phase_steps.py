#!/usr/bin/env python3
"""Phase generator figures at one band and V_C for several longest time steps"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hq import measure, phase, spice  # noqa: E402
import gate  # noqa: E402
import quadrature  # noqa: E402


def quadrature_figures(corner, folder, band, vc, step):
    """The quadrature deck without its check: error, spacings, duty, power and ring frequency."""
    quadrature.LONGEST_STEP = step
    text, cpu, _ = quadrature.run_deck(corner, folder, band, vc, checked=False)
    rows = spice.values(text, "dts")
    if len(rows) != 1:
        raise spice.SimulationError(f"the deck printed {len(rows)} result lines, expected 1")
    settle = quadrature.SETTLE_PERIODS / quadrature.TARGET
    error, spacings, duties, period = quadrature.figures(folder / "dts.txt", corner.vdd, quadrature.PINS, settle)
    print(f"  {step * 1e12:.0f} ps: error {error:.4f} deg, spacings {quadrature.listing(spacings, 'deg')}, "
          f"duty {quadrature.listing(duties, '%')}, power {rows[0]['phase_current_ua'] * corner.vdd:.1f} uW, "
          f"ring {1e-6 / period:.3f} MHz, {iterations(text)} iterations, {cpu:.0f} s CPU", flush=True)


def gate_figures(corner, folder, band, vc, step):
    """Two bursts of the gate deck at 600 MHz: shortest phase, pulse counts, runts and ring frequency."""
    target = 600e6
    gate.STEPS_PER_PERIOD = 1 / (target * step)
    times, opens, cursor = gate.bursts(1 / target, 2)
    stop = (cursor + gate.CLOSED) / target
    waves, _, _ = gate.run(corner, folder, band, vc, {"stop": f"{stop:.6g}", **gate.gate_times(times, stop)}, target)
    if waves is None:
        raise measure.MeasureError("the ring is off 600 MHz at this band and V_C")
    time, values = waves["time"], [waves[pin] for pin in gate.PINS]
    period = gate.ring_period(waves, corner.vdd)
    shortest, runts = phase.shortest_phase(time, values, corner.vdd, period)
    bounds = list(opens) + [stop]
    counts = [gate.counts(time, values, corner.vdd, start, end) for start, end in zip(bounds[:-1], bounds[1:])]
    text = (folder / "hq_gate.log").read_text()
    print(f"  {step * 1e12:.0f} ps: shortest phase {shortest:.3f} %, pulses {counts}, {runts} runts, "
          f"ring {1e-6 / period:.3f} MHz, {iterations(text)} iterations", flush=True)


def iterations(log):
    found = [line.split("=")[-1].strip() for line in log.splitlines() if line.startswith("Total iterations")]
    return found[-1] if found else "unknown"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", choices=["quadrature", "gate"])
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS), help="corner when run outside sign-off")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vc", type=float, required=True)
    parser.add_argument("--step", type=float, action="append", required=True, help="longest step in seconds, once for each run")
    parser.add_argument("--open", type=int, default=gate.OPEN, help="gate: periods that gate_en stays open")
    parser.add_argument("--start", type=int, default=gate.START, help="gate: periods before the first opening")
    parser.add_argument("--folder", help="run folder")
    arguments = parser.parse_args()

    folder = Path(arguments.folder or f"build/phase/steps_{arguments.deck}_{arguments.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = spice.corner_from_environment(folder, arguments.corner)
    gate.OPEN, gate.START = arguments.open, arguments.start
    source = os.environ.get("SIGNOFF_NETLIST", "circuits/")
    print(f"{arguments.deck} deck at {corner.name}, band {arguments.band}, V_C {arguments.vc} V, cells from {source}")
    for step in arguments.step:
        run_folder = folder / f"step_{step * 1e12:.0f}ps"
        if arguments.deck == "quadrature":
            quadrature_figures(corner, run_folder, arguments.band, arguments.vc, step)
        else:
            gate_figures(corner, run_folder, arguments.band, arguments.vc, step)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"step comparison failed: {error}", file=sys.stderr)
        sys.exit(1)
