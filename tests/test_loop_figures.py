"""Known-answer tests of the loop bench's spur, power and model-agreement figures"""

import numpy as np
import pytest
from scipy.special import jv

from hq.measure import (
    MeasureError,
    closed_loop_bandwidth,
    fit_step_record,
    frequency_step_error,
    model_agreement,
    phase_record,
    read_wrdata,
    reference_spur,
    rising_edges,
    start_slope,
    step_error,
    window_average,
)

from edges import CASES, REFERENCE, VDD, reference_edges


def clock(period, stop, rising=0.0, falling=0.0, rate=50e6, edge=30e-12, delay=0.5e-9):
    """Square wave whose rising and falling edges are moved by their own sine depths at rate."""
    times, values = [0.0], [0.0]
    start = delay
    while start + period < stop:
        for nominal, depth, low, high in [(start, rising, 0.0, VDD), (start + period / 2, falling, VDD, 0.0)]:
            moved = nominal + depth * np.sin(2 * np.pi * rate * nominal)
            times += [moved - edge / 2, moved + edge / 2]
            values += [low, high]
        start += period
    return np.array(times), np.array(values)


def single_sideband(offset, level_dbc, stop=800e-9, carrier=500e6, points=400000):
    """A sine carrier with one added tone `offset` away from it, level_dbc below it."""
    time = np.linspace(0, stop, points)
    value = 0.6 + 0.5 * np.sin(2 * np.pi * carrier * time)
    value += 0.5 * 10 ** (level_dbc / 20) * np.sin(2 * np.pi * (carrier + offset) * time + 0.3)
    return time, value


def pm_level(depth, frequency=500e6):
    """Sideband over carrier, in dBc, of a tone phase-modulated by a timing depth."""
    beta = 2 * np.pi * frequency * depth
    return 20 * np.log10(jv(1, beta) / jv(0, beta))


# reference spur

def test_one_picosecond_modulation_gives_its_spur():
    time, value = clock(2e-9, 820e-9, rising=1e-12, falling=1e-12)
    spur = reference_spur(time, value, reference_edges(), 10, 20, VDD / 2)
    assert spur["spur_dbc"] == pytest.approx(pm_level(1e-12), abs=0.1)
    assert spur["spur_dbc"] == pytest.approx(-56.08, abs=0.1)


def test_twice_the_modulation_reads_six_db_higher():
    time, value = clock(2e-9, 820e-9, rising=2e-12, falling=2e-12)
    spur = reference_spur(time, value, reference_edges(), 10, 20, VDD / 2)
    assert spur["spur_dbc"] == pytest.approx(pm_level(2e-12), abs=0.1)
    assert spur["spur_dbc"] == pytest.approx(-50.06, abs=0.1)


def test_rising_or_falling_edges_alone_give_half_the_modulation():
    rising = clock(2e-9, 820e-9, rising=2e-12)
    falling = clock(2e-9, 820e-9, falling=2e-12)
    for time, value in (rising, falling):
        spur = reference_spur(time, value, reference_edges(), 10, 20, VDD / 2)
        assert spur["spur_dbc"] == pytest.approx(pm_level(1e-12), abs=0.15)


def test_clean_clock_has_no_spur():
    time, value = clock(2e-9, 820e-9)
    assert reference_spur(time, value, reference_edges(), 10, 20, VDD / 2)["spur_dbc"] < -150


def test_modulation_at_twice_the_reference_is_not_the_spur():
    time, value = clock(2e-9, 820e-9, rising=5e-12, falling=5e-12, rate=100e6)
    assert reference_spur(time, value, reference_edges(), 10, 20, VDD / 2)["spur_dbc"] < -100


def test_spur_at_twelve_times_the_reference():
    time, value = clock(REFERENCE / 12, 820e-9, rising=1e-12, falling=1e-12)
    spur = reference_spur(time, value, reference_edges(), 12, 20, VDD / 2)
    assert spur["spur_dbc"] == pytest.approx(pm_level(1e-12, 600e6), abs=0.1)


def test_worst_sideband_in_either_order():
    for offset, side in [(50e6, "upper_dbc"), (-50e6, "lower_dbc")]:
        time, value = single_sideband(offset, -40)
        spur = reference_spur(time, value, reference_edges(), 10, 20, 0.6, 0.05)
        assert spur[side] == pytest.approx(-40, abs=0.05)
        assert spur["spur_dbc"] == pytest.approx(-40, abs=0.05)
        other = "lower_dbc" if side == "upper_dbc" else "upper_dbc"
        assert spur[other] < -100


