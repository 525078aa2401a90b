#!/usr/bin/env python3
"""Supply pushing of the ring with its loads, whole or by the part whose supply steps"""

import argparse
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hq import measure, spice, tuning  # noqa: E402

# Each part takes its own supply; the rest stays at the nominal one. The converter tails of the phase
# generator follow I_X through hq_dts_bias, so its pbias copy always stays on the converter's supply.
PARTS = {
    "all": "every block",
    "converter": "converter, ring and the tail line's copy of I_X",
    "phase": "phase generator and divider",
    "tails": "the phase converters' tails, their bias diode and their input pairs' wells",
    "outputs": "the phase generator and divider without the converters' tails and wells",
}
SETTLE = 18
PERIODS = 8


def split_cells(folder, substitutes):
    """hq_dts and hq_dts_bias, as committed or as substituted, with the supplies that --part moves on global nets
    of their own."""
    dts = Path(substitutes.get("hq_dts", spice.CIRCUITS / "hq_dts.sp")).read_text()
    dts = re.sub(r"^(XMtail tail tbias) vdd vdd", r"\1 vtail vtail", dts, flags=re.M)
    dts = re.sub(r"^(XMin[np] \S+ \S+ tail) vdd", r"\1 vtail", dts, flags=re.M)
    bias = Path(substitutes.get("hq_dts_bias", spice.CIRCUITS / "hq_dts_bias.sp")).read_text()
    bias = re.sub(r"^(XMu nd pbias) vdd vdd", r"\1 vcore vcore", bias, flags=re.M)
    bias = re.sub(r"^(XMt tbias tbias) vdd vdd", r"\1 vtail vtail", bias, flags=re.M)
    bias = re.sub(r"^(XMoff tbias en) vdd vdd", r"\1 vtail vtail", bias, flags=re.M)
    if dts.count("vtail") != 4 or bias.count("vcore") != 2 or bias.count("vtail") != 4:
        raise spice.SimulationError("the converter cells no longer have the devices that --part moves")
    paths = {}
    for name, text in (("hq_dts", dts), ("hq_dts_bias", bias)):
        paths[name] = Path(folder) / f"{name}_split.sp"
        paths[name].write_text(f"* {name} with split supplies, written by benches/pushing.py\n.global vcore vtail\n{text}")
    return paths


def deck_body(part):
    """The ring deck ahead of its control section, with the phase generator and divider on vphase."""
    lines = tuning.deck_body(tuning.RING_DECK)
    if part == "all":
        return lines
    moved = []
    for line in lines:
        if line.split() and line.split()[0].lower() in ("xphase", "xdiv", "xfb_load"):
            line = line.replace(" vdd 0 ", " vphase 0 ")
        moved.append(line)
    return moved + ["Vphase vphase 0 {vdd}", "Vcore vcore 0 {vdd}", "Vtail vtail 0 {vdd}"]


def stepped_sources(part):
    return {"all": ["vdd"], "converter": ["vdd", "vcore"], "phase": ["vphase", "vtail"], "tails": ["vtail"],
            "outputs": ["vphase"]}[part]


def deck(corner, band, vc, levels, part):
    expected = tuning.expected_frequency(corner, band, vc)
    step = min(1.0 / (tuning.FAST_MARGIN * expected * tuning.PUSHING_STEPS_PER_PERIOD), tuning.LONGEST_STEP)
    stop = (SETTLE + (PERIODS + 1.5) / tuning.SLOW_MARGIN) / expected
    lines = deck_body(part) + tuning.CONTROL
    for index, level in enumerate(levels):
        # the static inputs come from the logic, which is on the converter's supply
        inputs = level if part in ("all", "converter") else corner.vdd
        lines += [f"alter {source} dc={level:.6g}" for source in stepped_sources(part)]
        lines += [*tuning.input_alters(inputs, band, vc), *tuning.divide_alters(inputs, tuning.PUSHING_DIVIDE),
                  f"alter vbias_en dc={inputs:.6g}", "save v(p1) v(n1)", f"tran {step:.4g} {stop:.4g}",
                  "let ring = v(p1) - v(n1)", f"wrdata supply{index}.txt ring", "destroy all"]
    return "\n".join(lines + [".endc", ".end"]) + "\n", SETTLE / expected


