"""Known-answer tests of the edge, ratio and phase-error measurements"""

import numpy as np
import pytest

from hq.measure import (
    MeasureError,
    falling_edges,
    frequency_ratio,
    lock_error,
    phase_errors,
    read_wrdata,
    rising_edges,
)

from edges import CASES, REFERENCE, edge_train


# edge detection

def test_rising_edge_on_a_ramp_is_interpolated():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    value = np.array([0.0, 0.0, 1.2, 1.2])
    edges = rising_edges(time, value, 0.6)
    assert edges == pytest.approx([1.5e-9], abs=1e-15)


def test_falling_edge_on_a_ramp_is_interpolated():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    value = np.array([1.2, 1.2, 0.0, 0.0])
    assert falling_edges(time, value, 0.6) == pytest.approx([1.5e-9], abs=1e-15)
    assert rising_edges(time, value, 0.6).size == 0


def test_ringing_at_the_threshold_gives_one_edge():
    time = np.arange(8) * 1e-10
    value = np.array([0.0, 0.62, 0.58, 0.63, 0.59, 1.2, 1.2, 1.2])
    assert rising_edges(time, value, 0.6, hysteresis=0.1).size == 1


def test_signal_starting_high_gives_no_edge_until_it_has_been_low():
    time = np.arange(6) * 1e-9
    value = np.array([1.2, 1.2, 0.0, 1.2, 1.2, 1.2])
    assert rising_edges(time, value, 0.6) == pytest.approx([2.5e-9], abs=1e-15)


# frequency ratio

def test_ratio_of_ten():
    reference = edge_train(REFERENCE, 5e-9, 30)
    output = edge_train(REFERENCE / 10, 1e-9, 300)
    assert frequency_ratio(output, reference) == pytest.approx(10.0, rel=1e-9)


def test_ratio_catches_a_factor_of_two():
    reference = edge_train(REFERENCE, 5e-9, 30)
    output = edge_train(REFERENCE / 5, 1e-9, 150)
    assert frequency_ratio(output, reference) == pytest.approx(5.0, rel=1e-9)


def test_ratio_resolves_a_tenth_of_a_percent():
    reference = edge_train(REFERENCE, 5e-9, 30)
    output = edge_train(REFERENCE / 10.01, 1e-9, 320)
    assert frequency_ratio(output, reference) == pytest.approx(10.01, rel=1e-6)


def test_ratio_uses_the_last_ten_cycles_only():
    reference = edge_train(REFERENCE, 5e-9, 30)
    early = edge_train(REFERENCE / 9, 0.0, 9 * 18)
    late = edge_train(REFERENCE / 10, early[-1] + REFERENCE / 10, 200)
    output = np.concatenate([early, late])
    assert frequency_ratio(output, reference) == pytest.approx(10.0, rel=1e-9)


def test_ratio_needs_eleven_reference_edges():
    with pytest.raises(MeasureError):
        frequency_ratio(edge_train(2e-9, 0, 100), edge_train(REFERENCE, 0, 10))


# phase error

def test_late_feedback_gives_a_positive_error():
    reference = edge_train(REFERENCE, 5e-9, 30)
    feedback = reference + 30e-12
    assert phase_errors(reference, feedback) == pytest.approx(np.full(10, 30e-12), abs=1e-18)


def test_swapped_edge_gives_a_negative_error():
    reference = edge_train(REFERENCE, 5e-9, 30)
    feedback = reference - 30e-12
    assert phase_errors(reference, feedback) == pytest.approx(np.full(10, -30e-12), abs=1e-18)
    assert lock_error(reference, feedback) == pytest.approx(30e-12, abs=1e-18)


def test_lock_error_is_the_worst_in_either_order():
    reference = edge_train(REFERENCE, 5e-9, 30)
    for first, second in [(10e-12, -40e-12), (-40e-12, 10e-12), (40e-12, -10e-12), (-10e-12, 40e-12)]:
        feedback = reference.copy()
        feedback[-3] += first
        feedback[-2] += second
        assert lock_error(reference, feedback) == pytest.approx(40e-12, abs=1e-18)


def test_lock_error_ignores_cycles_before_the_window():
    reference = edge_train(REFERENCE, 5e-9, 30)
    feedback = reference + 5e-12
    feedback[:15] += 2e-9
    assert lock_error(reference, feedback) == pytest.approx(5e-12, abs=1e-18)


def test_missing_feedback_edge_fails():
    reference = edge_train(REFERENCE, 5e-9, 30)
    feedback = np.delete(reference, [-4, -5, -6])
    with pytest.raises(MeasureError):
        phase_errors(reference, feedback)


def test_no_feedback_fails():
    with pytest.raises(MeasureError):
        lock_error(edge_train(REFERENCE, 5e-9, 30), np.array([]))


# waveform files

def test_known_file_gives_known_figures():
    waves = read_wrdata(CASES / "edges_known.txt", ["ref", "fb", "out"])
    reference = rising_edges(waves["time"], waves["ref"], 0.6)
    feedback = rising_edges(waves["time"], waves["fb"], 0.6)
    output = rising_edges(waves["time"], waves["out"], 0.6)
    assert reference.size == 12
    assert reference[0] == pytest.approx(5.05e-9, abs=1e-15)
    assert lock_error(reference, feedback) == pytest.approx(30e-12, abs=1e-16)
    assert phase_errors(reference, feedback)[0] > 0
    assert frequency_ratio(output, reference) == pytest.approx(10.0, rel=1e-9)


def test_truncated_file_fails():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "edges_truncated.txt", ["ref", "fb"])


def test_garbled_file_fails():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "edges_garbled.txt", ["ref", "fb"])


def test_missing_file_fails():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "no_such_file.txt", ["ref"])


def test_missing_column_fails():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "edges_known.txt", ["ref", "clk0"])
