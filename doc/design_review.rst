Design review
=============

"Design review of the architecture" lists faults found in the plan of hadal-quad before design work, by reading and hand calculation with no circuit simulation (R1 to R9 here). A second reading of the plan and the specification added cases C1 to C3, also found without simulation. Each failing case is listed below with its severity, the fix taken into the design, and the test or run that covers it. A test or run that is not built yet is named as planned and listed in ``signoff/pending`` under the key given in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The bandwidth was budgeted from the crossover formula as if it were the closed-loop -3 dB bandwidth. At I_CP = 20 uA the closed loop reaches 5.3 MHz, and 6.4 MHz with the PFD's sampling delay, above the 5 MHz limit at typical. A ripple capacitor of C_main/16 held the phase margin near 49 degrees.
     - high
     - The loop is sized from the sampled closed-loop response: eta (I_CP/I_X)(R_LP/R_b) near 0.26 (I_CP 11 uA at I_X 30 uA, k_p = 3/8), C_main 20 pF, C_ripple C_main/30, converter pole at 70 MHz or more. The model includes the sampling delay.
     - ``model`` bench at N = 8 and 12 at every corner, lowest and highest band, with a known-answer test of the bandwidth measurement (pending: ``model``)
   * - R2
     - A new N written while locked relocked in the held band, although one band cannot span a 1.5 to 1 step inside the V_C window. lock_lost then acted on nothing and the PHY kept a wrong clock.
     - high
     - A DIV write while running starts a recalibration (gates closed in order, search at the new N, relock). Four bad lock windows in a row also start one.
     - ``logic`` bench cases 8 to 12 and 12 to 8 with the slow and fast parameter sets (pending: ``logic``)
   * - R3
     - A three-step binary search never counts band 0, and judging failure at V_mid rejected a top band that does reach 600 MHz higher in the window.
     - high
     - The chosen band is counted a fourth time. Band 7 counting short or band 0 counting over is counted again with V_C forced to the far window end, and calibration fails only then (vc_force levels 2 and 3 of hq_lf).
     - ``logic`` bench with the f-I table scaled by 0.6 and 1.6, and the slow set at N = 12 and the fast set at N = 8 (pending: ``logic``)
   * - R4
     - The reference watchdog was armed only while locked, so a reference lost during acquisition ran V_C to 0 within 0.5 us. Its rule raced the reference edge at the lock point, and the held V_C step was 30 to 115 mV.
     - high
     - The reference domain toggles a flag on ref's falling edge, and an fb-clocked watchdog trips when the flag has not changed across three fb edges, armed whenever the pump is on. In lock a fast path drops the pump when dn is still high at fb's falling edge (see C1 for its recovery).
     - ``logic`` bench with the reference stopped in acquisition, lock and relock, returning at four phases of fb, and a ref-to-fb offset swept over +/- 1 ns; model case printing the held V_C step (pending: ``logic``, ``model``)
   * - R5
     - A reset while locked dropped gate_en and bias_en together. The ring stopped before the gate chain had closed clk180 and clk270, which then passed stray pulses at the next start.
     - high
     - hq_vi keeps the ring running for about 50 ns after bias_en falls and clears the gates with that delayed enable (bias_dly). The gates start closed.
     - ``gate`` bench case with gate_en and bias_en falling together at 600 MHz at both extreme corners (pending: ``gate``)
   * - R6
     - The enable handed from phase to phase had a quarter period for clock-to-Q and setup, inside the flip-flop's aperture near 500 to 540 MHz at the slow corner, so phases could pass unequal pulse counts.
     - medium
     - Each hq_gate hands its enable on through a latch transparent in its own low half, which leaves three quarters of a period.
     - ``gate`` bench counting pulses per phase at 500, 550 and 600 MHz at the slow corner (pending: ``gate``)
   * - R7
     - The duty budget ended at the DTS, while kit gates and buffers after it add 2 to 5 % of duty distortion into 100 fF at the slow corner.
     - medium
     - The clock gate sits ahead of one balanced buffer that drives the pin, and duty is budgeted from ring node to pin (50 +/- 3 %).
     - ``quadrature`` and ``gate`` benches at the clk pins with 100 fF at both extreme corners (pending: ``quadrature``, ``gate``)
   * - R8
     - The loop run's CPU budget assumed 50 points a cycle, but the deck's edges need 100 to 250, so a corner can take 20 to 50 minutes. No run gave power at 600 MHz.
     - medium
     - A 100 ns pilot of the whole deck is timed first, its point count and CPU time are recorded, and a corner over 30 minutes uses the two-run form. Power comes from a 0.5 us run at N = 12 started in lock.
     - Pilot recorded in the note on the loop deck's CPU time; ``loop`` bench power run (pending: ``hadal_quad:spec:power``)
   * - R9
     - The ring stages carried 2, 1, 2 and 1 DTS inputs, so the stages were not equally loaded.
     - low
     - hq_phase_gen places the divider DTS and a dummy on stage 2 and two dummies on stage 4, so every stage carries two DTS inputs.
     - ``quadrature`` bench at every corner (pending: ``quadrature``)
   * - C1
     - Locked at N = 10, one reference edge goes missing. The fast path drops pump_en, which disarms the watchdog, so ref_lost is never set, gate_en stays high and nothing turns the pump on again. The ring runs free about 0.6 % low while the counts stay within one of M and locked stays set. A reference that stops for good never closes the gates.
     - high
     - The fast path is a watchdog trip: it sets ref_lost and drops gate_en as well as pump_en, so the reference domain always relocks and reopens the gates.
     - ``logic`` bench case with one missing reference edge in lock and with the reference stopped for good (pending: ``logic_missing_edge``)
   * - C2
     - A frequency error of up to 3 % (for example a band that tops out 2 % low after the die has heated) keeps every window within one count of M. Locked stays set while the phase slips, and a relock in that band waits for ever with the gates closed and no error flag.
     - high
     - The count error is accumulated over contiguous windows and locked is cleared when the sum exceeds one count. A recalibration starts whenever lock has been absent for eight windows with the reference present.
     - ``logic`` bench case with the model's band top 2 % below the target, locked and relocking (pending: ``logic_slow_band``)
   * - C3
     - In lock the rising edges of ref and fb coincide, and a window toggle launched on ref's rising edge reaches the fb synchroniser when fb clocks it. Window boundaries then fall on one fb edge or the next, counts of 31 to 33 make four exact windows rare, and cold start can pass 20 us.
     - medium
     - The window toggle is launched on ref's falling edge, half a period from the lock point, as the watchdog flag is.
     - ``logic`` bench with ref-to-fb skew and jitter swept around the lock point (pending: ``logic_window_toggle``)
