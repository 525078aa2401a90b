"""Converter transfer and ring tuning runs"""

import json
import math
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

import numpy as np

from hq import measure, spice

RING_DECK = spice.BLOCKS / "hq_cco.sp"
CONVERTER_DECK = spice.BLOCKS / "hq_vi.sp"

# points per ngspice run, and at most this many runs at once
RING_BATCH = 4
MAX_WORKERS = 2

# ring run length, in periods of the expected frequency
SETTLE_PERIODS = 3
MEASURE_PERIODS = 4
STEPS_PER_PERIOD = 30
LONGEST_STEP = 100e-12
SLOW_MARGIN = 0.75
FAST_MARGIN = 1.3
RETRY_SCALE = 0.5

# ring frequency at a corner against typical, at the same V_C
CORNER_SCALE = {"tt": 1.0, "ss_hot": 0.85, "ff_cold": 1.15}

# divide check, timed after the ring and the divider have settled
DIVIDE_SETTLE = 5e-9
DIVIDE_PERIODS = 3
DIVIDE_MARGIN = 0.85


class ShortWindow(measure.MeasureError):
    """Too few ring periods in a window; edges holds the ones found."""

    def __init__(self, message, edges):
        super().__init__(message)
        self.edges = edges


def ring_source(corner):
    """Which netlist of hq_cco a run at this corner simulates, in words for its log and records."""
    return spice.ring_netlist(corner)[1]


def band_bits(value):
    if not 0 <= value <= 7:
        raise ValueError(f"code {value} is outside 0 to 7")
    return [(value >> index) & 1 for index in range(3)]


def expected_frequency(corner, band, vc):
    """Rough ring frequency at a static point, used only to size a run.

    I_X follows V_C / R_b up to vdd - 0.2 V and then rises to the ceiling, about 1.4 times the
    window-top current of band 7. The ring runs near 500 MHz at 30 uA with a log-log slope of 0.8.
    """
    resistance = 13.8e3 + 1.6e3 * (7 - band)
    knee = corner.vdd - 0.2
    current = max(min(vc, knee), 0.02) / resistance
    if vc > knee:
        ceiling = 1.4 * (corner.vdd - 0.35) / 13.8e3
        share = min((vc - knee) / 0.15, 1.0)
        current += share * max(ceiling - current, 0.0)
    return CORNER_SCALE.get(corner.name, 1.0) * 500e6 * (current / 30e-6) ** 0.8


