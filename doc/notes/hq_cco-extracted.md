# hq_cco: extracted ring against its schematic

The drawn ring (see "hq_cco: drawn layout") runs 2 to 5 % slower than its schematic at every band, V_C and corner. Its extracted netlist carries about 15 fF of wiring on each tap and the drawn junction areas of every device. Every range row holds on it with the margins aimed for, so no device size was changed: the ring source stays at 82 units (XMsrc m=82), and R_b, R_LP, the mirror ratios and the pump ratio are as they were.

![Tuning curves](../plots/tuning.png)

Every figure from here to the section "Redrawn ring" is of the first drawn ring, whose devices were half as wide (XMsrc m=82), as the project stood at commit 16f1de7.

## How the figures were made

Every figure below was run on 2026-12-21 between 04:48 and 07:10 UTC. The extracted figures use `build/extracted/hq_cco.spice` as `signoff extract signoff/hadal_quad_ring.toml hq_cco` wrote it at 05:07, which is the layout as committed. The other blocks are the schematic in both cases. The tuning curves come from the tuning bench with five V_C levels a band, from 0.35 V to vdd - 0.35 V:

    python3 benches/tuning.py --corner CORNER --levels 5 --folder build/ring/CORNER/schematic
    HQ_EXTRACTED=build/ring/extracted_b python3 benches/tuning.py --corner CORNER --levels 5 --folder build/ring/CORNER/extracted_b

where `build/ring/extracted_b` holds a copy of that netlist, so that a later extraction could not change a run half way. Each run writes `curves.json` in its folder, beside the usual figures. The plot and the ratio table come from

    python3 hq/tuning_plot.py --extracted build/ring/{tt,ss_hot,ff_cold}/extracted_b/curves.json --schematic build/ring/{tt,ss_hot,ff_cold}/schematic/curves.json --output doc/plots/tuning.png

which fails when the two runs of a corner do not hold the same points. Note that the schematic run at tt was started before the 2 fF wire estimate on vr was dropped from the schematic, against the 0.6 pF that holds vr.

## Range rows

| Figure | tt, schematic | tt, extracted | ss_hot, schematic | ss_hot, extracted | ff_cold, schematic | ff_cold, extracted | Limit |
|---|---|---|---|---|---|---|---|
| tuning_low_mhz (MHz) | 277.86 | 266.49 | 251.05 | 242.13 | 313.17 | 298.34 | 400 at most |
| tuning_high_mhz (MHz) | 828.32 | 811.58 | 669.84 | 657.08 | 1006.33 | 986.34 | 600 at least |
| band_overlap_pct (%) | 90.8 | 90.8 | 89.6 | 89.6 | 91.7 | 91.8 | 10 at least |
| ceiling_mhz (MHz) | 1103.2 | 1089.2 | 892.6 | 884.3 | 1353.5 | 1337.6 | |
| divide_error_counts | 0 | 0 | 0 | 0 | 0 | 0 | 0 (divide_ceiling) |

The top of band 7 at ss_hot lands 17 MHz over the 640 MHz aimed for, and the bottom of band 0 at ff_cold 72 MHz under the 370 MHz aimed for. The ring at its ceiling stays far below the highest clock at which the divider passed (2.0 GHz at ss_hot, 2.5 GHz at tt and ff_cold, "hq_divider: measured division").

## Frequency ratio

| Corner | Band | Schematic, 0.35 V (MHz) | Extracted, 0.35 V (MHz) | Ratio | Schematic, vdd - 0.35 V (MHz) | Extracted, vdd - 0.35 V (MHz) | Ratio |
|---|---|---|---|---|---|---|---|
| tt | 0 | 277.9 | 266.5 | 0.959 | 555.1 | 539.3 | 0.971 |
| tt | 3 | 327.6 | 315.0 | 0.961 | 642.5 | 626.2 | 0.975 |
| tt | 7 | 435.7 | 421.5 | 0.967 | 828.3 | 811.6 | 0.980 |
| ss_hot | 0 | 251.1 | 242.1 | 0.964 | 457.1 | 445.0 | 0.974 |
| ss_hot | 3 | 293.2 | 283.4 | 0.967 | 526.3 | 513.8 | 0.976 |
| ss_hot | 7 | 384.3 | 373.3 | 0.971 | 669.8 | 657.1 | 0.981 |
| ff_cold | 0 | 313.2 | 298.3 | 0.953 | 672.4 | 652.8 | 0.971 |
| ff_cold | 3 | 370.4 | 354.2 | 0.956 | 778.9 | 759.0 | 0.974 |
| ff_cold | 7 | 495.2 | 477.0 | 0.963 | 1006.3 | 986.3 | 0.980 |

Over all 40 points of a corner the ratio runs from 0.959 to 0.980 at tt, 0.964 to 0.981 at ss_hot and 0.953 to 0.980 at ff_cold. It rises with the band and with V_C, so the drawn ring loses the most at low current and at the cold corner. The other bands lie between the rows shown, and `hq/tuning_plot.py` prints all of them.

## Converter pole with the drawn ring

The drawn ring adds its wiring on pbias, the converter's dominant pole. The V_C to I_X transfer was run at ss_hot with every real load on pbias, over bands 0, 3 and 7 at V_C = 0.35, 0.45, 0.55, 0.65, 0.75 V and vdd - 0.35 V:

    HQ_EXTRACTED=build/extracted python3 benches/tuning.py --corner ss_hot --transfer --workers 1 --folder build/ring/ss_hot/transfer

