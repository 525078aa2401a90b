"""Jitter estimate: integration, impulse sensitivity, noise tables and loop shaping"""

import math
from pathlib import Path

import numpy as np
import pytest

from hq import model, noise

CASES = Path(__file__).parent / "cases"
CARRIER = 600e6


# integration

def test_flat_spectrum_gives_its_jitter():
    frequency = np.geomspace(1e3, 1e9, 61)
    level = 1e-14
    expected = math.sqrt(2 * level * (25e6 - 10e3)) / (2 * math.pi * CARRIER)
    found = noise.jitter(frequency, np.full_like(frequency, level), CARRIER)
    assert found == pytest.approx(expected, rel=1e-9)
    assert found == pytest.approx(2.6e-15, rel=0.02)


def test_inverse_square_spectrum_depends_on_the_low_edge():
    frequency = np.geomspace(1e3, 1e9, 37)
    area = 1e-4
    expected = math.sqrt(2 * area * (1 / 10e3 - 1 / 25e6)) / (2 * math.pi * CARRIER)
    found = noise.jitter(frequency, area / frequency ** 2, CARRIER)
    assert found == pytest.approx(expected, rel=1e-9)
    assert found == pytest.approx(37.5e-15, rel=0.01)

    # band edges one decade off change the answer by far more than the tolerance
    assert noise.jitter(frequency, area / frequency ** 2, CARRIER, band=(1e3, 25e6)) > 3 * found
    assert noise.jitter(frequency, area / frequency ** 2, CARRIER, band=(100e3, 25e6)) < 0.4 * found


def test_default_band_is_the_rows_band():
    assert noise.BAND == (10e3, 25e6)
    frequency = np.array([1e3, 9.99e3, 10e3, 25e6, 25.01e6, 1e9])
    stepped = np.array([1e-6, 1e-6, 1e-14, 1e-14, 1e-6, 1e-6])
    flat = noise.jitter(frequency, np.full(6, 1e-14), CARRIER)
    assert noise.jitter(frequency, stepped, CARRIER) == pytest.approx(flat, rel=1e-9)


def test_integration_refuses_bad_spectra():
    frequency = np.geomspace(1e3, 1e9, 10)
    good = np.full(10, 1e-14)
    with pytest.raises(noise.NoiseError):
        noise.jitter(np.geomspace(20e3, 1e9, 10), good, CARRIER)
    with pytest.raises(noise.NoiseError):
        noise.jitter(np.geomspace(1e3, 1e7, 10), good, CARRIER)
    bad = good.copy()
    bad[3] = -1e-14
    with pytest.raises(noise.NoiseError):
        noise.jitter(frequency, bad, CARRIER)
    bad[3] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.jitter(frequency, bad, CARRIER)
    with pytest.raises(noise.NoiseError):
        noise.jitter(frequency[:-1], good, CARRIER)
    with pytest.raises(noise.NoiseError):
        noise.jitter(frequency[::-1], good, CARRIER)


# impulse sensitivity on a synthetic ring

def synthetic_ring(amplitude, angle, offset, charge=2e-15, kicks=24, spacing=5, frequency=CARRIER):
    """Edges of a ring whose phase steps by (offset + amplitude cos(2 pi x + angle)) charge at each kick.

    The edges just after a kick ring out with a decaying error, as a real ring does.
    """
    period = 1 / frequency
    trains = noise.Trains(frequency, kicks=kicks, spacing=spacing, charge=charge)
    kick_times = trains.centres("output")
    stop = kick_times[-1] + 2 * spacing * period
    count = int(stop / (period / 2)) + 2
    base = 5e-12 + (period / 2) * np.arange(count)
    times = base.copy()
    moved = 0.0
    for kick in kick_times:
        phase = ((kick - 5e-12 - moved) / period) % 1.0
        sensitivity = offset + amplitude * np.cos(2 * np.pi * phase + angle)
        shift = -sensitivity * charge * period / (2 * np.pi)
        later = base > kick
        settle = np.exp(-(base[later] - kick) / (0.4 * period))
        times[later] += shift * (1 - settle) + 0.3 * abs(shift) * settle
        moved += shift
    return times[0::2], times[1::2], kick_times, trains


