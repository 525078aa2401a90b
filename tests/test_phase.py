"""Known-answer tests of the quadrature, duty and shortest-phase measurements"""

import numpy as np
import pytest

from hq.measure import MeasureError
from hq.phase import (
    clock_edges,
    duty_cycle,
    duty_error,
    phases,
    pulse_count,
    quadrature_error,
    read_clocks,
    shortest_phase,
    spacings,
)

NAMES = ["v(clk0)", "v(clk90)", "v(clk180)", "v(clk270)"]
VDD = 1.2
PERIOD = 1 / 600e6
EDGE = 40e-12
STEP = 2e-12


def square(time, period, delay, duty=0.5):
    """Clock with linear edges, rising at delay + k period, high for duty of the period."""
    phase = np.mod(time - delay, period)
    high = duty * period
    rise = np.clip(phase / EDGE, 0, 1)
    fall = np.clip((phase - high) / EDGE, 0, 1)
    return VDD * (rise - fall)


def quadrature(offsets_deg, cycles=12):
    """Four clocks at 0, 90, 180 and 270 degrees plus the given offsets, and their rising edges."""
    time = np.arange(0, cycles * PERIOD, STEP)
    rises = []
    for index, offset in enumerate(offsets_deg):
        delay = (90 * index + offset) / 360 * PERIOD + 0.1 * PERIOD
        rise, _ = clock_edges(time, square(time, PERIOD, delay), VDD)
        rises.append(rise)
    return rises


# quadrature spacing

def test_exact_quadrature_has_no_error():
    error, found = quadrature_error(quadrature([0, 0, 0, 0]))
    assert found == pytest.approx([90, 90, 90, 90], abs=1e-3)
    assert error == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("position", [0, 1, 2, 3])
@pytest.mark.parametrize("sign", [1, -1])
def test_one_clock_three_degrees_off_in_each_position(position, sign):
    offsets = [0, 0, 0, 0]
    offsets[position] = 3 * sign
    error, found = quadrature_error(quadrature(offsets))
    assert error == pytest.approx(3, abs=0.01)
    before, after = (position - 1) % 4, position
    assert found[before] == pytest.approx(90 + 3 * sign, abs=0.01)
    assert found[after] == pytest.approx(90 - 3 * sign, abs=0.01)


def test_worst_spacing_is_taken_whichever_comes_first():
    largest_first, spacings_first = quadrature_error(quadrature([0, 5, 4, 0]))
    largest_last, spacings_last = quadrature_error(quadrature([0, 0, -4, -5]))
    assert spacings_first == pytest.approx([95, 89, 86, 90], abs=0.01)
    assert spacings_last == pytest.approx([90, 86, 89, 95], abs=0.01)
    assert largest_first == pytest.approx(5, abs=0.01)
    assert largest_last == pytest.approx(5, abs=0.01)


def test_error_is_in_degrees_not_a_share_of_the_period():
    error, _ = quadrature_error(quadrature([0, 6, 0, 0]))
    assert error == pytest.approx(6, abs=0.01)


def test_spacing_is_measured_from_each_clock_to_the_next():
    found = spacings(quadrature([0, 10, 0, 0]))
    assert found[0] == pytest.approx(100, abs=0.01)
    assert found[1] == pytest.approx(80, abs=0.01)


def test_swapped_clocks_read_half_a_turn_off():
    rises = quadrature([0, 0, 0, 0])
    error, found = quadrature_error([rises[0], rises[3], rises[2], rises[1]])
    assert found == pytest.approx([270, 270, 270, 270], abs=0.01)
    assert error == pytest.approx(180, abs=0.01)


def test_clock_from_the_wrong_stage_reads_its_offset():
    error, found = quadrature_error(quadrature([0, 0, 0, 45]))
    assert found == pytest.approx([90, 90, 135, 45], abs=0.01)
    assert error == pytest.approx(45, abs=0.01)


