#!/usr/bin/env python3
"""Model bench: block decks, the fitted loop, its bandwidth and the cold start"""

import argparse
import math
import os
import sys
import threading
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from datetime import date
from pathlib import Path
from types import SimpleNamespace

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hq import cores, dtc, fit, frac, fractional, measure, model, noise, spice  # noqa: E402

DIVIDES = (8, 12)
COLD_START_DIVIDES = (8, 10, 12)
# channels of the fractional-N mode: cold start and ratio at all three, spur at the near-integer one,
# jitter at 600 MHz less a fraction
FRAC_CHANNELS = {"n8_5": frac.split(8.5), "n10_1_256": (10, 256), "n11_99": frac.split(11.99)}
FRAC_SPUR = "n10_1_256"
FRAC_JITTER = "n11_99"
FRAC_RECORD = 2048
# reference cycles of calibration from the reset gain before the jitter's record, the 10 us of the budget
FRAC_CALIBRATION = 500
PERIOD = 1 / model.REFERENCE_FREQUENCY
# ngspice runs at once, the fit's and the jitter estimate's together
SLOTS = 6
# CPU seconds of the jitter estimate's chain (frequency run, kick runs, noise runs) at tt
JITTER_CHAIN = 400.0
PRINTING = threading.Lock()


def say(text, flush=True):
    """One whole line, so that lines from the fit and the jitter runs do not mix."""
    with PRINTING:
        print(text, flush=flush)


def loop_rows(parameters, divide, log=print):
    """Figures at the band the search picks, and at the lowest and highest band that reach the target."""
    chosen = model.search_band(parameters, divide)
    reaching = model.reaching_bands(parameters, divide)
    if not reaching:
        raise model.ModelError(f"no band reaches {divide * 50} MHz inside the V_C window")
    rows = {}
    for label, band in (("", chosen), ("_lowest_band", min(reaching)), ("_highest_band", max(reaching))):
        figures = model.loop_figures(parameters, band, divide)
        rows[label] = figures
        log(f"  N {divide}, band {band}{label.replace('_', ' ')}: V_C {figures['vc']:.4f} V, "
            f"-3 dB {figures['bandwidth'] / 1e6:.3f} MHz, crossover {figures['crossover'] / 1e6:.3f} MHz, "
            f"phase margin {figures['phase_margin']:.1f} deg")
    return rows


def held_step(parameters, divide, lock_cycles=400, fast_path=True):
    """Held V_C step (V) when the reference stops in lock, from the model alone.

    The loop is locked at the search band, then the reference stops. DN rises at the next fb edge
    and stays on until pump_en falls: at fb's falling edge for the fast path in lock, or at the
    third fb rising edge with no reference edge for the watchdog.
    """
    band = model.search_band(parameters, divide)
    point = model.operating_point(parameters, band, divide)
    loop = model.Loop(parameters, divide=divide, band=band, vc=point.vc, phase=divide - 0.5)
    reference = 1e-9
    for _ in range(lock_cycles):
        loop.advance(reference)
        loop.reference_rise()
        reference += PERIOD
    loop.advance(reference - PERIOD / 2)
    start = (parameters.c_main * loop.vint + parameters.c_ripple * loop.vc) / (parameters.c_main + parameters.c_ripple)

    # no more reference edges
    rises = 0
    while True:
        moment = loop.next_event()
        if moment > reference + 10 * PERIOD:
            raise model.ModelError("no fb edge after the reference stopped")
        events = loop.advance(moment)
        if fast_path and loop.dn and any(signal == "fb" and level == 0 for _, signal, level in events):
            break
        rises += sum(1 for _, signal, level in events if signal == "fb" and level == 1)
        if not fast_path and rises >= 3:
            break
    loop.set_inputs(pump_en=0)
    loop.advance(loop.time + 500e-9)
    return loop.vc - start