def test_small_frequency_offset_leaks_little():
    # 0.05 % off N times the reference moves the phase by 0.5 ps a reference period
    time, value = clock(2e-9 * 1.0005, 820e-9)
    assert reference_spur(time, value, reference_edges(), 10, 10, VDD / 2)["spur_dbc"] < -80


def test_clock_off_the_divide_ratio_fails():
    time, value = clock(2e-9 * 1.01, 820e-9)
    with pytest.raises(MeasureError):
        reference_spur(time, value, reference_edges(), 10, 20, VDD / 2)


def test_run_shorter_than_the_window_fails():
    time, value = clock(2e-9, 300e-9)
    with pytest.raises(MeasureError):
        reference_spur(time, value, reference_edges(), 10, 20, VDD / 2)


def test_flat_clock_fails():
    time = np.linspace(0, 820e-9, 1000)
    with pytest.raises(MeasureError):
        reference_spur(time, np.zeros_like(time), reference_edges(), 10, 20, VDD / 2)


def test_known_file_gives_its_spur():
    waves = read_wrdata(CASES / "spur_known.txt", ["v(ref)", "v(clk0)"])
    reference = rising_edges(waves["time"], waves["v(ref)"], VDD / 2)
    spur = reference_spur(waves["time"], waves["v(clk0)"], reference, 10, 20, VDD / 2)
    assert spur["spur_dbc"] == pytest.approx(pm_level(1e-12), abs=0.1)


def test_truncated_spur_file_fails():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "spur_truncated.txt", ["v(ref)", "v(clk0)"])


# supply average

def test_average_of_a_pulsed_current():
    time = np.array([0, 1, 1, 3, 3, 4, 4, 6, 6, 8]) * 1e-9 + np.array([0, 0, 1, 0, 1, 0, 1, 0, 1, 0]) * 1e-15
    value = np.array([0, 0, 2, 2, 0, 0, 2, 2, 0, 0]) * 1e-3
    assert window_average(time, value, 0, 8e-9) == pytest.approx(1e-3, rel=1e-5)
    assert window_average(time, value, 1e-9, 3e-9) == pytest.approx(2e-3, rel=1e-5)


def test_average_of_a_ramp_inside_a_window():
    time = np.array([0.0, 10e-9])
    value = np.array([0.0, 10e-3])
    assert window_average(time, value, 2e-9, 4e-9) == pytest.approx(3e-3, rel=1e-12)


def test_average_outside_the_waveform_fails():
    with pytest.raises(MeasureError):
        window_average(np.array([0.0, 1e-9]), np.array([1.0, 1.0]), 0, 2e-9)


# phase record

def test_phase_record_signs():
    reference = reference_edges(20)
    feedback = reference + np.linspace(-2e-9, 50e-12, 20)
    record = phase_record(reference, feedback)
    assert record[0] == pytest.approx(-2e-9, abs=1e-18)
    assert record[-1] == pytest.approx(50e-12, abs=1e-18)


def test_phase_record_with_a_missing_edge_fails():
    reference = reference_edges(20)
    with pytest.raises(MeasureError):
        phase_record(reference, np.delete(reference, 7))


# second-order fit and model agreement

def record(bandwidth, damping, step=-2e-9, offset=-10e-12, count=75):
    natural = bandwidth / closed_loop_bandwidth(1.0, damping)
    time = REFERENCE * np.arange(count)
    return step * step_error(time, natural, damping) + offset


def test_step_response_starts_at_the_step_and_settles():
    time = REFERENCE * np.arange(200)
    for damping in (0.5, 1.0, 2.0):
        response = step_error(time, 2 * np.pi * 2e6, damping)
        assert response[0] == pytest.approx(1.0)
        assert abs(response[-1]) < 1e-3


def test_bandwidth_of_a_known_loop():
    # with damping 1/sqrt(2) the -3 dB point is 2.058 times the natural frequency
    assert closed_loop_bandwidth(2 * np.pi * 1e6, 2**-0.5) == pytest.approx(2.0582e6, rel=1e-4)


