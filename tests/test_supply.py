"""Known-answer tests of the supply step and its start in lock"""

from pathlib import Path

import numpy as np
import pytest

from hq import loop
from hq.loop import lock_point, phase_drift, supply_figures
from hq.measure import MeasureError
from hq.model import Loop, Parameters, operating_point, search_band

CASES = Path(__file__).resolve().parent / "cases"
REFERENCE = 20e-9 * np.arange(1, 61)
STEP = 305e-9
LEVEL = -40e-12
# fb minus ref at the edges from 320 ns on, settling 20 ps above the level before the step; the last record
# more than 10 ps off the final level is the one at 400 ns
AFTER = np.array([-60, -160, -110, -70, -40, -28, -22, -21] + [-20] * 37) * 1e-12
FINAL = -20e-12


def record(after=AFTER, before=None):
    return np.concatenate([np.full(15, LEVEL) if before is None else before, after])


# hit, levels and recovery

def test_hit_and_recovery_against_the_final_level():
    found = supply_figures(REFERENCE, record(), STEP)
    print(found)
    assert found["level"] == pytest.approx(LEVEL)
    assert found["final"] == pytest.approx(FINAL)
    # -160 ps at 340 ns, 120 ps below the level before
    assert found["hit"] == pytest.approx(-120e-12)
    assert found["hit_time"] == pytest.approx(35e-9)
    # first edge of the band at 420 ns, 115 ns after the step
    assert found["recovery"] == pytest.approx(115e-9)
    assert found["drift"] == pytest.approx(0, abs=1e-18)
    assert found["final_drift"] == pytest.approx(0, abs=1e-18)


def test_hit_of_either_sign():
    found = supply_figures(REFERENCE, -record(), STEP)
    print(found)
    assert found["hit"] == pytest.approx(120e-12)
    assert found["final"] == pytest.approx(-FINAL)
    assert found["recovery"] == pytest.approx(115e-9)


def test_wider_band_recovers_sooner():
    found = supply_figures(REFERENCE, record(), STEP, band=20e-12)
    print(found)
    # -40 ps at 400 ns lies exactly 20 ps off, so the band is entered at 400 ns
    assert found["recovery"] == pytest.approx(95e-9)


def test_run_that_never_recovers_fails():
    after = AFTER.copy()
    after[-3:] = -60e-12
    with pytest.raises(MeasureError, match="only 0 reference edges"):
        supply_figures(REFERENCE, record(after), STEP)


def test_run_that_never_recovers_gives_no_recovery_when_not_strict():
    after = AFTER.copy()
    after[-3:] = -60e-12
    found = supply_figures(REFERENCE, record(after), STEP, strict=False)
    print(found)
    assert found["recovery"] is None
    assert found["hit"] == pytest.approx(-120e-12)


# drift before and after the step

def test_drift_is_fitted_over_the_last_records_before_the_step():
    # a fast start over the first five edges, then 0.03 ps an edge up to the step
    before = np.concatenate([np.linspace(-80e-12, -45e-12, 5), LEVEL + 0.03e-12 * np.arange(10)])
    found = supply_figures(REFERENCE, record(before=before), STEP)
    print(found)
    assert found["drift"] == pytest.approx(0.03e-12)
    assert found["level"] == pytest.approx(LEVEL + 0.03e-12 * 7)


def test_drift_at_the_end_of_the_run():
    after = AFTER.copy()
    after[-10:] = FINAL - 0.2e-12 * np.arange(10)
    found = supply_figures(REFERENCE, record(after), STEP)
    print(found)
    assert found["final_drift"] == pytest.approx(-0.2e-12)
    assert found["final"] == pytest.approx(FINAL - 0.2e-12 * 7)


def test_drift_of_a_line_with_a_ripple():
    # a ripple on alternate edges moves the fitted slope by 5/82.5 of its size over ten records
    values = 1e-12 + 0.04e-12 * np.arange(10) + 0.3e-12 * (-1) ** np.arange(10)
    drift = phase_drift(values)
    print(f"drift {drift * 1e12:.4f} ps an edge")
    assert drift == pytest.approx(0.04e-12 - 0.3e-12 * 5 / 82.5)


def test_drift_needs_three_records():
    with pytest.raises(MeasureError, match="three records"):
        phase_drift([1e-12, 2e-12])


def test_step_with_too_few_edges_for_the_drift_fails():
    # nine edges before a step at 185 ns
    with pytest.raises(MeasureError, match="9 reference edges before"):
        supply_figures(REFERENCE, record(), 185e-9)


def test_run_that_ends_too_soon_after_the_step_fails():
    with pytest.raises(MeasureError, match="after the supply step"):
        supply_figures(REFERENCE[:25], record()[:25], STEP)


def test_unequal_arrays_fail():
    with pytest.raises(MeasureError, match="differ in length"):
        supply_figures(REFERENCE[:-1], record(), STEP)


# lock point of a short run in lock

