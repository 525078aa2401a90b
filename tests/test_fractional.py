"""Known-answer tests of the fractional-N mode's model and record analysis"""

import math
from pathlib import Path

import numpy as np
import pytest

from hq import frac, fractional, model
from hq.fractional import FractionalError

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = fractional.PERIOD
REFERENCE = model.REFERENCE_FREQUENCY


class FlatLoop:
    """A closed loop of constant gain, for the noise paths."""

    reference_frequency = REFERENCE

    def __init__(self, gain=1.0):
        self.gain = gain

    def closed_loop(self, frequency):
        return self.gain


def record(divide=10, fraction=256, cycles=2048, phase=None, slope=0.0):
    """A clean record on the 50 MHz grid: ring_cycles at N_frac a cycle plus phase (cycles)."""
    index = np.arange(cycles)
    moduli = fractional.accumulator_moduli(divide, fraction, cycles)
    cycles_ = index * (frac.ratio(divide, fraction) + slope) + 3.25
    if phase is not None:
        cycles_ = cycles_ + phase
    return {
        "ref_times": 1e-6 + index * PERIOD,
        "ring_cycles": cycles_,
        "codes": np.zeros(cycles),
        "moduli": moduli,
        "bb": index % 2,
    }


def tone(dbc, frequency, cycles=2048, carrier_phase=0.3):
    """Ring phase in cycles that gives sidebands of dbc at frequency."""
    amplitude = 2 * 10 ** (dbc / 20)
    times = np.arange(cycles) * PERIOD
    return amplitude * np.cos(2 * math.pi * frequency * times + carrier_phase) / (2 * math.pi)


# spur

def test_spur_finds_a_tone_of_known_level_at_the_fractional_offset():
    print("tone of -45 dBc at F F_REF / 2^16 for N = 10 + 1/256")
    offset = fractional.offset_frequency(256)
    assert offset == pytest.approx(REFERENCE / 256)
    found = fractional.spur(record(phase=tone(-45, offset)), 10, 256)
    print(f"found {found['dbc']:.2f} dBc at {found['frequency'] / 1e3:.1f} kHz")
    assert found["dbc"] == pytest.approx(-45, abs=0.5)
    assert found["frequency"] == pytest.approx(offset)
    assert found["harmonic"] == 1
    assert found["periods"] == 8


def test_spur_reads_a_tone_twice_as_large_6_db_higher():
    offset = fractional.offset_frequency(256)
    small = fractional.spur(record(phase=tone(-50, offset)), 10, 256)["dbc"]
    large = fractional.spur(record(phase=2 * tone(-50, offset)), 10, 256)["dbc"]
    assert large - small == pytest.approx(6.02, abs=0.1)


def test_spur_picks_the_larger_of_two_harmonics_in_either_order():
    offset = fractional.offset_frequency(256)
    first = record(phase=tone(-48, offset) + tone(-42, 3 * offset))
    second = record(phase=tone(-42, offset) + tone(-48, 3 * offset))
    one, other = fractional.spur(first, 10, 256), fractional.spur(second, 10, 256)
    assert one["harmonic"] == 3 and one["dbc"] == pytest.approx(-42, abs=0.5)
    assert other["harmonic"] == 1 and other["dbc"] == pytest.approx(-42, abs=0.5)


def test_spur_ignores_a_tone_away_from_the_harmonics():
    offset = fractional.offset_frequency(256)
    found = fractional.spur(record(phase=tone(-30, 2.5 * offset) + tone(-60, offset)), 10, 256)
    assert found["dbc"] == pytest.approx(-60, abs=0.5)


def test_spur_uses_whole_patterns_only():
    offset = fractional.offset_frequency(256)
    found = fractional.spur(record(cycles=2000, phase=tone(-45, offset, 2000)), 10, 256)
    assert found["periods"] == 7
    assert found["dbc"] == pytest.approx(-45, abs=0.5)


def test_spur_folds_an_offset_near_a_whole_n():
    assert fractional.offset_frequency(65536 - 655) == pytest.approx(655 / 65536 * REFERENCE)
    assert fractional.pattern_period(256) == 256
    assert fractional.pattern_period(32768) == 2
    with pytest.raises(FractionalError):
        fractional.pattern_period(0)


def test_spur_refuses_a_record_of_fewer_than_two_patterns():
    with pytest.raises(FractionalError):
        fractional.spur(record(divide=11, fraction=64881, cycles=4096), 11, 64881)