def test_sensitivity_recovers_a_known_sinusoid():
    amplitude, angle, offset = 1e13, 0.9, 0.15e13
    rising, falling, kicks, trains = synthetic_ring(amplitude, angle, offset)
    found = noise.sensitivity_from_kicks("output", rising, falling, kicks, trains.repeat,
                                         noise.SETTLE_PERIODS * trains.period, trains.period, trains.charge)
    size, phase = noise.harmonic(found.phases, found.values)
    assert size == pytest.approx(amplitude, rel=0.01)
    assert phase == pytest.approx(angle, abs=0.02)
    assert found.dc() == pytest.approx(offset, abs=0.01 * amplitude)
    assert found.rms() == pytest.approx(math.sqrt(offset ** 2 + amplitude ** 2 / 2), rel=0.01)


def test_sensitivity_sign_and_edge_order():
    rising, falling, kicks, trains = synthetic_ring(0.0, 0.0, 0.5e13)
    settle = noise.SETTLE_PERIODS * trains.period
    found = noise.sensitivity_from_kicks("supply", rising, falling, kicks, trains.repeat, settle, trains.period, trains.charge)
    assert found.dc() == pytest.approx(0.5e13, rel=0.01)

    # with rising and falling swapped the kick phases move by half a cycle
    rising, falling, kicks, trains = synthetic_ring(1e13, 0.9, 0.0)
    swapped = noise.sensitivity_from_kicks("output", falling, rising, kicks, trains.repeat, settle, trains.period, trains.charge)
    _, phase = noise.harmonic(swapped.phases, swapped.values)
    assert abs(math.remainder(phase - 0.9 - math.pi, 2 * math.pi)) < 0.05


