"""Known-answer tests of the tuning measurements"""

from pathlib import Path
from types import SimpleNamespace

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


# band search points for the supply pushing

TT = SimpleNamespace(name="tt", vdd=1.2)
SS_HOT = SimpleNamespace(name="ss_hot", vdd=1.14)


def straight_rows(levels=(0.35, 0.85)):
    """Band b runs from 380 + 30 b MHz at 0.35 V to 480 + 30 b MHz at 0.85 V, straight in V_C."""
    rows = [(band, vc, (380e6 + 30e6 * band) + 200e6 * (vc - 0.35)) for band in range(8) for vc in levels]
    return rows[::-1]


def test_search_points_of_straight_bands():
    print("bands at 430 + 30 b MHz at vdd/2, targets 400 to 600 MHz")
    points = tuning.search_points(straight_rows(), TT)
    assert [band for band, _, _ in points] == [0, 1, 2, 4, 6]
    assert [vc for _, vc, _ in points] == pytest.approx([0.45, 0.55, 0.65, 0.60, 0.55])
    assert [target for _, _, target in points] == pytest.approx([400e6, 450e6, 500e6, 550e6, 600e6])


def test_search_points_take_the_upper_band_only_when_nearer():
    print("450 MHz between 430 and 460 MHz, then 445 MHz nearer the lower band")
    [(band, vc, _)] = tuning.search_points(straight_rows(), TT, targets=[450e6])
    assert (band, vc) == (1, pytest.approx(0.55))
    [(band, vc, _)] = tuning.search_points(straight_rows(), TT, targets=[445e6])
    assert (band, vc) == (0, pytest.approx(0.675))


def test_search_points_follow_a_bent_curve():
    print("three levels, each band rising 40 MHz to vdd/2 and 120 MHz above it")
    rows = []
    for band in range(8):
        base = 400e6 + 30e6 * band
        rows += [(band, 0.35, base), (band, 0.6, base + 40e6), (band, 0.85, base + 160e6)]
    [(band, vc, _)] = tuning.search_points(rows, TT, targets=[510e6])
    assert band == 2
    assert vc == pytest.approx(0.6 + 0.25 * 10 / 120)
    [(band, vc, _)] = tuning.search_points(rows, TT, targets=[420e6])
    assert band == 0
    assert vc == pytest.approx(0.35 + 0.25 * 20 / 40)


def test_search_points_clip_to_the_window():
    print("targets below band 0 and above band 7")
    points = tuning.search_points(straight_rows(), TT, targets=[300e6, 800e6])
    assert [(band, vc) for band, vc, _ in points] == [(0, pytest.approx(0.35)), (7, pytest.approx(0.85))]


def test_search_points_reject_broken_rows():
    print("band 4 missing, band 2 slowing with V_C, a single level, a point twice, vdd/2 outside")
    rows = straight_rows()
    cases = [
        [row for row in rows if row[0] != 4],
        [row if row[0] != 2 else (2, row[1], 1e9 - row[2]) for row in rows],
        [row for row in rows if row[1] == 0.35],
        rows + rows[:1],
        straight_rows(levels=(0.65, 0.85)),
    ]
    for case in cases:
        with pytest.raises(MeasureError):
            tuning.search_points(case, TT)


# supply pushing deck and figure

def runs(text):
    """The control lines of each tran in a deck, from the one after the previous tran."""
    control = text.split(".control", 1)[1].splitlines()
    found, current = [], []
    for line in control:
        current.append(line)
        if line.startswith("tran "):
            found.append(current)
            current = []
    return found


def test_supply_levels_by_corner():
    print("a drop at tt, a drop and a rise at ss_hot")
    assert tuning.supply_levels(TT) == [1.2, 1.15]
    assert tuning.supply_levels(SS_HOT) == [1.14, 1.09, 1.19]


def test_pushing_deck_sets_every_source_to_each_supply():
    print("band 3 at 0.55 V over 1.14, 1.09 and 1.19 V")
    text = tuning.pushing_deck(SS_HOT, 3, 0.55, tuning.supply_levels(SS_HOT))
    levels = runs(text)
    assert len(levels) == 3
    for level, lines in zip(["1.14", "1.09", "1.19"], levels):
        for expected in [f"alter vdd dc={level}", "alter vvc dc=0.55", f"alter vb0 dc={level}", f"alter vb1 dc={level}",
                         "alter vb2 dc=0", "alter vd0 dc=0", f"alter vd1 dc={level}", "alter vd2 dc=0",
                         f"alter vbias_en dc={level}", "save v(p1) v(n1)"]:
            assert expected in lines, (level, expected)
    assert text.count("wrdata supply") == 3
    assert text.startswith("* hq_cco bench") and text.rstrip().endswith(".end")


