#!/usr/bin/env python3
"""Fractional-N studies in the model, by hand"""

import argparse
import math
import sys
import time as clock
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hq import frac, fractional, model, spice  # noqa: E402

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"
CORNERS = ("tt", "ss_hot", "ff_cold")
SPUR_CHANNEL = (10, 256)
JITTER_CHANNEL = frac.split(11.99)
CHANNELS = (frac.split(8.5), SPUR_CHANNEL, JITTER_CHANNEL)
GAIN_OFFSETS = (-0.02, -0.015, -0.01, -0.005, 0.0, 0.005, 0.01, 0.015, 0.02)
BOWS = (0.0, 1.0, 2.0)
SETTLE = 300
RECORD = 2048


def parameters_at(corner):
    return model.Parameters.load(CASES / f"parameters_{corner}.json")


def label(divide, fraction):
    return f"{frac.ratio(divide, fraction):.5f}"


def vco_period(divide, fraction):
    return fractional.PERIOD / frac.ratio(divide, fraction)


def held_run(parameters, dtc, divide, fraction, offset=0.0):
    """The mode with its gain held at the right gain times 1 + offset."""
    gain = int(round(dtc.right_gain(vco_period(divide, fraction)) * (1 + offset)))
    return fractional.model_run(parameters, divide, fraction, dtc, record_cycles=RECORD, settle_cycles=SETTLE,
                                gain=gain, adapt=False)


def with_pump(parameters, mismatch=None):
    """Pump tables with UP and DN at their mean, or UP above DN by mismatch."""
    up, down = [], []
    for row_up, row_down in zip(parameters.pump_up, parameters.pump_down):
        mean = [(a + b) / 2 for a, b in zip(row_up, row_down)]
        scale = 1.0 if mismatch is None else 1 + mismatch / 2
        up.append([value * scale for value in mean])
        down.append([value / scale for value in mean])
    return replace(parameters, pump_up=up, pump_down=down, sources={})


def spread_table(log, folder):
    """Delay of sixteen kit inverters at each corner, for the corner spread of the DTC's step."""
    delays = {}
    for corner in CORNERS:
        run_folder = (Path(folder) / corner).resolve()
        run_folder.mkdir(parents=True, exist_ok=True)
        log_text, _ = spice.run_block("dtc_spread.sp", run_folder, spice.corner_from_environment(run_folder, corner))
        found = spice.values(log_text, "chain")
        if len(found) != 1 or set(found[0]) != {"rising", "falling"}:
            raise spice.SimulationError(f"{corner}: the chain's delays are missing from the log")
        delays[corner] = (found[0]["rising"] + found[0]["falling"]) / 2
    log("| Corner | 16 inverters | against tt | in hq.frac.DTC_SPREAD |")
    log("|---|---|---|---|")
    for corner in CORNERS:
        log(f"| {corner} | {delays[corner] * 1e12:.1f} ps | {delays[corner] / delays['tt']:.4f} | "
            f"{frac.DTC_SPREAD[corner]:.4f} |")


def dtc_table(log):
    """Step, range and the gain that the calibration must reach at each corner."""
    log("| Corner | Step | Range (255 steps) | Codes a VCO period, 600 MHz | at 400 MHz | Gain word, 600 to 400 MHz |")
    log("|---|---|---|---|---|---|")
    for corner in CORNERS:
        dtc = frac.dtc_for(corner)
        step = dtc.step * (1 + dtc.gain_error)
        low, high = dtc.right_gain(1 / 600e6), dtc.right_gain(1 / 400e6)
        log(f"| {corner} | {step * 1e12:.2f} ps | {frac.CODE_MAX * step * 1e9:.3f} ns | "
            f"{low / 256:.1f} | {high / 256:.1f} | {low:.0f} to {high:.0f} |")
    log(f"The gain word holds 0 to {frac.GAIN_MAX}, and the reset gain is {frac.GAIN_RESET}.")


