#!/usr/bin/env python3
"""Closed-loop bench: settling run and short transistor runs in lock, or the whole 1.5 us run"""

import argparse
import math
import multiprocessing
import os
import resource
import sys
import threading
import time
import traceback
from concurrent.futures import Future, ProcessPoolExecutor, ThreadPoolExecutor
from datetime import datetime
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hq import cores, fit, frac, frac_loop, loop, measure, spice  # noqa: E402

STOP = 1.5e-6
PILOT = 100e-9
SPUR_CYCLES = 10
POWER_DIVIDE = 12
# reference periods that the power is averaged over; the run starts in lock, so its current repeats every
# period and five periods give the same mean as ten (doc/notes/loop-pilot-cpu.md, power run)
POWER_CYCLES = 5
# ngspice runs at once in the two-run form, whatever part they belong to
SLOTS = 5
# CPU seconds of the chain of runs that each part's runs start, by which they are ranked for a core
# (hq.cores): the preset comes before every other part, the divider before the settling run, and the fit's
# runs can wait (run times at tt in the loop CPU note)
CHAINS = {"preset": 800.0, "divider": 650.0, "settling": 650.0, "transistor": 700.0, "power": 450.0, "dtc": 900.0,
          **{f"frac_{name}": 800.0 for name in frac_loop.CHANNELS}}
FAILURES = (spice.SimulationError, measure.MeasureError, fit.FitError)


PRINTING = threading.Lock()


def logger(tag):
    def log(text):
        with PRINTING:
            print(f"[{tag}] {text}", flush=True)

    return log


def spent(started):
    """CPU seconds of this process and its finished children, and wall seconds, since started."""
    cpu = sum(getattr(resource.getrusage(who), field) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
              for field in ("ru_utime", "ru_stime"))
    return cpu - started[0], time.time() - started[1]


def begin():
    return spent((0.0, 0.0))


def tuned_preset(corner, folder, divide, log, table=None):
    target = divide / loop.REFERENCE_PERIOD
    log(f"measuring the converter and ring for {target / 1e6:.0f} MHz")
    preset = loop.tune(corner, folder, target, log, table)
    log(f"preset: band {preset.band}, V_C {preset.vc:.6f} V, {preset.frequency / 1e6:.2f} MHz")
    return preset


def loop_part(corner, includes, folder, divide, stop, max_step, delay, preset=None):
    started = begin()
    log = logger(f"loop N={divide}")
    if preset is None:
        preset = tuned_preset(corner, folder, divide, log)
    else:
        log(f"preset given: band {preset.band}, V_C {preset.vc:.6f} V")
    run = loop.run_from_preset(corner, includes, folder, preset, divide, stop, delay, "loop", max_step=max_step, log=log)
    cpu, wall = spent(started)
    return {"run": run, "cpu": cpu, "wall": wall}


def power_run(corner, includes, folder, log, table=None):
    preset = tuned_preset(corner, folder, POWER_DIVIDE, log, table)

    # start in lock, the buffered reference rising with the first fb edge and the pump already on; one
    # first-edge run serves, because the power figure does not see a few ps of phase at the start
    start = loop.lock_start(corner, includes, folder, preset, POWER_DIVIDE, log, scaled=True)
    return loop.lock_run(corner, includes, folder, start, POWER_DIVIDE, 0.0, "power", waves=loop.POWER_WAVES,
                         cycles=POWER_CYCLES, log=log)


def power_part(corner, includes, folder):
    started = begin()
    run = power_run(corner, includes, folder, logger("power"))
    cpu, wall = spent(started)
    return {"run": run, "cpu": cpu, "wall": wall}


def fit_part(corner, folder):
    started = begin()
    parameters = fit.fit(corner, folder, log=logger("fit"))
    parameters.save(Path(folder) / "parameters.json")
    cpu, wall = spent(started)
    return {"parameters": parameters, "cpu": cpu, "wall": wall}


def power_figures(run, vdd, cycles=POWER_CYCLES):
    """Core supply power averaged over the first `cycles` reference periods of a start in lock."""
    waves = measure.read_wrdata(run.waveform, loop.POWER_WAVES)
    level, hysteresis = vdd / 2, 0.1 * vdd
    reference = measure.rising_edges(waves["time"], waves[loop.REFERENCE_WAVE], level, hysteresis)
    if reference.size < cycles + 1:
        raise measure.MeasureError(f"{reference.size} reference edges in the power run, need {cycles + 1}")
    reference = reference[:cycles + 1]
    start, stop = reference[0], reference[-1]

    # the clock must run at N times the reference over the window
    output = measure.rising_edges(waves["time"], waves["v(clk0)"], level, hysteresis)
    ratio = measure.frequency_ratio(output, reference, reference.size - 1)
    if abs(ratio / POWER_DIVIDE - 1) > 1e-3:
        raise measure.MeasureError(f"the power run is not in lock: output at {ratio:.4f} times the reference")
    feedback = measure.rising_edges(waves["time"], waves["v(fb)"], level, hysteresis)
    errors = measure.phase_errors(reference, feedback, reference.size - 1)

    current = -measure.window_average(waves["time"], waves["i(vdd_core)"], start, stop)
    return {
        "power_mw": vdd * current * 1e3,
        "current_ma": current * 1e3,
        "ratio": ratio,
        "lock_error_ps": float(max(abs(errors))) * 1e12,
        "periods": reference.size - 1,
        "start": start,
        "stop": stop,
    }


