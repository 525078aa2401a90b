#!/usr/bin/env python3
"""Quadrature and duty cycle at the clock pins"""

import argparse
import os
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hq import cores, measure, phase, spice, tuning  # noqa: E402

DECK = spice.BLOCKS / "hq_dts.sp"
TARGET = 600e6
PINS = ["v(clk0)", "v(clk90)", "v(clk180)", "v(clk270)"]
CONVERTERS = ["v(xphase.ph0)", "v(xphase.ph90)", "v(xphase.ph180)", "v(xphase.ph270)"]

# tuning accepts this distance from the target, in a few secant steps on V_C
TOLERANCE = 0.01
STEPS = 4

# measured window, in periods after the ring and the last gate have opened
SETTLE_PERIODS = 14
MEASURE_PERIODS = 8
LONGEST_STEP = 8e-12

# the deck times its ring over four periods from here, before the window, and ends early when off target
CHECK_FROM = 2
CHECK_PERIODS = 6


def mismatch_header(corner, seed, folder):
    """Header of a corner with the kit's mismatch models, for a hand run of one sample."""
    models = spice.MODELS
    settings = spice.HAND_CORNERS[corner.name]
    process = settings["process"]
    lines = [
        f"* {corner.name}, mismatch sample {seed}",
        f".lib {models}/cornerMOSlv.lib mos_{process}_mismatch",
        f".lib {models}/cornerMOShv.lib mos_{process}_mismatch",
        f".lib {models}/cornerRES.lib res_{settings['res']}_mismatch",
        f".lib {models}/cornerCAP.lib cap_{settings['cap']}_mismatch",
        f".lib {models}/cornerHBT.lib hbt_{settings['hbt']}_mismatch",
        f".lib {models}/cornerDIO.lib dio_{process if process in ('ss', 'ff') else 'tt'}",
        f".option seed={seed}",
        f".temp {settings['temp']}",
        f".param vdd={settings['vdd']}",
    ]
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return spice.Corner(corner.name, corner.vdd, corner.temp, path, None)


def without_mismatch(cells, folder, keep=None):
    """Copies of leaf cells whose devices take no mismatch, for hand runs that split the spread.

    keep maps a cell to the instance names (such as XMinp) that still take their mismatch.
    """
    keep = keep or {}
    copies = {}
    for cell in cells:
        if cell not in spice.LEAVES:
            raise spice.SimulationError(f"{cell} is not a leaf cell")
        lines, kept = [], set()
        for line in (spice.CIRCUITS / f"{cell}.sp").read_text().splitlines():
            found = re.match(r"^(X\S+) .* sg13_lv_[np]mos ", line)
            if found and found.group(1) in keep.get(cell, ()):
                kept.add(found.group(1))
            elif found:
                device, _, comment = line.partition("$")
                line = device.rstrip() + " mm_ok=0" + (f" ${comment}" if comment else "")
            lines.append(line)
        missing = set(keep.get(cell, ())) - kept
        if missing:
            raise spice.SimulationError(f"{cell} has no device {', '.join(sorted(missing))}")
        copies[cell] = Path(folder) / f"{cell}_no_mismatch.sp"
        copies[cell].write_text("\n".join(lines) + "\n")
    return copies


def varied(text):
    """Cells to copy without mismatch, and the devices kept, for --vary CELL or CELL:DEVICE,DEVICE."""
    cell, _, devices = text.partition(":")
    if cell not in spice.LEAVES:
        raise spice.SimulationError(f"{cell} is not a leaf cell")
    others = [leaf for leaf in spice.LEAVES if leaf != cell]
    keep = tuple(device for device in devices.split(",") if device)
    return (others + [cell], {cell: keep}) if keep else (others, {})


def run_corner(arguments, name, seed=None):
    """The corner that sign-off gives, or a named one (with a mismatch seed if asked) by hand."""
    seed = arguments.seed if seed is None else seed
    folder = Path(arguments.folder or f"build/phase/{name}_{arguments.corner}")
    if seed:
        folder = folder / f"seed{seed}"
    folder = Path(os.environ.get("SIGNOFF_DIR", folder)).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = spice.corner_from_environment(folder, arguments.corner)
    if seed and corner.netlist is None:
        corner = mismatch_header(corner, seed, folder)
    return corner, folder


