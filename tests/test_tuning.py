"""Known-answer tests of the tuning measurements"""

import numpy as np
import pytest

from hq import tuning
from hq.measure import MeasureError
from hq.spice import SimulationError
from hq.tuning import (
    ShortWindow,
    band_overlap,
    divide_error_counts,
    frequency_ratios,
    load_curves,
    parse_transfer,
    ring_frequency,
    worst_divide_error,
)


def ring_wave(periods, steps=50, amplitude=0.8):
    """Differential ring signal whose successive periods are given, sampled evenly within each period."""
    time, value, start = [], [], 0.0
    for period in periods:
        phase = np.arange(steps) / steps
        time.append(start + phase * period)
        value.append(amplitude * np.sin(2 * np.pi * phase))
        start += period
    return np.concatenate(time), np.concatenate(value)


def edges(period, count, delay=0.0):
    return delay + period * np.arange(count)


# ring frequency

def test_ring_frequency_of_a_steady_ring():
    print("steady 523 MHz ring")
    time, value = ring_wave([1 / 523e6] * 12)
    assert ring_frequency(time, value, settle=2e-9) == pytest.approx(523e6, rel=1e-4)


def test_ring_frequency_ignores_the_start_before_settle():
    print("three slow periods, then 500 MHz")
    time, value = ring_wave([4e-9] * 3 + [2e-9] * 10)
    assert ring_frequency(time, value, settle=12e-9) == pytest.approx(500e6, rel=1e-4)


def test_ring_frequency_averages_alternating_periods_exactly():
    print("periods alternating 1.9 and 2.1 ns")
    time, value = ring_wave([1.9e-9, 2.1e-9] * 6)
    assert ring_frequency(time, value, settle=0.5e-9) == pytest.approx(500e6, rel=1e-4)


def test_short_window_raises_with_the_edges_found():
    print("two periods after settle, four asked for")
    time, value = ring_wave([2e-9] * 4)
    with pytest.raises(ShortWindow) as caught:
        ring_frequency(time, value, settle=3e-9, periods=4)
    assert caught.value.edges.size == 2


def test_ring_frequency_rejects_unequal_arrays():
    print("time and value of different lengths")
    time, value = ring_wave([2e-9] * 8)
    with pytest.raises(MeasureError):
        ring_frequency(time[:-3], value, settle=1e-9)


# divide error

def test_divide_error_is_zero_for_exact_division():
    print("fb every 10 ring periods, 0.4 ns late")
    ring = edges(1e-9, 80)
    fb = ring[::10] + 0.4e-9
    errors, periods = divide_error_counts(ring, fb, 10, start=0.5e-9, stop=79.5e-9)
    assert (errors, periods) == (0, 6)


def test_divide_error_counts_a_wrong_modulus_once():
    print("one fb period of 11 ring periods")
    ring = edges(1e-9, 80)
    fb = ring[[0, 10, 21, 31, 41, 51, 61, 71]] + 0.4e-9
    errors, _ = divide_error_counts(ring, fb, 10, start=0.5e-9, stop=79.5e-9)
    assert errors == 1


def test_divide_error_counts_a_missing_fb_edge():
    print("one fb edge missing, N = 12")
    ring = edges(0.8e-9, 100)
    fb = ring[[0, 12, 36, 48, 60, 72, 84, 96]] + 0.3e-9
    errors, _ = divide_error_counts(ring, fb, 12, start=0.2e-9, stop=79e-9)
    assert errors == 12


def test_divide_error_counts_a_divider_that_stops():
    print("fb stops after two periods")
    ring = edges(1e-9, 80)
    fb = ring[[0, 8, 16]] + 0.4e-9
    errors, periods = divide_error_counts(ring, fb, 8, start=0.2e-9, stop=79.5e-9)
    assert periods == 2
    assert errors >= 50


def test_divide_error_counts_no_fb_at_all():
    print("no fb edge in the window")
    ring = edges(1e-9, 80)
    errors, periods = divide_error_counts(ring, np.array([]), 8, start=0.5e-9, stop=79.5e-9)
    assert periods == 0
    assert errors > 60


def test_divide_error_with_ring_and_fb_swapped_fails():
    print("ring and fb edge lists swapped")
    ring = edges(1e-9, 80)
    fb = ring[::10] + 0.4e-9
    with pytest.raises(MeasureError):
        divide_error_counts(fb, ring, 10, start=0.5e-9, stop=79.5e-9)


def test_worst_divide_error_in_both_orders():
    print("worst of 0 and 3 counts, both orders")
    first = [{"divide": 8, "errors": 0}, {"divide": 12, "errors": 3}]
    assert worst_divide_error(first) == 3
    assert worst_divide_error(first[::-1]) == 3
    with pytest.raises(MeasureError):
        worst_divide_error([])


# band overlap

