# hq_vi: operating point of the converter deck

The converter deck `benches/blocks/hq_vi.sp` holds hq_vi with every block that hq_core puts on pbias (hq_cp, hq_cco and hq_phase_gen, with the divider on divclk) and gives I_X, pbias and the V_C to I_X transfer of one band and one V_C from one operating point and one AC run. The ring is stopped at that operating point, so its DC point is the one that the AC run linearises around.

## What was seen

The deck as it stood at commit 5fa5cbb found no operating point at ss_hot at some V_C from 0.75 V upward, on the schematic (band 0 at 0.75 V) and on the extracted ring (band 7 at 0.75 V and 0.79 V). ngspice tried dynamic gmin stepping, true gmin stepping, source stepping and the transient start in turn, each failed, and the run ended with every node at NaN. `hq.tuning.converter_transfer` worked around it with a 1 TOhm shunt on every node and up to three first guesses a point, and `hq.loop.converter_bias` swapped the ring for its behavioural stand-in.

That deck, run by its own `benches/block.py` at ss_hot for bands 0 and 7 at V_C = 0.6 to 1.1 V in steps of 0.05 V and at vdd, found its operating point at 22 of 24 points on the schematic and at 22 of 24 on the extracted ring:

| Ring | Points that failed | Wall time of a failed point |
|---|---|---|
| schematic | band 0 at 0.75 V and 0.80 V | 264 and 282 s |
| extracted | band 7 at 0.75 V and 0.90 V | 324 and 356 s |

A passing point took 6 to 34 s. These runs were made on 2026-12-21 from 19:13 UTC, from a copy of commit 5fa5cbb, with the extraction named under "Check".

## Cause

Newton's method from ngspice's start (every node at 0 V) diverges on this deck, with node voltages reaching 1e95 V. It did so at every point tried with gmin stepping, source stepping and the transient start turned off (ss_hot, band 0, V_C = 0.70 and 0.75 V, and tt, band 0, V_C = 0.5 V), and on hq_vi alone with a fixed load on pbias. The deck's operating points therefore come from gmin stepping, at the points that converge as well.

A stopped ring cannot hold the two taps of a stage apart, because each stage's inverters overpower its latch (at half their width) and the crossing at stage 1 makes the loop inverting. Its DC points all have the two taps of each stage at one level: the point where all eight taps are equal (0.390 V at ss_hot, band 0, V_C = 0.75 V), where the deck's operating point lands, and the common-mode states of "hq_cco: latched common-mode state". In each of them the eight converters of hq_phase_gen see equal inputs. Their outputs ph0 to ph270 settle at 0.59 V, and in each hq_gate the clock inverter sits at mid-rail (ckb at 0.42 V) with the pass gates and feedback devices of both flops and of the gate latch half on. Their internal nodes sit between 0.2 and 0.57 V, while at V_C = 0.70 V some of the same nodes had resolved to a rail. These latches have several solutions close together near mid-rail, and the failing runs end among them.

These levels were read from the deck of commit 5fa5cbb with `option rshunt=1e12`, which is what `converter_transfer` added, at ss_hot, band 0 and V_C = 0.70 and 0.75 V on the schematic. On a copy of that deck at band 0 and V_C = 0.75 V, the operating point converged in 2.8 s of CPU with the four hq_gate instances taken out of hq_phase_gen, and also with the divider taken out. A `.nodeset` on the eight taps alone did not cure it. Added to that deck, a split start (stages 1 and 3 with p high and n low, stages 2 and 4 the other way) at 0.8 V converged at 106 of the first 107 points of the ss_hot grid below, failed at band 0 and V_C = 0.15 V, and ran for 23 and 32 minutes on two points of band 4 without an answer before it was stopped. A split start at 0.5 V and at vdd, and a common-mode start (stages 1 and 3 high, 2 and 4 low) at 0.5 V and 0.55 V, each failed at band 0 and V_C = 0.75 or 0.8 V, while common-mode starts at 0.4 V and 0.8 V converged at 0.75 V. All of these runs were made on 2026-12-21 on the schematic.

## Fix

The deck now drives the phase generator's clear (clr_b) low through 1 kOhm, where hq_core connects bias_dly. Cleared, hq_dts_bias pulls tbias to vdd, so the converter tails are off and each converter holds its output at vdd, the gates are held in their clear, and divclk rests high. The bias line still mirrors I_X/2 from pbias into its own diode through its four units (XMu), which is all that the phase generator puts on pbias, so the pbias load is the same as in the core.

A `.nodeset` starts all eight taps at vdd/3, near the DC point where they are all equal, so the deck states the ring's start and does not rely on the solver's own guess. At every point of the grids below v(p1) equals v(n1), between 0.21 and 0.49 V, and at ss_hot, band 0, V_C = 0.75 V all eight taps read 0.390 V. On the ss_hot schematic grid the deck gave the same pbias and pole at every point with and without this start.

`hq.tuning.converter_transfer` and `hq.loop.converter_bias` now run the committed deck as it is, one ngspice run a point, with no shunt, one start and the transistor ring (the extracted one under sign-off or with `HQ_EXTRACTED`). The behavioural ring `benches/behavioural/hq_cco.sp` stays for `benches/swap.py`.

## Check

Each point below is one run of

    python3 benches/block.py hq_vi --corner CORNER --param band=B --param vc=V

