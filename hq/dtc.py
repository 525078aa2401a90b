"""DTC figures from the block deck hq_dtc"""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hq import frac, spice  # noqa: E402

DECK = "hq_dtc"
CODES = frac.CODE_MAX + 1
SAMPLE_CODES = (0, 128, frac.CODE_MAX)
SUPPLY_SHIFT_MV = 25
# every edge must come within ref's high phase
DELAY_LIMIT = 10e-9


class DtcError(Exception):
    """A deck log that cannot give the DTC's figures."""


@dataclass
class Result:
    corner: str
    delays: np.ndarray
    step: float
    range: float
    inl: np.ndarray
    dnl: np.ndarray
    inl_worst: float
    dnl_worst: float
    monotonic: bool
    jitter: dict
    supply: dict
    power: dict
    cpu: float

    @property
    def jitter_full(self):
        return self.jitter[frac.CODE_MAX]

    @property
    def supply_worst(self):
        return worst(self.supply)

    @property
    def power_worst(self):
        return worst(self.power)


def worst(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise DtcError("no values to take the worst of")
    return max(values.values(), key=abs)


def _entries(log, key, names):
    """Every echoed 'key name=value ...' line, each holding all the names asked for."""
    try:
        entries = spice.values(log, key)
    except spice.SimulationError as error:
        raise DtcError(str(error)) from None
    for entry in entries:
        missing = [name for name in names if name not in entry]
        if missing:
            raise DtcError(f"a '{key}' line without {', '.join(missing)}")
        if not all(math.isfinite(entry[name]) for name in names):
            raise DtcError(f"a '{key}' line with a value that is not finite: {entry}")
    return entries


def _by_code(entries, key, codes, name):
    """One value for each of codes, from entries keyed by code; a missing, extra or repeated code fails."""
    found = {}
    for entry in entries:
        code = entry["code"]
        if code != int(code) or int(code) not in codes:
            raise DtcError(f"'{key}' line for code {code}, which the deck does not measure")
        if int(code) in found:
            raise DtcError(f"code {int(code)} twice in the '{key}' lines")
        found[int(code)] = entry[name]
    missing = [code for code in codes if code not in found]
    if missing:
        raise DtcError(f"{len(missing)} codes without a '{key}' line, first {missing[0]}")
    return found


def linearity(delays):
    """Step and range from the line through both ends, INL of every code and DNL of every step, in steps."""
    delays = np.asarray(delays, dtype=float)
    span = delays[-1] - delays[0]
    if not span > 0:
        raise DtcError(f"the delay at full code is not above the delay at code 0 ({span * 1e12:.2f} ps)")
    step = span / (delays.size - 1)
    codes = np.arange(delays.size)
    inl = (delays - delays[0] - codes * step) / step
    dnl = np.diff(delays) / step - 1.0
    return step, span, inl, dnl


def parse(log, corner="", cpu=0.0):
    """Result from the log of the deck hq_dtc."""
    rows = _entries(log, "delay", ("code", "s"))
    delays = _by_code(rows, "delay", range(CODES), "s")
    delays = np.array([delays[code] for code in range(CODES)])
    bad = [code for code, delay in enumerate(delays) if not 0 < delay < DELAY_LIMIT]
    if bad:
        raise DtcError(f"delay of code {bad[0]} is {delays[bad[0]] * 1e12:.1f} ps, outside 0 to {DELAY_LIMIT * 1e9:g} ns "
                       f"(a failed measurement)")
    # a failed meas keeps its old value, so a code with the very delay of the code before it was not measured
    repeated = np.flatnonzero(np.diff(delays) == 0)
    if repeated.size:
        raise DtcError(f"code {repeated[0] + 1} has the very delay of code {repeated[0]} (a failed measurement)")
    step, span, inl, dnl = linearity(delays)

    # jitter estimate, power and supply at the sample codes
    jitter = _by_code(_entries(log, "jitter", ("code", "total_s")), "jitter", SAMPLE_CODES, "total_s")
    reset = _entries(log, "reset", ("slope_v_per_s", "capacitance_f", "s"))
    if len(reset) != 1:
        raise DtcError(f"{len(reset)} 'reset' lines, one expected")
    if not all(reset[0][name] > 0 for name in ("slope_v_per_s", "capacitance_f", "s")):
        raise DtcError(f"a 'reset' line with a value that is not positive (a failed measurement): {reset[0]}")
    power = _by_code(_entries(log, "power", ("code", "w")), "power", SAMPLE_CODES, "w")
    for code in SAMPLE_CODES:
        if not jitter[code] > 0 or not power[code] > 0:
            raise DtcError(f"jitter or power at code {code} is not positive")
    shifted = {}
    for shift in (-SUPPLY_SHIFT_MV, 0, SUPPLY_SHIFT_MV):
        entries = [entry for entry in _entries(log, "supply", ("code", "shift_mv", "s")) if entry["shift_mv"] == shift]
        shifted[shift] = _by_code(entries, f"supply at {shift} mV", SAMPLE_CODES, "s")
        bad = [code for code, delay in shifted[shift].items() if not 0 < delay < DELAY_LIMIT]
        if bad:
            raise DtcError(f"supply run at {shift} mV: delay of code {bad[0]} outside 0 to {DELAY_LIMIT * 1e9:g} ns")
    supply = {code: (shifted[SUPPLY_SHIFT_MV][code] - shifted[-SUPPLY_SHIFT_MV][code]) / (2 * SUPPLY_SHIFT_MV) * 10
              for code in SAMPLE_CODES}

    return Result(corner=corner, delays=delays, step=step, range=span, inl=inl, dnl=dnl,
                  inl_worst=float(np.max(np.abs(inl))), dnl_worst=float(np.max(np.abs(dnl))),
                  monotonic=bool(np.all(np.diff(delays) > 0)), jitter=jitter, supply=supply, power=power, cpu=cpu)


def run(corner, folder, log=print):
    """Run the deck at a corner in folder and read its figures."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    setting = spice.corner_from_environment(folder, corner)
    log(f"{DECK} at {setting.name}: running in {folder}")
    text, cpu = spice.run_block(DECK, folder, setting)
    result = parse(text, setting.name, cpu)
    log(f"{DECK} at {setting.name}: done in {cpu:.1f} s of CPU")
    return result


def model_dtc(result):
    """The DTC as the model takes it: the measured delays and the jitter estimate at code 0 and full code."""
    return frac.Dtc.from_delays(result.delays, jitter=result.jitter_full, jitter_zero=result.jitter[0])


def figures(result):
    return {
        "dtc_range_ns": result.range * 1e9,
        "dtc_step_ps": result.step * 1e12,
        "dtc_inl_lsb": result.inl_worst,
        "dtc_dnl_lsb": result.dnl_worst,
        "dtc_monotonic": int(result.monotonic),
        "dtc_delay_code0_ps": result.delays[0] * 1e12,
        "dtc_jitter_full_ps": result.jitter_full * 1e12,
        "dtc_power_uw": result.power_worst * 1e6,
        "dtc_supply_ps_per_10mv": result.supply_worst * 1e12,
        "dtc_cpu_s": result.cpu,
    }


def print_figures(result, out=print):
    for name, value in figures(result).items():
        out(f"{name} = {value:.5g}" if name != "dtc_monotonic" else f"{name} = {value}")


def plot(results_by_corner, path, label):
    """Delay against code at each corner, and INL in steps below it."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(9, 7), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})
    codes = np.arange(CODES)
    for corner, result in results_by_corner.items():
        upper.plot(codes, result.delays * 1e9, linewidth=1.2,
                   label=f"{corner}: {result.step * 1e12:.2f} ps a step, {result.delays[0] * 1e12:.0f} ps at code 0")
        lower.plot(codes, result.inl, linewidth=1.0, label=f"{corner}: worst {result.inl_worst:.2f}")
    upper.set_ylabel("delay from ref to refd (ns)")
    upper.set_title(label, fontsize=10)
    upper.grid(True, linewidth=0.3)
    upper.legend(fontsize=8)
    lower.set_xlabel("code")
    lower.set_ylabel("INL (steps)")
    lower.grid(True, linewidth=0.3)
    lower.legend(fontsize=8)
    lower.set_xlim(0, frac.CODE_MAX)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Run the deck hq_dtc at each corner and print the DTC's figures")
    parser.add_argument("--corner", action="append", choices=sorted(spice.HAND_CORNERS))
    parser.add_argument("--folder", default="build/dtc", help="run folder, one subfolder a corner")
    parser.add_argument("--plot", help="PNG of delay and INL against code")
    parser.add_argument("--label", default="hq_dtc, schematic with estimated wire loads")
    arguments = parser.parse_args()
    corners = arguments.corner or ["tt"]

    # run at most two corners at once
    def one(corner):
        return run(corner, Path(arguments.folder) / corner, log=lambda text: print(text, flush=True))

    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {corner: pool.submit(one, corner) for corner in corners}
        results, failed = {}, []
        for corner, future in futures.items():
            try:
                results[corner] = future.result()
            except (spice.SimulationError, DtcError) as error:
                print(f"{DECK} at {corner} failed: {error}", file=sys.stderr, flush=True)
                failed.append(corner)

    # figures of each corner, then the plot
    for corner, result in results.items():
        print(f"corner = {corner}")
        print_figures(result)
    if failed:
        return 1
    if arguments.plot:
        plot(results, arguments.plot, arguments.label)
        print(f"plot written to {arguments.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
