#!/usr/bin/env python3
"""Area of the core's blocks from their schematics"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hq import spice  # noqa: E402

TRANSISTORS = {"sg13_lv_nmos", "sg13_lv_pmos"}
RESISTORS = {"rppd", "rhigh"}
CAPACITORS = {"cap_cmim"}
CAP_LIBRARY = spice.MODELS / "cornerCAP.lib"
CELL_LEF = spice.KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
# The drawn ring's 20 um plate sits in a 21.2 um column, so every plate is given 0.6 um a side.
PLATE_MARGIN = 0.6
# A resistor strip is counted at twice its body, for the space to the next strip.
RESISTOR_SPACING = 2.0
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])(\d+(?:\.\d*)?(?:e[-+]?\d+)?)(meg|[tgkmunpf])?(?![\w.])", re.I)
CELL_SIZE = re.compile(r"^(\w+): .*cell ([\d.]+) x ([\d.]+) um", re.M)


class AreaError(Exception):
    """A netlist or a kit file that cannot give an area."""


def value(text, parameters):
    """A netlist value: a number with an SI suffix, or a {} expression of numbers and parameters."""
    expression = text.strip().strip("{}'")
    expression = NUMBER.sub(lambda match: repr(float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)),
                            expression)
    try:
        return float(eval(expression, {"__builtins__": {}}, dict(parameters)))
    except Exception:
        raise AreaError(f"cannot evaluate '{text}' with {sorted(parameters)}") from None


def capacitance_density(library=CAP_LIBRARY, section="cap_typ"):
    """MIM capacitance per area (F/m^2) of a section of the kit's capacitor corners."""
    inside = False
    for line in Path(library).read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".LIB", section] or fields[:2] == [".lib", section]:
            inside = True
        elif inside and fields and fields[0].lower() == ".endl":
            break
        elif inside and re.match(r"\.param\s+cap_carea\s*=", line, re.I):
            return value(line.split("=", 1)[1], {}) / 1e-12
    raise AreaError(f"{library} gives no cap_carea in section {section}")


def inverter_area(lef=CELL_LEF, name="sg13g2_inv_1"):
    """Area (um^2) of a kit cell from its LEF, the smallest footprint that two transistors take."""
    text = Path(lef).read_text()
    found = re.search(rf"^MACRO {name}\n(?:.*\n)*?\s*SIZE ([\d.]+) BY ([\d.]+) ;", text, re.M)
    if not found:
        raise AreaError(f"{lef} gives no SIZE for {name}")
    return float(found.group(1)) * float(found.group(2))


def read_cells(folder=spice.CIRCUITS):
    """Every .subckt of the circuits, with its default parameters, local .param lines and body."""
    cells = {}
    for path in sorted(Path(folder).glob("*.sp")):
        current = None
        for line, _ in spice.logical_lines(path.read_text()):
            fields = line.split()
            if fields[0] == ".subckt":
                defaults = dict(item.split("=", 1) for item in fields[2:] if "=" in item)
                current = {"file": path.name, "defaults": defaults, "body": []}
                cells[fields[1]] = current
            elif fields[0] == ".ends":
                current = None
            elif current is not None:
                current["body"].append(fields)
    return cells


def instance(fields):
    """Model or subcircuit name and the parameters of an X line."""
    parameters = dict(item.split("=", 1) for item in fields[1:] if "=" in item)
    names = [item for item in fields[1:] if "=" not in item]
    if not names:
        raise AreaError(f"no model in '{' '.join(fields)}'")
    return names[-1], parameters


def cell_area(cells, name, rules=None, given=None, scope=None):
    """Gate, resistor and plate area (um^2) of a cell, its transistor count and, with rules, its footprint.

    rules holds the layout area for each um^2 of gate (factor) and the least area of one transistor (floor).
    """
    if name not in cells:
        raise AreaError(f"no subcircuit {name}")
    cell = cells[name]

    # defaults, then the values given by the instance, then local .param lines
    parameters = {}
    for key, text in cell["defaults"].items():
        parameters[key] = value(text, parameters)
    for key, text in (given or {}).items():
        parameters[key] = value(text, scope or {})
    total = {"gate": 0.0, "resistor": 0.0, "plate": 0.0, "plate_footprint": 0.0, "transistors": 0, "footprint": 0.0}
    for fields in cell["body"]:
        if fields[0] == ".param":
            for item in " ".join(fields[1:]).replace(" = ", "=").split():
                key, text = item.split("=", 1)
                parameters[key] = value(text, parameters)
            continue
        if not fields[0].startswith("x"):
            continue
        model, settings = instance(fields)
        count = value(settings.get("m", "1"), parameters)
        if model in TRANSISTORS | RESISTORS | CAPACITORS:
            if "w" not in settings or "l" not in settings:
                raise AreaError(f"{cell['file']}: {fields[0]} has no w and l")
            # a kit MOSFET's w is the width of all its ng fingers together, so its gate area is w l m whatever ng;
            # any other finger key is not read
            if "nf" in settings or ("ng" in settings and model not in TRANSISTORS):
                raise AreaError(f"{cell['file']}: {fields[0]} has fingers, which this sum does not read")
            width, length = value(settings["w"], parameters) * 1e6, value(settings["l"], parameters) * 1e6
            if model in TRANSISTORS:
                total["gate"] += width * length * count
                total["transistors"] += round(count)
                if rules:
                    total["footprint"] += max(width * length * rules["factor"], rules["floor"]) * count
            elif model in RESISTORS:
                total["resistor"] += width * length * count
                total["footprint"] += width * length * RESISTOR_SPACING * count
            else:
                total["plate"] += width * length * count
                plate = (width + 2 * PLATE_MARGIN) * (length + 2 * PLATE_MARGIN) * count
                total["plate_footprint"] += plate
                total["footprint"] += plate
        elif model.startswith("sg13g2_"):
            # a kit standard cell counts at its footprint in the kit's LEF
            total["footprint"] += inverter_area(name=model) * count
        elif model in cells:
            inner = cell_area(cells, model, rules, settings, parameters)
            for key in total:
                total[key] += inner[key] * count
        else:
            raise AreaError(f"{cell['file']}: {fields[0]} uses {model}, which is neither a kit device nor a subcircuit here")
    return total