def fitted(corner, folder, gate, jitter=False, charge=noise.CHARGE, parts=False):
    """The fitted model and, with jitter, the ring's kick and noise runs for the estimate at N = 12.

    Every band at V_mid and the filter deck run first. They give the band that the search picks at
    N = 12, and with that band's two ends the V_C there, so the long kick run can start while the rest
    of the fit runs beside it. The band and V_C are checked against the finished fit, and the ring's
    runs are made again if they differ. A failure of the ring's runs is returned in their place.
    """
    folder = Path(folder)
    jitter_folder = folder.parent / "jitter"
    say(f"fitting the loop model at {corner.name} in {folder}")
    levels, vc_grid = fit.ring_points(corner.vdd), fit.grid(corner.vdd)
    blocks = fit.block_jobs(corner, folder, say)
    # the runs that decide the band at N = 12 come before the jitter estimate's runs (hq.cores ranks by that chain)
    chain = JITTER_CHAIN if jitter else 0.0
    for place, rank in ((folder, 1), (folder / "middle", 0), (folder / "hq_lf", 0), (folder / "band", 0)):
        gate.claim(place, "fit", rank, chain * (rank == 0))
    gate.claim(jitter_folder, "jitter", 0, chain)

    with ThreadPoolExecutor(max_workers=16) as pool:
        # every band at V_mid and the filter deck
        gate.hold(0, SLOTS)
        middle = fit.ring_batches(corner, folder / "middle", fit.middle_points(corner.vdd), say)
        ring_jobs = [pool.submit(job) for job in middle]
        filter_job = pool.submit(blocks.pop("hq_lf"))
        ends = fit.end_points(corner.vdd)

        # the ring's runs for the estimate as soon as the band's two ends give the V_C
        runs = None
        if jitter:
            rows = [row for job in ring_jobs for row in job.result()]
            target = noise.DIVIDE * model.REFERENCE_FREQUENCY
            band = min(rows, key=lambda row: abs(row[2] - target))[0]
            # the fit's own run of four points that holds the band's two ends, first, as the fit batches them
            # (the tuning and loop benches run the same decks, which a sign-off run then simulates once)
            batches = [ends[start:start + fit.RING_BATCH] for start in range(0, len(ends), fit.RING_BATCH)]
            index = next(number for number, batch in enumerate(batches) if any(point[0] == band for point in batch))
            band_jobs = [pool.submit(fit.ring_batches(corner, folder / "band", batches[index], say)[0])]
            ring_jobs += band_jobs
            ends = [point for number, batch in enumerate(batches) if number != index for point in batch]
            row = fit.band_row(rows + [row for job in band_jobs for row in job.result()], band, levels, vc_grid)
            force = fit.filter_figures(filter_job.result()[1])["force_levels"][0]
            point = model.operating_point(SimpleNamespace(vc=vc_grid, frequency={band: row}, force_levels=[force]),
                                          band, noise.DIVIDE)
            guess = float(np.interp(point.vc, vc_grid, row))
            runs = pool.submit(noise.ring_runs, corner, jitter_folder, band, point.vc, guess, noise.DIVIDE, say, charge,
                               parts)

        # the rest of the fit, the longest runs first
        lags = [name for name in blocks if name.startswith("hq_cp_lag")]
        block_jobs = [pool.submit(blocks.pop(name)) for name in lags]
        ring_jobs += [pool.submit(job) for job in fit.ring_batches(corner, folder / "ring", ends, say)]
        block_jobs += [pool.submit(job) for job in blocks.values()]

        rows = [row for job in ring_jobs for row in job.result()]
        texts = dict([filter_job.result()] + [job.result() for job in block_jobs])
        parameters = fit.assemble(corner, folder, rows, texts, say)

        # a failed estimate stops the bench only after the model's own figures
        if runs is not None:
            runs = runs.exception() or runs.result()

    # the ring's runs must be those of the finished fit's band and V_C
    if isinstance(runs, noise.RingRuns):
        band = model.search_band(parameters, noise.DIVIDE)
        vc = model.operating_point(parameters, band, noise.DIVIDE).vc
        if band != runs.band or abs(vc - runs.vc) > 1e-9:
            say(f"the fit puts N = {noise.DIVIDE} in band {band} at {vc:.6f} V, not band {runs.band} at {runs.vc:.6f} V; "
                "running the ring again")
            runs = noise.ring_runs(corner, jitter_folder, band, vc, parameters.ring_frequency(band, vc), noise.DIVIDE,
                                   say, charge, parts)
    return parameters, runs


