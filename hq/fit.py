"""Loop model fitted to block decks"""

import heapq
import itertools
import math
import threading
import time
from collections import defaultdict
from concurrent.futures import Future, ThreadPoolExecutor
from datetime import date
from pathlib import Path

import numpy as np

from hq import cores, measure, spice, tuning
from hq.model import BANDS, Parameters

# Ring runs at V_mid and at both ends of a span that holds the V_C window (0.35 V to vdd - 0.35 V) and the
# force levels (7/24 and 17/24 of vdd), and a table grid of nine points across it that a quadratic fills in.
MARGIN = 0.35
LEVELS = (7 / 24, 17 / 24)
TABLE_POINTS = 9
WORKERS = 2
# ring points a run; two runs of four count every band at V_mid side by side
RING_BATCH = 4
# a pump current this far below zero reads as zero; anything lower is an error
LEAKAGE = 1e-9
# V_C steps at LAG_AT in the pump deck's lag runs, which end at LAG_STOP; both fitted windows are LAG_WINDOW long
LAG_BANDS = (0, 7)
LAG_AT = 30e-9
LAG_STOP = 70e-9
LAG_WINDOW = 12e-9
# A 10 ps step keeps every lag within 0.06 % of the 5 ps runs at all three corners, at half their CPU time.
# At 20 ps band 7 at ff_cold reads 1 % short.
LAG_STEP = 10e-12


class FitError(Exception):
    """A block deck ran but gave figures the model cannot use."""


class RunGate:
    """Every ngspice run of one bench through a fixed number of slots, the lowest rank first.

    A part claims a folder with a name and a rank, and each run under that folder is its own. A slot that
    a run leaves is held for HOLD seconds against runs of a higher rank, so that a chain of runs keeps
    its slot while its part reads the last run's waves. Each part is booked the CPU time that spice.run
    reports for each of its runs, which is that run's own.
    """

    HOLD = 5.0

    def __init__(self, slots):
        self.slots = slots
        self.running = 0
        self.holds = []
        self.queue = []
        self.order = itertools.count()
        self.condition = threading.Condition()
        self.claims = {}
        self.cpu = defaultdict(float)
        self.runs = defaultdict(int)
        self.most = 0
        self.plain = None

    def install(self):
        """Send every spice.run of this process through the gate."""
        if self.plain is None:
            self.plain = spice.run
            spice.run = self.run
        return self

    def claim(self, folder, part, rank, chain=0.0):
        """Runs under folder belong to part, at rank; each is expected to start a chain of about `chain` seconds
        of CPU, or its own expected length where that is longer (hq.cores ranks it for a core by that)."""
        self.claims[Path(folder).resolve()] = (part, rank, chain)

    def hold(self, rank, count):
        """Keep up to count free slots for runs of this rank or lower that are about to come."""
        with self.condition:
            count = min(count, self.slots - self.running - len(self.holds))
            self.holds += [(time.monotonic() + self.HOLD, rank)] * max(count, 0)

    def owner(self, folder):
        """Part, rank and chain of the nearest claimed folder above a run's folder."""
        path = Path(folder).resolve()
        for place in (path, *path.parents):
            if place in self.claims:
                return self.claims[place]
        return "other", len(self.claims), 0.0

    def run(self, deck, folder):
        part, rank, chain = self.owner(folder)
        ticket = (rank, next(self.order))
        with self.condition:
            heapq.heappush(self.queue, ticket)
            while True:
                now = time.monotonic()
                self.holds = [hold for hold in self.holds if hold[0] > now]
                closed = sum(1 for _, held in self.holds if held < rank)
                if self.queue[0] == ticket and self.running + closed < self.slots:
                    break
                self.condition.wait(min((until for until, _ in self.holds), default=now + 60) - now)
            heapq.heappop(self.queue)

            # fill a slot held for this rank or a higher one before a free one
            usable = [hold for hold in self.holds if hold[1] >= rank]
            if usable:
                self.holds.remove(max(usable, key=lambda hold: hold[1]))
            self.running += 1
            self.most = max(self.most, self.running)
            self.condition.notify_all()
        cpu = 0.0
        try:
            with cores.expect(max(cores.expected(), chain)):
                text, cpu = self.plain(deck, folder)
        finally:
            with self.condition:
                self.running -= 1
                self.holds.append((time.monotonic() + self.HOLD, rank))
                self.cpu[part] += cpu
                self.runs[part] += 1
                self.condition.notify_all()
        return text, cpu


