"""Known-answer tests of the figures the fit takes from the block decks"""

import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from hq import fit
from hq.fit import (FitError, filter_figures, frequency_lag, frequency_table, grid, pump_tables, reset_pulse, ring_points,
                    ring_pole)
from hq.measure import MeasureError
from hq.model import BANDS
from hq.spice import SimulationError

VDD = 1.2


def pump_rows(up=10.0, down=9.0, skip=None, low=0.0):
    """DC sweep lines: UP = up * V_C and DN = down * V_C (uA), 0 to vdd in 0.1 V steps."""
    rows = []
    for band in range(BANDS):
        if band == skip:
            continue
        for step in range(13):
            level = step * 0.1
            rows.append({"band": band, "vc": level, "up_ua": (up + band) * level + low, "dn_ua": down * level})
    return rows


def test_pump_tables_interpolate_the_sweep_onto_the_grid():
    vc = grid(VDD)
    assert vc[0] == pytest.approx(0.35) and vc[4] == pytest.approx(0.6) and vc[-1] == pytest.approx(0.85)
    up, down = pump_tables(pump_rows(), vc)
    assert up[3][4] == pytest.approx(13e-6 * 0.6, rel=1e-9)
    assert down[7][0] == pytest.approx(9e-6 * 0.35, rel=1e-9)
    assert len(up) == BANDS and all(len(row) == len(vc) for row in up + down)


def test_pump_tables_fail_without_a_band():
    with pytest.raises(FitError):
        pump_tables(pump_rows(skip=5), grid(VDD))


def test_pump_tables_fail_on_a_reversed_current():
    with pytest.raises(FitError):
        pump_tables(pump_rows(up=-10.0), grid(VDD))


def test_pump_tables_fail_when_the_sweep_misses_the_grid():
    rows = [row for row in pump_rows() if row["vc"] < 0.75]
    with pytest.raises(FitError):
        pump_tables(rows, grid(VDD))


def ring_rows(shape=lambda band, level: 300e6 + 40e6 * band + 600e6 * level - 200e6 * level ** 2):
    return [(band, level, shape(band, level)) for band in range(BANDS) for level in ring_points(VDD)]


def test_frequency_table_is_the_quadratic_through_the_runs():
    vc = grid(VDD)
    table = frequency_table(ring_rows(), ring_points(VDD), vc)
    level = vc[2]
    assert table[6][2] == pytest.approx(300e6 + 240e6 + 600e6 * level - 200e6 * level ** 2, rel=1e-9)


def test_frequency_table_fails_on_a_band_that_falls():
    with pytest.raises(FitError):
        frequency_table(ring_rows(lambda band, level: 900e6 - 500e6 * level), ring_points(VDD), grid(VDD))


def test_frequency_table_fails_on_a_missing_run():
    with pytest.raises(FitError):
        frequency_table(ring_rows()[1:], ring_points(VDD), grid(VDD))


FILTER_LOG = """\
force code=1 start=6.7E-05 level=0.6004 settle_ns=480.9 t63_ns=89.3 tau_ns={first}
force code=2 start=0.6004 level=0.3505 settle_ns=312.9 t63_ns=84.3 tau_ns=82.8
force code=3 start=0.3505 level=0.8504 settle_ns=387.5 t63_ns=87.9 tau_ns={last}
drift span_ns=500 drift_mv=-0.0072
discharge stop_ns=56.655 discharge_ns=14.545 rest_150ns_mv=0.0026
""" + "".join(f"resistor band={band} vint=0.6055 r_lp={25000 - 1250 * band}\n" for band in range(BANDS)) + """\
capacitance c_main_pf=20.0 c_ripple_pf=0.8 ratio=25.0
"""


@pytest.mark.parametrize("first, last", [(104.0, 86.0), (86.0, 104.0)])
def test_filter_figures_take_the_slowest_force(first, last):
    figures = filter_figures(FILTER_LOG.format(first=first, last=last))
    assert figures["force_resistance"] == pytest.approx(104e-9 / 20.8e-12, rel=1e-9)
    assert figures["c_main"] == pytest.approx(20e-12) and figures["c_ripple"] == pytest.approx(0.8e-12)
    assert figures["r_lp"][0] == pytest.approx(25000) and figures["r_lp"][7] == pytest.approx(16250)
    assert figures["force_levels"] == pytest.approx([0.6004, 0.3505, 0.8504])
    assert figures["stop_delay"] == pytest.approx(56.655e-9)
    assert figures["discharge_time"] == pytest.approx(14.545e-9)


