# Model: where the loop bandwidth sits

The closed-loop bandwidth must lie between 2.5 and 5 MHz at N = 8 and N = 12 at every corner. Finding D6 of the design review asks for the loop to be recentred if the model puts any corner below 3 MHz or above 4.5 MHz, which keeps about a fifth of the window free on either side for the spread of the transistors against the model. The knobs are the pump ratio (hq_cp), the capacitors (hq_lf) and R_LP (hq_vi).

## Result

The figures below come from the model bench (`signoff sim signoff/hadal_quad.toml model --corner CORNER`, which runs `benches/model.py`), on 2026-12-20, with the model fitted to the schematic block decks of each corner. Each bandwidth is the -3 dB frequency of the sampled closed loop at the band that the band search picks, with the V_C that gives the target in that band.

| Corner | N = 8: band, -3 dB, phase margin | N = 12: band, -3 dB, phase margin | Range over the bands that reach the target |
|---|---|---|---|
| tt | 0, 3.463 MHz, 65.5 deg | 6, 3.635 MHz, 65.8 deg | 3.383 to 3.706 MHz |
| ss_hot | 2, 3.307 MHz, 65.2 deg | 7, 3.508 MHz, 65.8 deg | 3.222 to 3.745 MHz |
| ff_cold | 0, 3.594 MHz, 66.0 deg | 3, 3.599 MHz, 65.9 deg | 3.480 to 3.785 MHz |

Every corner lies between 3 and 4.5 MHz, so the loop was not recentred, and hq_cp, hq_lf and R_LP are as they were. The closed loop runs at about 1.5 times the crossover, as the architecture expects with the sampling delay.

Two things hold the bandwidth steady. R_LP follows the band with R_b, so its product with the pump current moves little from band to band. The node vc also carries the converter's input filter, the pump's switches and the wire next to the ripple capacitor, so C_main is about 26 times the capacitance at vc rather than 30 (hq_lf results note). The fit takes the capacitance at vc as measured, so the figures above include it.

## Open point

The model's figure at typical is somewhat above the fitted bandwidths of the phase-step runs on transistors that finding D6 quotes. The loop bench compares the model with the transistors on the same phase step (row model_agreement), and that comparison decides whether the model or the loop must move.
