# hq_vi: measured transfer and enable timing

The converter holds vr, the top of R_b, at V_C with a complementary, degenerated amplifier biased from copies of I_X, so I_X = V_C / R_b through the 8-unit master. The figures below come from schematic testbenches with 100 units of w=2u l=0.5u PMOS plus 10 fF on pbias, at the three sign-off corners. The testbenches are not part of the repository.

## R_b per band

R_b(b) = R0 + (7 - b) Ru with R0 = 17 and Ru = 2 lengths of 3.1 um of 1 um wide rppd. R_LP uses the same segments and follows the band code through pass gates. The values below are vr / I_X averaged over the V_C window.

| Band | tt (kOhm) | ss_hot (kOhm) | ff_cold (kOhm) |
|---|---|---|---|
| 0 | 24.94 | 27.93 | 22.28 |
| 3 | 20.17 | 22.65 | 18.00 |
| 7 | 13.81 | 15.54 | 12.31 |

## Slope and floor

| Corner | Band | Fitted slope x R_b, V_C window | Local slope x R_b | Intercept (mV) | I_X at V_C = 0 (uA) |
|---|---|---|---|---|---|
| tt | 0 | 0.9893 | 0.9623 to 1.0222 | -16.3 | 1.32 |
| tt | 3 | 0.9855 | 0.9600 to 1.0256 | -19.1 | 1.34 |
| tt | 7 | 0.9778 | 0.9568 to 1.0281 | -24.7 | 1.38 |
| ss | 0 | 0.9898 | 0.9629 to 1.0250 | -18.1 | 0.87 |
| ss | 3 | 0.9847 | 0.9609 to 1.0281 | -21.4 | 0.89 |
| ss | 7 | 0.9742 | 0.9575 to 1.0276 | -28.0 | 0.92 |
| ff | 0 | 0.9936 | 0.9616 to 1.0196 | -13.4 | 1.93 |
| ff | 3 | 0.9902 | 0.9600 to 1.0235 | -16.2 | 1.95 |
| ff | 7 | 0.9829 | 0.9561 to 1.0300 | -22.2 | 1.99 |

The local slope ripples by about 4 % where the NMOS pair takes over from the PMOS pair. The intercept is the systematic offset of the amplifier (vr sits 10 to 16 mV above V_C).

## I_X against V_C (uA)

I_X is the current of an 8-unit copy of the master whose drain follows V_C, so it reads low above vdd - 0.15 V, where the copy itself runs out of headroom (see the note on V_C near vdd).

