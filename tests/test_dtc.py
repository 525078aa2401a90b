"""Known-answer tests of the DTC figures read from the deck hq_dtc's log"""

import numpy as np
import pytest

from hq import dtc, frac

STEP = 14.5e-12
OFFSET = 400e-12
BOW = 0.6


def bowed_delays():
    codes = np.arange(dtc.CODES)
    x = codes / frac.CODE_MAX
    return OFFSET + codes * STEP + BOW * STEP * 4 * x * (1 - x)


def deck_log(delays, power=None, jitter=None, supply=None, reset=4.5e-13):
    """A log as the deck prints it, with ngspice's own lines in between."""
    power = power or {0: 60e-6, 128: 110e-6, 255: 160e-6}
    jitter = jitter or {0: 0.3e-12, 128: 1.0e-12, 255: 1.4e-12}
    supply = supply or {code: {-25: 1.0e-9, 0: 1.01e-9, 25: 1.02e-9} for code in dtc.SAMPLE_CODES}
    lines = ["Circuit: * hq_dtc", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "sense threshold_v=0.58"]
    for code, delay in enumerate(delays):
        lines.append(f"ref_rise            =  {2e-9 + code * 2e-8:.6e}")
        lines.append(f"delay code={code} s={float(delay):.10e}")
    lines.append(f"reset slope_v_per_s=1.2e8 capacitance_f=1.7e-12 s={reset!r}")
    for code in dtc.SAMPLE_CODES:
        lines.append(f"power code={code} w={power[code]!r}")
        lines.append(f"jitter code={code} ramp_s=1e-9 charge_s=1e-13 sense_slew_v_per_s=-5e9 sense_s=1e-13 "
                     f"total_s={jitter[code]!r}")
    for shift in (-25, 0, 25):
        for code in dtc.SAMPLE_CODES:
            lines.append(f"supply code={code} shift_mv={shift} s={supply[code][shift]!r}")
    return "\n".join(lines) + "\n"


def test_step_range_and_bow_of_a_known_line():
    result = dtc.parse(deck_log(bowed_delays()), "tt", 12.0)
    assert result.step == pytest.approx(STEP, rel=1e-9)
    assert result.range == pytest.approx(frac.CODE_MAX * STEP, rel=1e-9)
    assert result.inl[0] == pytest.approx(0, abs=1e-9) and result.inl[-1] == pytest.approx(0, abs=1e-9)
    assert result.inl_worst == pytest.approx(BOW, rel=1e-3)
    assert result.inl[127] > 0.59
    # the bow's slope is 4 BOW / 255 steps a code at its ends
    assert result.dnl_worst == pytest.approx(4 * BOW / frac.CODE_MAX, rel=0.02)
    assert result.monotonic
    assert result.delays[0] == pytest.approx(OFFSET)


def test_swapped_pair_is_not_monotonic_and_shows_a_large_dnl():
    delays = bowed_delays()
    delays[100], delays[101] = delays[101], delays[100]
    result = dtc.parse(deck_log(delays))
    assert not result.monotonic
    assert result.dnl[100] == pytest.approx(-2, abs=0.02)
    assert result.dnl_worst == pytest.approx(2, abs=0.02)


def test_worst_power_and_supply_in_both_orders():
    rising = dtc.parse(deck_log(bowed_delays(), power={0: 50e-6, 128: 70e-6, 255: 90e-6}))
    falling = dtc.parse(deck_log(bowed_delays(), power={0: 90e-6, 128: 70e-6, 255: 50e-6}))
    assert rising.power_worst == falling.power_worst == pytest.approx(90e-6)
    negative = {code: {-25: 2e-9, 0: 1.9e-9, 25: 1.8e-9} for code in dtc.SAMPLE_CODES}
    negative[0] = {-25: 1e-9, 0: 1e-9, 25: 1.005e-9}
    result = dtc.parse(deck_log(bowed_delays(), supply=negative))
    # 200 ps over 50 mV is -40 ps a 10 mV, the largest in size though smallest in value
    assert result.supply[255] == pytest.approx(-40e-12)
    assert result.supply[0] == pytest.approx(1e-12)
    assert result.supply_worst == pytest.approx(-40e-12)
    positive = {code: {-25: 1.8e-9, 0: 1.9e-9, 25: 2e-9} for code in dtc.SAMPLE_CODES}
    assert dtc.parse(deck_log(bowed_delays(), supply=positive)).supply_worst == pytest.approx(40e-12)