def test_band_overlap_of_two_bands():
    print("300 to 500 and 400 to 700 MHz")
    assert band_overlap({0: (300e6, 500e6), 1: (400e6, 700e6)}) == pytest.approx(50.0)


def test_band_overlap_takes_the_least_pair_in_both_orders():
    print("least pair first, then last")
    spans = {0: (300e6, 500e6), 1: (480e6, 700e6), 2: (550e6, 750e6)}
    assert band_overlap(spans) == pytest.approx(10.0)
    reversed_spans = {0: (300e6, 500e6), 1: (350e6, 650e6), 2: (630e6, 830e6)}
    assert band_overlap(reversed_spans) == pytest.approx(10.0)


def test_band_overlap_of_a_gap_is_zero():
    print("gap between 390 and 410 MHz")
    assert band_overlap({0: (300e6, 390e6), 1: (410e6, 700e6)}) == 0.0


def test_band_overlap_skips_pairs_outside_the_range():
    print("first pair wholly below 400 MHz")
    spans = {0: (200e6, 300e6), 1: (250e6, 350e6), 2: (340e6, 700e6)}
    assert band_overlap(spans) == pytest.approx(10.0)


def test_band_overlap_rejects_missing_and_garbled_bands():
    print("band 1 missing, then a band with no frequency")
    with pytest.raises(MeasureError):
        band_overlap({0: (300e6, 500e6), 2: (400e6, 700e6)})
    with pytest.raises(MeasureError):
        band_overlap({0: (300e6, 500e6), 1: (float("nan"), 700e6)})


# converter transfer lines

LINES = [
    "transfer band=0 vc=0.35 ix=1.3e-05 pbias=0.7412 slope=3.7e-05 pole_hz=1.3e+08 peaking_db=0.1",
    "transfer band=7 vc=0.79 ix=5.1e-05 pbias=0.5866 slope=7.4e-05 pole_hz=9.2e+07 peaking_db=0",
]
POINTS = [(0, 0.35), (7, 0.79)]


def test_transfer_lines_are_read_in_order():
    print("two converter points")
    rows = parse_transfer("\n".join(["noise"] + LINES), POINTS)
    assert [row["band"] for row in rows] == [0, 7]
    assert rows[1]["pole_hz"] == pytest.approx(92e6)
    assert rows[0]["slope"] == pytest.approx(3.7e-5)


def test_transfer_with_a_missing_line_fails():
    print("one of two points missing")
    with pytest.raises(SimulationError):
        parse_transfer(LINES[0], POINTS)


def test_transfer_with_a_garbled_value_fails():
    print("pole_hz not a number")
    with pytest.raises(SimulationError):
        parse_transfer("\n".join([LINES[0], LINES[1].replace("9.2e+07", "abc")]), POINTS)


def test_transfer_answering_another_point_fails():
    print("points swapped")
    with pytest.raises(MeasureError):
        parse_transfer("\n".join(LINES[::-1]), POINTS)


def test_transfer_with_a_negative_slope_fails():
    print("slope of the wrong sign")
    with pytest.raises(MeasureError):
        parse_transfer("\n".join([LINES[0].replace("slope=3.7e-05", "slope=-3.7e-05"), LINES[1]]), POINTS)


def test_transfer_without_pbias_fails():
    print("pbias missing from the second point")
    with pytest.raises(MeasureError):
        parse_transfer("\n".join([LINES[0], LINES[1].replace("pbias=0.5866 ", "")]), POINTS)


# converter transfer runs

class Corner:
    name = "ss_hot"
    vdd = 1.14
    netlist = None


def fake_converter_deck(monkeypatch, answer):
    """Replace the deck run by answer(parameters) and keep every call."""
    calls = []

    def run_block(deck, folder, corner, parameters=None, name=None, substitutes=None):
        calls.append({"deck": deck, "parameters": dict(parameters), "substitutes": substitutes})
        return answer(parameters), 2.0

    monkeypatch.setattr(tuning.spice, "run_block", run_block)
    return calls


def line_for(parameters):
    return next(line for line, (band, vc) in zip(LINES, POINTS) if band == parameters["band"] and vc == parameters["vc"])


def test_transfer_runs_the_committed_deck_once_a_point(monkeypatch, tmp_path):
    print("two points, each one run of benches/blocks/hq_vi.sp with its band and V_C")
    calls = fake_converter_deck(monkeypatch, line_for)
    rows = tuning.converter_transfer(Corner, tmp_path, POINTS, workers=1)
    assert [call["parameters"] for call in calls] == [{"band": 0, "vc": 0.35}, {"band": 7, "vc": 0.79}]
    assert all(call["deck"] == tuning.CONVERTER_DECK and call["substitutes"] is None for call in calls)
    assert [row["pbias"] for row in rows] == [pytest.approx(0.7412), pytest.approx(0.5866)]
    assert rows[1]["pole_hz"] == pytest.approx(92e6)


