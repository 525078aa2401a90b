# Logic bench: recalibration between two bands

The case recal_and_override of the logic bench locks from a cold start, writes CTRL.recal, and checks that the search runs again and the loop relocks. It also checked that the search found the same band as before. That check failed once the parameter sets in `tests/cases/` were fitted on the drawn ring (`python3 benches/logic.py`, 2026-12-21): at tt with N = 10 the cold start found band 4 and the recalibration found band 3, and every other check of the case passed.

## Cause

At V_mid the drawn ring's tt set gives 30.72 counts in band 3 and 32.58 in band 4 over one window (M = 32). A window reads either count one high or one low depending on where the fb edges fall, so 31 and 33 are a tie, which the search resolves to the lower band, while 31 and 32 give band 4. Both bands cover 500 MHz with about 90 % overlap, and the loop locked in each of them. The rule in the document "Control logic" (section on the band search) asks only for the band closest to M by count, so the case asked for more than the logic promises.

## Fix

The case now checks that the band found after the recalibration is one the search can pick. Its expected count at V_mid, from the parameter set, must lie within one count of the best band's. It prints both bands and their expected counts. The stimulus of the case is unchanged. `signoff sim signoff/hadal_quad.toml logic` then gave 0 failures of 49 cases (2026-12-21 07:08), with the line "recal found band 3, band 4 before (30.72 and 32.58 counts at V_mid)".