def deck_body(path):
    """Lines of a block deck ahead of its control section."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"missing block deck {path}")
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        if line.strip().lower() == ".control":
            return lines[:index]
    raise spice.SimulationError(f"{path.name} has no control section")


def input_alters(vdd, band, vc):
    return [f"alter vvc dc={vc:.6g}"] + [f"alter vb{index} dc={vdd * bit:.6g}" for index, bit in enumerate(band_bits(band))]


def divide_alters(vdd, divide):
    if not 8 <= divide <= 12:
        raise ValueError(f"N = {divide} is outside 8 to 12")
    return [f"alter vd{index} dc={vdd * bit:.6g}" for index, bit in enumerate(band_bits(divide - 8))]


def split(items, size):
    return [items[start:start + size] for start in range(0, len(items), size)]


def run_batches(task, batches, workers):
    """Run task(index, batch) on at most MAX_WORKERS threads and join the results in order."""
    workers = max(1, min(workers, MAX_WORKERS))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(task, index, batch) for index, batch in enumerate(batches)]
        results = [future.result() for future in futures]
    return [item for batch in results for item in batch]


# ring frequency

def ring_timing(corner, band, vc, scale=1.0):
    """Time step, settling time and stop time of one ring point."""
    expected = scale * expected_frequency(corner, band, vc)
    step = min(1.0 / (FAST_MARGIN * expected * STEPS_PER_PERIOD), LONGEST_STEP)
    settle = SETTLE_PERIODS / expected
    stop = settle + (MEASURE_PERIODS + 1.5) / (SLOW_MARGIN * expected)
    return step, settle, stop


# start of the control section of every deck written here: one thread, a single time column, named vectors
CONTROL = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]


def ring_deck(corner, points, scales):
    lines = deck_body(RING_DECK) + CONTROL
    for index, ((band, vc), scale) in enumerate(zip(points, scales)):
        step, _, stop = ring_timing(corner, band, vc, scale)
        lines += [
            *input_alters(corner.vdd, band, vc),
            "save v(p1) v(n1)",
            f"tran {step:.4g} {stop:.4g}",
            "let ring = v(p1) - v(n1)",
            f"wrdata ring{index}.txt ring",
            "destroy all",
        ]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def ring_frequency(time, ring, settle, periods=MEASURE_PERIODS, hysteresis=0.1):
    """Mean frequency of the differential ring signal over an even count of periods after settle.

    The divider loads alternate ring periods unequally, so an odd count would carry half that step.
    """
    edges = measure.rising_edges(time, ring, 0.0, hysteresis)
    edges = edges[edges >= settle]
    count = edges.size - 1
    count -= count % 2
    if count < periods:
        raise ShortWindow(f"{edges.size} ring edges after {settle * 1e9:.2f} ns, need {periods + 1}", edges)
    return float(count / (edges[count] - edges[0]))


def ring_batch(corner, folder, points, scales):
    """One ngspice run over points; a point whose window was too short gives its ShortWindow."""
    run_folder = spice.write_includes(corner, folder)
    _, cpu = spice.run(("ring.sp", ring_deck(corner, points, scales)), run_folder)
    found = []
    for index, ((band, vc), scale) in enumerate(zip(points, scales)):
        waves = measure.read_wrdata(run_folder / f"ring{index}.txt", ["ring"])
        _, settle, _ = ring_timing(corner, band, vc, scale)
        try:
            found.append(ring_frequency(waves["time"], waves["ring"], settle, hysteresis=0.1 * corner.vdd))
        except ShortWindow as error:
            found.append(error)
    return found, cpu


def measure_frequencies(corner, folder, points, log=print, workers=MAX_WORKERS):
    """Ring frequency at each (band, vc) point, with converter, phase generator and divider on the ring.

    Returns (band, vc, frequency_hz) in the order given. A point whose ring ran too slow for its
    window is run once more with a window sized for half the expected frequency.
    """
    points = [(int(band), float(vc)) for band, vc in points]
    for band, _ in points:
        band_bits(band)
    if not points:
        return []
    folder = Path(folder)
    batches = split(points, RING_BATCH)
    log(f"ring frequencies at {corner.name}: {len(points)} points in {len(batches)} runs")

    def task(index, batch):
        found, cpu = ring_batch(corner, folder / f"ring{index:02d}", batch, [1.0] * len(batch))
        short = [number for number, item in enumerate(found) if isinstance(item, ShortWindow)]
        if short:
            log(f"  run {index + 1}: {len(short)} points slower than expected, timing them again")
            again = [batch[number] for number in short]
            retry, more = ring_batch(corner, folder / f"ring{index:02d}_again", again, [RETRY_SCALE] * len(again))
            cpu += more
            for number, item in zip(short, retry):
                if isinstance(item, ShortWindow):
                    band, vc = batch[number]
                    raise measure.MeasureError(f"band {band} at V_C {vc} V: {item}")
                found[number] = item
        rows = [(band, vc, frequency) for (band, vc), frequency in zip(batch, found)]
        summary = ", ".join(f"b{band} {vc:.3f} V {frequency / 1e6:.1f} MHz" for band, vc, frequency in rows)
        log(f"  run {index + 1} of {len(batches)} ({cpu:.0f} s CPU): {summary}")
        return rows

    return run_batches(task, batches, workers)


# converter transfer

def parse_transfer(log, points):
    """The 'transfer' lines of a converter run, checked against the points asked for."""
    rows = spice.values(log, "transfer")
    if len(rows) != len(points):
        raise spice.SimulationError(f"converter run gave {len(rows)} of {len(points)} points")
    found = []
    for (band, vc), row in zip(points, rows):
        missing = [key for key in ("band", "vc", "ix", "pbias", "slope", "pole_hz", "peaking_db") if key not in row]
        if missing:
            raise measure.MeasureError(f"converter point band {band}, {vc} V lacks {', '.join(missing)}")
        if int(row["band"]) != band or not math.isclose(row["vc"], vc, abs_tol=1e-5):
            raise measure.MeasureError(f"converter run answered band {row['band']:g}, {row['vc']} V for band {band}, {vc} V")
        if not all(math.isfinite(row[key]) for key in row) or row["slope"] <= 0 or row["pole_hz"] <= 0:
            raise measure.MeasureError(f"converter point band {band}, {vc} V gave {row}")
        found.append({"band": band, "vc": vc, "ix": row["ix"], "pbias": row["pbias"], "slope": row["slope"],
                      "pole_hz": row["pole_hz"], "peaking_db": row["peaking_db"], "ring_vr": row.get("ring_vr")})
    return found


def converter_transfer(corner, folder, points, log=print, workers=MAX_WORKERS):
    """I_X, pbias, dI_X/dV_C and the V_C to I_X -3 dB frequency at each (band, vc) point.

    Each point is one run of the converter deck as committed, with ring, pump and phase generator on
    pbias as in hq_core. Returns one dict a point, in order.
    """
    points = [(int(band), float(vc)) for band, vc in points]
    for band, _ in points:
        band_bits(band)
    if not points:
        return []
    folder = Path(folder)
    log(f"converter transfer at {corner.name}: {len(points)} points, one deck run each")

    def task(index, batch):
        [(band, vc)] = batch
        text, cpu = spice.run_block(CONVERTER_DECK, folder / f"transfer{index:02d}", corner, {"band": band, "vc": vc})
        [row] = parse_transfer(text, batch)
        log(f"  point {index + 1} of {len(points)} ({cpu:.0f} s CPU): band {band} at {vc:.4f} V, "
            f"I_X {row['ix'] * 1e6:.2f} uA, pbias {row['pbias']:.5f} V, -3 dB {row['pole_hz'] / 1e6:.1f} MHz")
        return [row]

    return run_batches(task, split(points, 1), workers)


# divide check at a static ring point

def divide_deck(corner, band, vc, divides, scale):
    expected = scale * expected_frequency(corner, band, vc)
    step = min(1.0 / (FAST_MARGIN * expected * STEPS_PER_PERIOD), LONGEST_STEP)
    lines = deck_body(RING_DECK) + CONTROL + [
        *input_alters(corner.vdd, band, vc),
    ]
    for divide in divides:
        stop = DIVIDE_SETTLE + (DIVIDE_PERIODS + 1.5) * divide / (DIVIDE_MARGIN * expected)
        lines += [
            *divide_alters(corner.vdd, divide),
            "save v(p1) v(n1) v(fb)",
            f"tran {step:.4g} {stop:.4g}",
            "let ring = v(p1) - v(n1)",
            "let feedback = v(fb)",
            f"wrdata divide{divide}.txt ring feedback",
            "destroy all",
        ]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def divide_error_counts(ring_edges, fb_edges, divide, start, stop):
    """Divide error over a settled window, in ring periods, and the fb periods seen.

    Each fb period is timed in ring periods (rounded) and its distance from N is summed. A stretch
    of N ring periods or more before the first or after the last fb edge counts as missing fb edges,
    so a divider that stops gives an error and not an empty window.
    """
    ring = np.asarray(ring_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    ring = ring[(ring >= start) & (ring <= stop)]
    fb = fb[(fb >= start) & (fb <= stop)]
    if ring.size < 2 * divide + 1:
        raise measure.MeasureError(f"{ring.size} ring edges in the window, need {2 * divide + 1}")
    period = (ring[-1] - ring[0]) / (ring.size - 1)

    marks = np.concatenate(([start], fb, [stop]))
    errors = 0
    for index in range(marks.size - 1):
        periods = (marks[index + 1] - marks[index]) / period
        if 0 < index < marks.size - 2:
            errors += abs(int(round(periods)) - divide)
        else:
            errors += max(0, int(math.floor(periods)) - divide + 1)
    return errors, max(fb.size - 1, 0)


def divide_check(corner, folder, band=7, vc=None, divides=range(8, 13), log=print, workers=MAX_WORKERS):
    """Divide error at each N with the ring held at one point (band 7 with V_C at vdd unless given).

    Returns one dict per N with divide, errors (ring periods), fb_periods and frequency (Hz).
    """
    vc = corner.vdd if vc is None else float(vc)
    divides = [int(divide) for divide in divides]
    for divide in divides:
        divide_alters(corner.vdd, divide)
    folder = Path(folder)
    batches = split(divides, math.ceil(len(divides) / max(1, min(workers, MAX_WORKERS))))
    log(f"divide check at {corner.name}: band {band}, V_C {vc:.3f} V, N = {', '.join(map(str, divides))}")

    def task(index, batch):
        run_folder = spice.write_includes(corner, folder / f"divide{index:02d}")
        _, cpu = spice.run(("divide.sp", divide_deck(corner, band, vc, batch, 1.0)), run_folder)
        found = []
        for divide in batch:
            waves = measure.read_wrdata(run_folder / f"divide{divide}.txt", ["ring", "feedback"])
            time = waves["time"]
            ring = measure.rising_edges(time, waves["ring"], 0.0, 0.1 * corner.vdd)
            feedback = measure.rising_edges(time, waves["feedback"], corner.vdd / 2, 0.1 * corner.vdd)
            errors, periods = divide_error_counts(ring, feedback, divide, DIVIDE_SETTLE, time[-1])
            inside = ring[ring >= DIVIDE_SETTLE]
            frequency = float((inside.size - 1) / (inside[-1] - inside[0]))
            found.append({"divide": divide, "errors": errors, "fb_periods": periods, "frequency": frequency})
            log(f"  N = {divide}: ring at {frequency / 1e6:.1f} MHz, {periods} fb periods, {errors} counts of error")
        log(f"  divide run {index + 1} of {len(batches)}: {cpu:.0f} s CPU")
        return found

    return run_batches(task, batches, workers)


# range figures

def band_overlap(spans, low=400e6, high=600e6):
    """Least overlap of adjacent bands, in percent, over the pairs that reach into low to high.

    spans maps each band to its frequencies at the two window ends. The overlap of two bands is
    their shared span as a share of the narrower span.
    """
    bands = sorted(spans)
    if len(bands) < 2 or bands != list(range(bands[0], bands[0] + len(bands))):
        raise measure.MeasureError(f"bands {bands} are not a run of two or more adjacent codes")
    least = None
    for lower, upper in zip(bands[:-1], bands[1:]):
        (a_low, a_high), (b_low, b_high) = sorted(spans[lower]), sorted(spans[upper])
        if not all(math.isfinite(value) for value in (a_low, a_high, b_low, b_high)):
            raise measure.MeasureError(f"band {lower} or {upper} has no frequency")
        if max(a_high, b_high) < low or min(a_low, b_low) > high:
            continue
        narrower = min(a_high - a_low, b_high - b_low)
        if narrower <= 0:
            raise measure.MeasureError(f"band {lower} or {upper} has no span")
        shared = max(0.0, min(a_high, b_high) - max(a_low, b_low))
        share = 100.0 * shared / narrower
        least = share if least is None else min(least, share)
    if least is None:
        raise measure.MeasureError(f"no adjacent bands reach into {low / 1e6:.0f} to {high / 1e6:.0f} MHz")
    return least


def worst_divide_error(results):
    """Largest divide error over the N values of a divide check."""
    if not results:
        raise measure.MeasureError("no divide results")
    return max(int(item["errors"]) for item in results)


# tuning curves and their comparison

def save_curves(path, corner, rows, command):
    """Write the (band, vc, frequency) rows of one corner with where they came from."""
    record = {
        "corner": corner.name,
        "vdd": corner.vdd,
        "temp": corner.temp,
        "ring": ring_source(corner),
        "command": command,
        "date": date.today().isoformat(),
        "rows": [[int(band), float(vc), float(frequency)] for band, vc, frequency in rows],
    }
    Path(path).write_text(json.dumps(record, indent=1) + "\n")
    return record


def load_curves(path):
    """Read a curves record and check that every row is a band, a V_C and a positive frequency."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such curves file")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise measure.MeasureError(f"{path}: not a curves record ({error})") from None
    missing = [key for key in ("corner", "vdd", "ring", "rows") if key not in record]
    if missing:
        raise measure.MeasureError(f"{path}: no {', '.join(missing)}")
    rows = []
    for row in record["rows"]:
        if len(row) != 3:
            raise measure.MeasureError(f"{path}: row {row} is not band, V_C, frequency")
        band, vc, frequency = int(row[0]), float(row[1]), float(row[2])
        band_bits(band)
        if not math.isfinite(vc) or not math.isfinite(frequency) or frequency <= 0:
            raise measure.MeasureError(f"{path}: row {row} has no usable frequency")
        rows.append((band, vc, frequency))
    if not rows:
        raise measure.MeasureError(f"{path}: no rows")
    record["rows"] = rows
    return record


