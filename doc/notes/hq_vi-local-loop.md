# hq_vi: local loop bandwidth, phase margin and step response

Source of every figure here: the schematic (ngspice runs of the SPICE netlists in circuits/ with the kit's models and estimated wire loads, no layout extracted), made by the bench described in the note "hq_vi: measured transfer and enable timing". That bench was run from a scratch folder and is not committed.

## What was seen

With undegenerated pairs biased from I_X the local loop (broken at the gates of the two vr inputs) reached 68 MHz at slow-hot, band 0, V_C = 0.35 V, but 241 MHz with 41 degrees of phase margin at fast-cold, band 0, V_C = 0.6 V. Later, with the margin above 50 degrees everywhere, a 20 mV step on V_C still gave 13 to 43 % overshoot on I_X (measured as the current of an 8-unit copy of the master with its drain held at a fixed voltage).

## Cause

The second pole is the vr node, R_b times about 27 fF (master drain 12 fF, input gates, R_b). It sits near 200 MHz at band 0. The transconductance of pairs in weak inversion follows I_X and 1/T, so the loop gain spreads by almost 4 to 1 over the corners and the V_C window. The same vr capacitance also puts a zero at the vr pole into the V_C to I_X transfer, because the master current charges it before the current reaches R_b. The current therefore overshoots more than vr does.

## Fix

- Both input pairs are degenerated with 3.2 kOhm rppd and biased harder (PMOS tail 1.5 I_X, NMOS tail I_X/2), which halves the spread.
- A cap_cmim between the two sources of each pair (100 fF and 75 fF) bypasses the degeneration above about 250 MHz. The phase it adds is largest at fast-cold, where the degeneration is deepest and the margin was lowest.
- V_C reaches the amplifier through a 12.9 kOhm and 75 fF filter (about 160 MHz), which cancels the vr zero in the V_C to I_X response. The filter sits outside the local loop, so it does not change the loop margin. Its thermal noise is comparable to that of R_b and must be counted in the converter noise.

## Results after the fix

The testbench loads pbias with 100 units (w=2u l=0.5u) plus 10 fF, and sweeps the three corners, bands 0, 3 and 7, and V_C = 0.35, 0.45, 0.55, 0.65, 0.75 V and vdd - 0.35 V.

| Corner | UGF (MHz) | Phase margin (deg) | V_C to I_X -3 dB (MHz) | Step overshoot, worst case run |
|---|---|---|---|---|
| tt | 107 to 192 | 60 to 83 | 89 and above | 5.1 % (band 0, 0.45 V) |
| ss_hot | 81 to 130 | 64 to 84 | 71 and above | 3.4 % (band 0, 0.6 V) |
| ff_cold | 139 to 265 | 57 to 82 | 119 and above | 8.4 % (band 0, 0.45 V) |

The step cases run were bands 0, 3 and 7 at 0.35 V, 0.45 V and 0.6 V, not the whole grid. The lowest converter bandwidth, 71 MHz, is at slow-hot, band 7, V_C = 0.35 V. Peaking of the V_C to I_X response is below 0.1 dB everywhere on the grid.
