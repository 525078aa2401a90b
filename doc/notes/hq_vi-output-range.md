# hq_vi: amplifier output range and the current floor

Source of every figure here: the schematic (ngspice runs of the SPICE netlists in circuits/ with the kit's models and estimated wire loads, no layout extracted), made by the bench described in the note "hq_vi: measured transfer and enable timing". That bench was run from a scratch folder and is not committed.

## What was seen

The first amplifier used two five-transistor stages (PMOS pair and NMOS pair) with their outputs tied at pbias. In the DC sweep of I_X against V_C (typical corner, band 0, 100 units of load on pbias) I_X did not fall below 12 uA for V_C under 0.3 V, and vr sat 40 mV above V_C at V_C = 0.35 V.

## Cause

The output device of the PMOS stage cannot pull pbias above its own tail node, which sits at V_C plus one source-gate voltage. Near V_C = 0 that is about 0.78 V, while pbias must reach about 0.85 V for a current of 1 to 2 uA. The stage then sank current instead of sourcing it, and the start-up leg was not what set the floor.

## Fix

The PMOS pair now drives two NMOS diodes. One is mirrored straight onto pbias (sink), the other is folded into the PMOS load mirror of the NMOS pair (source), so both pairs reach pbias through mirrors that swing to the rails. After the change the floor at V_C = 0 is 0.9 to 2.0 uA at the three corners, and vr tracks V_C from 0.05 V up.