def jitter_rows(parameters, corner, folder, plot=None, charge=noise.CHARGE, log=print, runs=None, parts=False):
    """Random jitter estimate at 600 MHz from kicks, device noise and the loop; printed only when whole.

    runs are the ring's kick and noise runs when the fit has made them already. With parts, the
    converter's share is also given by part of hq_vi.
    """
    if isinstance(runs, Exception):
        raise runs
    if runs is None:
        band = model.search_band(parameters, noise.DIVIDE)
        vc = model.operating_point(parameters, band, noise.DIVIDE).vc
        runs = noise.ring_runs(corner, folder, band, vc, parameters.ring_frequency(band, vc), noise.DIVIDE,
                               lambda text: log(text, flush=True), charge, parts)
    result = noise.finish(parameters, runs, noise.DIVIDE)
    figures = result.figures
    log(f"  ring at {figures['ring_frequency_mhz']:.2f} MHz, {figures['ring_current_ua']:.1f} uA, "
        f"q_max {figures['q_max_fc']:.2f} fC, loop -3 dB {figures['loop_bandwidth_mhz']:.3f} MHz, "
        f"pump duty {figures['pump_duty'] * 100:.2f} %")
    log(f"  R_LP noise {figures['resistor_white_nv']:.2f} nV/sqrt(Hz), 4kTR {figures['resistor_expected_nv']:.2f}")
    log("  jitter by source, 10 kHz to 25 MHz (estimate, reference noise not included):")
    for name, value in sorted(result.parts_ps.items(), key=lambda item: -item[1]):
        log(f"    {name}: {value:.3f} ps")
    if parts:
        split = noise.converter_split(parameters, runs)
        log(f"  converter by part of hq_vi, each alone (RSS {np.sqrt(sum(value ** 2 for value in split.values())):.3f} ps):")
        for name, value in sorted(split.items(), key=lambda item: -item[1]):
            log(f"    {name}: {value:.3f} ps")
    for name in noise.TRAINS:
        print(f"gamma_rms_{name} = {figures[f'gamma_rms_{name}']:.4f}")
        print(f"gamma_dc_{name} = {figures[f'gamma_dc_{name}']:.4f}")
    for name, value in result.parts_ps.items():
        print(f"jitter_{name}_ps = {value:.4f}")
    print(f"jitter_cpu_s = {figures['cpu_s']:.0f}")
    print(f"jitter_ps = {figures['jitter_ps']:.3f}", flush=True)
    if plot:
        source = figures["source"].replace(f"{spice.ROOT}/", "")
        extracted = f"HQ_EXTRACTED={os.environ['HQ_EXTRACTED']} " if os.environ.get("HQ_EXTRACTED") else ""
        label = (f"{source}, {corner.name}, N {noise.DIVIDE}, band {figures['band']}, V_C {figures['vc']:.3f} V\n"
                 f"run: {extracted}benches/model.py --corner {corner.name} --plot, {date.today().isoformat()}")
        noise.plot(result, plot, label)
        log(f"  plot written to {plot}")
    return result


def measured_dtc(corner, folder):
    """The DTC of this corner's block deck, as the model takes it."""
    result = dtc.run(corner.name, folder, log=lambda text: say(f"  {text}"))
    say(f"DTC deck at {corner.name}: {result.step * 1e12:.3f} ps a step, {result.range * 1e9:.4f} ns in all, "
        f"{result.delays[0] * 1e12:.1f} ps at code 0, worst INL {result.inl_worst:.3f} steps, jitter estimate "
        f"{result.jitter_full * 1e12:.3f} ps at full code")
    say(f"frac_dtc_step_ps = {result.step * 1e12:.4f}")
    say(f"frac_dtc_inl_lsb = {result.inl_worst:.4f}")
    return dtc.model_dtc(result)