def spur_table(corner, log):
    """Spur at N = 10 + 1/256 against the bow and the held gain, and the pump's share."""
    parameters = parameters_at(corner)
    divide, fraction = SPUR_CHANNEL
    base = frac.dtc_for(corner)
    band = model.search_band(parameters, frac.ratio(divide, fraction))
    point = model.operating_point(parameters, band, frac.ratio(divide, fraction))
    mismatch = parameters.up_current(band, point.vc) / parameters.down_current(band, point.vc) - 1
    log(f"{corner}: band {band}, V_C {point.vc:.4f} V, pump UP over DN {mismatch * 100:+.2f} %")
    log("| Bow | " + " | ".join(f"{offset * 100:+.1f} %" for offset in GAIN_OFFSETS) + " | best |")
    log("|---|" + "---|" * (len(GAIN_OFFSETS) + 1))
    best = {}
    for bow in BOWS:
        dtc = replace_dtc(base, bow_steps=bow)
        found = [fractional.spur(held_run(parameters, dtc, divide, fraction, offset), divide, fraction)["dbc"]
                 for offset in GAIN_OFFSETS]
        index = int(np.argmin(found))
        best[bow] = GAIN_OFFSETS[index]
        log(f"| {bow:.1f} steps | " + " | ".join(f"{value:.1f}" for value in found)
            + f" | {found[index]:.1f} at {GAIN_OFFSETS[index] * 100:+.1f} % |")

    # the pump's share, with no bow and with the chosen one, at the right gain and at the best one
    log("| DTC, gain held at | fitted pump | UP = DN | UP 5 % over DN | DN 5 % over UP |")
    log("|---|---|---|---|---|")
    for bow, offset in ((0.0, 0.0), (frac.DTC_BOW_STEPS, 0.0), (frac.DTC_BOW_STEPS, best[frac.DTC_BOW_STEPS])):
        dtc = replace_dtc(base, bow_steps=bow)
        figures = []
        for trial in (parameters, with_pump(parameters), with_pump(parameters, 0.05), with_pump(parameters, -0.05)):
            figures.append(fractional.spur(held_run(trial, dtc, divide, fraction, offset), divide, fraction)["dbc"])
        log(f"| bow {bow:.1f} steps, right gain {offset * 100:+.1f} % | "
            + " | ".join(f"{value:.1f} dBc" for value in figures) + " |")


def replace_dtc(dtc, **changes):
    values = dict(step=dtc.step, bow_steps=dtc.bow_steps, gain_error=dtc.gain_error, jitter=dtc.jitter,
                  offset=dtc.offset)
    values.update(changes)
    return frac.Dtc(**values)


def jitter_table(corner, log):
    """Residue and DTC jitter at N = 11.99 against the bow, the held gain and the DTC's own jitter."""
    parameters = parameters_at(corner)
    divide, fraction = JITTER_CHANNEL
    base = frac.dtc_for(corner)
    loop = fractional.closed_loop(parameters, divide, fraction)
    carrier = frac.ratio(divide, fraction) * model.REFERENCE_FREQUENCY
    offsets = (-0.01, -0.005, 0.0, 0.005)
    log(f"{corner}: residue after cancellation at N = {label(divide, fraction)}, loop -3 dB {loop.bandwidth() / 1e6:.3f} MHz")
    log("| Bow | " + " | ".join(f"gain {offset * 100:+.1f} %" for offset in offsets) + " |")
    log("|---|" + "---|" * len(offsets))
    codes = None
    for bow in BOWS:
        dtc = replace_dtc(base, bow_steps=bow)
        shares = []
        for offset in offsets:
            run = held_run(parameters, dtc, divide, fraction, offset)
            codes = run["codes"]
            shares.append(fractional.sequence_share(fractional.residue_error(run, dtc, divide, fraction), loop, carrier)[0])
        log(f"| {bow:.1f} steps | " + " | ".join(f"{value * 1e12:.2f} ps" for value in shares) + " |")
    log("| DTC jitter at full code | 1 ps | 2 ps | 4 ps |")
    log("|---|---|---|---|")
    shares = [fractional.white_share(fractional.dtc_variance(codes, replace_dtc(base, jitter=value)), loop, carrier)[0]
              for value in (1e-12, 2e-12, 4e-12)]
    log("| at the output | " + " | ".join(f"{value * 1e12:.2f} ps" for value in shares) + " |")


def calibration_table(corner, log, cycles=3000):
    """The present sign-LMS from the reset gain, started in lock, at the three channels."""
    parameters = parameters_at(corner)
    dtc = frac.dtc_for(corner)
    marks = (500, 1000, 2000, cycles)
    log(f"{corner}: gain over the right gain after " + ", ".join(f"{mark * 20e-3:.0f} us" for mark in marks))
    log("| N_frac | reset gain | " + " | ".join(f"{mark * 20e-3:.0f} us" for mark in marks) + " | within 2 % from |")
    log("|---|---|" + "---|" * (len(marks) + 1))
    for divide, fraction in CHANNELS:
        right = dtc.right_gain(vco_period(divide, fraction))
        run = fractional.model_run(parameters, divide, fraction, dtc, record_cycles=cycles, settle_cycles=0)
        gains = np.array(run["gains"]) / right
        outside = np.nonzero(np.abs(gains - 1) > 0.02)[0]
        if outside.size and outside[-1] == gains.size - 1:
            settled = "never"
        else:
            settled = f"{(outside[-1] + 1 if outside.size else 0) * 20e-3:.2f} us"
        log(f"| {label(divide, fraction)} | {frac.GAIN_RESET / right:.3f} | "
            + " | ".join(f"{gains[mark - 1]:.3f}" for mark in marks) + f" | {settled} |")

    # what the mode gives after 10 us of calibration from the reset gain
    spur_run = fractional.model_run(parameters, *SPUR_CHANNEL, dtc, record_cycles=RECORD, settle_cycles=500)
    jitter_run = fractional.model_run(parameters, *JITTER_CHANNEL, dtc, record_cycles=RECORD, settle_cycles=500)
    figures, _ = fractional.compare(parameters, dtc, *JITTER_CHANNEL, jitter_run)
    log(f"after 10 us from the reset gain: spur {fractional.spur(spur_run, *SPUR_CHANNEL)['dbc']:.1f} dBc at "
        f"{label(*SPUR_CHANNEL)}, residue and DTC jitter {figures['chosen'] * 1e12:.2f} ps at {label(*JITTER_CHANNEL)}")


