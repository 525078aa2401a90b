# hq_cp: replica node, DN reference and steering switches

Source of every figure here: the schematic (ngspice runs of the SPICE netlists in circuits/ with the kit's models and estimated wire loads, no layout extracted), made by the bench described in the note "hq_cp: measured currents and charge". That bench was run from a scratch folder and is not committed.

## What was seen

In the first DC run (V_C = 0.35, 0.6 and 0.85 V, three corners) UP and DN differed by up to 9.9 %, and vrep sagged 320 mV below V_C while UP was held on.

## Cause

- The replica buffer was biased with I_X/4 per tail, less than the DN current it must supply while UP is on, so vrep collapsed. The DN regulator referred to vrep, so the DN reference followed the error.
- The steering switches were single devices. At V_C = 0.85 V the NMOS switch has only 0.35 V of gate drive and at 0.35 V the PMOS switch has the same, so the UP source or the DN sink lost drain voltage.
- With a 4u/1u DN mirror, nd sat near 0.45 V, where the NMOS pair of the regulator has no room to pull its output down at V_C = 0.85 V, so dq sat up to 90 mV below V_C.

## Fix

The buffer tails were raised to I_X each, the regulator refers to vc, all four steering switches are pass gates, and the DN mirror is 1u/1u (higher overdrive, nd near 0.7 V). The remaining mismatch is within 2.1 % (see the results note).
