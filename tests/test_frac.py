"""Known-answer tests of the fractional-N accumulator that hq_ctrl matches bit for bit"""

import numpy as np
import pytest

from hq import frac


def run(accumulator, cycles, bb=0, adapt=False):
    return [accumulator.update(bb, adapt) for _ in range(cycles)]


# mean ratio

@pytest.mark.parametrize("divide, fraction", [(10, 0x5A5A), (8, 0x8000), (11, 0xC000), (9, 1 << 13)])
def test_mean_modulus_is_exactly_n_frac_over_a_full_pattern(divide, fraction):
    accumulator = frac.Accumulator(divide, fraction)
    moduli = [modulus for _, modulus in run(accumulator, frac.MODULUS)]
    assert sum(moduli) == divide * frac.MODULUS + fraction
    assert set(moduli) == {divide, divide + 1}


def test_mean_modulus_at_a_slow_fraction_once_learning_is_over():
    accumulator = frac.Accumulator(10, 256)
    random = np.random.default_rng(3)
    while accumulator.learning:
        accumulator.update(int(random.integers(2)), adapt=True)
    assert accumulator.input == 256
    moduli = [modulus for _, modulus in run(accumulator, frac.MODULUS)]
    assert sum(moduli) == 10 * frac.MODULUS + 256


def test_no_fraction_gives_n_and_no_dither():
    accumulator = frac.Accumulator(12, 0)
    lfsr = accumulator.lfsr
    assert {modulus for _, modulus in run(accumulator, 1000)} == {12}
    assert accumulator.lfsr == lfsr


# code

@pytest.mark.parametrize("previous, gain, code", [
    (0, 112 << 8, 111),
    (0x8000, 112 << 8, 55),
    (0, 0xFFFF, 255),
    (0xFFFF, 0xFFFF, 0),
    (0x4000, 200 << 8, 149),
])
def test_code_from_the_sum_one_update_ago(previous, gain, code):
    accumulator = frac.Accumulator(10, 0x8000)
    accumulator.gain = gain
    accumulator.acc_previous = previous
    accumulator.acc = 0x1234
    assert accumulator.update()[0] == code


def test_code_takes_the_gain_before_the_update_adapts_it():
    accumulator = frac.Accumulator(10, 0x8000)
    accumulator.acc_previous = 0
    accumulator.residue = 1023
    code, _ = accumulator.update(0, adapt=True)
    assert code == 1023 * frac.GAIN_RESET >> 18
    assert accumulator.gain == frac.GAIN_RESET + frac.FAST_STEP


def test_code_is_idle_while_the_pump_is_off():
    accumulator = frac.Accumulator(10, 0x8000)
    assert accumulator.update(idle=True)[0] == frac.IDLE_CODE
    assert accumulator.code != frac.IDLE_CODE


def lead(moduli, codes, gain_codes, delay, n_frac):
    """Spread of fb's lead on the delayed reference (VCO periods) when a modulus sets the period that ends
    `delay` edges after the edge following its update, and a code delays that following edge."""
    edges = np.arange(100, len(moduli) - 10)
    cycles = np.cumsum(moduli)
    position = np.array([cycles[edge - 1 - delay] - edge * n_frac for edge in edges])
    delays = np.array([codes[edge - 1] for edge in edges]) / gain_codes
    errors = position - delays
    return np.std(errors - errors.mean())


def test_codes_cancel_with_the_counter_two_edges_late():
    accumulator = frac.Accumulator(10, 0x5A5A)
    accumulator.gain = 200 << 8
    codes, moduli = zip(*run(accumulator, 3000))
    n_frac = frac.ratio(10, 0x5A5A)
    assert lead(moduli, codes, 200, 2, n_frac) < 0.01
    assert lead(moduli, codes, 200, 1, n_frac) > 0.2
    assert lead(moduli, codes, 200, 3, n_frac) > 0.2


# sign-LMS

@pytest.mark.parametrize("residue, bb, change", [
    (1023, 0, frac.FAST_STEP), (0, 1, frac.FAST_STEP), (1023, 1, -frac.FAST_STEP), (0, 0, -frac.FAST_STEP),
])
def test_gain_moves_up_when_the_residue_half_and_bb_differ(residue, bb, change):
    accumulator = frac.Accumulator(10, 0x8000)
    accumulator.residue = residue
    before = accumulator.gain
    accumulator.update(bb, adapt=True)
    assert accumulator.gain - before == change