def frequency_ratios(reference, other, tolerance=1e-5):
    """Frequency of other over reference at each (band, vc) point, in the reference's order.

    Both are lists of (band, vc, frequency) rows, and each must hold exactly the points of the other.
    """
    def keyed(rows, name):
        points = {}
        for band, vc, frequency in rows:
            key = (int(band), round(float(vc) / tolerance))
            if key in points:
                raise measure.MeasureError(f"{name} holds band {band} at {vc} V twice")
            points[key] = (band, vc, frequency)
        return points

    first, second = keyed(reference, "reference"), keyed(other, "other")
    if set(first) != set(second):
        lacking = sorted(set(first) ^ set(second))
        raise measure.MeasureError(f"the two runs differ in {len(lacking)} points, the first is band {lacking[0][0]}")
    ratios = []
    for key, (band, vc, frequency) in first.items():
        found = second[key][2]
        if not all(math.isfinite(value) and value > 0 for value in (frequency, found)):
            raise measure.MeasureError(f"band {band} at {vc} V has no usable frequency")
        ratios.append((band, vc, found / frequency))
    return ratios


# band search and V_C for one target

SEARCH_FIRST = 4
SEARCH_STEPS = 3
SEARCH_SETTLE = 2
SEARCH_PERIODS = 2
VC_EXPONENT = 1.4
VC_MARGIN = 0.05


