"""Known-answer tests of the fractional-N loop runs: alignment, counts against the moduli and ratio"""

import numpy as np
import pytest

from hq import frac, frac_loop, loop
from hq.measure import MeasureError

PERIOD = loop.REFERENCE_PERIOD
VDD = 1.2
REFERENCE_START = 5e-9


def latest(events, kind, time):
    """Value of the last change of the named output at or before time."""
    return [value for at, name, value in events if name == kind and at <= time][-1]


def ideal_run(sequence, edges, steps_per_period=200, offset=30e-12):
    """fb and refd edges of an ideal loop: ring at exactly N_frac, counter and DTC driven by the changes.

    The counter takes S at each fb fall (after 4, 5 or 6 clock periods) for the period after the next rise,
    and the DTC delays each rise by its code times a VCO period over steps_per_period.
    """
    vco = PERIOD / sequence.n_frac
    rises, _ = frac_loop.reference_times(REFERENCE_START, edges)
    events = frac_loop.changes(sequence, REFERENCE_START, edges)
    program, code = "program", "code"

    # fb from the start's edge, the first period on the static modulus
    feedback, modulus = [rises[0] + offset], sequence.period(0)
    for _ in range(edges - 1):
        high = 6 if modulus > 10 else modulus - 4
        taken = 8 + min(latest(events, program, feedback[-1] + high * vco), 4)
        feedback.append(feedback[-1] + modulus * vco)
        modulus = taken
    refd = np.array([rise + latest(events, code, rise) * vco / steps_per_period for rise in rises])
    return np.array(feedback), refd, vco


def held(divide, fraction, edges=200, steps_per_period=200, start=frac_loop.WARM_UPDATES):
    return frac_loop.sequence(divide, fraction, steps_per_period << frac.GAIN_FRACTION_BITS, edges + 2, start)


# alignment of codes, moduli and reference edges

@pytest.mark.parametrize("divide, fraction", [(10, 256), frac.split(11.99), (10, 0x5A5A), frac.split(8.5)])
def test_codes_and_moduli_cancel_the_lead_from_the_first_edge(divide, fraction):
    sequence = held(divide, fraction)
    feedback, refd, vco = ideal_run(sequence, 200)
    error = (feedback - refd - (feedback - refd)[0]) / vco
    print(f"N = {divide} + {fraction}/65536: fb minus refd within {np.ptp(error):.4f} VCO periods over 200 edges")
    assert np.ptp(error) < 0.01


def shifted(sequence, name, shift):
    """The sequence with its codes or moduli moved `shift` updates later."""
    values = list(getattr(sequence, name))
    values = values[:1] * shift + values[:len(values) - shift] if shift > 0 else values[-shift:] + values[-1:] * -shift
    moved = frac_loop.Sequence(sequence.divide, sequence.fraction, sequence.gain, sequence.codes, sequence.moduli,
                               sequence.start)
    setattr(moved, name, values)
    return moved


@pytest.mark.parametrize("divide, fraction", [(10, 0x5A5A), frac.split(8.5)])
def test_moduli_changed_at_the_fall_leave_a_sawtooth(divide, fraction):
    # the first cut's timing: the modulus at the reference fall, close to fb's own fall
    sequence = held(divide, fraction)
    events = frac_loop.changes(sequence, REFERENCE_START, 200)
    late = sorted((at + PERIOD / 2 if name == "program" and at > 0 else at, name, value) for at, name, value in events)
    rises, _ = frac_loop.reference_times(REFERENCE_START, 200)
    vco = PERIOD / sequence.n_frac
    feedback, modulus = [rises[0]], sequence.period(0)
    for _ in range(199):
        high = 6 if modulus > 10 else modulus - 4
        taken = 8 + min(latest(late, "program", feedback[-1] + high * vco), 4)
        feedback.append(feedback[-1] + modulus * vco)
        modulus = taken
    refd = np.array([rise + latest(events, "code", rise) * vco / 200 for rise in rises])
    error = (np.array(feedback) - refd) / vco
    print(f"modulus at the fall: fb minus refd over {np.ptp(error):.3f} VCO periods")
    assert np.ptp(error) > 0.2


@pytest.mark.parametrize("name", ["codes", "moduli"])
@pytest.mark.parametrize("shift", [-1, 1])
def test_a_sequence_one_edge_off_leaves_a_sawtooth(name, shift):
    sequence = shifted(held(10, 0x5A5A), name, shift)
    feedback, refd, vco = ideal_run(sequence, 150)
    error = (feedback - refd) / vco
    print(f"{name} {shift:+d} edge: fb minus refd over {np.ptp(error):.3f} VCO periods")
    assert np.ptp(error) > 0.2