def test_kick_shifts_refuse_short_or_garbled_edges():
    rising, falling, kicks, trains = synthetic_ring(1e13, 0.9, 0.0)
    settle = noise.SETTLE_PERIODS * trains.period
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(rising[: rising.size // 2], falling, kicks, trains.repeat, settle, trains.period)
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(rising[::-1], falling, kicks, trains.repeat, settle, trains.period)
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(rising, falling, kicks, trains.repeat, trains.repeat, trains.period)
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(rising, falling, [], trains.repeat, settle, trains.period)


# noise tables

def test_spectrum_table_reads_and_splits():
    frequency, density = noise.read_spectrum(CASES / "noise_known.txt")
    assert frequency[0] == pytest.approx(1e3)
    assert density[0] == pytest.approx((1e-11) ** 2 * 1001, rel=1e-6)
    assert noise.white_level(frequency, density) == pytest.approx(1e-22, rel=1e-3)


def test_white_level_takes_the_least_high_density_in_either_order():
    frequency = np.array([1e3, 1e6, 1e9, 3e9, 1e10])
    rising = np.array([1e-18, 1e-21, 1e-22, 2e-22, 4e-22])
    assert noise.white_level(frequency, rising) == pytest.approx(1e-22)
    falling = np.array([1e-18, 1e-21, 4e-22, 2e-22, 1e-22])
    assert noise.white_level(frequency, falling) == pytest.approx(1e-22)
    with pytest.raises(noise.NoiseError):
        noise.white_level(frequency[:3], rising[:3])


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_truncated.txt", "noise_header.txt", "noise_missing.txt"])
def test_spectrum_table_refuses_bad_files(name):
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(CASES / name)


# ring netlist

RING = """* test ring
.subckt hq_cco pb a1 b1 a2 b2 a3 b3 a4 b4 vs vp vn
XMsrc vs pb vp vp sg13_lv_pmos w=2u l=0.5u m=4 $ source
XCdec vs vn cap_cmim w=20u l=20u
Xs1 b4 a4 a1 b1 vs vn stage
.ends hq_cco
.subckt stage ip in op on vr vss
XMp op ip vr vr sg13_lv_pmos w=10u
+ l=0.15u
XMn on in mid vss sg13_lv_nmos w=5u l=0.26u
.ends stage
"""


def test_ring_devices_by_port_position(tmp_path):
    path = tmp_path / "ring.spice"
    path.write_text(RING)
    devices = noise.ring_devices(path)
    assert [device.nets for device in devices] == [
        ("vr", "pbias", "vdd", "vdd"), ("p1", "n4", "vr", "vr"), ("n1", "p4", "xs1_mid", "vss")]
    assert devices[1].parameters == "w=10u l=0.15u"
    path.write_text(RING.replace("hq_cco", "other_cell"))
    with pytest.raises(noise.NoiseError):
        noise.ring_devices(path)


# loop shaping

def test_loop_shapes_ring_and_pump_noise():
    parameters = model.Parameters.load(CASES / "parameters_tt.json")
    band = model.search_band(parameters, 12)
    vc = model.operating_point(parameters, band, 12).vc
    loop = noise.LoopShape(parameters, band, vc, 12)

    # ring noise is high-passed, and passes near unchanged at the top of the band
    assert abs(loop.ring_transfer(10e3)[0]) < 0.01
    assert abs(loop.ring_transfer(25e6)[0]) == pytest.approx(1, abs=0.15)

    # pump current is low-passed, with N 2 pi / I_CP in band
    assert abs(loop.current_transfer(10e3)[0]) == pytest.approx(12 * 2 * math.pi / loop.pump, rel=0.02)
    assert abs(loop.current_transfer(25e6)[0]) < 0.1 * abs(loop.current_transfer(10e3)[0])

    # the sampled gain is not defined above half the reference
    with pytest.raises(noise.NoiseError):
        loop.ring_transfer(30e6)

    # the loop gain is the sampled model's, so its -3 dB point is the model's bandwidth
    sampled = model.SampledLoop(parameters, band, vc).bandwidth()
    assert loop.bandwidth() == pytest.approx(sampled, rel=0.01)


def test_fingers_merge_and_dummies_drop(tmp_path):
    path = tmp_path / "extracted.spice"
    path.write_text("""* extracted ring
.subckt hq_cco pbias p1 n1 p2 n2 p3 n3 p4 n4 vr vdd vss
X0 vdd pbias vr vdd sg13_lv_pmos ad=0.76p as=0.76p w=4u l=0.5u
X1 vr pbias vdd vdd sg13_lv_pmos ad=0.76p as=0.9p w=4u l=0.5u
X2 vss vss vss vss sg13_lv_nmos w=2.5u l=0.26u
X3 p1 n4 vss vss sg13_lv_nmos w=2.5u l=0.26u
X4 vss n4 p1 vss sg13_lv_nmos w=2.5u l=0.26u
X5 p1 n4 vss vss sg13_lv_nmos w=2.5u l=0.13u
.ends hq_cco
""")
    groups = noise.group_devices(noise.ring_devices(path))
    assert [(device.name, count) for device, count in groups] == [("x0", 2), ("x3", 2), ("x5", 1)]

    # a device on a net the kick run did not record cannot be biased
    point = {net: 0.5 for net in noise.RING_NETS}
    with pytest.raises(noise.NoiseError):
        noise.device_deck([device for device, _ in groups], point, 0)


def test_one_train_run_starts_its_kicks_after_the_clean_cycles():
    trains = noise.Trains(600e6)
    first = noise.DECK_SETTLE + noise.CLEAN_PERIODS / 600e6
    assert trains.start("output") == pytest.approx(first)
    assert trains.start("bias") > trains.start("supply") > first
    for number, train in enumerate(noise.TRAINS, start=1):
        alone = trains.alone(train)
        assert alone.start(train) == pytest.approx(first)
        assert alone.deck_parameters(6, 0.6)["train"] == number
        assert alone.centres(train)[0] == pytest.approx(trains.centres("output")[0])
        with pytest.raises(noise.NoiseError):
            alone.start(noise.TRAINS[number % 3])
    assert trains.deck_parameters(6, 0.6)["train"] == 0


# converter parts

def test_raw_file_gives_device_shares_that_add_up():
    table = noise.read_raw(CASES / "noise_parts_known.txt")
    assert "onoise_n.xvi.xrb0.nr1_body 1/f noise" in table
    frequency, shares = noise.device_noise(table)
    assert frequency[0] == pytest.approx(1e3)
    assert set(shares) == {"xvi.xmm", "xvi.xrb0", "xvi.xmn4", "xvi.xmtp", "xmprobe", "xcp.xmup", "rb0"}
    assert shares["xvi.xmm"][0] == pytest.approx(9e-26, rel=1e-9)
    assert sum(shares.values())[0] == pytest.approx(table["onoise_spectrum"][0] ** 2, rel=1e-9)

    # a share left out no longer adds up to the output
    del table["onoise_n.xvi.xmn4.nsg13_lv_nmos"]
    with pytest.raises(noise.NoiseError):
        noise.device_noise(table)


def test_raw_file_refuses_a_cut_file(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_raw(CASES / "noise_parts_truncated.txt")
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "missing.txt")
    path = tmp_path / "garbled.txt"
    path.write_text((CASES / "noise_parts_known.txt").read_text().replace("e-13", "x-13", 1))
    with pytest.raises(noise.NoiseError):
        noise.read_raw(path)


def test_converter_parts_leave_out_the_probe():
    devices = [device for names in noise.CONVERTER_PARTS.values() for device in names]
    shares = {f"xvi.{device}": np.array([1.0]) for device in devices}
    shares.update({"xvi.xmtp": np.array([2.0]), "xmprobe": np.array([100.0]), "xcp.xmup": np.array([3.0])})
    parts = noise.converter_parts(shares)
    assert parts["master"][0] == 1.0
    assert parts["r_b"][0] == len(noise.CONVERTER_PARTS["r_b"])
    assert parts["amplifier_tails_and_rest"][0] == 2.0
    assert parts["outside"][0] == 3.0
    assert sum(parts.values())[0] == len(devices) + 5.0

    # every named device and the probe must be found
    with pytest.raises(noise.NoiseError):
        noise.converter_parts({name: share for name, share in shares.items() if name != "xvi.xmm"})
    with pytest.raises(noise.NoiseError):
        noise.converter_parts({name: share for name, share in shares.items() if name != "xmprobe"})
    with pytest.raises(noise.NoiseError):
        noise.converter_parts(noise.device_noise(noise.read_raw(CASES / "noise_parts_known.txt"))[1])


def test_converter_split_adds_as_squares():
    from types import SimpleNamespace

    parameters = model.Parameters.load(CASES / "parameters_tt.json")
    band = model.search_band(parameters, 12)
    vc = model.operating_point(parameters, band, 12).vc
    frequency = np.geomspace(1e3, 1e10, 36)
    flat = np.full(frequency.size, 1e-26)
    phases = np.arange(8) / 8
    supply = noise.Sensitivity("supply", phases, np.full(8, 3e12), 600e6)
    runs = SimpleNamespace(band=band, vc=vc, sensitivities={"supply": supply}, ring_current=800e-6,
                           bias={"probe_ua": 5.0}, spectra={"converter_parts": (frequency, {"a": flat, "b": 3 * flat})})
    split = noise.converter_split(parameters, runs)
    assert split["b"] == pytest.approx(math.sqrt(3) * split["a"], rel=1e-6)

    # the two parts together give the jitter of their sum
    runs.spectra["converter_parts"] = (frequency, {"both": 4 * flat})
    both = noise.converter_split(parameters, runs)["both"]
    assert both == pytest.approx(math.hypot(split["a"], split["b"]), rel=1e-6)

    del runs.spectra["converter_parts"]
    with pytest.raises(noise.NoiseError):
        noise.converter_split(parameters, runs)
