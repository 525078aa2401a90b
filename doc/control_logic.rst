Control logic
=============

hq_ctrl (``rtl/``, SystemVerilog) starts the loop, picks the band, watches lock and the reference, and holds the registers. In the fractional-N mode it also chooses the divider's modulus each reference period and drives the DTC on the reference path (see "Fractional-N mode"). Almost all of it runs on the reference. A frequency counter and a reference watchdog run on fb, because a 50 MHz clock cannot sample another 50 MHz clock. Every register in both domains has an asynchronous reset, released through a reset synchroniser of its own domain, so the fb domain is defined at reset even when fb is not running. The logic has no latches and no combinational loops.

The reference input is named ``ref_clk``, because ``ref`` is a keyword in SystemVerilog.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Port
     - Direction
     - Meaning
   * - ref_clk
     - in
     - reference, 50 MHz; clocks the sequencer and the register port
   * - fb
     - in
     - divider output; clocks the frequency counter and the watchdog
   * - dn
     - in
     - the PFD's down pulse, sampled by the watchdog's fast path
   * - bb
     - in
     - bang-bang sample of fb at the delayed reference's rising edge, 1 when fb rose first; sampled on the falling edge of ref_clk
   * - rst_n
     - in
     - asynchronous reset, active low
   * - addr[3:0], wdata[7:0], we
     - in
     - register port, sampled on the rising edge of ref_clk
   * - rdata[7:0]
     - out
     - register read data, decoded from addr without a clock
   * - band[2:0]
     - out
     - band code of hq_vi, band 7 is the fastest
   * - div[2:0]
     - out
     - S = N - 8 for the divider; in the fractional-N mode N or N + 1, changed on the rising edge of ref_clk
   * - dtc[7:0]
     - out
     - DTC code, changed on the falling edge of ref_clk; IDLE_CODE (0) in integer mode and while the pump is off
   * - bias_en
     - out
     - converter on
   * - vc_force[1:0]
     - out
     - 0 releases V_C, 1 forces V_mid, 2 the low window end (0.35 V), 3 the high end (vdd - 0.35 V)
   * - pump_en
     - out
     - charge pump on; low tri-states the pump and clears the PFD
   * - gate_en
     - out
     - enable of the output gates

Registers
---------

The register port is synchronous to ref_clk. A write is taken on the rising edge while ``we`` is high. Writes are taken from the third reference cycle after rst_n is released, because the reference domain leaves reset through a two-flop synchroniser. Writes to addresses 6 to 15 are ignored, and addresses 7 to 15 read 0.

(D12) A write that starts a recalibration (a new N, CTRL with recal set, a change of frac_en, or a new F while frac_en is set) always takes effect, whatever cycle it lands on. div and band_override are taken on the last cycle of the bias wait and of the close. A write on that very cycle keeps its request, so the calibration goes once more through the close and runs with the new value, which costs three reference cycles.

.. list-table::
   :header-rows: 1
   :widths: 10 10 12 8 60

   * - Address
     - Register
     - Field
     - Reset
     - Behaviour
   * - 0
     - CTRL
     - bit 0 enable
     - 1
     - 0 turns the converter off and closes the gates, 1 starts the sequencer from the bias wait
   * -
     -
     - bit 1 recal
     - 0
     - writing 1 while enabled starts a recalibration; reads 0
   * -
     -
     - bit 2 band_override
     - 0
     - the next calibration skips the search and uses BAND
   * -
     -
     - bit 3 frac_en
     - 0
     - 1 selects the fractional-N mode. A change while enabled starts a recalibration. A CTRL write with frac_en set while N = 12 and F > 0 is refused as a whole: err is set and CTRL keeps its value
   * - 1
     - DIV
     - bits 7:0 N
     - 10
     - 8 to 12. Any other value (7, 13, 0, 255) is refused, sets STATUS.err and keeps the old N, and so is 12 while frac_en is set and F > 0. A valid N that differs from the one held starts a recalibration if the logic is enabled
   * - 2
     - BAND
     - bits 2:0
     - 0
     - write: override band. Read: the band in use
   * - 3
     - STATUS
     - bit 0 locked
     - 0
     - four exact windows seen, gates open. In the fractional-N mode near an integer N, set once the gain has been learned (see "Fractional-N mode")
   * -
     -
     - bit 1 cal_fail
     - 0
     - the sequencer is in FAILED: the target is out of reach, or lock failed in a band that gets no further try (see "Lock failure"). The pump stays off, V_C is forced to V_mid and the gates stay closed until a recalibration
   * -
     -
     - bit 2 ref_lost
     - 0
     - sticky, write 1 to clear. The reference stopped. Set when the watchdog found the beat stale, or when the relock after a fast-path trip held phase, which marks a missing reference edge (see "Reference loss")
   * -
     -
     - bit 3 lock_lost
     - 0
     - sticky, write 1 to clear. Lock was lost while the reference kept beating. Set by a count error while locked, or by a fast-path trip after which fb was still ahead of the reference
   * -
     -
     - bit 4 err
     - 0
     - sticky, write 1 to clear. A write to DIV, FRAC0, FRAC1 or CTRL was refused
   * - 4
     - FRAC0
     - bits 7:0 F[7:0]
     - 0
     - the fraction's low byte. A write while frac_en is set that would leave N = 12 with F > 0 is refused with err. A new F while frac_en is set and the logic is enabled starts a recalibration; with frac_en clear F is only stored
   * - 5
     - FRAC1
     - bits 7:0 F[15:8]
     - 0
     - the fraction's high byte, as FRAC0
   * - 6
     - DTC_GAIN
     - bits 7:0
     - 112
     - read only: the integer part of the DTC gain in codes per VCO period

Start-up and band search
------------------------

