"""Closed-loop decks of the whole core"""

import math
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hq import cores, frac, measure, spice
from hq.spice import subcircuit_names
from hq.tuning import ring_source as ring_origin

REFERENCE_PERIOD = 20e-9
# CPU seconds for each nanosecond of a loop deck, by which its runs are ranked for a core (hq.cores): the
# whole core on transistors and the settling deck with the behavioural ring, at tt (loop CPU note)
CORE_CPU_PER_NS = 2.0
BEHAVIOURAL_CPU_PER_NS = 0.4
TARGET = 500e6
N_DIVIDE = 10
REFERENCE_DELAY = 2e-9
# the pump (and with it the PFD) is enabled this long before the first fb edge
PUMP_LEAD = 2e-9
EDGE = 100e-12
CLOCK_LOAD = "100f"
PRESET_STEPS = 4
# A 40 ps step moved the settled phase error by tens of ps and the spur by several dB against 5 ps runs.
MAX_STEP = 20e-12

# behavioural ring, phase generator and divider of the settling run
SETTLING = Path(__file__).resolve().parent.parent / "benches" / "behavioural" / "settling"
BEHAVIOURAL = ["hq_cco", "hq_phase_gen", "hq_divider"]
TRANSISTOR_LEAVES = ["hq_vi", "hq_pfd", "hq_cp", "hq_lf", "hq_dtc"]
RING_SWING = 0.8
DIVIDER_EDGE = 50e-12
# the ring must follow one curve of frequency against pbias across the bands it is fitted on, and the
# fitted ring in the core must run at the tuned frequency at the preset
RING_RESIDUAL = 0.1
RING_AGREEMENT = 0.1

# short runs in lock: the reference this far late and then early, for this many reference periods
LOCK_OFFSET = 50e-12
LOCK_CYCLES = 10
LOCK_TAIL = 2.5e-9

# supply step: recovery band around the level that the record ends at, the records that set each level, and
# the records over which the drift is fitted, which must stay within SUPPLY_DRIFT a reference period before the step
SUPPLY_BAND = 10e-12
SUPPLY_EDGES = 5
DRIFT_EDGES = 10
SUPPLY_DRIFT = 0.05e-12

# short runs that find the lock point: fb edges passed over after the pump starts, and the largest frequency
# error over the rest for a run that counts as in lock
PROBE_SKIP = 2
PROBE_ERROR = 1e-3
# the first-edge run's reference edge, this long before its end
PROBE_LEAD = 8e-9

# The PFD sees the reference through the DTC, so every phase error is fb against refd.
REFERENCE_WAVE = "v(xcore.refd)"
LOOP_WAVES = [REFERENCE_WAVE, "v(fb)", "v(clk0)", "v(xcore.vc)"]
POWER_WAVES = [REFERENCE_WAVE, "v(fb)", "v(clk0)", "i(vdd_core)"]
DTC_BITS = 8


@dataclass
class Preset:
    band: int
    vc: float
    frequency: float
    table: list


@dataclass
class Run:
    """One transistor run from a preset: where it started and what it cost."""

    preset: Preset
    divide: int
    first_edge: float
    ring_frequency: float
    reference_start: float
    pump_on: float
    stop: float
    waveform: Path
    cpu: float
    points: int | None
    delay: float = REFERENCE_DELAY


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def static_inputs(vdd, levels):
    """Static logic inputs as supplies behind a 1 kOhm driver resistance."""
    lines = []
    for name, level in levels.items():
        lines.append(f"V{name} {name}_src 0 {vdd if level else 0}")
        lines.append(f"R{name} {name}_src {name} 1k")
    return lines


def pump_enable(vdd, pump_on):
    """pump_en low from the start, rising at pump_on unless that is None, behind 1 kOhm."""
    if pump_on is None:
        source = "Vpump_en pump_en_src 0 0"
    else:
        source = f"Vpump_en pump_en_src 0 PWL(0 0 {pump_on:.6g} 0 {pump_on + EDGE:.6g} {vdd})"
    return [source, "Rpump_en pump_en_src pump_en 1k"]


def middle_table(corner, folder, log=print):
    """Every band's frequency at V_mid, as the band search counts it, in two runs side by side."""
    from hq.tuning import measure_frequencies

    vmid = corner.vdd / 2
    points = [(band, vmid) for band in range(8)]
    halves = [points[:4], points[4:]]
    with ThreadPoolExecutor(max_workers=len(halves)) as pool:
        jobs = [pool.submit(measure_frequencies, corner, Path(folder) / f"half{index}", half, log, 1)
                for index, half in enumerate(halves)]
        return [row for job in jobs for row in job.result()]