def figures(waveform, vdd, names, start=0.0):
    """Quadrature error, spacings, duty cycles and period of four clocks in a wrdata file, from start on."""
    time, values = phase.read_clocks(waveform, names)
    inside = time >= start
    time, values = time[inside], [value[inside] for value in values]
    edges = [phase.clock_edges(time, value, vdd) for value in values]
    rises = [rise for rise, _ in edges]
    period = phase.common_period(rises)
    error, spacings = phase.quadrature_error(rises, period)
    duties = [phase.duty_cycle(rise, fall) for rise, fall in edges]
    return error, spacings, duties, period


def tail_margin(waveform, vdd, vdsat, start=0.0):
    """Least source-drain voltage of the 0 degree converter's tail at its input crossings from start on, less its Vdsat."""
    waves = phase.read_waves(waveform, ["v(xphase.xdts0.tail)", "v(p1)", "v(n1)"])
    inside = waves["time"] >= start
    waves = {name: value[inside] for name, value in waves.items()}
    time, difference = waves["time"], waves["v(p1)"] - waves["v(n1)"]
    crossings = np.concatenate([measure.rising_edges(time, difference, 0.0, 0.05 * vdd),
                                measure.falling_edges(time, difference, 0.0, 0.05 * vdd)])
    if crossings.size < 4:
        raise measure.MeasureError(f"{crossings.size} input crossings of the 0 degree converter, need 4")
    tail = np.interp(crossings, time, waves["v(xphase.xdts0.tail)"])
    return vdd - float(tail.max()) - vdsat


def listing(values, unit):
    return ", ".join(f"{value:.3f}" for value in values) + f" {unit}"


def run_deck(corner, folder, band, vc, substitutes=None, checked=True, step=None, target=TARGET):
    """One run of the deck at band and V_C; returns its log and CPU time, or None for the log when the check missed.

    With checked, the deck times the ring before the window and ends there when it is more than
    TOLERANCE off the target, which costs a few periods instead of the whole run.
    """
    period = 1 / target
    parameters = {
        "band": band,
        "vc": f"{vc:.6g}",
        "settle": f"{SETTLE_PERIODS * period:.6g}",
        "stop": f"{(SETTLE_PERIODS + MEASURE_PERIODS + 1) * period:.6g}",
        "tmax": f"{step or LONGEST_STEP:.3g}",
    }
    if checked:
        parameters.update({
            "target": f"{target:.6g}",
            "tolerance": f"{TOLERANCE:.6g}",
            "check_from": f"{CHECK_FROM * period:.6g}",
            "check_to": f"{(CHECK_FROM + CHECK_PERIODS) * period:.6g}",
        })
    text, cpu = spice.run_block(DECK, folder, corner, parameters, substitutes=substitutes)
    if not checked:
        return text, cpu, None
    frequency, missed = phase.frequency_check(text, target, TOLERANCE, "dts")
    return (None if missed else text), cpu, frequency


def tuned_run(corner, folder, substitutes=None, log=print, target=TARGET):
    """Band search, then the deck at V_C steps from a first guess until its own check is on target.

    Returns the log, its CPU time, band and V_C of the run that passed.
    """
    band, middle = tuning.band_search(corner, folder / "bands", target, log=log)
    points = [(corner.vdd / 2, middle)]
    vc = tuning.vc_guess(corner, middle, target)
    for step in range(STEPS):
        log(f"running the phase generator at band {band}, V_C {vc:.4f} V")
        text, cpu, frequency = run_deck(corner, folder / "dts", band, vc, substitutes, target=target)
        log(f"  check: {frequency / 1e6:.2f} MHz ({cpu:.0f} s CPU{'' if text else ', off target, run ended'})")
        if text:
            return text, cpu, band, vc
        points.append((vc, frequency))
        vc = tuning.vc_step(corner, points, target)
    raise measure.MeasureError(f"no V_C within {TOLERANCE:.0%} of {target / 1e6:.0f} MHz in band {band} after {STEPS} steps")