def frac_jitter_rows(parameters, corner, integer, measured, plot=None):
    """Jitter of the mode at N_frac = 11.99: the integer estimate with the residue and the DTC's jitter added.

    The residue comes from the model's own run of the mode (hq.fractional.model_run), with the
    accumulator calibrating its gain from reset for FRAC_CALIBRATION reference cycles before the record.
    measured is the DTC of this corner's block deck.
    """
    divide, fraction = FRAC_CHANNELS[FRAC_JITTER]
    started = clock.process_time()
    run = fractional.model_run(parameters, divide, fraction, measured, record_cycles=FRAC_RECORD,
                               settle_cycles=FRAC_CALIBRATION)
    figures, spectra = fractional.compare(parameters, measured, divide, fraction, run)
    right = measured.right_gain(fractional.PERIOD / frac.ratio(divide, fraction))
    total = math.sqrt(integer.figures["jitter_ps"] ** 2 + (figures["chosen"] * 1e12) ** 2)
    print(f"fractional-N jitter at N = {frac.ratio(divide, fraction):.5f} (model, estimate): band {run['band']}, "
          f"V_C {run['vc']:.4f} V, loop -3 dB {figures['bandwidth'] / 1e6:.3f} MHz, "
          f"DTC gain {run['gain'] / right:.4f} of the right one after {FRAC_CALIBRATION} cycles", flush=True)
    print(f"  residue after cancellation {figures['residue'] * 1e12:.3f} ps "
          f"({figures['residue_in_band'] * 1e12:.3f} ps below the bandwidth), DTC jitter {figures['dtc_jitter'] * 1e12:.3f} ps")
    print(f"  without the DTC, linear model: accumulator alone {figures['accumulator'] * 1e12:.1f} ps "
          f"({figures['accumulator_in_band'] * 1e12:.1f} ps below the bandwidth), MASH 1-1-1 {figures['mash'] * 1e12:.1f} ps "
          f"({figures['mash_in_band'] * 1e12:.1f} ps below the bandwidth, moduli outside the divider's 8 to 12)")
    print(f"frac_residue_ps = {figures['residue'] * 1e12:.4f}")
    print(f"frac_dtc_jitter_ps = {figures['dtc_jitter'] * 1e12:.4f}")
    print(f"frac_accumulator_alone_ps = {figures['accumulator'] * 1e12:.2f}")
    print(f"frac_mash_ps = {figures['mash'] * 1e12:.2f}")
    print(f"frac_jitter_cpu_s = {clock.process_time() - started:.1f}")
    print(f"frac_jitter_ps = {total:.3f}", flush=True)
    if plot:
        source = integer.figures["source"].replace(f"{spice.ROOT}/", "")
        extracted = f"HQ_EXTRACTED={os.environ['HQ_EXTRACTED']} " if os.environ.get("HQ_EXTRACTED") else ""
        label = (f"{source}, {corner.name}, N_frac {frac.ratio(divide, fraction):.5f}, band {run['band']}, model\n"
                 f"run: {extracted}benches/model.py --corner {corner.name} --frac-plot, {date.today().isoformat()}")
        fractional.plot(integer, figures, spectra, plot, label)
        print(f"  plot written to {plot}")


def frac_rows(parameters, corner, folder, measured):
    """Cold start, spur and ratio of the mode from the logic with the model; False when a run failed.

    A run that ends unlocked gives no figure for the rows it feeds, as in the integer cold start, and
    a failed or missing cosimulation also fails the bench. measured is the DTC of this corner's block deck.
    """
    from hq import cosim

    run_frac = getattr(cosim, "frac_run", None)
    if run_frac is None:
        print("fractional-N rows not measured: hq.cosim has no frac_run", flush=True)
        return False
    times, ratios, spur = {}, {}, None
    whole = True
    for label, (divide, fraction) in FRAC_CHANNELS.items():
        n_frac = frac.ratio(divide, fraction)
        started = clock.time()
        try:
            result = run_frac(parameters, divide, fraction, folder / f"frac_{label}", measured, record_cycles=FRAC_RECORD,
                              log=lambda text: print(text, flush=True))
            ratio = fractional.ratio_error(result, divide, fraction)
            found = fractional.spur(result, divide, fraction) if label == FRAC_SPUR else None
            residue = fractional.residue_error(result, measured, divide, fraction)
        except cosim.NoLock as error:
            print(f"fractional-N run at N = {n_frac:.5f}: {error}", flush=True)
            continue
        except (cosim.CosimError, fractional.FractionalError, KeyError, TypeError) as error:
            print(f"fractional-N run at N = {n_frac:.5f} failed: {error}", flush=True)
            whole = False
            continue
        right = measured.right_gain(fractional.PERIOD / n_frac)
        lock, settle = result.get("lock_time"), result.get("settle_time")
        print(f"fractional-N cold start at N = {n_frac:.5f} (RTL with the model, {clock.time() - started:.0f} s): "
              f"locked {lock * 1e6:.3f} us, DTC gain settled "
              f"{'never' if settle is None else f'{settle * 1e6:.3f} us'} after reset, final gain "
              f"{result['gain'] / right:.4f} of the right one, residue {np.std(residue) * 1e12:.2f} ps rms", flush=True)
        print(f"frac_lock_{label}_us = {lock * 1e6:.3f}")
        if settle is not None:
            print(f"frac_settle_{label}_us = {settle * 1e6:.3f}")
            times[label] = max(lock, settle)
        print(f"frac_ratio_{label} = {ratio:.3e}")
        ratios[label] = ratio
        if found is not None:
            spur = found
            print(f"  spur {found['dbc']:.2f} dBc at {found['frequency'] / 1e3:.1f} kHz (harmonic {found['harmonic']}, "
                  f"{found['periods']} patterns)")

    # each row from the RTL with the model, printed only when its runs are whole
    print("fractional-N rows from the RTL with the model (hq.cosim.frac_run)", flush=True)
    if spur is not None:
        print(f"frac_spur_dbc = {spur['dbc']:.2f}")
    if len(ratios) == len(FRAC_CHANNELS):
        print(f"frac_ratio_error = {max(ratios.values()):.3e}")
    if len(times) == len(FRAC_CHANNELS):
        print(f"frac_lock_time_us = {max(times.values()) * 1e6:.3f}")
    else:
        missing = [label for label in FRAC_CHANNELS if label not in times]
        print(f"no frac_lock_time_us: {', '.join(missing)} did not lock or its DTC gain did not settle")
    return whole


