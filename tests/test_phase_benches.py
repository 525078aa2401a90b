"""Known-answer tests of the band search, the V_C steps and the schedules of the phase generator benches"""

import itertools
import sys
from pathlib import Path

import numpy as np
import pytest

from hq import tuning
from hq.measure import MeasureError
from hq.spice import Corner

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import gate  # noqa: E402
import quadrature  # noqa: E402

CORNER = Corner("tt", 1.2, 27, Path("header.spice"), None)


@pytest.fixture
def ring(monkeypatch):
    """Ring runs answered from a table of band frequencies, with every band asked for recorded."""
    asked = []
    table = {}

    def frequency(corner, folder, band, vc):
        assert vc == pytest.approx(corner.vdd / 2)
        asked.append(band)
        return table[band], 0.0

    monkeypatch.setattr(tuning, "search_frequency", frequency)
    return table, asked


def nearest(table, target):
    """The band nearest the target, the lower one on a tie."""
    return min(table, key=lambda band: (abs(table[band] - target), band))


# band search

def test_search_takes_the_logic_path(ring):
    table, asked = ring
    table.update({band: 410e6 + 30e6 * band for band in range(8)})
    band, frequency = tuning.band_search(CORNER, "unused", 600e6, log=lambda text: None)
    assert asked == [4, 6, 7]
    assert (band, frequency) == (6, 590e6)


@pytest.mark.parametrize("target", [300e6, 420e6, 455e6, 500e6, 545e6, 600e6, 640e6, 700e6])
def test_search_finds_the_nearest_band_with_at_most_four_runs(ring, target):
    table, asked = ring
    table.update({band: 410e6 + 30e6 * band for band in range(8)})
    band, _ = tuning.band_search(CORNER, "unused", target, log=lambda text: None)
    assert band == nearest(table, target)
    assert len(asked) <= 4
    assert asked[0] == tuning.SEARCH_FIRST


def test_search_matches_the_nearest_band_on_random_rings(ring):
    table, asked = ring
    generator = np.random.default_rng(7)
    for _ in range(200):
        steps = generator.uniform(5e6, 40e6, size=8)
        table.clear()
        table.update({band: 380e6 + float(value) for band, value in enumerate(np.cumsum(steps))})
        target = float(generator.uniform(350e6, 700e6))
        band, frequency = tuning.band_search(CORNER, "unused", target, log=lambda text: None)
        assert band == nearest(table, target)
        assert frequency == table[band]


def test_search_keeps_the_lower_band_on_a_tie(ring):
    table, _ = ring
    table.update({band: 400e6 + 40e6 * band for band in range(8)})
    band, _ = tuning.band_search(CORNER, "unused", 580e6, log=lambda text: None)
    assert band == 4


def test_second_target_reuses_the_points_of_the_first(ring):
    table, asked = ring
    table.update({band: 410e6 + 30e6 * band for band in range(8)})
    known = {}
    tuning.band_search(CORNER, "unused", 600e6, known, log=lambda text: None)
    first = len(asked)
    tuning.band_search(CORNER, "unused", 550e6, known, log=lambda text: None)
    assert asked[first:] == [5]
    assert sorted(known) == [4, 5, 6, 7]


# V_C steps

def test_guess_moves_with_the_target_and_stays_in_range():
    assert tuning.vc_guess(CORNER, 600e6, 600e6) == pytest.approx(0.6)
    assert tuning.vc_guess(CORNER, 580e6, 600e6) > 0.6 > tuning.vc_guess(CORNER, 620e6, 600e6)
    assert tuning.vc_guess(CORNER, 100e6, 600e6) == pytest.approx(CORNER.vdd - tuning.VC_MARGIN)


def test_secant_lands_on_a_straight_line():
    def line(vc):
        return 300e6 + 500e6 * vc

    points = [(0.6, line(0.6)), (0.62, line(0.62))]
    vc = tuning.vc_step(CORNER, points, 600e6)
    assert line(vc) == pytest.approx(600e6)


def test_secant_refuses_two_equal_frequencies():
    with pytest.raises(MeasureError):
        tuning.vc_step(CORNER, [(0.6, 590e6), (0.62, 590e6)], 600e6)


# quadrature window

def square(time, period, delay, edge=40e-12):
    """Clock with linear edges, rising at delay + k period, high for half the period."""
    phase = np.mod(time - delay, period)
    return CORNER.vdd * (np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1))


