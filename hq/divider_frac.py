#!/usr/bin/env python3
"""Divider with its modulus changed every fb period"""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hq import frac, measure, spice  # noqa: E402

DECK = spice.BLOCKS / "hq_divider_frac.sp"

# ring at band 7 with V_C at vdd, from the tuning bench (README, section "Tuning", row "Ring ceiling")
CEILING = {"tt": 1250.1e6, "ss_hot": 1036.4e6, "ff_cold": 1478.0e6}
LOW_CLOCK = 400e6
CHANNELS = (8.5, 11.99)

# clock of the sign-off cases at each corner: the ring's ceiling where the divider is fastest, and
# 400 MHz at ss_hot, where the change comes latest after the slow counter's fb edge; --full runs both
SIGNOFF_CLOCK = {"tt": "ceiling", "ss_hot": "low", "ff_cold": "ceiling"}

# the logic's clock-to-output delay from ref's rising edge to the program bits
LOGIC_DELAY = 0.3e-9
OFFSETS = ("late", "early")

# record: start-up, periods held at N, then one accumulator update a period
ANCHOR_RISE = 3
SETTLE_PERIODS = 3
PERIODS = 40
STOP_MARGIN = 3
BIT_EDGE = 50e-12

MAX_WORKERS = 2


def offset_of(name, period):
    """Delay of a change after its fb rise: one VCO period and the logic delay late, none early."""
    if name == "late":
        return period + LOGIC_DELAY
    if name == "early":
        return 0.0
    raise ValueError(f"offset must be one of {', '.join(OFFSETS)}, not {name!r}")


def moduli(n_frac, settle=SETTLE_PERIODS, periods=PERIODS):
    """Modulus of every fb period: settle periods at N, then the accumulator's, learning as it does."""
    divide, fraction = frac.split(n_frac)
    accumulator = frac.Accumulator(divide, fraction)
    found = [divide] * settle
    for _ in range(periods):
        _, modulus = accumulator.update()
        found.append(modulus)
    return found


def expected_rises(anchor, period, sequence):
    """fb rise at the start of each period and after the last, with period k exactly sequence[k] clock periods."""
    sequence = np.asarray(sequence, dtype=float)
    if sequence.size == 0 or np.any(sequence < 8) or np.any(sequence > 12):
        raise ValueError("a modulus sequence holds 8 to 12 only, and at least one period")
    return anchor + period * np.concatenate(([0.0], np.cumsum(sequence)))


def changes(rises, sequence, offset):
    """(time, S) of every presentation of the program bits.

    hq_counter takes s at fb's fall and runs the next period on it. Bits presented offset after rise k
    are taken at the fall within period k, so the value for period k + 1 goes out after rise k.
    """
    if len(rises) != len(sequence) + 1:
        raise ValueError(f"{len(rises)} rises for {len(sequence)} periods")
    return [(float(rises[index]) + offset, int(sequence[index + 1]) - 8) for index in range(len(sequence) - 1)]


def bit_levels(swallow, vdd):
    """Source level of s0 to s2, the complement of each bit, since kit inverters drive the bits."""
    if swallow not in range(5):
        raise ValueError(f"S must be 0 to 4, not {swallow!r}")
    return [vdd * (1 - (swallow >> bit & 1)) for bit in range(3)]


def sequence_text(initial, presented, vdd, edge=BIT_EDGE):
    """PWL sources Vs0 to Vs2 that start at S = initial and step at each presented (time, S)."""
    points = [[(0.0, level)] for level in bit_levels(initial, vdd)]
    last = None
    for moment, swallow in presented:
        if moment - edge / 2 <= (0.0 if last is None else last + edge / 2):
            raise ValueError(f"a change at {moment:.4g} s overlaps the one before or the start")
        last = moment
        for bit, level in enumerate(bit_levels(swallow, vdd)):
            held = points[bit][-1][1]
            if level != held:
                points[bit] += [(moment - edge / 2, held), (moment + edge / 2, level)]

    lines = ["* program bits, written by hq/divider_frac.py"]
    for bit, bit_points in enumerate(points):
        lines.append(f"Vs{bit} s{bit}_src 0 PWL(")
        lines += [f"+ {moment:.12e} {level:.4f}" for moment, level in bit_points]
        lines.append("+ )")
    return "\n".join(lines) + "\n"


