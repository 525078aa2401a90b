# DTC gain calibration at near-integer channels

The logic calibrates the DTC's gain by a sign-LMS: once a reference period it compares bb with the top bit of the residue that delayed the last reference edge, and steps the gain up when they differ and down when they agree (`hq.frac.Accumulator.adapt`). The model shows that this converges where the residue moves fast and drifts away where it moves slowly, which is every channel within a small fraction of an integer N.

## What was seen

The model's own run of the mode (`hq.fractional.model_run`) starts at the lock point of the channel with the reset gain and adapts from the first reference period, with the accumulator exactly as the logic has it. The gain over the right gain of the behavioural DTC:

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

At 8.5 the gain settles within 5 us. At 10 + 1/256 and 11.99 it walks away in either direction and never settles. After 10 us from the reset gain the spur at 10 + 1/256 is -6.7 dBc at tt, +1.9 dBc at ss_hot and -6.1 dBc at ff_cold, and the residue with the DTC's jitter gives 502, 475 and 468 ps at 11.99. With the gain held at the right value the same runs give -42 dBc and 4.8 ps (note "DTC requirements").

## Cause

At a near-integer channel the residue ramps slowly through one VCO period and wraps once in every pattern (256 reference periods at 10 + 1/256, 100 at 11.99). The pattern lies well inside the loop's 3.8 MHz bandwidth, so the loop follows the error that a wrong gain makes along the ramp, and the PFD sees the gain error only for a few reference periods after each wrap. The type II loop leaves that short error with no net area, so its later part has the opposite sign and still falls in the same half of the residue. The correlation of bb with the residue's top bit is then near zero and its sign depends on the loop's ringing, so the sign-LMS drifts. At 8.5 the residue alternates every period, far above the bandwidth, and the loop cannot follow it.

Note that the gain error shows in the spur as about 20 log10(e) at such a channel, so the calibration must hold the gain within 1 % for -40 dBc, and within 0.5 % of its best value for margin.

## Proposed fix, not made

The fix changes the logic and the accumulator of `hq.frac` together, which this note does not do. One way that the model supports is to learn the gain where the residue moves fast and then carry it over. The gain in codes per VCO period is the reference period over the step divided by N_frac, so a gain learned at F xor 2^15 (the channel half a VCO period away, whose residue alternates) and scaled by the ratio of the two N_frac values is right for F. With 6 us of the present sign-LMS at the offset channel and the scaled gain then held:

| Corner | N_frac | Learned at | Gain over right | Spur | Residue jitter |
|---|---|---|---|---|---|
| tt | 10 + 1/256 | 10.50391 | 0.9976 | -44.7 dBc | 3.48 ps |
| tt | 11.99 | 11.49001 | 0.9913 | | 1.77 ps |
| ss_hot | 10 + 1/256 | 10.50391 | 0.9811 | -38.1 dBc | 7.38 ps |
| ss_hot | 11.99 | 11.49001 | 0.9907 | | 2.09 ps |
| ff_cold | 10 + 1/256 | 10.50391 | 0.9956 | -45.4 dBc | 2.60 ps |
| ff_cold | 11.99 | 11.49001 | 0.9998 | | 4.60 ps |

The learned gain lands within 1.9 % everywhere, but the bow of the INL makes the best gain at the offset channel differ from the one at the target, so ss_hot misses -40 dBc by 1.9 dB. A finer gear at the target channel that adapts only on the reference period after each wrap (where the error has the sign of the gain error) would take it the rest of the way, at one decision a pattern. The trial starts the target channel at its lock point, so it leaves out the relock from the offset channel, a step of 4 to 6 % in frequency. The spur at 11.99 is not given, because its pattern is 65536 periods long.

## How the figures were made

Commit 0797a8e on 2026-12-23, model with the committed parameter sets:

    build/venv/bin/python benches/fractional.py calibration offset
