"""Known-answer tests of the cosimulation's figures, and runs that must fail"""

import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "logic"))

from hq import cosim  # noqa: E402
from hq.model import ParameterError  # noqa: E402

from development import development_parameters  # noqa: E402
from scenarios import acquired_bands, far_end_counted, reach_margin, resume_time  # noqa: E402

CASES = ROOT / "tests" / "cases"
NS = 1e-9


@pytest.fixture
def parameters():
    return development_parameters("tt")


# held V_C after charge sharing

def test_held_voltage_weights_the_main_capacitor(parameters):
    share = parameters.c_main / (parameters.c_main + parameters.c_ripple)
    assert cosim.held_voltage(parameters, vc=0.0, vint=1.0) == pytest.approx(share)
    assert cosim.held_voltage(parameters, vc=1.0, vint=0.0) == pytest.approx(1 - share)


def test_held_voltage_of_equal_nodes_is_that_voltage(parameters):
    assert cosim.held_voltage(parameters, vc=0.6, vint=0.6) == pytest.approx(0.6)


# fb period and the return phase of the reference

def test_mean_period_of_even_edges():
    assert cosim.mean_period([0.0, 21 * NS, 42 * NS, 63 * NS]) == pytest.approx(21 * NS)


def test_mean_period_uses_the_last_four_edges():
    rises = [0.0, 40 * NS, 60 * NS, 80 * NS, 100 * NS]
    assert cosim.mean_period(rises) == pytest.approx(20 * NS)


def test_mean_period_falls_back_with_one_edge():
    assert cosim.mean_period([5 * NS], default=20 * NS) == 20 * NS


@pytest.mark.parametrize("phase, expected", [(0, 80), (90, 85), (180, 70), (270, 75)])
def test_resume_time_lands_at_the_phase_of_fb(phase, expected):
    assert resume_time(60 * NS, 20 * NS, 66 * NS, phase) == pytest.approx(expected * NS)


def test_resume_time_never_falls_before_the_earliest_time():
    assert resume_time(0.0, 20 * NS, 1000 * NS, 90) == pytest.approx(1005 * NS)


# reach of the end bands at the far ends of their windows

def flat(parameters, band, frequency):
    parameters.frequency[band] = [frequency] * len(parameters.vc)


def test_reach_margin_of_a_slow_top_band(parameters):
    flat(parameters, 7, 500e6)
    flat(parameters, 0, 10e6)
    margin, band, count = reach_margin(parameters, 12, slow=True)
    assert band == 7
    assert count == pytest.approx(500 / 600 * 32)
    assert margin == pytest.approx(32 - 500 / 600 * 32)


def test_reach_margin_of_a_fast_bottom_band(parameters):
    flat(parameters, 0, 480e6)
    flat(parameters, 7, 2e9)
    margin, band, count = reach_margin(parameters, 8, slow=False)
    assert band == 0
    assert margin == pytest.approx(480 / 400 * 32 - 32)


def test_reach_margin_is_negative_for_a_reachable_target(parameters):
    flat(parameters, 7, 700e6)
    margin, _, _ = reach_margin(parameters, 12, slow=True)
    assert margin < 0


# register port timing, on a stand-in for the simulator's pins

class Pin:
    def __init__(self):
        self.value = 0


@pytest.fixture
def port(monkeypatch, parameters):
    monkeypatch.setattr("cocotb.simtime.get_sim_time", lambda unit="step": 0)
    pins = cosim.Harness.outputs + cosim.Harness.internals + ["we", "addr", "wdata", "rdata"]
    dut = SimpleNamespace(**{name: Pin() for name in pins}, monitor=SimpleNamespace(trip=Pin()))
    return cosim.Harness(dut, parameters), dut


def taken(harness, dut, edges):
    """(address, data) driven for each falling edge, or None where the port is idle."""
    driven = []
    for _ in range(edges):
        harness._port_edge()
        driven.append((dut.addr.value, dut.wdata.value) if dut.we.value else None)
    return driven


