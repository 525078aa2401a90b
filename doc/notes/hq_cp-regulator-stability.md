# hq_cp: DN regulator oscillation

The DN reference device and the amplifier that holds its drain at V_C form a two-stage loop, so the regulator must be stable with the gate capacitance of both DN devices on its output.

## What was seen

In the first pump transient with coincident UP and DN pulses, the DN gate node nd began to ring after the first pulse and the ringing grew, and the static current into vc at ff_cold was far from zero. That first cut (a 2u/2u DN mirror and a 75 fF Miller capacitor) is not kept in the repository, so its figures are not given here.

## Cause

Broken at the regulator's dq input, the loop had its unity-gain frequency above the second pole that the gate capacitance of the DN devices puts on nd, and the Miller zero lay in the right half plane, so the phase margin was negative.

## Fix

The DN mirror is 1u/1u (a quarter of the gate area), the Miller capacitor is 300 fF with 12 kOhm in series to move the zero, and the regulator inputs are 1 um long to lower their transconductance.

The deck `benches/blocks/hq_cp.sp` (schematic, kit models, estimated wire loads, no layout extracted), run on 2026-12-20 with `python3 benches/block.py hq_cp --corner CORNER`, sends six 200 ps pulse pairs every 20 ns, then six with UP 500 ps wider, in band 3. Over the last three cycles of each run, nd moves by 2.9 to 6.2 mV peak to peak at tt and ff_cold, and by 4.8 to 8.8 mV at ss_hot, the largest at V_C = 0.79 V. The static currents and the pulse charges are in the note "hq_cp: measured currents and charge".
