# hq_vi: noise of the converter

The converter's noise reaches the ring as noise of the ring current, because the ring source XMsrc copies the master XMm. Three kinds of source add up in it:

| Source | Reaches the ring current as | Scales with the master's unit count M |
|---|---|---|
| master XMm, M units | its own current noise, copied at 164 to M | power falls as 1/M |
| R_b | its current noise 4kT / R_b, copied at 164 to M | power falls as 1/M, because R_b falls as 1/M |
| amplifier | its input noise voltage over R_b, copied at 164 to M, so 164 I_unit / V_C times the voltage | none |

I_unit is the current of one mirror unit, the same in the master and in the ring source. More master units therefore lower the master's and R_b's parts but leave the amplifier's part where it is, and the amplifier weighs more at a low V_C.

The design now has 80 master units on ten R_b strings. The amplifier's mirrors are 0.6 um long, and V_C drives the amplifier's pairs directly. The split of the jitter estimate by part, before and after, is in "Jitter estimate at 600 MHz", sections "The converter's share by part" and "The 80-unit master".

## Design

| Device | 32-unit cells (commit 3606324) | Now | Reason |
|---|---|---|---|
| XMm | m=32 | m=80 | the ring copies the master at 164 to 80, so the master's noise power in the ring falls by 2.5 |
| R_b, XMb0 to XMb2 | four strings | ten strings | R_LP / R_b and I_CP / I_X both change by 2.5, so the loop keeps its bandwidth |
| XMn3 to XMn6 | 2u / 0.3u | 2u / 0.6u | flicker current noise of a mirror falls as 1 / L^2 at a fixed current |
| XMp3, XMp4 | 4u / 0.3u | 8u / 0.6u | as XMn3, and twice as wide so that XMp4 still outpulls XMn2 at the ceiling |
| XRf, XCf | 12.9 kOhm, 50 fF | removed | the resistor added 4kT R_f to the amplifier's input, and a smaller resistor needs a capacitor that loads V_C beside C_ripple |
| XMtp | m=24 | m=16 | less load on pbias for the 80-unit master |
| XRn1, XRn2 | 0.8 kOhm | 0.6 kOhm | the NMOS pair alone holds the local loop at the top of the V_C window at ss_hot |

Each master unit carries the current it carried before, so the transfer per unit, the floor, the ceiling per unit, I_CP (three units in hq_cp) and the ring's share are as before. The behavioural stand-in `benches/behavioural/hq_vi.sp` models a 32-unit master with a four-string R_b, which gives the same current per unit, so it still stands for this converter.

## Trials that failed

The trials below were each run on the converter deck with the cell changed as given, one point a run, as `build/venv/bin/python benches/block.py hq_vi --corner CORNER --param band=B --param vc=V`, on the schematic, on 2026-12-22 and 2026-12-23. They were not run through the jitter estimate. Each trial cell had the input filter of its time, 3.2 kOhm and 200 fF with 32 units and 1.6 kOhm and 400 fF with 64 units, and 64 units came with the other changes of the first attempt in "Jitter estimate at 600 MHz".

| Change | Point | What the deck gave | Cause |
|---|---|---|---|
| 2 kOhm rppd under each mirror device, 32 units | ss_hot, band 7, 0.79 V | an operating point with I_X 912 uA, pbias 0.28 V and vr 1.07 V, -3 dB 6.3 MHz | not traced, it has the signs of the PMOS-mirror row below |
| the same with 0.6 um mirrors | ss_hot, band 0, 0.65 V | no operating point (gmin and source stepping failed) | not traced |
| XMp3 and XMp4 4u / 0.6u, XMn3 to XMn6 2u / 0.6u, 32 units | ss_hot, band 7, 0.85 V | I_X 761 uA, pbias 0.315 V, vr 1.07 V, nc 0.022 V | XMck pulls nc to ground, and the weaker XMp4 cannot outpull XMn2 |
| inputs 16u / 0.3u and 4u / 0.4u, 32 units, mirrors 4u / 1u and 8u / 1u | ss_hot, band 7, 0.79 V | -3 dB 65.0 MHz, against 83.4 MHz with the inputs as they were | not traced |
| PMOS inputs 32u / 0.15u, 64 units | ss_hot, band 7, 0.79 V | -3 dB 64.1 MHz, against 81.8 MHz | not traced |
| mirrors 3u / 1u and 13u / 1u, 64 units | ff_cold, band 0, 0.65 V | peaking 3.75 dB, against 1.42 dB with 0.6 um mirrors | the mirror poles at na and nc come down towards the loop's crossover |

