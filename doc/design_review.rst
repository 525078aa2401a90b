Design review
=============

"Design review of the architecture" lists faults found in the plan of hadal-quad before design work, by reading and hand calculation with no circuit simulation (R1 to R9 here). A second reading of the plan and the specification added cases C1 to C3, also found without simulation. Its section "Review of the first loop" lists faults found in the first closed loop and in the plan that followed it (D1 to D11). Each failing case is listed below with its severity, the fix taken into the design, and the test or run that covers it. A row that a run shows still unmet is listed in ``signoff/pending`` under the key given in the last column.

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
     - ``model`` bench at N = 8 and 12 at every corner, with the lowest and highest band that reach the target, and a known-answer test of the bandwidth measurement (tests/test_model.py). The model's converter pole is the ring's lag behind a V_C step, which includes the ring's own delay and reads 56.5 MHz at ss_hot, under the 70 MHz aimed for, with the phase margin at 64 degrees or more
   * - R2
     - A new N written while locked relocked in the held band, although one band cannot span a 1.5 to 1 step inside the V_C window. lock_lost then acted on nothing and the PHY kept a wrong clock.
     - high
     - A DIV write while running starts a recalibration (gates closed in order, search at the new N, relock). Four bad lock windows in a row also start one.
     - ``logic`` bench cases ``divide_8_to_12_*`` and ``divide_12_to_8_*`` with the slow and fast parameter sets
   * - R3
     - A three-step binary search never counts band 0, and judging failure at V_mid rejected a top band that does reach 600 MHz higher in the window.
     - high
     - The chosen band is counted a fourth time. Band 7 counting short or band 0 counting over is counted again with V_C forced to the far window end, and calibration fails only then (vc_force levels 2 and 3 of hq_lf).
     - ``logic`` bench cases ``scaled_0.6_*`` and ``scaled_1.6_*`` (cal_fail, pump off, gates closed), and the cold starts of the slow set at N = 12 and the fast set at N = 8
   * - R4
     - The reference watchdog was armed only while locked, so a reference lost during acquisition ran V_C to 0 within 0.5 us. Its rule raced the reference edge at the lock point, and the held V_C step was 30 to 115 mV.
     - high
     - The reference domain toggles a flag on ref's falling edge, and an fb-clocked watchdog trips when the flag has not changed across three fb edges, armed whenever the pump is on. In lock a fast path drops the pump when dn is still high at fb's falling edge (see C1 for its recovery).
     - ``logic`` bench cases ``ref_stop_{acquisition,lock_windows,lock,relock}_{0,90,180,270}`` (held V_C step printed against 30 mV in lock and 100 mV in acquisition) and ``offset_*`` over +/- 1 ns; known-answer test of the held step in tests/test_model.py
   * - R5
     - A reset while locked dropped gate_en and bias_en together. The ring stopped before the gate chain had closed clk180 and clk270, which then passed stray pulses at the next start.
     - high
     - hq_vi keeps the ring running for about 50 ns after bias_en falls and clears the gates with that delayed enable (bias_dly). The gates start closed.
     - ``gate`` bench case with gate_en and bias_en falling together at 600 MHz, run at every corner
   * - R6
     - The enable handed from phase to phase had a quarter period for clock-to-Q and setup, inside the flip-flop's aperture near 500 to 540 MHz at the slow corner, so phases could pass unequal pulse counts.
     - medium
     - Each hq_gate hands its enable on through a latch transparent in its own low half, which leaves three quarters of a period.
     - ``gate`` bench counting pulses per phase at 500, 550 and 600 MHz, run at every corner
   * - R7
     - The duty budget ended at the DTS, while kit gates and buffers after it add 2 to 5 % of duty distortion into 100 fF at the slow corner.
     - medium
     - The clock gate sits ahead of one balanced buffer that drives the pin, and duty is budgeted from ring node to pin (50 +/- 3 %).
     - ``quadrature`` and ``gate`` benches at the clk pins with 100 fF, run at every corner
   * - R8
     - The loop run's CPU budget assumed 50 points a cycle, but the deck's edges need 100 to 250, so a corner can take 20 to 50 minutes. No run gave power at 600 MHz.
     - medium
     - A 100 ns pilot of the whole deck is timed first, its point count and CPU time are recorded, and a corner over 30 minutes uses the two-run form. Power comes from a 0.5 us run at N = 12 started in lock.
     - Pilot and the run times of each corner recorded in the note on the loop deck's CPU time; ``loop`` bench power run at tt (row power). The 1.5 us run still takes over 30 minutes of CPU a corner (pending: ``two_run_form``)
   * - R9
     - The ring stages carried 2, 1, 2 and 1 DTS inputs, so the stages were not equally loaded.
     - low
     - hq_phase_gen places the divider DTS and a dummy on stage 2 and two dummies on stage 4, so every stage carries two DTS inputs.
     - ``quadrature`` bench at every corner
   * - C1
     - Locked at N = 10, one reference edge goes missing. The fast path drops pump_en, which disarms the watchdog, so ref_lost is never set, gate_en stays high and nothing turns the pump on again. The ring runs free about 0.6 % low while the counts stay within one of M and locked stays set. A reference that stops for good never closes the gates.
     - high
     - The fast path is a watchdog trip: it sets ref_lost and drops gate_en as well as pump_en, so the reference domain always relocks and reopens the gates.
     - ``logic`` bench cases ``missing_edge_in_lock`` and ``ref_lost_for_good``
   * - C2
     - A frequency error of up to 3 % (for example a band that tops out 2 % low after the die has heated) keeps every window within one count of M. Locked stays set while the phase slips, and a relock in that band waits for ever with the gates closed and no error flag.
     - high
     - The count error is accumulated over contiguous windows and locked is cleared when the sum exceeds one count. A recalibration starts whenever lock has been absent for eight windows with the reference present.
     - ``logic`` bench cases ``band_short_locked``, ``band_short_relocking`` and ``bands_short_locked`` (band top 2 % below the target at N = 12)
   * - C3
     - In lock the rising edges of ref and fb coincide, and a window toggle launched on ref's rising edge reaches the fb synchroniser when fb clocks it. Window boundaries then fall on one fb edge or the next, counts of 31 to 33 make four exact windows rare, and cold start can pass 20 us.
     - medium
     - The window toggle is launched on ref's falling edge, half a period from the lock point, as the watchdog flag is.
     - ``logic`` bench cases ``offset_-1.0ns`` to ``offset_+1.0ns`` with jitter around the lock point, lock within 20 us and no false trip
   * - D1
     - hq_dts left its pbias port open and biased its tail from a PMOS with its gate at vss, so its current followed supply and corner (118 uA each at ss_hot, 318 uA at ff_cold) instead of the ring, and eight converters drew about 3 mW with the ring stopped.
     - medium
     - hq_dts_bias takes four units of I_X from pbias into a diode of its own and feeds the converters' tails from that line, so their current scales with the ring and stops with the converter. The line is pulled off while bias_en is low and the outputs are held at a defined level.
     - ``quadrature`` bench (phase generator supply at 600 MHz), ``loop`` bench power run (row power), ``gate`` bench stopped-ring case printing ``stopped_current_ua``. The tails still run in triode at the input crossing once a cycle (pending: ``dts_tail_headroom``)
   * - D2
     - A 16-seed mismatch run of ring and converters gave a worst quadrature spacing of 3.47 degrees against the 3-degree row, with a sigma of 1.18 degrees.
     - high
     - The converter pair is redesigned with its new bias toward a spacing sigma near 0.8 degree at 600 MHz. Each attempt is recorded in the converter mismatch note.
     - ``quadrature`` bench over 20 mismatch samples (row quadrature_mismatch). One sample of 20 misses, with the ring alone near 0.72 degree of sigma (pending: ``hadal_quad:spec:quadrature_mismatch``)
   * - D3
     - Above V_C = vdd - 0.15 V the converter lost regulation and the ring current ran away. A loop at the rail could outrun the prescaler, see fewer fb edges and stay at the rail.
     - high
     - hq_vi limits I_X. A four-unit copy of I_X is compared with a fixed rhigh sink from the band divider, and the excess lifts pbias through a mirror, so the ring's ceiling stays below the prescaler's limit at every corner.
     - ``tuning`` bench, band 7 with V_C at vdd, ring and divider together, printing the divide error in counts (project row divide_ceiling, max 0)
   * - D4
     - The tuning deck timed six periods inside 25 ns, so it could not time a ring below 240 MHz, and band 0 at the bottom of the window runs near 230 MHz at a slow, cold crossing.
     - medium
     - The tuning bench sizes its settling time and timing window from the expected period of each point.
     - ``tuning`` bench at every corner (hq.tuning.measure_frequencies and its tests)
   * - D5
     - Every figure in the block notes came from benches run outside the repository, so none could be made again.
     - medium
     - Each block has one plain ngspice deck under benches/blocks/, which the sign-off benches run through the sign-off header and netlist, and each note names its deck and run.
     - the decks under benches/blocks/, run by the ``tuning``, ``model``, ``quadrature`` and ``gate`` benches
   * - D6
     - Phase-step runs of the first transistor loop at typical fitted a closed-loop bandwidth near 3 MHz, about 15 % above the 2.5 MHz floor before the corners move it.
     - medium
     - The loop is recentred when the model puts any corner below 3 MHz or above 4.5 MHz at N = 8 or 12. The model, started at the core's own ring frequency and with the ring's lag behind V_C as its converter pole, follows the transistor loop within a few percent and puts every corner inside that window, so the loop was not recentred. The step fit of the earlier runs reads this loop 7 to 14 % below its -3 dB bandwidth.
     - ``model`` bench (rows bandwidth_n8 and bandwidth_n12 at every corner), with the transistor loop compared in the ``loop`` bench and ``make compare``
   * - D7
     - A model stepped once per reference edge cannot run reference loss: after the last reference edge no fb edge follows, the watchdog never runs and the held V_C step reads 0 mV.
     - high
     - hq.model.Loop is event-driven between reference edges. fb edges come from the integrated phase, the PFD is a three-state machine with its reset delay, and the filter is integrated piecewise. The sampled form gives only the bandwidth.
     - known-answer test of the held step against the DN charge worked by hand (tests/test_model.py); ``logic`` bench reference-loss cases
   * - D8
     - Tails of eight converters on pbias would add 64 to 240 units to the converter's dominant pole and pull its local loop from 71 MHz to 24 to 47 MHz at ss_hot.
     - medium
     - The converters hang on their own bias line (D1), which puts four units on pbias. The converter's deck carries every real consumer of pbias.
     - converter deck benches/blocks/hq_vi.sp with the real loads, local loop bandwidth at ss_hot in the converter results note
   * - D9
     - A reference gap inside a count window added about 5.5 fb counts, so a far-end recount could set cal_fail with the reference present and nothing restarted the loop.
     - medium
     - Every count window checks the reference, a count taken across a gap is discarded and repeated, and cal_fail comes only from counts with the reference present throughout.
     - ``logic`` bench cases ``gap_in_vmid_count`` and ``gap_in_far_end_count`` (ff_cold set, N = 8)
   * - D10
     - The far-end verdict accepted a band at exactly M, so a band 2 % short at N = 12 was accepted about a third of the time, never locked and was chosen again at every recalibration.
     - medium
     - The far end needs one count of margin (band 7 at least M + 1, band 0 at most M - 1), and a recalibration that returns the band that has just failed to lock sets cal_fail.
     - ``logic`` bench cases ``band_short_locked``, ``band_short_relocking``, ``bands_short_locked`` and the scaled tables, each at least two counts out of reach
   * - D11
     - A model-agreement figure taken only as the largest per-edge difference scored 14 to 19 % for models 1.3 to 1.4 times, or 0.7 times, the transistors' bandwidth.
     - medium
     - model_error_pct is the larger of the difference of the fitted closed-loop bandwidths, in percent of the transistors', and the largest per-edge difference in percent of the step. The model starts from the same band, V_C, phase step and ring frequency as the transistor run.
     - known-answer test in tests/test_loop_figures.py (1.3 times apart fails, 1.1 times passes); ``loop`` bench at every corner and ``make compare`` at N = 8 and 12