def suffix(divide):
    return "" if divide == loop.N_DIVIDE else f"_n{divide}"


def compare_model(name, run, record, parameters, tag=""):
    """Print the model's agreement with a run's phase record; return the model's record."""
    band, vc = run.preset.band, run.preset.vc
    table = parameters.ring_frequency(band, vc)
    period = loop.REFERENCE_PERIOD
    print(f"{name}: ring at {run.ring_frequency / 1e6:.3f} MHz in the run with the pump off, "
          f"{table / 1e6:.3f} MHz in the fitted model, which is scaled by {run.ring_frequency / table:.5f}")

    # each step fit is given the slope that its record's own ring starts with
    slope = measure.start_slope(run.ring_frequency, run.divide, period)
    table_slope = measure.start_slope(table, run.divide, period)
    print(f"{name}: start slope {slope * 1e3:+.3f}e-3 in the run, {table_slope * 1e3:+.3f}e-3 in the fitted model")

    # fitted model as it stands, beside the row's figures
    unscaled = loop.model_record(parameters, band, vc, run.divide, record[0], record.size)
    plain = measure.model_agreement(period, record, unscaled, (slope, table_slope))
    print(f"{name}: unscaled model {plain['bandwidth_model_hz'] / 1e6:.3f} MHz (damping "
          f"{plain['damping_model']:.2f}), bandwidth part {plain['bandwidth_pct']:.1f} %, "
          f"edge part {plain['edge_pct']:.1f} %")

    model = loop.model_record(parameters, band, vc, run.divide, record[0], record.size, run.ring_frequency)
    agreement = measure.model_agreement(period, record, model, (slope, slope))
    print(f"{name}: fitted bandwidth {agreement['bandwidth_transistors_hz'] / 1e6:.3f} MHz in the run, "
          f"{agreement['bandwidth_model_hz'] / 1e6:.3f} MHz in the model (damping "
          f"{agreement['damping_transistors']:.2f} and {agreement['damping_model']:.2f}), "
          f"step {record[0] * 1e12:.0f} ps over {record.size} edges")
    print(f"model_bandwidth_pct{tag} = {agreement['bandwidth_pct']:.2f}")
    print(f"model_edge_pct{tag} = {agreement['edge_pct']:.2f}")
    print(f"model_error_pct{tag} = {agreement['model_error_pct']:.2f}")
    print(f"model_bandwidth_unscaled_pct{tag} = {plain['bandwidth_pct']:.2f}")
    print(f"model_error_unscaled_pct{tag} = {plain['model_error_pct']:.2f}")
    return model


def report_loop(name, result, corner, parameters, plot, label=None):
    """Print the figures of one loop run, with the model beside it when parameters are given."""
    run = result["run"]
    figures = loop.loop_figures(run.waveform, corner.vdd, run.divide)
    tag = suffix(run.divide)
    print(f"{name}: mean phase error over the last ten cycles {figures['mean_error_ps']:.1f} ps (fb late is positive), "
          f"final V_C {figures['vc_final']:.4f} V")
    print(f"{name}: {result['cpu']:.0f} s CPU and {result['wall']:.0f} s wall with tuning, {run.points} time points")
    print(f"cpu_s{tag} = {run.cpu:.0f}")
    print(f"lock_error_ps{tag} = {figures['lock_error_ps']:.2f}")
    print(f"ratio{tag} = {figures['ratio']:.5f}")

    # reference spur at N = 10 only
    if run.divide == loop.N_DIVIDE:
        waves = figures["waves"]
        spur = measure.reference_spur(waves["time"], waves["v(clk0)"], figures["reference"], run.divide,
                                      SPUR_CYCLES, corner.vdd / 2, 0.1 * corner.vdd)
        print(f"{name}: spurs over {spur['start'] * 1e9:.0f} to {spur['stop'] * 1e9:.0f} ns, "
              f"{spur['lower_dbc']:.1f} dBc below and {spur['upper_dbc']:.1f} dBc above the carrier")
        print(f"spur_dbc = {spur['spur_dbc']:.2f}")

    # model from the same start, compared edge by edge
    model = None
    if parameters is not None:
        model = compare_model(name, run, figures["record"], parameters, tag)
    if plot:
        from hq import plots

        plots.lock_transient(figures, corner, run, plot, model, label)
        print(f"{name}: plot written to {plot}")


