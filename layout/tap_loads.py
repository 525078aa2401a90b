#!/usr/bin/env python3
"""Loads of the eight ring taps in an extracted hq_cco netlist"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hq import measure, phase  # noqa: E402

# tap phases in degrees, p1 first, each stage 45 degrees later than the one before
TAPS = ["p1", "p2", "p3", "p4", "n1", "n2", "n3", "n4"]
PHASES = {tap: 45.0 * index for index, tap in enumerate(TAPS)}
SUPPLIES = ["vss", "vr", "vdd", "pbias"]
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}

# ring taps in the quadrature deck's waveform, and the window it measures
WAVE_TAPS = ["v(p1)", "v(n1)", "v(p3)", "v(n3)"]
SETTLE = 14 / 600e6


class NetlistError(Exception):
    """A netlist line that this reader does not know."""


def number(text):
    found = re.fullmatch(r"([-+\d.eE]+)([fpnum]?)", text)
    if not found:
        raise NetlistError(f"not a number: {text}")
    return float(found.group(1)) * SCALE[found.group(2)]


def distance(first, second):
    """Phase of the second tap after the first, -180 to 180 degrees."""
    return (PHASES[second] - PHASES[first] + 180.0) % 360.0 - 180.0


def read(path):
    """Coupling capacitors (F) by net pair, and drain area (m^2), drain perimeter (m) and gate area (m^2) by net."""
    couplings, drains, perimeters, gates = {}, {}, {}, {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0] in (".subckt", ".ends"):
            continue
        if fields[0].lower().startswith("c"):
            pair = tuple(sorted(fields[1:3]))
            couplings[pair] = couplings.get(pair, 0.0) + number(fields[3])
        elif fields[0].lower().startswith("x"):
            names = [field for field in fields[1:] if "=" not in field]
            values = dict(item.split("=", 1) for item in fields[1:] if "=" in item)
            if names[-1] == "cap_cmim":
                continue
            if not names[-1].startswith("sg13_lv_") or len(names) != 5:
                raise NetlistError(f"{path}: unknown device {line[:60]}")
            drain, gate, source = names[:3]
            gates[gate] = gates.get(gate, 0.0) + number(values["w"]) * number(values["l"])
            for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                drains[net] = drains.get(net, 0.0) + number(values.get(area, "0"))
                perimeters[net] = perimeters.get(net, 0.0) + number(values.get(perimeter, "0"))
        else:
            raise NetlistError(f"{path}: unknown line {line[:60]}")
    return couplings, drains, perimeters, gates


def loads(couplings):
    """Wiring, switched load and quadrature load of each tap, in fF.

    A neighbour that moves with the tap by cos(d) removes that share of a coupling, so the
    switched load is the coupling times 1 - cos(d), and a supply counts whole. The quadrature
    load is the coupling times sin(d): a neighbour d degrees later feeds the tap a current 90
    degrees off its own edge, which moves the edge and not only slows it.
    """
    rows = {}
    for tap in TAPS:
        row = {"wiring": 0.0, "supplies": 0.0, "switched": 0.0, "quadrature": 0.0}
        row.update({f"d{step}": 0.0 for step in (45, 90, 135, 180)})
        for (first, second), value in couplings.items():
            if tap not in (first, second):
                continue
            other = second if first == tap else first
            femto = value * 1e15
            row["wiring"] += femto
            if other in PHASES:
                offset = distance(tap, other)
                row[f"d{round(abs(offset))}"] += femto
                row["switched"] += femto * (1 - math.cos(math.radians(offset)))
                row["quadrature"] += femto * math.sin(math.radians(offset))
            elif other in SUPPLIES:
                row["supplies"] += femto
                row["switched"] += femto
            else:
                raise NetlistError(f"coupling of {tap} to an unknown net {other}")
        rows[tap] = row
    return rows


def changed_copy(path, output, steps, added):
    """Copy of the netlist with every coupling between taps steps degrees apart moved to vss on both taps,
    and a capacitor to vss added on each tap of added (fF)."""
    lines = []
    moved = 0
    for line in Path(path).read_text().splitlines():
        if line.startswith(".ends"):
            lines.extend(f"Cadded_{tap} {tap} vss {value:g}f" for tap, value in added.items())
        fields = line.split()
        if fields and fields[0].lower().startswith("c") and fields[1] in PHASES and fields[2] in PHASES:
            if round(abs(distance(fields[1], fields[2]))) in steps:
                lines.append(f"{fields[0]}a {fields[1]} vss {fields[3]}")
                lines.append(f"{fields[0]}b {fields[2]} vss {fields[3]}")
                moved += 1
                continue
        lines.append(line)
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    (output / "hq_cco.spice").write_text("\n".join(lines) + "\n")
    return moved


def ring_spacings(waveform, vdd):
    """Spacings of the differential taps p1-n1, p3-n3, n1-p1 and n3-p3 after the settling window."""
    waves = phase.read_waves(waveform, WAVE_TAPS)
    inside = waves["time"] >= SETTLE
    time = waves["time"][inside]
    first = waves["v(p1)"][inside] - waves["v(n1)"][inside]
    third = waves["v(p3)"][inside] - waves["v(n3)"][inside]
    rises = [measure.rising_edges(time, value, 0.0, 0.05 * vdd) for value in (first, third, -first, -third)]
    return phase.quadrature_error(rises)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/hq_cco.spice", help="extracted hq_cco netlist")
    parser.add_argument("--ground", type=int, action="append", default=[], metavar="DEGREES",
                        help="write a copy with the tap couplings this far apart moved to vss (45, 90, 135 or 180)")
    parser.add_argument("--load", action="append", default=[], metavar="TAP=FF",
                        help="write a copy with this much more capacitance from TAP to vss")
    parser.add_argument("--output", help="folder for the copy that --ground and --load write")
    parser.add_argument("--waveform", help="dts.txt of a quadrature deck run: print the ring's own spacings instead")
    parser.add_argument("--vdd", type=float, default=1.2, help="supply of that run")
    arguments = parser.parse_args()

    if arguments.waveform:
        error, spacings = ring_spacings(arguments.waveform, arguments.vdd)
        print(f"ring taps: spacings {', '.join(f'{value:.3f}' for value in spacings)} deg, error {error:.4f} deg")
        return 0

    if arguments.ground or arguments.load:
        if not arguments.output:
            parser.error("--ground and --load need --output")
        added = {}
        for item in arguments.load:
            tap, _, value = item.partition("=")
            if tap not in PHASES:
                parser.error(f"--load {item}: {tap} is no tap")
            added[tap] = float(value)
        moved = changed_copy(arguments.netlist, arguments.output, set(arguments.ground), added)
        print(f"{moved} couplings moved to vss, {len(added)} loads added, written to {arguments.output}/hq_cco.spice")
        return 0

    # one row a tap, phase order
    couplings, drains, perimeters, gates = read(arguments.netlist)
    rows = loads(couplings)
    print(f"taps of {arguments.netlist}, capacitance in fF, areas in um^2, perimeters in um")
    print("| Tap | Phase | Wiring | Supplies | 45 deg | 90 deg | 135 deg | 180 deg | Switched | Quadrature "
          "| Drain area | Drain perimeter | Gate |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for tap in TAPS:
        row = rows[tap]
        print(f"| {tap} | {PHASES[tap]:.0f} | {row['wiring']:.2f} | {row['supplies']:.2f} | {row['d45']:.2f} | "
              f"{row['d90']:.2f} | {row['d135']:.2f} | {row['d180']:.2f} | {row['switched']:.2f} | "
              f"{row['quadrature']:+.2f} | {drains.get(tap, 0.0) * 1e12:.3f} | {perimeters.get(tap, 0.0) * 1e6:.2f} | "
              f"{gates.get(tap, 0.0) * 1e12:.3f} |")
    switched = [rows[tap]["switched"] for tap in TAPS]
    quadrature = [rows[tap]["quadrature"] for tap in TAPS]
    print(f"switched load {min(switched):.2f} to {max(switched):.2f} fF, quadrature load {min(quadrature):+.2f} to "
          f"{max(quadrature):+.2f} fF")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NetlistError, measure.MeasureError) as error:
        print(f"tap loads failed: {error}", file=sys.stderr)
        sys.exit(1)