def search_frequency(corner, folder, band, vc):
    """Ring frequency at one point from a short run, and its CPU time.

    Two periods after two are enough to place a target between bands, which lie 5 to 8 % apart.
    A ring slower than the run allows is timed again by measure_frequencies.
    """
    expected = expected_frequency(corner, band, vc)
    step = min(1.0 / (FAST_MARGIN * expected * STEPS_PER_PERIOD), LONGEST_STEP)
    settle = SEARCH_SETTLE / expected
    stop = settle + (SEARCH_PERIODS + 1.5) / (SLOW_MARGIN * expected)
    lines = deck_body(RING_DECK) + CONTROL + [
        *input_alters(corner.vdd, band, vc),
        "save v(p1) v(n1)",
        f"tran {step:.4g} {stop:.4g}",
        "let ring = v(p1) - v(n1)",
        "wrdata ring.txt ring",
        ".endc",
        ".end",
    ]
    run_folder = spice.write_includes(corner, folder)
    _, cpu = spice.run(("search.sp", "\n".join(lines) + "\n"), run_folder)
    waves = measure.read_wrdata(run_folder / "ring.txt", ["ring"])
    try:
        found = ring_frequency(waves["time"], waves["ring"], settle, periods=SEARCH_PERIODS, hysteresis=0.1 * corner.vdd)
    except ShortWindow:
        (_, _, found), = measure_frequencies(corner, Path(folder) / "again", [(band, vc)], log=lambda text: None, workers=1)
    return found, cpu