def drawn_sizes(text):
    """Cell width and height (um) of each drawn cell, from the lines that the layout scripts print."""
    return {name: (float(width), float(height)) for name, width, height in CELL_SIZE.findall(text)}


def kit_cell(model):
    """Sums of a kit standard cell, which has only its LEF footprint here."""
    return {"gate": 0.0, "resistor": 0.0, "plate": 0.0, "plate_footprint": 0.0, "transistors": 0,
            "footprint": inverter_area(name=model)}


def block_table(cells, rules=None, top="hq_core"):
    """One row for each instance of the top cell."""
    rows = []
    for fields in cells[top]["body"]:
        if fields[0].startswith("x"):
            model, settings = instance(fields)
            found = kit_cell(model) if model.startswith("sg13g2_") else cell_area(cells, model, rules, settings)
            rows.append((fields[0][1:], model, found))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--layout", action="append", default=[], metavar="LOG",
                        help="output of a layout script, whose 'cell W x H um' line gives a drawn cell's size")
    arguments = parser.parse_args()

    # drawn cells, the kit's MIM density and its smallest cell
    drawn = {}
    for path in arguments.layout:
        drawn.update(drawn_sizes(Path(path).read_text()))
    if not drawn:
        raise AreaError("no drawn cell given (--layout LOG with a 'cell W x H um' line)")
    density = capacitance_density()
    # F/m^2 times 1e3 is fF/um^2, and fF over 1e3 is pF
    floor = inverter_area() / 2
    print(f"MIM {density * 1e3:.3f} fF/um^2 ({CAP_LIBRARY.name}, cap_typ), {floor:.2f} um^2 a transistor at least "
          f"(half of sg13g2_inv_1 in {CELL_LEF.name})")

    # layout area for each um^2 of gate in the drawn cells, past their plates and resistors
    cells = read_cells()
    factors = {}
    for name, (width, height) in drawn.items():
        found = cell_area(cells, name)
        factors[name] = (width * height - found["plate_footprint"] - found["resistor"] * RESISTOR_SPACING) / found["gate"]
        print(f"{name}: drawn {width:.2f} x {height:.2f} um = {width * height:.1f} um^2, gate area {found['gate']:.1f} um^2, "
              f"plates {found['plate']:.1f} um^2, so {factors[name]:.2f} um^2 of layout for each um^2 of gate")
    rules = {"factor": max(factors.values()), "floor": floor}

    # every block of the core
    print("| Block | Cell | Transistors | Gate area (um^2) | Resistors (um^2) | MIM plates (um^2) | MIM (pF) | Area (um^2) | Source |")
    print("|---|---|---|---|---|---|---|---|---|")
    total, sums = 0.0, {"transistors": 0, "gate": 0.0, "resistor": 0.0, "plate": 0.0}
    for instance_name, model, found in block_table(cells, rules):
        if model in drawn:
            width, height = drawn[model]
            area, source = width * height, "drawn"
        else:
            area, source = found["footprint"], "kit cell" if model.startswith("sg13g2_") else "estimated"
        total += area
        for key in sums:
            sums[key] += found[key]
        capacitance = found["plate"] * density * 1e3 / 1e3
        print(f"| {instance_name} | {model} | {round(found['transistors'])} | {found['gate']:.1f} | {found['resistor']:.1f} "
              f"| {found['plate']:.1f} | {capacitance:.2f} | {area:.0f} | {source} |")
    print(f"| all | hq_core | {round(sums['transistors'])} | {sums['gate']:.1f} | {sums['resistor']:.1f} | {sums['plate']:.1f} "
          f"| {sums['plate'] * density:.2f} | {total:.0f} | drawn and estimated |")
    print(f"area_um2 = {total:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except AreaError as error:
        print(f"area failed: {error}", file=sys.stderr)
        sys.exit(1)
