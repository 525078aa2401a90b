"""Known-answer tests of the two-run form: count, correction sign and behavioural fits"""

from pathlib import Path

import numpy as np
import pytest

from hq import loop, spice
from hq.measure import (
    MeasureError,
    count_error,
    correction_sign,
    cycle_counts,
    read_wrdata,
    reference_spur,
    rising_edges,
)

from edges import CASES, REFERENCE, VDD, reference_edges


def output_edges(period=2e-9, delay=5.4e-9, stop=240e-9):
    return np.arange(delay, stop, period)


# clk0 edges per reference period

def test_ten_edges_in_every_period():
    counts = cycle_counts(output_edges(), reference_edges(11, 5e-9))
    print("counts at ten times the reference:", counts)
    assert list(counts) == [10] * 10
    assert count_error(counts, 10) == 0


def test_edges_on_the_reference_edges_still_count_ten():
    # every tenth output edge sits on a reference edge, a few fs either side
    output = output_edges(delay=5e-9)
    output = output + 3e-15 * np.sin(np.arange(output.size))
    assert list(cycle_counts(output, reference_edges(11, 5e-9))) == [10] * 10


def test_half_the_output_frequency_counts_five():
    counts = cycle_counts(output_edges(period=4e-9), reference_edges(11, 5e-9))
    assert list(counts) == [5] * 10
    assert count_error(counts, 10) == 50


def test_twelve_times_the_reference():
    counts = cycle_counts(output_edges(period=REFERENCE / 12), reference_edges(11, 5e-9))
    assert count_error(counts, 12) == 0
    assert count_error(counts, 10) == 20


def test_a_missing_edge_and_an_extra_edge_each_count_one():
    output = output_edges()
    missing = np.delete(output, 47)
    extra = np.sort(np.append(output, output[80] + 0.5e-9))
    for edges in (missing, extra):
        counts = cycle_counts(edges, reference_edges(11, 5e-9))
        print("counts with one edge moved:", counts)
        assert count_error(counts, 10) == 1


def test_output_that_stops_early_fails():
    with pytest.raises(MeasureError):
        cycle_counts(output_edges(stop=150e-9), reference_edges(11, 5e-9))


def test_too_few_reference_edges_fail():
    with pytest.raises(MeasureError):
        cycle_counts(output_edges(), reference_edges(8, 5e-9))
    with pytest.raises(MeasureError):
        count_error([], 10)


# correction sign

def test_late_fb_with_higher_vc_is_right_in_either_order():
    late, early = (50e-12, 0.6012), (-50e-12, 0.6008)
    assert correction_sign([early, late]) == 1
    assert correction_sign([late, early]) == 1


def test_late_fb_with_lower_vc_is_wrong_in_either_order():
    late, early = (50e-12, 0.6008), (-50e-12, 0.6012)
    assert correction_sign([early, late]) == -1
    assert correction_sign([late, early]) == -1


def test_sign_follows_the_errors_not_their_labels():
    # both runs early, the less early one ends higher: still the right sign
    assert correction_sign([(-80e-12, 0.59), (-20e-12, 0.61)]) == 1


def test_undecided_or_garbled_sign_fails():
    for runs in ([(50e-12, 0.6), (50e-12, 0.61)], [(50e-12, 0.6), (-50e-12, 0.6)],
                 [(50e-12, np.nan), (-50e-12, 0.6)], [(50e-12, 0.6)]):
        with pytest.raises(MeasureError):
            correction_sign(runs)


# figures of a short run in lock

def known_run(name):
    return loop.Run(None, 10, 0.0, 500e6, 0.0, 0.0, 0.0, CASES / name, 0.0, None, -50e-12)


def test_lock_file_gives_its_figures():
    figures = loop.lock_figures(known_run("lock_known.txt"), VDD)
    print("record of lock_known.txt (ps):", np.round(figures["record"] * 1e12, 2))
    assert figures["initial_error"] == pytest.approx(-50e-12, abs=0.05e-12)
    assert figures["lock_error_ps"] == pytest.approx(30.0, abs=0.05)
    assert figures["ratio"] == pytest.approx(10.0, abs=1e-6)
    assert figures["count_error"] == 0
    assert figures["vc_mean"] == pytest.approx(0.6, abs=1e-9)
    assert figures["spur"]["spur_dbc"] < -100


def test_truncated_lock_file_fails():
    with pytest.raises(MeasureError):
        loop.lock_figures(known_run("lock_truncated.txt"), VDD)


