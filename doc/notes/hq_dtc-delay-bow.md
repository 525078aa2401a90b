# hq_dtc: a bow of four steps in the delay

The requirement puts hq_dtc's INL within 1 step of the line through both ends (note "DTC requirements", section "INL and the fractional spur"). The schematic misses it by a factor of about four at every corner, with a smooth bow that peaks near code 100 and a small jump at the carry from 127 to 128.

## Runs

| Attempt | Sense chain | Corner | Worst INL | Worst DNL | Source |
|---|---|---|---|---|---|
| 1 (commit 8c5d7bc) | four inverters, first stage 4/2 um | tt | 4.82 steps | 1.07, not monotonic | schematic, see below |
| 2 (commit 32aac50) | first stage 8/4 um, second stage tripping high (2/0.5 um) | tt | 3.84 steps | 0.21 | schematic |
| 2 | as above | ss_hot | 3.96 steps | 0.27 | schematic |
| 2 | as above | ff_cold | 3.70 steps | 0.54 | schematic |

Attempt 2 comes from `build/venv/bin/python -m hq.dtc --corner tt --corner ss_hot --corner ff_cold --plot build/dtc/dtc_delay.png --folder build/dtc` at commit 32aac50 on 2026-12-23 (deck `benches/blocks/hq_dtc.sp`). Attempt 1 is the cell of commit 8c5d7bc run in the same deck at tt, by `git show 8c5d7bc:circuits/hq_dtc.sp > build/dtc_attempt1/cells/hq_dtc.spice` and `HQ_EXTRACTED=build/dtc_attempt1/cells build/venv/bin/python -m hq.dtc --corner tt --folder build/dtc_attempt1`, which takes the file in place of circuits/hq_dtc.sp.

## Cause

The delay is the charge time of X to the sense threshold plus the sense chain's own delay. Both grow with the code, but only the first in proportion to it.

- The slope of X at the threshold falls as the bank's capacitance grows, from about 0.6 V/ns at code 0 to 0.1 V/ns at code 255. A first inverter driven by a ramp of slope s needs an overdrive that grows as the square root of s, so its delay past the threshold grows as the square root of the ramp time, which bows the sum.
- A run of attempt 1 in a development copy of the deck (before its commit, with buffers in place of the code inverters and one echo line added for the time at which X crosses the threshold) put the chain's delay past that crossing at 230 ps at code 0 and 430 ps at code 255, and gave a bow of 1.7 steps in the crossing time alone, against 4.8 steps in the whole delay. The ramp itself is therefore not linear either, although its current depends on V_X alone. Its cause was not isolated. The candidates are the kick of the first sense stage's gate-drain capacitance onto X as c1 falls, which lands earlier in the ramp when the ramp is fast, and the overlap of the reset's turn-off with the charge switch's turn-on.

A bench of the sense chain alone, with linear ramps of 0.1 to 2 V/ns, gave the spread of its delay with slope: 174 ps for attempt 1 and 63 ps for attempt 2 between 0.75 and 0.1 V/ns. Attempt 2 removed a fifth of the bow, not more, because the chain's delay still curves with the slope.

## Fix

A variable-slope converter keeps this bow as long as the sense sees a different slope at each code. The fix is a constant-slope converter: every unit stays on X, the bottom plates of the units that are not set step from vss to vdd at ref's rise, so X starts at a height that falls linearly with the code, and a cascoded current source charges the fixed total capacitance with one slope at every code. The sense then has the same delay at every code. That design needs a current source with output resistance high enough to hold the INL over X's swing (at least about 50 V of Early voltage without a cascode), and a bias whose low-frequency noise stays under the jitter budget, which the resistor ramp of attempts 1 and 2 avoids. It was not built.