def ring_points(vdd):
    low = min(MARGIN, vdd * LEVELS[0])
    high = max(vdd - MARGIN, vdd * LEVELS[1])
    return [round(low, 6), round(vdd / 2, 6), round(high, 6)]


def middle_points(vdd):
    """Every band at V_mid, the points that the band search also counts."""
    return [(band, ring_points(vdd)[1]) for band in range(BANDS)]


def end_points(vdd, bands=range(BANDS)):
    """The bands at both ends of the span."""
    low, _, high = ring_points(vdd)
    return [(band, level) for band in bands for level in (low, high)]


def grid(vdd):
    low, _, high = ring_points(vdd)
    return [round(float(level), 6) for level in np.linspace(low, high, TABLE_POINTS)]


def frequency_table(rows, levels, vc):
    """Each band's frequency on the grid, from a quadratic through its ring runs."""
    return [band_row(rows, band, levels, vc) for band in range(BANDS)]


def band_row(rows, band, levels, vc):
    """One band's frequency on the grid, from a quadratic through its ring runs."""
    found = sorted((level, value) for found_band, level, value in rows if found_band == band)
    if [level for level, _ in found] != sorted(levels):
        raise FitError(f"ring runs of band {band} are at {[level for level, _ in found]} V, not {levels} V")
    values = [value for _, value in found]
    if any(not math.isfinite(value) or value <= 0 for value in values):
        raise FitError(f"band {band} has a ring frequency that is not a positive number: {values}")
    if any(high <= low for low, high in zip(values, values[1:])):
        raise FitError(f"band {band} does not rise with V_C across the window: {values}")
    curve = np.polyfit(levels, values, len(levels) - 1)
    return [float(value) for value in np.polyval(curve, vc)]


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


def ring_pole(folders, vdd, step_time=LAG_AT, window=LAG_WINDOW):
    """Lower of the V_C to ring frequency poles, 1 / (2 pi lag), of the pump deck's lag runs.

    folders maps each lag band to the folder of its run, or is one folder that holds every band's.
    The pump mirrors pbias, which settles faster than the ring, but the ring's lag is the one that
    delays the loop's correction, so the model's converter pole is set from it. A band whose ring
    overshoots, so that its frequency leads the step on balance, has no pole (inf) and leaves the other
    band's to set it; where every band leads, the fit fails.
    """
    if not isinstance(folders, dict):
        folders = {band: folders for band in LAG_BANDS}
    poles = {}
    for band in LAG_BANDS:
        waves = measure.read_wrdata(Path(folders[band]) / f"lag_band{band}.txt", ["v(ph0)"])
        edges = measure.rising_edges(waves["time"], waves["v(ph0)"], vdd / 2, 0.1 * vdd)
        _, _, lag = frequency_lag(edges, step_time, window)
        poles[band] = 1 / (2 * math.pi * lag) if lag > 0 else math.inf
    if all(math.isinf(pole) for pole in poles.values()):
        raise FitError("the ring frequency leads the V_C step in every band, so no converter pole can be timed")
    return min(poles.values()), poles


def reset_pulse(text):
    """Mean width of UP and DN with ref and fb together."""
    row = finite("hq_pfd", only([row for row in spice.values(text, "widths") if row["lead_ps"] == 0], "hq_pfd", "widths"))
    if not all(0 < row[name] < 2000 for name in ("up_ps", "dn_ps")):
        raise FitError(f"hq_pfd gave reset pulses outside 0 to 2 ns: {row}")
    return (row["up_ps"] + row["dn_ps"]) / 2 * 1e-12


def ring_batches(corner, folder, points, log=print, size=RING_BATCH):
    """One job a run of `size` ring points; each job returns its (band, level, frequency) rows."""
    folder = Path(folder)
    batches = [points[start:start + size] for start in range(0, len(points), size)]
    return [lambda index=index, batch=batch: checked_rows(
                tuning.measure_frequencies(corner, folder / f"batch{index}", batch, log, 1), batch)
            for index, batch in enumerate(batches)]


