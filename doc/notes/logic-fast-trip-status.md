# Control logic: a fast band read as a lost reference

A band that runs fast in lock, with V_C at its rail, lets fb gain on the reference by a fraction of a degree each period. Once fb leads by more than half a period, dn is still high at the falling edge of fb and the watchdog's fast path trips, before the count windows have seen an error. Every trip set ref_lost, so with the reference present throughout STATUS read ref_lost = 1 and lock_lost = 0 (band_fast_locked, ss_hot set, band 7 raised to 1.02 of 600 MHz). The control-logic document said that this trip cannot happen in lock.

## Run on the logic as it was

band_fast_locked and band_fast_bottom (tt set, N = 8, band 0 raised to 1.02) were changed to expect lock_lost = 1 and ref_lost = 0 at their end, and the new cases at 1.005 expect the same. The ref_stop cases and missing_edge_in_lock are unchanged. On a copy of commit dc781eb, `build/venv/bin/python benches/logic.py --folder /tmp/hqx/run_before` on 2026-12-23 (09:16 UTC) gave `failures = 7` of 107. band_fast_locked and band_fast_bottom failed only on `lock_lost 0 ref_lost 1 at the end`, and band_fast_locked_1.005 and band_fast_bottom_1.005 failed on the same line beside the faults of the note "Control logic: a band half a percent short relocked for ever".

## Cause

At the trip a missing reference edge and a fast band look the same to the logic. Either way the fb domain sees one fb edge more than reference edges, with the same counts and the same beat, because the beat, the window boundary and the lock point all sit at 0 or 180 degrees of the reference. A missing edge has to read as ref_lost (case missing_edge_in_lock), so no rule taken at the trip can read the fast band as lock_lost.

## Fix

The two are told apart after the trip, by what the reference and the loop do next.

* Once the handshake is over, the reference domain closes the count window that spans the trip and reads its gap flag. A stale beat in it means that the reference stopped for three fb edges or more, and ref_lost is set as before.
* Otherwise the relock in the held band probes the band. The fast path is armed again from cycle 4 to cycle 23 of the relock's first window. A fast band leaves fb more than half a period ahead, so dn is still high at fb's falling edge and the fast path trips again: lock_lost is set and the band has failed on the fast side, which leads to a search. After a missing edge the loop is back in phase, the probe passes, and ref_lost is set at the end of the window.

The probe starts four cycles in, because the first fb edge after the pump restarts can hold dn high for a whole period. A run of missing_edge_in_lock with dn watched showed that edge as one period of dn high at the start of the relock, because fb lags the reference by up to 4 ps in lock (tt set, N = 8), and the pump is enabled just after the reference edge. The probe's arm reaches the fb domain through the synchroniser that armed the fast path before, now fed from a flop of its own. The span count adds about 0.13 us to every relock after a trip. The document "Control logic" (sections "Registers", "Reference loss" and "Clock-domain crossings") and the datasheet's register table and section "Relock" now give both causes of a trip.

After the fix, `build/venv/bin/python benches/logic.py --folder build/logic/helper_after` on 2026-12-23 (09:16 UTC) gave `failures = 0` of 107. band_fast_locked and band_fast_bottom tripped 0.54 and 0.52 us after the step and set lock_lost 0.71 and 0.69 us after the trip, with ref_lost clear. Band 6 then locked 8.84 us after the step, and band 0 ended in cal_fail at 6.52 us. Both ended sooner than with a relock and a later failure, which took 13.56 and 11.24 us. missing_edge_in_lock relocked in 3.44 us (3.32 us before) and read ref_lost = 1. All 48 ref_stop cases read ref_lost = 1 with no search, and their relock came 2.96 to 3.66 us after the return (2.84 to 3.52 us before).

The planted fault `tests/faults/logic_fast_path_cut.patch` had its hunks moved to the new line numbers, with its text unchanged. Applied with `patch -p1` to a copy of the changed logic, the bench gave `failures = 3` of 107: missing_edge_in_lock, band_fast_locked and band_fast_locked_1.005.