def preset_part(corner, folder, divide, table):
    """Every band at V_mid, handed on as soon as it is counted, then V_C for divide times the reference."""
    log = logger("preset")
    try:
        rows = loop.middle_table(corner, folder / "tune_bands", log)
    except BaseException as error:
        table.set_exception(error)
        raise
    table.set_result(rows)
    return {"preset": tuned_preset(corner, folder, divide, log, rows)}


def divider_part(corner, folder, divide):
    return {"delay": loop.divider_timing(corner, folder, divide, divide / loop.REFERENCE_PERIOD, logger("divider"))}


def fit_runs(corner, folder, table):
    parameters = fit.fit(corner, folder, log=logger("fit"), middle=table)
    parameters.save(Path(folder) / "parameters.json")
    return {"parameters": parameters}


def fitted_ring(corner, folder, preset, log):
    """Behavioural ring fitted to the tuning points of the preset's band through their pbias, and its supply."""
    rows = loop.ring_points(preset, corner.vdd / 2)
    supplies = []
    biases = loop.converter_bias(corner, folder / "converter", [(band, vc) for band, vc, _ in rows], log, supplies)
    at_preset = [bias for (band, vc, _), bias in zip(rows, biases) if band == preset.band and abs(vc - preset.vc) < 1e-9]
    if not at_preset:
        raise measure.MeasureError("the preset is not among the tuning points")
    ring_vr = [supply for (band, vc, _), supply in zip(rows, supplies) if band == preset.band and abs(vc - preset.vc) < 1e-9][0]
    ring = loop.fit_ring(rows, biases, corner.vdd, corner.vdd - at_preset[0])
    log(f"ring fitted to {len(rows)} tuning points within {ring.residual_pct:.4f} %: {ring.coefficients[0]:.3f} MHz "
        f"at vdd - pbias = {ring.drive:.5f} V, {ring.coefficients[1]:.1f} MHz/V")
    return ring, ring_vr


def settling_part(corner, folder, preset, divider_delay, divide, stop, max_step):
    log = logger("settling")

    # fit the ring to the tuning points through their pbias
    ring, ring_vr = fitted_ring(corner, folder, preset, log)

    # core from the 2 ns step with the behavioural blocks
    log(f"ring supply held at {ring_vr:.4f} V, as in the converter's deck at the preset")
    includes = loop.settling_includes(corner, folder, ring, divider_delay, divide, ring_vr)
    run = loop.run_from_preset(corner, includes, folder, preset, divide, stop, loop.REFERENCE_DELAY, "settle",
                               max_step=max_step, log=log)

    # the fitted ring in the core must run at the tuned frequency
    error = (run.ring_frequency / preset.frequency - 1) * 100
    log(f"behavioural ring at the preset {run.ring_frequency / 1e6:.3f} MHz in the core, "
        f"{preset.frequency / 1e6:.3f} MHz in tuning ({error:+.4f} %)")
    if abs(error) > loop.RING_AGREEMENT:
        raise measure.MeasureError(f"the behavioural ring runs {error:+.3f} % off the tuned frequency at the preset")
    return {"run": run, "ring": ring}


def transistor_part(corner, includes, folder, preset, divide):
    log = logger("transistor")
    start = loop.lock_start(corner, includes, folder, preset, divide, log)

    # reference late, then early, side by side
    offsets = {"reference_late": loop.LOCK_OFFSET, "reference_early": -loop.LOCK_OFFSET}
    with ThreadPoolExecutor(max_workers=len(offsets)) as pool:
        jobs = [pool.submit(loop.lock_run, corner, includes, folder / name, start, divide, delay, name, log=log)
                for name, delay in offsets.items()]
        runs = [job.result() for job in jobs]
    return {"runs": runs, "start": start}


# fractional-N mode

def dtc_part(corner, folder, dtc, deck=None):
    """The DTC's block deck at this corner; the measured DTC is handed on as soon as it is read.

    deck, by hand, is a copy of the block deck to run in place of benches/blocks/hq_dtc.sp.
    """
    from hq import dtc as converter

    log = logger("dtc")
    try:
        if deck is None:
            result = converter.run(corner.name, folder, log)
        else:
            log(f"hq_dtc deck {deck} at {corner.name}")
            text, cpu = spice.run_block(Path(deck).resolve(), folder, corner, name="hq_dtc.sp")
            result = converter.parse(text, corner.name, cpu)
        measured = converter.model_dtc(result)
    except BaseException as error:
        dtc.set_exception(error)
        raise
    dtc.set_result(measured)
    log(f"step {result.step * 1e12:.3f} ps, {result.delays[0] * 1e12:.1f} ps at code 0, range {result.range * 1e9:.4f} ns")
    return {"result": result, "dtc": measured}


