# hq_dtc: results

hq_dtc delays each rising edge of ref by its code d[7:0] times a step. It is a constant-slope converter. Node X carries one total capacitance C_T at every code: a fixed MIM capacitor, a binary bank of 255 MIM units of 2.5 fF whose top plates always sit on X, and the sense's input. While ref is low, a reset transistor holds X at vss and every unit's bottom plate is at vss. At ref's rise the reset lets go, and the bottom plates of the bits that are clear step from vss to vdd, each bit through its own inverter, so X jumps to vdd Cu (255 - code) / C_T. A cascoded pmos current source then charges X at one slope I / C_T for every code, and a chain of four inverters squares X up into refd once X passes the first inverter's threshold. The delay is (V_th C_T - vdd Cu (255 - code)) / I plus the sense's delay, and the step is vdd Cu / I. Because the sense sees the same ramp at every code, its delay no longer depends on the code.

| Port | Direction | Function |
|---|---|---|
| ref | in | reference from the core's input |
| d0 to d7 | in | code, d0 the least significant bit, changed at ref's falling edge |
| refd | out | delayed reference to hq_pfd and the bang-bang flop's clock |
| vdd, vss | supply | |

The current source is never switched. While ref is low its current flows into the reset, and after the crossing a clamp takes it once X nears 1 V. A source that is switched or that runs out of headroom kicks its gate bias, and the kick's share of the following ramp would depend on the code.

## Sizes

| Device | Size | Reason |
|---|---|---|
| unit XCu | cap_cmim 1.24 x 1.24 um, m = 2^i for bit i | 2.5 fF, a step of vdd Cu / I near 14.5 ps |
| fixed XCf | cap_cmim 24.8 x 24.8 um, about 0.93 pF | C_T about 1.7 pF, so X starts below the threshold at code 0 at every corner |
| bottom-plate driver XPb, XNb | pmos 0.25/0.13 um, nmos 0.15/0.13 um, one finger a unit | on-resistance times the unit about 40 ps, so every plate settles before code 0 crosses |
| bank gates | a NAND of ref and the clear bit for each bit, drive 1 to 8 | three stages behind the reset's gate, so the reset is off before any plate steps |
| reset XNrst | nmos 4/0.13 um | sinks the source's current with X near vss and empties C_T well within the low phase |
| output XPm | pmos 10/0.5 um, m = 6 | long for output resistance and low flicker noise |
| cascode XPc | pmos 10/0.2 um, m = 4, gate near 0.30 V | holds the current within 1 % from X = 0.3 V to the threshold at ss_hot (operating point of the replica) |
| degeneration XRs | rppd 2 x 5 um, about 680 Ohm | lowers the output's transconductance against its own and the bias's noise |
| reference XPbd, XRbs, XRb | a tenth of XPm and ten times XRs, rppd 0.5 x 38 um | sets about 21 uA, and the output's 207 uA at tt |
| gate capacitor XCg | cap_cmim 25 x 25 um, m = 12, about 11 pF | its kT/C sets the bias's share of the jitter; with no series resistor, a kick of the gate decays with a time constant near 0.1 us (estimate) |
| clamp XPq | pmos 10/0.13 um, m = 2, in its own well on X, gate near 0.47 V | sinks the whole current near 1 V and stays off through the threshold |
| sense first stage | inverter of 4 fingers of 8/4 um, 31 fF on c1 | low input noise; a single 24 um device put the threshold 74 mV lower at ss_hot |
| sense second stage | inverter 2/0.5 um, trips high | c1 need fall only part way |

Because the bank's drivers hold every bottom plate at vss while ref is low and the reset empties X, each cycle starts from the same charge whatever the code was before, and the code may change at any time in the low phase.

## Figures

Schematic with estimated wire loads, from the deck `benches/blocks/hq_dtc.sp` (ngspice), run by

    build/venv/bin/python -m hq.dtc --corner tt --corner ss_hot --corner ff_cold --plot build/dtc3w/dtc_delay.png --folder build/dtc3w

at commit 0522924 on 2026-12-23. The plot below is that run's, copied to doc/plots.

