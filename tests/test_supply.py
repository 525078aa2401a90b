"""Known-answer tests of the supply step's phase hit and recovery"""

import numpy as np
import pytest

from hq.loop import supply_figures
from hq.measure import MeasureError

REFERENCE = 20e-9 * np.arange(1, 51)
STEP = 305e-9
LEVEL = -40e-12
# fb minus ref at the edges from 320 ns on; the last one more than 10 ps off the level is at 400 ns
AFTER = np.array([-70, -160, -130, -90, -58, -45, -41] + [-40] * 28) * 1e-12


def record(after=AFTER, level=LEVEL):
    return np.concatenate([np.full(15, level), after])


def test_hit_and_recovery():
    found = supply_figures(REFERENCE, record(), STEP)
    print(found)
    assert found["level"] == pytest.approx(LEVEL)
    assert found["hit"] == pytest.approx(-160e-12)
    assert found["hit_time"] == pytest.approx(35e-9)
    assert found["departure"] == pytest.approx(-120e-12)
    # first edge of the band at 420 ns, 115 ns after the step
    assert found["recovery"] == pytest.approx(115e-9)
    assert found["final"] == pytest.approx(LEVEL)


def test_hit_of_either_sign():
    mirrored = 2 * LEVEL - AFTER
    found = supply_figures(REFERENCE, record(mirrored), STEP)
    print(found)
    # 80 ps is the largest error after the step, while the departure from the level is +120 ps
    assert found["hit"] == pytest.approx(80e-12)
    assert found["departure"] == pytest.approx(120e-12)
    assert found["recovery"] == pytest.approx(115e-9)


def test_wider_band_recovers_sooner():
    found = supply_figures(REFERENCE, record(), STEP, band=20e-12)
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
    assert found["hit"] == pytest.approx(-160e-12)


def test_drift_before_the_step():
    # level rising by 2 ps an edge up to the step
    before = LEVEL + 2e-12 * np.arange(15)
    found = supply_figures(REFERENCE, np.concatenate([before, AFTER]), STEP, strict=False)
    print(found)
    assert found["drift"] == pytest.approx(2e-12)
    assert found["level"] == pytest.approx(LEVEL + 2e-12 * 12)


def test_run_that_ends_too_soon_after_the_recovery_fails():
    with pytest.raises(MeasureError, match="only 3 reference edges"):
        supply_figures(REFERENCE[:23], record()[:23], STEP)


def test_step_without_edges_before_it_fails():
    with pytest.raises(MeasureError, match="before the supply step"):
        supply_figures(REFERENCE, record(), 70e-9)


def test_unequal_arrays_fail():
    with pytest.raises(MeasureError, match="differ in length"):
        supply_figures(REFERENCE[:-1], record(), STEP)
