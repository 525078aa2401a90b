Control logic
=============

The control logic (``rtl/``, top ``hq_ctrl``, SystemVerilog) is not written yet. This page holds the rules it must follow, so that its bench can check them. The logic is clocked by the reference, except for a frequency counter and a reference watchdog clocked by fb.

Start-up and band search
------------------------

After reset the sequencer enables the converter (bias_en) and waits 16 reference cycles. It forces V_C to V_mid with the pump off and runs a binary band search of three steps, then counts the chosen band a fourth time, because three binary steps never count band 0. Each count waits 16 cycles and then counts fb edges over a window of M = 32 reference cycles. The search keeps the band whose count at V_mid is closest to M. If the chosen band is band 7 and counts short, or band 0 and counts over, it is counted again with V_C forced to the far end of its window (vc_force 3 or 2). Calibration fails only if the target is still out of reach: cal_fail is set, the pump stays off and the gates stay closed.

Frequency counter
-----------------

The counter runs on fb. Its window opens and closes by a toggle that is launched on the falling edge of ref and synchronised into the fb domain. The falling edge is half a reference period away from the lock point, where ref and fb rise together, so a window boundary never lands within the jitter of an fb edge. The count is read once it is stable.

Lock and loss of lock
---------------------

After the search the sequencer releases vc_force and enables the pump. pump_en low also holds the PFD's latches cleared (hq_pfd), so every enabling of the pump, after the search or after a watchdog trip, starts from a cleared PFD. Lock is declared after four consecutive windows with a count of exactly M, and the gates then open in the order 0, 90, 180, 270.

* The count error (count minus M) is accumulated over contiguous windows. When the magnitude of the sum exceeds one count, locked is cleared and lock_lost is set. A single window off by more than one count does the same. A steady error of up to 3 % of frequency, which keeps every single window within one count of M, is caught this way.
* A recalibration starts after four bad windows in a row, and whenever lock has been absent for eight windows while the reference is present. The second rule ends a relock that can never succeed in the held band.
* A new N written while running starts a recalibration: gates closed in order, pump off, search at the new N, relock.

Reference loss
--------------

The reference domain toggles a flag on each falling edge of ref. A watchdog clocked by fb trips when that flag has not changed across three fb edges. The watchdog is armed whenever pump_en is high. A trip drops pump_en and gate_en, holds the band and V_C, and sets ref_lost, which stays set until the reference domain has taken it.

While locked, a faster path trips when the PFD's dn is still high at fb's falling edge, which cannot happen in lock. This path is a watchdog trip in every respect: it drops pump_en and gate_en and sets ref_lost, so the reference domain always relocks and reopens the gates. A fast path that only dropped pump_en would disarm the watchdog and leave the outputs running free with locked still set.

When reference edges return, the sequencer relocks from the held band without a search and reopens the gates once locked.

Shut-down
---------

On reset or when bias_en falls, gate_en falls with it. hq_vi keeps the ring running for about 50 ns (bias_dly) so that every gate closes cleanly before the ring stops. The gates start closed at power-up.