def _edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise measure.MeasureError(f"no {name} edges")
    if not np.all(np.isfinite(edges)):
        raise measure.MeasureError(f"a {name} edge is not a number")
    if np.any(np.diff(edges) <= 0):
        raise measure.MeasureError(f"{name} edges do not increase")
    return edges


def period_counts(clock, fb, first, count):
    """Clock periods in each of count fb periods from fb rise first, None where fb has no edge.

    Every fb edge is moved back by one delay that puts fb rise first midway between two clock edges, and
    the clock edges between two moved fb edges are counted. A fb delay that wanders by less than half a
    clock period therefore changes no count, as with the rounding of the tuning bench.
    """
    clock = _edges(clock, "clock")
    fb = _edges(fb, "fb")
    if clock.size < 3:
        raise measure.MeasureError(f"{clock.size} clock edges, need 3 or more")
    if not 0 <= first < fb.size:
        raise measure.MeasureError(f"no fb rise {first}, the record holds {fb.size}")
    period = measure.mean_period(clock)
    marks = fb[first:first + count + 1]
    after = int(np.searchsorted(clock, marks[0]))
    if after == 0 or after >= clock.size:
        raise measure.MeasureError("the first timed fb edge lies outside the clock record")
    bounds = marks - (marks[0] - clock[after - 1] - period / 2)
    if bounds[-1] > clock[-1]:
        raise measure.MeasureError("the clock record ends before the last fb edge")
    counts = [int(np.count_nonzero((clock >= low) & (clock < high))) for low, high in zip(bounds[:-1], bounds[1:])]
    return counts + [None] * (count - len(counts))


def count_errors(counts, sequence):
    """Distance of each fb period from its modulus in clock periods; a missing period is off by all of it."""
    if len(counts) != len(sequence):
        raise measure.MeasureError(f"{len(counts)} counted periods for {len(sequence)} moduli")
    return [int(modulus) if counted is None else abs(int(counted) - int(modulus))
            for counted, modulus in zip(counts, sequence)]


def anchor_index(fb, anchor, period):
    """Index of the fb rise that lies within a quarter clock period of the anchor."""
    fb = _edges(fb, "fb")
    index = int(np.argmin(np.abs(fb - anchor)))
    if abs(fb[index] - anchor) > period / 4:
        raise measure.MeasureError(f"no fb rise within a quarter clock period of the anchor at {anchor:.6g} s")
    return index


