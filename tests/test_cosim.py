"""Known-answer tests of the cosimulation's figures, and runs that must fail"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "logic"))

from hq import cosim  # noqa: E402
from hq.model import ParameterError  # noqa: E402

from development import development_parameters  # noqa: E402
from scenarios import reach_margin, resume_time  # noqa: E402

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
