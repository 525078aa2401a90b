"""Fractional-N loop decks of the whole core"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hq import cores, frac, loop, measure, spice
from hq.fractional import HeldAccumulator

# channels of the two runs, by the suffix of their figures
CHANNELS = {"n10_1_256": (10, 256), "n11_99": frac.split(11.99)}

# accumulator updates before the run's first reference edge, so that its codes and moduli are those of a
# running sequence and the two before that edge exist
WARM_UPDATES = 8

# The logic's flops change dtc and div this long after the reference edge that clocks them.
LOGIC_DELAY = 0.3e-9
SETTLE_STOP = 1.0e-6
SETTLE_CYCLES = 10

STAND_IN = loop.SETTLING / "hq_divider_frac.sp"
STAND_IN_LOGIC = loop.SETTLING / "hq_divider_frac.v"


def label(divide, fraction):
    return f"N = {divide} + {fraction}/{frac.MODULUS} ({frac.ratio(divide, fraction):.6f})"


@dataclass
class Sequence:
    """Codes and moduli of the accumulator with its gain held, one pair an update.

    Update j happens at reference fall j. Its code delays reference edge j + 1, and its modulus is presented
    to the divider at rise j + 1, taken at fb's next fall, and sets the fb period that ends at edge j + 3.
    Edge 0 of a run is edge `start` of the sequence.
    """

    divide: int
    fraction: int
    gain: int
    codes: list
    moduli: list
    start: int = WARM_UPDATES

    @property
    def n_frac(self):
        return frac.ratio(self.divide, self.fraction)

    def _index(self, index):
        if not 0 <= index < len(self.codes):
            raise measure.MeasureError(f"the sequence holds {len(self.codes)} updates, not update {index}")
        return index

    def code(self, edge):
        """DTC code at run edge `edge` (0 is the run's first reference edge)."""
        return self.codes[self._index(self.start + edge - 1)]

    def presented(self, edge):
        """Modulus that the logic presents at run edge `edge`."""
        return self.moduli[self._index(self.start + edge - 1)]

    def period(self, edge):
        """Modulus of the fb period from run edge `edge` to the next; before the run, that of edge 0."""
        return self.moduli[self._index(self.start + max(edge, 0) - 2)]


def sequence(divide, fraction, gain, edges, start=WARM_UPDATES):
    """Codes and moduli of `edges` run edges and the updates before them, from a fresh accumulator."""
    if start < 2:
        raise ValueError("the run needs two updates before its first edge")
    accumulator = HeldAccumulator(divide, fraction, int(round(gain)))
    pairs = [accumulator.update() for _ in range(start + edges + 1)]
    codes, moduli = (list(values) for values in zip(*pairs))
    return Sequence(divide, fraction, int(round(gain)), codes, moduli, start)


def held_gain(dtc, divide, fraction):
    """The DTC's right gain for the channel, in the accumulator's units."""
    return dtc.right_gain(loop.REFERENCE_PERIOD / frac.ratio(divide, fraction))


# control sources

def reference_times(reference_start, edges):
    """Middles of the reference source's rising and falling edges for `edges` periods."""
    rises = reference_start + loop.EDGE / 2 + loop.REFERENCE_PERIOD * np.arange(edges)
    return rises, rises + loop.REFERENCE_PERIOD / 2


def changes(sequence, reference_start, edges):
    """(time, DTC code, divider program S) at every change of the logic's outputs, starting at time 0.

    The code for edge k + 1 comes at fall k and the modulus presented at rise k at that rise, each
    LOGIC_DELAY after the edge of the reference source.
    """
    rises, falls = reference_times(reference_start, edges)
    events = [(0.0, "code", sequence.code(0)), (0.0, "program", sequence.period(0) - 8)]
    for edge in range(edges):
        events.append((rises[edge] + LOGIC_DELAY, "program", sequence.presented(edge) - 8))
        events.append((falls[edge] + LOGIC_DELAY, "code", sequence.code(edge + 1)))
    return sorted(events, key=lambda event: event[0])


def bit_waveform(events, name, bit, vdd):
    """PWL corner points of one bit of the named output."""
    points, level = [], None
    for time, kind, value in events:
        if kind != name:
            continue
        new = vdd if (value >> bit) & 1 else 0.0
        if level is None:
            points.append((0.0, new))
        elif new != level:
            points += [(time, level), (time + loop.EDGE, new)]
        level = new
    return points


def control_sources(sequence, reference_start, edges, vdd):
    """PWL sources behind kit buffers on dtc0 to dtc7 and d0 to d2, as loop_deck's controls."""
    events = changes(sequence, reference_start, edges)
    nodes = [(f"dtc{bit}", "code", bit) for bit in range(loop.DTC_BITS)] + [(f"d{bit}", "program", bit) for bit in range(3)]
    controls = {}
    for node, name, bit in nodes:
        points = bit_waveform(events, name, bit, vdd)
        if len(points) == 1:
            source = f"V{node} {node}_src 0 {points[0][1]:.4g}"
        else:
            source = f"V{node} {node}_src 0 PWL({' '.join(f'{time:.6g} {level:.4g}' for time, level in points)})"
        controls[node] = [source, f"X{node}_driver {node} {node}_src vdd 0 sg13g2_buf_1"]
    return controls


# runs

@dataclass
class Start:
    """Where a run of a channel starts: preset, first fb edge, reference path delay and ring frequency."""

    preset: loop.Preset
    first_edge: float
    path: float
    ring_frequency: float


def channel_preset(preset, n_frac):
    """The preset with V_C moved by the frequency error over the band's tuning gain."""
    target = n_frac / loop.REFERENCE_PERIOD
    vc = preset.vc + (target - preset.frequency) / loop.tuning_gain(preset)
    return loop.Preset(preset.band, vc, target, preset.table)


def first_edge(corner, includes, folder, preset, sequence, max_step=loop.MAX_STEP):
    """First-edge run with the pump off and the outputs of the logic static at their values before edge 0."""
    # the logic's drivers as in the run, with no change inside the first-edge run
    controls = control_sources(sequence, 1.0, 0, corner.vdd)
    first, path, ring = loop.first_feedback_edge(corner, includes, preset, folder, sequence.period(0), max_step,
                                                 code=sequence.code(0), controls=controls)
    return Start(preset, first, path, ring)


def lock_start(corner, includes, folder, preset, sequence, log=print, max_step=loop.MAX_STEP):
    """Start in lock: V_C moved so that the core's ring runs at N_frac times the reference.

    The first fb edge at the moved V_C is the one found at the preset, scaled by the ratio of the two ring
    frequencies, as the loop bench's power run takes it.
    """
    found = first_edge(corner, includes, folder, preset, sequence, max_step)
    target = sequence.n_frac / loop.REFERENCE_PERIOD
    vc = preset.vc + (target - found.ring_frequency) / loop.tuning_gain(preset)
    first = found.first_edge * found.ring_frequency / target
    log(f"core ring at {found.ring_frequency / 1e6:.4f} MHz from V_C {preset.vc:.5f} V, moved by "
        f"{(vc - preset.vc) * 1e3:.3f} mV for {target / 1e6:.4f} MHz; first fb edge {found.first_edge * 1e9:.3f} ns "
        f"taken to {first * 1e9:.3f} ns, reference path to the PFD {found.path * 1e12:.1f} ps at code {sequence.code(0)}")
    return Start(loop.Preset(preset.band, vc, target, preset.table), first, found.path, target)


def run(corner, includes, folder, start, sequence, offset, stop, name, log=print, max_step=loop.MAX_STEP):
    """Whole core from a start, refd rising `offset` before the first fb edge (fb minus refd = offset).

    The pump is enabled PUMP_LEAD before that fb edge, and the logic's outputs follow the sequence from the
    first reference edge on.
    """
    reference_start = start.first_edge - offset - loop.EDGE / 2 - start.path
    pump_on = start.first_edge - loop.PUMP_LEAD
    edges = int(math.ceil((stop - reference_start) / loop.REFERENCE_PERIOD)) + 1
    controls = control_sources(sequence, reference_start, edges, corner.vdd)
    deck = loop.loop_deck(corner, includes, start.preset, stop, reference_start, f"{name}.txt", sequence.period(0),
                          pump_on, max_step=max_step, code=sequence.code(0), controls=controls)
    log(f"running the core at {label(sequence.divide, sequence.fraction)} for {stop * 1e9:.0f} ns, fb minus refd "
        f"{offset * 1e12:+.1f} ps at the first fb edge {start.first_edge * 1e9:.3f} ns")
    with cores.expect(loop.expected_cpu(includes, stop)):
        text, cpu = spice.run((f"{name}.sp", deck), folder)
    points = loop.transient_points(text)
    log(f"{name} run: {cpu:.0f} s CPU, {points} time points")
    return loop.Run(start.preset, sequence.divide, start.first_edge, start.ring_frequency, reference_start, pump_on,
                    stop, Path(folder) / f"{name}.txt", cpu, points, -offset)


def settling_includes(corner, folder, ring, divider_delay, ring_vr=None):
    """Settling run's includes with the divider stand-in that takes its modulus from s0 to s2.

    The stand-in's counter is compiled here with Icarus into the run folder.
    """
    import shutil
    import subprocess

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    compiler = shutil.which("iverilog")
    if compiler is None:
        raise spice.SimulationError("iverilog is not installed, and the divider stand-in needs it")
    compiled = (folder / "hq_divider_frac.vvp").resolve()
    result = subprocess.run([compiler, "-g2012", "-o", str(compiled), str(STAND_IN_LOGIC)], capture_output=True, text=True)
    if result.returncode != 0 or not compiled.is_file():
        raise spice.SimulationError(f"iverilog failed on {STAND_IN_LOGIC.name}: {result.stderr.strip()}")
    lines = loop.settling_includes(corner, folder, ring, divider_delay, ring_vr=ring_vr, divider=STAND_IN)
    lines.insert(0, f'.model hq_divider_frac_logic d_cosim(simulation="ivlng" sim_args=["{compiled}"] delay=1e-15)')
    return lines


# figures

def period_counts(output, feedback):
    """Output edges in each period between successive feedback edges.

    Every boundary is moved by one shift, at most half an output period, so that it falls midway between
    output edges, because fb keeps one phase against the clock it counts.
    """
    output = np.asarray(output, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if feedback.size < 2:
        raise measure.MeasureError("a count needs two fb edges or more")
    inside = output[(output >= feedback[0]) & (output <= feedback[-1])]
    if inside.size < 2:
        raise measure.MeasureError("fewer than two output edges between the fb edges")
    period = measure.mean_period(inside)
    offset = output[np.argmin(np.abs(output - feedback[0]))] - feedback[0]
    shift = offset - period / 2 if offset >= 0 else offset + period / 2
    if output[0] > feedback[0] + shift or output[-1] < feedback[-1] + shift:
        raise measure.MeasureError("the output edges stop short of the fb periods")
    bounds = feedback + shift
    return np.array([np.count_nonzero((output >= low) & (output < high)) for low, high in zip(bounds, bounds[1:])])


def count_errors(counts, moduli):
    """Number of periods whose count differs from its modulus."""
    counts, moduli = np.asarray(counts), np.asarray(moduli)
    if counts.size == 0 or counts.shape != moduli.shape:
        raise measure.MeasureError(f"{counts.size} counts against {moduli.size} moduli")
    return int(np.count_nonzero(counts != moduli))


def slope_ratio(output, start, stop, period=loop.REFERENCE_PERIOD):
    """Output frequency over the reference, from the least-squares slope of the output's phase over [start, stop]."""
    output = np.asarray(output, dtype=float)
    inside = output[(output >= start) & (output <= stop)]
    if inside.size < 3:
        raise measure.MeasureError(f"{inside.size} output edges in the window, need 3")
    if not stop - start >= period:
        raise measure.MeasureError("the window is shorter than one reference period")
    slope = np.polyfit(inside - start, np.arange(inside.size), 1)[0]
    return float(slope * period)


def first_index(feedback, first):
    """Index of the fb edge that the run started from."""
    feedback = np.asarray(feedback, dtype=float)
    if feedback.size == 0:
        raise measure.MeasureError("no fb edges")
    index = int(np.argmin(np.abs(feedback - first)))
    if abs(feedback[index] - first) > 0.5e-9:
        raise measure.MeasureError(f"no fb edge within 0.5 ns of the start's edge at {first * 1e9:.3f} ns")
    return index


def figures(run, vdd, sequence, window="last", cycles=SETTLE_CYCLES):
    """Figures of a run of the mode over ten periods: the last ten, or the ten from its start ("first").

    The phase error is fb minus refd at the PFD. Each fb period from the start's fb edge on is counted
    against the modulus that the counter took for it.
    """
    if window not in ("first", "last"):
        raise ValueError(f"window must be first or last, not {window!r}")
    waves = measure.read_wrdata(run.waveform, loop.LOOP_WAVES)
    time = waves["time"]
    level, hysteresis = vdd / 2, 0.1 * vdd
    reference = measure.rising_edges(time, waves[loop.REFERENCE_WAVE], level, hysteresis)
    feedback = measure.rising_edges(time, waves["v(fb)"], level, hysteresis)
    output = measure.rising_edges(time, waves["v(clk0)"], level, hysteresis)
    if reference.size < cycles + 1:
        raise measure.MeasureError(f"{reference.size} reference edges in the run, need {cycles + 1}")
    record = measure.phase_record(reference, feedback)

    # fb periods from the start's edge, each with the modulus it must count
    start = first_index(feedback, run.first_edge)
    periods = feedback[start:]
    periods = periods[periods < time[-1] - 1e-9]
    moduli = np.array([sequence.period(edge) for edge in range(periods.size - 1)])
    counts = period_counts(output, periods)
    if window == "first":
        if reference.size < cycles + 1 or counts.size < cycles:
            raise measure.MeasureError(f"the run holds {counts.size} fb periods from its start, need {cycles}")
        chosen = slice(0, cycles)
        errors = record[1:cycles + 1]
        span = reference[0], reference[cycles]
    else:
        chosen = slice(counts.size - cycles, counts.size)
        errors = record[-cycles:]
        span = reference[-cycles - 1], reference[-1]
    if counts.size < cycles:
        raise measure.MeasureError(f"the run holds {counts.size} fb periods, need {cycles}")
    ratio = slope_ratio(output, *span)
    return {
        "record": record,
        "errors": errors,
        "lock_error_ps": float(np.max(np.abs(errors))) * 1e12,
        "mean_error": float(np.mean(errors)),
        "counts": counts[chosen],
        "moduli": moduli[chosen],
        "count_error": count_errors(counts[chosen], moduli[chosen]),
        "ratio": ratio,
        "ratio_error": abs(ratio - sequence.n_frac) / sequence.n_frac,
        "vc_final": float(waves["v(xcore.vc)"][-1]),
    }


# model from the settling run's start

def model_record(parameters, band, vc, sequence, dtc, step, edges, ring_frequency=None):
    """Phase record of the model started as a run is, with the sequence's moduli and the DTC's delays.

    step is the run's first fb minus refd (negative with the reference late). The model's reference edges
    are the PFD's: the true edges plus the DTC's delay at each code.
    """
    from hq.model import Loop

    if ring_frequency is not None:
        parameters = parameters.scaled(ring_frequency / parameters.ring_frequency(band, vc))
    presented = sequence.period(0)

    def fresh():
        model = Loop(parameters, divide=presented, band=band, vc=vc)
        model.set_inputs(pump_en=0, vc_force=0, bias_en=1)
        return model

    # first fb edge with the pump off
    probe, first = fresh(), None
    while first is None:
        when = probe.next_event()
        if when > 1e-6:
            raise measure.MeasureError("the model gives no fb edge within 1 us of its start")
        first = next((at for at, signal, level in probe.advance(when) if signal == "fb" and level), None)

    model, feedback = fresh(), []

    def advance(until):
        """Event by event, so that the counter takes the presented modulus at the very fb fall."""
        while True:
            target = min(model.next_event(), until)
            for at, signal, level in model.advance(target):
                if signal == "fb" and level:
                    feedback.append(at)
                elif signal == "fb":
                    model.set_inputs(divide=presented)
            if target >= until:
                return

    advance(first - loop.PUMP_LEAD)
    for at, signal, level in model.set_inputs(pump_en=1):
        if signal == "fb" and level:
            feedback.append(at)
    # true edges placed so that the PFD's first edge lies `step` before the first fb edge
    true = first - step - dtc.delay(sequence.code(0)) + loop.REFERENCE_PERIOD * np.arange(edges)
    pfd = true + np.array([dtc.delay(sequence.code(edge)) for edge in range(edges)])
    for edge in range(edges):
        advance(true[edge])
        presented = sequence.presented(edge)
        advance(pfd[edge])
        for at, signal, level in model.reference_rise():
            if signal == "fb" and level:
                feedback.append(at)
    advance(pfd[-1] + loop.REFERENCE_PERIOD / 2)
    return measure.phase_record(pfd, np.array(feedback))
