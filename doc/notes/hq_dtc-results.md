# hq_dtc: results

hq_dtc delays each rising edge of ref by its code d[7:0] times a step. While ref is low, a reset transistor holds node X at vss, and every unit of a binary bank of MIM capacitors has its bottom plate grounded. At ref's rise, the units of the bits that are clear let their bottom plates float, and X charges from vdd through a resistor and a pmos switch. A chain of four inverters squares X up into refd once X passes the first inverter's threshold. The time to the threshold is R C ln(vdd / (vdd - V_th)), and every part of C is a sum of identical units while the charging current depends on V_X alone, so that time is linear in the code. The ramp needs no bias, its noise is the resistor's own, and its step follows R C, so the step spreads with the corner as the resistor and the MIM do, not as a gate delay.

| Port | Direction | Function |
|---|---|---|
| ref | in | reference from the core's input |
| d0 to d7 | in | code, d0 the least significant bit, changed at ref's falling edge |
| refd | out | delayed reference to hq_pfd and the bang-bang flop's clock |
| vdd, vss | supply | |

## Sizes

| Device | Size | Reason |
|---|---|---|
| unit XCu | cap_cmim 2.2 x 2.2 um, m = 2^i for bit i | about 7.6 fF, a step of 14 ps with the charge resistor |
| unit switch XNu | nmos 0.6/0.13 um, m = 2^i | its on-resistance times the unit is about one step, and its drain capacitance in series with an off unit sets the delay at code 0 |
| charge resistor XRc | rppd 2 x 17 um, about 2.2 kOhm | with the switch and the unit, the step |
| charge switch XPsw | pmos 4/0.13 um | a small part of R |
| reset XNrst | nmos 2/0.13 um | discharges about 2.3 pF well within ref's low phase |
| bank gates | a NAND of ref and the clear bit for each bit, drive 1 to 8 | every off unit floats before X leaves vss, three stages ahead of the ramp's start |
| sense first stage | inverter 8/4 um | low input noise and a short lag behind the slow ramp |
| sense second stage | inverter 2/0.5 um, trips high | c1 need fall only part way, which cuts the delay's spread with the ramp's slope |

Because the bank's gates ground every unit while ref is low, each cycle starts from the same charge whatever the code was before, and the code may change at any time in the low phase.

## Figures

Schematic with estimated wire loads, from the deck `benches/blocks/hq_dtc.sp` (ngspice), run by

    build/venv/bin/python -m hq.dtc --corner tt --corner ss_hot --corner ff_cold --plot build/dtc/dtc_delay.png --folder build/dtc

at commit 32aac50 on 2026-12-23. The plot below is that run's, copied to doc/plots.

| Figure | Requirement | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| range, code 0 to 255 | at least 2.5 ns | 3.571 ns | 4.627 ns | 2.742 ns |
| step, line through both ends | about 14.5 ps at tt, 13.7 ps or more; 9.8 ps or more | 14.00 ps | 18.15 ps | 10.75 ps |
| delay at code 0 | as short as possible | 1007 ps | 1319 ps | 787 ps |
| delay at code 255 | well inside the 10 ns high phase | 4.578 ns | 5.946 ns | 3.529 ns |
| worst INL | 1 step | **3.84 steps** | **3.96 steps** | **3.70 steps** |
| worst DNL | | 0.21 steps | 0.27 steps | 0.54 steps |
| monotonic | yes | yes | yes | yes |
| jitter estimate at codes 0, 128, 255 | at most 2 ps at 255 | 0.40, 1.15, 1.84 ps | 0.64, 1.83, **2.96** ps | 0.27, 0.77, 1.18 ps |
| power at codes 0, 128, 255 (50 MHz) | under 0.5 mW | 76, 124, 168 uW | 67, 115, 148 uW | 86, 139, 188 uW |
| supply at codes 0, 128, 255 | | -9.6, -17.1, -23.2 ps per 10 mV | -14.5, -27.5, -38.4 ps per 10 mV | -6.1, -10.3, -13.9 ps per 10 mV |
| CPU of the deck | about 2 minutes | 212 s | 205 s | 286 s |

The INL misses its requirement at every corner, and the jitter estimate misses it at ss_hot. The note "hq_dtc: a bow of four steps in the delay" gives the cause, the two attempts and the fix that was not built.

![hq_dtc delay and INL against code, schematic](../plots/dtc_delay.png)

## How the deck measures

ref comes from a pulse source with 100 ps edges through a kit sg13g2_buf_2 at 50 MHz. Each code bit comes from a pulse source through a kit sg13g2_inv_1, and the sources count in binary, changing at ref's falling edge, so code k applies in reference period k + 1 of one transient of 257 periods. refd is loaded by hq_pfd (fb low, pump enabled), the clock of a sg13g2_dfrbp_1 and 10 fF. The DTC has its own supply source.

- Delay: from ref's rising edge to refd's, both at vdd / 2, for every code. The slow ramp needs `option trtol=1` and a step of at most 500 ps. At the default tolerance the delays scatter by several ps from code to code, which the deck's CPU time pays for.
- Power: mean current of the DTC's supply over the reference period of codes 0, 128 and 255, times vdd.
- Supply: three short transients at codes 0, 128 and 255 with the DTC's supply moved by -25, 0 and +25 mV; the figure is the change over 50 mV scaled to 10 mV.
- Jitter (estimate, from .noise, never from a transient): two parts added as squares. The charge path's current noise is taken with its end held at the sense threshold, weighted by the window of the ramp (sinc squared over the time from ref's edge to X's crossing, which errs long) and integrated from 10 kHz to 100 GHz, then divided by the current at the threshold. For a resistor this errs high by about 1.4 against kT/C at the crossing. The sense's part is the whole noise of the first stage's output at its threshold, integrated from 10 kHz to 100 GHz, over that output's slew from 70 to 30 % of vdd at the code. This too errs high, because the transition is shorter than the node's settling. At full code the sense's part dominates (1.67 of 1.84 ps at tt).

hq.dtc reads the log, fails on a missing, repeated or unparsed code or on any delay outside 0 to 10 ns, and hands the model its delays and full-code jitter through `hq.dtc.model_dtc` (a `hq.frac.Dtc` from the delays).

## Open

- INL of about 4 steps against 1, at every corner.
- Jitter estimate of 2.96 ps at full code at ss_hot against 2 ps.
- The delay at code 0 (787 to 1319 ps) is far longer than a flop's delay from ref_clk to pump_en, so the relock's probe sees the reference first (note "Control logic: the relock's probe missed a fast band in the fractional-N mode"). pump_en must be retimed, since any capacitor bank has an offset of tens of steps from its switches' capacitance.
- The deck takes 205 to 286 s of CPU a corner, over the 2 minutes aimed for.
