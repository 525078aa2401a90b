# Control logic: after a lock failure the search returned the band that had failed

With the tt set at N = 12 and band 6 clipped 2 % short of 600 MHz (case band_short_locked), lock failed in band 6 and the search that followed picked band 6 again, because its count at V_mid (31.0) was still the closest to M. The rule of finding D10 then set cal_fail, although band 7 reaches 600 MHz. A recalibration repeated the same verdict.

## Run on the logic as it was

The band_short cases were changed first to require lock in the neighbour band, and band_fast_locked and band_fast_bottom were added. They were run on the unchanged RTL with `signoff sim signoff/hadal_quad.toml logic` on 2026-12-21 (15:14 UTC), `failures = 9` of 102 cases:

| Case | Lines that failed |
|---|---|
| band_short_locked | lock in the neighbour band 7, bands tried [6] (cal_fail 11.64 us after the clip) |
| band_short_relocking | lock in the neighbour band 7, bands tried [6] (cal_fail 10.29 us after the clip) |
| band_fast_locked | lock in the neighbour band 6, bands tried [7] (ss_hot set, N = 12, band 7 raised 2 % above 600 MHz, cal_fail 10.28 us after the step) |
| bands_short_locked | band 7 tried before cal_fail |

bands_short_locked (bands 6 and 7 both clipped) failed only through that last check, which asked for an acquisition in band 7. The search had in fact counted band 7 at its far end, found it short of M + 1, and set cal_fail by the far-end rule, which is the verdict the new rule also gives. The check was widened to accept a far-end count of the neighbour as its try, and the case passes on the changed RTL with the same cal_fail at 12.68 us. It is not counted as a case of this fault. band_fast_bottom (band 0 at N = 8, no band below it) passed before and after.

## Cause

The lock-failure branch kept only the failed band, and the search's verdict on a repeat of it was cal_fail. Nothing recorded on which side the band had missed, so no other band could be tried.

## Fix

During an acquisition each window adds +1 to a small sum if it read over M and -1 if it read short. When lock fails, the band is recorded with the side of the miss (a negative sum marks it too slow). If the search then returns that band, the neighbour on that side is acquired in its place. If there is none (band 7 too slow, band 0 too fast), cal_fail is set. Any band acquired after a lock failure gets no further try until it locks, so a second failure ends in FAILED and the sequence always ends. The rules are in the document "Control logic" (section "Lock failure").

After the fix the same command on 2026-12-21 (15:24 UTC) gave `failures = 0` of 102 cases: band_short_locked and band_short_relocking locked in band 7 14.30 and 12.95 us after the clip, band_fast_locked locked in band 6 13.60 us after the step, and bands_short_locked set cal_fail after the far-end count of band 7. The cases are in the logic bench (`benches/logic.py`, scenario `band_short`).