After reset the sequencer raises bias_en and vc_force = 1 (V_mid) together and waits 16 reference cycles. Forcing V_mid with the bias gives V_C 32 cycles to reach V_mid before the first window opens, because the force from 0 V takes up to 0.6 us at ss_hot ("hq_lf: forcing and discharge"). The pump stays off for the whole search.

Each count waits 16 cycles and then counts fb edges over a window of M = 32 reference cycles. The search is binary over three steps, starting at band 4, and keeps a bit while the band counts short of M. Three binary steps never count band 0, so the band they end on is counted a fourth time. The search then keeps whichever is closer to M: that fourth count or the count of the band above it, which the binary steps always took. On a tie the lower band is kept.

If the band kept is band 7 and counts short, or band 0 and counts over, it is counted again with V_C at the far end of its window (vc_force 3 or 2). The far-end count must clear M by one count: band 7 needs at least M + 1 and band 0 at most M - 1. Otherwise the target is out of reach, cal_fail is set, the pump stays off and the gates stay closed.

Two rules guard the verdict against counts that do not measure the band:

* (D9) The reference is checked during every count window. A count taken across a reference gap is discarded and repeated after a new 16-cycle wait, so cal_fail comes only from counts with the reference present throughout.
* (D10) The far-end recount needs the one count of margin given above.

With band_override set, the calibration forces V_mid for 16 cycles and goes straight to acquisition in the BAND value. (D13) If that band fails to lock, the sequencer stops in FAILED with cal_fail set and does not search. You leave FAILED with a recalibration, either with band_override cleared, which searches, or with another BAND value.

Frequency counter
-----------------

The counter runs on fb. The reference domain marks each window boundary by toggling a flag on the falling edge of ref_clk. The falling edge is half a reference period from the lock point, where ref and fb rise together, so a boundary never lands within the jitter of an fb edge. At each boundary the fb domain stores the count and a gap flag and echoes the boundary back. The reference domain reads the stored count once the echo has come through its synchroniser. If no echo arrives within 24 cycles, fb is taken as stopped and the count as 0.

Lock and loss of lock
---------------------

After the search the sequencer releases vc_force, enables the pump and counts back-to-back windows. pump_en low holds the PFD cleared (hq_pfd), so every enabling of the pump starts from a cleared PFD. Lock is declared after four consecutive windows with a count of exactly M. locked is then set and gate_en rises, and the gates open in the order 0, 90, 180, 270.

* While locked, the count error (count minus M) is summed over the windows since lock. When the sum reaches two counts, or a single window is off by more than one count, locked is cleared, lock_lost is set and the gates close. A steady error of up to 3 % of frequency keeps every window within one count of M, and is caught by the sum.
* (D23) The first loss of lock in a band relocks in the same band. A second loss in that band before a new search is a lock failure of the band. A band that tops out 0.5 % short of the target holds V_C at its rail and still counts exactly M in most windows, so without this rule it would lock, lose lock and lock again for as long as it ran, reopening the gates on a clock 0.5 % off every 8 us.
* Lock fails after four windows in a row off by more than one count, and after eight windows without lock while the reference is present. The second rule ends a relock that can never succeed in the held band. A relock from the held band after a reference gap takes 4.2 to 6.2 windows from the start of acquisition (see Results), so the eight-window rule leaves it a margin of at least 1.8 windows. What follows a lock failure is given below.
* A new N written while enabled, or CTRL.recal, starts a recalibration: gate_en falls, the pump is turned off in the same cycle, two cycles later the new N goes to the divider and the search starts.

Lock failure
------------

Lock fails in a band in three ways: an acquisition runs out of windows (four bad windows in a row, or eight without lock), the band loses lock for the second time since the last search (D23), or the probe of a relock after a fast-path trip finds fb still ahead of the reference (D24, see "Reference loss").

(D14) When lock fails, the sequencer notes the band and the side on which it missed. Each window of a failed acquisition counts +1 if it read over M and -1 if it read short. A negative sum marks the band as too slow, any other sum as too fast. A second loss of lock takes its side from the sign of the summed count error, and a failed probe marks the band as too fast. The sequencer then turns the pump off and searches again. If the search returns the band that failed, the neighbour band on the side of the miss is acquired in its place, the band above for a slow band and the band below for a fast one. If there is no band on that side (band 7 too slow, band 0 too fast), cal_fail is set instead.

A band acquired after a lock failure gets no further try, even once it has locked. If lock fails in it, at any time, the sequencer stops in FAILED with cal_fail set. The record is cleared only by a calibration that you start (reset, CTRL.enable, CTRL.recal or a new N). A record cleared at lock would let two adjacent bands that both miss the target by a fraction of a count take turns for ever, each locking, losing lock twice and handing over to the other (case ``bands_short_locked_0.995``).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Band in which lock fails
     - What follows
   * - the band of the first acquisition after a search, or the held band in a relock
     - a search; if it returns the failed band, the neighbour on the side of the miss, or FAILED if there is none
   * - a band acquired after a lock failure, before or after it has locked
     - FAILED
   * - the override band
     - FAILED

Reference loss
--------------

The reference domain advances a 3-bit Gray count (the beat) on each falling edge of ref_clk. The watchdog in the fb domain trips when the synchronised beat has not moved across three fb edges. A Gray count is used instead of a single toggle, so that fb running below half the reference frequency during a search cannot alias the beat. The watchdog is armed whenever the pump is on. The same detector flags a gap in every count window (D9), armed or not.

While locked, a faster path trips when dn is still high at the falling edge of fb, that is when fb leads the reference by more than half a period. dn is sampled on the falling edge and used on the next rising edge, which gives the sample half an fb period to settle. This path is a watchdog trip in every respect. A fast path that only dropped pump_en would disarm the watchdog and leave the outputs running free with locked still set.

