# hq_cp: measured currents and charge

Source of every figure here: the schematic (ngspice runs of the SPICE netlists in circuits/ with the kit's models and estimated wire loads, no layout extracted), made by the benches this note describes. Those benches were run from a scratch folder and are not committed.

UP comes from 3 units of pbias and steers through pass gates to vc or to vrep. DN is a 1u/1u NMOS mirror whose reference carries a second 3-unit copy. A slow regulator holds the drain of that reference at V_C, so the reference and the DN sink see the same drain voltages as the UP source and the master. A unity-gain buffer (complementary input, tails of I_X) holds vrep at V_C and takes the off-side currents.

The testbench runs hq_vi in band 3 with 80 more units on pbias and holds vc with a source. Currents are static, with up or dn held high.

| Corner | V_C (V) | UP (uA) | DN (uA) | Mismatch | pump_en low, up and dn high |
|---|---|---|---|---|---|
| tt | 0.35 | 6.68 | 6.66 | +0.35 % | 0.05 nA |
| tt | 0.60 | 11.23 | 11.09 | +1.25 % | 0.01 nA |
| tt | 0.85 | 15.66 | 15.72 | -0.40 % | 0.09 nA |
| ss_hot | 0.35 | 5.99 | 5.94 | +0.90 % | 3.8 nA |
| ss_hot | 0.60 | 10.00 | 9.79 | +2.11 % | 2.6 nA |
| ss_hot | 0.85 | 13.83 | 13.85 | -0.13 % | 1.4 nA |
| ff_cold | 0.35 | 7.46 | 7.46 | +0.05 % | 0.16 nA |
| ff_cold | 0.60 | 12.65 | 12.58 | +0.57 % | 0.01 nA |
| ff_cold | 0.85 | 17.63 | 17.72 | -0.52 % | 0.18 nA |

With pump_en low the only current into vc is junction leakage, largest at 125 C.

## Coincident pulses

up and dn arrive from the sources through two kit inverters each, with 10 fF on each input. Twelve pulse pairs are sent every 20 ns, six with both pulses 200 ps wide and six with UP 500 ps wider. The charge into vc per cycle is taken relative to the static current.

| Corner | V_C (V) | Net charge, 200 ps pair (fC) | 500 ps extra UP (fC) |
|---|---|---|---|
| tt | 0.35 / 0.60 / 0.85 | -0.93 / +0.42 / -0.27 | -4.32 / -5.48 / -8.16 |
| ss_hot | 0.35 / 0.60 / 0.85 | -0.47 / +1.01 / -0.51 | -4.05 / -5.00 / -8.09 |
| ff_cold | 0.35 / 0.60 / 0.85 | -1.07 / -0.10 / -0.32 | -4.81 / -6.52 / -9.14 |

The net charge of a 200 ps pair is up to 1.07 fC, which equals about 90 ps of I_CP at 0.6 V. Its sign follows V_C, which points at charge injection of the pass gates and the 10 to 50 mV offset of vrep, not at a timing skew. The loop settles with a matching static phase offset, so the spur from it must be taken from the loop run.

## Not run

Mismatch, the crossed corners, bands other than 3, and a supply ramp.
