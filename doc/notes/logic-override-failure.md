# Control logic: a band override that cannot lock ran for ever

With band_override set, an acquisition that failed went to CLOSE, and the close went straight back to the override band and a new acquisition. Neither FAILED nor any STATUS bit was ever reached, so a band override out of reach left the loop hunting with STATUS at 0.

## Run on the logic as it was

The cases were written first and run on the unchanged RTL with `signoff sim signoff/hadal_quad.toml logic` on 2026-12-21 (15:14 UTC), `failures = 9` of 102 cases. In both, the loop was locked at N = 10 with the tt set in band 4. The band above (override_short_2_counts) had its table clipped two counts short of 500 MHz over its whole V_C range, or the band below (override_fast_2_counts) had it raised two counts over. BAND was then set to that band and CTRL to 0x07. Both failed with the same lines:

| Case | Lines that failed |
|---|---|
| override_short_2_counts | cal_fail none after the override; state ACQUIRE pump_en 1 2 us later; STATUS reads 0x00 |
| override_fast_2_counts | cal_fail none after the override; state ACQUIRE pump_en 1 2 us later; STATUS reads 0x00 |

## Cause

The lock-failure branch of ACQUIRE always started a recalibration. The close reads band_override, which was still set, so it chose the override band again. No counter limits how often that can repeat.

## Fix

A lock failure while the sequencer runs an override (kind OVERRIDE) now goes to FAILED, which sets STATUS.cal_fail, turns the pump off and holds V_C at V_mid. A recalibration leaves FAILED, either with band_override cleared (a search) or with another BAND value. The rule is in the document "Control logic" (sections "Start-up and band search" and "Lock failure").

After the fix the same command on 2026-12-21 (15:24 UTC) gave `failures = 0` of 102 cases. cal_fail came 3.12 and 3.10 us after the override, STATUS read 0x02, the gates never opened, and an override in band 4 then locked after 3.76 us. The cases are in the logic bench (`benches/logic.py`, scenario `override_out_of_reach`).