def test_fit_recovers_a_known_bandwidth():
    for bandwidth, damping in [(3e6, 0.8), (2.5e6, 1.6), (4.5e6, 0.6)]:
        fit = fit_step_record(REFERENCE * np.arange(75), record(bandwidth, damping))
        assert fit["bandwidth_hz"] == pytest.approx(bandwidth, rel=0.01)
        assert fit["damping"] == pytest.approx(damping, rel=0.02)
        assert fit["step"] == pytest.approx(-2e-9, rel=0.01)


def test_fit_holds_with_a_small_disturbance():
    disturbance = 20e-12 * np.sin(np.arange(75) * 2.1)
    fit = fit_step_record(REFERENCE * np.arange(75), record(3e6, 0.9) + disturbance)
    assert fit["bandwidth_hz"] == pytest.approx(3e6, rel=0.05)


def test_records_one_point_one_apart_agree():
    for ratio in (1.1, 1 / 1.1):
        agreement = model_agreement(REFERENCE, record(3e6, 0.9), record(3e6 * ratio, 0.9))
        assert agreement["bandwidth_pct"] == pytest.approx(abs(ratio - 1) * 100, abs=0.5)
        assert agreement["model_error_pct"] < 20


def test_records_one_point_three_apart_disagree():
    for ratio in (1.3, 1 / 1.3):
        agreement = model_agreement(REFERENCE, record(3e6, 0.9), record(3e6 * ratio, 0.9))
        assert agreement["bandwidth_pct"] == pytest.approx(abs(ratio - 1) * 100, abs=0.5)
        assert agreement["model_error_pct"] > 20


def test_agreement_takes_the_larger_part_in_either_order():
    # equal bandwidths with an edge 30 % of the step apart: the edge part decides
    transistors = record(3e6, 0.9)
    model = transistors.copy()
    model[5] += 0.6e-9
    agreement = model_agreement(REFERENCE, transistors, model)
    assert agreement["edge_pct"] == pytest.approx(30, abs=0.5)
    assert agreement["model_error_pct"] == pytest.approx(agreement["edge_pct"])

    # bandwidths 1.25 apart: the bandwidth part decides
    agreement = model_agreement(REFERENCE, transistors, record(3.75e6, 0.9))
    assert agreement["bandwidth_pct"] > agreement["edge_pct"]
    assert agreement["model_error_pct"] == pytest.approx(agreement["bandwidth_pct"])


def test_model_with_the_step_of_the_wrong_sign_disagrees():
    transistors = record(3e6, 0.9)
    agreement = model_agreement(REFERENCE, transistors, -transistors)
    assert agreement["edge_pct"] > 150


def test_records_of_unequal_length_fail():
    with pytest.raises(MeasureError):
        model_agreement(REFERENCE, record(3e6, 0.9), record(3e6, 0.9, count=60))


def test_short_or_garbled_record_fails():
    with pytest.raises(MeasureError):
        fit_step_record(REFERENCE * np.arange(5), record(3e6, 0.9, count=5))
    garbled = record(3e6, 0.9)
    garbled[10] = np.nan
    with pytest.raises(MeasureError):
        fit_step_record(REFERENCE * np.arange(75), garbled)


# records sampled at the reference edges that drift at their end

# edges, edges of drift at the end, drift at the last edge
DRIFTS = [(50, 15, 40e-12), (48, 20, 100e-12), (50, 15, -40e-12)]


@pytest.fixture(scope="module")
def settled_records():
    """Model records from the 2 ns step at N = 8 and 12, 100 edges long, at the band and V_C the search picks."""
    from hq import model
    from hq.loop import model_record

    parameters = model.Parameters.load(CASES / "parameters_tt.json")
    records = {}
    for divide in (8, 12):
        band = model.search_band(parameters, divide)
        vc = model.operating_point(parameters, band, divide).vc
        records[divide] = model_record(parameters, band, vc, divide, -2e-9, 100)
        print(f"model record at N = {divide}: band {band}, V_C {vc:.4f} V, {records[divide][-1] * 1e12:.1f} ps at the last edge")
    return records


def drifting(record, edges, tail, end):
    """The first `edges` of a record, with a ramp over its last `tail` edges that ends at `end` seconds."""
    ramp = np.clip(np.arange(edges) - (edges - 1 - tail), 0, None) / tail
    return record[:edges] + end * ramp