# ratio

def test_ratio_error_of_a_known_slope_in_both_directions():
    for slope in (3e-6, -3e-6):
        found = fractional.ratio_error(record(slope=slope), 10, 256)
        print(f"slope {slope:+.1e}: ratio error {found:.3e}")
        assert found == pytest.approx(3e-6, rel=1e-3)
    assert fractional.ratio_error(record(), 10, 256) < 1e-12


# garbled and short records

@pytest.mark.parametrize("damage", ["short", "missing", "unequal", "nan", "text", "gap", "modulus", "code", "bb", "slip"])
def test_a_garbled_or_short_record_fails(damage):
    data = {key: list(value) for key, value in record().items()}
    if damage == "short":
        data = {key: value[:200] for key, value in data.items()}
    elif damage == "missing":
        del data["moduli"]
    elif damage == "unequal":
        data["codes"] = data["codes"][:-1]
    elif damage == "nan":
        data["ring_cycles"][100] = float("nan")
    elif damage == "text":
        data["codes"][5] = "x"
    elif damage == "gap":
        data["ref_times"] = data["ref_times"][:50] + [time + PERIOD for time in data["ref_times"][50:]]
    elif damage == "modulus":
        data["moduli"][7] = 12
    elif damage == "code":
        data["codes"][9] = 256
    elif damage == "bb":
        data["bb"][3] = 2
    elif damage == "slip":
        data["ring_cycles"] = [value + (3 if index > 1000 else 0) for index, value in enumerate(data["ring_cycles"])]
    print(f"record with {damage}")
    for check in (fractional.spur, fractional.ratio_error):
        with pytest.raises(FractionalError):
            check(data, 10, 256)


def test_a_channel_outside_the_mode_fails():
    with pytest.raises(FractionalError):
        fractional.check_record(record(), 13, 256)


# residue after cancellation

def cancelling_record(dtc, divide=10, fraction=20000, cycles=2048, gain_scale=1.0, shift=0):
    """Record whose codes are the accumulator's own for a DTC; shift lists the moduli that many cycles early."""
    vco_period = PERIOD / frac.ratio(divide, fraction)
    accumulator = fractional.HeldAccumulator(divide, fraction, round(dtc.right_gain(vco_period) * gain_scale))
    codes, moduli = [frac.IDLE_CODE], []
    for _ in range(cycles + 6):
        code, modulus = accumulator.update()
        codes.append(code)
        moduli.append(modulus)
    data = record(divide, fraction, cycles)
    data["codes"] = np.array(codes[1:cycles + 1], dtype=float)
    data["moduli"] = np.array(moduli[1 + shift:cycles + 1 + shift], dtype=float)
    return data


def quantisation(step):
    return step / math.sqrt(12)


def test_residue_error_is_the_dtc_quantisation_when_the_gain_is_right():
    dtc = frac.Dtc(12e-12)
    error = fractional.residue_error(cancelling_record(dtc), dtc, 10, 20000)
    print(f"rms {np.std(error) * 1e12:.3f} ps, step / sqrt(12) {quantisation(12):.3f} ps")
    assert np.std(error) == pytest.approx(quantisation(12e-12), rel=0.1)
    assert abs(np.mean(error)) < 1e-18


def test_residue_error_grows_with_a_gain_error_of_either_sign():
    dtc = frac.Dtc(12e-12)
    vco_period = PERIOD / frac.ratio(10, 20000)
    expected = math.hypot(0.04 * vco_period / math.sqrt(12), quantisation(12e-12))
    for scale in (0.96, 1.04):
        error = fractional.residue_error(cancelling_record(dtc, gain_scale=scale), dtc, 10, 20000)
        print(f"gain x {scale}: rms {np.std(error) * 1e12:.2f} ps, expected {expected * 1e12:.2f} ps")
        assert np.std(error) == pytest.approx(expected, rel=0.1)


def test_residue_error_follows_the_residue_with_the_sign_of_the_gain_error():
    dtc = frac.Dtc(12e-12)
    for scale, sign in ((1.05, 1), (0.95, -1)):
        data = cancelling_record(dtc, gain_scale=scale)
        residue = data["codes"] - np.mean(data["codes"])
        error = fractional.residue_error(data, dtc, 10, 20000)
        correlation = np.corrcoef(error, residue[6:-6])[0, 1]
        print(f"gain x {scale}: correlation with the code {correlation:+.3f}")
        assert sign * correlation > 0.9