def sample(corner, folder, point=None, ideal=(), log=print, keep=None, target=TARGET):
    """Tune (unless point gives band and V_C), run the deck once and return the figures."""
    substitutes = without_mismatch(ideal, folder, keep) if ideal else None
    if point is None:
        text, cpu, band, vc = tuned_run(corner, folder, substitutes, log, target)
    else:
        band, vc = point
        log(f"running the phase generator at band {band}, V_C {vc:.4f} V")
        text, cpu, _ = run_deck(corner, folder / "dts", band, vc, substitutes, checked=False, target=target)
    rows = spice.values(text, "dts")
    if len(rows) != 1:
        raise spice.SimulationError(f"the deck printed {len(rows)} result lines, expected 1")
    log(f"deck: {rows[0]['frequency'] / 1e6:.2f} MHz, phase generator supply {rows[0]['phase_current_ua']:.0f} uA ({cpu:.0f} s CPU)")

    # quadrature and duty at the converter outputs, then at the pins, over the window
    waveform = folder / "dts" / "dts.txt"
    settle = SETTLE_PERIODS / target
    _, inner_spacings, inner_duties, _ = figures(waveform, corner.vdd, CONVERTERS, settle)
    log(f"converter outputs: spacings {listing(inner_spacings, 'deg')}, duty {listing(inner_duties, '%')}")
    error, spacings, duties, period = figures(waveform, corner.vdd, PINS, settle)
    log(f"clock pins: spacings {listing(spacings, 'deg')}, duty {listing(duties, '%')}")

    # tail of the 0 degree converter against its saturation voltage
    tails = spice.values(text, "tail")
    if len(tails) != 1 or "vdsat" not in tails[0]:
        raise spice.SimulationError("the deck printed no tail saturation voltage")
    margin = tail_margin(waveform, corner.vdd, tails[0]["vdsat"], settle)
    log(f"converter tail: {tails[0].get('current_ua', float('nan')):.1f} uA, Vdsat {tails[0]['vdsat'] * 1e3:.0f} mV, "
        f"{margin * 1e3:.0f} mV above it at the input crossings")
    return {
        "error": error,
        "spacings": spacings,
        "duty_error": phase.duty_error(duties),
        "duties": duties,
        "frequency": 1 / period,
        "power_uw": rows[0]["phase_current_ua"] * corner.vdd,
        "inner_spacings": inner_spacings,
        "tail_margin": margin,
    }


def step_comparison(corner, folder, point, steps):
    """By hand: the deck without its check at one band and V_C for each longest step, and its figures."""
    band, vc = point
    print(f"quadrature deck at {corner.name}, band {band}, V_C {vc} V, one run for each longest step")
    for step in steps:
        run_folder = folder / f"step_{step * 1e12:.0f}ps"
        text, cpu, _ = run_deck(corner, run_folder, band, vc, checked=False, step=step)
        rows = spice.values(text, "dts")
        if len(rows) != 1:
            raise spice.SimulationError(f"the deck printed {len(rows)} result lines, expected 1")
        error, spacings, duties, period = figures(run_folder / "dts.txt", corner.vdd, PINS, SETTLE_PERIODS / TARGET)
        iterations = [line.split("=")[-1].strip() for line in text.splitlines() if line.startswith("Total iterations")]
        print(f"  {step * 1e12:.0f} ps: error {error:.4f} deg, spacings {listing(spacings, 'deg')}, "
              f"duty {listing(duties, '%')}, power {rows[0]['phase_current_ua'] * corner.vdd:.1f} uW, "
              f"ring {1e-6 / period:.3f} MHz, {iterations[-1] if iterations else 'unknown'} iterations, {cpu:.0f} s CPU", flush=True)