for every band from 0 to 7 and V_C from 0 to vdd in steps of 0.05 V with vdd itself added, two runs at a time, on 2026-12-21. The extracted runs set `HQ_EXTRACTED=build/extracted`, where `signoff extract signoff/hadal_quad_ring.toml hq_cco` had written `build/extracted/hq_cco.spice` at 14:59 UTC from `build/layout/hq_cco.gds` made by `make layout` from the committed layout script. Every other block is the schematic. A point passes when ngspice exits without an error and the deck prints a finite I_X, pbias, slope, -3 dB frequency and peaking.

| Ring | Corner | Points | Passed | CPU (s) | Wall (s) | Started (UTC) |
|---|---|---|---|---|---|---|
| schematic | tt | 200 | 200 | 2159 | 1084 | 16:57 |
| schematic | ss_hot | 192 | 192 | 1768 | 888 | 17:15 |
| schematic | ff_cold | 216 | 216 | 2558 | 1289 | 17:30 |
| extracted | tt | 200 | 200 | 2493 | 1254 | 17:51 |
| extracted | ss_hot | 192 | 192 | 2286 | 1150 | 18:12 |
| extracted | ff_cold | 216 | 216 | 2583 | 1297 | 18:31 |

No point took more than 21 s of wall time.

Every one of these operating points came from dynamic gmin stepping, and none needed true gmin stepping, source stepping or the transient start.

At the 44 ss_hot points where the deck of commit 5fa5cbb converged on its own (above), the deck now gives the same I_X within one part in a million, the same -3 dB frequency within 0.03 % and the same peaking within 0.002 dB, on both rings. The clear therefore leaves the pbias load as it was.

Inside the V_C window (0.35 V to vdd - 0.35 V, on the grid's steps) the lowest -3 dB frequency is band 7 at 0.35 V at every corner:

| Corner | Lowest -3 dB, schematic (MHz) | Lowest -3 dB, extracted (MHz) | Largest peaking, extracted (dB) |
|---|---|---|---|
| tt | 123.5 | 132.5 | 2.20 (band 0, 0.65 V) |
| ss_hot | 89.7 | 95.9 | 1.18 (band 0, 0.60 V) |
| ff_cold | 167.9 | 180.6 | 3.28 (band 0, 0.60 V) |

Outside the window the figure means less. Near V_C = 0 the floor sets I_X and the peaking reaches 21.6 dB (ff_cold, band 0, extracted), and near vdd - 0.15 V, where the master leaves saturation and the ceiling takes over, the -3 dB point falls as low as 4.1 MHz (ss_hot, band 2, V_C = 1.0 V, schematic). I_X at V_C = 0 and at vdd agrees with "hq_vi: amplifier output range and the current floor" and "hq_vi: ceiling on I_X near the top of V_C" (0.86 uA and 86.4 uA at ss_hot, band 0).

`make block DECK=hq_vi CORNER=C` (band 7, V_C = 0.6 V) at 18:54 UTC gave:

| Corner | I_X (uA) | pbias (V) | -3 dB, schematic (MHz) | -3 dB, extracted (MHz) | CPU, schematic and extracted (s) |
|---|---|---|---|---|---|
| tt | 44.32 | 0.66565 | 196.7 | 210.0 | 8.3 and 13.8 |
| ss_hot | 39.37 | 0.60973 | 129.1 | 136.9 | 9.7 and 14.9 |
| ff_cold | 49.81 | 0.75110 | 273.9 | 293.2 | 12.2 and 9.4 |

The transfer run of the tuning bench on the extracted ring, at 18:56 UTC,

    HQ_EXTRACTED=build/extracted python3 benches/tuning.py --corner ss_hot --transfer --workers 1 --folder build/ring/ss_hot/transfer

took 223 s of CPU and gave the lowest -3 dB frequency of 94.3 MHz at band 7 and vdd - 0.35 V, and the largest peaking of 1.16 dB at band 0 and 0.65 V. The run with the node shunts in "hq_cco: extracted ring against its schematic" read 94.2 MHz and 1.16 dB. Its ranges for band 0 (134.9 to 197.7 MHz) and band 3 (123.3 to 185.6 MHz) and I_X at both window ends of every band are the same to the digits printed, and band 7 now reads 94.3 to 135.6 MHz against 94.2 to 135.5 MHz.

## pbias for the loop bench

The settling part of the loop bench reads pbias at the preset band's tuning points and at its two neighbours at V_mid. At each corner the band and V_C for 500 MHz were found with `hq.loop.tune` on the extracted ring, and pbias was read at those five points by `hq.loop.converter_bias` of commit 5fa5cbb (behavioural ring, one run) and by the one now committed (transistor ring, one run a point), on 2026-12-21 from 18:59 UTC:

| Corner | Preset | Points | Largest difference (mV) | Wall time, before and now (s) |
|---|---|---|---|---|
| tt | band 4, 0.5861 V | bands 3, 4 and 5 at 0.60 V, band 4 at 0.50 V and 0.5861 V | 0.000 | 17 and 52 |
| ss_hot | band 6, 0.5898 V | bands 5, 6 and 7 at 0.57 V, band 6 at 0.67 V and 0.5898 V | 0.000 | 18 and 65 |
| ff_cold | band 1, 0.6172 V | bands 0, 1 and 2 at 0.63 V, band 1 at 0.53 V and 0.6172 V | 0.000 | 20 and 69 |

Both print pbias to 1 uV, and every one of the 15 values is the same to that digit, so the settling run does not move. The settling part now spends about 35 to 50 s more on these points, because it runs the whole deck at each one. Band 4 at 0.586 V at tt, where the deck with the ring in place had failed on the extracted ring, is among them.