def test_quadrature_figures_leave_out_the_time_before_the_window(tmp_path):
    period = 1 / 600e6
    time = np.arange(0, 20 * period, 2e-12)
    start = 6 * period
    clocks = []
    for index in range(4):
        # clk90 starts 10 degrees late and is on time from the window on
        late = np.where(time < start, 10 / 360 * period, 0.0) if index == 1 else 0.0
        clocks.append(square(time, period, (index / 4 + 0.1) * period + late))
    path = tmp_path / "clocks.txt"
    header = "time " + " ".join(quadrature.PINS)
    np.savetxt(path, np.column_stack([time] + clocks), header=header, comments="")
    whole, _, _, _ = quadrature.figures(path, CORNER.vdd, quadrature.PINS)
    window, spacings, duties, found = quadrature.figures(path, CORNER.vdd, quadrature.PINS, start)
    assert whole > 1
    assert window == pytest.approx(0, abs=0.05)
    assert spacings == pytest.approx([90] * 4, abs=0.05)
    assert duties == pytest.approx([50] * 4, abs=0.1)
    assert found == pytest.approx(period, rel=1e-4)


# gate schedules

def test_turn_off_schedule_keeps_the_case_timing():
    period = 1 / 600e6
    plan = gate.turn_off_schedule(period)
    times = plan["times"]
    assert len(times) == gate.EDGES
    assert times == sorted(times)
    assert plan["opens"] == times[0::2]
    assert plan["on"] - plan["off"] == pytest.approx(gate.OFF_TIME)
    assert plan["reopen"] - plan["on"] == pytest.approx(gate.REOPEN)
    assert plan["off"] in times
    assert plan["stop"] - times[-1] == pytest.approx(gate.CLOSED * period)

    # the reference stop holds gate_en low for HELD periods, the other gaps for CLOSED
    gaps = [(rise - fall) / period for fall, rise in zip(times[1:-1:2], times[2::2])]
    assert gaps[:-1] == pytest.approx([gate.CLOSED, gate.CLOSED, gate.HELD], abs=1)
    assert gaps[-1] * period == pytest.approx(gate.OFF_TIME + gate.REOPEN)


@pytest.mark.parametrize("target", sorted(gate.BURSTS))
def test_bursts_open_once_the_ring_runs_and_stay_apart(target):
    period = 1 / target
    times, opens, cursor = gate.bursts(period, gate.BURSTS[target])
    assert len(opens) == gate.BURSTS[target]
    assert opens[0] > gate.CHECK_FROM * period
    for fall, rise in zip(times[1::2], times[2::2]):
        assert rise - fall > (gate.CLOSED - 1) * period
    assert cursor == gate.START + gate.BURSTS[target] * (gate.OPEN + gate.CLOSED)


def test_gate_times_fills_the_unused_edges_after_the_stop():
    found = gate.gate_times([1e-9, 2e-9], 10e-9)
    values = [float(found[f"g{index + 1}"]) for index in range(gate.EDGES)]
    assert values[:2] == [1e-9, 2e-9]
    assert all(value > 10e-9 for value in values[2:])
    assert values == sorted(values)


def test_gate_times_refuses_edges_out_of_order_or_too_many():
    with pytest.raises(ValueError):
        gate.gate_times([2e-9, 1e-9], 10e-9)
    with pytest.raises(ValueError):
        gate.gate_times(list(itertools.accumulate([1e-9] * (gate.EDGES + 1))), 100e-9)


def test_ring_period_leaves_out_a_stopped_ring():
    period = 1 / 600e6
    time = np.arange(0, 200e-9, 2e-12)
    running = (time < 60e-9) | (time > 140e-9)
    ring = np.where(running, 0.4 * np.sin(2 * np.pi * time / period), 0.0)
    waves = {"time": time, "v(p1)": CORNER.vdd / 2 + ring / 2, "v(n1)": CORNER.vdd / 2 - ring / 2}
    assert gate.ring_period(waves, CORNER.vdd) == pytest.approx(period, rel=1e-3)


def test_ring_period_needs_a_running_ring():
    time = np.arange(0, 10e-9, 2e-12)
    flat = np.full(time.size, 0.6)
    with pytest.raises(MeasureError):
        gate.ring_period({"time": time, "v(p1)": flat, "v(n1)": flat}, CORNER.vdd)


def test_frequency_check_of_a_deck():
    from hq import phase, spice

    on_target = "check frequency=600.6e6\ndts spacing=90.1\n"
    assert phase.frequency_check(on_target, 600e6, 0.002, "dts") == (600.6e6, False)
    missed = "check frequency=610e6\n"
    assert phase.frequency_check(missed, 600e6, 0.002, "dts") == (610e6, True)
    for log in ("check frequency=610e6\ndts spacing=90.1\n", "check frequency=600.6e6\n",
                "check frequency=600e6\ncheck frequency=601e6\ndts spacing=90\n", "dts spacing=90\n"):
        with pytest.raises(spice.SimulationError):
            phase.frequency_check(log, 600e6, 0.002, "dts")
