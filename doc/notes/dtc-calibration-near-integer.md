# DTC gain calibration at near-integer channels

The logic calibrates the DTC's gain by a sign-LMS: once a reference period it compares bb with the top bit of the residue that delayed the last reference edge, and steps the gain up when they differ and down when they agree (`hq.frac.Accumulator.adapt`). In its first form the model showed that this converges where the residue moves fast and drifts away where it moves slowly, which is every channel within a small fraction of an integer N.

## What was seen

The model's own run of the mode (`hq.fractional.model_run`) starts at the lock point of the channel with the reset gain and adapts from the first reference period, with the accumulator exactly as the logic had it at commit e46aae1. The gain over the right gain of the behavioural DTC:

| Corner | N_frac | Reset gain | 10 us | 20 us | 40 us | 60 us | Within 2 % from |
|---|---|---|---|---|---|---|---|
| tt | 8.5 | 0.690 | 0.998 | 0.998 | 0.999 | 0.999 | 2.36 us |
| tt | 10 + 1/256 | 0.812 | 1.291 | 1.360 | 1.476 | 1.585 | never |
| tt | 11.99 | 0.974 | 0.252 | 0.210 | 0.121 | 0.053 | never |
| ss_hot | 8.5 | 0.977 | 0.995 | 0.996 | 0.996 | 0.996 | 2.00 us |
| ss_hot | 10 + 1/256 | 1.150 | 2.002 | 2.092 | 2.277 | 2.429 | never |
| ss_hot | 11.99 | 1.378 | 2.006 | 2.048 | 2.148 | 2.235 | never |
| ff_cold | 8.5 | 0.493 | 1.008 | 1.009 | 1.009 | 1.009 | 4.58 us |
| ff_cold | 10 + 1/256 | 0.580 | 0.611 | 0.572 | 0.495 | 0.415 | never |
| ff_cold | 11.99 | 0.696 | 0.267 | 0.245 | 0.191 | 0.133 | never |

At 8.5 the gain settled within 5 us. At 10 + 1/256 and 11.99 it walked away in either direction and never settled. After 10 us from the reset gain the spur at 10 + 1/256 was -6.7 dBc at tt, +1.9 dBc at ss_hot and -6.1 dBc at ff_cold, and the residue with the DTC's jitter gave 502, 475 and 468 ps at 11.99. With the gain held at the right value the same runs give -42 dBc and 4.8 ps (note "DTC requirements").

## Cause

At a near-integer channel the residue ramps slowly through one VCO period and wraps once in every pattern (256 reference periods at 10 + 1/256, 100 at 11.99). The pattern lies well inside the loop's 3.8 MHz bandwidth, so the loop follows the error that a wrong gain makes along the ramp, and the PFD sees the gain error only for a few reference periods after each wrap. The type II loop leaves that short error with no net area, so its later part has the opposite sign and still falls in the same half of the residue. The correlation of bb with the residue's top bit is then near zero and its sign depends on the loop's ringing, so the sign-LMS drifts. At 8.5 the residue alternates every period, far above the bandwidth, and the loop cannot follow it.

Note that the gain error shows in the spur as about 20 log10(e) at such a channel, so the calibration must hold the gain within 1 % for -40 dBc, and within 0.5 % of its best value for margin.

## Fix

The gain in codes per VCO period is the reference period over the step divided by N_frac, so a gain learned at a nearby channel whose residue moves fast, scaled by the ratio of the two N_frac values, is right at the slow one. The logic now learns the gain with F moved by 2^13 towards the middle and then takes F with the scaled gain and holds it (note "Control logic: the DTC gain near an integer N", which gives the logic's own runs). The same runs of the model on that accumulator:

| Corner | N_frac | 10 us | 60 us | Within 2 % from | Spur at 10 + 1/256 after 10 us | Residue and DTC jitter at 11.99 after 10 us |
|---|---|---|---|---|---|---|
| tt | 8.5 | 1.004 | 1.001 | 1.62 us | | |
| tt | 10 + 1/256 | 0.992 | 0.992 | 6.38 us | -51.6 dBc | |
| tt | 11.99 | 0.990 | 0.990 | 2.52 us | | 2.20 ps |
| ss_hot | 8.5 | 1.003 | 1.003 | 2.82 us | | |
| ss_hot | 10 + 1/256 | 0.994 | 0.994 | 6.32 us | -57.2 dBc | |
| ss_hot | 11.99 | 0.992 | 0.992 | 4.00 us | | 1.99 ps |
| ff_cold | 8.5 | 1.009 | 1.009 | 2.60 us | | |
| ff_cold | 10 + 1/256 | 0.992 | 0.992 | 6.38 us | -45.0 dBc | |
| ff_cold | 11.99 | 0.992 | 0.992 | 2.50 us | | 2.15 ps |

The times are from the start at the lock point. Every gain now settles within 6.4 us, between 0.990 and 1.009 of the right gain, which the note "DTC requirements" shows is where the bow of 1 step keeps the spur below -42 dBc.

## How the figures were made

The model with the committed parameter sets, by

    build/venv/bin/python benches/fractional.py calibration

at commit 0797a8e on 2026-12-23 for the first table (the accumulator of commit e46aae1) and at commit 99851c5 for the second (the accumulator of commit cddd765). The logic with the model gives its own settling times in the note "DTC requirements", section "Rows".
