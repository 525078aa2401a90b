# Control logic: a band half a percent short relocked for ever

With the tt set at N = 12 and band 5, the band in use, clipped at 0.995 of 600 MHz in lock (case band_short_locked_0.995), each count window reads about 31.84. Four exact windows still come between the 31s, so the logic declared lock, lost it on the second 31, relocked in the same band with every counter cleared and declared lock again. The gates reopened every 8 us on a clock 0.5 % low with V_C at the rail, with no search and no cal_fail. The bench's band cases clip at 0.98 and 1.02, where a window reads 31 or 33 often enough to end the acquisition, so they never showed it.

## Run on the logic as it was

The five band cases were added at 0.995 and 1.005 beside those at 0.98 and 1.02, which stay as they were. Each must end in lock in the neighbour band, or in cal_fail where there is none, within 60 us of the change, with no more than one relock in a band after its first loss of lock. The bench was run on a copy of commit dc781eb with the new cases in place, `build/venv/bin/python benches/logic.py --folder /tmp/hqx/run_before` on 2026-12-23 (09:16 UTC): `failures = 7` of 107 cases. Five of them are this fault, and the other two are the status fault of the note "Control logic: a fast band read as a lost reference".

| Case | What happened in the 60 us after the change |
|---|---|
| band_short_locked_0.995 | band 5 lost lock 7 times (first at 6.66 us), relocked after each, no search |
| band_short_relocking_0.995 | band 5 relocked from the reference gap, then lost lock 7 times from 11.03 us, no search |
| bands_short_locked_0.995 | as band_short_locked_0.995, band 6 never tried, no cal_fail |
| band_fast_locked_1.005 | ss_hot set, band 7 at 1.005: the fast path tripped 15 times, every 4 us from 1.76 us, each followed by a relock and ref_lost, no search |
| band_fast_bottom_1.005 | band 0 at 1.005 with N = 8: as band_fast_locked_1.005 from 1.56 us, no cal_fail |

## Cause

A loss of lock always relocked in the held band and cleared every counter, so only an acquisition that ran out of windows could end a band. A band a fraction of a count short reaches four exact windows well within the eight that the acquisition allows, so it never failed.

## Fix

A second loss of lock in a band before a new search is a lock failure of that band, with its side taken from the sign of the summed count error. The failure then takes the path of an acquisition that failed: a search, the neighbour band on the side of the miss in place of the failed band, or cal_fail where there is no neighbour. A fast band loses lock through the fast path rather than the count windows, and the relock's probe that tells it from a missing reference edge fails it at once (note "Control logic: a fast band read as a lost reference").

bands_short_locked_0.995, with bands 5, 6 and 7 all clipped, showed that this alone was not enough. Band 6 locked as the neighbour, and that lock cleared the record of the failure, so after band 6 failed the search returned band 5, and the two bands took turns without end. The case run for 300 us on the logic with the second-loss rule alone acquired bands 5 and 6 in turn seven times each, with no cal_fail. The record of a lock failure now stands until a calibration that you start (reset, CTRL.enable, CTRL.recal or a new N), so a band tried after a failure gets no further try even once it has locked, and its failure ends in cal_fail. The rules are in the document "Control logic" (sections "Lock and loss of lock" and "Lock failure").

After the fix, `build/venv/bin/python benches/logic.py --folder build/logic/helper_after` on 2026-12-23 (09:16 UTC) gave `failures = 0` of 107 cases and `unknown_outputs = 0`.

| Case | Losses of lock in the band | Relocks after the first | End |
|---|---|---|---|
| band_short_locked_0.995 | 2 (6.66, 14.34 us) | 1 | lock in band 6, 21.34 us after the clip |
| band_short_relocking_0.995 | 2 (11.15, 18.83 us) | 1 | lock in band 6, 25.83 us after the clip |
| bands_short_locked_0.995 | band 5: 2, band 6: 2 (29.00, 37.32 us) | 1 each | cal_fail 37.32 us after the clip |
| band_fast_locked_1.005 | 1 (1.76 us) | 0 | lock in band 6, 9.50 us after the step |
| band_fast_bottom_1.005 | 1 (1.56 us) | 0 | cal_fail 7.60 us after the step |

The cases at 0.98 and 1.02 kept their ends. band_short_locked and band_short_relocking locked in band 6 14.26 and 13.67 us after the clip, bands_short_locked set cal_fail at 16.88 us, and the fast cases are given in the other note. The slow bands still lose lock twice, because the first loss relocks in the held band as the plan asks, and only the second can be told from a passing disturbance. The cases are in the logic bench (`benches/logic.py`, scenario `band_short`).
