"""Known-answer tests of the phase-domain loop model"""

import json
import math

import numpy as np
import pytest

from hq.model import (
    Loop,
    ModelError,
    SampledLoop,
    operating_point,
    reaching_bands,
    search_band,
)
from hq.parameters import BANDS, ParameterError, Parameters

PERIOD = 20e-9
GRID = [0.1, 0.2, 0.35, 0.45, 0.6, 0.75, 0.85, 1.0, 1.2]


def line(centre, slope, vc=0.6):
    return [centre + slope * (level - vc) for level in GRID]


def parameters(**changes):
    """A straight-line loop: band 3 at 500 MHz at 0.6 V, 50 MHz a band, 600 MHz/V, 11 uA pumps."""
    values = dict(
        corner="test",
        vdd=1.2,
        vc=GRID,
        frequency=[line(500e6 + 50e6 * (band - 3), 600e6) for band in range(BANDS)],
        pump_up=[[11e-6] * len(GRID) for _ in range(BANDS)],
        pump_down=[[11e-6] * len(GRID) for _ in range(BANDS)],
        r_lp=[20e3] * BANDS,
        c_main=20e-12,
        c_ripple=0.8e-12,
        converter_pole=100e6,
        reset_pulse=200e-12,
        force_levels=[0.6, 0.35, 0.85],
        force_resistance=5e3,
        stop_delay=55e-9,
        discharge_time=15e-9,
    )
    values.update(changes)
    return Parameters(**values)


def feedback_rises(events):
    return [time for time, signal, level in events if signal == "fb" and level == 1]


# held V_C step

def test_reference_removed_holds_the_dn_charge_worked_by_hand():
    """fb sets DN with no reference edge to end it; DN drains exactly I_DN t until pump_en falls."""
    current = 10e-6
    loop = Loop(parameters(pump_down=[[current] * len(GRID) for _ in range(BANDS)]), divide=10, band=3, vc=0.6)
    start = loop.vc
    edge = loop.next_event()
    events = loop.advance(edge)
    assert (edge, "dn", 1) in events

    # the watchdog drops pump_en three fb periods later
    on_time = 60e-9
    events = loop.advance(edge + on_time)
    assert not [event for event in events if event[1] == "dn"], "DN must stay high with no reference edge"
    assert loop.dn == 1
    assert loop.set_inputs(pump_en=0) == [(edge + on_time, "dn", 0)]
    loop.advance(edge + on_time + 500e-9)

    # charge 600 fC over 20.8 pF, once C_ripple and C_main have shared it
    expected = -current * on_time / (20e-12 + 0.8e-12)
    assert expected == pytest.approx(-28.846e-3, rel=1e-4)
    assert loop.vc - start == pytest.approx(expected, rel=2e-3)
    assert loop.vint == pytest.approx(loop.vc, abs=1e-6)


def test_held_voltage_stays_with_the_pump_off():
    loop = Loop(parameters(), divide=10, band=3, vc=0.6)
    loop.set_inputs(pump_en=0)
    loop.advance(2e-6)
    assert loop.vc == pytest.approx(0.6, abs=1e-9)
    assert loop.up == loop.dn == 0


def test_up_pulse_raises_v_c_by_the_up_charge():
    loop = Loop(parameters(pump_up=[[8e-6] * len(GRID) for _ in range(BANDS)]), divide=10, band=3, vc=0.6, phase=0.0)
    loop.advance(1e-9)
    assert loop.reference_rise() == [(1e-9, "up", 1)]
    assert loop.advance(9e-9) == []
    loop.set_inputs(pump_en=0)
    loop.advance(600e-9)
    assert loop.vc - 0.6 == pytest.approx(8e-6 * 8e-9 / 20.8e-12, rel=2e-3)



@pytest.mark.parametrize("period, rail", [(5e-9, 1.2), (80e-9, 0.0)])
def test_v_c_stays_within_the_rails(period, rail):
    # A reference far faster or slower than the ring can follow drives the pump into one rail.
    loop = Loop(parameters(), divide=10, band=3, vc=0.6)
    highest = lowest = 0.6
    for edge in np.arange(1, 3000) * period:
        loop.advance(edge)
        loop.reference_rise()
        highest, lowest = max(highest, loop.vc, loop.vint), min(lowest, loop.vc, loop.vint)
    assert 0.0 <= lowest and highest <= 1.2
    assert loop.vint == pytest.approx(rail, abs=0.02)


# divider and PFD

