# hq_vi: transfer, floor and ceiling

The converter holds vr, the top of R_b, at V_C with a complementary, degenerated amplifier biased from copies of I_X, so I_X = V_C / R_b through the 8-unit master. R_b(b) = R0 + (7 - b) Ru, with R0 = 17 and Ru = 2 lengths of 3.1 um of 1 um wide rppd. R_LP uses the same segments and follows the band code through pass gates. A start-up leg sets a floor of about 1 uA, a ceiling holds I_X under 1.7 times the window-top current of band 7 when V_C nears vdd, and a resistor divider gives the three force levels for hq_lf. When bias_en falls, bias_dly follows about 50 ns later and turns the converter off.

## Testbench

Every figure below comes from the schematic (kit models, estimated wire loads, no layout extracted) through the deck `benches/blocks/hq_vi.sp`, run on 2026-12-20. The deck puts on pbias every block that hq_core puts there (hq_cco, hq_cp and hq_phase_gen, with the divider on divclk) and reads I_X as eight times the current of one master unit whose drain sits at V_C, at most vdd - 0.25 V. One point is `python3 benches/block.py hq_vi --corner CORNER --param band=B --param vc=V`. The grid over V_C = 0.35, 0.45, 0.55, 0.65, 0.75 V and vdd - 0.35 V was run through `hq.tuning.converter_transfer`, which uses the same deck and gives the slope dI_X/dV_C at 10 kHz.

## Transfer

| Corner | Band | I_X at 0.35 V (uA) | I_X at vdd - 0.35 V (uA) | dI_X/dV_C over the window (uA/V) |
|---|---|---|---|---|
| tt | 0 | 14.34 | 34.27 | 42.0 to 47.3 |
| tt | 3 | 17.76 | 42.36 | 52.1 to 58.7 |
| tt | 7 | 26.06 | 61.84 | 75.6 to 86.6 |
| ss_hot | 0 | 12.88 | 28.52 | 37.5 to 40.6 |
| ss_hot | 3 | 15.92 | 35.16 | 46.0 to 50.4 |
| ss_hot | 7 | 23.31 | 51.14 | 66.0 to 74.4 |
| ff_cold | 0 | 16.01 | 41.05 | 47.2 to 54.9 |
| ff_cold | 3 | 19.85 | 50.80 | 58.5 to 68.0 |
| ff_cold | 7 | 29.14 | 74.24 | 85.6 to 100.0 |

The slope is flat to within 4 % up to 0.75 V. The highest value of each range is at vdd - 0.35 V, where the master is close to leaving saturation, and it is 10 to 15 % above the rest in band 7. The floor at V_C = 0 is in "hq_vi: amplifier output range and the current floor", the ceiling in "hq_vi: ceiling on I_X near the top of V_C", and the local loop bandwidth in "hq_vi: local loop bandwidth with every pbias load". The force levels are measured in the hq_lf note.

## With the 80-unit master

The transfer above is that of the 8-unit master. With the 80-unit master on ten R_b strings ("hq_vi: noise of the converter"), the deck reads I_X as 80 times its probe. `build/venv/bin/python benches/tuning.py --corner CORNER --transfer --folder build/runs/NAME` on 2026-12-23 gives, on the schematic:

| Corner | Band | I_X at 0.35 V (uA) | I_X at vdd - 0.35 V (uA) | dI_X/dV_C over the window (uA/V) |
|---|---|---|---|---|
| tt | 0 | 141.59 | 341.80 | 418.6 to 473.4 |
| tt | 3 | 175.16 | 422.49 | 518.1 to 587.0 |
| tt | 7 | 256.16 | 616.76 | 757.8 to 865.2 |
| ss_hot | 0 | 126.80 | 284.20 | 373.1 to 407.9 |
| ss_hot | 3 | 156.51 | 350.39 | 461.1 to 505.9 |
| ss_hot | 7 | 228.40 | 509.83 | 673.8 to 745.9 |
| ff_cold | 0 | 158.29 | 409.43 | 470.0 to 549.0 |
| ff_cold | 3 | 196.05 | 506.73 | 582.1 to 679.5 |
| ff_cold | 7 | 286.94 | 740.49 | 851.1 to 997.3 |

## On the 8 um unit

The master is now drawn as 20 units of the ring source's 8 um finger in place of 80 units of 2 um (note "hq_cco: one wide finger in the schematic", section "Mirror unit"), and the deck reads I_X as 20 times its probe, which is one such unit. With the extracted ring (`HQ_EXTRACTED=build/extracted build/venv/bin/python benches/tuning.py --corner ss_hot --transfer --folder build/runs/transfer_ss_hot`, commit f0107b3, 2026-12-23 02:50) the lowest -3 dB frequency of the converter with every pbias load is 86.3 MHz at ss_hot, over the 70 MHz floor, with at most 0.46 dB of peaking. The same command on the cells of commit 103ded4, with the converters of the phase generator at their present sizes, gave 86.3 MHz and 0.45 dB on 2026-12-23.

## Not run

The enable timing (bias_dly and the 50 ns turn-off) has no committed deck yet, so its earlier figures were dropped. Mismatch, the crossed corners, noise and a supply ramp were not run.