def test_jitter_at_full_code_goes_to_the_model():
    result = dtc.parse(deck_log(bowed_delays(), jitter={0: 0.2e-12, 128: 0.9e-12, 255: 1.7e-12}))
    model = dtc.model_dtc(result)
    assert model.jitter == pytest.approx(1.7e-12)
    assert model.step == pytest.approx(STEP)
    assert model.delay(128) == pytest.approx(result.delays[128])
    assert model.inl(128) == pytest.approx(result.inl[128] * STEP)


def test_figures_by_name():
    lines = []
    dtc.print_figures(dtc.parse(deck_log(bowed_delays()), "tt", 33.0), out=lines.append)
    figures = dict(line.split(" = ") for line in lines)
    assert list(figures) == ["dtc_range_ns", "dtc_step_ps", "dtc_inl_lsb", "dtc_dnl_lsb", "dtc_monotonic",
                             "dtc_delay_code0_ps", "dtc_jitter_full_ps", "dtc_power_uw", "dtc_supply_ps_per_10mv",
                             "dtc_cpu_s"]
    assert float(figures["dtc_step_ps"]) == pytest.approx(14.5)
    assert float(figures["dtc_range_ns"]) == pytest.approx(3.6975, rel=1e-4)
    assert float(figures["dtc_delay_code0_ps"]) == pytest.approx(400)
    assert float(figures["dtc_jitter_full_ps"]) == pytest.approx(1.4)
    assert float(figures["dtc_power_uw"]) == pytest.approx(160)
    assert float(figures["dtc_supply_ps_per_10mv"]) == pytest.approx(4)
    assert figures["dtc_monotonic"] == "1"


# logs that must fail

def test_truncated_log_fails():
    text = deck_log(bowed_delays())
    cut = text[:text.index("delay code=200 ")]
    with pytest.raises(dtc.DtcError, match="codes without"):
        dtc.parse(cut)


def test_garbled_value_fails():
    text = deck_log(bowed_delays()).replace("delay code=17 s=", "delay code=17 s=x")
    with pytest.raises(dtc.DtcError, match="unparsed"):
        dtc.parse(text)


def test_code_twice_fails():
    text = deck_log(bowed_delays()).replace("delay code=18 ", "delay code=17 ")
    with pytest.raises(dtc.DtcError, match="twice"):
        dtc.parse(text)


@pytest.mark.parametrize("value", [-1.0, 0.0, 12e-9, float("nan")])
def test_failed_measurement_fails(value):
    delays = bowed_delays()
    delays[40] = value
    with pytest.raises(dtc.DtcError):
        dtc.parse(deck_log(delays))


def test_missing_jitter_line_fails():
    text = "\n".join(line for line in deck_log(bowed_delays()).splitlines() if not line.startswith("jitter code=128"))
    with pytest.raises(dtc.DtcError, match="jitter"):
        dtc.parse(text)


def test_missing_supply_run_fails():
    text = "\n".join(line for line in deck_log(bowed_delays()).splitlines() if "shift_mv=25 " not in line)
    with pytest.raises(dtc.DtcError, match="supply at 25 mV"):
        dtc.parse(text)


def test_missing_reset_line_fails():
    text = "\n".join(line for line in deck_log(bowed_delays()).splitlines() if not line.startswith("reset "))
    with pytest.raises(dtc.DtcError, match="reset"):
        dtc.parse(text)


def test_failed_reset_measurement_fails():
    # a failed meas of X's slope leaves a negative slope and a negative capacitance
    text = deck_log(bowed_delays()).replace("slope_v_per_s=1.2e8 capacitance_f=1.7e-12",
                                            "slope_v_per_s=-2e-1 capacitance_f=-1e-3")
    with pytest.raises(dtc.DtcError, match="not positive"):
        dtc.parse(text)


def test_empty_log_fails():
    with pytest.raises(dtc.DtcError):
        dtc.parse("")


def test_a_delay_repeated_from_the_code_before_fails():
    delays = bowed_delays()
    delays[77] = delays[76]
    with pytest.raises(dtc.DtcError, match="code 77"):
        dtc.parse(deck_log(delays))