The fast path trips for two causes. A missing reference edge (C1) puts fb a whole period ahead at once. A band that runs fast in lock with V_C at its rail lets fb gain on a reference that keeps beating, and the fast path trips once fb is more than half a period ahead, before the count windows see an error (at 0.5 % fast fb gains 1.8 degrees a period). At the trip the two look the same to the logic, because a missing reference edge and an extra fb edge give the same counts and the same beat, so they are told apart afterwards.

A trip drops pump_en and gate_en at once, without a reference edge, and holds the band and V_C. The trip stays set until the reference domain has taken it through a handshake. The reference domain clears locked and, once the handshake is over, closes the count window that spans the trip and reads its gap flag, which costs about six reference cycles. It then relocks from the held band without a search, and the gates reopen once the relock has seen four exact windows.

* If the beat went stale in that window, the reference stopped, and ref_lost is set.
* Otherwise the trip came from the fast path with the reference beating, and the relock probes the band. From cycle 4 to cycle 23 of the relock's first window the fast path is armed again. A band that runs fast leaves fb more than half a period ahead, so dn is still high at fb's falling edge and the fast path trips again. That is a lock failure of the band (too fast): lock_lost is set and a search follows (see "Lock failure"). If the relock reaches the end of its first window without a trip, the loop held phase, so the trip was a missing reference edge, and ref_lost is set.

The probe starts four cycles into the relock, because the first fb edge after the pump restarts can leave dn high for a whole period. It ends eight cycles before the window does, so that a trip it causes reaches the reference domain before the window's result. A trip outside acquisition and lock, which can only come while the end of the arming is still crossing into the fb domain, sets ref_lost at once. Note that STATUS.locked keeps its value while the reference is absent, because the reference domain does not run then. gate_en is low in that time.

Shut-down and reset
-------------------

On reset, or when CTRL.enable is cleared, bias_en and gate_en fall together. hq_vi keeps the ring running for about 50 ns (bias_dly), so that every gate closes cleanly before the ring stops. During reset band, bias_en, vc_force, pump_en, gate_en and dtc are low, so the gates start closed at power-up, and div is 2 (N = 10). Reset also puts the DTC gain back to 112 codes per VCO period and the dither generator to its seed.

Fractional-N mode
-----------------

With CTRL.frac_en set, the loop runs at N_frac = N + F / 2^16, with N from DIV and F from FRAC1 and FRAC0, anywhere from 8.0 to 12.0. Each reference period the logic picks N or N + 1 for the divider, and the DTC on the reference path delays the PFD's reference edge by the residue of that choice, so the PFD never sees the quantisation. The logic learns the DTC's gain in codes per VCO period from bb. ``hq/frac.py`` (class ``Accumulator``) is the bit-exact model of this part of the logic.

Writing a channel
~~~~~~~~~~~~~~~~~

Write DIV, FRAC0 and FRAC1, then CTRL with frac_en set. Each write that changes N, F or frac_en while the logic is enabled starts a recalibration, so the writes may come in any order that is not refused. A write is refused, with err set and the register kept, when it would leave frac_en set with N = 12 and F > 0:

* DIV = 12 while frac_en is set and F > 0;
* FRAC0 or FRAC1 that makes F > 0 while frac_en is set and N = 12;
* CTRL with bit 3 set while N = 12 and F > 0. None of that write's bits is taken.

To move from N_frac = 11.x to 12 in the mode, you write F = 0 first, and to move from 12 to 11.x, you write N first. With frac_en clear, F is stored at any N and changes nothing.

Accumulator and dither
~~~~~~~~~~~~~~~~~~~~~~

The accumulator updates once a reference period, on the falling edge of ref_clk. It adds its input (F, or the learning input below) and the dither to a 16-bit sum, and the carry picks N or N + 1, which div carries from the next rising edge. The dither is the output bit d of a 15-bit LFSR (x^15 + x^14 + 1, seed 0x2A5B at reset) and enters as d(k) - d(k-1), so its sum stays bounded and the mean ratio over the first 2^16 periods from a calibration start is exactly N_frac. With an input of 0 the dither is off, since d(k) - d(k-1) could otherwise borrow and ask for N - 1. Each calibration start (the last cycle of the bias wait or of the close) clears the sum and the dither's last bit, and takes N, F and frac_en, so a change of F never leaves a state that borrows.

The code for the next reference edge is min(floor(r g / 2^18), 255), where r is the 10-bit residue 1023 - (sum >> 6) and g the gain word (codes per VCO period with 8 fractional bits) as it stands before the update's own step. The sum used is the one from the update before, because hq_counter runs the fb period after its load on the modulus (see "Timing to the divider"). The DTC holds IDLE_CODE (0) in integer mode and whenever the pump is off, so the edge on which the pump turns on reaches the PFD as in integer mode, which the relock's probe needs (note "Control logic: the relock's probe missed a fast band in the fractional-N mode").

DTC gain
~~~~~~~~

The gain adapts by a sign-LMS on the top bit of the residue that delayed the last reference edge and bb, sampled on the same falling edge. It steps up when the two differ and down when they agree, within 0 to 65535. Both steps are formed from the gain register, and bb only picks one, because bb arrives up to 6 ns into the reference period. It adapts only while STATUS.locked's lock windows hold (the internal locked), no trip has reached the reference domain, and the accumulator's input lies between 2^13 and 2^16 - 2^13, where the residue moves fast enough for the loop not to follow it. It holds across relocks after a trip, across CTRL.recal and in integer mode. The gears restart only when a calibration starts with another N or F, or with the mode newly set.

