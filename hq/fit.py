"""Loop model fitted to block decks"""

import math
import time as clock
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

import numpy as np

from hq import measure, spice, tuning
from hq.model import BANDS, Parameters

# Ring runs at V_mid and at both ends of a span that holds the V_C window (0.35 V to vdd - 0.35 V) and the
# force levels (7/24 and 17/24 of vdd), and a table grid of nine points across it that a quadratic fills in.
MARGIN = 0.35
LEVELS = (7 / 24, 17 / 24)
TABLE_POINTS = 9
WORKERS = 2
# a pump current this far below zero reads as zero; anything lower is an error
LEAKAGE = 1e-9
# V_C steps at LAG_AT in the pump deck's lag runs, which end at LAG_STOP; both fitted windows are LAG_WINDOW long
LAG_BANDS = (0, 7)
LAG_AT = 30e-9
LAG_STOP = 70e-9
LAG_WINDOW = 12e-9


class FitError(Exception):
    """A block deck ran but gave figures the model cannot use."""


def ring_points(vdd):
    low = min(MARGIN, vdd * LEVELS[0])
    high = max(vdd - MARGIN, vdd * LEVELS[1])
    return [round(low, 6), round(vdd / 2, 6), round(high, 6)]


def grid(vdd):
    low, _, high = ring_points(vdd)
    return [round(float(level), 6) for level in np.linspace(low, high, TABLE_POINTS)]


def frequency_table(rows, levels, vc):
    """Each band's frequency on the grid, from a quadratic through its ring runs."""
    table = []
    for band in range(BANDS):
        found = sorted((level, value) for found_band, level, value in rows if found_band == band)
        if [level for level, _ in found] != sorted(levels):
            raise FitError(f"ring runs of band {band} are at {[level for level, _ in found]} V, not {levels} V")
        values = [value for _, value in found]
        if any(not math.isfinite(value) or value <= 0 for value in values):
            raise FitError(f"band {band} has a ring frequency that is not a positive number: {values}")
        if any(high <= low for low, high in zip(values, values[1:])):
            raise FitError(f"band {band} does not rise with V_C across the window: {values}")
        curve = np.polyfit(levels, values, len(levels) - 1)
        table.append([float(value) for value in np.polyval(curve, vc)])
    return table


def as_corner(corner, folder):
    if isinstance(corner, str):
        return spice.corner_from_environment(folder, corner)
    return corner


def pump_tables(rows, vc):
    """UP and DN current (A) of each band on the V_C grid, from the DC sweeps of the pump deck."""
    up, down = [], []
    for band in range(BANDS):
        found = sorted((row["vc"], row["up_ua"], row["dn_ua"]) for row in rows if int(row["band"]) == band)
        if len(found) < 3:
            raise FitError(f"pump deck gave {len(found)} points for band {band}")
        levels, ups, downs = (np.array(column) for column in zip(*found))
        if vc[0] < levels[0] or vc[-1] > levels[-1] + 1e-6:
            raise FitError(f"pump sweep {levels[0]} to {levels[-1]} V does not span the grid")
        table = []
        for name, values in (("UP", ups), ("DN", downs)):
            current = np.interp(vc, levels, values) * 1e-6
            if np.any(current < -LEAKAGE):
                raise FitError(f"{name} current of band {band} is negative on the grid: {current}")
            table.append([max(float(value), 0.0) for value in current])
        up.append(table[0])
        down.append(table[1])
    return up, down


def only(rows, deck, key):
    if len(rows) != 1:
        raise FitError(f"{deck} gave {len(rows)} '{key}' lines, expected one")
    return rows[0]


def finite(deck, row):
    for name, value in row.items():
        if not math.isfinite(value):
            raise FitError(f"{deck}: {name} is not finite in {row}")
    return row


def filter_figures(text):
    """Capacitors, R_LP per band, force levels and time constant, stop delay and discharge."""
    capacitance = finite("hq_lf", only(spice.values(text, "capacitance"), "hq_lf", "capacitance"))
    resistors = {int(row["band"]): row["r_lp"] for row in spice.values(text, "resistor")}
    if sorted(resistors) != list(range(BANDS)):
        raise FitError(f"hq_lf gave R_LP for bands {sorted(resistors)}")
    forces = {int(row["code"]): finite("hq_lf", row) for row in spice.values(text, "force")}
    if sorted(forces) != [1, 2, 3]:
        raise FitError(f"hq_lf gave force runs for codes {sorted(forces)}")
    discharge = finite("hq_lf", only(spice.values(text, "discharge"), "hq_lf", "discharge"))
    c_main = capacitance["c_main_pf"] * 1e-12
    c_ripple = capacitance["c_ripple_pf"] * 1e-12

    # The slowest of the three forcing runs sets the model's force resistance.
    slowest = max(row["tau_ns"] for row in forces.values()) * 1e-9
    return {
        "c_main": c_main,
        "c_ripple": c_ripple,
        "r_lp": [resistors[band] for band in range(BANDS)],
        "force_levels": [forces[code]["level"] for code in (1, 2, 3)],
        "force_resistance": slowest / (c_main + c_ripple),
        "stop_delay": discharge["stop_ns"] * 1e-9,
        "discharge_time": discharge["discharge_ns"] * 1e-9,
    }


