"""Results of the crossing runs, read from their run folders"""

import json
import math
import re
import tomllib
from dataclasses import dataclass
from datetime import date
from pathlib import Path

from hq import spice

RESULTS = spice.ROOT / "doc" / "crossings.md"
RECORD = "record.json"
OUTPUT = "output.log"
ERRORS = "errors.log"
LIMITS = spice.ROOT / "signoff" / "hadal_quad.limits.toml"
CONFIG = spice.ROOT / "signoff" / "hadal_quad.toml"

# bench of each job; the pump deck leaves out its ring-lag runs, which the model's fit makes
JOBS = {
    "hq_vi": ["benches/block.py", "hq_vi"],
    "hq_pfd": ["benches/block.py", "hq_pfd"],
    "hq_cp": ["benches/block.py", "hq_cp", "--param", "lag=0"],
    "hq_lf": ["benches/block.py", "hq_lf"],
    "hq_cco": ["benches/block.py", "hq_cco"],
    "hq_divider": ["benches/block.py", "hq_divider"],
    "tuning": ["benches/tuning.py"],
    "quadrature": ["benches/quadrature.py"],
    "gate": ["benches/gate.py"],
    "model": ["benches/model.py", "--no-jitter"],
}

# jobs whose deck or bench holds the ring; the others are schematic alone
RING_JOBS = {"hq_vi", "hq_cp", "hq_cco", "tuning", "quadrature", "gate"}

# design budgets of the hadal-quad architecture, section Blocks, where no row of the specification applies
BUDGETS = {
    "converter_pole": (70.0, None, "70 MHz at least (architecture, hq_vi)"),
    "reset_pulse": (150.0, 300.0, "150 to 300 ps (architecture, hq_pfd)"),
    "pump_mismatch": (None, 5.0, "5 % at most (architecture, hq_cp)"),
}


# lower bound of a figure that must be above zero, as the limits are inclusive
ABOVE_ZERO = math.ulp(0.0)


class ResultError(Exception):
    """A run folder whose output gives no figure."""


@dataclass
class Row:
    crossing: str
    bench: str
    figure: str
    value: str
    limit: str
    status: str
    source: str


def spec_rows():
    """Rows of the specification and the project by name, each with its limits."""
    rows = {}
    for path in (LIMITS, CONFIG):
        for item in tomllib.loads(path.read_text()).get("spec", []):
            rows[item["name"]] = item
    return rows


def limit_text(low, high, unit):
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"{low:g}{unit} at least"
    return f"{high:g}{unit} at most"


def judged(value, low, high):
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return "missed"
    return "met" if (low is None or value >= low) and (high is None or value <= high) else "missed"


