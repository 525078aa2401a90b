"""ngspice runs on the IHP SG13G2 kit"""

import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from hq import cores, runcache

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
BLOCKS = ROOT / "benches" / "blocks"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

LEAVES = ["hq_vi", "hq_pfd", "hq_cp", "hq_lf", "hq_cco", "hq_prescaler", "hq_counter", "hq_dts", "hq_dts_bias", "hq_gate", "hq_dtc"]
PARENTS = ["hq_divider", "hq_phase_gen", "hq_core"]

# corners as the specification's limits define them
CORNERS = {
    "tt": {"process": "tt", "vdd": 1.2, "temp": 27, "res": "typ", "cap": "typ", "hbt": "typ"},
    "ss_hot": {"process": "ss", "vdd": 1.14, "temp": 125, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    "ff_cold": {"process": "ff", "vdd": 1.26, "temp": -40, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
}

# crossings of the ranges, run by hand outside sign-off and never judged by it
CROSSINGS = {
    "slow_cold": {"process": "ss", "vdd": 1.26, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    "fast_hot": {"process": "ff", "vdd": 1.14, "temp": 125, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    "slow_fast_passives": {"process": "ss", "vdd": 1.14, "temp": 125, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    "fast_slow_passives": {"process": "ff", "vdd": 1.26, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    "fast_hot_high": {"process": "ff", "vdd": 1.26, "temp": 125, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
}

# every corner that a bench accepts by hand
HAND_CORNERS = {**CORNERS, **CROSSINGS}


class SimulationError(Exception):
    """ngspice failed, or its log shows an aborted analysis."""


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path | None


def corner_header(name, folder):
    """Write the model header of a named corner or crossing, for runs outside sign-off."""
    corner = HAND_CORNERS[name]
    process = corner["process"]
    lines = [
        f"* {name}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{corner['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{corner['cap']}",
        f".lib {MODELS}/cornerHBT.lib hbt_{corner['hbt']}",
        f".lib {MODELS}/cornerDIO.lib dio_tt",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def corner_from_environment(folder, default="tt"):
    """The corner that sign-off asks for, or a named one when run by hand."""
    if os.environ.get("SIGNOFF_HEADER"):
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not netlist or not Path(netlist).is_file():
            raise SimulationError("SIGNOFF_HEADER is set but SIGNOFF_NETLIST is missing")
        return Corner(
            name=os.environ.get("SIGNOFF_CORNER", "unknown"),
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(netlist),
        )
    corner = HAND_CORNERS[default]
    return Corner(default, corner["vdd"], corner["temp"], corner_header(default, folder), None)


def cell_includes(corner, leaves=LEAVES, parents=PARENTS, substitutes=None):
    """Include lines for the kit cells, the leaf cells and the parents above them.

    Under sign-off the leaves come from its netlist, and any leaf it does not define from circuits/.
    By hand they come from circuits/, or from the folder named by HQ_EXTRACTED where it holds an
    extracted netlist of the leaf (LEAF.spice, as `signoff extract` writes it).
    substitutes maps a leaf name to a file that replaces it (behavioural models).
    """
    substitutes = dict(substitutes or {})
    lines = [f".include {STDCELLS}"]
    if corner.netlist is not None and not substitutes:
        lines.append(f".include {corner.netlist}")
        defined = subcircuit_names(Path(corner.netlist).read_text())
        leaves = [leaf for leaf in leaves if leaf.lower() not in defined]
    elif corner.netlist is None and os.environ.get("HQ_EXTRACTED"):
        for leaf in leaves:
            extracted = Path(os.environ["HQ_EXTRACTED"]) / f"{leaf}.spice"
            if extracted.is_file() and leaf not in substitutes:
                substitutes[leaf] = extracted.resolve()
    for leaf in leaves:
        lines.append(f".include {substitutes.get(leaf, CIRCUITS / f'{leaf}.sp')}")
    for parent in parents:
        lines.append(f".include {CIRCUITS / f'{parent}.sp'}")
    return lines


# netlist text

@dataclass
class Subcircuit:
    ports: list
    body: list
    heading: str


def logical_lines(text):
    """Netlist lines in lower case with comments dropped and + lines joined, each with the raw line above it."""
    lines, above = [], ""
    for raw in text.splitlines():
        stripped = raw.split("$")[0].strip()
        if stripped.startswith("+") and lines:
            lines[-1][0] += " " + stripped[1:].strip()
        elif stripped and not stripped.startswith("*"):
            lines.append([stripped, above])
        above = raw
    return [(line.lower(), heading.lower()) for line, heading in lines]


def read_subcircuits(text):
    """Every .subckt of a netlist by name, with its ports, body lines and the line above its .subckt.

    A nested definition is read as one of its own and left out of the body around it.
    """
    found, open_cells = {}, []
    for line, heading in logical_lines(text):
        fields = line.split()
        if fields[0] == ".subckt":
            if len(fields) < 2:
                raise SimulationError("a .subckt line without a name")
            open_cells.append((fields[1], Subcircuit([item for item in fields[2:] if "=" not in item], [], heading)))
        elif fields[0] == ".ends":
            if not open_cells:
                raise SimulationError(".ends without .subckt")
            name, subcircuit = open_cells.pop()
            found[name] = subcircuit
        elif open_cells:
            open_cells[-1][1].body.append(line)
    if open_cells:
        raise SimulationError(f".subckt {open_cells[-1][0]} has no .ends")
    return found


def subcircuit_names(text):
    return set(read_subcircuits(text))


def device_sizes(path):
    """w and l in um and m of every subcircuit instance with a w, keyed by (cell, device) in lower case.

    Sizes must be written in um with the suffix u, as the schematics are.
    """
    def microns(value):
        if not value.endswith("u"):
            raise ValueError(value)
        return float(value[:-1])

    sizes = {}
    for cell, subcircuit in read_subcircuits(Path(path).read_text()).items():
        for line in subcircuit.body:
            fields = line.split()
            values = dict(item.split("=", 1) for item in fields[1:] if "=" in item)
            if not fields[0].startswith("x") or "w" not in values:
                continue
            try:
                sizes[(cell, fields[0])] = (microns(values["w"]), microns(values["l"]), int(values.get("m", "1")))
            except (KeyError, ValueError):
                raise SimulationError(f"{path}: {fields[0]} in {cell} has no w and l in um: {line}") from None
    return sizes


def device_fingers(path):
    """ng of every subcircuit instance with a w, keyed as in device_sizes; 1 where the line gives none."""
    fingers = {}
    for cell, subcircuit in read_subcircuits(Path(path).read_text()).items():
        for line in subcircuit.body:
            fields = line.split()
            values = dict(item.split("=", 1) for item in fields[1:] if "=" in item)
            if fields[0].startswith("x") and "w" in values:
                try:
                    fingers[(cell, fields[0])] = int(values.get("ng", "1"))
                except ValueError:
                    raise SimulationError(f"{path}: {fields[0]} in {cell} has a finger count that is not a whole number: {line}") from None
    return fingers


def ring_netlist(corner):
    """Netlist that defines hq_cco in a run at this corner, and its name in words for logs and records.

    Under sign-off the ring comes from the sign-off netlist when that defines it, otherwise from
    circuits/. By hand it comes from HQ_EXTRACTED when that holds hq_cco.spice, as in cell_includes.
    """
    if corner.netlist is not None:
        ring = read_subcircuits(Path(corner.netlist).read_text()).get("hq_cco")
        if ring is not None:
            kind = "extracted layout" if "extracted" in ring.heading else "schematic"
            return Path(corner.netlist), f"{kind} in the sign-off netlist {corner.netlist}"
    elif os.environ.get("HQ_EXTRACTED"):
        extracted = Path(os.environ["HQ_EXTRACTED"]) / "hq_cco.spice"
        if extracted.is_file():
            return extracted.resolve(), f"extracted layout {extracted.resolve()}"
    return CIRCUITS / "hq_cco.sp", "schematic circuits/hq_cco.sp"


def write_includes(corner, folder, substitutes=None, parameters=None):
    """Write corner.spice, cells.spice and params.spice, which every block deck includes."""
    folder = prepare(folder)
    (folder / "corner.spice").write_text(f"* corner {corner.name}\n.include {corner.header}\n")
    cells = ["* kit cells, leaf cells and parents"] + cell_includes(corner, substitutes=substitutes)
    (folder / "cells.spice").write_text("\n".join(cells) + "\n")
    lines = ["* parameters set by the bench script"]
    lines += [f".param {name}={value}" for name, value in (parameters or {}).items()]
    (folder / "params.spice").write_text("\n".join(lines) + "\n")
    return folder


def run_block(deck, folder, corner, parameters=None, name=None, substitutes=None):
    """Run a committed block deck from benches/blocks in folder, with parameters overriding its defaults.

    The deck includes corner.spice, cells.spice and then params.spice after its own .param lines,
    so a later .param wins. Returns the log text and CPU seconds.
    """
    path = Path(deck)
    if not path.is_absolute() and not path.exists():
        path = BLOCKS / path.with_suffix(".sp").name
    if not path.is_file():
        raise SimulationError(f"missing block deck {deck}")
    folder = write_includes(corner, folder, substitutes, parameters)
    return run((name or path.name, path.read_text()), folder)


def prepare(folder):
    """Give a run folder the kit's ngspice start-up file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    return folder


FAILURE = re.compile(
    r"(^Error|\berror:|simulation\(s\) aborted|Timestep too small|"
    r"could not find a valid modelname|unknown subckt|no such vector)",
    re.IGNORECASE | re.MULTILINE,
)


def run(deck, folder):
    """Run one deck in batch mode; return its log text and CPU seconds.

    Where HQ_SPICE_CACHE names a store (hq/runcache.py), a deck that simulates exactly what an earlier run
    of the store simulated is not run again: its files and log are copied in, and its CPU time is 0.
    """
    folder = prepare(folder)
    deck_path = folder / deck[0]
    deck_path.write_text(deck[1])
    if runcache.store() is None:
        return simulate(deck_path, folder)
    key = runcache.run_key(deck_path.name, deck[1], folder)
    log_name = deck_path.stem + ".log"
    with runcache.entry_lock(key) as entry:
        log = runcache.load(entry, folder, log_name)
        if log is not None:
            return log, 0.0
        before = runcache.snapshot(folder)
        log, cpu = simulate(deck_path, folder)
        runcache.save(entry, folder, before, log, cpu)
        return log, cpu


def simulate(deck_path, folder):
    """Run a deck that is written in folder; return its log text and CPU seconds."""
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    with cores.core(), tempfile.TemporaryFile("w+") as output, tempfile.TemporaryFile("w+") as errors:
        process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder, env=environment,
                                   stdout=output, stderr=errors, text=True)
        # this run's own CPU time, which holds whatever other threads of the bench run beside it
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        output.seek(0)
        errors.seek(0)
        log = output.read() + errors.read()
    (folder / (deck_path.stem + ".log")).write_text(log)
    if process.returncode != 0:
        raise SimulationError(f"{deck_path.name}: ngspice exit {process.returncode}\n{tail(log)}")
    failure = FAILURE.search(log)
    if failure:
        raise SimulationError(f"{deck_path.name}: '{failure.group(0)}' in the log\n{tail(log)}")
    return log, usage.ru_utime + usage.ru_stime


def tail(text, lines=15):
    return "\n".join(text.splitlines()[-lines:])


def values(log, key):
    """Every 'key name=value ...' line that a deck echoed, as dicts of floats."""
    found = []
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != key:
            continue
        entry = {}
        for field in fields[1:]:
            name, _, number = field.partition("=")
            try:
                entry[name] = float(number)
            except ValueError:
                raise SimulationError(f"unparsed value in '{line.strip()}'") from None
        found.append(entry)
    return found