@pytest.mark.parametrize("shift", [-1, 1, 2])
def test_residue_error_aligns_moduli_listed_cycles_off(shift):
    dtc = frac.Dtc(12e-12)
    error = fractional.residue_error(cancelling_record(dtc, shift=shift + 1), dtc, 10, 20000)
    assert np.std(error) == pytest.approx(quantisation(12e-12), rel=0.1)


# noise paths

def test_a_white_sequence_keeps_its_rms_through_a_flat_loop():
    random = np.random.default_rng(4)
    sequence = 3e-12 * random.standard_normal(8192)
    share, frequency, ssb = fractional.sequence_share(sequence, FlatLoop(), 5e8, (1.0, REFERENCE / 2))
    assert share == pytest.approx(np.std(sequence), rel=1e-6)
    assert fractional.sequence_share(sequence, FlatLoop(0.5), 5e8, (1.0, REFERENCE / 2))[0] == pytest.approx(share / 2)


def test_a_tone_gives_its_amplitude_over_root_two():
    sequence = 4e-12 * np.cos(2 * math.pi * 64 * np.arange(4096) / 4096)
    share = fractional.sequence_share(sequence, FlatLoop(), 5e8)[0]
    assert share == pytest.approx(4e-12 / math.sqrt(2), rel=1e-6)


def test_white_share_of_a_known_variance():
    share = fractional.white_share((2e-12) ** 2, FlatLoop(), 5e8)[0]
    expected = 2e-12 * math.sqrt((25e6 - 10e3) / 25e6)
    assert share == pytest.approx(expected, rel=1e-3)
    with pytest.raises(FractionalError):
        fractional.white_share(-1.0, FlatLoop(), 5e8)


def test_a_short_sequence_fails():
    with pytest.raises(FractionalError):
        fractional.sequence_share(np.zeros(100), FlatLoop(), 5e8)


def test_dtc_jitter_grows_as_the_root_of_the_code():
    dtc = frac.Dtc(10e-12, jitter=2e-12)
    assert fractional.dtc_variance([255] * 10, dtc) == pytest.approx(4e-24)
    assert fractional.dtc_variance([0, 255], dtc) == pytest.approx(2e-24)


# the alternatives

def test_mash_moduli_keep_the_mean_and_span_n_minus_3_to_n_plus_4():
    moduli = fractional.mash_moduli(10, 20000, 65536)
    assert np.mean(moduli) == pytest.approx(frac.ratio(10, 20000), abs=2e-5)
    assert moduli.min() >= 7 and moduli.max() <= 14
    assert moduli.min() < 9 and moduli.max() > 11

    # the accumulated error is (1 - z^-1)^2 of a uniform error, variance 6 / 12
    error = np.cumsum(moduli - frac.ratio(10, 20000))
    assert np.var(error) == pytest.approx(0.5, rel=0.1)


def test_held_accumulator_is_the_logic_accumulator_with_its_gain_held():
    """At an F whose residue moves fast, hq.frac.Accumulator without adapting gives the same codes and moduli."""
    held = fractional.HeldAccumulator(10, 20000, 40000)
    logic = frac.Accumulator(10, 20000, gain=40000)
    for _ in range(2000):
        assert held.update() == logic.update()


def test_accumulator_moduli_keep_the_mean():
    moduli = fractional.accumulator_moduli(10, 256, 2560)
    assert set(moduli) == {10.0, 11.0}
    assert np.mean(moduli) == pytest.approx(frac.ratio(10, 256), abs=1e-3)


# the DTC

def test_dtc_bow_is_zero_at_both_ends_and_its_size_at_mid_code():
    dtc = frac.Dtc(10e-12, bow_steps=1.5)
    assert dtc.inl(0) == 0 and dtc.inl(frac.CODE_MAX) == pytest.approx(0, abs=1e-20)
    assert dtc.inl(frac.CODE_MAX / 2) == pytest.approx(15e-12)
    assert dtc.delay(100) == pytest.approx(100 * 10e-12 + dtc.inl(100))
    with pytest.raises(ValueError):
        dtc.delay(256)