def test_changes_come_after_their_edges():
    sequence = held(10, 0x5A5A, edges=20)
    events = frac_loop.changes(sequence, REFERENCE_START, 5)
    rises, falls = frac_loop.reference_times(REFERENCE_START, 5)
    programs = [(at, value) for at, name, value in events if name == "program"]
    codes = [(at, value) for at, name, value in events if name == "code"]
    assert programs[0] == (0.0, sequence.period(0) - 8)
    assert codes[0] == (0.0, sequence.code(0))
    assert [at for at, _ in programs[1:]] == pytest.approx(list(rises + frac_loop.LOGIC_DELAY))
    assert [at for at, _ in codes[1:]] == pytest.approx(list(falls + frac_loop.LOGIC_DELAY))
    assert [value for _, value in programs[1:]] == [sequence.presented(edge) - 8 for edge in range(5)]
    assert [value for _, value in codes[1:]] == [sequence.code(edge + 1) for edge in range(5)]


def test_sequence_is_the_held_accumulator_from_reset():
    sequence = held(10, 256, edges=10, steps_per_period=138)
    from hq.fractional import HeldAccumulator

    accumulator = HeldAccumulator(10, 256, 138 << 8)
    pairs = [accumulator.update() for _ in range(len(sequence.codes))]
    assert [code for code, _ in pairs] == sequence.codes
    assert [modulus for _, modulus in pairs] == sequence.moduli
    assert sequence.code(0) == sequence.codes[sequence.start - 1]
    assert sequence.period(0) == sequence.moduli[sequence.start - 2]


def test_sequence_refuses_a_short_warm_up_and_an_edge_past_its_end():
    with pytest.raises(ValueError):
        frac_loop.sequence(10, 256, 138 << 8, 10, start=1)
    sequence = held(10, 256, edges=10)
    with pytest.raises(MeasureError):
        sequence.code(len(sequence.codes))


def test_pwl_bits_follow_the_values():
    events = [(0.0, "code", 5), (1e-9, "code", 4), (2e-9, "code", 6), (0.0, "program", 2)]
    low = frac_loop.bit_waveform(events, "code", 0, VDD)
    assert low == [(0.0, VDD), (1e-9, VDD), (1e-9 + loop.EDGE, 0.0)]
    high = frac_loop.bit_waveform(events, "code", 2, VDD)
    assert high == [(0.0, VDD)]
    middle = frac_loop.bit_waveform(events, "code", 1, VDD)
    assert middle == [(0.0, 0.0), (2e-9, 0.0), (2e-9 + loop.EDGE, VDD)]
    sources = frac_loop.control_sources(held(10, 256, edges=10), REFERENCE_START, 5, VDD)
    assert sorted(sources) == sorted([f"dtc{bit}" for bit in range(8)] + ["d0", "d1", "d2"])
    assert all("sg13g2_buf_1" in lines[1] for lines in sources.values())


# counts against the moduli

def clock(period, start, stop):
    return np.arange(start, stop, period)


def test_counts_follow_the_moduli():
    output = clock(2e-9, 1.3e-9, 400e-9)
    moduli = [10, 11, 10, 9, 12, 8]
    feedback = 1.3e-9 + 0.25e-9 + 2e-9 * np.concatenate(([0], np.cumsum(moduli)))
    counts = frac_loop.period_counts(output, feedback)
    print("counts:", counts)
    assert list(counts) == moduli
    assert frac_loop.count_errors(counts, moduli) == 0


def test_fb_on_a_clock_edge_still_counts_right():
    output = clock(2e-9, 1e-9, 400e-9)
    moduli = [10, 11, 10, 9]
    feedback = 1e-9 + 2e-9 * np.concatenate(([0], np.cumsum(moduli))) + 2e-15 * np.array([1, -1, 1, -1, 1])
    assert list(frac_loop.period_counts(output, feedback)) == moduli


def test_one_period_short_shows_at_its_index():
    output = clock(2e-9, 1e-9, 400e-9)
    taken = [10, 11, 10, 10, 11]
    counted = [10, 11, 10, 9, 11]
    feedback = 1.5e-9 + 2e-9 * np.concatenate(([0], np.cumsum(counted)))
    counts = frac_loop.period_counts(output, feedback)
    assert frac_loop.count_errors(counts, taken) == 1
    assert list(counts != np.array(taken)).index(True) == 3


def test_moduli_one_period_late_show():
    output = clock(2e-9, 1e-9, 400e-9)
    moduli = [10, 11, 10, 10, 11, 10]
    feedback = 1.5e-9 + 2e-9 * np.concatenate(([0], np.cumsum(moduli)))
    counts = frac_loop.period_counts(output, feedback)
    assert frac_loop.count_errors(counts, [10] + moduli[:-1]) > 0


def test_counts_need_edges_and_equal_lengths():
    with pytest.raises(MeasureError):
        frac_loop.period_counts(clock(2e-9, 0, 100e-9), [5e-9])
    with pytest.raises(MeasureError):
        frac_loop.period_counts(clock(2e-9, 0, 30e-9), [5e-9, 25e-9, 45e-9])
    with pytest.raises(MeasureError):
        frac_loop.count_errors([10, 10], [10, 10, 10])
    with pytest.raises(MeasureError):
        frac_loop.count_errors([], [])


# ratio from the phase slope