def frac_part(corner, includes, folder, name, preset, divider_delay, table, dtc, stop, max_step):
    """Settling run and ten periods on transistors in the fractional-N mode at one channel.

    preset and divider_delay are the integer run's where the channel shares its band and clock; otherwise
    (None) the channel is tuned from the table of every band at V_mid and the divider deck is run at N + 1.
    """
    log = logger(f"frac {name}")
    divide, fraction = frac_loop.CHANNELS[name]
    n_frac = frac.ratio(divide, fraction)
    target = n_frac / loop.REFERENCE_PERIOD
    if preset is None:
        log(f"measuring the converter and ring for {target / 1e6:.3f} MHz")
        preset = loop.tune(corner, folder / "preset", target, log, table.result())
        divider_delay = loop.divider_timing(corner, folder / "divider", divide + 1, target, log)
    channel = frac_loop.channel_preset(preset, n_frac)
    log(f"{frac_loop.label(divide, fraction)}: band {preset.band}, V_C {channel.vc:.6f} V for {target / 1e6:.4f} MHz "
        f"({(channel.vc - preset.vc) * 1e3:+.3f} mV from the preset)")

    # codes and moduli of the accumulator, its gain held at the measured DTC's right gain
    converter = dtc.result()
    gain = frac_loop.held_gain(converter, divide, fraction)
    edges = int(math.ceil(stop / loop.REFERENCE_PERIOD)) + 4
    sequence = frac_loop.sequence(divide, fraction, gain, edges)
    log(f"held gain {round(gain)} ({gain / 256:.3f} codes a VCO period), codes {min(sequence.codes)} to "
        f"{max(sequence.codes)}, moduli {min(sequence.moduli)} to {max(sequence.moduli)}")

    # transistor start beside the settling run, which sets the phase it starts from
    ring, ring_vr = fitted_ring(corner, folder / "settle", preset, log)
    settle_includes = frac_loop.settling_includes(corner, folder / "settle", ring, divider_delay, ring_vr)
    with ThreadPoolExecutor(max_workers=1) as pool:
        locked = pool.submit(frac_loop.lock_start, corner, includes, folder / "transistor", channel, sequence, log)
        start = frac_loop.first_edge(corner, settle_includes, folder / "settle", channel, sequence, max_step)
        error = (start.ring_frequency / target - 1) * 100
        log(f"behavioural ring {start.ring_frequency / 1e6:.4f} MHz in the core at the channel's V_C ({error:+.4f} %)")
        if abs(error) > loop.RING_AGREEMENT:
            raise measure.MeasureError(f"the behavioural ring runs {error:+.3f} % off the channel's frequency")
        settling = frac_loop.run(corner, settle_includes, folder / "settle", start, sequence, -loop.REFERENCE_DELAY,
                                 stop, "settle", log, max_step)
        settled = frac_loop.figures(settling, corner.vdd, sequence, "last")
        lock = locked.result()

    # ten periods on transistors from the settled phase
    offset = settled["mean_error"]
    lock_stop = lock.first_edge + abs(offset) + loop.LOCK_CYCLES * loop.REFERENCE_PERIOD + loop.LOCK_TAIL + 3e-9
    transistor = frac_loop.run(corner, includes, folder / "transistor", lock, sequence, offset, lock_stop, "lock", log,
                               max_step)
    return {"sequence": sequence, "dtc": converter, "settling": settling, "settled": settled, "transistor": transistor,
            "channel": channel}