def test_fb_rises_every_n_ring_cycles_and_falls_half_way():
    loop = Loop(parameters(), divide=10, band=3, vc=0.6, phase=0.0)
    loop.set_inputs(pump_en=0)
    events = loop.advance(200e-9)
    rises = feedback_rises(events)
    falls = [time for time, signal, level in events if signal == "fb" and level == 0]
    assert np.diff(rises) == pytest.approx([20e-9] * (len(rises) - 1), rel=1e-9)
    assert falls[0] == pytest.approx(10e-9, rel=1e-9)


def test_new_divide_loads_at_the_next_fb_rise():
    loop = Loop(parameters(), divide=10, band=3, vc=0.6, phase=0.0)
    loop.set_inputs(pump_en=0)
    loop.advance(5e-9)
    loop.set_inputs(divide=12)
    rises = feedback_rises(loop.advance(70e-9))
    assert rises[0] == pytest.approx(20e-9, rel=1e-9)
    assert rises[1] - rises[0] == pytest.approx(24e-9, rel=1e-9)


def test_coincident_edges_give_two_reset_pulses():
    loop = Loop(parameters(), divide=10, band=3, vc=0.6)
    edge = loop.next_event()
    events = loop.advance(edge)
    assert (edge, "dn", 1) in events
    assert loop.reference_rise() == [(edge, "up", 1)]
    assert loop.next_event() == pytest.approx(edge + 200e-12, abs=1e-18)
    assert loop.advance(edge + 1e-9) == [(pytest.approx(edge + 200e-12), "up", 0), (pytest.approx(edge + 200e-12), "dn", 0)]


def test_pump_disabled_ignores_edges():
    loop = Loop(parameters(), divide=10, band=3, vc=0.6)
    loop.set_inputs(pump_en=0)
    assert loop.reference_rise() == []
    events = loop.advance(40e-9)
    assert all(signal == "fb" for _, signal, _ in events)


def test_bias_off_stops_the_ring_after_its_delay_and_empties_v_c():
    loop = Loop(parameters(), divide=10, band=3, vc=0.6, phase=0.0)
    loop.set_inputs(pump_en=0, bias_en=0)
    events = loop.advance(1e-6)
    rises = feedback_rises(events)
    assert rises and rises[-1] <= 55e-9
    assert loop.next_event() == math.inf
    assert loop.vc < 1e-6


def test_force_ties_v_c_to_its_level_with_the_fitted_time_constant():
    loop = Loop(parameters(), divide=10, band=3, vc=0.0)
    loop.set_inputs(pump_en=0, vc_force=1)
    tau = 5e3 * 20.8e-12
    loop.advance(tau)
    assert loop.vint == pytest.approx(0.6 * (1 - math.exp(-1)), rel=0.02)
    loop.advance(20 * tau)
    assert loop.vc == pytest.approx(0.6, abs=1e-6)


def test_going_back_in_time_fails():
    loop = Loop(parameters(), divide=10, band=3, vc=0.6)
    loop.advance(10e-9)
    with pytest.raises(ValueError):
        loop.advance(5e-9)


@pytest.mark.parametrize("name, value", [("band", 8), ("divide", 13), ("vc_force", 4), ("pump_en", 2), ("gate_en", 1)])
def test_bad_input_fails(name, value):
    with pytest.raises(ValueError):
        Loop(parameters()).set_inputs(**{name: value})


# event-driven against sampled form

def test_small_phase_step_follows_the_sampled_loop():
    """A 30 ps reference step: edge-by-edge phase error of both forms within 10 fs."""
    model = parameters()
    point = operating_point(model, 3, 10)
    loop = Loop(model, divide=10, band=3, vc=point.vc, phase=10 - 0.5)
    step = 30e-12
    reference = 1e-9 + step
    references, rises = [], []
    for _ in range(60):
        rises += feedback_rises(loop.advance(reference))
        loop.reference_rise()
        references.append(reference)
        reference += PERIOD
    rises = np.array(rises + feedback_rises(loop.advance(reference)))
    errors = [rises[np.argmin(np.abs(rises - edge))] - edge for edge in references]

    sampled = SampledLoop(model, 3, point.vc)
    state = np.zeros(4)
    predicted = []
    for _ in range(60):
        error = -sampled.output @ state - step
        predicted.append(error)
        state = sampled.transition @ (state + sampled.charge * error)
    assert errors[0] == pytest.approx(-step, abs=1e-15)
    assert np.max(np.abs(np.array(errors) - predicted)) < 1e-14


# sampled form: a loop with a known bandwidth

def first_order(gain, resistance=80e3):
    """T(z) = K/(z - 1 + K): C_main too large to move, C_ripple and the converter too fast to see."""
    current = 10e-6
    slope = gain / (current * resistance) * 500e6
    return parameters(
        frequency=[line(500e6, slope) for _ in range(BANDS)],
        pump_up=[[current] * len(GRID) for _ in range(BANDS)],
        pump_down=[[2 * current] * len(GRID) for _ in range(BANDS)],
        r_lp=[resistance] * BANDS,
        c_main=1e-6,
        c_ripple=10e-15,
        converter_pole=20e9,
    )