def test_filter_figures_fail_without_the_capacitors():
    text = FILTER_LOG.format(first=90.0, last=90.0)
    with pytest.raises(FitError):
        filter_figures(text.replace("capacitance", "capacitor"))


def test_filter_figures_fail_on_a_garbled_value():
    text = FILTER_LOG.format(first=90.0, last=90.0)
    with pytest.raises(SimulationError):
        filter_figures(text.replace("c_ripple_pf=0.8", "c_ripple_pf=0.8p"))


def test_filter_figures_fail_on_a_missing_band():
    text = FILTER_LOG.format(first=90.0, last=90.0)
    with pytest.raises(FitError):
        filter_figures(text.replace("resistor band=4", "resistor band=3"))


def test_reset_pulse_is_the_mean_width_at_zero_lead():
    text = "widths lead_ps=50 up_ps=260 dn_ps=200\nwidths lead_ps=0 up_ps=210 dn_ps=220\n"
    assert reset_pulse(text) == pytest.approx(215e-12, rel=1e-12)


@pytest.mark.parametrize("text", ["widths lead_ps=50 up_ps=260 dn_ps=200\n",
                                  "widths lead_ps=0 up_ps=210 dn_ps=220\nwidths lead_ps=0 up_ps=211 dn_ps=220\n",
                                  "widths lead_ps=0 up_ps=nan dn_ps=220\n",
                                  "widths lead_ps=0 up_ps=-19833.3 dn_ps=-19826.9\n"])
def test_reset_pulse_fails_without_exactly_one_finite_zero_lead_run(text):
    with pytest.raises(FitError):
        reset_pulse(text)


# ring frequency lag behind a V_C step

def lagged_edges(lag, low=500e6, high=520e6, step_time=40e-9, stop=90e-9):
    """Rising edges of a ring whose frequency moves from low to high with a first-order lag."""
    time = np.arange(0, stop, 1e-12)
    after = np.clip(time - step_time, 0, None)
    rise = after - (lag * -np.expm1(-after / lag) if lag else 0.0)
    cycles = low * time + (high - low) * rise
    crossing = np.flatnonzero(np.diff(np.floor(cycles)) > 0)
    fraction = (np.floor(cycles[crossing + 1]) - cycles[crossing]) / (cycles[crossing + 1] - cycles[crossing])
    return time[crossing] + fraction * 1e-12


@pytest.mark.parametrize("lag, low, high", [(2e-9, 500e6, 520e6), (0.7e-9, 500e6, 520e6), (2e-9, 520e6, 500e6)])
def test_frequency_lag_of_a_first_order_ring(lag, low, high):
    before, after, found = frequency_lag(lagged_edges(lag, low, high), 40e-9, 15e-9)
    assert before == pytest.approx(low, rel=1e-5)
    assert after == pytest.approx(high, rel=1e-5)
    assert found == pytest.approx(lag, rel=0.02)


def test_frequency_lag_of_an_instant_ring_is_zero():
    assert frequency_lag(lagged_edges(0.0), 40e-9, 15e-9)[2] == pytest.approx(0.0, abs=20e-12)


@pytest.mark.parametrize("edges", [lagged_edges(2e-9, stop=60e-9), lagged_edges(2e-9, 500e6, 500.1e6), [1e-9]])
def test_frequency_lag_fails_on_a_short_run_or_no_step(edges):
    with pytest.raises(FitError):
        frequency_lag(edges, 40e-9, 15e-9)


def write_lag_run(path, lag):
    """A wrdata file of a ring output whose frequency steps from 500 to 520 MHz at 30 ns with the given lag."""
    time = np.arange(0, 70e-9, 2e-12)
    after = np.clip(time - 30e-9, 0, None)
    cycles = 500e6 * time + 20e6 * (after + lag * np.expm1(-after / lag))
    rows = [" time v(ph0)"] + [f" {moment:.12e} {0.6 + 0.6 * np.sin(2 * np.pi * cycle):.9e}" for moment, cycle in zip(time, cycles)]
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("lags", [(2e-9, 1e-9), (1e-9, 2e-9)])
def test_ring_pole_is_the_longer_lag_in_either_order(tmp_path, lags):
    for band, lag in zip((0, 7), lags):
        write_lag_run(tmp_path / f"lag_band{band}.txt", lag)
    pole, poles = ring_pole(tmp_path, VDD)
    assert pole == pytest.approx(1 / (2 * np.pi * 2e-9), rel=0.03)
    assert sorted(poles) == [0, 7]


