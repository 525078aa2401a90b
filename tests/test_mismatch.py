"""Known-answer tests of the mismatch samples' log reader"""

import statistics

import pytest

from hq import mismatch
from hq.measure import MeasureError

from edges import CASES

CASE = (CASES / "quadrature_sample.txt").read_text()
SPACINGS = [89.5, 92.0, 88.25, 90.25]
DUTIES = [50.5, 49.0, 50.25, 50.0]


def sample(folder, number, text=CASE):
    place = folder / f"tt_sample_{number}"
    place.mkdir()
    (place / "command.log").write_text(text.replace("mismatch sample 1,", f"mismatch sample {number},"))
    return place / "command.log"


def mirrored(text):
    """The case with every spacing and duty cycle mirrored about 90 deg and 50 %, so 92 becomes 88."""
    text = text.replace("89.500, 92.000, 88.250, 90.250 deg", "90.500, 88.000, 91.750, 89.750 deg")
    text = text.replace("duty 50.500, 49.000, 50.250, 50.000 %", "duty 49.500, 51.000, 49.750, 50.000 %")
    return text


def wider(text):
    """The case with a worse spacing (93.5 deg) and a worse duty cycle (47.5 %)."""
    text = text.replace("89.500, 92.000, 88.250, 90.250 deg", "89.500, 93.500, 86.750, 90.250 deg")
    text = text.replace("quadrature_error_deg = 2.0000", "quadrature_error_deg = 3.5000")
    text = text.replace("duty 50.500, 49.000, 50.250, 50.000 %", "duty 50.500, 47.500, 50.250, 50.000 %")
    return text.replace("duty_error_pct = 1.0000", "duty_error_pct = 2.5000")


def test_case_is_read(tmp_path):
    record = mismatch.read_sample(sample(tmp_path, 1))
    print(record)
    assert record["sample"] == 1
    assert record["spacings"] == SPACINGS
    assert record["duties"] == DUTIES
    assert record["quadrature_error_deg"] == 2.0


def test_statistics_of_two_samples(tmp_path):
    sample(tmp_path, 1)
    sample(tmp_path, 2, mirrored(CASE))
    found = mismatch.statistics_of(mismatch.read_samples(tmp_path, count=2))
    print(found)
    spacings = SPACINGS + [180.0 - value for value in SPACINGS]
    duties = DUTIES + [100.0 - value for value in DUTIES]
    assert found["spacing_mean"] == pytest.approx(90.0)
    assert found["spacing_sigma"] == pytest.approx(statistics.stdev(spacings))
    # offsets +/-0.5, 2, 1.75 and 0.25 deg: sqrt(14.75 / 7)
    assert found["spacing_sigma"] == pytest.approx(1.4516001, rel=1e-6)
    assert found["duty_mean"] == pytest.approx(50.0)
    # offsets +/-0.5, 1, 0.25 and 0 %: sqrt(2.625 / 7)
    assert found["duty_sigma"] == pytest.approx(0.6123724, rel=1e-6)
    assert found["spacing_over"] == 0 and found["duty_outside"] == 0


@pytest.mark.parametrize("worse", [1, 2])
def test_worst_sample_in_either_order(tmp_path, worse):
    for number in (1, 2):
        sample(tmp_path, number, wider(CASE) if number == worse else CASE)
    found = mismatch.statistics_of(mismatch.read_samples(tmp_path, count=2))
    print(found)
    assert found["spacing_worst"] == 93.5 and found["spacing_worst_sample"] == worse
    assert found["duty_worst"] == 47.5 and found["duty_worst_sample"] == worse
    assert found["spacing_over"] == 1 and found["duty_outside"] == 1


def test_garbled_spacing_fails(tmp_path):
    with pytest.raises(MeasureError, match="clock pin"):
        mismatch.read_sample(sample(tmp_path, 1, CASE.replace("92.000", "9x.000")))


def test_truncated_log_fails(tmp_path):
    cut = CASE[:CASE.index("clock pins")]
    with pytest.raises(MeasureError, match="clock pin"):
        mismatch.read_sample(sample(tmp_path, 1, cut))


def test_log_without_its_figure_fails(tmp_path):
    cut = CASE[:CASE.index("quadrature_error_deg")]
    with pytest.raises(MeasureError, match="quadrature_error_deg"):
        mismatch.read_sample(sample(tmp_path, 1, cut))


def test_spacings_that_disagree_with_the_printed_figure_fail(tmp_path):
    text = CASE.replace("quadrature_error_deg = 2.0000", "quadrature_error_deg = 1.7500")
    with pytest.raises(MeasureError, match="printed"):
        mismatch.read_sample(sample(tmp_path, 1, text))


def test_missing_sample_fails(tmp_path):
    sample(tmp_path, 1)
    sample(tmp_path, 3)
    with pytest.raises(MeasureError, match="need 1 to 3"):
        mismatch.read_samples(tmp_path, count=3)


def test_folder_without_samples_fails(tmp_path):
    with pytest.raises(MeasureError, match="no tt_sample"):
        mismatch.read_samples(tmp_path)
    with pytest.raises(MeasureError, match="no tt_sample"):
        mismatch.read_samples(tmp_path / "absent")


def test_sample_folder_without_its_log_fails(tmp_path):
    (tmp_path / "tt_sample_1").mkdir()
    with pytest.raises(MeasureError, match="no command.log"):
        mismatch.read_samples(tmp_path)


@pytest.mark.parametrize("worse", [1, 2])
def test_each_position_on_its_own(tmp_path, worse):
    for number in (1, 2):
        sample(tmp_path, number, wider(CASE) if number == worse else CASE)
    spacings = mismatch.by_position(mismatch.read_samples(tmp_path, count=2), "spacings")
    duties = mismatch.by_position(mismatch.read_samples(tmp_path, count=2), "duties")
    print(spacings, duties)
    # the second spacing is 92 and 93.5 deg, the second pin 49 and 47.5 %
    assert spacings[1]["mean"] == pytest.approx(92.75)
    assert spacings[1]["sigma"] == pytest.approx(statistics.stdev([92.0, 93.5]))
    assert spacings[1]["worst"] == 93.5 and spacings[1]["worst_sample"] == worse
    assert spacings[2]["worst"] == 86.75 and spacings[2]["worst_sample"] == worse
    assert spacings[0]["sigma"] == 0.0
    assert duties[1]["worst"] == 47.5 and duties[1]["worst_sample"] == worse
    assert duties[0]["mean"] == pytest.approx(50.5)