def printed(text, name):
    """Last 'name = value' line that a bench printed, as a float."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.MULTILINE)
    if not found:
        # a bench that names why it gives no figure ("no lock_time_us: N = 8 did not lock") is quoted
        reason = re.findall(rf"^no {re.escape(name)}\b.*$", text, re.MULTILINE)
        raise ResultError(reason[-1] if reason else f"no '{name} =' line in the output")
    try:
        return float(found[-1])
    except ValueError:
        raise ResultError(f"unparsed value in '{name} = {found[-1]}'") from None


def echoed(text, key):
    """Every 'key name=value ...' line of a deck log."""
    try:
        rows = spice.values(text, key)
    except spice.SimulationError as error:
        raise ResultError(str(error)) from None
    if not rows:
        raise ResultError(f"no '{key}' line in the deck log")
    return rows


# figures of each job: (figure, value, unit, low, high, limit) with the limit text empty where none applies

def vi_figures(text, rows):
    point = echoed(text, "transfer")[-1]
    low, high, budget = BUDGETS["converter_pole"]
    return [
        (f"I_X at band {point['band']:.0f}, V_C {point['vc']:g} V", point["ix"] * 1e6, "uA", None, None, ""),
        ("Converter -3 dB frequency with every pbias load", point["pole_hz"] / 1e6, "MHz", low, high, budget),
        ("Converter peaking", point["peaking_db"], "dB", None, None, ""),
    ]


def pfd_figures(text, rows):
    widths = {row["lead_ps"]: row for row in echoed(text, "widths")}
    if not {0, 50, -50} <= set(widths):
        raise ResultError("the PFD deck printed no widths at leads 0 and +/-50 ps")
    low, high, budget = BUDGETS["reset_pulse"]
    zero = widths[0]
    lead = widths[50]["up_ps"] - widths[50]["dn_ps"]
    lag = widths[-50]["dn_ps"] - widths[-50]["up_ps"]
    detect = {row["fb_period_ns"]: row for row in echoed(text, "detect")}
    steers = float(detect[25]["up_pct"] > detect[25]["dn_pct"] and detect[16]["dn_pct"] > detect[16]["up_pct"])
    quiet = [value for row in echoed(text, "clear") for value in (row["up_before_mv"], row["dn_before_mv"])]
    quiet += [value for row in echoed(text, "held") for value in (row["up_max_mv"], row["dn_max_mv"])]
    half = rows["vdd"] / 2 * 1e3
    return [
        ("Shortest reset pulse, lead 0", min(zero["up_ps"], zero["dn_ps"]), "ps", low, high, budget),
        ("Longest reset pulse, lead 0", max(zero["up_ps"], zero["dn_ps"]), "ps", low, high, budget),
        ("Least width difference at a 50 ps lead either way (dead zone)", min(lead, lag), "ps", ABOVE_ZERO, None, "above 0 ps"),
        ("Frequency detection steers the right way at fb 40 and 62.5 MHz", steers, "", 1.0, None, "1 (both ways)"),
        ("Highest output while cleared or held", max(quiet), "mV", None, half, f"under vdd/2 ({half:.0f} mV)"),
    ]


def cp_figures(text, rows):
    window = echoed(text, "window")
    middle = min(window, key=lambda row: abs(row["vc"] - rows["vdd"] / 2))
    worst = max(window, key=lambda row: abs(row["mismatch_pct"]))
    response = min(echoed(text, "response"), key=lambda row: row["pole_hz"])
    charges = [row["charge_fc"] for row in echoed(text, "pulses") if row["extra_ps"] == 0]
    low, high, budget = BUDGETS["pump_mismatch"]
    return [
        (f"UP and DN at band {middle['band']:.0f}, V_C {middle['vc']:.3f} V", f"{middle['up_ua']:.2f} / {middle['dn_ua']:.2f}",
         "uA", None, None, ""),
        (f"Worst UP/DN mismatch over the V_C window (at {worst['vc']:.3f} V)", abs(worst["mismatch_pct"]), "%", low, high, budget),
        (f"Lowest -3 dB frequency from V_C to pbias (band {response['band']:.0f})", response["pole_hz"] / 1e6, "MHz", None, None, ""),
        ("Largest net charge of an equal 200 ps pulse pair", max(charges, key=abs), "fC", None, None, ""),
    ]


def lf_figures(text, rows):
    forces = {row["code"]: row for row in echoed(text, "force")}
    capacitance = echoed(text, "capacitance")[-1]
    discharge = echoed(text, "discharge")[-1]
    resistors = [row["r_lp"] / 1e3 for row in echoed(text, "resistor")]
    levels = " / ".join(f"{forces[code]['level']:.4f}" for code in (1, 2, 3))
    return [
        ("Force levels vmid, vlo, vhi", levels, "V", None, None, ""),
        ("Settling of the first force, to vmid from 0 V", forces[1]["settle_ns"], "ns", None, None, ""),
        ("Slowest force time constant", max(row["tau_ns"] for row in forces.values()), "ns", None, None, ""),
        ("C_main and its ratio to C_ripple", f"{capacitance['c_main_pf']:.2f} pF, {capacitance['ratio']:.1f}", "", None, None, ""),
        ("R_LP, band 7 to band 0", f"{min(resistors):.2f} to {max(resistors):.2f}", "kOhm", None, None, ""),
        ("V_C fall to 37 % after bias_dly falls", discharge["discharge_ns"], "ns", None, None, ""),
    ]


def cco_figures(text, rows):
    return [("Ring at band 7, V_C 0.6 V, with converter, phase generator and divider", printed(text, "frequency") / 1e6,
             "MHz", None, None, "")]


def divider_figures(text, rows):
    divides = echoed(text, "divide")
    if sorted(row["n"] for row in divides) != [8, 9, 10, 11, 12]:
        raise ResultError("the divider deck did not print N = 8 to 12")
    off = [f"{row['n']:.0f}" for row in divides if row["worst_ratio_error"] > 1e-4]
    delays = [row["delay_s"] * 1e12 for row in divides]
    return [
        ("N from 8 to 12 at 1 GHz with an fb period off N by more than 1e-4", float(len(off)), "", None, 0.0,
         "0 (the deck's rule)"),
        ("fb delay after the clock edge", f"{min(delays):.0f} to {max(delays):.0f}", "ps", None, None, ""),
    ]


def spec(name, label, unit=""):
    """A figure that a bench prints as 'figure = value', held to a row of the specification or the project."""
    def figures(text, rows):
        row = rows[name]
        key = row["figure"].split(".", 1)[1]
        low, high = row.get("min"), row.get("max")
        kind = "stretch row" if row.get("stretch") else "row"
        return [(label, printed(text, key), row.get("unit", unit), low, high,
                 f"{limit_text(low, high, row.get('unit', unit))} ({kind} {name})")]
    figures.__name__ = label
    return figures


def plain(key, label, unit):
    def figures(text, rows):
        return [(label, printed(text, key), unit, None, None, "")]
    figures.__name__ = label
    return figures


FIGURES = {
    "hq_vi": [vi_figures],
    "hq_pfd": [pfd_figures],
    "hq_cp": [cp_figures],
    "hq_lf": [lf_figures],
    "hq_cco": [cco_figures],
    "hq_divider": [divider_figures],
    "tuning": [
        spec("range_low", "Lowest frequency, band 0 at 0.35 V"),
        spec("range_high", "Highest frequency, band 7 at vdd - 0.35 V"),
        spec("band_overlap", "Least overlap of adjacent bands across 400 to 600 MHz"),
        plain("ceiling_mhz", "Ring ceiling, band 7 with V_C at vdd", "MHz"),
        spec("divide_ceiling", "Divide error at the ceiling", "counts"),
    ],
    "quadrature": [
        plain("frequency_mhz", "Ring at the tuned point", "MHz"),
        spec("quadrature_corners", "Worst spacing off 90 degrees, no mismatch"),
        plain("duty_error_pct", "Worst duty error at the pins, no mismatch", "%"),
        plain("tail_margin_mv", "Converter tail above its Vdsat at the input crossings", "mV"),
        plain("phase_power_uw", "Phase generator power at 600 MHz", "uW"),
    ],
    "gate": [
        spec("gate_phase", "Shortest high or low phase while the gates switch or the reference stops"),
        spec("gate_cases", "Gate bench cases that broke their rule"),
        plain("stopped_current_ua", "Phase generator supply with bias_en low", "uA"),
    ],
    "model": [
        spec("bandwidth_n8", "Bandwidth at N = 8, 400 MHz"),
        plain("band_n8", "Band that the search picks at N = 8", ""),
        plain("phase_margin_n8_deg", "Phase margin at N = 8", "deg"),
        spec("bandwidth_n12", "Bandwidth at N = 12, 600 MHz"),
        plain("band_n12", "Band that the search picks at N = 12", ""),
        plain("phase_margin_n12_deg", "Phase margin at N = 12", "deg"),
        spec("cold_start", "Cold start, worst of N = 8, 10 and 12"),
    ],
}


def source(job, record):
    if job == "model":
        return "model" + (" (fitted on the extracted ring)" if record.get("extracted") else "")
    if job in RING_JOBS and record.get("extracted"):
        return "extracted ring"
    return "schematic"


def failure(folder, record):
    """The first error line of a run, from its error output or the tail of its output."""
    lines = []
    for name in (ERRORS, OUTPUT):
        path = folder / name
        if path.is_file():
            lines += [line.strip() for line in path.read_text(errors="replace").splitlines()
                      if re.search(r"failed|error|Traceback", line, re.IGNORECASE)]
    reason = lines[0] if lines else "no error line"
    return f"exit {record['exit']}: {reason}" if record else reason


def job_rows(folder, crossing, job, rows):
    """Rows of one bench at one crossing; a run that did not finish or gave no figure is a missed row."""
    folder = Path(folder)
    record_path = folder / RECORD
    if not record_path.is_file():
        state = "started, not finished" if (folder / OUTPUT).is_file() else "not run"
        return [Row(crossing, job, "every figure of the bench", "", "", f"missed ({state})", "")]
    record = json.loads(record_path.read_text())
    where = source(job, record)
    text = (folder / OUTPUT).read_text(errors="replace") if (folder / OUTPUT).is_file() else ""
    context = dict(rows, vdd=spice.HAND_CORNERS[crossing]["vdd"])
    found = []
    for figures in FIGURES[job]:
        try:
            items = figures(text, context)
        except (ResultError, KeyError, ValueError) as error:
            reason = failure(folder, record) if record["exit"] != 0 else str(error)
            found.append(Row(crossing, job, f"{figures.__name__}: no figure", "", "", f"missed ({reason})", where))
            continue
        for figure, value, unit, low, high, limit in items:
            number = value if isinstance(value, float) else None
            text_value = f"{value:.4g}" if number is not None else str(value)
            status = judged(number, low, high) if limit else "no limit"
            found.append(Row(crossing, job, figure, f"{text_value} {unit}".strip(), limit, status, where))
    if record["exit"] != 0:
        found.append(Row(crossing, job, "bench exit", str(record["exit"]), "0", f"missed ({failure(folder, record)})", where))
    return found


def read(root):
    """Every row of every crossing and bench under root, with each run's record."""
    root = Path(root)
    rows = spec_rows()
    found, records = [], []
    for crossing in spice.CROSSINGS:
        for job in JOBS:
            folder = root / crossing / job
            found += job_rows(folder, crossing, job, rows)
            if (folder / RECORD).is_file():
                records.append(json.loads((folder / RECORD).read_text()))
    return found, records