def test_transfer_point_that_fails_is_not_run_again(monkeypatch, tmp_path):
    print("second point finds no operating point")

    def answer(parameters):
        if parameters["band"] == 7:
            raise SimulationError("hq_vi.sp: 'Error' in the log")
        return line_for(parameters)

    calls = fake_converter_deck(monkeypatch, answer)
    with pytest.raises(SimulationError):
        tuning.converter_transfer(Corner, tmp_path, POINTS, workers=1)
    assert [call["parameters"]["band"] for call in calls] == [0, 7]


def test_committed_converter_deck_starts_the_ring_without_shunts():
    print("the deck sets the taps' start and has no rshunt or gshunt option")
    text = tuning.CONVERTER_DECK.read_text().lower()
    nodeset = next(line for line in text.splitlines() if line.startswith(".nodeset"))
    assert all(f"v({side}{stage})=" in nodeset for stage in range(1, 5) for side in "pn")
    assert "rshunt" not in text and "gshunt" not in text


# extracted against schematic

SCHEMATIC = [(0, 0.35, 280e6), (0, 0.85, 560e6), (7, 0.35, 440e6), (7, 0.85, 830e6)]


def test_frequency_ratios_of_a_scaled_run():
    print("extracted run at 0.7 times the schematic, band 7 top at 0.6")
    extracted = [(band, vc, 0.7 * frequency) for band, vc, frequency in SCHEMATIC]
    extracted[3] = (7, 0.85, 0.6 * 830e6)
    ratios = frequency_ratios(SCHEMATIC, extracted)
    assert [(band, vc) for band, vc, _ in ratios] == [(band, vc) for band, vc, _ in SCHEMATIC]
    assert [ratio for _, _, ratio in ratios] == pytest.approx([0.7, 0.7, 0.7, 0.6])


def test_frequency_ratios_in_both_orders():
    print("reference and other swapped give the inverse, whatever the row order")
    extracted = [(band, vc, 0.5 * frequency) for band, vc, frequency in reversed(SCHEMATIC)]
    forward = {(band, vc): ratio for band, vc, ratio in frequency_ratios(SCHEMATIC, extracted)}
    backward = {(band, vc): ratio for band, vc, ratio in frequency_ratios(extracted, SCHEMATIC)}
    assert sorted(forward) == sorted(backward)
    assert list(forward.values()) == pytest.approx([0.5] * 4)
    assert list(backward.values()) == pytest.approx([2.0] * 4)


def test_frequency_ratios_with_a_missing_point_fail():
    print("extracted run lacks band 7 at the top")
    with pytest.raises(MeasureError):
        frequency_ratios(SCHEMATIC, SCHEMATIC[:3])


def test_frequency_ratios_with_a_point_moved_fail():
    print("extracted run at 0.84 V in place of 0.85 V")
    moved = SCHEMATIC[:3] + [(7, 0.84, 600e6)]
    with pytest.raises(MeasureError):
        frequency_ratios(SCHEMATIC, moved)


def test_frequency_ratios_with_no_frequency_fail():
    print("a zero frequency in the extracted run")
    broken = SCHEMATIC[:3] + [(7, 0.85, 0.0)]
    with pytest.raises(MeasureError):
        frequency_ratios(SCHEMATIC, broken)


def test_curves_record_is_read(tmp_path):
    print("curves record with two rows")
    path = tmp_path / "curves.json"
    path.write_text('{"corner": "tt", "vdd": 1.2, "ring": "schematic", "rows": [[0, 0.35, 2.8e8], [7, 0.85, 8.3e8]]}')
    record = load_curves(path)
    assert record["rows"] == [(0, 0.35, 2.8e8), (7, 0.85, 8.3e8)]


def test_curves_record_missing_or_garbled_fails(tmp_path):
    print("missing file, truncated JSON, no rows key, negative frequency, band 9")
    with pytest.raises(MeasureError):
        load_curves(tmp_path / "absent.json")
    cases = [
        '{"corner": "tt", "vdd": 1.2, "ring": "schematic", "rows": [[0, 0.35, 2.8e8]',
        '{"corner": "tt", "vdd": 1.2, "ring": "schematic"}',
        '{"corner": "tt", "vdd": 1.2, "ring": "schematic", "rows": [[0, 0.35, -2.8e8]]}',
        '{"corner": "tt", "vdd": 1.2, "ring": "schematic", "rows": [[0, 0.35]]}',
    ]
    for number, text in enumerate(cases):
        path = tmp_path / f"case{number}.json"
        path.write_text(text)
        with pytest.raises(MeasureError):
            load_curves(path)
    path = tmp_path / "band.json"
    path.write_text('{"corner": "tt", "vdd": 1.2, "ring": "schematic", "rows": [[9, 0.35, 2.8e8]]}')
    with pytest.raises((MeasureError, ValueError)):
        load_curves(path)
