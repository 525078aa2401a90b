"""Tuning and closed-loop decks of the whole core"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hq import measure, spice

REFERENCE_PERIOD = 20e-9
TARGET = 500e6
N_DIVIDE = 10
REFERENCE_DELAY = 2e-9
# the pump (and with it the PFD) is enabled this long before the first fb edge
PUMP_LEAD = 2e-9
EDGE = 100e-12
CLOCK_LOAD = "100f"
PRESET_STEPS = 4


@dataclass
class Preset:
    band: int
    vc: float
    frequency: float
    table: list


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def static_inputs(vdd, levels):
    """Static logic inputs as supplies behind a 1 kOhm driver resistance."""
    lines = []
    for name, level in levels.items():
        lines.append(f"V{name} {name}_src 0 {vdd if level else 0}")
        lines.append(f"R{name} {name}_src {name} 1k")
    return lines


def pump_enable(vdd, pump_on):
    """pump_en low from the start, rising at pump_on unless that is None, behind 1 kOhm."""
    if pump_on is None:
        source = "Vpump_en pump_en_src 0 0"
    else:
        source = f"Vpump_en pump_en_src 0 PWL(0 0 {pump_on:.6g} 0 {pump_on + EDGE:.6g} {vdd})"
    return [source, "Rpump_en pump_en_src pump_en 1k"]


def tuning_deck(corner, includes, points, settle=10e-9, span=25e-9, periods=6):
    """Converter and ring with their eight DTS loads and V_C from the bench; one transient per point."""
    vdd = corner.vdd
    converters = [("p1", "n1"), ("n1", "p1"), ("p3", "n3"), ("n3", "p3"), ("p2", "n2"), ("n2", "p2"), ("p4", "n4"), ("n4", "p4")]
    lines = [
        "* hadal-quad tuning: converter and ring with their loads",
        f".include {corner.header}",
        *includes,
        f"Vdd vdd 0 {vdd}",
        "Vvc vc 0 0.6",
        *static_inputs(vdd, {"b0": 0, "b1": 0, "b2": 0, "bias_en": 1}),
        "Xvi vc b0 b1 b2 bias_en pbias vmid vlo vhi bias_dly vc vint vdd 0 hq_vi",
        "Xcco pbias p1 n1 p2 n2 p3 n3 p4 n4 vdd 0 hq_cco",
        "Cvint vint 0 20p",
        *[f"Cw_{net} {net} 0 10f" for net in ["vc", "pbias", "p1", "n1", "p2", "n2", "p3", "n3", "p4", "n4"]],
    ]
    # each DTS drives a kit inverter, standing in for its gate or prescaler input
    for index, (plus, minus) in enumerate(converters):
        lines += [
            f"Xdts{index} {plus} {minus} pbias dts{index} vdd 0 hq_dts",
            f"Cw_dts{index} dts{index} 0 10f",
            f"Xload{index} load{index} dts{index} vdd 0 sg13g2_inv_1",
        ]
    lines += [
        ".ic v(p1)=0 v(n1)=0.8",
        ".control",
        "set num_threads=1",
    ]
    stop = settle + span
    for index, (band, vc) in enumerate(points):
        band_bits = bits(band, 3)
        lines += [
            f"alter Vb0 dc={vdd * band_bits[0]}",
            f"alter Vb1 dc={vdd * band_bits[1]}",
            f"alter Vb2 dc={vdd * band_bits[2]}",
            f"alter Vvc dc={vc}",
            f"tran 5p {stop:.4g} 0 20p",
        ]
        # time the divider clock's DTS over a few periods after the settling time
        lines += [
            f"meas tran start{index} when v(dts4)={vdd / 2} rise=1 from={settle:.4g}",
            f"meas tran stop{index} when v(dts4)={vdd / 2} rise={periods + 1} from={settle:.4g}",
            f"let frequency{index} = {periods} / (stop{index} - start{index})",
            f"echo tune band={band} vc={vc:.5f} frequency=$&frequency{index}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def tune(corner, includes, folder, log=print):
    """Band whose frequency at V_mid is nearest the target, then V_C for the target."""
    vmid = corner.vdd / 2
    table = []

    # count every band at V_mid, as the band search does
    deck = tuning_deck(corner, includes, [(band, vmid) for band in range(8)])
    text, cpu = spice.run(("tune_bands.sp", deck), folder)
    rows = spice.values(text, "tune")
    if len(rows) != 8:
        raise spice.SimulationError(f"tuning gave {len(rows)} of 8 band frequencies")
    for row in rows:
        log(f"  band {int(row['band'])} at V_C {row['vc']:.3f} V runs at {row['frequency'] / 1e6:.1f} MHz")
        table.append((int(row["band"]), row["vc"], row["frequency"]))
    band = min(rows, key=lambda row: abs(row["frequency"] - TARGET))
    chosen = int(band["band"])
    log(f"  band {chosen} chosen ({cpu:.0f} s CPU)")

    # secant steps on V_C within the chosen band
    low, high = (vmid, band["frequency"]), None
    second = vmid + (0.1 if band["frequency"] < TARGET else -0.1)
    for step in range(PRESET_STEPS):
        vc = second if high is None else low[0] + (TARGET - low[1]) * (high[0] - low[0]) / (high[1] - low[1])
        vc = float(np.clip(vc, 0.05, corner.vdd - 0.05))
        deck = tuning_deck(corner, includes, [(chosen, vc)])
        text, _ = spice.run((f"tune_vc{step}.sp", deck), folder)
        rows = spice.values(text, "tune")
        if len(rows) != 1:
            raise spice.SimulationError("tuning step gave no frequency")
        frequency = rows[0]["frequency"]
        table.append((chosen, vc, frequency))
        log(f"  V_C {vc:.4f} V gives {frequency / 1e6:.2f} MHz")
        if high is not None:
            low = high
        high = (vc, frequency)
        if abs(frequency - TARGET) < 0.002 * TARGET:
            break
    return Preset(chosen, high[0], high[1], table)


def loop_deck(corner, includes, preset, stop, reference_start, waveform, divide=N_DIVIDE, pump_on=None):
    """The whole core from a preset band and V_C, with the reference starting at reference_start.

    pump_en rises at pump_on; with None it stays low, and the PFD is held cleared.
    """
    vdd = corner.vdd
    band_bits = bits(preset.band, 3)
    divide_bits = bits(divide - 8, 3)
    inputs = {
        "b0": band_bits[0], "b1": band_bits[1], "b2": band_bits[2],
        "d0": divide_bits[0], "d1": divide_bits[1], "d2": divide_bits[2],
        "bias_en": 1, "force0": 0, "force1": 0, "gate_en": 1,
    }
    half = REFERENCE_PERIOD / 2 - EDGE
    lines = [
        "* hadal-quad closed loop",
        f".include {corner.header}",
        *includes,
        f"Vdd vdd 0 {vdd}",
        f"Vref ref_src 0 PULSE(0 {vdd} {reference_start:.6g} {EDGE} {EDGE} {half:.6g} {REFERENCE_PERIOD})",
        "Xref_buffer ref ref_src vdd 0 sg13g2_buf_2",
        *static_inputs(vdd, inputs),
        *pump_enable(vdd, pump_on),
        "Xcore ref b0 b1 b2 d0 d1 d2 bias_en force0 force1 pump_en gate_en clk0 clk90 clk180 clk270 fb dn vdd 0 hq_core",
        *[f"Cload_{clock} {clock} 0 {CLOCK_LOAD}" for clock in ["clk0", "clk90", "clk180", "clk270"]],
        "Xfb_load fb_load fb vdd 0 sg13g2_inv_1",
        "Xdn_load dn_load dn vdd 0 sg13g2_inv_1",
        f".ic v(xcore.vc)={preset.vc:.5f} v(xcore.vint)={preset.vc:.5f} v(xcore.p1)=0 v(xcore.n1)=0.8",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "save v(ref) v(fb) v(clk0) v(xcore.vc)",
        f"tran 5p {stop:.6g} 0 40p",
        f"wrdata {waveform} v(ref) v(fb) v(clk0) v(xcore.vc)",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


WAVE_NAMES = ["v(ref)", "v(fb)", "v(clk0)", "v(xcore.vc)"]


def first_feedback_edge(corner, includes, preset, folder, after=5e-9, stop=40e-9):
    """Time of the first fb rising edge from the preset, with no reference edge and the pump off."""
    deck = loop_deck(corner, includes, preset, stop, reference_start=1e-6, waveform="loop_start.txt")
    spice.run(("loop_start.sp", deck), folder)
    waves = measure.read_wrdata(Path(folder) / "loop_start.txt", WAVE_NAMES)
    edges = measure.rising_edges(waves["time"], waves["v(fb)"], corner.vdd / 2, 0.1 * corner.vdd)
    edges = edges[edges > after]
    if edges.size == 0:
        raise measure.MeasureError(f"no fb edge within {stop * 1e9:.0f} ns of the preset")
    return float(edges[0])


def closed_loop(corner, includes, folder, stop, log=print):
    """Tune, find the first fb edge, then run the whole core for stop into loop.txt.

    The reference starts REFERENCE_DELAY after the first fb edge, and the pump (with the PFD)
    is enabled PUMP_LEAD before it, so the PFD starts cleared. Returns the preset, the loop
    run's CPU seconds and its time points.
    """
    log("measuring the converter and ring")
    preset = tune(corner, includes, folder, log)
    log(f"preset: band {preset.band}, V_C {preset.vc:.4f} V, {preset.frequency / 1e6:.2f} MHz")

    first = first_feedback_edge(corner, includes, preset, folder)
    start, pump_on = first + REFERENCE_DELAY, first - PUMP_LEAD
    log(f"first fb edge at {first * 1e9:.3f} ns, reference starts at {start * 1e9:.3f} ns")
    log(f"pump enabled at {pump_on * 1e9:.3f} ns")

    deck = loop_deck(corner, includes, preset, stop, start, "loop.txt", pump_on=pump_on)
    log(f"running the whole core for {stop * 1e6:.2f} us")
    text, cpu = spice.run(("loop.sp", deck), folder)
    points = transient_points(text)
    log(f"loop run: {cpu:.0f} s CPU, {points} time points")
    return preset, cpu, points


def transient_points(log):
    """Accepted time points that ngspice's rusage reports."""
    for line in log.splitlines():
        if "Transient timepoints" in line or "tranpoints" in line.lower():
            try:
                return int(float(line.split("=")[-1]))
            except ValueError:
                continue
    return None


def loop_figures(waveform, vdd, cycles=10):
    """Lock error, frequency ratio and final V_C of a loop run."""
    waves = measure.read_wrdata(waveform, WAVE_NAMES)
    time = waves["time"]
    level, hysteresis = vdd / 2, 0.1 * vdd
    reference = measure.rising_edges(time, waves["v(ref)"], level, hysteresis)
    feedback = measure.rising_edges(time, waves["v(fb)"], level, hysteresis)
    output = measure.rising_edges(time, waves["v(clk0)"], level, hysteresis)
    errors = measure.phase_errors(reference, feedback, cycles)
    return {
        "lock_error_ps": float(np.max(np.abs(errors))) * 1e12,
        "mean_error_ps": float(np.mean(errors)) * 1e12,
        "ratio": measure.frequency_ratio(output, reference, cycles),
        "vc_final": float(waves["v(xcore.vc)"][-1]),
        "reference": reference,
        "feedback": feedback,
        "waves": waves,
    }
