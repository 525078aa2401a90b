# hq_dtc: a bow of four steps in the delay

The requirement puts hq_dtc's INL within 1 step of the line through both ends (note "DTC requirements", section "INL and the fractional spur"). Attempts 1 and 2 (variable slope) missed it by a factor of about four at every corner, with a smooth bow that peaks near code 100 and a small jump at the carry from 127 to 128.

## Runs

| Attempt | Sense chain | Corner | Worst INL | Worst DNL | Source |
|---|---|---|---|---|---|
| 1 (commit 8c5d7bc) | four inverters, first stage 4/2 um | tt | 4.82 steps | 1.07, not monotonic | schematic, see below |
| 2 (commit 32aac50) | first stage 8/4 um, second stage tripping high (2/0.5 um) | tt | 3.84 steps | 0.21 | schematic |
| 2 | as above | ss_hot | 3.96 steps | 0.27 | schematic |
| 2 | as above | ff_cold | 3.70 steps | 0.54 | schematic |
| 3 (commit 0522924) | constant slope; first stage 4 fingers of 8/4 um with 31 fF, second stage as in 2 | tt | 0.50 steps | 0.18 | schematic |
| 3 | as above | ss_hot | 0.47 steps | 0.20 | schematic |
| 3 | as above | ff_cold | 0.52 steps | 0.19 | schematic |

Attempt 3 comes from `build/venv/bin/python -m hq.dtc --corner tt --corner ss_hot --corner ff_cold --plot build/dtc3w/dtc_delay.png --folder build/dtc3w` at commit 0522924 on 2026-12-23, and the same command with `--folder build/dtc3` at commit 9439900, whose deck started the codes in the second period. Attempt 2 comes from `build/venv/bin/python -m hq.dtc --corner tt --corner ss_hot --corner ff_cold --plot build/dtc/dtc_delay.png --folder build/dtc` at commit 32aac50 on 2026-12-23 (deck `benches/blocks/hq_dtc.sp`). Attempt 1 is the cell of commit 8c5d7bc run in the same deck at tt, by `git show 8c5d7bc:circuits/hq_dtc.sp > build/dtc_attempt1/cells/hq_dtc.spice` and `HQ_EXTRACTED=build/dtc_attempt1/cells build/venv/bin/python -m hq.dtc --corner tt --folder build/dtc_attempt1`, which takes the file in place of circuits/hq_dtc.sp.

## Cause

The delay is the charge time of X to the sense threshold plus the sense chain's own delay. Both grow with the code, but only the first in proportion to it.

- The slope of X at the threshold falls as the bank's capacitance grows, from about 0.6 V/ns at code 0 to 0.1 V/ns at code 255. A first inverter driven by a ramp of slope s needs an overdrive that grows as the square root of s, so its delay past the threshold grows as the square root of the ramp time, which bows the sum.
- A run of attempt 1 in a development copy of the deck (before its commit, with buffers in place of the code inverters and one echo line added for the time at which X crosses the threshold) put the chain's delay past that crossing at 230 ps at code 0 and 430 ps at code 255, and gave a bow of 1.7 steps in the crossing time alone, against 4.8 steps in the whole delay. The ramp itself is therefore not linear either, although its current depends on V_X alone. Its cause was not isolated. The candidates are the kick of the first sense stage's gate-drain capacitance onto X as c1 falls, which lands earlier in the ramp when the ramp is fast, and the overlap of the reset's turn-off with the charge switch's turn-on.

A bench of the sense chain alone, with linear ramps of 0.1 to 2 V/ns, gave the spread of its delay with slope: 174 ps for attempt 1 and 63 ps for attempt 2 between 0.75 and 0.1 V/ns. Attempt 2 removed a fifth of the bow, not more, because the chain's delay still curves with the slope.

## Fix

A variable-slope converter keeps this bow as long as the sense sees a different slope at each code. The fix is a constant-slope converter: every unit stays on X, the bottom plates of the units that are not set step from vss to vdd at ref's rise, so X starts at a height that falls linearly with the code, and a cascoded current source charges the fixed total capacitance with one slope at every code. The sense then has the same delay at every code. That design needs a current source with output resistance high enough to hold the INL over X's swing (at least about 50 V of Early voltage without a cascode), and a bias whose low-frequency noise stays under the jitter budget, which the resistor ramp of attempts 1 and 2 avoids. Attempt 3 builds it.

## Attempt 3

Attempt 3 is the constant-slope converter of the section "Fix", described in note "hq_dtc: results". The bow of four steps is gone. What is left is a smooth bow of about 0.45 steps, because the source's current falls by up to 1 % over X's swing (operating point of the replica at ss_hot, where the cascode has the least headroom). Two effects were found and removed on the way, on development decks of the cell at tt and in the deck itself.

- The gate of the source's output device moves when the source changes state. With the source running out of headroom once X has crossed, the gate moved by about 8 mV, and behind a series filter resistor (80 kOhm with 3.8 pF) that kick settled over about 1 us, so the first 40 codes of the deck's transient lay up to 0.9 steps off the line. The source now runs at all times, a clamp takes its current once X nears 1 V (a kick of about 1.4 mV), and the gate capacitor sits on the reference diode with no series resistor.
- With the gate capacitor on the diode, the gate still settles from the DC operating point over the first few hundred ns of the transient. In the deck of commit 9439900, whose codes started in the second period, the first 8 to 16 codes lay up to 0.77 steps off the line (worst INL 0.90, 0.81 and 0.71 steps at tt, ss_hot and ff_cold). The deck now runs twenty periods at code 0 before the codes, and the bend is gone.

The jitter estimate is now set by the source's white noise over the ramp's window, not by the sense. At ss_hot the window at full code is about 6 ns, and the estimate is 2.11 ps against 2 ps (the source's part 1.62 ps, the sense's part 1.19 ps, the reset's kT/C_T 0.62 ps). Doubling XRs, doubling the gate capacitor and a fourth finger in the sense's first stage took it from 2.38 to 2.11 ps at ss_hot, in runs of the same deck on the cell before commit 9439900. The first sense stage in a single device of 24/12 um put the threshold at 0.495 V at ss_hot against 0.569 V for fingers of 8/4 um, so the sense is built of fingers.