def test_writes_in_a_row_leave_an_idle_cycle(port):
    harness, dut = port
    harness.write(cosim.CTRL, 3)
    harness.write(cosim.DIV, 12)
    assert taken(harness, dut, 4) == [(0, 3), None, (1, 12), None]


def test_timed_write_on_the_next_cycle(port):
    harness, dut = port
    harness.write(cosim.CTRL, 3)
    harness.write(cosim.DIV, 12, cycles=1)
    assert taken(harness, dut, 3) == [(0, 3), (1, 12), None]


def test_timed_write_three_cycles_after(port):
    harness, dut = port
    harness.write(cosim.CTRL, 3)
    harness.write(cosim.DIV, 12, cycles=3)
    assert taken(harness, dut, 5) == [(0, 3), None, None, (1, 12), None]


def test_timed_write_refuses_zero_cycles(port):
    harness, _ = port
    with pytest.raises(ValueError):
        harness.write(cosim.DIV, 12, cycles=0)


# bands tried after a change, from the recorded history

def history(*changes):
    return SimpleNamespace(history=[(when * NS, name, value, 0.6) for when, name, value in changes])


ACQUIRE = cosim.STATES.index("ACQUIRE")
SETTLE = cosim.STATES.index("SETTLE")


def test_acquired_bands_in_order_without_repeats():
    record = history((0, "band", 6), (10, "state", ACQUIRE), (20, "state", SETTLE), (30, "state", ACQUIRE),
                     (40, "band", 7), (50, "state", ACQUIRE))
    assert acquired_bands(record, 5 * NS) == [6, 7]


def test_acquired_bands_skip_what_came_before():
    record = history((0, "band", 6), (10, "state", ACQUIRE), (40, "band", 5), (50, "state", ACQUIRE))
    assert acquired_bands(record, 20 * NS) == [5]


def test_far_end_count_needs_the_end_band_and_its_own_level():
    record = history((0, "band", 7), (10, "vc_force", 3), (20, "band", 0), (30, "vc_force", 3))
    assert far_end_counted(record, 0.0, 7)
    assert not far_end_counted(record, 0.0, 0)
    assert not far_end_counted(record, 15 * NS, 7)


# runs that must fail, and one that must lock

def test_cold_start_refuses_a_missing_parameter_file(tmp_path):
    with pytest.raises(ParameterError):
        cosim.cold_start(tmp_path / "absent.json", 10, tmp_path)


def test_cold_start_refuses_a_garbled_parameter_file(tmp_path):
    with pytest.raises(ParameterError):
        cosim.cold_start(CASES / "edges_garbled.txt", 10, tmp_path)


def test_cold_start_locks_with_the_typical_set(tmp_path):
    lock_time = cosim.cold_start(development_parameters("tt"), 10, tmp_path)
    assert 3e-6 < lock_time < 20e-6


def test_cold_start_fails_when_no_band_reaches(tmp_path):
    slow = development_parameters("tt").scaled(0.6)
    with pytest.raises(cosim.CosimError, match="did not lock"):
        cosim.cold_start(slow, 12, tmp_path)


# DTC gain settled: within its share of the right gain to the end of the run

def test_settle_time_is_the_first_time_from_which_every_gain_stays_inside():
    assert cosim.settle_time([0.0, 1.0, 2.0, 3.0], [50, 99, 101, 100], 100) == 1.0
    assert cosim.settle_time([0.0, 1.0, 2.0, 3.0], [99, 150, 101, 100], 100) == 2.0


def test_settle_time_of_gains_inside_throughout_is_the_first_time():
    assert cosim.settle_time([5.0, 6.0], [100, 101], 100) == 5.0


def test_settle_time_is_none_when_the_last_gain_is_outside():
    assert cosim.settle_time([0.0, 1.0, 2.0], [100, 100, 103], 100) is None
    assert cosim.settle_time([0.0, 1.0], [200, 200], 100) is None
    assert cosim.settle_time([0.0, 1.0], [50, 50], 100) is None


def test_settle_time_needs_one_gain_for_each_time():
    with pytest.raises(ValueError):
        cosim.settle_time([0.0, 1.0], [100], 100)
    with pytest.raises(ValueError):
        cosim.settle_time([], [], 100)