@pytest.mark.parametrize("updates, step", [
    (frac.FAST_UPDATES - 1, frac.FAST_STEP), (frac.FAST_UPDATES, frac.MIDDLE_STEP),
    (frac.MIDDLE_UPDATES - 1, frac.MIDDLE_STEP), (frac.MIDDLE_UPDATES, frac.FINE_STEP), (5000, frac.FINE_STEP),
])
def test_gears_follow_the_count_of_updates(updates, step):
    accumulator = frac.Accumulator(10, 0x8000)
    accumulator.updates = updates
    accumulator.residue = 1023
    before = accumulator.gain
    accumulator.update(0, adapt=True)
    assert accumulator.gain - before == step


def test_gain_holds_without_permission_or_with_a_slow_input():
    accumulator = frac.Accumulator(10, 0x8000)
    before = accumulator.gain
    run(accumulator, 10, bb=0, adapt=False)
    assert accumulator.gain == before
    slow = frac.Accumulator(10, 256)
    slow.input = 256
    slow.learning = False
    run(slow, 10, bb=0, adapt=True)
    assert slow.gain == frac.GAIN_RESET


def test_gain_saturates_at_both_ends():
    accumulator = frac.Accumulator(10, 0x8000)
    accumulator.gain = frac.GAIN_MAX - 1
    accumulator.residue = 1023
    accumulator.update(0, adapt=True)
    assert accumulator.gain == frac.GAIN_MAX
    accumulator.gain = 1
    accumulator.residue = 1023
    accumulator.update(1, adapt=True)
    assert accumulator.gain == 0


def test_a_new_fraction_restarts_the_fast_gear_and_the_same_one_does_not():
    accumulator = frac.Accumulator(10, 0x8000)
    accumulator.updates = 400
    accumulator.start(10, 0x8000)
    assert accumulator.updates == 400
    accumulator.start(10, 0x8001)
    assert accumulator.updates == 0


# learning near an integer

@pytest.mark.parametrize("divide, fraction, learned_at, scale", [
    (10, 256, 256 + frac.LEARN_OFFSET, 819),
    (11, 64881, 64881 - frac.LEARN_OFFSET, -683),
    (8, 1, 1 + frac.LEARN_OFFSET, 1024),
])
def test_slow_fraction_is_learned_off_centre_then_taken_with_the_gain_scaled(divide, fraction, learned_at, scale):
    accumulator = frac.Accumulator(divide, fraction)
    assert accumulator.learning and accumulator.input == learned_at
    accumulator.updates = frac.MIDDLE_UPDATES
    for index in range(frac.LEARN_UPDATES - 1):
        accumulator.update(index % 2, adapt=True)
    assert accumulator.input == learned_at
    gain = accumulator.gain
    accumulator.update(1, adapt=True)
    assert accumulator.input == fraction
    assert accumulator.gain == gain + (abs(scale) * gain >> 16) * (1 if scale > 0 else -1)
    assert accumulator.learning
    for _ in range(frac.SETTLE_UPDATES - 1):
        accumulator.update()
    assert accumulator.learning
    accumulator.update()
    assert not accumulator.learning


def test_learning_counts_only_adapted_updates_before_taking_f():
    accumulator = frac.Accumulator(10, 256)
    run(accumulator, 2 * frac.LEARN_UPDATES, adapt=False)
    assert accumulator.learning and accumulator.learned == 0


def test_learning_scale_is_the_ratio_of_the_two_n_frac():
    for whole in range(8, 13):
        assert frac.LEARN_SCALE[whole] / 65536 == pytest.approx(1 / (8 * whole), abs=1e-5)
    assert frac.moves_fast(frac.LEARN_OFFSET) and not frac.moves_fast(frac.LEARN_OFFSET - 1)
    assert frac.moves_fast(frac.MODULUS - frac.LEARN_OFFSET - 1) and not frac.moves_fast(frac.MODULUS - frac.LEARN_OFFSET)


# refused channels

@pytest.mark.parametrize("divide, fraction", [(10, -1), (10, frac.MODULUS), (12, 1), (7, 0), (13, 0)])
def test_channel_out_of_range_is_refused(divide, fraction):
    with pytest.raises(ValueError):
        frac.Accumulator(divide, fraction)


def test_zero_seed_is_refused():
    with pytest.raises(ValueError):
        frac.Accumulator(10, 256, seed=0)
    with pytest.raises(ValueError):
        frac.Accumulator(10, 256, seed=1 << frac.DITHER_BITS)