Where F lies within 2^13 of an integer, a calibration start runs the accumulator on F + 2^13 (F below 2^13) or F - 2^13 (F from 2^16 - 2^13). On the 320th update of the gain there, the logic takes F and scales the gain by the ratio of the two N_frac, from the five constants in the table, in place of a step, and the gain then holds. STATUS.locked and gate_en wait another 128 reference periods, while the loop follows the step of 1/(8 N) in frequency. The note "Control logic: the DTC gain near an integer N" gives the cause and the figures.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Constant
     - Value
   * - gain at reset
     - 112 codes per VCO period (28672)
   * - gain steps, in 1/256 code
     - 256 for the first 128 updates, 64 up to update 256, then 16
   * - learning input
     - F + 8192 or F - 8192, for 320 updates, then 128 periods to settle
   * - gain scale on taking F
     - plus g x K(N) / 2^16 after learning above F, minus g x K(N + 1) / 2^16 after learning below it, with K(8 to 12) = 1024, 910, 819, 745, 683
   * - IDLE_CODE
     - 0

Timing to the divider
~~~~~~~~~~~~~~~~~~~~~

dtc changes on the falling edge, half a reference period before the edge it delays. div changes on the rising edge. hq_counter takes S while pclk is high in its last state, which begins on the pclk edge on which fb falls, and runs the fb period that starts at its next rising edge on it. The deck ``benches/blocks/hq_divider_switch.sp`` (schematic, tt) found a change of S up to 0.76 ns after fb's fall taken at 500 MHz and one 2.56 ns after it not, and at 425 MHz 3.10 ns after it not (note "Control logic: where hq_counter takes the modulus in the fractional-N mode"). fb is high for 4, 5 or 6 ring periods (S = 0, 1, and 2 or more). In lock, fb rises within one VCO period after ref_clk's rise (the DTC's delay), so the window in each reference period and the change of div lie as below, in ns from ref_clk's rise. The window opens up to 0.35 ns before fb's fall (the divider's delay from its clock to fb), and is taken to close 3.1 ns after it.

.. list-table::
   :header-rows: 1
   :widths: 16 14 20 20 30

   * - N_frac
     - S
     - fb high
     - window opens after
     - window of the period before closes by
   * - 8 to 9
     - 0, 1
     - 8.9 to 12.5 ns
     - 8.5 ns
     - -1.9 ns
   * - 9 to 10
     - 1, 2
     - 10.0 to 13.3 ns
     - 9.6 ns
     - -1.4 ns
   * - 10 to 11
     - 2, 3
     - 10.9 to 12.0 ns
     - 10.5 ns
     - -2.9 ns
   * - 11 to 12
     - 3, 4
     - 10.0 to 10.9 ns
     - 9.6 ns
     - -4.2 ns

div must therefore settle between 1.4 ns before and 8.5 ns after ref_clk's rise. The flow's constraints give it 6 ns (output delay 14 ns). At the ring's fastest in lock, 600 MHz, the margins are 9.6 ns after and 4.2 ns before the rise. Before the gain has converged, fb can move by up to one more VCO period each way. Then the window of the period before can close up to 0.9 ns after the rise at 9 to 10, so a modulus can be taken one period late once, which moves fb by one VCO period for one period. The gates are still closed then near an integer N, and elsewhere the gain settles within 2.5 us of lock (2.42 us at worst, see Results).

bb is launched by the bang-bang flop at the delayed reference edge, at most 5.2 ns after ref_clk's rise at ss_hot with the DTC at full code, and is sampled on the falling edge. The flow gives it an input delay of 6 ns.

Lock in the mode
~~~~~~~~~~~~~~~~

The band search and the lock windows run with the accumulator, so the search targets N_frac and a window in lock counts exactly M: fb's edges move by at most about one VCO period (2.5 ns at 400 MHz) against the reference while the gain converges, and the window boundary lies half a reference period from them. The fast path trips only once fb leads by half an fb period (10 ns). No cold start, F write or gain case in the mode set lock_lost or ref_lost or tripped the watchdog, the relocks after a stopped reference read ref_lost as in integer mode, the band cases ended as in integer mode, and every cold start ended in a band that the search can pick at N_frac (see Results). The rules of the sections above apply unchanged.

Clock-domain crossings
----------------------

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Signal
     - Direction
     - Crossing
   * - rst_n
     - into both domains
     - reset synchroniser in each domain (assert at once, release on the second edge)
   * - beat[2:0]
     - ref_clk to fb
     - two-flop synchroniser on a Gray count, launched on the falling edge of ref_clk
   * - boundary_fall
     - ref_clk to fb
     - toggle, launched on the falling edge of ref_clk, two-flop synchroniser
   * - pump_on (armed)
     - ref_clk to fb
     - two-flop synchroniser on a level
   * - fast_armed (locked, or the probe of a relock)
     - ref_clk to fb
     - two-flop synchroniser on a level, launched from a flop
   * - trip_ack
     - ref_clk to fb
     - two-flop synchroniser, the acknowledge of the trip handshake
   * - echo
     - fb to ref_clk
     - toggle, two-flop synchroniser; echoes the last boundary seen
   * - held_count[7:0], held_gap
     - fb to ref_clk
     - no synchroniser; read only after the echo, and still for the rest of the window
   * - trip
     - fb to ref_clk
     - two-flop synchroniser, the request of the trip handshake; also gates pump_en and gate_en directly
   * - dn
     - PFD to fb
     - sampled on the falling edge of fb, used on the next rising edge
   * - bb
     - delayed reference to ref_clk
     - no synchroniser; launched by the bang-bang flop at most 6 ns after the reference edge and sampled on the falling edge
   * - div[2:0]
     - ref_clk to fb (hq_counter)
     - launched on the rising edge; the counter takes it from fb's fall, at least 8.5 ns later in lock (see "Fractional-N mode")

Verification
------------

The logic bench (``benches/logic.py``, sign-off bench ``logic``) runs hq_ctrl in Icarus under cocotb, with the phase-domain model (``hq.model.Loop``) closing the loop around it. ``hq.cosim`` turns the RTL's band, div, bias_en, vc_force and pump_en into model inputs, and the model's fb and dn edges into RTL inputs. The model's reference edges are the true reference. The RTL's ref_clk follows each of them after an offset and a seeded jitter, which are zero except in the offset cases. Every case uses the committed parameter sets of the three corners (``tests/cases/parameters_CORNER.json``). You run the whole bench with::

    build/venv/bin/python benches/logic.py