def compare(folder, divide, parameters):
    """Model against a loop bench run from its folder, as fitted and with the ring matched to the core.

    The core's ring frequency with the pump off comes from the run that finds the first fb edge, at the
    same band and V_C, and the matched model has every ring frequency scaled to it.
    """
    import re

    from hq import loop

    folder = Path(folder)
    deck = (folder / "loop.sp").read_text()
    found = [re.search(rf"^Vb{bit} b{bit}_src 0 (\S+)", deck, re.MULTILINE) for bit in range(3)]
    start = re.search(r"v\(xcore\.vc\)=(\S+)", deck)
    if not all(found) or not start:
        raise measure.MeasureError(f"{folder / 'loop.sp'}: no band inputs or V_C preset")
    band = sum((float(match.group(1)) > parameters.vdd / 2) << bit for bit, match in enumerate(found))
    vc = float(start.group(1))
    level, hysteresis = parameters.vdd / 2, 0.1 * parameters.vdd

    # core ring with the pump off, after the first 5 ns
    waves = measure.read_wrdata(folder / f"loop_start_n{divide}.txt", loop.LOOP_WAVES)
    edges = measure.rising_edges(waves["time"], waves["v(clk0)"], level, hysteresis)
    edges = edges[edges > 5e-9]
    if edges.size < 10:
        raise measure.MeasureError(f"{edges.size} clk0 edges in the first-edge run, need 10")
    core = 1 / measure.mean_period(edges)
    print(f"band {band}, preset V_C {vc:.5f} V: core ring {core / 1e6:.3f} MHz with the pump off, "
          f"model {parameters.ring_frequency(band, vc) / 1e6:.3f} MHz, ratio {core / parameters.ring_frequency(band, vc):.5f}")

    # core ring in lock, over the last ten reference periods, against the table at the mean of V_C there
    figures = loop.loop_figures(folder / "loop.txt", parameters.vdd, divide)
    record, waves, reference = figures["record"], figures["waves"], figures["reference"]
    start, stop = reference[-11], reference[-1]
    edges = measure.rising_edges(waves["time"], waves["v(clk0)"], level, hysteresis)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 10:
        raise measure.MeasureError(f"{edges.size} clk0 edges over the last ten reference periods, need 10")
    lock_frequency = 1 / measure.mean_period(edges)
    mean_vc = measure.window_average(waves["time"], waves["v(xcore.vc)"], start, stop)
    in_lock = lock_frequency / parameters.ring_frequency(band, mean_vc)
    print(f"core ring in lock {lock_frequency / 1e6:.3f} MHz at a mean V_C of {mean_vc:.5f} V, model "
          f"{parameters.ring_frequency(band, mean_vc) / 1e6:.3f} MHz, ratio {in_lock:.5f}")

    # models from the transistor run's start: as fitted, and scaled to the core's ring off and in lock
    period = loop.REFERENCE_PERIOD
    slope = measure.start_slope(core, divide, period)
    for label, trial, ring in (("fitted", parameters, None), ("matched", parameters, core), ("in_lock", parameters.scaled(in_lock), None)):
        model_record = loop.model_record(trial, band, vc, divide, record[0], record.size, ring)
        model_slope = measure.start_slope(ring or trial.ring_frequency(band, vc), divide, period)
        agreement = measure.model_agreement(period, record, model_record, (slope, model_slope))
        print(f"{label}: step fit {agreement['bandwidth_transistors_hz'] / 1e6:.3f} MHz on transistors and "
              f"{agreement['bandwidth_model_hz'] / 1e6:.3f} MHz in the model, damping "
              f"{agreement['damping_transistors']:.2f} and {agreement['damping_model']:.2f}, first correction "
              f"{(record[1] - record[0]) * 1e12:.0f} and {(model_record[1] - model_record[0]) * 1e12:.0f} ps")
        print(f"{label}_bandwidth_pct = {agreement['bandwidth_pct']:.2f}")
        print(f"{label}_edge_pct = {agreement['edge_pct']:.2f}")

    # the model's own figures at this band, and the step fit of its record from lock
    point = model.operating_point(parameters, band, divide)
    sampled = model.SampledLoop(parameters, band, point.vc)
    from_lock = loop.model_record(parameters, band, point.vc, divide, record[0], record.size)
    from_lock_slope = measure.start_slope(parameters.ring_frequency(band, point.vc), divide, period)
    fitted = measure.fit_step_record(period * np.arange(from_lock.size), from_lock, from_lock_slope)
    print(f"sampled_bandwidth_mhz = {sampled.bandwidth() / 1e6:.3f}")
    print(f"step_fit_from_lock_mhz = {fitted['bandwidth_hz'] / 1e6:.3f}")
    return 0