def report_frac(results, corner, parameters, source):
    """Figures of the mode at each channel and the worst of both."""
    period = loop.REFERENCE_PERIOD
    found = {}
    for name, result in results.items():
        sequence, settling, transistor = result["sequence"], result["settling"], result["transistor"]
        settled = result["settled"]
        held = frac_loop.figures(transistor, corner.vdd, sequence, "first")
        text = frac_loop.label(sequence.divide, sequence.fraction)
        print(f"frac {name}: {text}, gain held at {sequence.gain}, band {settling.preset.band}, "
              f"V_C {settling.preset.vc:.6f} V")
        print(f"frac {name} settling run: behavioural ring, phase generator and divider, DTC, converter, filter, pump "
              f"and PFD from the {source}, {settling.stop * 1e6:.2f} us from a {loop.REFERENCE_DELAY * 1e9:.0f} ns step; "
              f"last ten fb minus refd {' '.join(f'{value * 1e12:.1f}' for value in settled['errors'])} ps, "
              f"clk0 edges a fb period {' '.join(map(str, settled['counts']))} against moduli "
              f"{' '.join(map(str, settled['moduli']))}, ratio {settled['ratio']:.6f}")
        print(f"frac {name} transistor run: every block on transistors, ring from the {loop.ring_origin(corner)}, "
              f"from fb minus refd {settled['mean_error'] * 1e12:+.1f} ps; fb minus refd "
              f"{' '.join(f'{value * 1e12:.1f}' for value in held['record'][:11])} ps, clk0 edges a fb period "
              f"{' '.join(map(str, held['counts']))} against moduli {' '.join(map(str, held['moduli']))}")
        figures = {
            "lock_error_ps": max(settled["lock_error_ps"], held["lock_error_ps"]),
            "count_error": settled["count_error"] + held["count_error"],
            "ratio_error": held["ratio_error"],
            "ratio": held["ratio"],
        }
        print(f"frac {name}: lock error {settled['lock_error_ps']:.2f} ps in the settling run (last ten periods) and "
              f"{held['lock_error_ps']:.2f} ps in the transistor run (edges 1 to 10); count errors "
              f"{settled['count_error']} and {held['count_error']}; ratio from the transistor run's clk0 phase")

        # model from the settling run's start, with the same moduli and DTC
        if parameters is not None:
            record = settled["record"]
            model = frac_loop.model_record(parameters, settling.preset.band, settling.preset.vc, sequence, result["dtc"],
                                           record[0], record.size, settling.ring_frequency)
            slope = measure.start_slope(settling.ring_frequency, sequence.n_frac, period)
            agreement = measure.model_agreement(period, record, model, (slope, slope))
            print(f"frac {name} model: fitted bandwidth {agreement['bandwidth_transistors_hz'] / 1e6:.3f} MHz in the "
                  f"settling run, {agreement['bandwidth_model_hz'] / 1e6:.3f} MHz in the model, bandwidth part "
                  f"{agreement['bandwidth_pct']:.2f} %, edge part {agreement['edge_pct']:.2f} % over {record.size} edges")
            figures["model_error_pct"] = agreement["model_error_pct"]
        for key, value in figures.items():
            print(f"frac_{key}_{name} = {value:.6g}" if isinstance(value, float) else f"frac_{key}_{name} = {value}")
        found[name] = figures

    # worst of both channels, with the run each comes from
    if len(found) == len(frac_loop.CHANNELS):
        print("frac figures, worst of both channels: lock error from both runs, count from both runs, ratio from the "
              "transistor run, model against the settling run")
        worst = max(found, key=lambda name: found[name]["ratio_error"])
        print(f"frac_lock_error_ps = {max(figures['lock_error_ps'] for figures in found.values()):.2f}")
        print(f"frac_count_error = {sum(figures['count_error'] for figures in found.values())}")
        print(f"frac_ratio_error = {found[worst]['ratio_error']:.3e}")
        print(f"frac_ratio = {found[worst]['ratio']:.6f}")
        if all("model_error_pct" in figures for figures in found.values()):
            print(f"frac_model_error_pct = {max(figures['model_error_pct'] for figures in found.values()):.2f}")


class Parts:
    """The bench's parts, each in a thread of its own; their ngspice runs share the gate's slots by rank."""

    def __init__(self, gate):
        self.gate = gate
        self.pool = ThreadPoolExecutor(max_workers=8)
        self.futures, self.walls, self.results, self.failed = {}, {}, {}, []

    def start(self, name, folder, rank, function, *arguments, after=None):
        """Run function(*arguments) as the part name, timed from the moment the future `after` is done."""
        self.gate.claim(folder, name, rank, CHAINS.get(name, 0.0))

        def timed():
            if after is not None:
                after.exception()
            started = time.time()
            try:
                return function(*arguments)
            finally:
                self.walls[name] = time.time() - started

        self.futures[name] = self.pool.submit(timed)

    def collect(self, name):
        """True once the part has ended with a result; a failure is reported and listed."""
        if name in self.results:
            return True
        try:
            self.results[name] = self.futures.pop(name).result()
            return True
        except Exception as error:
            self.failed.append(name)
            print(f"{name} failed: {error}", file=sys.stderr)
            if not isinstance(error, FAILURES):
                traceback.print_exception(error, file=sys.stderr)
            return False

    def finish(self):
        for name in list(self.futures):
            self.collect(name)
        self.pool.shutdown()