def test_dtc_for_each_corner_covers_a_400_mhz_period_within_the_gain_word():
    steps = {}
    for corner in ("tt", "ss_hot", "ff_cold"):
        dtc = frac.dtc_for(corner)
        steps[corner] = dtc.step * (1 + dtc.gain_error)
        span = frac.CODE_MAX * steps[corner]
        print(f"{corner}: step {steps[corner] * 1e12:.2f} ps, range {span * 1e9:.3f} ns")
        assert span >= 2.5e-9
        assert dtc.right_gain(2.5e-9) <= frac.GAIN_MAX
    assert steps["ff_cold"] < steps["tt"] < steps["ss_hot"]
    with pytest.raises(ValueError):
        frac.dtc_for("nokit_corner")


# the model's own run

def test_model_run_with_the_right_gain_holds_the_ratio_and_keeps_the_spur_low():
    parameters = model.Parameters.load(CASES / "parameters_tt.json")
    dtc = frac.Dtc(13.5e-12)
    vco_period = PERIOD / frac.ratio(10, 256)
    run = fractional.model_run(parameters, 10, 256, dtc, record_cycles=1024, settle_cycles=300,
                               gain=int(round(dtc.right_gain(vco_period))), adapt=False)
    ratio = fractional.ratio_error(run, 10, 256)
    found = fractional.spur(run, 10, 256)
    print(f"ratio error {ratio:.2e}, spur {found['dbc']:.1f} dBc")
    assert ratio < 1e-7
    assert found["dbc"] < -50


def test_model_run_without_the_dtc_agrees_with_the_linear_loop():
    """The uncancelled residue at N = 8.5 through the event model and through T(f) alone."""
    parameters = model.Parameters.load(CASES / "parameters_tt.json")
    dtc = frac.Dtc(13.5e-12)
    run = fractional.model_run(parameters, 8, 32768, dtc, record_cycles=1024, settle_cycles=300, cancel=False,
                               adapt=False)
    carrier = frac.ratio(8, 32768) * REFERENCE
    arrays = fractional.check_record(run, 8, 32768)
    output = fractional.phase_error(arrays, 8, 32768) / (2 * math.pi * carrier)
    direct = fractional.sequence_share(output, FlatLoop(), carrier)[0]
    loop = fractional.closed_loop(parameters, 8, 32768)
    vco_period = PERIOD / frac.ratio(8, 32768)
    linear = fractional.sequence_share(fractional.ideal_delay(arrays["moduli"], 8, 32768, vco_period), loop, carrier)[0]
    print(f"event model {direct * 1e12:.2f} ps, linear {linear * 1e12:.2f} ps")
    assert direct == pytest.approx(linear, rel=0.1)


def test_measured_dtc_takes_step_offset_and_inl_from_its_table():
    delays = [100e-12 + code * 12e-12 + (3e-12 if code == 128 else 0.0) for code in range(frac.CODE_MAX + 1)]
    dtc = frac.Dtc.from_delays(delays, jitter=1e-12)
    assert dtc.step == pytest.approx(12e-12)
    assert dtc.offset == pytest.approx(100e-12)
    assert dtc.delay(128) == pytest.approx(100e-12 + 128 * 12e-12 + 3e-12)
    assert dtc.inl(128) == pytest.approx(3e-12)
    assert dtc.inl(127) == pytest.approx(0, abs=1e-18)
    assert dtc.right_gain(2.4e-9) == pytest.approx(200 * 256)


def test_measured_dtc_refuses_a_short_table_or_a_bow_of_its_own():
    with pytest.raises(ValueError):
        frac.Dtc.from_delays([1e-12 * code for code in range(100)])
    with pytest.raises(ValueError):
        frac.Dtc(12e-12, bow_steps=1.0, delays=[12e-12 * code for code in range(frac.CODE_MAX + 1)])


def test_measured_dtc_jitter_runs_from_its_floor_at_code_0_to_full_code():
    delays = [1e-9 + code * 14e-12 for code in range(frac.CODE_MAX + 1)]
    dtc = frac.Dtc.from_delays(delays, jitter=2e-12, jitter_zero=1e-12)
    assert dtc.jitter_at(0) == pytest.approx(1e-12)
    assert dtc.jitter_at(frac.CODE_MAX) == pytest.approx(2e-12)
    assert dtc.jitter_at(frac.CODE_MAX / 2) == pytest.approx((2.5e-24) ** 0.5)
    assert fractional.dtc_variance([0, frac.CODE_MAX], dtc) == pytest.approx(2.5e-24)
    with pytest.raises(ValueError):
        frac.Dtc.from_delays(delays, jitter=1e-12, jitter_zero=2e-12)