def test_pushing_deck_keeps_sixty_steps_a_period_when_stretched():
    print("same step at every supply and in the longer run")
    expected = tuning.expected_frequency(TT, 3, 0.55)
    first = [line.split() for line in tuning.pushing_deck(TT, 3, 0.55, [1.2, 1.15]).splitlines() if line.startswith("tran ")]
    longer = [line.split() for line in tuning.pushing_deck(TT, 3, 0.55, [1.2, 1.15], 2.0).splitlines()
              if line.startswith("tran ")]
    assert {fields[1] for fields in first} == {fields[1] for fields in longer}
    assert float(first[0][1]) == pytest.approx(1 / (1.3 * expected * 60), rel=1e-3)
    assert float(first[0][2]) > (6 + 8) / expected
    assert float(longer[0][2]) == pytest.approx(2 * float(first[0][2]), rel=1e-3)


def test_pushing_is_positive_when_the_ring_speeds_up():
    print("500 to 501 MHz is +0.2 %, 500 to 499 MHz is -0.2 %")
    assert tuning.pushing_pct(500e6, 501e6) == pytest.approx(0.2)
    assert tuning.pushing_pct(500e6, 499e6) == pytest.approx(-0.2)
    with pytest.raises(MeasureError):
        tuning.pushing_pct(0.0, 499e6)


def test_worst_pushing_is_the_largest_magnitude():
    print("-0.3 and +0.2 % give 0.3 %, in both orders")
    rows = [{"pushing": -0.3}, {"pushing": 0.2}]
    assert tuning.worst_pushing(rows) == pytest.approx(0.3)
    assert tuning.worst_pushing(rows[::-1]) == pytest.approx(0.3)
    with pytest.raises(MeasureError):
        tuning.worst_pushing([])


def fake_pushing_runs(monkeypatch, frequencies, short_first=False):
    """Answer each pushing run with steady rings at the given frequencies, one a supply level."""
    calls = []

    def run(deck, folder):
        name, text = deck
        calls.append(text)
        stop = float(next(line for line in text.splitlines() if line.startswith("tran ")).split()[2])
        if short_first and len(calls) == 1:
            stop /= 4
        for index, frequency in enumerate(frequencies):
            time, value = ring_wave([1 / frequency] * int(stop * frequency))
            lines = ["time ring"] + [f"{moment:.9e} {level:.6e}" for moment, level in zip(time, value)]
            (Path(folder) / f"supply{index}.txt").write_text("\n".join(lines) + "\n")
        return "", 30.0

    monkeypatch.setattr(tuning.spice, "write_includes", lambda corner, folder: Path(folder))
    monkeypatch.setattr(tuning.spice, "run", run)
    return calls


def test_measure_pushing_rows(monkeypatch, tmp_path):
    print("ring at 500 MHz, 500.8 MHz at the drop")
    calls = fake_pushing_runs(monkeypatch, [500e6, 500.8e6])
    for name in ("point00", "point01"):
        (tmp_path / name).mkdir()
    rows = tuning.measure_pushing(TT, tmp_path, [(2, 0.6, 500e6), (4, 0.6, 550e6)], log=print, workers=1)
    assert len(calls) == 2
    assert [(row["band"], row["vdd"]) for row in rows] == [(2, 1.15), (4, 1.15)]
    assert [row["pushing"] for row in rows] == pytest.approx([0.16, 0.16], rel=1e-3)


def test_measure_pushing_runs_a_short_window_again(monkeypatch, tmp_path):
    print("first run a quarter of its length, the second one whole")
    calls = fake_pushing_runs(monkeypatch, [500e6, 499e6], short_first=True)
    for name in ("point00", "point00_again"):
        (tmp_path / name).mkdir()
    rows = tuning.measure_pushing(TT, tmp_path, [(2, 0.6, 500e6)], log=print, workers=1)
    assert len(calls) == 2
    assert rows[0]["pushing"] == pytest.approx(-0.2, rel=1e-3)