def band_search(corner, folder, target, known=None, log=print):
    """Band that hq_ctrl's search keeps for target, and that band's frequency with V_C at vdd/2.

    Three binary steps from band 4 clear a bit while the band runs at or above the target, and
    the nearer of the kept band and the one above it wins, as the logic's fourth count decides.
    Each point is one short ring run. known maps a band to its frequency at vdd/2 and gains every
    point run, so that a second target reuses the points of the first.
    """
    known = {} if known is None else known
    middle = corner.vdd / 2
    folder = Path(folder)

    def frequency(band):
        if band not in known:
            known[band], cpu = search_frequency(corner, folder / f"band{band}", band, middle)
            log(f"band {band} runs at {known[band] / 1e6:.1f} MHz with V_C at {middle:.3f} V ({cpu:.0f} s CPU)")
        return known[band]

    band = search_band(target, frequency, known)
    return band, frequency(band)


def search_band(target, frequency, known):
    """Band that hq_ctrl's search keeps for target, given frequency(band) at vdd/2.

    frequency must add each band it gives to known, which then holds every band that the search
    counted. The band above the last one kept is taken when it counted and lies nearer the target.
    """
    # binary steps, as the logic takes them
    band = SEARCH_FIRST
    for step in reversed(range(SEARCH_STEPS)):
        if frequency(band) >= target:
            band &= ~(1 << step)
        if step:
            band |= 1 << (step - 1)

    # the band above counted at or over the target on the way down, whenever it exists
    upper = band + 1
    if upper in known and known[upper] >= target and abs(known[upper] - target) < abs(frequency(band) - target):
        band = upper
    return band


