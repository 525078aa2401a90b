# hq_cco: latched common-mode state

Source of every figure here: the schematic (ngspice runs of the SPICE netlists in circuits/ with the kit's models and estimated wire loads, no layout extracted), made by the bench described in the note "hq_cco: f-I curve, headroom and start-up". That bench was run from a scratch folder and is not committed.

## What was seen

With latch inverters at 0.35 and 0.25 of the main inverter width, the ring stayed in a latched state when the transient started from it (stages 1 and 3 with both outputs high, stages 2 and 4 with both outputs low, I_X = 30 uA). No hq_dts output toggled in 60 ns at tt, ss_hot or ff_cold. At 0.4 the state held at ss_hot only.

## Cause

The crossing at stage 1 makes the differential loop inverting, but the common-mode loop sees four inversions and has a stable point of its own. Each latch pushes its two outputs apart, and only a strong enough latch makes that common-mode point unstable. Power-up runs from 0 V did not show the fault, because the symmetric start happened to leave the state on its own.

## Fix

The latch devices are half the width of the main inverters. With the final sizing the ring leaves the forced state at every corner for I_X = 5, 10, 30 and 70 uA. With the same sizing and a 0.4 latch the state still holds at ss_hot (I_X = 30 uA), and 0.45 leaves it, so 0.5 keeps some margin. Keep the forced-state case in any later start-up check, because a start from 0 V does not exercise it.