def tune(corner, folder, target=TARGET, log=print, table=None):
    """Band whose frequency at V_mid is nearest the target, then V_C for the target.

    table holds every band at V_mid when it has been counted already; otherwise it is counted here.
    """
    from hq.tuning import measure_frequencies

    vmid = corner.vdd / 2
    folder = Path(folder)

    # count every band at V_mid, as the band search does
    if table is None:
        table = middle_table(corner, folder / "tune_bands", log)
    found = [(band, vc) for band, vc, _ in table]
    if sorted(band for band, _ in found) != list(range(8)) or any(not math.isclose(vc, vmid, abs_tol=1e-9) for _, vc in found):
        raise measure.MeasureError(f"the band table holds {found}, not every band at V_mid")
    table = list(table)
    chosen, _, frequency = min(table, key=lambda row: abs(row[2] - target))
    log(f"band {chosen} chosen, {frequency / 1e6:.1f} MHz at V_mid")

    # secant steps on V_C within the chosen band
    low, high = (vmid, frequency), None
    second = vmid + (0.1 if frequency < target else -0.1)
    for step in range(PRESET_STEPS):
        vc = second if high is None else low[0] + (target - low[1]) * (high[0] - low[0]) / (high[1] - low[1])
        vc = float(np.clip(vc, 0.05, corner.vdd - 0.05))
        [(_, _, frequency)] = measure_frequencies(corner, folder / f"tune_vc{step}", [(chosen, vc)], log)
        table.append((chosen, vc, frequency))
        log(f"V_C {vc:.4f} V gives {frequency / 1e6:.2f} MHz")
        if high is not None:
            low = high
        high = (vc, frequency)
        if abs(frequency - target) < 0.002 * target:
            break
    return Preset(chosen, high[0], high[1], table)