def run_point(corner, folder, band, vc, levels, part, substitutes):
    run_folder = spice.prepare(folder)
    cells = dict(substitutes)
    if part != "all":
        cells.update(split_cells(run_folder, substitutes))
    spice.write_includes(corner, run_folder, substitutes=cells or None)
    text, settle = deck(corner, band, vc, levels, part)
    _, cpu = spice.run(("pushing.sp", text), run_folder)
    found = []
    for index in range(len(levels)):
        waves = measure.read_wrdata(run_folder / f"supply{index}.txt", ["ring"])
        found.append(tuning.ring_frequency(waves["time"], waves["ring"], settle, periods=PERIODS,
                                           hysteresis=0.1 * corner.vdd))
    return found, cpu


def patched_cells(patch, folder):
    """Copies of circuits/ with a patch of the attempts applied, as substitutes for the leaf cells it changes."""
    copy = Path(folder) / "patched"
    (copy / "circuits").mkdir(parents=True, exist_ok=True)
    for path in spice.CIRCUITS.glob("*.sp"):
        (copy / "circuits" / path.name).write_text(path.read_text())
    result = subprocess.run(["patch", "-p1", "-s", "-i", str(Path(patch).resolve())], cwd=copy, capture_output=True, text=True)
    if result.returncode:
        raise spice.SimulationError(f"{patch} does not apply: {result.stdout}{result.stderr}")
    changed = {}
    for leaf in spice.LEAVES:
        path = copy / "circuits" / f"{leaf}.sp"
        if path.read_text() != (spice.CIRCUITS / f"{leaf}.sp").read_text():
            changed[leaf] = path
    if not changed:
        raise spice.SimulationError(f"{patch} changes no leaf cell")
    return changed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.HAND_CORNERS))
    parser.add_argument("--folder", default="build/pushing", help="run folder")
    parser.add_argument("--point", action="append", required=True, help="band and V_C, as 0,0.48; once a point")
    parser.add_argument("--part", default="all", choices=sorted(PARTS), help="the part whose supply steps")
    parser.add_argument("--step", type=float, action="append", help="supply step in volts (default -0.05)")
    parser.add_argument("--patch", help="patch of circuits/ to run the bench on, such as an earlier attempt")
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args()

    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = spice.corner_from_environment(folder, arguments.corner)
    steps = arguments.step or [-0.05]
    levels = [corner.vdd] + [round(corner.vdd + step, 6) for step in steps]
    points = [(int(band), float(vc)) for band, vc in (item.split(",") for item in arguments.point)]
    substitutes = patched_cells(arguments.patch, folder) if arguments.patch else {}
    started = time.time()
    print(f"supply pushing at {corner.name}, ring from {tuning.ring_source(corner)}, stepping {PARTS[arguments.part]}"
          + (f", cells patched by {arguments.patch}" if arguments.patch else ""), flush=True)

    def task(item):
        index, (band, vc) = item
        return run_point(corner, folder / f"point{index:02d}", band, vc, levels, arguments.part, substitutes)

    with ThreadPoolExecutor(max_workers=max(1, arguments.workers)) as pool:
        results = list(pool.map(task, enumerate(points)))
    worst, cpu = 0.0, 0.0
    for (band, vc), (found, spent) in zip(points, results):
        cpu += spent
        for level, frequency in zip(levels[1:], found[1:]):
            change = tuning.pushing_pct(found[0], frequency)
            worst = max(worst, abs(change))
            print(f"band {band} at {vc:.4f} V: {found[0] / 1e6:.3f} MHz at {corner.vdd:.3f} V, "
                  f"{frequency / 1e6:.3f} MHz at {level:.3f} V, {change:+.3f} %")
    print(f"pushing_pct = {worst:.3f}")
    print(f"pushing bench: {cpu:.0f} s CPU, {time.time() - started:.0f} s wall")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"pushing bench failed: {error}", file=sys.stderr)
        sys.exit(1)