GAIN = 650e6
TIME = np.arange(0, 250e-9, 0.1e-9)
PROBE = 20e-9 * np.arange(1, 12)


def probe_edges(phase=-20e-12, lag=0.2e-12):
    """fb edges `phase` from the reference and falling behind it by `lag` an edge."""
    return PROBE + phase + lag * np.arange(PROBE.size)


def test_lock_point_of_a_slow_ring_at_a_steady_vc():
    vc = np.full(TIME.size, 0.6)
    found = lock_point(TIME, vc, PROBE, probe_edges(), GAIN, 10)
    print(found)
    frequency = 10 / (20e-9 + 0.2e-12)
    assert found["frequency"] == pytest.approx(frequency, rel=1e-12)
    assert found["mean_vc"] == pytest.approx(0.6)
    assert found["vc"] == pytest.approx(0.6 + (500e6 - frequency) / GAIN, abs=1e-9)
    # records 6 to 10 lie 1.2 to 2.0 ps later than the first
    assert found["phase"] == pytest.approx(-20e-12 + 1.6e-12)


def test_lock_point_takes_vc_over_the_fb_edges_after_the_first_two():
    vc = 0.6 + 1e3 * TIME
    found = lock_point(TIME, vc, PROBE, probe_edges(lag=0.0), GAIN, 10)
    print(found)
    window = probe_edges(lag=0.0)[2:]
    assert found["frequency"] == pytest.approx(500e6, rel=1e-12)
    assert found["vc"] == pytest.approx(0.6 + 1e3 * (window[0] + window[-1]) / 2, abs=1e-9)


def test_lock_point_of_a_run_out_of_lock_fails():
    with pytest.raises(MeasureError, match="more than 0.1 % off"):
        lock_point(TIME, np.full(TIME.size, 0.6), PROBE, probe_edges(lag=50e-12), GAIN, 10)


def test_lock_point_of_a_short_run_fails():
    with pytest.raises(MeasureError, match="reference edges in the run in lock"):
        lock_point(TIME, np.full(TIME.size, 0.6), PROBE[:5], probe_edges()[:5], GAIN, 10)


# the model's lock, which sets where the short runs start and checks the lock point

def model_lock(corner):
    parameters = Parameters.load(CASES / f"parameters_{corner}.json")
    band = search_band(parameters, 10)
    return parameters, band, operating_point(parameters, band, 10).vc


def model_probe(parameters, band, vc, cycles=10, step=0.05e-9):
    """V_C waveform and edges of the model started as a short run in lock is, with the reference on the first fb edge."""
    def fresh():
        model = Loop(parameters, divide=10, band=band, vc=vc)
        model.set_inputs(pump_en=0)
        return model

    def rises(events):
        return [when for when, signal, level in events if signal == "fb" and level]

    # first fb edge with the pump off, then again with the pump on ahead of it
    model, first = fresh(), []
    while not first:
        first = rises(model.advance(model.next_event()))
    reference = first[0] + loop.REFERENCE_PERIOD * np.arange(cycles + 1)
    pump_on = first[0] - loop.PUMP_LEAD
    grid = np.union1d(np.arange(0, reference[-1] + loop.LOCK_TAIL, step), np.append(reference, pump_on))
    model, feedback, values = fresh(), [], []
    for when in grid:
        feedback += rises(model.advance(when))
        if when == pump_on:
            feedback += rises(model.set_inputs(pump_en=1))
        if np.any(reference == when):
            feedback += rises(model.reference_rise())
        values.append(model.vc)
    return grid, np.array(values), reference, np.array(feedback)


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_model_lock_holds_no_phase_error(corner):
    parameters, band, vc = model_lock(corner)
    settled = loop.model_record(parameters, band, vc, 10, 0.0, 50)
    returned = loop.model_record(parameters, band, vc, 10, 20e-12, 150)
    print(f"{corner}: largest error from lock {np.max(np.abs(settled)) * 1e12:.4f} ps, "
          f"{returned[-1] * 1e12:.3f} ps 3 us after a 20 ps start")
    assert np.max(np.abs(settled)) < 0.01e-12
    assert abs(returned[-1]) < 0.1e-12


@pytest.mark.parametrize("offset", [0.4e-3, -0.4e-3])
def test_lock_point_finds_the_model_lock_vc(offset):
    parameters, band, vc = model_lock("tt")
    time, values, reference, feedback = model_probe(parameters, band, vc + offset)
    found = lock_point(time, values, reference, feedback, parameters.ring_gain(band, vc), 10)
    print(f"start {offset * 1e3:+.1f} mV off the model's lock: lock point {(found['vc'] - vc) * 1e6:+.2f} uV off, "
          f"mean V_C {(found['mean_vc'] - vc) * 1e6:+.1f} uV off, phase {found['phase'] * 1e12:.1f} ps")
    # in the model, a start 5 uV off lock leaves about 0.015 ps a reference period of drift at the twentieth edge
    assert abs(found["vc"] - vc) < 5e-6
    assert abs(found["mean_vc"] - vc) > 10e-6