``--only TEXT`` runs the cases whose names contain TEXT, and ``--traces`` writes each case's recorded signal changes under the run folder. The bench prints one line for each case as it ends, then ``failures``, ``cases`` and ``unknown_outputs``. A case that fails is listed by name with the checks it missed. The bench exits non-zero when Icarus, cocotb or the build fails.

The reset test runs in the same build. Every register starts unknown in Icarus, since the RTL has no initial values. Its outputs include dtc, and its reads cover FRAC0, FRAC1 and DTC_GAIN. The test applies rst_n with no clock running, then releases it with ref_clk running and fb stopped, then starts fb. After each step it reads every output, and rdata at all 16 addresses, and counts the output bits that are X or Z.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Cases
     - What passes
   * - cold_start_CORNER_nN
     - lock within 20 us of reset release at N = 8, 10 and 12 with each set, gates open, V_C inside its window, no watchdog trip
   * - scaled_0.6_*_n12, scaled_1.6_*_n8
     - the f-I table scaled by 0.6 (tt, ss_hot) or 1.6 (tt, ff_cold), with the far-end count of the end band at least two counts out of reach by the table: cal_fail, pump off, gates never opened
   * - ref_stop_STAGE_PHASE, ref_stop_STAGE_PHASE_n8, ref_stop_STAGE_PHASE_n12
     - the reference stopped for 500 ns in acquisition, during the lock windows, in lock and during a relock, returning at 0, 90, 180 and 270 degrees of fb, at N = 10 and at N = 8 and 12: pump off within 300 ns, held V_C step at most 30 mV in lock and 100 mV otherwise, gates closed through the gap, relock from the held band with no search and within eight windows of the start of acquisition, gates reopened, ref_lost set
   * - missing_edge_in_lock
     - one reference edge missing in lock (C1): pump and gates off within two reference periods, held step at most 30 mV, relock in the held band, ref_lost set
   * - ref_lost_for_good
     - the reference stopped in lock and not restarted: pump and gates off and held there for 5 us, the trip held in the fb domain
   * - band_short_locked, band_short_relocking, bands_short_locked
     - at N = 12 (tt) the f-I table of the band in use (band 6), or of every band from it upwards, clipped at 2 % below 600 MHz, in lock or during a relock (C2, D14): locked cleared and lock_lost set, a search, then lock in band 7. With bands 6 and 7 clipped, cal_fail with pump and gates off once band 7 has been acquired or counted at its far end
   * - band_fast_locked, band_fast_bottom
     - the table of the band in use raised to 2 % above the target in lock (D14), band 7 at N = 12 with the ss_hot set and band 0 at N = 8 with the tt set: locked cleared, a search, then lock in band 6, and cal_fail for band 0 from its far-end recount, since no band lies below it. fb gains on the reference after the step, so the fast path trips, and the probe of the relock finds fb still ahead (D24): lock_lost set and ref_lost clear at the end
   * - band_short_locked_0.995, band_short_relocking_0.995, bands_short_locked_0.995, band_fast_locked_1.005, band_fast_bottom_1.005
     - the five cases above with the tables clipped at 0.995 or raised to 1.005 of the target, where most windows still count exactly M (D23): the same end (lock in the neighbour band, or cal_fail where there is none) within 60 us of the change, no more than one relock in a band after its first loss of lock, and in the locked variants lock_lost set and ref_lost clear at the end. The same two checks apply to the five cases above
   * - gap_in_vmid_count, gap_in_far_end_count
     - a 130 ns reference gap inside a V_mid count and inside the far-end recount (ff_cold set, N = 8, D9): the count discarded and repeated, no cal_fail, lock
   * - offset_*ns
     - ref_clk offset from the model's reference by -1 to +1 ns with 50 ps rms jitter (C3): lock within 20 us, no watchdog trip, lock held for eight more windows
   * - divide_*_to_*_CORNER
     - N written from 8 to 12 and from 12 to 8 in lock with the ss_hot and ff_cold sets (R2): gate_en falls no later than pump_en and div, a search at the new N, relock within 20 us with V_C inside its window
   * - reset_in_lock, divide_refused, unused_addresses, recal_and_override
     - reset in lock drops bias_en, gate_en and pump_en at once and the logic locks again; N of 7, 13, 0 and 255 set err and keep N and lock; writes to addresses 7 to 15 change no register (FRAC0, FRAC1 and DTC_GAIN included) and those addresses read 0; CTRL.recal searches and relocks, and band_override locks in the BAND value with no count window
   * - ``div_at_bias_end_-2`` to ``div_at_bias_end_+2``
     - after reset with N = 10 written, DIV = 12 written on each cycle from two before to two after the last cycle of the bias wait (offset +0, D12): lock at N = 12 after count windows at N = 12, DIV reads 12, err clear, lock within 20 us of reset release and held four more windows
   * - recal_then_div_1 to _6, div_then_div_1 to _6
     - in lock at N = 10, CTRL = 0x03 and then DIV = 12, or DIV = 12 and then DIV = 8, with the second write 1 to 6 reference cycles after the first (3 lands on the last cycle of the close, D12): lock at the N of the second write after count windows at that N, DIV reads it, err clear, lock held four more windows
   * - override_short_2_counts, override_fast_2_counts
     - in lock at N = 10 (tt), the band above the one in use clipped two counts short of the target over its whole table, or the band below raised two counts over it, and then BAND set to it and CTRL = 0x07 (D13): cal_fail within 20 us, FAILED with the pump off 2 us later, STATUS reads 0x02, band held, gates never opened. An override in the band in use then locks again