def loop_deck(corner, includes, preset, stop, reference_start, waveform, divide=N_DIVIDE, pump_on=None,
              waves=LOOP_WAVES, max_step=MAX_STEP, supply=None, code=frac.IDLE_CODE, controls=None):
    """The whole core from a preset band and V_C, with the reference starting at reference_start.

    pump_en rises at pump_on; with None it stays low, and the PFD is held cleared.
    The core has a supply of its own (vdd_core), so its current leaves out the bench's kit cells.
    supply, when given, is the value of that source (a PWL for a supply step); the bench's cells stay at vdd.
    The DTC code is static at code. controls maps an input node (d0 to d2, dtc0 to dtc7) to the lines that
    drive it in place of its static source.
    """
    vdd = corner.vdd
    band_bits = bits(preset.band, 3)
    divide_bits = bits(divide - 8, 3)
    inputs = {
        "b0": band_bits[0], "b1": band_bits[1], "b2": band_bits[2],
        "d0": divide_bits[0], "d1": divide_bits[1], "d2": divide_bits[2],
        **{f"dtc{bit}": level for bit, level in enumerate(bits(code, DTC_BITS))},
        "bias_en": 1, "force0": 0, "force1": 0, "gate_en": 1,
    }
    controls = controls or {}
    unknown = set(controls) - set(inputs)
    if unknown:
        raise ValueError(f"no core input named {', '.join(sorted(unknown))}")
    driven = [line for node in controls for line in controls[node]]
    inputs = {name: level for name, level in inputs.items() if name not in controls}
    codes = " ".join(f"dtc{bit}" for bit in range(DTC_BITS))
    half = REFERENCE_PERIOD / 2 - EDGE
    names = " ".join(waves)
    lines = [
        "* hadal-quad closed loop",
        f".include {corner.header}",
        *includes,
        f"Vdd vdd 0 {vdd}",
        f"Vdd_core vdd_core 0 {supply or vdd}",
        f"Vref ref_src 0 PULSE(0 {vdd} {reference_start:.6g} {EDGE} {EDGE} {half:.6g} {REFERENCE_PERIOD})",
        "Xref_buffer ref ref_src vdd 0 sg13g2_buf_2",
        *static_inputs(vdd, inputs),
        *driven,
        *pump_enable(vdd, pump_on),
        f"Xcore ref b0 b1 b2 d0 d1 d2 bias_en force0 force1 pump_en gate_en {codes} clk0 clk90 clk180 clk270 fb dn bb "
        "vdd_core 0 hq_core",
        *[f"Cload_{clock} {clock} 0 {CLOCK_LOAD}" for clock in ["clk0", "clk90", "clk180", "clk270"]],
        "Xfb_load fb_load fb vdd 0 sg13g2_inv_1",
        "Xdn_load dn_load dn vdd 0 sg13g2_inv_1",
        "Xbb_load bb_load bb vdd 0 sg13g2_inv_1",
        f".ic v(xcore.vc)={preset.vc:.5f} v(xcore.vint)={preset.vc:.5f} v(xcore.p1)=0 v(xcore.n1)=0.8",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"save {names}",
        f"tran 5p {stop:.6g} 0 {max_step:.3g}",
        f"wrdata {waveform} {names}",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def expected_cpu(includes, stop):
    """Rough CPU time of a loop deck run for stop seconds, from its cost per nanosecond."""
    behavioural = any("behavioural" in str(line) for line in includes)
    return stop * 1e9 * (BEHAVIOURAL_CPU_PER_NS if behavioural else CORE_CPU_PER_NS)


def first_feedback_edge(corner, includes, preset, folder, divide=N_DIVIDE, max_step=MAX_STEP, after=5e-9, stop=70e-9,
                        code=frac.IDLE_CODE, controls=None):
    """First usable fb edge from the preset with the pump off, the reference path's delay and the ring frequency.

    The fb edge is the first that the divider follows with a full count, and the ring frequency is taken
    from clk0 after `after`. One reference edge PROBE_LEAD before the end times the path from the reference
    source to the PFD (the buffer, then the DTC at code); it reaches a PFD that pump_en holds cleared.
    controls are as in loop_deck, and must hold the values that the run from this edge starts with.
    """
    # The probe edge comes after the fb edge that is used. The bang-bang flop clocked by refd loads fb, and
    # an earlier edge moved the divider's first count after power-up (a run started from the edge found
    # then met fb 5 ns away from where it was found).
    name, probe = f"loop_start_n{divide}", stop - PROBE_LEAD
    deck = loop_deck(corner, includes, preset, stop, probe, f"{name}.txt", divide, max_step=max_step, code=code,
                     controls=controls)
    with cores.expect(expected_cpu(includes, stop)):
        spice.run((f"{name}.sp", deck), folder)
    waves = measure.read_wrdata(Path(folder) / f"{name}.txt", LOOP_WAVES)
    level, hysteresis = corner.vdd / 2, 0.1 * corner.vdd
    edges = measure.rising_edges(waves["time"], waves["v(fb)"], level, hysteresis)
    edges = edges[edges > after]
    reference = measure.rising_edges(waves["time"], waves[REFERENCE_WAVE], level, hysteresis)
    if reference.size == 0:
        raise measure.MeasureError("no reference edge in the first-edge run")
    output = measure.rising_edges(waves["time"], waves["v(clk0)"], level, hysteresis)
    output = output[output > after]
    if output.size < 10:
        raise measure.MeasureError(f"{output.size} clk0 edges in the first-edge run after {after * 1e9:.0f} ns, need 10")
    first = first_full_count(edges, output, divide)
    if first > probe:
        raise measure.MeasureError(f"the first full-count fb edge at {first * 1e9:.2f} ns comes after the probe edge")
    return first, float(reference[0] - probe - EDGE / 2), float(1 / measure.mean_period(output))


def first_full_count(feedback, output, divide):
    """First fb edge that the divider follows with a count of exactly `divide` output cycles.

    The divider can count short once after power-up (8 cycles at N = 10 at ff_cold), which would add
    a phase step of its own to the one the bench sets, so the edges before it are passed over.
    """
    for start, stop in zip(feedback, feedback[1:]):
        if np.count_nonzero((output > start) & (output <= stop)) == divide:
            return float(start)
    raise measure.MeasureError(f"no fb edge followed by {divide} clk0 cycles in the first-edge run")


def run_from_preset(corner, includes, folder, preset, divide, stop, delay, name, waves=LOOP_WAVES, max_step=MAX_STEP,
                    log=print, supply=None):
    """Run the whole core from a preset, the buffered reference rising `delay` after the first fb edge.

    The pump (with the PFD) is enabled PUMP_LEAD before that fb edge, so the PFD starts cleared.
    supply is the core's supply source of the run, as in loop_deck; the first-edge run keeps vdd.
    """
    first, buffer, ring = first_feedback_edge(corner, includes, preset, folder, divide, max_step)
    start, pump_on = first + delay - EDGE / 2 - buffer, first - PUMP_LEAD
    log(f"first fb edge at {first * 1e9:.3f} ns, reference path to the PFD {buffer * 1e12:.0f} ps, "
        f"reference source starts at {start * 1e9:.3f} ns, pump enabled at {pump_on * 1e9:.3f} ns, "
        f"ring at {ring / 1e6:.3f} MHz with the pump off")

    deck = loop_deck(corner, includes, preset, stop, start, f"{name}.txt", divide, pump_on, waves, max_step, supply)
    log(f"running the whole core at N = {divide} for {stop * 1e6:.2f} us")
    with cores.expect(expected_cpu(includes, stop)):
        text, cpu = spice.run((f"{name}.sp", deck), folder)
    points = transient_points(text)
    log(f"{name} run: {cpu:.0f} s CPU, {points} time points")
    return Run(preset, divide, first, ring, start, pump_on, stop, Path(folder) / f"{name}.txt", cpu, points, delay)


def closed_loop(corner, includes, folder, stop, divide=N_DIVIDE, target=None, log=print):
    """Tune for divide times the reference, then run the whole core from a phase step into loop.txt."""
    target = target or divide / REFERENCE_PERIOD
    log(f"measuring the converter and ring for {target / 1e6:.0f} MHz")
    preset = tune(corner, folder, target, log)
    log(f"preset: band {preset.band}, V_C {preset.vc:.4f} V, {preset.frequency / 1e6:.2f} MHz")
    return run_from_preset(corner, includes, folder, preset, divide, stop, REFERENCE_DELAY, "loop", log=log)


def transient_points(log):
    """Time points of the transient, accepted and rejected, as ngspice's rusage reports them."""
    for line in log.splitlines():
        if "Transient timepoints" in line or "tranpoints" in line.lower():
            try:
                return int(float(line.split("=")[-1]))
            except ValueError:
                continue
    return None


def loop_figures(waveform, vdd, divide=N_DIVIDE, cycles=10):
    """Lock error, frequency ratio, phase record and final V_C of a loop run."""
    waves = measure.read_wrdata(waveform, LOOP_WAVES)
    time = waves["time"]
    level, hysteresis = vdd / 2, 0.1 * vdd
    reference = measure.rising_edges(time, waves[REFERENCE_WAVE], level, hysteresis)
    feedback = measure.rising_edges(time, waves["v(fb)"], level, hysteresis)
    output = measure.rising_edges(time, waves["v(clk0)"], level, hysteresis)
    errors = measure.phase_errors(reference, feedback, cycles)
    return {
        "lock_error_ps": float(np.max(np.abs(errors))) * 1e12,
        "mean_error_ps": float(np.mean(errors)) * 1e12,
        "ratio": measure.frequency_ratio(output, reference, cycles),
        "vc_final": float(waves["v(xcore.vc)"][-1]),
        "reference": reference,
        "feedback": feedback,
        "record": measure.phase_record(reference, feedback),
        "waves": waves,
    }


def model_record(parameters, band, vc, divide, step, edges, ring_frequency=None):
    """Phase record of the model started as a transistor run is: same band, V_C, step and pump timing.

    step is the first fb minus ref time of the transistor run (negative with the reference late).
    With ring_frequency, every ring frequency of the model is scaled so that it starts at that frequency.
    """
    from hq.model import Loop

    # The core's ring runs a few tenths of a percent off the block bench's at the same V_C. Start the
    # model at the core's frequency, or the step fit reads that offset as a bandwidth difference.
    if ring_frequency is not None:
        parameters = parameters.scaled(ring_frequency / parameters.ring_frequency(band, vc))

    def fresh():
        model = Loop(parameters, divide=divide, band=band, vc=vc)
        model.set_inputs(pump_en=0, vc_force=0, bias_en=1)
        return model

    # find the model's first fb edge with the pump off
    probe, first = fresh(), None
    while first is None:
        time = probe.next_event()
        if time > 1e-6:
            raise measure.MeasureError("the model gives no fb edge within 1 us of its start")
        first = next((when for when, signal, level in probe.advance(time) if signal == "fb" and level), None)

    # rerun with the pump on PUMP_LEAD before that edge and the reference step behind it
    model, feedback = fresh(), []

    def keep(events):
        feedback.extend(when for when, signal, level in events if signal == "fb" and level)

    keep(model.advance(first - PUMP_LEAD))
    keep(model.set_inputs(pump_en=1))
    reference = first - step + REFERENCE_PERIOD * np.arange(edges)
    for edge in reference:
        keep(model.advance(edge))
        keep(model.reference_rise())
    keep(model.advance(reference[-1] + REFERENCE_PERIOD / 2))
    return measure.phase_record(reference, np.array(feedback))


def phase_drift(record):
    """Least-squares slope of a phase record, in seconds a reference edge."""
    record = np.asarray(record, dtype=float)
    if record.size < 3:
        raise measure.MeasureError(f"a drift needs three records or more, got {record.size}")
    return float(np.polyfit(np.arange(record.size), record, 1)[0])


def supply_figures(reference, record, step, band=SUPPLY_BAND, edges=SUPPLY_EDGES, drift_edges=DRIFT_EDGES, strict=True):
    """Phase hit and recovery of a run in lock whose supply steps at `step`.

    record holds fb minus ref at each reference edge. The level before the step is the mean of the last
    `edges` records before it, and the level after is the mean of the last `edges` records of the run. Each
    drift is the slope over `drift_edges` records at the same end. The hit is the largest departure from the
    level before. The fb path's delay moves with the supply, so the recovery is counted against the level
    after: it is the time from the step to the first reference edge from which every record lies within
    band of that level, and at least `edges` of them must follow. Without strict, a run that does not
    recover gives a recovery of None in place of an error.
    """
    reference = np.asarray(reference, dtype=float)
    record = np.asarray(record, dtype=float)
    if reference.shape != record.shape:
        raise measure.MeasureError("the phase record and the reference edges differ in length")
    before, after = record[reference < step], record[reference >= step]
    times = reference[reference >= step]
    if before.size < max(edges, drift_edges):
        raise measure.MeasureError(f"{before.size} reference edges before the supply step, need {max(edges, drift_edges)}")
    if after.size < max(edges, drift_edges) + 1:
        raise measure.MeasureError(f"{after.size} reference edges after the supply step, need {max(edges, drift_edges) + 1}")
    level = float(np.mean(before[-edges:]))
    final = float(np.mean(after[-edges:]))

    # largest departure from the level before, then the return to the level after
    hit = int(np.argmax(np.abs(after - level)))
    outside = np.flatnonzero(np.abs(after - final) > band)
    if outside.size == 0:
        recovered = 0
    elif after.size - 1 - outside[-1] < edges:
        if strict:
            raise measure.MeasureError(f"the phase error is within {band * 1e12:.0f} ps of its final level for only "
                                       f"{after.size - 1 - outside[-1]} reference edges at the end of the run, need {edges}")
        recovered = None
    else:
        recovered = int(outside[-1]) + 1
    return {
        "level": level,
        "drift": phase_drift(before[-drift_edges:]),
        "hit": float(after[hit] - level),
        "hit_time": float(times[hit] - step),
        "final": final,
        "final_drift": phase_drift(after[-drift_edges:]),
        "recovery": None if recovered is None else float(times[recovered] - step),
    }


def lock_point(time, vc, reference, feedback, gain, divide, skip=PROBE_SKIP, edges=SUPPLY_EDGES):
    """V_C and phase error that the core holds in lock, from a short run in lock.

    The ring frequency over the fb edges after the first `skip` is taken against the mean V_C over the
    same window, and V_C is moved by the frequency error over the tuning gain. In lock the ring runs a few
    hundredths of a percent faster than with the pump off at the same mean V_C, so a start at the
    pump-off V_C would leave a slow drift that lasts microseconds. The phase error is the mean of the last
    `edges` records.
    """
    reference = np.asarray(reference, dtype=float)
    record = measure.phase_record(reference, feedback)
    window = (reference + record)[skip:]
    if window.size < 4 or record.size < edges:
        raise measure.MeasureError(f"{record.size} reference edges in the run in lock, need {max(skip + 4, edges)}")
    target = divide / REFERENCE_PERIOD
    frequency = divide * (window.size - 1) / (window[-1] - window[0])
    if abs(frequency / target - 1) > PROBE_ERROR:
        raise measure.MeasureError(f"the ring runs at {frequency / 1e6:.3f} MHz over the run in lock, "
                                   f"more than {PROBE_ERROR * 100:.1f} % off {target / 1e6:.0f} MHz")
    mean = measure.window_average(time, vc, window[0], window[-1])
    return {
        "vc": mean - (frequency - target) / gain,
        "mean_vc": mean,
        "frequency": frequency,
        "phase": float(np.mean(record[-edges:])),
        "record": record,
    }


# behavioural blocks of the settling run

@dataclass
class RingFit:
    """Quadratic of ring frequency (MHz) against vdd - pbias, about the preset's own drive."""

    drive: float
    coefficients: list
    residual_pct: float
    rows: list

    def frequency(self, drive):
        offset = drive - self.drive
        return 1e6 * (self.coefficients[0] + self.coefficients[1] * offset + self.coefficients[2] * offset**2)


def converter_bias(corner, folder, points, log=print, ring_supplies=None):
    """pbias at each (band, vc) point, from the converter's own deck with the transistor ring, one point at a time.

    ring_supplies, where given, gains the ring supply vr that each run held, which sets the converter's master drain.
    """
    from hq import tuning

    rows = tuning.converter_transfer(corner, folder, points, log=log, workers=1)
    biases = []
    for (band, vc), row in zip(points, rows):
        bias = row["pbias"]
        if not 0 < bias < corner.vdd:
            raise measure.MeasureError(f"converter run gave pbias {bias} V at band {band}, {vc} V")
        biases.append(bias)
        if ring_supplies is not None:
            if row["ring_vr"] is None or not 0 < row["ring_vr"] < corner.vdd:
                raise measure.MeasureError(f"converter run gave ring supply {row['ring_vr']} V at band {band}, {vc} V")
            ring_supplies.append(row["ring_vr"])
    log(f"  converter at {len(points)} points: "
        + ", ".join(f"b{band} {vc:.4f} V pbias {bias:.5f} V" for (band, vc), bias in zip(points, biases)))
    return biases


def ring_points(preset, vmid):
    """Tuning points of the chosen band, and its neighbours at V_mid."""
    return [(band, vc, frequency) for band, vc, frequency in preset.table
            if band == preset.band or (abs(band - preset.band) == 1 and math.isclose(vc, vmid, abs_tol=1e-9))]


def fit_ring(rows, biases, vdd, drive=None):
    """Quadratic of frequency against vdd - pbias through the tuning points.

    The ring sees only pbias, so points of every band must lie on the one curve.
    """
    if len(rows) != len(biases) or len(rows) < 3:
        raise measure.MeasureError(f"a ring fit needs three points or more with pbias, got {len(rows)} and {len(biases)}")
    drives = vdd - np.asarray(biases, dtype=float)
    frequencies = np.array([frequency for _, _, frequency in rows], dtype=float) / 1e6
    if not (np.all(np.isfinite(drives)) and np.all(np.isfinite(frequencies))):
        raise measure.MeasureError("a ring point is not finite")
    if np.unique(np.round(drives, 6)).size < 3:
        raise measure.MeasureError("a ring fit needs three distinct pbias levels")
    drive = float(np.median(drives)) if drive is None else drive
    curve = np.polyfit(drives - drive, frequencies, 2)
    residual = float(np.max(np.abs(np.polyval(curve, drives - drive) / frequencies - 1)) * 100)
    if residual > RING_RESIDUAL:
        raise measure.MeasureError(f"ring points lie up to {residual:.3f} % off one curve against pbias")
    if curve[1] <= 0:
        raise measure.MeasureError("the fitted ring slows as pbias falls")
    table = [(band, vc, frequency, bias) for (band, vc, frequency), bias in zip(rows, biases)]
    return RingFit(drive, [float(curve[2]), float(curve[1]), float(curve[0])], residual, table)


def divider_timing(corner, folder, divide, frequency, log=print):
    """Ratio check and fb delay of the divider's own deck at one N and clock frequency."""
    parameters = {"frequency": frequency, "settle": 2, "periods": 1, "n_low": divide, "n_high": divide}
    text, cpu = spice.run_block("hq_divider", folder, corner, parameters)
    rows = [row for row in spice.values(text, "divide") if round(row.get("n", -1)) == divide]
    if len(rows) != 1:
        raise measure.MeasureError(f"divider deck gave {len(rows)} lines for N = {divide}")
    row = rows[0]
    if not all(math.isfinite(row.get(key, math.nan)) for key in ("worst_ratio_error", "delay_s", "period_s")):
        raise measure.MeasureError(f"divider deck line lacks a figure: {row}")
    if row["worst_ratio_error"] > 0.01:
        raise measure.MeasureError(f"divider deck divides by {divide} +/- {row['worst_ratio_error']:.3f}")
    if not 0 < row["delay_s"] < row["period_s"]:
        raise measure.MeasureError(f"divider delay {row['delay_s']} s is outside one clock period")
    log(f"  divider at {frequency / 1e6:.0f} MHz: N = {divide}, fb {row['delay_s'] * 1e12:.0f} ps after the clock "
        f"({cpu:.0f} s CPU)")
    return row["delay_s"]


def without_subcircuits(text, names):
    """Netlist text with the named subcircuit definitions taken out."""
    kept, skipping = [], False
    for line in text.splitlines():
        fields = line.split()
        if not skipping and len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1].lower() in names:
            skipping = True
            continue
        if skipping:
            if fields and fields[0].lower() == ".ends":
                skipping = False
            continue
        kept.append(line)
    if skipping:
        raise spice.SimulationError("a subcircuit in the sign-off netlist has no .ends")
    return "\n".join(kept) + "\n"