def checked_rows(rows, points):
    """Ring rows in the order of points, each answering its own point."""
    if len(rows) != len(points):
        raise FitError(f"ring runs gave {len(rows)} rows for {len(points)} points")
    for (band, level), (found_band, found_level, _) in zip(points, rows):
        if found_band != band or not math.isclose(found_level, level, abs_tol=1e-6):
            raise FitError(f"ring run answered band {found_band}, {found_level} V for band {band}, {level} V")
    return [(band, level, frequency) for (band, level), (_, _, frequency) in zip(points, rows)]


def block_jobs(corner, folder, log=print):
    """Jobs of the fit's block runs by name, the lag runs first; each job returns (name, log text).

    The pump deck runs three times, each lag band on its own and the DC sweeps, so that the runs can
    go side by side. The window and leakage sweeps of the chosen band are left out, because the fit
    does not read them.
    """
    folder = Path(folder)
    quiet = {"sweeps": 0, "checks": 0, "pulses": 0, "response": 0}
    runs = [(f"hq_cp_lag{band}", "hq_cp", {**quiet, "lag": 1, "lag_band": band, "lag_at": LAG_AT, "lag_stop": LAG_STOP,
                                                  "lag_max": LAG_STEP})
            for band in LAG_BANDS]
    runs += [
        ("hq_cp", "hq_cp", {**quiet, "sweeps": 1, "lag": 0}),
        ("hq_pfd", "hq_pfd", {"cases": 0}),
        ("hq_lf", "hq_lf", {}),
    ]

    def block(name, deck, parameters):
        for stale in (folder / name).glob("lag_band*.txt"):
            stale.unlink()
        text, cpu = spice.run_block(deck, folder / name, corner, parameters)
        log(f"  {name} deck: {cpu:.0f} s CPU")
        return name, text

    return {name: lambda run=(name, deck, parameters): block(*run) for name, deck, parameters in runs}


def run_jobs(jobs, workers=WORKERS):
    """Results of the jobs in their order, `workers` at a time."""
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


def assemble(corner, folder, rows, texts, log=print):
    """Loop model from the ring rows of every band and level and the block decks' logs."""
    folder = Path(folder)
    levels = ring_points(corner.vdd)
    vc = grid(corner.vdd)
    frequency = frequency_table(rows, levels, vc)
    pump_up, pump_down = pump_tables(spice.values(texts["hq_cp"], "pump"), vc)
    filters = filter_figures(texts["hq_lf"])
    pole, poles = ring_pole({band: folder / f"hq_cp_lag{band}" for band in LAG_BANDS}, corner.vdd)
    log("  ring lag: " + ", ".join(f"band {band} {1e9 / (2 * math.pi * value):.2f} ns" for band, value in poles.items()))
    pulse = reset_pulse(texts["hq_pfd"])

    return Parameters(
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
            "ring_runs": {str(band): [[level, value] for found_band, level, value in sorted(rows) if found_band == band]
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


def fit(corner, folder, log=print, middle=None, workers=WORKERS):
    """Run this corner's block decks and fit the loop model to them.

    middle holds every band's ring row at V_mid, or a future of them, when a bench counts them itself.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = as_corner(corner, folder)
    started = time.time()
    log(f"fitting the loop model at {corner.name} in {folder}")

    # ring frequency of every band at the span's ends and V_mid, then the pump, filter and PFD decks
    points = end_points(corner.vdd) if middle is not None else middle_points(corner.vdd) + end_points(corner.vdd)
    log(f"ring runs at {len(points)} points, pump, filter and PFD decks, {workers} runs at a time")
    blocks = list(block_jobs(corner, folder, log).values())
    rings = ring_batches(corner, folder / "ring", points, log)
    lags = len(LAG_BANDS)
    found = run_jobs(blocks[:lags] + rings + blocks[lags:], workers)
    rows = [row for batch in found[lags:lags + len(rings)] for row in batch]
    if middle is not None:
        rows += checked_rows(list(middle.result() if isinstance(middle, Future) else middle), middle_points(corner.vdd))

    texts = dict(found[:lags] + found[lags + len(rings):])
    parameters = assemble(corner, folder, rows, texts, log)
    log(f"fit at {corner.name} took {time.time() - started:.0f} s")
    return parameters