| V_C (V) | tt b0 | tt b3 | tt b7 | ss b0 | ss b3 | ss b7 | ff b0 | ff b3 | ff b7 |
|---|---|---|---|---|---|---|---|---|---|
| 0.00 | 1.32 | 1.34 | 1.38 | 0.87 | 0.89 | 0.92 | 1.93 | 1.95 | 1.99 |
| 0.05 | 2.20 | 2.74 | 4.04 | 2.04 | 2.53 | 3.73 | 2.43 | 3.02 | 4.46 |
| 0.10 | 4.24 | 5.27 | 7.76 | 3.86 | 4.78 | 7.03 | 4.71 | 5.85 | 8.63 |
| 0.15 | 6.27 | 7.79 | 11.47 | 5.67 | 7.02 | 10.32 | 6.98 | 8.68 | 12.79 |
| 0.20 | 8.30 | 10.30 | 15.17 | 7.48 | 9.26 | 13.61 | 9.26 | 11.50 | 16.94 |
| 0.25 | 10.33 | 12.82 | 18.86 | 9.30 | 11.50 | 16.90 | 11.53 | 14.31 | 21.08 |
| 0.30 | 12.36 | 15.33 | 22.55 | 11.12 | 13.75 | 20.19 | 13.79 | 17.12 | 25.20 |
| 0.35 | 14.40 | 17.85 | 26.25 | 12.95 | 16.02 | 23.51 | 16.07 | 19.94 | 29.34 |
| 0.40 | 16.45 | 20.39 | 29.97 | 14.78 | 18.29 | 26.81 | 18.36 | 22.78 | 33.51 |
| 0.45 | 18.50 | 22.93 | 33.68 | 16.61 | 20.55 | 30.05 | 20.64 | 25.63 | 37.69 |
| 0.50 | 20.54 | 25.46 | 37.33 | 18.43 | 22.77 | 33.21 | 22.93 | 28.46 | 41.86 |
| 0.55 | 22.57 | 27.95 | 40.87 | 20.21 | 24.94 | 36.32 | 25.21 | 31.29 | 45.95 |
| 0.60 | 24.56 | 30.38 | 44.36 | 21.96 | 27.08 | 39.40 | 27.48 | 34.09 | 49.94 |
| 0.65 | 26.51 | 32.77 | 47.82 | 23.68 | 29.20 | 42.48 | 29.73 | 36.83 | 53.85 |
| 0.70 | 28.44 | 35.15 | 51.28 | 25.41 | 31.32 | 45.57 | 31.92 | 39.52 | 57.74 |
| 0.75 | 30.37 | 37.53 | 54.76 | 27.14 | 33.45 | 48.69 | 34.09 | 42.19 | 61.62 |
| 0.80 | 32.31 | 39.93 | 58.28 | 28.88 | 35.61 | 51.85 | 36.25 | 44.85 | 65.52 |
| 0.85 | 34.27 | 42.36 | 61.85 | 30.66 | 37.82 | 55.12 | 38.41 | 47.54 | 69.45 |
| 0.90 | 36.27 | 44.85 | 65.50 | 32.51 | 40.13 | 58.68 | 40.61 | 50.25 | 73.44 |
| 0.95 | 38.32 | 47.40 | 69.35 | 34.62 | 42.94 | 64.13 | 42.85 | 53.03 | 77.53 |
| 1.00 | 40.50 | 50.20 | 74.18 | 39.37 | 53.85 | 88.34 | 45.13 | 55.88 | 81.77 |
| 1.05 | 43.71 | 55.60 | 130.93 | 69.16 | 70.16 | 72.37 | 47.50 | 58.88 | 86.60 |
| 1.10 | 109.52 | 110.38 | 112.43 | 35.81 | 36.06 | 36.70 | 50.38 | 63.07 | 99.91 |
| 1.15 | 62.57 | 62.83 | 63.49 |  |  |  | 164.20 | 165.01 | 166.99 |
| 1.20 | 0.00 | 0.00 | 0.00 |  |  |  | 100.80 | 101.08 | 101.79 |
| 1.25 |  |  |  |  |  |  | 18.31 | 18.35 | 18.44 |

## Enable timing

bias_en is driven through 1 kOhm with 100 ps edges and bias_dly carries 40 fF. The table is for band 3 at V_C = 0.6 V. Bands 0 and 7 at 0.35 V give the same delays.

| Corner | bias_dly rises after bias_en | I_X at 90 % after bias_en | bias_dly falls after bias_en | pbias within 0.1 V of vdd after bias_en |
|---|---|---|---|---|
| tt | 1.7 ns | 16 ns | 56.8 ns | 57.7 ns |
| ss_hot | 2.3 ns | 25 ns | 55.6 ns | 56.9 ns |
| ff_cold | 1.2 ns | 11 ns | 50.1 ns | 50.7 ns |

At V_C = 0 the start-up leg brings I_X up in 10 to 20 ns. The force levels are 7/24, 1/2 and 17/24 of vdd. The loop filter testbench measured vlo, vmid and vhi at 0.3505, 0.6002 and 0.8504 V at typical, 0.3326, 0.5685 and 0.8063 V at ss_hot, and 0.3685, 0.6314 and 0.8944 V at ff_cold. The divider draws about 75 uA while bias_dly is high.

## Not run

Mismatch, the crossed corners (slow-cold, fast-hot at low supply), noise, a supply ramp, and a run with the real ring and pump on pbias instead of the unit-PMOS load.