def frequency_lag(edges, step_time, window):
    """Frequencies before and after a V_C step, and the lag (s) of the ring frequency behind it.

    A line through the edge count against time is fitted over the window before the step and
    over the last window of the run. For a first-order lag tau the two lines meet at
    step_time + tau, and so does any response whose delay adds up to tau.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise FitError("the lag run gave fewer than two increasing ring edges")
    count = np.arange(edges.size, dtype=float)
    before = (edges >= step_time - window) & (edges <= step_time)
    after = edges >= edges[-1] - window
    if before.sum() < 4 or after.sum() < 4 or edges[-1] - window < step_time + window:
        raise FitError(f"the lag run needs a window of {window * 1e9:.0f} ns before the step "
                       f"and one ending at least {2 * window * 1e9:.0f} ns after it")
    first, start = np.polyfit(edges[before], count[before], 1)
    second, end = np.polyfit(edges[after], count[after], 1)
    if abs(second - first) < 1e-3 * first:
        raise FitError(f"the ring moved from {first / 1e6:.3f} to {second / 1e6:.3f} MHz, too little to time a lag")
    return first, second, (start - end) / (second - first) - step_time


def ring_pole(folder, vdd, step_time=LAG_AT, window=LAG_WINDOW):
    """Lower of the V_C to ring frequency poles, 1 / (2 pi lag), of the lag runs in the pump deck's folder.

    The pump mirrors pbias, which settles faster than the ring, but the ring's lag is the one that
    delays the loop's correction, so the model's converter pole is set from it.
    """
    poles = {}
    for band in LAG_BANDS:
        waves = measure.read_wrdata(Path(folder) / f"lag_band{band}.txt", ["v(ph0)"])
        edges = measure.rising_edges(waves["time"], waves["v(ph0)"], vdd / 2, 0.1 * vdd)
        _, _, lag = frequency_lag(edges, step_time, window)
        if lag <= 0:
            raise FitError(f"band {band}: the ring frequency leads the V_C step by {-lag * 1e12:.0f} ps")
        poles[band] = 1 / (2 * math.pi * lag)
    return min(poles.values()), poles


def reset_pulse(text):
    """Mean width of UP and DN with ref and fb together."""
    row = finite("hq_pfd", only([row for row in spice.values(text, "widths") if row["lead_ps"] == 0], "hq_pfd", "widths"))
    if not all(0 < row[name] < 2000 for name in ("up_ps", "dn_ps")):
        raise FitError(f"hq_pfd gave reset pulses outside 0 to 2 ns: {row}")
    return (row["up_ps"] + row["dn_ps"]) / 2 * 1e-12


def fit(corner, folder, log=print):
    """Run this corner's block decks and fit the loop model to them."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = as_corner(corner, folder)
    started = clock.time()
    vc = grid(corner.vdd)
    vmid = corner.vdd / 2
    log(f"fitting the loop model at {corner.name} in {folder}")

    # ring frequency of every band at the window ends and V_mid, two runs at a time
    levels = ring_points(corner.vdd)
    points = [(band, level) for band in range(BANDS) for level in levels]
    rows = tuning.measure_frequencies(corner, folder / "ring", points, log=log, workers=WORKERS)
    for (band, level), (found_band, found_level, _) in zip(points, rows):
        if found_band != band or not math.isclose(found_level, level, abs_tol=1e-6):
            raise FitError(f"ring run answered band {found_band}, {found_level} V for band {band}, {level} V")
    frequency = frequency_table(rows, levels, vc)

    # block decks, two at a time
    def block(name, parameters):
        text, cpu = spice.run_block(name, folder / name, corner, parameters)
        log(f"  {name} deck: {cpu:.0f} s CPU")
        return text

    log("pump, filter and PFD decks")
    for stale in (folder / "hq_cp").glob("lag_band*.txt"):
        stale.unlink()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        pump_job = pool.submit(block, "hq_cp", {"pulses": 0, "response": 0, "lag": 1, "lag_at": LAG_AT, "lag_stop": LAG_STOP})
        filter_job = pool.submit(block, "hq_lf", {})
        detector_job = pool.submit(block, "hq_pfd", {"cases": 0})
        pump_text, filter_text, detector_text = pump_job.result(), filter_job.result(), detector_job.result()

    pump_up, pump_down = pump_tables(spice.values(pump_text, "pump"), vc)
    filters = filter_figures(filter_text)
    pole, poles = ring_pole(folder / "hq_cp", corner.vdd)
    log("  ring lag: " + ", ".join(f"band {band} {1e9 / (2 * math.pi * value):.2f} ns" for band, value in poles.items()))
    pulse = reset_pulse(detector_text)

    parameters = Parameters(
        corner=corner.name,
        vdd=corner.vdd,
        vc=vc,
        frequency=frequency,
        pump_up=pump_up,
        pump_down=pump_down,
        converter_pole=pole,
        reset_pulse=pulse,
        generated_by="hq.fit.fit (tests/cases/make_parameters.py)",
        sources={
            "corner": f"{corner.name}: {corner.vdd} V, {corner.temp} C",
            "frequency": "hq.tuning.measure_frequencies (benches/blocks/hq_cco.sp) at both ends of the grid and at V_mid, "
                         "a quadratic through them on the grid, held flat outside it",
            "ring_runs": {str(band): [[level, value] for found_band, level, value in rows if found_band == band]
                          for band in range(BANDS)},
            "pump_up, pump_down": "benches/blocks/hq_cp.sp, DC sweeps",
            "converter_pole": "benches/blocks/hq_cp.sp, lag of the ring frequency behind a V_C step at V_mid, "
                              "the longer of the lags in bands 0 and 7, as a pole 1 / (2 pi lag)",
            "reset_pulse": "benches/blocks/hq_pfd.sp, zero lead",
            "r_lp, c_main, c_ripple, force_levels, force_resistance, stop_delay, discharge_time": "benches/blocks/hq_lf.sp",
            "date": date.today().isoformat(),
        },
        **filters,
    )
    log(f"fit at {corner.name} took {clock.time() - started:.0f} s")
    return parameters
