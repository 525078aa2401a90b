"""Closed-loop decks of the whole core"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hq import measure, spice

REFERENCE_PERIOD = 20e-9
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

LOOP_WAVES = ["v(ref)", "v(fb)", "v(clk0)", "v(xcore.vc)"]
POWER_WAVES = ["v(ref)", "v(fb)", "v(clk0)", "i(vdd_core)"]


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


def tune(corner, folder, target=TARGET, log=print):
    """Band whose frequency at V_mid is nearest the target, then V_C for the target."""
    from hq.tuning import measure_frequencies

    vmid = corner.vdd / 2
    folder = Path(folder)

    # count every band at V_mid, as the band search does
    table = measure_frequencies(corner, folder / "tune_bands", [(band, vmid) for band in range(8)], log)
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
              waves=LOOP_WAVES, max_step=MAX_STEP):
    """The whole core from a preset band and V_C, with the reference starting at reference_start.

    pump_en rises at pump_on; with None it stays low, and the PFD is held cleared.
    The core has a supply of its own (vdd_core), so its current leaves out the bench's kit cells.
    """
    vdd = corner.vdd
    band_bits = bits(preset.band, 3)
    divide_bits = bits(divide - 8, 3)
    inputs = {
        "b0": band_bits[0], "b1": band_bits[1], "b2": band_bits[2],
        "d0": divide_bits[0], "d1": divide_bits[1], "d2": divide_bits[2],
        "bias_en": 1, "force0": 0, "force1": 0, "gate_en": 1,
    }
    half = REFERENCE_PERIOD / 2 - EDGE
    names = " ".join(waves)
    lines = [
        "* hadal-quad closed loop",
        f".include {corner.header}",
        *includes,
        f"Vdd vdd 0 {vdd}",
        f"Vdd_core vdd_core 0 {vdd}",
        f"Vref ref_src 0 PULSE(0 {vdd} {reference_start:.6g} {EDGE} {EDGE} {half:.6g} {REFERENCE_PERIOD})",
        "Xref_buffer ref ref_src vdd 0 sg13g2_buf_2",
        *static_inputs(vdd, inputs),
        *pump_enable(vdd, pump_on),
        "Xcore ref b0 b1 b2 d0 d1 d2 bias_en force0 force1 pump_en gate_en clk0 clk90 clk180 clk270 fb dn vdd_core 0 hq_core",
        *[f"Cload_{clock} {clock} 0 {CLOCK_LOAD}" for clock in ["clk0", "clk90", "clk180", "clk270"]],
        "Xfb_load fb_load fb vdd 0 sg13g2_inv_1",
        "Xdn_load dn_load dn vdd 0 sg13g2_inv_1",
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


def first_feedback_edge(corner, includes, preset, folder, divide=N_DIVIDE, max_step=MAX_STEP, after=5e-9, stop=70e-9):
    """First usable fb edge from the preset with the pump off, the reference buffer's delay and the ring frequency.

    The fb edge is the first that the divider follows with a full count, and the ring frequency is taken
    from clk0 after `after`. One reference edge at 2 ns times the buffer; it reaches a PFD that pump_en
    holds cleared, so it leaves the fb edge where it is.
    """
    name, probe = f"loop_start_n{divide}", 2e-9
    deck = loop_deck(corner, includes, preset, stop, probe, f"{name}.txt", divide, max_step=max_step)
    spice.run((f"{name}.sp", deck), folder)
    waves = measure.read_wrdata(Path(folder) / f"{name}.txt", LOOP_WAVES)
    level, hysteresis = corner.vdd / 2, 0.1 * corner.vdd
    edges = measure.rising_edges(waves["time"], waves["v(fb)"], level, hysteresis)
    edges = edges[edges > after]
    reference = measure.rising_edges(waves["time"], waves["v(ref)"], level, hysteresis)
    if reference.size == 0:
        raise measure.MeasureError("no reference edge in the first-edge run")
    output = measure.rising_edges(waves["time"], waves["v(clk0)"], level, hysteresis)
    output = output[output > after]
    if output.size < 10:
        raise measure.MeasureError(f"{output.size} clk0 edges in the first-edge run after {after * 1e9:.0f} ns, need 10")
    return first_full_count(edges, output, divide), float(reference[0] - probe - EDGE / 2), float(1 / measure.mean_period(output))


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
                    log=print):
    """Run the whole core from a preset, the buffered reference rising `delay` after the first fb edge.

    The pump (with the PFD) is enabled PUMP_LEAD before that fb edge, so the PFD starts cleared.
    """
    first, buffer, ring = first_feedback_edge(corner, includes, preset, folder, divide, max_step)
    start, pump_on = first + delay - EDGE / 2 - buffer, first - PUMP_LEAD
    log(f"first fb edge at {first * 1e9:.3f} ns, reference buffer {buffer * 1e12:.0f} ps, "
        f"reference source starts at {start * 1e9:.3f} ns, pump enabled at {pump_on * 1e9:.3f} ns, "
        f"ring at {ring / 1e6:.3f} MHz with the pump off")

    deck = loop_deck(corner, includes, preset, stop, start, f"{name}.txt", divide, pump_on, waves, max_step)
    log(f"running the whole core at N = {divide} for {stop * 1e6:.2f} us")
    text, cpu = spice.run((f"{name}.sp", deck), folder)
    points = transient_points(text)
    log(f"{name} run: {cpu:.0f} s CPU, {points} time points")
    return Run(preset, divide, first, ring, start, pump_on, stop, Path(folder) / f"{name}.txt", cpu, points)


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
    reference = measure.rising_edges(time, waves["v(ref)"], level, hysteresis)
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