def main():
    # this job's simulator runs wait behind those of jobs due before it (hq.cores)
    cores.bench_due("model")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.HAND_CORNERS), help="corner when run outside sign-off")
    parser.add_argument("--folder", default="build/model/bench", help="run folder when run outside sign-off")
    parser.add_argument("--parameters", help="use this parameter file instead of fitting (for trials only)")
    parser.add_argument("--no-cold-start", action="store_true", help="stop after the loop figures (for trials only)")
    parser.add_argument("--compare", metavar="FOLDER", help="compare the model given by --parameters with a loop bench run")
    parser.add_argument("--divide", type=int, default=10, help="N of the loop bench run that --compare reads")
    parser.add_argument("--converter-pole", type=float, help="with --compare, replace the converter pole (Hz) of --parameters")
    parser.add_argument("--no-jitter", action="store_true", help="leave out the jitter estimate (for trials only)")
    parser.add_argument("--plot", metavar="PNG", help="write the phase-noise plot of the jitter estimate here (by hand only)")
    parser.add_argument("--kick-charge", type=float, default=noise.CHARGE * 1e15, metavar="FC",
                        help="charge of each kick in fC, to check that the kicks stay linear")
    parser.add_argument("--jitter-at-corner", action="store_true",
                        help="run the jitter estimate at a corner other than tt too (by hand only, the rows judge tt)")
    parser.add_argument("--converter-parts", action="store_true",
                        help="also split the converter's share of the estimate by part of hq_vi (by hand only)")
    parser.add_argument("--frac-plot", metavar="PNG", help="write the fractional-N phase-noise plot here (by hand only)")
    arguments = parser.parse_args()

    # comparison with a finished loop bench run
    if arguments.compare:
        if not arguments.parameters:
            parser.error("--compare needs --parameters")
        parameters = model.Parameters.load(arguments.parameters)
        if arguments.converter_pole:
            parameters = replace(parameters, converter_pole=arguments.converter_pole)
        return compare(arguments.compare, arguments.divide, parameters)

    folder = Path(os.environ.get("SIGNOFF_DIR", arguments.folder)).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = spice.corner_from_environment(folder, arguments.corner)
    if (arguments.plot or arguments.frac_plot) and (corner.name != "tt" or arguments.no_jitter):
        parser.error("--plot and --frac-plot need the jitter estimate, which runs at tt and not with --no-jitter")
    if (arguments.jitter_at_corner or arguments.converter_parts) and os.environ.get("SIGNOFF_DIR"):
        parser.error("--jitter-at-corner and --converter-parts are for runs by hand")
    jitter = (corner.name == "tt" or arguments.jitter_at_corner) and not arguments.no_jitter
    parts = arguments.converter_parts
    if parts and not jitter:
        parser.error("--converter-parts needs the jitter estimate, at tt or with --jitter-at-corner")
    print(f"model bench at {corner.name}: {corner.vdd} V, {corner.temp} C, run folder {folder}", flush=True)
    started = clock.time()
    gate = fit.RunGate(SLOTS).install()
    charge = arguments.kick_charge * 1e-15

    # fit the model to this corner's block decks, with the jitter estimate's ring runs alongside
    runs = None
    if arguments.parameters:
        parameters = model.Parameters.load(arguments.parameters)
        print(f"parameters from {arguments.parameters}, not fitted here")
    else:
        parameters, runs = fitted(corner, folder / "fit", gate, jitter, charge, parts)
        say(f"fit at {corner.name} took {clock.time() - started:.0f} s")
    parameters.save(folder / "parameters.json")
    measured = measured_dtc(corner, folder / "dtc")
    print(f"C_main {parameters.c_main * 1e12:.2f} pF, C_ripple {parameters.c_ripple * 1e12:.3f} pF, "
          f"converter pole {parameters.converter_pole / 1e6:.1f} MHz, reset pulse {parameters.reset_pulse * 1e12:.1f} ps")

    # sampled loop at the searched band and at both ends of the reaching bands
    print("sampled loop", flush=True)
    figures = {}
    for divide in DIVIDES:
        rows = loop_rows(parameters, divide)
        for label, row in rows.items():
            figures[f"band_n{divide}{label}"] = row["band"]
            figures[f"vc_n{divide}{label}_v"] = row["vc"]
            figures[f"bandwidth_n{divide}{label}_mhz"] = row["bandwidth"] / 1e6
            figures[f"crossover_n{divide}{label}_mhz"] = row["crossover"] / 1e6
            figures[f"phase_margin_n{divide}{label}_deg"] = row["phase_margin"]

    # held V_C step with the reference gone, in lock and with the watchdog alone
    lock = max((held_step(parameters, divide) for divide in DIVIDES), key=abs)
    watchdog = max((held_step(parameters, divide, fast_path=False) for divide in DIVIDES), key=abs)
    figures["held_step_lock_mv"] = lock * 1e3
    figures["held_step_watchdog_mv"] = watchdog * 1e3
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"model_cpu_s = {clock.time() - started:.0f}", flush=True)

    # estimate the jitter, a row at typical only; the mode's jitter on top of it
    frac_failed = False
    if jitter:
        print("jitter estimate", flush=True)
        integer = jitter_rows(parameters, corner, folder / "jitter", plot=arguments.plot, charge=charge, runs=runs,
                              parts=parts)
        try:
            frac_jitter_rows(parameters, corner, integer, measured, arguments.frac_plot)
        except (fractional.FractionalError, model.ModelError) as error:
            print(f"fractional-N jitter failed: {error}", flush=True)
            frac_failed = True
    print(f"ngspice: {sum(gate.runs.values())} runs, at most {gate.most} at once, "
          + ", ".join(f"{name} {cpu:.0f} s" for name, cpu in gate.cpu.items()) + " of CPU", flush=True)

    if arguments.no_cold_start:
        return 1 if frac_failed else 0

    # cold start with the RTL in the loop; a missing cosimulation fails the bench
    from hq import cosim

    times = []
    unlocked = []
    for divide in COLD_START_DIVIDES:
        try:
            lock_time = cosim.cold_start(parameters, divide, folder / f"cold_start_n{divide}", log=lambda text: print(text, flush=True))
        except cosim.NoLock as error:
            print(f"cold start with N {divide}: {error}", flush=True)
            unlocked.append(divide)
            continue
        except cosim.CosimError as error:
            print(f"model bench failed: {error}", file=sys.stderr)
            return 1
        print(f"cold start with N {divide}: locked {lock_time * 1e6:.3f} us after reset", flush=True)
        times.append(lock_time)

    # a run that ended unlocked gives no lock time, so the cold-start row reads it as not measured
    if unlocked:
        print(f"no lock_time_us: N = {', '.join(str(divide) for divide in unlocked)} did not lock")
    else:
        print(f"lock_time_us = {max(times) * 1e6:.3f}")

    # the fractional-N mode's cold starts, with the logic and the DTC
    whole = frac_rows(parameters, corner, folder, measured)
    print(f"bench_cpu_s = {clock.time() - started:.0f}")
    if frac_failed or not whole:
        print("model bench failed: a fractional-N run is missing or failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, fit.FitError, model.ModelError, model.ParameterError,
            noise.NoiseError, fractional.FractionalError, dtc.DtcError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