def write_overshoot_run(path):
    """A ring output that steps from 500 to 530 MHz at 30 ns and settles back to 520 MHz over 5 ns."""
    time = np.arange(0, 70e-9, 2e-12)
    after = np.clip(time - 30e-9, 0, None)
    cycles = 500e6 * time + 20e6 * after + 10e6 * 5e-9 * -np.expm1(-after / 5e-9)
    rows = [" time v(ph0)"] + [f" {moment:.12e} {0.6 + 0.6 * np.sin(2 * np.pi * cycle):.9e}" for moment, cycle in zip(time, cycles)]
    path.write_text("\n".join(rows) + "\n")


def test_a_band_that_overshoots_leaves_the_pole_to_the_other(tmp_path):
    print("band 0 leads its step by about 2.5 ns, band 7 lags by 1 ns")
    write_overshoot_run(tmp_path / "lag_band0.txt")
    write_lag_run(tmp_path / "lag_band7.txt", 1e-9)
    pole, poles = ring_pole(tmp_path, VDD)
    assert poles[0] == np.inf
    assert pole == pytest.approx(1 / (2 * np.pi * 1e-9), rel=0.03)
    write_overshoot_run(tmp_path / "lag_band7.txt")
    with pytest.raises(FitError):
        ring_pole(tmp_path, VDD)


def test_ring_pole_fails_on_a_missing_run(tmp_path):
    write_lag_run(tmp_path / "lag_band0.txt", 1e-9)
    with pytest.raises(MeasureError):
        ring_pole(tmp_path, VDD)


# runs of the fit and the gate that holds them

class Corner:
    name = "tt"
    vdd = VDD
    temp = 27
    netlist = None


def test_block_runs_split_the_pump_deck_and_leave_out_its_checks(monkeypatch, tmp_path):
    asked = {}

    def run_block(deck, folder, corner, parameters):
        asked[Path(folder).name] = (deck, parameters)
        return "", 0.0

    monkeypatch.setattr(fit.spice, "run_block", run_block)
    jobs = fit.block_jobs(Corner, tmp_path, log=print)
    assert list(jobs)[:2] == ["hq_cp_lag0", "hq_cp_lag7"]
    for job in jobs.values():
        job()
    assert sorted(asked) == ["hq_cp", "hq_cp_lag0", "hq_cp_lag7", "hq_lf", "hq_pfd"]
    for band in (0, 7):
        deck, parameters = asked[f"hq_cp_lag{band}"]
        assert deck == "hq_cp" and parameters["lag_band"] == band and parameters["lag"] == 1
        assert parameters["sweeps"] == 0 and parameters["checks"] == 0 and parameters["pulses"] == 0
    deck, parameters = asked["hq_cp"]
    assert parameters["sweeps"] == 1 and parameters["lag"] == 0 and parameters["checks"] == 0


def test_ring_rows_must_answer_their_own_points():
    points = [(3, 0.35), (3, 0.85)]
    assert fit.checked_rows([(3, 0.35, 1e8), (3, 0.85, 2e8)], points) == [(3, 0.35, 1e8), (3, 0.85, 2e8)]
    for rows in ([(3, 0.35, 1e8)], [(3, 0.85, 2e8), (3, 0.35, 1e8)], [(4, 0.35, 1e8), (3, 0.85, 2e8)]):
        with pytest.raises(FitError):
            fit.checked_rows(rows, points)


def test_band_row_is_the_row_of_the_whole_table():
    vc = grid(VDD)
    table = frequency_table(ring_rows(), ring_points(VDD), vc)
    assert fit.band_row(ring_rows(), 5, ring_points(VDD), vc) == table[5]


def test_middle_and_end_points_make_up_the_ring_runs():
    low, middle, high = ring_points(VDD)
    points = fit.middle_points(VDD) + fit.end_points(VDD)
    assert sorted(points) == sorted((band, level) for band in range(BANDS) for level in (low, middle, high))
    assert fit.end_points(VDD, [6]) == [(6, low), (6, high)]