@pytest.mark.parametrize("gain", [0.1, 0.25, 0.5])
def test_bandwidth_of_a_first_order_sampled_loop(gain):
    loop = SampledLoop(first_order(gain), 3, 0.6)
    theta = math.acos((1 + (1 - gain) ** 2 - 2 * gain ** 2) / (2 * (1 - gain)))
    crossing = 2 * math.asin(gain / 2)
    assert loop.bandwidth() == pytest.approx(theta / (2 * math.pi * PERIOD), rel=2e-3)
    assert loop.crossover() == pytest.approx(crossing / (2 * math.pi * PERIOD), rel=2e-3)
    assert loop.phase_margin() == pytest.approx(90 - math.degrees(crossing) / 2, abs=0.1)


def test_weaker_pump_sets_the_gain_in_either_order():
    weak_up = first_order(0.25)
    weak_down = parameters(**{**weak_up.__dict__, "pump_up": weak_up.pump_down, "pump_down": weak_up.pump_up})
    assert SampledLoop(weak_up, 3, 0.6).bandwidth() == pytest.approx(SampledLoop(weak_down, 3, 0.6).bandwidth(), rel=1e-9)
    doubled = parameters(**{**weak_up.__dict__, "pump_up": weak_up.pump_down})
    assert SampledLoop(doubled, 3, 0.6).bandwidth() > 1.8 * SampledLoop(weak_up, 3, 0.6).bandwidth()


def test_unstable_loop_fails():
    with pytest.raises(ModelError):
        SampledLoop(first_order(2.5, resistance=400e3), 3, 0.6)


# band choice

def test_search_takes_the_band_nearest_at_v_mid_in_either_order():
    rising = parameters()
    assert search_band(rising, 8) == 1
    assert search_band(rising, 12) == 5
    falling = parameters(frequency=list(reversed(rising.frequency)))
    assert search_band(falling, 8) == 6
    assert search_band(falling, 12) == 2
    assert search_band(rising, 10) == 3
    assert operating_point(rising, 3, 10).vc == pytest.approx(0.6, abs=1e-9)
    assert operating_point(rising, 3, 11).vc == pytest.approx(0.6 + 50e6 / 600e6, abs=1e-9)


def test_reaching_bands_span_the_window():
    model = parameters()
    # 500 MHz + 50 MHz (b - 3) + 600 MHz/V (V - 0.6) over 0.35 to 0.85 V
    assert reaching_bands(model, 12) == [2, 3, 4, 5, 6, 7]
    assert reaching_bands(model, 8) == [0, 1, 2, 3, 4]
    with pytest.raises(ModelError):
        operating_point(model.scaled(0.5), 0, 12)


# parameter files

def test_parameters_survive_a_round_trip(tmp_path):
    model = parameters()
    path = tmp_path / "parameters.json"
    model.save(path)
    assert list(json.loads(path.read_text()))[0] == "generated_by"
    assert Parameters.load(path) == model
    assert Parameters.load(path).scaled(2).frequency[3][4] == pytest.approx(1e9)


def test_model_keeps_the_parameter_names():
    from hq import model, parameters

    for name in ("BANDS", "ParameterError", "Parameters"):
        assert getattr(model, name) is getattr(parameters, name)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        Parameters.load(tmp_path / "none.json")
    with pytest.raises(ParameterError):
        Loop(tmp_path / "none.json")


@pytest.mark.parametrize("damage", [
    lambda text: text[: len(text) // 2],
    lambda text: text.replace('"c_main": 2e-11', '"c_main": "20p"'),
    lambda text: text.replace('"c_main": 2e-11', '"c_main": -2e-11'),
    lambda text: text.replace('"c_main": 2e-11,', ""),
    lambda text: text.replace('"reset_pulse"', '"reset_width"'),
    lambda text: text.replace("1.1e-05", "NaN", 1),
    lambda text: "[]",
])
def test_garbled_parameter_file_fails(tmp_path, damage):
    path = tmp_path / "parameters.json"
    parameters().save(path)
    text = path.read_text()
    garbled = damage(text)
    assert garbled != text
    path.write_text(garbled)
    with pytest.raises(ParameterError):
        Parameters.load(path)


def test_short_table_fails():
    with pytest.raises(ParameterError):
        parameters(frequency=[line(500e6, 600e6)[:-1] for _ in range(BANDS)])
    with pytest.raises(ParameterError):
        parameters(vc=list(reversed(GRID)))