def write(root, path, command):
    """Write the results file from the run folders under root."""
    found, records = read(root)
    lines = [
        "# Crossings of the specification's ranges",
        "",
        f"This file is generated by `{command}` (hq/crossings.py reads the run folders under build/crossings). "
        f"Written {date.today().isoformat()}. Do not edit it by hand.",
        "",
        "| Crossing | Transistors | Supply | Temperature | Resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    for name, corner in spice.CROSSINGS.items():
        passives = {"wcs": "slow (wcs)", "bcs": "fast (bcs)"}[corner["res"]]
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C | {passives} |")
    lines += [
        "",
        "## Figures",
        "",
        "| Crossing | Bench | Figure | Value | Limit | Result | Source |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in found:
        lines.append(f"| {row.crossing} | {row.bench} | {row.figure} | {row.value} | {row.limit} | {row.status} | {row.source} |")
    lines += [
        "",
        "## Runs",
        "",
        "| Crossing | Bench | Command | Started (UTC) | Exit | CPU, s | Wall, s |",
        "|---|---|---|---|---|---|---|",
    ]
    for record in records:
        command = record["command"].replace(f"{spice.ROOT}/", "")
        lines.append(f"| {record['crossing']} | {record['job']} | `{command}` | {record['started']} | "
                     f"{record['exit']} | {record['cpu_s']:.0f} | {record['wall_s']:.0f} |")
    missed = sum(1 for row in found if row.status.startswith("missed"))
    lines += ["", f"{len(found)} rows, {missed} missed. CPU over every run {sum(r['cpu_s'] for r in records):.0f} s."]
    Path(path).write_text("\n".join(lines) + "\n")
    return found
