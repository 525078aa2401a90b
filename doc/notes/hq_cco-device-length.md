# hq_cco: device length and mirror headroom

## What was seen

With every ring device at 0.26 um (twice the minimum) and the latch at half strength, 600 MHz at ss_hot needed the ring supply vr within about 0.2 V of vdd, which is less than the 82-unit mirror needs to stay in saturation. A weaker latch lowered vr but held the common-mode state (see "hq_cco: latched common-mode state").

## Cause

The PMOS devices carry the rising edges from a source at vr, so their drive sets the supply that the ring needs at a given frequency.

## Fix

The main NMOS devices stay at 0.26 um against flicker noise. The main PMOS devices are 0.15 um and the latch PMOS devices 0.13 um. The shorter PMOS devices cost matching, because the length mismatch of the PMOS model is a larger share of a short device. The quadrature bench's mismatch run covers that cost for the ring and phase generator together.

## Check

The figures below come from the schematic (kit models, estimated wire loads, no layout extracted), with `python3 benches/block.py hq_cco --corner CORNER --param band=7 --param vc=V`, which prints the ring frequency and the mean of vr over the timed window, run on 2026-12-20. V_C was set for about 600 MHz from the table in "hq_cco: frequency against V_C, ring supply and start-up".

| Corner | V_C (V) | Frequency (MHz) | Mean vr (V) | vdd - vr (V) |
|---|---|---|---|---|
| tt | 0.515 | 581.4 | 0.723 | 0.477 |
| ss_hot | 0.665 | 597.9 | 0.794 | 0.346 |
| ff_cold | 0.440 | 590.7 | 0.667 | 0.593 |

The 82-unit mirror keeps at least 0.34 V across it near 600 MHz at every corner.