The cases of the fractional-N mode use the behavioural DTC of the parameter set's corner (``hq.frac.dtc_for``), or one of a given step, on the model's reference path. The harness hands the RTL's dtc to it at each true reference edge, takes bb as fb's level at the delayed edge, and hands div to the model loop at each fall of fb, as hq_counter takes it. A case is named after N_frac: n8.5 (F = 0x8000), n10.0039 (N = 10, F = 256), n11.99 (N = 11, F = 64881), n10.5, n11.75 (F = 0xC000) and n8.25 (F = 0x4000).

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Cases in the mode
     - What passes
   * - frac_cold_start_CORNER_n8.5, _n10.0039, _n11.99
     - STATUS.locked within 20 us of reset release, and the gain within 2 % of the right one from at most 20 us after it to the end of a 2 us record after 20 us; gates open, V_C inside its window, a band the search can pick at N_frac (its count at V_mid within one count of the best), no watchdog trip, lock_lost and ref_lost clear. The bench prints the error between fb and the delayed reference over the record
   * - frac_write_in_lock
     - at n10.0039 in lock, FRAC0 and FRAC1 written for 10.5: gate_en falls, a search, STATUS.locked and the gain within 2 % of the new right one within 20 us of the write, FRAC0 and FRAC1 read back, err clear, no false alarm
   * - frac_ref_stop_lock_0_n10.0039, _180_n10.0039, frac_ref_stop_lock_90_n8.5, frac_ref_stop_acquisition_0_n8.5
     - the checks of the ref_stop cases, and the gain at the relock within two steps of the gear in use of its value before the gap
   * - frac_gain_from_50_n10.5, _150_n10.5, _50_n10.0039, _150_n10.0039
     - DTC step chosen so that the reset gain is 0.5 or 1.5 times the right one: the gain within 2 % of the right one from at most 20 us after reset release to 22 us, lock held, no false alarm
   * - frac_band_short_locked, frac_band_short_relocking, frac_bands_short_locked, frac_band_fast_locked, frac_band_fast_bottom, each also at 0.995 or 1.005
     - the band cases at n11.75 (tt, and ss_hot for band_fast_locked) and n8.25 (band_fast_bottom), with the same checks as in integer mode
   * - frac_refused
     - at n11.75 in lock: DIV = 12 refused; with F = 0 and N = 12, FRAC0 = 1 and FRAC1 = 0xC0 refused; with frac_en clear and F > 0 stored, CTRL = 0x0B refused as a whole. Each sets err and keeps the registers, the first keeps lock, and the logic then locks at N = 12 in integer mode with dtc at 0
   * - frac_known_answer_n10.0039, frac_known_answer_n8.5
     - every code, modulus and gain word of the RTL equal to those of ``hq.frac.Accumulator`` run on the RTL's bb, its permission to adapt and its pump state, from the calibration start through lock and 1000 updates with bb from a seeded generator (seed 5) once locked

``tests/faults/logic_fast_path_cut.patch`` is the bench's planted fault. It makes the fast path cut the pump without tripping the watchdog, which is the fault of C1, so ref_lost is never set and the gates stay open after a missing reference edge. The cut is cleared only by a trip's handshake, so after a fast band's cut the pump also stays off in the band tried next.

A register write is driven on a falling edge of ref_clk and taken on the next rising edge. Writes queued one after another are two reference cycles apart. A write queued with ``cycles=K`` (``hq.cosim.Harness.write``) is taken K cycles after the access before it, which is how the D12 cases place their second write.

Results
-------

The figures below come from the model with the RTL in the loop: hq_ctrl in Icarus 13 under cocotb 2.1, and the phase-domain model with the committed parameter sets of the three corners, which are fitted to block runs with the drawn ring extracted. They were made by the logic bench on 2026-12-23, run by hand as ``build/venv/bin/python benches/logic.py --folder build/helperA/logic`` at commit cddd765, with the parameter sets committed in d6d9bae. The bench ran all 138 cases and the reset test in 79 s of CPU (77 s of wall time), with ``failures = 0``, ``cases = 138`` and ``unknown_outputs = 0``. Against the run of the 107 integer-mode cases before the mode (commit 2fa19e6, ``--folder build/logic/helper_after``), the harness now hands div to the model at fb's fall, as hq_counter takes it, so a new N reaches the loop up to half an fb period later. That moved some lock times by up to 0.7 us either way (cold start at N = 12 with the ff_cold set 7.96 us for 7.34 us, the DIV writes at the end of the bias wait 10.20 to 10.74 us for 10.06 to 10.20 us, a change of N in lock 8.04 us for 8.64 us and 7.58 us for 6.96 us) and the held step in acquisition at N = 12 by 0.2 mV. Every verdict is the same.

Cold start, time from reset release to locked (limit 20 us):

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Parameter set
     - N = 8
     - N = 10
     - N = 12
   * - tt
     - 8.38 us
     - 7.34 us
     - 7.98 us
   * - ss_hot
     - 7.34 us
     - 7.32 us
     - 8.44 us
   * - ff_cold
     - 8.36 us
     - 8.44 us
     - 7.96 us

Reference stopped for 500 ns with the tt set, over the four return phases. The held V_C step does not depend on the phase. The relock is counted from the return of the reference, and in windows from the start of acquisition.

.. list-table::
   :header-rows: 1
   :widths: 16 9 13 13 13 18 18

   * - Stopped
     - Limit
     - Held step, N = 8
     - N = 10
     - N = 12
     - Relock
     - Relock, windows
   * - in acquisition
     - 100 mV
     - 37.4 mV
     - 59.4 mV
     - 74.8 mV
     - 2.96 to 3.67 us
     - 4.2 to 5.2
   * - in the lock windows
     - 100 mV
     - 37.7 mV
     - 49.8 mV
     - 63.0 mV
     - 2.98 to 3.63 us
     - 4.2 to 5.2
   * - in lock
     - 30 mV
     - 7.8 mV
     - 10.2 mV
     - 13.0 mV
     - 2.96 to 3.63 us
     - 4.2 to 5.2
   * - during a relock
     - 100 mV
     - 37.6 mV
     - 49.6 mV
     - 62.7 mV
     - 2.98 to 3.63 us
     - 4.2 to 5.2

