# hq_cp: DN regulator oscillation

Source of every figure here: the schematic (ngspice runs of the SPICE netlists in circuits/ with the kit's models and estimated wire loads, no layout extracted), made by the bench described in the note "hq_cp: measured currents and charge". That bench was run from a scratch folder and is not committed.

## What was seen

In the pump transient (typical, V_C = 0.6 V, 200 ps coincident UP and DN pulses every 20 ns) the DN gate node nd began to ring at about 140 MHz after the first pulse and grew to 380 mV peak to peak. The static current at fast-cold, 0.6 V, read 115 nA instead of zero.

## Cause

The regulator (amplifier plus DN reference device) is a two-stage loop. With a 75 fF Miller capacitor and a 2u/2u mirror the loop, broken at the dq input of the regulator, had a unity-gain frequency of 180 to 240 MHz and negative phase margin, because the gate capacitance of the DN devices puts the second pole near 140 MHz and the Miller zero lies in the right half plane.

## Fix

The DN mirror is 1u/1u (a quarter of the gate area), the Miller capacitor is 300 fF with 12 kOhm in series, and the regulator inputs use 1 um long devices to lower their transconductance. The broken loop now shows 11 to 67 MHz with 51 to 92 degrees of margin at V_C = 0.35, 0.6 and 0.85 V over the three corners, and nd moves by at most 10 mV in the pulse transient.