def report_settling(result, corner, parameters, source):
    """Figures of the settling run and the model's agreement with it."""
    run = result["run"]
    figures = loop.loop_figures(run.waveform, corner.vdd, run.divide)
    waves = figures["waves"]
    level, hysteresis = corner.vdd / 2, 0.1 * corner.vdd
    output = measure.rising_edges(waves["time"], waves["v(clk0)"], level, hysteresis)
    counts = measure.cycle_counts(output, figures["reference"], SPUR_CYCLES)
    print(f"settling run: behavioural ring, phase generator and divider fitted at {corner.name}, "
          f"converter, filter, pump and PFD from the {source}, {run.stop * 1e6:.2f} us from a "
          f"{run.delay * 1e9:.0f} ns phase step")
    print(f"settling run: mean phase error over the last ten cycles {figures['mean_error_ps']:.1f} ps, "
          f"final V_C {figures['vc_final']:.4f} V, clk0 edges per reference period {' '.join(map(str, counts))}")
    print(f"settle_lock_error_ps = {figures['lock_error_ps']:.2f}")
    print(f"settle_ratio = {figures['ratio']:.5f}")
    print(f"settle_count_error = {measure.count_error(counts, run.divide)}")
    if parameters is not None:
        print("model comparison: the model fitted at this corner against the settling run")
        compare_model("settling run", run, figures["record"], parameters)


def report_transistor(result, corner, source, settling=None):
    """Figures of the two short runs in lock, taken together."""
    runs, (_, _, _, ring, _) = result["runs"], result["start"]
    divide = runs[0].divide
    print(f"transistor runs: every block on transistors, ring from the {source}, N = {divide}, "
          f"{loop.LOCK_CYCLES} reference periods from a start in lock, reference {loop.LOCK_OFFSET * 1e12:.0f} ps "
          f"late and then early")
    if settling is not None:
        behavioural = settling["run"].ring_frequency
        print(f"transistor runs: core ring at the preset {ring / 1e6:.3f} MHz, behavioural ring "
              f"{behavioural / 1e6:.3f} MHz ({(behavioural / ring - 1) * 100:+.3f} %)")
    figures = []
    for run in runs:
        found = loop.lock_figures(run, corner.vdd)
        figures.append(found)
        print(f"transistor run, reference {run.delay * 1e12:+.0f} ps: fb minus ref "
              f"{' '.join(f'{value * 1e12:.1f}' for value in found['record'])} ps, "
              f"clk0 edges per reference period {' '.join(map(str, found['counts']))}, "
              f"ratio {found['ratio']:.5f}, spur {found['spur']['spur_dbc']:.1f} dBc, mean V_C {found['vc_mean']:.6f} V")
    sign = measure.correction_sign([(found["initial_error"], found["vc_mean"]) for found in figures])
    ratio = max((found["ratio"] for found in figures), key=lambda value: abs(value - divide))
    print(f"lock_error_ps = {max(found['lock_error_ps'] for found in figures):.2f}")
    print(f"ratio = {ratio:.5f}")
    print(f"spur_dbc = {max(found['spur']['spur_dbc'] for found in figures):.2f}")
    print(f"count_error = {sum(found['count_error'] for found in figures)}")
    print(f"correction_sign = {sign}")