| Band | -3 dB over the window, extracted ring (MHz) | Lowest point | I_X at 0.35 V and vdd - 0.35 V (uA) |
|---|---|---|---|
| 0 | 134.9 to 197.7 | 0.35 V | 12.88 and 28.52 |
| 3 | 123.3 to 185.6 | 0.35 V | 15.92 and 35.16 |
| 7 | 94.2 to 135.5 | vdd - 0.35 V | 23.31 and 51.14 |

The lowest pole at ss_hot is 94.2 MHz (band 7 at vdd - 0.35 V), above the 70 MHz floor, and the largest peaking is 1.16 dB (band 0 at 0.65 V).

The same run on the schematic (`python3 benches/tuning.py --corner ss_hot --transfer --workers 1`) was not completed. Band 0 at 0.65 V found no operating point from any of the three starts, and the run was stopped at band 3 at 0.65 V after 12 minutes on that point, so this round has no schematic figure for band 7. At the eight points it did finish, the schematic's pole lies 7 to 11 MHz under the extracted ring's (band 0 at 0.35 V: 127.0 against 134.9 MHz, band 3 at 0.35 V: 114.7 against 123.3 MHz).

The deck's operating point with the stopped ring ended in NaN at some points at ss_hot, on the schematic as well as on the extracted ring (band 0 at 0.75 V on the schematic, band 7 at 0.75 V and 0.79 V on the extracted ring in a first run), after gmin stepping, source stepping and the transient start had all failed. The pole above was first taken with a 1 TOhm shunt on every node and retried start levels. The deck now holds the phase generator in its clear and starts the ring taps at their one DC point, and runs alone at every band and V_C (note "hq_vi: operating point of the converter deck"). Its rerun of the transfer at ss_hot on the drawn ring gives 94.3 MHz at band 7, vdd - 0.35 V, and the same peaking.

## Loop bandwidth

The model bench was run on the extracted ring at each corner:

    HQ_EXTRACTED=build/extracted python3 benches/model.py --corner CORNER --folder build/ring/CORNER/model_extracted

| Corner | N = 8: band, V_C, -3 dB | N = 12: band, V_C, -3 dB | Converter pole in the model (ring lag) | Cold start, worst N |
|---|---|---|---|---|
| tt | 0, 0.5815 V, 3.569 MHz | 6, 0.6249 V, 3.622 MHz | 81.9 MHz | 9.04 us |
| ss_hot | 3, 0.5593 V, 3.597 MHz | 7, 0.6893 V, 3.464 MHz | 58.3 MHz | 9.06 us |
| ff_cold | 0, 0.5008 V, 3.666 MHz | 4, 0.6270 V, 3.686 MHz | 111.1 MHz | 9.00 us |

Every figure lies between 3.4 and 3.7 MHz, inside the 3 to 4.5 MHz band of finding D6, so the pump ratio and R_LP were not moved. Against the schematic (model bandwidth centre note) the bandwidths moved by -1.6 to +7.8 %. The search now picks band 3 in place of band 2 at ss_hot for N = 8, and band 4 in place of band 3 at ff_cold for N = 12. At tt the ring reaches 600 MHz (N = 12) in band 6 at V_C = 0.6249 V.

## Parameter sets and the logic bench

`tests/cases/parameters_tt.json`, `parameters_ss_hot.json` and `parameters_ff_cold.json` were written on the extracted ring with

    HQ_EXTRACTED=build/extracted python3 tests/cases/make_parameters.py --folder build/ring/parameters

The logic bench was then run on them with `python3 benches/logic.py --folder build/ring/logic`. It gives 1 failure in 49 cases and no unknown output. The case that fails is recal_and_override (tt, N = 10). The cold start locks in band 4, and the recalibration that the case then asks for finds band 3, where the case expects the same band again. With the extracted ring, band 3 counts 30.72 and band 4 counts 32.58 on average at V_mid against M = 32, so windows that read 31 and 33 are one count off in both bands and the search may keep either one. Both bands reach 500 MHz inside the V_C window and lock. With the schematic sets the two bands counted 31.67 and 33.55, which left no such tie. The failure stays listed until the case is moved off the tie or accepts either band within one count.

## Redrawn ring

The ring redrawn for the doubled schematic (XMsrc m=164, XCdec m=2, every stage device twice as wide, see "hq_cco: drawn layout") runs faster than its schematic, by a ratio of 1.118 to 1.123 at band 7 and vdd - 0.35 V. Its tuning bench at ff_cold was run on 2026-12-22 from 23:33 UTC with

    HQ_EXTRACTED=build/extracted python3 benches/tuning.py --corner ff_cold --workers 2 --folder build/runs/tuning_ff_cold

| Figure | ff_cold, extracted | Limit |
|---|---|---|
| tuning_low_mhz (MHz) | 327.52 | 400 at most |
| tuning_high_mhz (MHz) | 1094.21 | 600 at least |
| band_overlap_pct (%) | 91.7 | 10 at least |
| ceiling_mhz (MHz) | 1512.4 | |
| divide_error_counts | 0 | 0 (divide_ceiling) |

The tuning bench was not run at tt and ss_hot, and the converter pole, the model's loop bandwidth, the parameter sets and the logic bench above were not run again on the redrawn ring. At tt the quadrature bench's band search now finds 600 MHz in band 5 at V_C = 0.5928 V, where the schematic needs band 6 at 0.6314 V ("hq_cco: systematic tap spacing of the drawn ring").