def ring_source():
    """Width and length (as .param values) and units of the ring's current source in circuits/hq_cco.sp."""
    path = spice.CIRCUITS / "hq_cco.sp"
    size = spice.device_sizes(path).get(("hq_cco", "xmsrc"))
    if size is None:
        raise spice.SimulationError(f"{path} has no XMsrc in hq_cco")
    width, length, units = size
    return f"{width:g}u", f"{length:g}u", units


def transistor_leaf(corner, leaf):
    """A leaf's netlist by hand: from the folder named by HQ_EXTRACTED where it holds one, as in every other deck."""
    if corner.netlist is None and os.environ.get("HQ_EXTRACTED"):
        extracted = Path(os.environ["HQ_EXTRACTED"]) / f"{leaf}.spice"
        if extracted.is_file():
            return extracted.resolve()
    return spice.CIRCUITS / f"{leaf}.sp"


def settling_includes(corner, folder, ring, divider_delay, divide=N_DIVIDE, ring_vr=None, divider=None):
    """Parameters and includes of the core with the fitted behavioural ring, phase generator and divider.

    Converter, filter, pump, PFD and DTC stay on transistors: from the sign-off netlist when there is one,
    otherwise from circuits/. divider, where given, is the file of the divider's stand-in.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [
        f".param ring_f0={ring.coefficients[0]:.9g} ring_f1={ring.coefficients[1]:.9g} ring_f2={ring.coefficients[2]:.9g}",
        f".param ring_drive={ring.drive:.9g} ring_swing={RING_SWING} ring_vr={corner.vdd / 2 if ring_vr is None else ring_vr:.6g}",
        ".param ring_source_w={} ring_source_l={} ring_source_m={}".format(*ring_source()),
        f".param divider_ratio={divide} divider_delay={divider_delay - DIVIDER_EDGE / 2:.6g} divider_edge={DIVIDER_EDGE:.3g}",
        f".include {spice.STDCELLS}",
    ]
    leaves = list(TRANSISTOR_LEAVES)
    if corner.netlist is not None:
        text = without_subcircuits(Path(corner.netlist).read_text(), set(BEHAVIOURAL))
        (folder / "transistor_cells.spice").write_text(text)
        lines.append(f".include {folder / 'transistor_cells.spice'}")
        leaves = [leaf for leaf in leaves if leaf not in subcircuit_names(text)]
    lines += [f".include {transistor_leaf(corner, leaf)}" for leaf in leaves]
    stand_ins = {cell: SETTLING / f"{cell}.sp" for cell in BEHAVIOURAL}
    if divider is not None:
        stand_ins["hq_divider"] = Path(divider)
    lines += [f".include {stand_ins[cell]}" for cell in BEHAVIOURAL]
    lines.append(f".include {spice.CIRCUITS / 'hq_core.sp'}")
    return lines


# short transistor runs in lock

def tuning_gain(preset):
    """df/dV_C of the chosen band at the preset, from the two tuning points nearest it."""
    points = sorted({(vc, frequency) for band, vc, frequency in preset.table if band == preset.band},
                    key=lambda point: abs(point[0] - preset.vc))
    if len(points) < 2 or math.isclose(points[0][0], points[1][0], abs_tol=1e-6):
        raise measure.MeasureError(f"tuning holds fewer than two V_C points in band {preset.band}")
    (first_vc, first_frequency), (second_vc, second_frequency) = points[:2]
    gain = (second_frequency - first_frequency) / (second_vc - first_vc)
    if not gain > 0:
        raise measure.MeasureError(f"band {preset.band} does not speed up with V_C in the tuning points")
    return gain


def lock_start(corner, includes, folder, preset, divide, log=print, scaled=False):
    """Preset with V_C moved so that the core's own ring runs at divide times the reference.

    The core's ring runs a few tenths of a percent off the tuning deck's at the same V_C, which a start
    in lock would carry as a phase drift of tens of ps a reference period. V_C is moved by that error
    over the tuning gain, and the first-edge run is made again at the new V_C.

    With scaled, the second run is left out: the first fb edge at the new V_C is the preset's own, moved
    by the ratio of the two ring frequencies. That puts it within a few ps of the edge that the second
    run finds, which serves a run that only has to start near lock.
    """
    folder = Path(folder)
    target = divide / REFERENCE_PERIOD
    found, buffer, ring = first_feedback_edge(corner, includes, preset, folder / "preset", divide)
    gain = tuning_gain(preset)
    vc = preset.vc + (target - ring) / gain
    corrected = Preset(preset.band, vc, target, preset.table)
    if scaled:
        first, moved = found * ring / target, target
        log(f"core ring at {ring / 1e6:.3f} MHz from V_C {preset.vc:.5f} V; moved by {(vc - preset.vc) * 1e3:.3f} mV "
            f"at {gain / 1e9:.3f} MHz/mV, its first fb edge {found * 1e9:.3f} ns is taken to {first * 1e9:.3f} ns")
        return corrected, first, buffer, ring, moved
    first, buffer, moved = first_feedback_edge(corner, includes, corrected, folder / "corrected", divide)
    log(f"core ring at {ring / 1e6:.3f} MHz from V_C {preset.vc:.5f} V; moved by {(vc - preset.vc) * 1e3:.3f} mV "
        f"at {gain / 1e9:.3f} MHz/mV it runs at {moved / 1e6:.3f} MHz")
    return corrected, first, buffer, ring, moved


def lock_run(corner, includes, folder, start, divide, delay, name, waves=LOOP_WAVES, cycles=LOCK_CYCLES, log=print,
             stop=None, supply=None, max_step=MAX_STEP):
    """Whole core from a corrected start, the buffered reference `delay` after the first fb edge.

    stop, when given, ends the run in place of `cycles` reference periods; supply is as in loop_deck.
    """
    preset, first, buffer, ring, moved = start
    reference = first + delay - EDGE / 2 - buffer
    pump_on = first - PUMP_LEAD
    length = f"{cycles} reference periods" if stop is None else f"{stop * 1e9:.0f} ns"
    if stop is None:
        stop = first + delay + cycles * REFERENCE_PERIOD + LOCK_TAIL
    deck = loop_deck(corner, includes, preset, stop, reference, f"{name}.txt", divide, pump_on, waves, max_step, supply)
    log(f"running the whole core at N = {divide} for {length}, reference {delay * 1e12:+.0f} ps "
        f"from the first fb edge at {first * 1e9:.3f} ns")
    with cores.expect(expected_cpu(includes, stop)):
        text, cpu = spice.run((f"{name}.sp", deck), folder)
    points = transient_points(text)
    log(f"{name} run: {cpu:.0f} s CPU, {points} time points")
    return Run(preset, divide, first, moved, reference, pump_on, stop, Path(folder) / f"{name}.txt", cpu, points, delay)


def lock_figures(run, vdd, cycles=LOCK_CYCLES):
    """Figures of a short run in lock over the first `cycles` reference periods."""
    waves = measure.read_wrdata(run.waveform, LOOP_WAVES)
    time = waves["time"]
    level, hysteresis = vdd / 2, 0.1 * vdd
    reference = measure.rising_edges(time, waves[REFERENCE_WAVE], level, hysteresis)
    if reference.size < cycles + 1:
        raise measure.MeasureError(f"{reference.size} reference edges in the run, need {cycles + 1}")
    reference = reference[:cycles + 1]
    feedback = measure.rising_edges(time, waves["v(fb)"], level, hysteresis)
    output = measure.rising_edges(time, waves["v(clk0)"], level, hysteresis)
    record = measure.phase_record(reference, feedback)
    counts = measure.cycle_counts(output, reference, cycles)
    spur = measure.reference_spur(time, waves["v(clk0)"], reference, run.divide, cycles, level, hysteresis)
    return {
        "record": record,
        "initial_error": float(record[0]),
        "lock_error_ps": float(np.max(np.abs(record[1:]))) * 1e12,
        "ratio": measure.frequency_ratio(output, reference, cycles),
        "counts": counts,
        "count_error": measure.count_error(counts, run.divide),
        "spur": spur,
        "vc_mean": measure.window_average(time, waves["v(xcore.vc)"], reference[0], reference[-1]),
    }