def test_missing_clock_edges_fail():
    rises = quadrature([0, 0, 0, 0])
    with pytest.raises(MeasureError):
        quadrature_error([rises[0], rises[1][:2], rises[2], rises[3]])


def test_clocks_at_different_frequencies_fail():
    time = np.arange(0, 12 * PERIOD, STEP)
    rises = quadrature([0, 0, 0, 0])
    rises[2], _ = clock_edges(time, square(time, 1.1 * PERIOD, 0.3 * PERIOD), VDD)
    with pytest.raises(MeasureError):
        quadrature_error(rises)


# duty cycle

@pytest.mark.parametrize("duty", [0.40, 0.50, 0.53])
def test_duty_of_a_known_clock(duty):
    time = np.arange(0, 12 * PERIOD, STEP)
    rise, fall = clock_edges(time, square(time, PERIOD, 0.2 * PERIOD, duty), VDD)
    assert duty_cycle(rise, fall) == pytest.approx(100 * duty, abs=0.02)


def test_duty_error_is_the_worst_distance_from_half_in_both_orders():
    assert duty_error([49.0, 52.5]) == pytest.approx(2.5)
    assert duty_error([52.5, 49.0]) == pytest.approx(2.5)
    assert duty_error([47.0, 51.0]) == pytest.approx(3.0)


def test_swapped_edge_lists_fail_the_duty():
    time = np.arange(0, 12 * PERIOD, STEP)
    rise, fall = clock_edges(time, square(time, PERIOD, 0.2 * PERIOD, 0.4), VDD)
    assert duty_cycle(fall, rise) == pytest.approx(60, abs=0.02)
    with pytest.raises(MeasureError):
        duty_cycle(rise, np.concatenate([fall, fall[:3] + 1e-12]))


# shortest phase and runts

def test_phases_of_a_steady_clock():
    time = np.arange(0, 10 * PERIOD, STEP)
    found, runts = phases(time, square(time, PERIOD, 0.25 * PERIOD, 0.48), VDD, PERIOD)
    assert runts == 0
    assert min(found) == pytest.approx(48, abs=0.05)
    assert max(found) == pytest.approx(52, abs=0.05)


def test_short_pulse_sets_the_shortest_phase():
    time = np.arange(0, 10 * PERIOD, STEP)
    value = square(time, PERIOD, 0.25 * PERIOD)
    start = 6.25 * PERIOD
    value[(time >= start) & (time < start + PERIOD)] = square(time, PERIOD, 0.25 * PERIOD, 0.2)[(time >= start) & (time < start + PERIOD)]
    shortest, runts = shortest_phase(time, [square(time, PERIOD, 0.5 * PERIOD), value], VDD, PERIOD)
    assert shortest == pytest.approx(20, abs=0.1)
    assert runts == 0


def test_runt_pulse_that_misses_the_rail_is_counted():
    time = np.arange(0, 4 * PERIOD, STEP)
    value = np.zeros_like(time)
    pulse = (time > 1.0 * PERIOD) & (time < 1.4 * PERIOD)
    value[pulse] = 0.7
    value[time > 2.5 * PERIOD] = VDD
    found, runts = phases(time, value, VDD, PERIOD)
    assert runts == 1
    assert min(found) == pytest.approx(40, abs=0.5)


def test_glitch_below_half_supply_is_a_phase_of_zero():
    time = np.arange(0, 6 * PERIOD, STEP)
    value = square(time, PERIOD, 0.25 * PERIOD)
    dip = (time > 3.0 * PERIOD) & (time < 3.1 * PERIOD)
    value[dip] = 0.45
    shortest, runts = shortest_phase(time, [value], VDD, PERIOD)
    assert runts == 1
    assert shortest == 0.0


