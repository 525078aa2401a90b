# hq_cp: measured currents and charge

UP comes from 3 units of pbias and steers through pass gates to vc or to vrep. DN is a 1u/1u NMOS mirror whose reference carries a second 3-unit copy. A slow regulator holds the drain of that reference at V_C, so the reference and the DN sink see the same drain voltages as the UP source and the master. A unity-gain buffer (complementary input, tails of I_X) holds vrep at V_C and takes the off-side currents.

Every figure below comes from the schematic (kit models, estimated wire loads, no layout extracted) through the deck `benches/blocks/hq_cp.sp`, run on 2026-12-20 with `python3 benches/block.py hq_cp --corner CORNER` at each corner and again from 2026-12-21 00:24 on the present cells, which gave the same figures. The deck holds hq_vi in the band, hq_lf and hq_cp as hq_core connects them, with every other consumer of pbias on it: the ring and the DTS tail bias, whose line feeds the eight DTS tails, each DTS driving a kit inverter. Every net between blocks carries 10 fF. A source holds V_C. up and dn arrive from sources through two kit inverters each. The parameter fit (`hq.fit`) reads the same deck's DC sweeps.

## Static currents

Currents are static, with up or dn held high, less the current with both low. The mismatch is UP minus DN over their mean.

| Corner | V_C (V) | UP (uA) | DN (uA) | Mismatch | Into vc with pump_en low, up and dn high |
|---|---|---|---|---|---|
| tt | 0.35 | 6.64 | 6.62 | +0.34 % | 0.02 nA |
| tt | 0.60 | 11.21 | 11.07 | +1.25 % | -0.06 nA |
| tt | 0.85 | 15.66 | 15.72 | -0.40 % | -0.16 nA |
| ss_hot | 0.35 | 5.95 | 5.91 | +0.77 % | 5.35 nA |
| ss_hot | 0.57 | 9.51 | 9.34 | +1.83 % | 3.72 nA |
| ss_hot | 0.79 | 12.96 | 12.94 | +0.17 % | 2.07 nA |
| ff_cold | 0.35 | 7.43 | 7.43 | +0.04 % | 0.18 nA |
| ff_cold | 0.63 | 13.22 | 13.14 | +0.62 % | -0.03 nA |
| ff_cold | 0.91 | 18.82 | 19.10 | -1.51 % | -0.26 nA |

These rows are band 3. The mismatch stays within 1.9 % over the V_C window at every corner. With pump_en low the only current into vc is junction leakage, largest at 125 C.

At V_mid the UP current follows the band as I_X does:

| Band | tt UP / DN (uA) | ss_hot UP / DN (uA) | ff_cold UP / DN (uA) |
|---|---|---|---|
| 0 | 9.08 / 8.98 | 7.72 / 7.60 | 10.69 / 10.64 |
| 1 | 9.69 / 9.58 | 8.24 / 8.10 | 11.42 / 11.36 |
| 2 | 10.40 / 10.27 | 8.83 / 8.68 | 12.25 / 12.18 |
| 3 | 11.21 / 11.07 | 9.51 / 9.34 | 13.22 / 13.14 |
| 4 | 12.15 / 11.99 | 10.31 / 10.12 | 14.33 / 14.23 |
| 5 | 13.28 / 13.10 | 11.25 / 11.02 | 15.68 / 15.56 |
| 6 | 14.63 / 14.42 | 12.39 / 12.12 | 17.28 / 17.14 |
| 7 | 16.30 / 16.06 | 13.77 / 13.44 | 19.29 / 19.11 |

## Coincident pulses

Twelve pulse pairs are sent every 20 ns in band 3, six with both pulses 200 ps wide and, in a second run, six with UP 500 ps wider. The charge into vc per cycle is counted over the last three cycles, less the static current. Charge into vc, which raises V_C, is positive.

| Corner | V_C (V) | Net charge, 200 ps pair (fC) | Net charge, UP 700 ps and DN 200 ps (fC) | nd peak to peak (mV) |
|---|---|---|---|---|
| tt | 0.35 / 0.60 / 0.85 | +0.94 / -0.29 / +0.19 | +4.28 / +5.43 / +8.03 | 3.5 / 5.1 / 6.2 |
| ss_hot | 0.35 / 0.57 / 0.79 | +0.71 / -0.75 / +0.37 | +3.89 / +4.45 / +7.04 | 4.8 / 6.4 / 8.8 |
| ff_cold | 0.35 / 0.63 / 0.91 | +1.09 / +0.08 / +0.28 | +4.81 / +6.72 / +9.68 | 2.9 / 4.7 / 4.4 |

The 500 ps of extra UP adds 1.00 to 1.09 times the static UP current times 500 ps. The net charge of an equal pair is up to 1.09 fC, which equals about 150 ps of UP current at 0.35 V. It changes with V_C and has no fixed sign, which points at charge injection of the pass gates and the offset of vrep rather than a timing skew between the pulses. The loop settles with a matching static phase offset, so the spur from it must be taken from the loop run.

## Response at pbias and the ring lag

With the pump idle, the deck also runs an AC analysis from V_C to pbias in every band at V_mid, with every consumer of pbias on it. Its -3 dB frequency is lowest in band 7, at 196.6 MHz at tt, 128.9 MHz at ss_hot and 280.8 MHz at ff_cold. The pump sources mirror pbias, so the pump current follows V_C with this pole.

The ring follows more slowly. In the lag runs V_C steps by 30 mV at V_mid at 30 ns, in bands 0 and 7, and the deck writes the ring output ph0 to a file. `hq.fit` fits a straight line to the ring's edge count over the 12 ns before the step and over the last 12 ns of the 70 ns run. The two lines meet at the step time plus the lag, which is the sum of the delays of the input filter, the converter and the ring. The model takes its converter pole as 1/(2 pi lag) of the slower band, because the ring's delay is the one that holds back the loop's correction.

| Corner | Lag, band 0 (ns) | Lag, band 7 (ns) | Model pole (MHz) |
|---|---|---|---|
| tt | 1.68 | 2.00 | 79.5 |
| ss_hot | 2.46 | 2.82 | 56.5 |
| ff_cold | 1.16 | 1.48 | 107.7 |

The lag figures come from the fit in the model bench (`signoff sim signoff/hadal_quad.toml model --corner tt,ss_hot,ff_cold -j 1`, started 2026-12-21 00:00), which runs this deck with `pulses=0 response=0`.

## Not run

Mismatch, the crossed corners and a supply ramp.