def two_run_bench(arguments, corner, folder, includes, slots):
    """Settling run and short transistor runs in lock; returns the names of the parts that failed."""
    divide = loop.N_DIVIDE
    gate = fit.RunGate(slots).install()
    parts = Parts(gate)
    table = Future()

    # every band at V_mid first, which the preset, the power part and the fit share
    gate.hold(0, slots)
    parts.start("preset", folder / "preset", 0, preset_part, corner, folder / "preset", divide, table)
    parts.start("divider", folder / "divider", 1, divider_part, corner, folder / "divider", divide)
    integer = not arguments.frac_only
    if corner.name == "tt" and not arguments.no_power and integer:
        parts.start("power", folder / "power", 2, power_run_part, corner, includes, folder / "power", table, after=table)
    if not arguments.no_model:
        parts.start("fit", folder / "fit", 3, fit_runs, corner, folder / "fit", table)

    # the mode's DTC, and the channel that is tuned on its own
    frac_stop = arguments.frac_stop
    fractional = arguments.frac or arguments.frac_only
    if fractional:
        dtc = Future()
        parts.start("dtc", folder / "dtc", 1, dtc_part, corner, folder / "dtc", dtc, arguments.dtc_deck)
        parts.start("frac_n11_99", folder / "frac_n11_99", 2, frac_part, corner, includes, folder / "frac_n11_99",
                    "n11_99", None, None, table, dtc, frac_stop, arguments.max_step, after=table)

    # both runs start from the same preset
    if parts.collect("preset"):
        preset = parts.results["preset"]["preset"]
        if integer:
            parts.start("transistor", folder / "transistor", 1, transistor_part, corner, includes,
                        folder / "transistor", preset, divide)
        if parts.collect("divider"):
            delay = parts.results["divider"]["delay"]
            if integer:
                parts.start("settling", folder / "settle", 1, settling_part, corner, folder / "settle", preset,
                            delay, divide, arguments.stop, arguments.max_step)
            if fractional:
                parts.start("frac_n10_1_256", folder / "frac_n10_1_256", 2, frac_part, corner, includes,
                            folder / "frac_n10_1_256", "n10_1_256", preset, delay, table, dtc, frac_stop,
                            arguments.max_step)
    parts.finish()
    results, failed = parts.results, parts.failed

    # times of every part
    for name in results:
        print(f"{name} part: {gate.cpu[name]:.0f} s CPU in {gate.runs[name]} ngspice runs and {parts.walls[name]:.0f} s wall")
        print(f"{name}_cpu_s = {gate.cpu[name]:.0f}")
    print(f"ngspice: {sum(gate.runs.values())} runs, at most {gate.most} at once, {sum(gate.cpu.values()):.0f} s CPU in all")
    runs = [("settling", results["settling"]["run"])] if "settling" in results else []
    if "power" in results:
        runs.append(("power", results["power"]["run"]))
    for name, run in runs:
        print(f"{name} part: {run.waveform.stem} run {run.cpu:.0f} s CPU, {run.points} time points")
    pair = results.get("transistor", {}).get("runs", [])
    if pair:
        print(f"transistor part: ten-period runs {' and '.join(f'{run.cpu:.0f}' for run in pair)} s CPU, "
              f"{' and '.join(str(run.points) for run in pair)} time points")

    # figures of each run
    parameters = results.get("fit", {}).get("parameters")
    reports = []
    if "settling" in results:
        source = "sign-off netlist" if corner.netlist is not None else "schematic (circuits/)"
        reports.append(("settling", lambda: report_settling(results["settling"], corner, parameters, source)))
    if "transistor" in results:
        reports.append(("transistor", lambda: report_transistor(results["transistor"], corner, loop.ring_origin(corner),
                                                                results.get("settling"))))
    for name, report in reports:
        try:
            report()
        except Exception as error:
            failed.append(f"{name} figures")
            print(f"{name} figures failed: {error}", file=sys.stderr)
            if not isinstance(error, FAILURES):
                traceback.print_exception(error, file=sys.stderr)
    channels = {name: results[f"frac_{name}"] for name in frac_loop.CHANNELS if f"frac_{name}" in results}
    if channels:
        source = "sign-off netlist" if corner.netlist is not None else "schematic (circuits/)"
        try:
            report_frac(channels, corner, parameters, source)
        except Exception as error:
            failed.append("frac figures")
            print(f"frac figures failed: {error}", file=sys.stderr)
            if not isinstance(error, FAILURES):
                traceback.print_exception(error, file=sys.stderr)
    if parameters is None and not arguments.no_model and "fit" not in failed:
        failed.append("model comparison")
    if "power" in results:
        try:
            report_power(results["power"], corner)
        except FAILURES as error:
            failed.append("power figures")
            print(f"power figures failed: {error}", file=sys.stderr)
    return failed


def power_run_part(corner, includes, folder, table):
    return {"run": power_run(corner, includes, folder, logger("power"), table.result())}


def report_power(result, corner):
    power = power_figures(result["run"], corner.vdd)
    print(f"power run: every block on transistors, N = {POWER_DIVIDE}, {power['periods']} reference periods from a "
          f"start in lock, {power['current_ma']:.3f} mA from the core supply, output {power['ratio']:.5f} times "
          f"the reference, phase error within {power['lock_error_ps']:.1f} ps")
    print(f"power_mw = {power['power_mw']:.3f}")


def full_bench(arguments, corner, folder, includes, label, divides, delay, preset):
    """The whole core on transistors for the full run; returns the names of the parts that failed."""
    # list the parts; a start in lock has no phase step to compare
    jobs = {}
    for divide in divides:
        jobs[f"loop N={divide}"] = (loop_part, corner, includes, folder / f"loop_n{divide}", divide, arguments.stop,
                                    arguments.max_step, delay, preset)
    if not (arguments.no_model or arguments.in_lock):
        jobs["fit"] = (fit_part, corner, folder / "fit")
    if corner.name == "tt" and not arguments.no_power:
        jobs["power"] = (power_part, corner, includes, folder / "power")

    # run them side by side, each ngspice run on one thread
    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(max_workers=arguments.jobs or len(jobs), mp_context=context) as pool:
        parts = {name: pool.submit(*job) for name, job in jobs.items()}
        results, failed = {}, []
        for name, future in parts.items():
            try:
                results[name] = future.result()
            except Exception as error:
                failed.append(name)
                print(f"{name} failed: {error}", file=sys.stderr)
                if not isinstance(error, FAILURES):
                    traceback.print_exception(error, file=sys.stderr)

    # figures of every part that ran
    parameters = None
    if "fit" in results:
        parameters = results["fit"]["parameters"]
        print(f"fit: {results['fit']['cpu']:.0f} s CPU and {results['fit']['wall']:.0f} s wall")
        print(f"fit_cpu_s = {results['fit']['cpu']:.0f}")
    for index, divide in enumerate(divides):
        name = f"loop N={divide}"
        if name not in results:
            continue
        try:
            report_loop(name, results[name], corner, parameters, arguments.plot if index == 0 else None, label)
        except Exception as error:
            failed.append(f"{name} figures")
            print(f"{name} figures failed: {error}", file=sys.stderr)
            if not isinstance(error, FAILURES):
                traceback.print_exception(error, file=sys.stderr)
    if "power" in results:
        try:
            power = power_figures(results["power"]["run"], corner.vdd)
            print(f"power: {results['power']['cpu']:.0f} s CPU and {results['power']['wall']:.0f} s wall, "
                  f"{power['current_ma']:.3f} mA from the core supply over {power['periods']} reference periods, "
                  f"output {power['ratio']:.5f} times the reference, phase error within {power['lock_error_ps']:.1f} ps")
            print(f"power_cpu_s = {results['power']['cpu']:.0f}")
            print(f"power_mw = {power['power_mw']:.3f}")
        except FAILURES as error:
            failed.append("power figures")
            print(f"power figures failed: {error}", file=sys.stderr)

    return failed


