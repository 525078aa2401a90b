"""Known-answer tests of the divider bench with the modulus changed every fb period"""

import numpy as np
import pytest

from hq import divider_frac
from hq.divider_frac import (
    anchor_index,
    bit_levels,
    changes,
    count_errors,
    expected_rises,
    moduli,
    offset_of,
    period_counts,
    sequence_text,
)
from hq.measure import MeasureError

PERIOD = 1 / 1250.1e6
DELAY = 0.33e-9


def record(lengths, period=PERIOD, delay=DELAY, lead=3, tail=3):
    """Clock rises from time 0, and fb rises delay after the clock edge that starts each period."""
    starts = lead + np.concatenate(([0], np.cumsum(lengths)))
    clock = period * np.arange(int(starts[-1]) + tail + 1)
    return clock, period * starts + delay


def taken_at_fall(presented, rises, sequence, high=4):
    """Moduli that a counter runs on, taking the bits last presented before the fall high clock periods after each rise."""
    run = list(sequence[:1])
    for index in range(len(sequence) - 1):
        fall = rises[index] + high * PERIOD
        before = [swallow for moment, swallow in presented if moment < fall]
        run.append(8 + before[-1] if before else sequence[0])
    return run


# modulus sequence

def test_moduli_hold_n_and_then_average_the_channel():
    print("8.5: three periods at 8, then 40 alternating 8 and 9")
    sequence = moduli(8.5)
    assert sequence[:3] == [8, 8, 8]
    assert len(sequence) == 43
    assert set(sequence[3:]) == {8, 9}
    assert sum(sequence[3:]) / 40 == pytest.approx(8.5, abs=0.03)


def test_moduli_near_an_integer_learn_below_the_fraction():
    print("11.99 takes F - 2^13 while it learns, so about one period in seven at 11")
    sequence = moduli(11.99)
    assert set(sequence[3:]) == {11, 12}
    assert sum(sequence[3:]) / 40 == pytest.approx(11.99 - 2**13 / 2**16, abs=0.05)


# expected edges and the period each change governs

def test_expected_rises_add_each_modulus_in_clock_periods():
    print("rises from an anchor at 10 ns, moduli 8, 9, 12")
    rises = expected_rises(10e-9, 1e-9, [8, 9, 12])
    assert rises == pytest.approx([10e-9, 18e-9, 27e-9, 39e-9])


def test_expected_rises_refuse_a_modulus_outside_the_divider():
    with pytest.raises(ValueError):
        expected_rises(0.0, 1e-9, [8, 13])
    with pytest.raises(ValueError):
        expected_rises(0.0, 1e-9, [])


def test_a_change_after_rise_k_is_taken_at_its_fall_and_sets_period_k_plus_one():
    print("moduli 8 8 8 9 8 11 12: each value goes out after the rise before its period")
    sequence = [8, 8, 8, 9, 8, 11, 12]
    rises = expected_rises(5e-9, PERIOD, sequence)
    for name in divider_frac.OFFSETS:
        presented = changes(rises, sequence, offset_of(name, PERIOD))
        assert [swallow for _, swallow in presented] == [0, 0, 1, 0, 3, 4]
        for index, (moment, _) in enumerate(presented):
            assert rises[index] <= moment < rises[index + 1]
        assert taken_at_fall(presented, rises, sequence) == sequence


def test_a_change_presented_after_the_fall_sets_the_period_after_next():
    print("presented 5 clock periods after the rise, past a fall at 4: one period late")
    sequence = [8, 8, 9, 8, 9, 9, 8]
    rises = expected_rises(5e-9, PERIOD, sequence)
    late = taken_at_fall(changes(rises, sequence, 5 * PERIOD), rises, sequence)
    assert late == [8, 8, 8, 9, 8, 9, 9]
    errors = count_errors(late, sequence)
    assert errors == [0, 0, 1, 1, 1, 0, 1]


def test_offsets_late_and_early():
    assert offset_of("late", 1e-9) == pytest.approx(1.3e-9)
    assert offset_of("early", 1e-9) == 0.0
    with pytest.raises(ValueError):
        offset_of("middle", 1e-9)


# program bits

def test_bit_levels_are_the_complement_of_s():
    print("S = 1 and S = 4 at 1.2 V")
    assert bit_levels(1, 1.2) == pytest.approx([0.0, 1.2, 1.2])
    assert bit_levels(4, 1.2) == pytest.approx([1.2, 1.2, 0.0])
    with pytest.raises(ValueError):
        bit_levels(5, 1.2)


def test_sequence_text_steps_only_the_bits_that_change():
    print("S from 3 to 4 at 20 ns: every bit steps; back to 3 at 40 ns")
    text = sequence_text(3, [(10e-9, 3), (20e-9, 4), (40e-9, 3)], 1.2, edge=50e-12)
    lines = text.splitlines()
    source = {line.split()[0]: index for index, line in enumerate(lines) if line.startswith("Vs")}
    assert sorted(source) == ["Vs0", "Vs1", "Vs2"]
    bit0 = lines[source["Vs0"] + 1:source["Vs1"] - 1]
    values = [float(field) for line in bit0 for field in line[1:].split()]
    assert values == pytest.approx([0.0, 0.0, 19.975e-9, 0.0, 20.025e-9, 1.2, 39.975e-9, 1.2, 40.025e-9, 0.0])
    assert text.count("PWL(") == 3


def test_sequence_text_refuses_overlapping_changes():
    with pytest.raises(ValueError):
        sequence_text(0, [(10e-9, 1), (10.02e-9, 0)], 1.2, edge=50e-12)
    with pytest.raises(ValueError):
        sequence_text(0, [(10e-12, 1)], 1.2, edge=50e-12)