| Figure | Requirement | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| range, code 0 to 255 | at least 2.5 ns | 3.707 ns | 4.779 ns | 2.777 ns |
| step, line through both ends | about 14.5 ps at tt, 13.7 ps or more; 9.8 ps or more | 14.54 ps | 18.74 ps | 10.89 ps |
| delay at code 0 | as short as possible | 1509 ps | 1836 ps | 1177 ps |
| delay at code 255 | well inside the 10 ns high phase | 5.216 ns | 6.615 ns | 3.954 ns |
| worst INL | 1 step | 0.50 steps | 0.47 steps | 0.52 steps |
| worst DNL |  | 0.18 steps | 0.20 steps | 0.19 steps |
| monotonic | yes | yes | yes | yes |
| jitter estimate at codes 0, 128, 255 | at most 2 ps at 255 | 1.05, 1.24, 1.43 ps | 1.51, 1.81, **2.11** ps | 0.72, 0.84, 0.96 ps |
| power at codes 0, 128, 255 (50 MHz) | under 0.5 mW | 374, 361, 369 uW | 300, 291, 297 uW | 488, 473, 481 uW |
| supply at codes 0, 128, 255 |  | -14.9, -26.9, -38.6 ps per 10 mV | -19.0, -36.8, -53.5 ps per 10 mV | -9.6, -17.1, -24.3 ps per 10 mV |
| CPU of the deck | about 2 minutes | 252 s | 237 s | 231 s |

Attempt 3 meets every requirement at the three corners except the jitter estimate at ss_hot, which misses 2 ps by 0.11 ps. Its worst INL is about half a step at every corner, against about four steps for attempt 2 (note "hq_dtc: a bow of four steps in the delay").

![hq_dtc delay and INL against code, schematic](../plots/dtc_delay.png)

## How the deck measures

ref comes from a pulse source with 100 ps edges through a kit sg13g2_buf_2 at 50 MHz. Each code bit comes from a pulse source through a kit sg13g2_inv_1, and the sources count in binary, changing at ref's falling edge. The transient runs twenty periods at code 0 first, while the source's gate settles from the DC operating point (about 0.1 us), so code k applies in reference period k + 21 of one transient of 277 periods. refd is loaded by hq_pfd (fb low, pump enabled), the clock of a sg13g2_dfrbp_1 and 10 fF. The DTC has its own supply source.

- Delay: from ref's rising edge to refd's, both at vdd / 2, for every code. The deck needs `option trtol=1` and a step of at most 500 ps. At `trtol=2` (or at `reltol=2e-3`) the delays of a development deck with the same cell scattered by up to 5 ps from code to code, and neither the KLU solver nor gear integration ran faster.
- Power: mean current of the DTC's supply over the reference period of codes 0, 128 and 255, times vdd.
- Supply: three short transients at codes 0, 128 and 255 with the DTC's supply moved by -25, 0 and +25 mV; the figure is the change over 50 mV scaled to 10 mV.
- Jitter (estimate, from .noise, never from a transient): three parts added as squares. The source's current noise is taken on a replica of hq_dtc_source, bias included, with its output held at the sense threshold, weighted by the window of the ramp (sinc squared over the time from ref's edge to X's crossing, which errs long), integrated from 10 kHz to 100 GHz and divided by the source's current. The sense's part is the whole noise of the first stage's output at its threshold, integrated from 10 kHz to 100 GHz, over that output's slew from 70 to 30 % of vdd at the code. The reset's part is kT/C_T, frozen on X as the reset lets go, over X's slope; C_T is the source's current over X's slope at full code, and T is taken at 125 C at every corner, which errs high at tt and ff_cold.

hq.dtc reads the log, fails on a missing, repeated or unparsed code or on any delay outside 0 to 10 ns, and hands the model its delays and full-code jitter through `hq.dtc.model_dtc` (a `hq.frac.Dtc` from the delays).

## Open

- The jitter estimate at full code is 2.11 ps at ss_hot against 2 ps. The source's white noise over the ramp's window of about 6 ns gives 1.62 ps of it, the sense 1.19 ps and the reset's kT/C_T 0.62 ps. A larger current would shorten neither the window nor the range, and it costs power (next item).
- The power at ff_cold is within 3 % of 0.5 mW, because the source runs at all times.
- The delay at code 0 (1177 to 1836 ps) is longer than attempt 2's, so the relock's probe still sees the reference first (note "Control logic: the relock's probe missed a fast band in the fractional-N mode"), and pump_en must be retimed. The fixed capacitor sets the margin between X's start at code 0 and the threshold, and the sense adds its own delay.
- The delay moves by up to -53.5 ps per 10 mV of the DTC's supply at ss_hot and full code, because X's start scales with vdd and the source's current follows vdd less a gate voltage over an rppd resistor.
- The sense's part of the jitter estimate divides the whole noise of c1 by its slew. With 31 fF on c1 that noise band is narrower, and the estimate has not been compared with a transient-noise measurement.
- The deck takes 231 to 252 s of CPU a corner, over the 2 minutes aimed for. `trtol=2` and `reltol=2e-3` scattered the delays by up to 5 ps from code to code, and the KLU solver and gear integration were no faster.