def test_glitch_on_an_idle_output_is_counted():
    time = np.arange(0, 4 * PERIOD, STEP)
    value = np.zeros_like(time)
    value[(time > PERIOD) & (time < 1.2 * PERIOD)] = 0.5
    value[time > 2.5 * PERIOD] = VDD
    value[time > 3.5 * PERIOD] = 0
    found, runts = phases(time, value, VDD, PERIOD)
    assert runts == 1
    assert 0.0 in found


def test_small_ripple_is_not_a_glitch():
    time = np.arange(0, 6 * PERIOD, STEP)
    value = square(time, PERIOD, 0.25 * PERIOD) + 0.05 * np.sin(2 * np.pi * time / (0.07 * PERIOD))
    found, runts = phases(time, value, VDD, PERIOD)
    assert runts == 0
    assert min(found) > 45


def test_pulse_count_in_a_window():
    time = np.arange(0, 10 * PERIOD, STEP)
    value = square(time, PERIOD, 0.25 * PERIOD)
    assert pulse_count(time, value, VDD, 2 * PERIOD, 7 * PERIOD) == 5
    assert pulse_count(time, np.zeros_like(time), VDD, 0, 10 * PERIOD) == 0


def test_no_whole_phase_fails():
    time = np.arange(0, 2 * PERIOD, STEP)
    with pytest.raises(MeasureError):
        shortest_phase(time, [np.zeros_like(time)], VDD, PERIOD)


def test_unequal_arrays_fail():
    with pytest.raises(MeasureError):
        phases(np.arange(5.0), np.arange(4.0), VDD, PERIOD)


# waveform files

@pytest.fixture
def known_file(tmp_path):
    """Four clocks in the wrdata layout, clk90 3 degrees late and clk0 at 52 % duty."""
    time = np.arange(0, 12 * PERIOD, STEP)
    columns = []
    for index, offset in enumerate([0, 3, 0, 0]):
        delay = (90 * index + offset) / 360 * PERIOD + 0.1 * PERIOD
        columns.append(square(time, PERIOD, delay, 0.52 if index == 0 else 0.5))
    rows = [" ".join(["time", *NAMES])]
    rows += [" ".join(f"{value:.12e}" for value in row) for row in zip(time, *columns)]
    path = tmp_path / "quadrature.txt"
    path.write_text("\n".join(rows) + "\n")
    return path


def test_known_file_gives_its_quadrature_and_duty(known_file):
    time, values = read_clocks(known_file, NAMES)
    edges = [clock_edges(time, value, VDD) for value in values]
    error, found = quadrature_error([rise for rise, _ in edges])
    assert error == pytest.approx(3, abs=0.02)
    assert found[0] == pytest.approx(93, abs=0.02)
    assert duty_cycle(*edges[0]) == pytest.approx(52, abs=0.05)


def test_truncated_file_fails(known_file):
    text = known_file.read_text()
    known_file.write_text(text[: len(text) // 2 + 7])
    with pytest.raises(MeasureError):
        read_clocks(known_file, NAMES)


def test_garbled_file_fails(known_file):
    lines = known_file.read_text().splitlines()
    fields = lines[40].split()
    fields[2] = "1.2e-0x"
    lines[40] = " ".join(fields)
    known_file.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        read_clocks(known_file, NAMES)


def test_repeated_time_rows_are_dropped(known_file):
    lines = known_file.read_text().splitlines()
    lines.insert(41, lines[40])
    known_file.write_text("\n".join(lines) + "\n")
    time, values = read_clocks(known_file, NAMES)
    assert np.all(np.diff(time) > 0)
    assert quadrature_error([clock_edges(time, value, VDD)[0] for value in values])[0] == pytest.approx(3, abs=0.02)


def test_time_going_back_fails(known_file):
    lines = known_file.read_text().splitlines()
    lines[40], lines[41] = lines[41], lines[40]
    known_file.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        read_clocks(known_file, NAMES)


def test_missing_column_fails(known_file):
    with pytest.raises(MeasureError):
        read_clocks(known_file, NAMES + ["v(clk45)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_clocks(tmp_path / "none.txt", NAMES)