The worst held step is 13.0 mV in lock and 74.8 mV otherwise, in acquisition, both at N = 12. The pump turned off 0.02 us after the first missing edge in lock, 0.13 to 0.14 us after it in the lock windows and in a relock, and 0.15 to 0.17 us after it in acquisition (limit 300 ns). Over all the stopped-reference cases the relock came 2.96 to 3.67 us after the return and 4.2 to 5.2 windows after the start of acquisition.

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Case
     - Result
     - Figures
   * - scaled_0.6_tt_n12, scaled_0.6_ss_hot_n12
     - pass
     - band 7 at the high end 3.3 and 8.3 counts short of M, cal_fail after 5.88 and 5.94 us
   * - scaled_1.6_tt_n8, scaled_1.6_ff_cold_n8
     - pass
     - band 0 at the low end 5.5 and 12.0 counts over M, cal_fail after 5.62 and 5.60 us
   * - missing_edge_in_lock
     - pass
     - pump and gates off 0.02 us after the missing edge, held step 9.1 mV, relock 3.44 us, ref_lost set once the relock's probe had passed
   * - ref_lost_for_good
     - pass
     - pump off 0.02 us after the first missing edge (the bench prints no time for the gates), pump and gates still off after 5 us, held step 10.2 mV, no drift
   * - band_short_locked, band_short_relocking
     - pass
     - locked cleared 2.20 us after the clip (locked variant), band 5 was the short band, the search tried bands 5 and 6, and band 6 locked 14.26 and 13.67 us after the clip
   * - bands_short_locked
     - pass
     - locked cleared 2.20 us after the clip, the search tried band 5 and then band 6, which was out of reach too, so cal_fail 16.88 us after the clip (the bench prints no count for band 6)
   * - band_fast_locked, band_fast_bottom
     - pass
     - the fast path tripped 0.54 and 0.52 us after the step, the relock's probe tripped again and lock_lost was set 0.71 and 0.69 us after the first trip (ref_lost stayed clear), then lock in band 6 8.84 us after the step, and for band 0, the only band tried, cal_fail 6.52 us after it
   * - band_short_locked_0.995, band_short_relocking_0.995
     - pass
     - band 5 lost lock 6.66 and 14.34 us after the clip (11.15 and 18.83 us after it in the relocking variant, whose relock from the gap locked first), relocked once in between, and the second loss sent it to band 6, locked 21.34 and 25.83 us after the clip
   * - bands_short_locked_0.995
     - pass
     - band 5 lost lock twice as above, band 6 (clipped too) locked 23.90 us after the clip, lost lock 29.00 and 37.32 us after the clip, and cal_fail followed at 37.32 us, since band 6 had been tried after a failure
   * - band_fast_locked_1.005, band_fast_bottom_1.005
     - pass
     - the fast path tripped 1.76 and 1.56 us after the step, the probe tripped 0.44 us after that, lock_lost set and ref_lost clear, then lock in band 6 9.50 us after the step, and cal_fail for band 0 7.60 us after it
   * - gap_in_vmid_count, gap_in_far_end_count
     - pass
     - one count discarded in each, no cal_fail, lock 8.55 and 4.33 us after the gap
   * - ``offset_-1.0ns`` to ``offset_+1.0ns``
     - pass
     - lock 7.30 to 7.98 us, no watchdog trip, lock held for eight more windows
   * - divide_8_to_12 and divide_12_to_8, ss_hot and ff_cold
     - pass
     - relock 8.04, 7.62, 7.58 and 8.00 us after the write, V_C 0.600, 0.566, 0.642 and 0.444 V
   * - reset_in_lock, divide_refused, unused_addresses, recal_and_override
     - pass
     - outputs low at once in reset and lock 7.98 us after the release; err set and N kept for 7, 13, 0 and 255; no register changed; relock 7.40 us after recal and 3.62 us in the override band
   * - ``div_at_bias_end_-2`` to ``div_at_bias_end_+2``
     - pass
     - lock at N = 12 10.20 to 10.74 us after reset release
   * - recal_then_div_1 to _6, div_then_div_1 to _6
     - pass
     - relock at N = 12 7.26 to 7.92 us after the first write, and at N = 8 8.36 to 9.06 us after it
   * - override_short_2_counts, override_fast_2_counts
     - pass
     - cal_fail 3.12 and 3.10 us after the override, STATUS 0x02; an override in the band in use (band 2) then locked after 3.76 us
   * - reset test
     - pass
     - 16 output bits unknown before reset, none in reset with no clock, none after the release with fb stopped or running

Fractional-N mode, from the same run. Cold start, with the time from reset release to STATUS.locked, the time from which the gain stayed within 2 % of the right one (judged to 22 us), the gain at 22 us over the right one, and the error between fb and the delayed reference over the 2 us after 20 us (limit 20 us for the first two):

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 28

   * - Set
     - N_frac
     - Locked
     - Gain settled
     - Gain
     - Error, rms and largest
   * - tt
     - 8.5
     - 9.04 us
     - 11.36 us
     - 0.9991
     - 4.7 and 14.8 ps
   * - tt
     - 10 + 1/256
     - 16.93 us
     - 13.94 us
     - 0.9936
     - 4.9 and 10.4 ps
   * - tt
     - 11.99
     - 16.31 us
     - 9.86 us
     - 0.9930
     - 5.1 and 11.0 ps
   * - ss_hot
     - 8.5
     - 8.00 us
     - 10.42 us
     - 1.0034
     - 8.1 and 21.2 ps
   * - ss_hot
     - 10 + 1/256
     - 16.29 us
     - 13.74 us
     - 0.9909
     - 6.8 and 12.0 ps
   * - ss_hot
     - 11.99
     - 17.99 us
     - 13.86 us
     - 0.9979
     - 7.1 and 14.3 ps
   * - ff_cold
     - 8.5
     - 8.38 us
     - 10.60 us
     - 1.0090
     - 4.7 and 10.7 ps
   * - ff_cold
     - 10 + 1/256
     - 17.35 us
     - 14.80 us
     - 0.9912
     - 3.9 and 8.6 ps
   * - ff_cold
     - 11.99
     - 16.27 us
     - 9.56 us
     - 0.9890
     - 3.7 and 7.7 ps