def test_ten_cycles_resolve_the_reference_spur():
    waves = read_wrdata(CASES / "spur_known.txt", ["v(ref)", "v(clk0)"])
    reference = rising_edges(waves["time"], waves["v(ref)"], VDD / 2)
    for first in (0, 7, 14):
        window = reference[first:first + 11]
        spur = reference_spur(waves["time"], waves["v(clk0)"], window, 10, 10, VDD / 2)
        assert spur["spur_dbc"] == pytest.approx(-56.08, abs=0.2)


# behavioural ring and start in lock

def quadratic_rows(bands=(2, 3, 4), drives=(0.48, 0.50, 0.52)):
    curve = [500.0, 4000.0, 5000.0]
    rows, biases = [], []
    for band, drive in zip(bands, drives):
        offset = drive - 0.5
        rows.append((band, 0.6, 1e6 * (curve[0] + curve[1] * offset + curve[2] * offset**2)))
        biases.append(VDD - drive)
    return rows, biases


def test_ring_fit_recovers_a_known_curve():
    rows, biases = quadratic_rows(bands=(2, 3, 4, 3), drives=(0.47, 0.5, 0.53, 0.51))
    ring = loop.fit_ring(rows, biases, VDD, drive=0.5)
    assert ring.coefficients == pytest.approx([500.0, 4000.0, 5000.0], rel=1e-6)
    assert ring.frequency(0.52) == pytest.approx(1e6 * (500 + 80 + 2), rel=1e-9)
    assert ring.residual_pct < 1e-6


def test_ring_point_off_the_curve_fails():
    rows, biases = quadratic_rows(bands=(2, 3, 4, 3), drives=(0.47, 0.5, 0.53, 0.51))
    band, vc, frequency = rows[1]
    rows[1] = (band, vc, frequency * 1.01)
    with pytest.raises(MeasureError):
        loop.fit_ring(rows, biases, VDD)


def test_ring_fit_needs_three_levels():
    rows, biases = quadratic_rows()
    with pytest.raises(MeasureError):
        loop.fit_ring(rows[:2], biases[:2], VDD)
    with pytest.raises(MeasureError):
        loop.fit_ring(rows, biases[:2], VDD)


def test_tuning_gain_uses_the_nearest_points_of_the_band():
    table = [(2, 0.6, 470e6), (3, 0.6, 495e6), (3, 0.7, 555e6), (3, 0.6086, 500.16e6), (4, 0.6, 524e6)]
    preset = loop.Preset(3, 0.6086, 500.16e6, table)
    assert loop.tuning_gain(preset) == pytest.approx(5.16e6 / 0.0086, rel=1e-9)


def test_tuning_gain_without_two_points_fails():
    with pytest.raises(MeasureError):
        loop.tuning_gain(loop.Preset(3, 0.6, 495e6, [(3, 0.6, 495e6), (2, 0.6, 470e6)]))
    with pytest.raises(MeasureError):
        loop.tuning_gain(loop.Preset(3, 0.6, 495e6, [(3, 0.6, 495e6), (3, 0.7, 480e6)]))


def test_behavioural_cells_are_taken_out_of_a_netlist():
    text = "\n".join([
        "* cells", ".subckt hq_vi a b", "M1 a b", ".ends hq_vi",
        ".SUBCKT hq_cco pbias p1", "+ n1", "XMsrc vr pbias", ".ends", ".subckt hq_cp up dn", ".ends hq_cp",
    ])
    kept = loop.without_subcircuits(text, {"hq_cco"})
    assert spice.subcircuit_names(kept) == {"hq_vi", "hq_cp"}
    assert "XMsrc" not in kept and "+ n1" not in kept


def test_netlist_without_ends_fails():
    with pytest.raises(Exception):
        loop.without_subcircuits(".subckt hq_cco a b\nM1 a b\n", {"hq_cco"})


# block decks read by the settling run

DIVIDER_LOG = """divide n=8 period_s=2E-09 worst_ratio_error=1.5E-05 delay_s=3.27618E-10
divide n=9 period_s=2E-09 worst_ratio_error=1.2E-14 delay_s=3.32018E-10
divide n=10 period_s=2E-09 worst_ratio_error=8.9E-15 delay_s=3.34818E-10
divide n=11 period_s=2E-09 worst_ratio_error=8.9E-15 delay_s=3.34518E-10
divide n=12 period_s=2E-09 worst_ratio_error=2.5E-14 delay_s=3.34918E-10
"""


def fake_deck(monkeypatch, text):
    monkeypatch.setattr(loop.spice, "run_block", lambda *arguments, **keywords: (text, 1.0))


def test_divider_delay_is_read_at_its_own_n(monkeypatch):
    fake_deck(monkeypatch, DIVIDER_LOG)
    assert loop.divider_timing(None, "unused", 10, 500e6, log=print) == pytest.approx(334.818e-12)
    assert loop.divider_timing(None, "unused", 8, 500e6, log=print) == pytest.approx(327.618e-12)