def vc_guess(corner, frequency, target):
    """First V_C for target in a band that runs at frequency with V_C at vdd/2.

    The ring's frequency follows V_C to about the power 0.7 near vdd/2 (drawn ring, tt).
    """
    vc = corner.vdd / 2 * (target / frequency) ** VC_EXPONENT
    return min(max(vc, VC_MARGIN), corner.vdd - VC_MARGIN)


def vc_step(corner, points, target):
    """Next V_C by a secant through the last two (vc, frequency) points of one band."""
    (v0, f0), (v1, f1) = points[-2:]
    if f1 == f0:
        raise measure.MeasureError(f"V_C {v0:.4f} V and {v1:.4f} V give the same frequency")
    vc = v1 + (target - f1) * (v1 - v0) / (f1 - f0)
    return min(max(vc, VC_MARGIN), corner.vdd - VC_MARGIN)


# supply pushing at the points of the band search

PUSHING_TARGETS = tuple(50e6 * divide for divide in range(8, 13))
PUSHING_DIVIDE = 10
PUSHING_SETTLE = 6
PUSHING_PERIODS = 8
# At 30 steps a period the pushing read 0.03 % off; at 60 and 100 it agreed within 0.002 %.
PUSHING_STEPS_PER_PERIOD = 60
PUSHING_STRETCH = 2.0

# supply steps in volts, a drop at every corner and a rise as well at ss_hot
SUPPLY_STEPS = {"ss_hot": (-0.05, 0.05)}
SUPPLY_DROP = (-0.05,)


def supply_levels(corner):
    """Nominal supply, then each stepped one of this corner."""
    return [corner.vdd] + [round(corner.vdd + step, 6) for step in SUPPLY_STEPS.get(corner.name, SUPPLY_DROP)]


def band_curves(rows):
    """Each band's (vc, frequency) arrays from measured rows, V_C rising and frequency rising with it."""
    points = {}
    for band, vc, frequency in rows:
        band, vc, frequency = int(band), float(vc), float(frequency)
        band_bits(band)
        if not math.isfinite(vc) or not math.isfinite(frequency) or frequency <= 0:
            raise measure.MeasureError(f"band {band} at {vc} V has no usable frequency")
        levels = points.setdefault(band, {})
        if vc in levels:
            raise measure.MeasureError(f"band {band} at {vc} V is measured twice")
        levels[vc] = frequency
    curves = {}
    for band, levels in points.items():
        vcs = np.array(sorted(levels))
        frequencies = np.array([levels[vc] for vc in vcs])
        if vcs.size < 2:
            raise measure.MeasureError(f"band {band} is measured at one V_C only")
        if np.any(np.diff(frequencies) <= 0):
            raise measure.MeasureError(f"band {band} does not speed up with V_C")
        curves[band] = (vcs, frequencies)
    return curves


def search_points(rows, corner, targets=PUSHING_TARGETS):
    """(band, vc, target) for each target: the band that the search picks and the V_C at which it runs at the target.

    rows are the (band, vc, frequency) of one corner. The search sees each band's frequency at
    vdd/2, and V_C follows from the picked band's curve, both linear between measured levels. A
    target outside the band's span takes the nearer end of the measured window.
    """
    curves = band_curves(rows)
    middle = corner.vdd / 2
    points = []
    for target in targets:
        known = {}

        def frequency(band):
            if band not in curves:
                raise measure.MeasureError(f"the search for {target / 1e6:.0f} MHz asks for band {band}, which has no rows")
            vcs, frequencies = curves[band]
            if not vcs[0] <= middle <= vcs[-1]:
                raise measure.MeasureError(f"band {band} is measured from {vcs[0]} to {vcs[-1]} V, not across vdd/2")
            known[band] = float(np.interp(middle, vcs, frequencies))
            return known[band]

        band = search_band(target, frequency, known)
        vcs, frequencies = curves[band]
        points.append((band, float(np.interp(target, frequencies, vcs)), float(target)))
    return points


def pushing_timing(corner, band, vc, stretch=1.0):
    """Time step, settling time and stop time of each supply level; stretch lengthens the run but keeps the step."""
    expected = expected_frequency(corner, band, vc)
    step = min(1.0 / (FAST_MARGIN * expected * PUSHING_STEPS_PER_PERIOD), LONGEST_STEP)
    settle = stretch * PUSHING_SETTLE / expected
    stop = settle + stretch * (PUSHING_PERIODS + 1.5) / (SLOW_MARGIN * expected)
    return step, settle, stop