def simulate(corner, folder, frequency, stop, sequence_spice):
    """One run of the deck; returns clock and fb rises and CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sequence.spice").write_text(sequence_spice)
    record = folder / "frac.txt"
    record.unlink(missing_ok=True)
    log, cpu = spice.run_block(DECK, folder, corner, {"frequency": f"{frequency:.6e}", "stop": f"{stop:.6e}"})
    if not spice.values(log, "frac_run"):
        raise spice.SimulationError(f"{folder}: the deck printed no frac_run line")
    waves = measure.read_wrdata(record, ["feedback", "clock"])
    level, hysteresis = corner.vdd / 2, 0.1 * corner.vdd
    clock = measure.rising_edges(waves["time"], waves["clock"], level, hysteresis)
    fb = measure.rising_edges(waves["time"], waves["feedback"], level, hysteresis)
    return clock, fb, cpu


def run_channel(corner, folder, frequency, n_frac, offsets=OFFSETS, log=print):
    """Cases of one clock and one channel; each offset is run after an anchor run with S held at N."""
    period = 1.0 / frequency
    sequence = moduli(n_frac)
    divide = sequence[0]
    folder = Path(folder)
    label = f"{corner.name} {frequency / 1e6:.1f} MHz N_frac {n_frac}"

    # find the fb rise that starts period 0, with S held at N
    held = sequence_text(divide - 8, [], corner.vdd)
    _, fb, cpu = simulate(corner, folder / "anchor", frequency, (ANCHOR_RISE + 3) * (divide + 1) * period, held)
    if fb.size <= ANCHOR_RISE:
        raise measure.MeasureError(f"{label}: {fb.size} fb rises in the anchor run, need {ANCHOR_RISE + 1}")
    anchor = float(fb[ANCHOR_RISE])
    rises = expected_rises(anchor, period, sequence)
    log(f"  {label}: anchor at {anchor * 1e9:.3f} ns, {cpu:.0f} s CPU")

    found = []
    for name in offsets:
        offset = offset_of(name, period)
        presented = changes(rises, sequence, offset)
        text = sequence_text(divide - 8, presented, corner.vdd)
        clock, fb, run_cpu = simulate(corner, folder / name, frequency, rises[-1] + STOP_MARGIN * period, text)
        cpu += run_cpu

        # count every period from the anchor on against its modulus
        first = anchor_index(fb, anchor, period)
        counts = period_counts(clock, fb, first, len(sequence))
        errors = count_errors(counts, sequence)
        counted = sum(item is not None for item in counts)
        wrong = [index for index, error in enumerate(errors) if error]
        case = {"corner": corner.name, "clock": frequency, "channel": n_frac, "offset": name, "offset_s": offset,
                "periods": counted, "errors": len(wrong), "worst": max(errors), "cpu": run_cpu,
                "changes": sum(1 for left, right in zip(sequence, sequence[1:]) if left != right)}
        found.append(case)
        log(f"case corner={corner.name} clock_mhz={frequency / 1e6:.1f} channel={n_frac} offset={name} "
            f"offset_ns={offset * 1e9:.3f} periods={counted} modulus_changes={case['changes']} errors={len(wrong)} "
            f"worst={max(errors)} cpu_s={run_cpu:.0f}")
        for index in wrong:
            log(f"  period {index}: {counts[index]} clock periods, modulus {sequence[index]}")
    return found, cpu


def cases(corner_name, full=False):
    """(clock, channel) of every run at a corner: both channels at the corner's sign-off clock, or with
    full at the ring's ceiling and at 400 MHz."""
    if corner_name not in CEILING:
        raise ValueError(f"no ring ceiling is known at {corner_name!r}; corners are {', '.join(CEILING)}")
    clocks = {"ceiling": CEILING[corner_name], "low": LOW_CLOCK}
    chosen = list(clocks) if full else [SIGNOFF_CLOCK[corner_name]]
    return [(clocks[name], channel) for name in chosen for channel in CHANNELS]


def run(corner, folder, log=print, workers=MAX_WORKERS, full=False):
    """Every case at a corner (name or hq.spice.Corner); returns the worst count error in clock periods."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if isinstance(corner, str):
        corner = spice.corner_from_environment(folder, corner)
    groups = cases(corner.name, full)
    log(f"divider with the modulus changed every fb period at {corner.name}: {len(groups) * len(OFFSETS)} cases")

    def task(group):
        frequency, channel = group
        return run_channel(corner, folder / f"{frequency / 1e6:.0f}mhz_{channel}", frequency, channel, log=log)

    with ThreadPoolExecutor(max_workers=max(1, min(workers, MAX_WORKERS))) as pool:
        results = list(pool.map(task, groups))
    found = [case for group, _ in results for case in group]
    cpu = sum(group_cpu for _, group_cpu in results)
    worst = max(case["worst"] for case in found)
    log(f"cpu_s = {cpu:.0f}")
    log(f"frac_divide_error_counts = {worst}")
    return worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(CEILING))
    parser.add_argument("--folder", help="run folder (default build/divider_frac_CORNER)")
    parser.add_argument("--full", action="store_true", help="both clocks at every corner, not the sign-off clock alone")
    arguments = parser.parse_args()
    started = time.time()
    worst = run(arguments.corner, arguments.folder or f"build/divider_frac_{arguments.corner}", full=arguments.full)
    print(f"run time {time.time() - started:.0f} s")
    return 1 if worst else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