@pytest.fixture(scope="module")
def settled_fits(settled_records):
    return {divide: fit_step_record(REFERENCE * np.arange(record.size), record) for divide, record in settled_records.items()}


@pytest.mark.parametrize("edges, tail, end", DRIFTS)
@pytest.mark.parametrize("divide", [8, 12])
def test_fit_of_a_drifting_record_keeps_the_loop_bandwidth(settled_records, settled_fits, divide, edges, tail, end):
    settled = settled_fits[divide]
    fit = fit_step_record(REFERENCE * np.arange(edges), drifting(settled_records[divide], edges, tail, end))
    print(f"N = {divide}, {edges} edges, {end * 1e12:+.0f} ps over the last {tail}: {fit['bandwidth_hz'] / 1e6:.3f} MHz, "
          f"damping {fit['damping']:.2f}; settled record {settled['bandwidth_hz'] / 1e6:.3f} MHz")
    assert fit["bandwidth_hz"] == pytest.approx(settled["bandwidth_hz"], rel=0.02)
    assert fit["natural"] < 2 * np.pi * 3e6


def test_drifting_record_fits_an_aliased_ringing_better_than_the_loop(settled_records):
    # a ringing near 350 MHz, seven times the reference, reads as a slow one at the reference edges;
    # its frequency and damping are fitted to the record from 351.7 MHz and 0.005
    from scipy.optimize import minimize

    time = REFERENCE * np.arange(50)
    record = drifting(settled_records[8], 50, 15, 40e-12)

    def residual_of(ringing):
        response = step_error(time, 2 * np.pi * ringing[0] * 1e6, ringing[1])
        _, residual, _, _ = np.linalg.lstsq(np.column_stack([response, np.ones_like(time)]), record, rcond=None)
        return float(np.sqrt(residual[0] / time.size))

    best = minimize(residual_of, [351.7, 0.005], method="Nelder-Mead", options={"xatol": 1e-4, "fatol": 1e-15})
    assert 340 < best.x[0] < 360
    aliased = best.fun
    fit = fit_step_record(time, record)
    print(f"rms residual {aliased * 1e12:.1f} ps with the aliased ringing, {fit['rms_s'] * 1e12:.1f} ps with the fit")
    assert aliased < 0.8 * fit["rms_s"]
    assert fit["bandwidth_hz"] < 5e6


def test_fit_at_its_limit_fails():
    edges = np.arange(50)

    # a step that flips sign at every edge asks for a ringing at half the sample rate
    with pytest.raises(MeasureError, match="limit"):
        fit_step_record(REFERENCE * edges, -2e-9 * (-0.6) ** edges)

    # a step gone by the second edge asks for a pole far above it
    with pytest.raises(MeasureError, match="half the sample rate"):
        fit_step_record(REFERENCE * edges, np.where(edges == 0, -2e-9, 0.0))


def test_agreement_of_a_drifting_record_is_its_drift(settled_records):
    transistors = drifting(settled_records[12], 48, 20, 100e-12)
    agreement = model_agreement(REFERENCE, transistors, settled_records[12][:48])
    print(f"bandwidth part {agreement['bandwidth_pct']:.2f} %, edge part {agreement['edge_pct']:.2f} %")
    assert agreement["edge_pct"] == pytest.approx(5.0, rel=1e-6)
    assert agreement["bandwidth_pct"] < 2
    assert agreement["model_error_pct"] == pytest.approx(5.0, rel=1e-6)


# records that start off frequency

def offset_record(bandwidth, damping, slope, step=-2e-9, offset=-10e-12, count=75):
    """A phase step and a frequency step together, the latter as the slope it gives fb minus ref."""
    natural = bandwidth / closed_loop_bandwidth(1.0, damping)
    time = REFERENCE * np.arange(count)
    return step * step_error(time, natural, damping) + slope * frequency_step_error(time, natural, damping) + offset


def test_frequency_step_response_matches_the_loop():
    from scipy import signal

    time = REFERENCE * np.arange(200)
    natural = 2 * np.pi * 1.5e6
    for damping in (0.5, 1 - 1e-9, 1.0, 1 + 1e-9, 1.6):
        # impulse response of 1 / (s^2 + 2 z wn s + wn^2), the error after a unit frequency step
        _, expected = signal.impulse(([1.0], [1.0, 2 * damping * natural, natural**2]), T=time)
        response = frequency_step_error(time, natural, damping)
        assert response == pytest.approx(expected, abs=1e-4 * REFERENCE)
        assert frequency_step_error([0.0, 1e-12], natural, damping) == pytest.approx([0.0, 1e-12], rel=1e-4)
        assert abs(response[-1]) < 1e-3 * REFERENCE