@pytest.mark.parametrize("n_frac", [10 + 1 / 256, 11.99])
def test_ratio_from_the_slope(n_frac):
    output = clock(PERIOD / n_frac, 0.37e-9, 260e-9)
    ratio = frac_loop.slope_ratio(output, 20e-9, 220e-9)
    assert ratio == pytest.approx(n_frac, rel=1e-9)
    assert frac_loop.slope_ratio(clock(PERIOD / n_frac / 2, 0.37e-9, 260e-9), 20e-9, 220e-9) == pytest.approx(2 * n_frac, rel=1e-9)


def test_ratio_reads_a_frequency_error_and_ignores_a_phase_step_across_the_window_start():
    n_frac = 10 + 1 / 256
    output = clock(PERIOD / (n_frac * (1 + 2e-4)), 0.37e-9, 260e-9)
    assert frac_loop.slope_ratio(output, 20e-9, 220e-9) / n_frac - 1 == pytest.approx(2e-4, rel=1e-6)


def test_ratio_needs_a_window():
    with pytest.raises(MeasureError):
        frac_loop.slope_ratio(clock(2e-9, 0, 100e-9), 10e-9, 12e-9)
    with pytest.raises(MeasureError):
        frac_loop.slope_ratio(clock(2e-9, 0, 100e-9), 200e-9, 400e-9)


# figures of a written run

def square(rises, high, stop, edge=20e-12):
    """Corner points of pulses rising at the given times."""
    times, values = [0.0], [0.0]
    for rise in rises:
        if rise + high + edge >= stop:
            break
        times += [rise, rise + edge, rise + high, rise + high + edge]
        values += [0.0, VDD, VDD, 0.0]
    return np.array(times), np.array(values)


def write_run(path, feedback, refd, vco, stop, truncate=False):
    first = feedback[0] - 30 * vco
    waves = [square(refd, PERIOD / 2, stop), square(feedback, 6 * vco, stop),
             square(first + vco * np.arange(int((stop - first) / vco)), vco / 2, stop),
             (np.array([0.0, stop]), np.array([0.6, 0.6]))]
    grid = np.unique(np.round(np.concatenate([times for times, _ in waves] + [np.linspace(0, stop, 2000)]), 16))
    columns = [np.interp(grid, times, values) for times, values in waves]
    rows = ["time " + " ".join(loop.LOOP_WAVES)]
    rows += [" ".join(f"{value:.16e}" for value in row) for row in zip(grid, *columns)]
    if truncate:
        rows = rows[: len(rows) // 2] + [rows[len(rows) // 2][:20]]
    path.write_text("\n".join(rows) + "\n")


def written(tmp_path, sequence, edges=14, truncate=False, name="run.txt"):
    feedback, refd, vco = ideal_run(sequence, edges)
    stop = refd[-1] + 3e-9
    path = tmp_path / name
    write_run(path, feedback, refd, vco, stop, truncate)
    run = loop.Run(None, sequence.divide, float(feedback[0]), 0.0, REFERENCE_START, 0.0, stop, path, 0.0, None)
    return run, feedback, refd


def test_figures_of_an_ideal_run(tmp_path):
    sequence = held(10, 0x5A5A, edges=20)
    run, feedback, refd = written(tmp_path, sequence)
    found = frac_loop.figures(run, VDD, sequence, "first")
    print("counts", found["counts"], "moduli", found["moduli"], "lock error", found["lock_error_ps"])
    assert found["count_error"] == 0
    assert list(found["counts"]) == [sequence.period(edge) for edge in range(10)]
    assert found["lock_error_ps"] == pytest.approx(np.max(np.abs((feedback - refd)[1:11])) * 1e12, abs=0.5)
    assert found["ratio_error"] < 1e-4
    last = frac_loop.figures(run, VDD, sequence, "last")
    assert last["count_error"] == 0


def test_figures_of_a_run_with_the_wrong_moduli(tmp_path):
    sequence = held(10, 0x5A5A, edges=20)
    run, _, _ = written(tmp_path, sequence)
    wrong = frac_loop.Sequence(sequence.divide, sequence.fraction, sequence.gain, sequence.codes,
                               [sequence.divide] + sequence.moduli[:-1], sequence.start)
    assert frac_loop.figures(run, VDD, wrong, "first")["count_error"] > 0


def test_figures_of_a_missing_or_truncated_run_fail(tmp_path):
    sequence = held(10, 0x5A5A, edges=20)
    run, _, _ = written(tmp_path, sequence, truncate=True)
    with pytest.raises(MeasureError):
        frac_loop.figures(run, VDD, sequence, "first")
    run.waveform = tmp_path / "none.txt"
    with pytest.raises(MeasureError):
        frac_loop.figures(run, VDD, sequence, "first")
    with pytest.raises(ValueError):
        frac_loop.figures(run, VDD, sequence, "middle")


def test_a_start_edge_not_in_the_run_fails(tmp_path):
    sequence = held(10, 0x5A5A, edges=20)
    run, _, _ = written(tmp_path, sequence)
    run.first_edge += 3e-9
    with pytest.raises(MeasureError):
        frac_loop.figures(run, VDD, sequence, "first")
