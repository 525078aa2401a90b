# hq_vi: local loop bandwidth with every pbias load

The converter's local loop runs from pbias through the master to vr and back through the amplifier. pbias is its dominant pole, so the loop's bandwidth falls as mirrors are added on pbias. The figure that the phase-locked loop sees is the -3 dB frequency of the V_C to I_X transfer, and it must stay at 70 MHz or more across the bands and the V_C window at every corner.

Every figure below comes from the schematic (kit models, estimated wire loads, no layout extracted) through the deck `benches/blocks/hq_vi.sp`, run on 2026-12-20. The deck puts on pbias every block that hq_core puts there: hq_cco (82 units), hq_cp (8 units) and hq_phase_gen (4 units, the converter tails' own bias line in hq_dts_bias), with the divider on divclk and 10 fF of wire on each net between blocks. I_X is read as eight times the current of one master unit whose drain sits at V_C. One point is `python3 benches/block.py hq_vi --corner CORNER --param band=B --param vc=V`, and the grids below were run through `hq.tuning.converter_transfer`, which uses the same deck.

## What was seen

With the real loads in place of the 100 units of the earlier testbench, the V_C to I_X bandwidth at ss_hot fell to 58.3 MHz (band 7, V_C = 0.35 V) and 65.2 MHz (band 7, vdd - 0.35 V), under the 70 MHz floor. Band 0 and band 3 stayed above 74 MHz.

## Cause

Two things set band 7 lowest. The master runs at the highest current there, so its gain into R_b is lowest. The input filter (12.9 kOhm and 75 fF, about 150 MHz) was placed to cancel the vr zero of band 0 (about 200 MHz), but the band 7 zero lies near 380 MHz, so in band 7 the filter pole stays in the transfer uncancelled.

## Attempts and fix

| Change from the design before | Lowest -3 dB at ss_hot (MHz) |
|---|---|
| none | 58.3 |
| tails raised from 1.5 I_X and I_X/2 to 2 I_X and I_X | 58.4 |
| degeneration of both pairs halved to 1.6 kOhm | 77.2 |
| degeneration halved and the filter capacitor cut to 50 fF, with the ceiling on I_X | 91.7 |
| the same, after hq_phase_gen gained its bias line on pbias (design now) | 89.4 |

Raising the tails did nothing, because the PMOS tail is itself a mirror on pbias. The degeneration now gives way to the pair's own transconductance at a higher current, and the filter corner sits near 250 MHz, between the two vr zeros. The ceiling on I_X (see "hq_vi: ceiling on I_X near the top of V_C") adds four units on pbias, and so does the bias line of the converter tails. The first four rows were run before that bias line existed, when hq_phase_gen put nothing on pbias.

## Results

| Corner | Band 0 (MHz) | Band 3 (MHz) | Band 7 (MHz) | Largest peaking (dB) |
|---|---|---|---|---|
| tt | 174.6 to 274.1 | 160.7 to 262.1 | 123.5 to 198.7 | 1.9 (band 0, 0.65 V) |
| ss_hot | 127.0 to 188.4 | 114.7 to 175.1 | 89.4 to 127.7 | 0.9 (band 0, 0.65 V) |
| ff_cold | 230.4 to 366.3 | 217.5 to 357.4 | 167.8 to 288.0 | 2.9 (band 0, 0.65 V) |

Each range covers V_C = 0.35, 0.45, 0.55, 0.65, 0.75 V and vdd - 0.35 V. The lowest point at every corner is band 7 at one end of the window. The peaking is the band 0 vr zero, which the filter no longer cancels. It lies near 300 MHz, far above the phase-locked loop's few megahertz, so it was accepted.

## With the drawn ring

With the extracted ring in place of its schematic, the lowest -3 dB frequency at ss_hot is 94.2 MHz (band 7 at vdd - 0.35 V), from `HQ_EXTRACTED=build/extracted python3 benches/tuning.py --corner ss_hot --transfer` on 2026-12-21, and 94.3 MHz from the same command on the deck as it now stands, which holds the phase generator in its clear and starts the ring at its one DC point ("hq_vi: operating point of the converter deck"). The table is in "hq_cco: extracted ring against its schematic".

## With the 80-unit master

The figures above are those of the 8-unit master. With the 80-unit master ("hq_vi: noise of the converter") the deck loads pbias with 164 ring units, 80 master units and the rest, and reads I_X as 80 times its probe. `build/venv/bin/python benches/tuning.py --corner CORNER --transfer --folder build/runs/NAME` on 2026-12-23 gives, on the schematic, over the same grid:

| Corner | Band 0 (MHz) | Band 3 (MHz) | Band 7 (MHz) | Largest peaking (dB) |
|---|---|---|---|---|
| tt | 150.9 to 289.6 | 140.2 to 276.2 | 117.2 to 224.4 | 1.23 (band 0, 0.55 V) |
| ss_hot | 104.5 to 186.5 | 97.2 to 174.8 | 83.7 to 137.3 | 0.39 (band 0, 0.55 V) |
| ff_cold | 209.1 to 409.3 | 196.6 to 408.9 | 161.7 to 345.6 | 2.25 (band 0, 0.65 V) |

The lowest point at each corner is band 7 at 0.35 V. The deck and cell of commit 3606324 (the cell given through `HQ_EXTRACTED`, with the 32-unit master) gave 83.5 MHz there at ss_hot and 73.0 MHz at 0.79 V, where the design now gives 87.4 MHz. At V_C = 0.85 V, above the ss_hot window, `build/venv/bin/python benches/block.py hq_vi --corner ss_hot --param band=B --param vc=0.85` gives 92.7, 82.1 and 64.7 MHz for bands 0, 3 and 7, where the 32-unit cells gave 57.0 MHz in band 7. The peaking rose because the input filter no longer rolls off the transfer above 250 MHz. It lies at several hundred megahertz, far above the loop's few megahertz.