def main():
    # this job's simulator runs wait behind those of jobs due before it (hq.cores)
    cores.bench_due("loop")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner when run outside sign-off")
    parser.add_argument("--folder", default="build/loop", help="run folder when run outside sign-off")
    parser.add_argument("--stop", type=float, default=STOP, help="length of the settling run, or of the whole run, in seconds")
    parser.add_argument("--divide", type=int, action="append", help="N of a whole run (repeat for more runs; default 10)")
    parser.add_argument("--max-step", type=float, default=loop.MAX_STEP, help="largest time step of the loop runs")
    parser.add_argument("--no-power", action="store_true", help="leave out the power run at N = 12")
    parser.add_argument("--no-model", action="store_true", help="leave out the fit and the model comparison")
    parser.add_argument("--frac", action="store_true", help="add the fractional-N runs")
    parser.add_argument("--frac-only", action="store_true", help="the fractional-N runs without the integer runs "
                                                                 "(settling, transistor, power)")
    parser.add_argument("--dtc-deck", help="by hand: a copy of the DTC's block deck to run in place of benches/blocks/hq_dtc.sp")
    parser.add_argument("--frac-stop", type=float, default=frac_loop.SETTLE_STOP,
                        help="length of the fractional-N settling runs in seconds")
    parser.add_argument("--jobs", type=int, help=f"ngspice runs at once (default {SLOTS}), or with --full parts run at once "
                                                 "(default every part)")
    parser.add_argument("--preset", help="band and V_C to start the whole run from, as 3,0.6025, in place of tuning")
    parser.add_argument("--in-lock", action="store_true", help="start the whole run with the reference on the first fb edge")
    parser.add_argument("--full", action="store_true", help="run the whole core from the phase step in place of the two runs")
    parser.add_argument("--pilot", action="store_true", help="time a 100 ns run of the whole deck and stop")
    parser.add_argument("--plot", help="write a lock-transient PNG of the first loop run here")
    arguments = parser.parse_args()

    started = begin()
    folder = Path(os.environ.get("SIGNOFF_DIR", arguments.folder)).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = spice.corner_from_environment(folder, arguments.corner)
    includes = spice.cell_includes(corner)
    label = f"benches/loop.py{' --full' if arguments.full else ''} --corner {corner.name}, started {datetime.now():%Y-%m-%d %H:%M}"
    divides = arguments.divide or [loop.N_DIVIDE]
    delay = 0.0 if arguments.in_lock else loop.REFERENCE_DELAY
    preset = None
    if arguments.preset:
        band, vc = arguments.preset.split(",")
        preset = loop.Preset(int(band), float(vc), float("nan"), [])
    print(f"loop bench at {corner.name}: {corner.vdd} V, {corner.temp} C, run folder {folder}", flush=True)

    # a pilot is one short loop run
    if arguments.pilot:
        result = loop_part(corner, includes, folder / "pilot", divides[0], PILOT, arguments.max_step, delay, preset)
        print(f"pilot_cpu_s = {result['run'].cpu:.1f}")
        print(f"pilot_points = {result['run'].points}")
        return 0

    # the two-run form is the bench; the whole run is asked for by name
    if arguments.full:
        failed = full_bench(arguments, corner, folder, includes, label, divides, delay, preset)
    else:
        failed = two_run_bench(arguments, corner, folder, includes, arguments.jobs or SLOTS)

    cpu, wall = spent(started)
    print(f"bench: {cpu:.0f} s CPU in all, {wall:.0f} s wall")
    print(f"wall_s = {wall:.0f}")
    if failed:
        print(f"loop bench failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FAILURES as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