def test_divider_that_miscounts_or_is_garbled_fails(monkeypatch):
    for text in (DIVIDER_LOG.replace("worst_ratio_error=8.9E-15", "worst_ratio_error=1"),
                 DIVIDER_LOG.replace("n=10 ", "n=13 "),
                 DIVIDER_LOG.replace("delay_s=3.34818E-10", "delay_s=2.5E-9")):
        fake_deck(monkeypatch, text)
        with pytest.raises(MeasureError):
            loop.divider_timing(None, "unused", 10, 500e6, log=print)
    fake_deck(monkeypatch, DIVIDER_LOG.replace("delay_s=3.34818E-10", "delay_s=3.3x"))
    with pytest.raises(Exception):
        loop.divider_timing(None, "unused", 10, 500e6, log=print)


class Supply:
    name = "tt"
    vdd = VDD
    netlist = None


TRANSFER = {(3, 0.6): "transfer band=3 vc=0.6 ix=2.9e-05 pbias=0.70104 slope=5.1e-05 pole_hz=1.6e+08 peaking_db=0",
            (4, 0.5): "transfer band=4 vc=0.5 ix=2.6e-05 pbias=0.71015 slope=5.3e-05 pole_hz=1.7e+08 peaking_db=0"}


def fake_converter_deck(monkeypatch, edit=lambda line: line):
    """Answer each converter deck run with its point's line, passed through edit; keep every call."""
    calls = []

    def run_block(deck, folder, corner, parameters=None, name=None, substitutes=None):
        calls.append((Path(deck).name, dict(parameters), substitutes))
        return edit(TRANSFER[(parameters["band"], parameters["vc"])]), 1.0

    monkeypatch.setattr(loop.spice, "run_block", run_block)
    return calls


def test_pbias_is_read_at_every_point(monkeypatch, tmp_path):
    calls = fake_converter_deck(monkeypatch)
    biases = loop.converter_bias(Supply, tmp_path, [(3, 0.6), (4, 0.5)], log=print)
    assert biases == [pytest.approx(0.70104), pytest.approx(0.71015)]
    print("deck runs:", calls)
    assert calls == [("hq_vi.sp", {"band": 3, "vc": 0.6}, None), ("hq_vi.sp", {"band": 4, "vc": 0.5}, None)]


def test_missing_swapped_or_garbled_pbias_fails(monkeypatch, tmp_path):
    points = [(3, 0.6), (4, 0.5)]
    for edit in (lambda line: line.replace("pbias=0.70104", "pbias=nan"),
                 lambda line: line.replace("pbias=0.70104", "pbias=1.5"),
                 lambda line: line.replace("pbias=0.71015 ", ""),
                 lambda line: line.replace("band=4", "band=5")):
        fake_converter_deck(monkeypatch, edit)
        with pytest.raises(MeasureError):
            loop.converter_bias(Supply, tmp_path, points, log=print)
    for edit in (lambda line: line.replace("pbias=0.70104", "pbias=0.7o"), lambda line: "no result line"):
        fake_converter_deck(monkeypatch, edit)
        with pytest.raises(loop.spice.SimulationError):
            loop.converter_bias(Supply, tmp_path, points, log=print)


def test_divider_deck_runs_only_the_bench_n(monkeypatch):
    asked = []

    def run_block(deck, folder, corner, parameters):
        asked.append(parameters)
        return DIVIDER_LOG, 1.0

    monkeypatch.setattr(loop.spice, "run_block", run_block)
    loop.divider_timing(None, "unused", 10, 500e6, log=print)
    assert asked[0]["n_low"] == 10 and asked[0]["n_high"] == 10


def test_tuning_from_a_counted_table_runs_only_the_vc_steps(monkeypatch):
    from hq import tuning

    table = [(band, VDD / 2, 400e6 + 30e6 * band) for band in range(8)]
    asked = []

    def frequencies(corner, folder, points, log=print, workers=2):
        asked.extend(points)
        return [(band, vc, 400e6 + 30e6 * band + 300e6 * (vc - VDD / 2)) for band, vc in points]

    monkeypatch.setattr(tuning, "measure_frequencies", frequencies)
    preset = loop.tune(Supply, "unused", 500e6, log=print, table=table)
    assert preset.band == 3 and all(band == 3 for band, _ in asked)
    assert abs(preset.frequency - 500e6) < 0.002 * 500e6
    assert preset.table[:8] == table


def test_tuning_table_without_every_band_at_vmid_fails():
    table = [(band, VDD / 2, 400e6 + 30e6 * band) for band in range(7)] + [(7, 0.5, 610e6)]
    with pytest.raises(MeasureError):
        loop.tune(Supply, "unused", 500e6, log=print, table=table)