def comparison_table(corner, log):
    """Accumulator alone, MASH 1-1-1 and the chosen design, with the gain held at the right one."""
    parameters = parameters_at(corner)
    dtc = frac.dtc_for(corner)
    log(f"{corner}: jitter 10 kHz to 25 MHz at the output (below the loop's -3 dB frequency in brackets)")
    log("| N_frac | accumulator alone | MASH 1-1-1, linear only | chosen: residue | DTC jitter | chosen in all |")
    log("|---|---|---|---|---|---|")
    for divide, fraction in (JITTER_CHANNEL, SPUR_CHANNEL, frac.split(8.5)):
        run = held_run(parameters, dtc, divide, fraction)
        figures, _ = fractional.compare(parameters, dtc, divide, fraction, run)

        def both(name):
            return f"{figures[name] * 1e12:.1f} ps ({figures[name + '_in_band'] * 1e12:.1f})"

        log(f"| {label(divide, fraction)} | {both('accumulator')} | {both('mash')} | {both('residue')} | "
            f"{figures['dtc_jitter'] * 1e12:.2f} ps | {figures['chosen'] * 1e12:.2f} ps |")


def event_check(corner, log):
    """The accumulator's residue uncancelled, through the event model, against the linear figure."""
    parameters = parameters_at(corner)
    dtc = frac.dtc_for(corner)
    log("| N_frac | event model, output phase | linear model, residue through T(f) |")
    log("|---|---|---|")
    for divide, fraction in (JITTER_CHANNEL, SPUR_CHANNEL, frac.split(8.5)):
        run = fractional.model_run(parameters, divide, fraction, dtc, record_cycles=RECORD, settle_cycles=SETTLE,
                                   cancel=False, adapt=False)
        arrays = fractional.check_record(run, divide, fraction)
        carrier = frac.ratio(divide, fraction) * model.REFERENCE_FREQUENCY
        output = fractional.phase_error(arrays, divide, fraction) / (2 * math.pi * carrier)
        flat = type("Flat", (), {"reference_frequency": model.REFERENCE_FREQUENCY, "closed_loop": lambda self, f: 1.0})()
        direct = fractional.sequence_share(output, flat, carrier)[0]
        loop = fractional.closed_loop(parameters, divide, fraction)
        ideal = fractional.ideal_delay(arrays["moduli"], divide, fraction, vco_period(divide, fraction))
        linear = fractional.sequence_share(ideal, loop, carrier)[0]
        log(f"| {label(divide, fraction)} | {direct * 1e12:.1f} ps | {linear * 1e12:.1f} ps |")


STUDIES = {
    "spread": lambda corner, log: spread_table(log, "build/fractional/spread"),
    "dtc": lambda corner, log: dtc_table(log),
    "spur": spur_table,
    "jitter": jitter_table,
    "calibration": calibration_table,
    "compare": comparison_table,
    "event": event_check,
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("study", choices=sorted(STUDIES), nargs="+")
    parser.add_argument("--corner", choices=CORNERS, action="append",
                        help="corner of the committed parameter set (tests/cases), repeatable; all three by default")
    arguments = parser.parse_args()
    corners = arguments.corner or list(CORNERS)
    for study in arguments.study:
        for corner in (["tt"] if study in ("dtc", "spread") else corners):
            started = clock.process_time()
            print(f"## {study}, {corner}", flush=True)
            STUDIES[study](corner, lambda text: print(text, flush=True))
            print(f"({clock.process_time() - started:.1f} s CPU)\n", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (fractional.FractionalError, model.ModelError, model.ParameterError, spice.SimulationError) as error:
        print(f"study failed: {error}", file=sys.stderr)
        sys.exit(1)
