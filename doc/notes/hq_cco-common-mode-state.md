# hq_cco: latched common-mode state

## What was seen

With latch inverters at about a third of the main inverter width, the ring stayed in a latched state when a transient started from it: stages 1 and 3 with both outputs high, stages 2 and 4 with both outputs low. No hq_dts output toggled at any corner. A start from 0 V did not show the fault, because the symmetric start happened to leave the state on its own.

## Cause

The crossing at stage 1 makes the differential loop inverting, but the common-mode loop sees four inversions and has a stable point of its own. Each latch pushes its two outputs apart, and only a latch strong enough makes that common-mode point unstable.

## Fix

The latch devices are half the width of the main inverters. Keep the latched start in any later start-up check, because a start from 0 V does not exercise it.

## Check

The deck `benches/blocks/hq_cco.sp` takes `latched=1`, which holds both sides of stage 1 high for the operating point, so that the ring starts from the common-mode state. The figures below come from the schematic (kit models, estimated wire loads, no layout extracted), with `python3 benches/block.py hq_cco --corner CORNER --param latched=1 --param band=B --param vc=V`, run on 2026-12-20.

| Corner | Band 0, low V_C (MHz) | Band 7, V_C = vdd - 0.35 V (MHz) |
|---|---|---|
| tt | 99.9 at 0.1 V | 830.4 |
| ss_hot | 95.9 at 0.1 V | 671.7 |
| ff_cold | 197.8 at 0.2 V | 1008.3 |

The ring leaves the state at every corner, from the lowest current in the table to the window top, and settles within 0.4 % of the frequency of a kicked start. The deck times the divider clock, and at ff_cold with band 0 at V_C = 0.1 V that clock does not toggle even from a kicked start (the ring itself runs at 113 MHz there, see "hq_cco: frequency against V_C, ring supply and start-up"), so the ff_cold row uses 0.2 V. The band 0 runs use `--param settle=40n --param window=60n --param step=50p` for their long period, and the band 7 runs use `--param settle=20n`, because the ring takes longer to leave the state than to start from the kick.