def spread(arguments, point):
    """Seeds 1 to N by hand, a few at a time; prints the spacing sigma and the worst sample."""
    def one(seed):
        corner, folder = run_corner(arguments, "quadrature", seed)
        lines = []
        found = sample(corner, folder, point, arguments.ideal, log=lines.append, keep=arguments.keep, target=arguments.target or TARGET)
        print(f"sample {seed}: error {found['error']:.3f} deg, spacings {listing(found['spacings'], 'deg')}, "
              f"duty error {found['duty_error']:.2f} %", flush=True)
        return found

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        found = list(pool.map(one, range(1, arguments.samples + 1)))
    for name, key in (("clock pins", "spacings"), ("converter outputs", "inner_spacings")):
        offsets = [value - 90 for item in found for value in item[key]]
        print(f"{name}: spacing sigma {statistics.stdev(offsets):.3f} deg over {len(found)} samples")
    worst = max(found, key=lambda item: item["error"])
    print(f"worst sample {found.index(worst) + 1}: {worst['error']:.3f} deg")
    print(f"quadrature_error_deg = {worst['error']:.4f}")
    print(f"duty_error_pct = {max(item['duty_error'] for item in found):.4f}")


def main():
    # this job's simulator runs wait behind those of jobs due before it (hq.cores)
    cores.bench_due("quadrature")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.HAND_CORNERS), help="corner when run outside sign-off")
    parser.add_argument("--seed", type=int, default=0, help="mismatch sample when run outside sign-off (0: none)")
    parser.add_argument("--folder", help="run folder when run outside sign-off")
    parser.add_argument("--samples", type=int, default=0, help="by hand: mismatch samples 1 to N, with their spread")
    parser.add_argument("--jobs", type=int, default=3, help="by hand: samples run at once")
    parser.add_argument("--band", type=int, help="by hand: skip tuning and run this band")
    parser.add_argument("--vc", type=float, help="by hand: skip tuning and run this V_C")
    parser.add_argument("--ideal", default="", help="by hand: leaf cells, comma-separated, run without mismatch")
    parser.add_argument("--vary", help="by hand: the one leaf cell that keeps its mismatch, or CELL:DEVICE,... for some of its devices")
    parser.add_argument("--step", type=float, action="append", help="by hand, with --band and --vc: one run at this longest step in seconds, once for each step")
    parser.add_argument("--target", type=float, help="by hand: ring frequency in Hz in place of 600 MHz, which sets the band, V_C and the window")
    arguments = parser.parse_args()
    arguments.ideal = [cell for cell in arguments.ideal.split(",") if cell]
    arguments.keep = {}
    if arguments.vary:
        if arguments.ideal:
            parser.error("--ideal and --vary exclude each other")
        arguments.ideal, arguments.keep = varied(arguments.vary)
    point = None
    if (arguments.band is None) != (arguments.vc is None):
        parser.error("--band and --vc go together")
    if arguments.band is not None:
        point = (arguments.band, arguments.vc)
    if os.environ.get("SIGNOFF_HEADER") and (arguments.samples or point or arguments.ideal or arguments.step or arguments.target):
        parser.error("--samples, --band, --vc, --ideal, --vary, --step and --target are for runs by hand")
    if arguments.step and point is None:
        parser.error("--step needs --band and --vc")

    if arguments.step:
        corner, folder = run_corner(arguments, "quadrature")
        step_comparison(corner, folder, point, arguments.step)
        return 0

    if arguments.samples:
        print(f"quadrature bench at {arguments.corner}: mismatch samples 1 to {arguments.samples}, {arguments.jobs} at a time")
        spread(arguments, point)
        return 0

    corner, folder = run_corner(arguments, "quadrature")
    sample_name = os.environ.get("SIGNOFF_SEED") or (str(arguments.seed) if arguments.seed else "none")
    print(f"quadrature bench at {corner.name}: {corner.vdd} V, {corner.temp} C, mismatch sample {sample_name}, run folder {folder}")
    found = sample(corner, folder, point, arguments.ideal, keep=arguments.keep, target=arguments.target or TARGET)
    print(f"frequency_mhz = {found['frequency'] / 1e6:.2f}")
    print(f"phase_power_uw = {found['power_uw']:.0f}")
    print(f"tail_margin_mv = {found['tail_margin'] * 1e3:.0f}")
    print(f"quadrature_error_deg = {found['error']:.4f}")
    print(f"duty_error_pct = {found['duty_error']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"quadrature bench failed: {error}", file=sys.stderr)
        sys.exit(1)