NMOS-pair degeneration of 0.3 kOhm was the second attempt of the jitter estimate, and it let the ceiling go. With V_C at vdd in band 7 each master unit ran at 33.6 uA at tt, 43.9 uA at ff_cold and 24.3 uA at ss_hot, where the 32-unit cells hold 12.4, 14.6 and 11.3 uA, and the ring ran at 1448 MHz at tt and 1977 MHz at ff_cold, against 1109 and 1349 MHz. With the lower degeneration the operating point at V_C = vdd has XMck pulling nc almost to ground, where XMn1 conducts backwards into the NMOS tail, so XMn2 sinks more than the tail's own current from pbias and XMp4 at its full gate drive only just matches it. The divide check of the tuning bench still gave 0 counts at the three corners. At 0.6 kOhm the ceiling holds 13.1 uA a unit at tt, 14.6 uA at ff_cold and 13.5 uA at ss_hot. These ceiling figures come from the converter deck at band 7 with V_C at vdd, and the 32-unit figures from the deck and cell of commit 3606324.

## Results

Every figure below comes from the schematic (kit models, estimated wire loads, no layout extracted), on 2026-12-23, with the cells as they are now. The figures of the 32-unit cells come from the cell of commit 3606324, given to the same commands by `HQ_EXTRACTED` pointing at a folder that holds that cell as `hq_vi.spice`. Their supply current was read with the converter deck as it is now, which reads the converter's supply whatever its master, and their other converter figures with the deck of that commit.

The local loop with every pbias load is in "hq_vi: local loop bandwidth with every pbias load", section "With the 80-unit master". It stays above 70 MHz at ss_hot across the V_C window.

The tuning rows, from `build/venv/bin/python benches/tuning.py --corner CORNER --folder build/runs/NAME`:

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| tuning_low_mhz (MHz) | 254.50 | 233.65 | 284.37 | 400 at most |
| tuning_high_mhz (MHz) | 807.50 | 656.35 | 976.57 | 600 at least |
| band_overlap_pct (%) | 91.0 | 89.8 | 92.0 | 10 at least |
| divide_error_counts (counts) | 0 | 0 | 0 | 0 |
| ceiling_mhz (MHz) | 1143.9 | 922.1 | 1346.6 | |

With the 32-unit cells the ring runs at 1109.0 MHz at tt and 1349.4 MHz at ff_cold in band 7 with V_C at vdd (`benches/block.py hq_cco --param band=7 --param vc=VDD`). At V_C = 0 each master unit carries 0.167 uA at tt, 0.109 uA at ss_hot and 0.242 uA at ff_cold (I_X over 80 from the converter deck), as with 32 units.

The converter's own supply current, read by the deck's meter on hq_vi's vdd at tt, is 679.1 uA (0.815 mW) at band 6 and V_C = 0.634 V, where the ring runs at 600 MHz, and 707.3 uA (0.849 mW) at band 7 and 0.573 V, where the estimate puts N = 12. The 32-unit cells drew 456.6 uA (0.548 mW) at band 6 and 0.629 V. The master alone carries 415 uA of it. The converter is over its share of 0.6 mW in the power budget by 0.22 to 0.25 mW. The whole IP draws 4.378 mA (5.254 mW) from the core supply at N = 12 in band 7 at tt, every block on transistors, from the power run of `build/venv/bin/python benches/loop.py --corner tt --no-model --jobs 3 --folder build/runs/NAME`, inside the 6.5 mW of the budget.

The ring source's headroom does not change, because the ring's current at 600 MHz does not. From `build/venv/bin/python benches/block.py hq_cco --corner CORNER --param band=6 --param vc=V`, with V the V_C of 600 MHz in band 6 from each corner's fit:

| Corner | V_C, 32-unit cells | vr, 32-unit cells | V_C now | vr now | Source drain-source voltage now |
|---|---|---|---|---|---|
| tt | 0.6294 V | 0.7649 V | 0.6343 V | 0.7649 V | 0.435 V |
| ss_hot | 0.7622 V | 0.8286 V | 0.7655 V | 0.8287 V | 0.311 V |
| ff_cold | 0.5350 V | 0.7053 V | 0.5413 V | 0.7052 V | 0.555 V |

vr here is the mean over 10 ns of the running ring in the deck. The unit (w = 2 um, l = 0.5 um) of the master, the ring source and the noise deck's probe is unchanged.

## Not run

The turn-off timing with the heavier pbias load (80 master units, XMdis unchanged), mismatch of the new mirrors and the crossed corners were not run.
