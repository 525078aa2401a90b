# tuning: range, band overlap and the divider at the ceiling

The sign-off bench `tuning` (`benches/tuning.py`) runs the converter and the ring with their real loads, every band at both ends of the V_C window (0.35 V and vdd - 0.35 V), and then band 7 with V_C at vdd and the divider set to each N from 8 to 12. It uses the deck `benches/blocks/hq_cco.sp` through `hq.tuning`, which sizes every run from the frequency it expects at that point. A point whose ring turns out slower than its window allows is run once more with a window sized for half the expected frequency, and a point that still holds too few periods fails the bench.

You can run it at one corner with `signoff sim signoff/hadal_quad.toml tuning --corner CORNER`, or outside sign-off with `python3 benches/tuning.py --corner CORNER`. It takes two ngspice processes.

By hand, `--levels N` times every band at N levels of V_C across the window (ends included) in place of the two ends, and every run writes the points it timed to `curves.json` in its folder, together with the netlist that the ring came from. Set HQ_EXTRACTED=build/extracted to run the extracted ring by hand. Under sign-off the main configuration runs the extracted ring since the ring was drawn.

| Figure | Meaning | Row |
|---|---|---|
| tuning_low_mhz | band 0 at V_C = 0.35 V | range_low, 400 MHz at most |
| tuning_high_mhz | band 7 at V_C = vdd - 0.35 V | range_high, 600 MHz at least |
| band_overlap_pct | least overlap of adjacent bands whose spans reach into 400 to 600 MHz, as the shared span over the narrower span | band_overlap, 10 % at least |
| divide_error_counts | worst over N of the summed distance from N of every fb period, counted in ring periods, over a settled window | divide_ceiling, 0 |
| ceiling_mhz | ring frequency at band 7 with V_C at vdd | none |

An fb edge missing at either end of the window counts as an error, so a divider that stops cannot pass with an empty window.

## Results

The figures of the extracted ring, beside a rerun of the schematic, are in "hq_cco: extracted ring against its schematic". Every figure below comes from the schematic (kit models, estimated wire loads, no layout extracted), from `signoff sim signoff/hadal_quad.toml tuning --corner CORNER` run on 2026-12-20. Each corner took 275 to 304 s on two ngspice processes.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| tuning_low_mhz (MHz) | 277.95 | 251.03 | 313.42 | 400 at most |
| tuning_high_mhz (MHz) | 828.26 | 670.12 | 1005.72 | 600 at least |
| band_overlap_pct (%) | 90.7 | 89.5 | 91.7 | 10 at least |
| divide_error_counts (counts) | 0 | 0 | 0 | 0 |
| ceiling_mhz (MHz) | 1103.3 | 892.6 | 1353.6 |  |

| Band | tt, 0.35 V (MHz) | tt, 0.85 V (MHz) | ss_hot, 0.35 V (MHz) | ss_hot, 0.79 V (MHz) | ff_cold, 0.35 V (MHz) | ff_cold, 0.91 V (MHz) |
|---|---|---|---|---|---|---|
| 0 | 277.9 | 555.5 | 251.0 | 457.0 | 313.4 | 672.5 |
| 1 | 292.5 | 581.5 | 263.4 | 477.5 | 330.3 | 704.5 |
| 2 | 308.9 | 610.2 | 277.5 | 500.6 | 349.0 | 739.9 |
| 3 | 327.5 | 642.5 | 293.1 | 526.3 | 370.5 | 779.6 |
| 4 | 348.7 | 678.6 | 311.5 | 555.2 | 394.4 | 822.8 |
| 5 | 373.2 | 721.2 | 331.9 | 588.3 | 422.8 | 874.7 |
| 6 | 401.8 | 770.3 | 356.3 | 626.4 | 455.6 | 934.2 |
| 7 | 435.9 | 828.3 | 384.6 | 670.1 | 495.3 | 1005.7 |

Every adjacent pair of bands overlaps by about 90 %, because each band spans nearly 2 to 1 over the window. The range rows hold with margin at every corner: band 0 starts at least 86 MHz under 400 MHz (ff_cold), and band 7 ends at least 70 MHz over 600 MHz (ss_hot). The ring at the ceiling and the divide check are described in "hq_vi: ceiling on I_X near the top of V_C".