Near an integer N (10 + 1/256 and 11.99) STATUS.locked comes 448 reference periods after the lock windows, for the learning and the settling after F is taken, so the latest cold start, 17.99 us at 11.99 with the ss_hot set, leaves 2.0 us of the 20 us limit. No cold start tripped the watchdog or set lock_lost or ref_lost, and every one ended in a band that the search can pick at N_frac.

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Case
     - Result
     - Figures
   * - frac_write_in_lock
     - pass
     - gates closed 0.09 us after the write, STATUS.locked at 10.5 7.71 us after it, gain settled 8.71 us after it at 0.9820 of the right one
   * - frac_ref_stop_lock_0_n10.0039, _180_n10.0039, frac_ref_stop_lock_90_n8.5, frac_ref_stop_acquisition_0_n8.5
     - pass
     - pump off 0.02, 0.02, 0.01 and 0.19 us after the first missing edge, held step 10.2, 10.2, 1.7 and 50.4 mV, relock 3.60, 2.95, 2.97 and 3.62 us after the return (4.2 to 5.2 windows), no search, ref_lost set, gain the same word before the gap and at the relock in all four
   * - frac_gain_from_50_n10.5, _150_n10.5, _50_n10.0039, _150_n10.0039
     - pass
     - gain settled 9.54, 14.48, 12.96 and 14.38 us after reset release, at 1.0059, 0.9886, 0.9964 and 0.9890 of the right one at 22 us
   * - frac_band_short_locked, frac_band_short_relocking
     - pass
     - band 4 short at 11.75, lock in band 5 13.66 and 13.06 us after the clip
   * - frac_bands_short_locked
     - pass
     - band 4 failed, the search ended on band 7, whose far-end count set cal_fail 12.08 us after the clip (note "Logic bench: the check of bands_short_locked when every band above is short")
   * - frac_band_short_locked_0.995, frac_band_short_relocking_0.995, frac_bands_short_locked_0.995
     - pass
     - band 4 lost lock twice and relocked once in between; lock in band 5 20.06 and 25.20 us after the clip, and cal_fail at 34.76 us once band 5 had failed twice
   * - frac_band_fast_locked, frac_band_fast_locked_1.005
     - pass
     - band 7 fast (ss_hot set), the relock's probe tripped, lock_lost set and ref_lost clear, lock in band 6 8.84 and 9.48 us after the step
   * - frac_band_fast_bottom, frac_band_fast_bottom_1.005
     - pass
     - band 0 fast at 8.25, cal_fail 6.54 and 8.00 us after the step, lock_lost set and ref_lost clear
   * - frac_refused
     - pass
     - err set and registers kept for DIV = 12, FRAC0 = 1, FRAC1 = 0xC0 and CTRL = 0x0B; lock kept through the first; lock at N = 12 in integer mode 6.40 us after the last write, dtc at 0
   * - frac_known_answer_n10.0039, frac_known_answer_n8.5
     - pass
     - 4139 and 4298 codes, moduli and gain words compared from the calibration start, 1000 updates with bb from the generator, no difference
   * - reset test
     - pass
     - no output bit unknown in reset or after it, dtc included

``hq.cosim.frac_run`` gives the record that the model bench's rows of the mode read. It records 2048 reference cycles once STATUS.locked is set and the gain is within 2 % in its fine gear. Run by hand at commit b67a861 (the same logic) with the behavioural DTC of each corner (``hq.frac.dtc_for``), it gave at N = 10 + 1/256 a spur of -50.9, -52.3 and -43.9 dBc at tt, ss_hot and ff_cold (``hq.fractional.spur``), and a ratio error of at most 2.1e-7 over the nine runs of the three channels (``hq.fractional.ratio_error``).

The planted fault of the mode, ``tests/faults/logic_frac_residue_sign.patch``, takes the sum for the code in place of its complement, so the residue reaches the PFD with its sign turned. Applied with ``patch -p1`` to a copy of the project at commit cddd765, ``hq.cosim.frac_run`` at N = 10 + 1/256 gave the gain run down to 0, 179 to 186 ps rms of error between fb and the delayed reference (3.7 to 6.7 ps without it), a spur of +0.27 to +0.31 dBc at the three corners and a ratio error of 2.4e-5 to 6.2e-5. The model bench's rows frac_spur and frac_ratio read that record.

The model bench runs the same RTL for its cold-start row. ``python3 benches/model.py --corner CORNER --parameters tests/cases/parameters_CORNER.json --no-jitter`` on 2026-12-21, with the sets committed before the refit in place of a new fit, gave the same nine lock times as the logic bench gave with those sets (9.06 us at most). That run predates the refit and is not a check of the table above.

The planted fault ``tests/faults/logic_fast_path_cut.patch`` was applied with ``patch -p1`` to a copy of the project at commit cddd765, and the bench was run there with the committed sets: ``failures = 5`` of 138. missing_edge_in_lock failed because locked was never cleared, gate_en stayed high and no relock followed. band_fast_locked and band_fast_locked_1.005, and the same two cases in the fractional-N mode, failed because the cut, never cleared without a trip, kept the pump off in band 6, so they ended in cal_fail in place of lock in band 6.