def test_start_slope_of_a_fast_ring():
    # 0.3 % fast at N = 10 brings each fb edge 60 ps early
    assert start_slope(501.5e6, 10, REFERENCE) * REFERENCE == pytest.approx(-59.8e-12, rel=1e-3)
    assert start_slope(500e6, 10, REFERENCE) == pytest.approx(0, abs=1e-15)


# bandwidth (Hz), damping, start slope
OFFSET_LOOPS = [(3e6, 0.8, 0.0), (3e6, 0.8, -3e-3), (2.5e6, 1.6, 3e-3), (4.5e6, 0.6, -1.5e-3), (3e6, 1.0, 3e-3),
                (2.8e6, 1.8, -6e-3)]


@pytest.mark.parametrize("bandwidth, damping, slope", OFFSET_LOOPS)
def test_fit_recovers_a_loop_that_starts_off_frequency(bandwidth, damping, slope):
    natural = bandwidth / closed_loop_bandwidth(1.0, damping)
    fit = fit_step_record(REFERENCE * np.arange(75), offset_record(bandwidth, damping, slope), slope)
    print(f"{bandwidth / 1e6:.2f} MHz, damping {damping:.2f}, slope {slope * 1e3:+.1f}e-3: fit {fit['bandwidth_hz'] / 1e6:.6f} MHz, "
          f"damping {fit['damping']:.6f}")
    assert fit["natural"] == pytest.approx(natural, rel=1e-5)
    assert fit["damping"] == pytest.approx(damping, rel=1e-5)
    assert fit["bandwidth_hz"] == pytest.approx(bandwidth, rel=1e-5)
    assert fit["step"] == pytest.approx(-2e-9, rel=1e-5)
    assert fit["offset"] == pytest.approx(-10e-12, abs=1e-15)


@pytest.mark.parametrize("bandwidth, damping, slope", [loop for loop in OFFSET_LOOPS if loop[2] != 0])
def test_frequency_step_left_out_reads_as_a_bandwidth_change(bandwidth, damping, slope):
    fit = fit_step_record(REFERENCE * np.arange(75), offset_record(bandwidth, damping, slope))
    error = fit["bandwidth_hz"] / bandwidth - 1
    print(f"{bandwidth / 1e6:.2f} MHz, damping {damping:.2f}, slope {slope * 1e3:+.1f}e-3: without it {fit['bandwidth_hz'] / 1e6:.3f} MHz "
          f"({error * 100:+.1f} %), damping {fit['damping']:.2f}")
    assert abs(error) > 0.015


@pytest.fixture(scope="module")
def offset_models():
    """Model records at N = 8, 10 and 12 from the 2 ns step, on frequency and with the ring 0.3 % fast and slow."""
    from hq import model
    from hq.loop import model_record

    parameters = model.Parameters.load(CASES / "parameters_tt.json")
    records = {}
    for divide in (8, 10, 12):
        band = model.search_band(parameters, divide)
        vc = model.operating_point(parameters, band, divide).vc
        table = parameters.ring_frequency(band, vc)
        for factor in (1.0, 1.003, 0.997):
            ring = table * factor
            record = model_record(parameters, band, vc, divide, -2e-9, 75, None if factor == 1.0 else ring)
            records[divide, factor] = record, start_slope(ring, divide, REFERENCE)
    return records


@pytest.mark.parametrize("factor", [1.003, 0.997])
@pytest.mark.parametrize("divide", [8, 10, 12])
def test_ring_offset_of_the_model_is_not_a_bandwidth_change(offset_models, divide, factor):
    (shifted, shifted_slope), (base, base_slope) = offset_models[divide, factor], offset_models[divide, 1.0]
    without = model_agreement(REFERENCE, shifted, base)
    held = model_agreement(REFERENCE, shifted, base, (shifted_slope, base_slope))
    print(f"N = {divide}, ring x {factor}: bandwidth part {without['bandwidth_pct']:.2f} % without the frequency step "
          f"({without['bandwidth_transistors_hz'] / 1e6:.3f} against {without['bandwidth_model_hz'] / 1e6:.3f} MHz), "
          f"{held['bandwidth_pct']:.2f} % with it ({held['bandwidth_transistors_hz'] / 1e6:.3f} against "
          f"{held['bandwidth_model_hz'] / 1e6:.3f} MHz), edge part {held['edge_pct']:.2f} %")
    assert without["bandwidth_pct"] > 5
    assert held["bandwidth_pct"] < 3
    assert held["edge_pct"] == without["edge_pct"]