# counting

def test_counts_of_a_right_record_match_every_modulus():
    sequence = moduli(8.5)
    clock, fb = record(sequence)
    counts = period_counts(clock, fb, 0, len(sequence))
    assert counts == sequence
    assert max(count_errors(counts, sequence)) == 0


def test_one_period_one_clock_short_gives_an_error_of_one_at_its_index():
    print("period 8 runs 8 clock periods where 9 were asked for")
    sequence = moduli(8.5)
    assert sequence[8] == 9
    lengths = list(sequence)
    lengths[8] -= 1
    clock, fb = record(lengths)
    errors = count_errors(period_counts(clock, fb, 0, len(sequence)), sequence)
    assert errors[8] == 1
    assert [index for index, error in enumerate(errors) if error] == [8]


def test_one_period_two_clocks_long_gives_two():
    sequence = [11, 12, 12, 11, 12]
    lengths = [11, 12, 14, 11, 12]
    clock, fb = record(lengths)
    assert count_errors(period_counts(clock, fb, 0, 5), sequence) == [0, 0, 2, 0, 0]


def test_a_sequence_taken_one_period_late_shows_at_every_change():
    sequence = moduli(11.99)
    late = sequence[:1] + sequence[:-1]
    clock, fb = record(late)
    errors = count_errors(period_counts(clock, fb, 0, len(sequence)), sequence)
    changed = [index for index in range(1, len(sequence)) if sequence[index] != sequence[index - 1]]
    assert changed
    assert [index for index, error in enumerate(errors) if error] == changed


def test_counting_holds_when_fb_lies_near_a_clock_edge():
    print("fb 2 ps after the clock edge, with 30 ps of wander")
    sequence = [9, 8, 9, 8, 9, 8]
    clock, fb = record(sequence, delay=2e-12)
    fb = fb + 30e-12 * np.array([0, 1, -1, 1, 0, -1, 1])
    assert period_counts(clock, fb, 0, 6) == sequence


def test_counting_starts_at_the_given_fb_rise():
    sequence = [8, 8, 9, 9, 8]
    clock, fb = record([10, 10] + sequence)
    assert period_counts(clock, fb, 2, 5) == sequence


def test_a_divider_that_stops_leaves_missing_periods_at_full_error():
    sequence = [8, 9, 8, 9]
    clock, fb = record(sequence, tail=30)
    counts = period_counts(clock, fb[:3], 0, 4)
    assert counts == [8, 9, None, None]
    assert count_errors(counts, sequence) == [0, 0, 8, 9]


def test_missing_or_garbled_edges_fail():
    clock, fb = record([8, 9, 8])
    with pytest.raises(MeasureError):
        period_counts(clock, [], 0, 3)
    with pytest.raises(MeasureError):
        period_counts([], fb, 0, 3)
    with pytest.raises(MeasureError):
        period_counts(clock, fb[::-1], 0, 3)
    with pytest.raises(MeasureError):
        period_counts(clock, np.where(np.arange(fb.size) == 2, np.nan, fb), 0, 3)
    with pytest.raises(MeasureError):
        period_counts(clock, fb, 9, 3)
    with pytest.raises(MeasureError):
        period_counts(clock[:-6], fb, 0, 3)
    with pytest.raises(MeasureError):
        period_counts(clock[clock > fb[0]], fb, 0, 3)
    with pytest.raises(MeasureError):
        count_errors([8, 9], [8, 9, 8])


def test_anchor_index_finds_the_same_rise_or_fails():
    fb = np.array([1e-9, 9e-9, 17e-9, 26e-9])
    assert anchor_index(fb, 17.1e-9, 0.8e-9) == 2
    with pytest.raises(MeasureError):
        anchor_index(fb, 17.3e-9, 0.8e-9)
    with pytest.raises(MeasureError):
        anchor_index([], 17e-9, 0.8e-9)


def test_cases_cover_both_clocks_and_channels_and_refuse_an_unknown_corner():
    assert divider_frac.cases("ff_cold", full=True) == [(1478.0e6, 8.5), (1478.0e6, 11.99), (400e6, 8.5), (400e6, 11.99)]
    assert divider_frac.cases("ff_cold") == [(1478.0e6, 8.5), (1478.0e6, 11.99)]
    assert divider_frac.cases("ss_hot") == [(400e6, 8.5), (400e6, 11.99)]
    with pytest.raises(ValueError):
        divider_frac.cases("nokit")


def test_a_deck_that_prints_nothing_fails(tmp_path, monkeypatch):
    print("a run whose log lacks the frac_run line")
    monkeypatch.setattr(divider_frac.spice, "run_block", lambda *arguments, **keywords: ("no values here\n", 1.0))
    corner = divider_frac.spice.Corner("tt", 1.2, 27, tmp_path / "header.spice", None)
    with pytest.raises(divider_frac.spice.SimulationError):
        divider_frac.simulate(corner, tmp_path / "run", 1e9, 10e-9, sequence_text(0, [], 1.2))


def test_a_run_without_its_record_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(divider_frac.spice, "run_block", lambda *arguments, **keywords: ("frac_run stop_s=1e-08\n", 1.0))
    corner = divider_frac.spice.Corner("tt", 1.2, 27, tmp_path / "header.spice", None)
    with pytest.raises(MeasureError):
        divider_frac.simulate(corner, tmp_path / "run", 1e9, 10e-9, sequence_text(0, [], 1.2))