def pushing_deck(corner, band, vc, levels, stretch=1.0):
    """Ring at one point, run at each supply level in turn with every static input at that level."""
    step, _, stop = pushing_timing(corner, band, vc, stretch)
    lines = deck_body(RING_DECK) + CONTROL
    for index, level in enumerate(levels):
        lines += [
            f"alter vdd dc={level:.6g}",
            *input_alters(level, band, vc),
            *divide_alters(level, PUSHING_DIVIDE),
            f"alter vbias_en dc={level:.6g}",
            "save v(p1) v(n1)",
            f"tran {step:.4g} {stop:.4g}",
            "let ring = v(p1) - v(n1)",
            f"wrdata supply{index}.txt ring",
            "destroy all",
        ]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def pushing_run(corner, folder, band, vc, levels, stretch=1.0):
    """Ring frequency at each supply level of one point, a ShortWindow where the run was too short, and CPU seconds."""
    run_folder = spice.write_includes(corner, folder)
    _, cpu = spice.run(("pushing.sp", pushing_deck(corner, band, vc, levels, stretch)), run_folder)
    _, settle, _ = pushing_timing(corner, band, vc, stretch)
    found = []
    for index in range(len(levels)):
        waves = measure.read_wrdata(run_folder / f"supply{index}.txt", ["ring"])
        try:
            found.append(ring_frequency(waves["time"], waves["ring"], settle, periods=PUSHING_PERIODS,
                                        hysteresis=0.1 * corner.vdd))
        except ShortWindow as error:
            found.append(error)
    return found, cpu


def pushing_pct(nominal, stepped):
    """Frequency change in percent from the nominal supply to a stepped one, positive when the ring speeds up."""
    if not all(math.isfinite(value) and value > 0 for value in (nominal, stepped)):
        raise measure.MeasureError(f"no usable frequency in {nominal} Hz and {stepped} Hz")
    return (stepped / nominal - 1.0) * 100.0


def measure_pushing(corner, folder, points, log=print, workers=MAX_WORKERS):
    """Supply pushing at each (band, vc, target) point, one run a point with every supply level in it.

    Returns one dict a point and supply step, in order, with band, vc, target, vdd, nominal and
    stepped frequency (Hz) and pushing (%). A run too short for its ring is run once more with
    twice the window.
    """
    points = [(int(band), float(vc), float(target)) for band, vc, target in points]
    if not points:
        raise measure.MeasureError("no points for the supply pushing")
    levels = supply_levels(corner)
    folder = Path(folder)
    steps = ", ".join(f"{level - corner.vdd:+.3f} V" for level in levels[1:])
    log(f"supply pushing at {corner.name}: {len(points)} points, {steps} from {corner.vdd} V, one run a point")
    spent = []

    def task(index, batch):
        [(band, vc, target)] = batch
        found, cpu = pushing_run(corner, folder / f"point{index:02d}", band, vc, levels)
        if any(isinstance(item, ShortWindow) for item in found):
            log(f"  point {index + 1}: ring slower than expected, running it again with twice the window")
            found, more = pushing_run(corner, folder / f"point{index:02d}_again", band, vc, levels, PUSHING_STRETCH)
            cpu += more
            short = next((item for item in found if isinstance(item, ShortWindow)), None)
            if short is not None:
                raise measure.MeasureError(f"band {band} at V_C {vc:.4f} V: {short}")
        spent.append(cpu)
        nominal = found[0]
        rows = [{"band": band, "vc": vc, "target": target, "vdd": level, "nominal": nominal, "frequency": frequency,
                 "pushing": pushing_pct(nominal, frequency)} for level, frequency in zip(levels[1:], found[1:])]
        changes = ", ".join(f"{row['pushing']:+.3f} %" for row in rows)
        log(f"  point {index + 1} of {len(points)} ({cpu:.0f} s CPU): band {band} at {vc:.4f} V, "
            f"{nominal / 1e6:.2f} MHz, {changes}")
        return rows

    rows = run_batches(task, split(points, 1), workers)
    log(f"  supply pushing took {sum(spent):.0f} s CPU")
    return rows


def worst_pushing(rows):
    """Largest absolute supply pushing over the rows of measure_pushing, in percent."""
    if not rows:
        raise measure.MeasureError("no supply pushing results")
    return max(abs(float(row["pushing"])) for row in rows)
