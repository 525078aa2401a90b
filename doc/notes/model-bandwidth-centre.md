# Model: where the loop bandwidth sits

The closed-loop bandwidth must lie between 2.5 and 5 MHz at N = 8 and N = 12 at every corner. Finding D6 of the design review asks for the loop to be recentred if the model puts any corner below 3 MHz or above 4.5 MHz, which keeps about a fifth of the window free on either side for the spread of the transistors against the model. The knobs are the pump ratio (hq_cp), the capacitors (hq_lf) and R_LP (hq_vi).

## Result

The figures below come from the model bench (`signoff sim signoff/hadal_quad.toml model --corner tt,ss_hot,ff_cold -j 1`, which runs `benches/model.py`), started 2026-12-21 00:00, with the model fitted to the schematic block decks of each corner. Runs of each corner on its own from 2026-12-20 22:56 gave the same figures. Each bandwidth is the -3 dB frequency of the sampled closed loop at the band that the band search picks, with the V_C that gives the target in that band. The converter pole is the ring's lag behind V_C (model-transistor agreement note).

| Corner | N = 8: band, -3 dB, crossover, phase margin | N = 12: band, -3 dB, crossover, phase margin | N = 8, lowest and highest reaching band | N = 12, lowest and highest reaching band | Cold start, worst N |
|---|---|---|---|---|---|
| tt | 0, 3.474 MHz, 2.213 MHz, 64.9 deg | 6, 3.518 MHz, 2.309 MHz, 65.3 deg | 0: 3.474 MHz, 5: 3.641 MHz | 2: 3.375 MHz, 7: 3.713 MHz | 9.06 us |
| ss_hot | 2, 3.338 MHz, 2.100 MHz, 64.3 deg | 7, 3.520 MHz, 2.264 MHz, 65.0 deg | 0: 3.239 MHz, 7: 3.790 MHz | 6: 3.361 MHz, 7: 3.520 MHz | 8.46 us |
| ff_cold | 0, 3.632 MHz, 2.355 MHz, 65.5 deg | 3, 3.595 MHz, 2.362 MHz, 65.5 deg | 0: 3.632 MHz, 4: 3.522 MHz | 0: 3.479 MHz, 7: 3.795 MHz | 9.04 us |

Every figure lies between 3.2 and 3.8 MHz, inside the 3 to 4.5 MHz band of finding D6, so the loop was not recentred, and hq_cp, hq_lf and R_LP are as they were. The phase margin stays at 64 to 66 degrees, and the closed loop runs at about 1.5 times the crossover, as expected with the sampling delay. At N = 10 the same fits give 3.535 MHz at tt (band 3), 3.550 MHz at ss_hot (band 6) and 3.619 MHz at ff_cold (band 0).

Two things hold the bandwidth steady. R_LP follows the band with R_b, so its product with the pump current moves little from band to band. The node vc also carries the converter's input filter, the pump's switches and the wire next to the ripple capacitor, so C_main is about 26 times the capacitance at vc rather than 30 (hq_lf results note). The fit takes the capacitance at vc as measured, so the figures above include it.

## The transistor loop

The loop bench's step fits put the transistor loop at 2.4 to 2.8 MHz, which suggested that it sits at the 2.5 MHz floor. Those are figures of a second-order fit, which reads this loop 7 to 14 % below its -3 dB frequency, on records that start with a frequency error as well as the phase step. With that error removed, the model follows the transistors within 8 % of step-fit bandwidth and 6 % of the step at every edge, so the figures above stand for the transistor loop (model-transistor agreement note).

Taking the converter pole from the ring's lag (80 MHz at tt, 57 MHz at ss_hot, 108 MHz at ff_cold) in place of the pbias pole raises the -3 dB frequency by 0.6 to 1.4 % on the same fitted parameters (the `--compare` runs of the agreement note, with and without `--converter-pole`).

## Held V_C step

When the reference stops in lock, DN stays on from the next fb edge until pump_en falls. The model bench locks the model at the searched band, stops the reference and reports the V_C step that remains, the larger of N = 8 and N = 12.

| Corner | pump_en cut at fb's falling edge (fast path) | pump_en cut at the third fb edge (watchdog) |
|---|---|---|
| tt | -6.8 mV | -26.4 mV |
| ss_hot | -6.7 mV | -25.7 mV |
| ff_cold | -7.1 mV | -27.5 mV |