def test_gate_holds_runs_to_its_slots_and_takes_the_lowest_rank_first(tmp_path, monkeypatch):
    monkeypatch.setattr(fit.RunGate, "HOLD", 0.05)
    gate = fit.RunGate(2)
    lock = threading.Lock()
    state = {"running": 0, "most": 0, "order": []}
    # each first run holds its slot until its own release, so one slot frees at a time
    release = {"first0": threading.Event(), "first1": threading.Event()}

    def plain(deck, folder):
        with lock:
            state["running"] += 1
            state["most"] = max(state["most"], state["running"])
            state["order"].append(deck)
        if deck in release:
            release[deck].wait(5)
        time.sleep(0.01)
        with lock:
            state["running"] -= 1
        return deck, 0.0

    gate.plain = plain
    for name, rank in (("first", 0), ("late", 5), ("early", 1)):
        gate.claim(tmp_path / name, name, rank)

    # two runs hold the slots, then a late and an early run queue behind them
    with ThreadPoolExecutor(max_workers=4) as pool:
        held = [pool.submit(gate.run, f"first{index}", tmp_path / "first" / str(index)) for index in range(2)]
        time.sleep(0.1)
        late = pool.submit(gate.run, "late", tmp_path / "late" / "run")
        time.sleep(0.1)
        early = pool.submit(gate.run, "early", tmp_path / "early" / "run")
        time.sleep(0.1)
        release["first0"].set()
        late.result()
        release["first1"].set()
        for job in held + [early]:
            job.result()
    assert state["most"] == 2
    assert state["order"][2:] == ["early", "late"]
    assert gate.runs == {"first": 2, "late": 1, "early": 1}


def test_gate_books_each_run_the_cpu_it_reports(tmp_path):
    gate = fit.RunGate(2)
    gate.plain = lambda deck, folder: ("", deck)
    gate.claim(tmp_path / "short", "short", 0)
    gate.claim(tmp_path / "long", "long", 0)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(gate.run, 0.2, tmp_path / "short"), pool.submit(gate.run, 0.8, tmp_path / "long")]
        booked = [job.result()[1] for job in jobs]
    assert booked == [0.2, 0.8]
    assert gate.cpu == {"short": 0.2, "long": 0.8}


def test_ring_pole_reads_each_band_from_its_own_run(tmp_path):
    folders = {band: tmp_path / f"hq_cp_lag{band}" for band in (0, 7)}
    for (band, folder), lag in zip(folders.items(), (1e-9, 2e-9)):
        folder.mkdir()
        write_lag_run(folder / f"lag_band{band}.txt", lag)
    pole, poles = ring_pole(folders, VDD)
    assert pole == pytest.approx(1 / (2 * np.pi * 2e-9), rel=0.03)


def test_gate_holds_a_left_slot_for_the_chain_that_left_it(tmp_path, monkeypatch):
    monkeypatch.setattr(fit.RunGate, "HOLD", 0.5)
    gate = fit.RunGate(1)
    order = []

    def plain(deck, folder):
        order.append(deck)
        time.sleep(0.05)
        return deck, 0.0

    gate.plain = plain
    gate.claim(tmp_path / "chain", "chain", 0)
    gate.claim(tmp_path / "rest", "rest", 2)

    # the chain's second run comes a little after its first ends, behind a waiting run of a higher rank
    def chain():
        gate.run("chain first", tmp_path / "chain")
        time.sleep(0.2)
        gate.run("chain second", tmp_path / "chain")

    with ThreadPoolExecutor(max_workers=2) as pool:
        first = pool.submit(chain)
        time.sleep(0.02)
        rest = pool.submit(gate.run, "rest", tmp_path / "rest")
        first.result(), rest.result()
    assert order == ["chain first", "chain second", "rest"]


def test_gate_keeps_held_slots_for_runs_about_to_come(tmp_path, monkeypatch):
    monkeypatch.setattr(fit.RunGate, "HOLD", 0.5)
    gate = fit.RunGate(1)
    order = []
    gate.plain = lambda deck, folder: (order.append(deck), (deck, 0.0))[1]
    gate.claim(tmp_path / "first", "first", 0)
    gate.claim(tmp_path / "rest", "rest", 1)
    gate.hold(0, 5)
    assert len(gate.holds) == 1

    # the run of the higher rank arrives first and still waits for the one the slot is held for
    with ThreadPoolExecutor(max_workers=2) as pool:
        rest = pool.submit(gate.run, "rest", tmp_path / "rest")
        time.sleep(0.1)
        first = pool.submit(gate.run, "first", tmp_path / "first")
        rest.result(), first.result()
    assert order == ["first", "rest"]


def test_gate_ranks_a_run_by_the_chain_it_starts(tmp_path):
    gate = fit.RunGate(2)
    seen = []
    gate.plain = lambda deck, folder: (seen.append(fit.cores.expected()), ("", 0.0))[1]
    gate.claim(tmp_path / "preset", "preset", 0, 800.0)
    gate.claim(tmp_path / "fit", "fit", 3)
    gate.run("a", tmp_path / "preset" / "bands")
    gate.run("b", tmp_path / "fit" / "ring")
    with fit.cores.expect(1200.0):
        gate.run("c", tmp_path / "preset")
    assert seen == [800.0, 0.0, 1200.0]