def test_fitted_frequency_step_trades_against_the_first_edges(offset_models):
    # a frequency step fitted with the rest, from the same start grid, on the model's record 0.3 % fast at N = 10
    from scipy.optimize import least_squares

    time = REFERENCE * np.arange(75)
    limit = 2 * np.pi * 50e6 / 8

    def free_fit(record):
        scale = np.max(np.abs(record))

        def residual(unknowns):
            natural, damping = np.exp(unknowns[0]), np.exp(unknowns[1])
            response = unknowns[2] * step_error(time, natural, damping) + unknowns[3] * natural * frequency_step_error(time, natural, damping)
            return unknowns[4] + response - record / scale

        bounds = ([-np.inf] * 5, [np.log(limit)] + [np.inf] * 4)
        fits = [least_squares(residual, [np.log(share * limit), np.log(damping), record[0] / scale, 0.0, record[-1] / scale],
                              bounds=bounds, method="trf", max_nfev=2000)
                for share in (1 / 64, 1 / 32, 1 / 16, 1 / 8, 1 / 4, 1 / 2) for damping in (0.4, 0.7, 1.0, 1.5, 2.5)]
        best = min(fits, key=lambda fit: fit.cost)
        natural, damping = np.exp(best.x[0]), np.exp(best.x[1])
        return closed_loop_bandwidth(natural, damping), best.x[3] * scale * natural

    (shifted, slope), (base, _) = offset_models[10, 1.003], offset_models[10, 1.0]
    fitted, fitted_slope = free_fit(shifted)
    settled, _ = free_fit(base)
    print(f"fitted frequency step {fitted_slope * 1e3:+.1f}e-3 against {slope * 1e3:+.1f}e-3, {fitted / 1e6:.3f} MHz "
          f"against {settled / 1e6:.3f} MHz on frequency")
    assert abs(fitted / settled - 1) > 0.2


# model started at the core's ring frequency

def model_start(ring_frequency=None, band=3, vc=0.6):
    from hq.loop import model_record
    from hq.model import Parameters

    parameters = Parameters.load(CASES / "parameters_tt.json")
    frequency = None if ring_frequency is None else ring_frequency * parameters.ring_frequency(band, vc)
    return model_record(parameters, band, vc, 10, -2e-9, 20, frequency)


def test_model_started_at_its_own_frequency_is_unchanged():
    assert np.array_equal(model_start(), model_start(1.0))


def test_model_started_fast_brings_fb_in_early():
    # 0.3 % off moves the second fb edge by 60 ps before the loop acts, early when fast
    for factor in (1.003, 0.997):
        moved = model_start(factor) - model_start()
        assert moved[1] == pytest.approx((1 / factor - 1) * REFERENCE, abs=6e-12)
        assert abs(moved[0]) < 5e-12


# first fb edge of the loop run

def divider_edges(counts, period=2e-9, start=7e-9):
    """fb edges after the given counts of output cycles, and the output edges between them."""
    output = start + period * np.arange(1, sum(counts) + 1) - period / 3
    feedback = start + period * np.concatenate([[0], np.cumsum(counts)])
    return feedback, output


def test_first_edge_skips_a_short_count():
    from hq.loop import first_full_count

    feedback, output = divider_edges([8, 10, 10])
    assert first_full_count(feedback, output, 10) == pytest.approx(feedback[1])
    feedback, output = divider_edges([10, 10])
    assert first_full_count(feedback, output, 10) == pytest.approx(feedback[0])


def test_first_edge_without_a_full_count_fails():
    from hq.loop import first_full_count

    feedback, output = divider_edges([8, 12])
    with pytest.raises(MeasureError):
        first_full_count(feedback, output, 10)
    with pytest.raises(MeasureError):
        first_full_count(feedback[:1], output, 10)
