Design review
=============

"Design review of the architecture" lists faults found in the plan of hadal-quad before design work, by reading and hand calculation with no circuit simulation (R1 to R9 here). A second reading of the plan and the specification added cases C1 to C3, also found without simulation. Its section "Review of the first loop" lists faults found in the first closed loop and in the plan that followed it (D1 to D11), its section "Review of the drawn ring" those found in the design with the drawn ring, its benches and a clean-clone CI run (D12 to D20), and its section "Review of the repairs, the flow, the crossings and the datasheet" those found in the landed design of commit 16f1de7 (D23 to D27). D21 and D22 are findings of that review that the document gives without a number: the converter deck's operating point and code that said one thing twice. Each failing case is listed below with its severity, the fix taken into the design, and the test or run that covers it. A row that a run shows still unmet is listed in ``signoff/pending`` under the key given in the last column.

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
     - ``logic`` bench cases ``ref_stop_{acquisition,lock_windows,lock,relock}_{0,90,180,270}`` at N = 10 and ``ref_stop_*_n8`` and ``ref_stop_*_n12`` (held V_C step printed against 30 mV in lock and 100 mV in acquisition; worst 13.9 and 79.7 mV, both at N = 12) and ``offset_*`` over +/- 1 ns; known-answer test of the held step in tests/test_model.py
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
     - A 100 ns pilot of the whole deck is timed first, its point count and CPU time are recorded, and a corner over 30 minutes uses the two-run form. Power comes from a run at N = 12 started in lock, averaged over five reference periods.
     - Pilot and the run times of each corner recorded in the note on the loop deck's CPU time; ``loop`` bench power run at tt (row power). The 1.5 us run takes over 30 minutes of CPU a corner, so the sign-off bench is the two-run form (loop two-run form note) and the whole run is ``make loop``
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
     - The far end needs one count of margin (band 7 at least M + 1, band 0 at most M - 1). A search that returns the band that has just failed to lock acquires its neighbour on the side of the miss in its place (D14), and cal_fail is set when there is no such band or the neighbour fails too.
     - ``logic`` bench cases ``band_short_locked``, ``band_short_relocking`` and ``band_fast_locked`` (lock in the neighbour band), ``bands_short_locked`` and ``band_fast_bottom`` (cal_fail) and the scaled tables, each at least two counts out of reach
   * - D11
     - A model-agreement figure taken only as the largest per-edge difference scored 14 to 19 % for models 1.3 to 1.4 times, or 0.7 times, the transistors' bandwidth.
     - medium
     - model_error_pct is the larger of the difference of the fitted closed-loop bandwidths, in percent of the transistors', and the largest per-edge difference in percent of the step. The model starts from the same band, V_C, phase step and ring frequency as the transistor run.
     - known-answer test in tests/test_loop_figures.py (1.3 times apart fails, 1.1 times passes); ``loop`` bench at every corner and ``make compare`` at N = 8 and 12

Review of the drawn ring
------------------------

The findings of the section "Review of the drawn ring", with the fixes taken and the runs that cover them. The logic cases were written first and run on the RTL as it was, with ``signoff sim signoff/hadal_quad.toml logic`` on 2026-12-21 (15:14 UTC), RTL in Icarus against the phase-domain model with the parameter sets fitted on the extracted ring: 9 of 102 cases failed. After the fixes the same command (15:24 UTC) gave 0 of 102. Each fault's failing cases and lines are in its note under doc/notes/.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D12
     - Locked at N = 10, CTRL = 0x03 and then DIV = 12 three reference cycles later: the exit of the close loaded div from the old N and cleared the recalibration request that the write had set, so the loop locked at N = 10 while DIV read 12 and err was clear. A DIV write on the last cycle of the start-up bias wait was lost the same way. Before the fix ``div_at_bias_end_+0``, ``recal_then_div_3`` and ``div_then_div_3`` failed.
     - high
     - The register port decodes one recalibration request for every write that starts one, and the exit of the bias wait and of the close loads recal_request from it in place of clearing it, so a write on that cycle runs the calibration once more with the new value (three reference cycles). Rule in the document "Control logic", section "Registers"; note "Control logic: a write on the last cycle of the bias wait or the close was lost".
     - ``logic`` bench cases ``div_at_bias_end_-2`` to ``+2`` (DIV = 12 on every cycle around the end of the bias wait), ``recal_then_div_1`` to ``6`` and ``div_then_div_1`` to ``6`` (second write 1 to 6 reference cycles after the first)
   * - D13
     - A band override out of reach (band above clipped two counts short, or band below raised two counts over, then BAND set to it and CTRL = 0x07): a failed acquisition went to the close and straight back to the override band, for ever, with STATUS at 0. Both cases failed before the fix (state ACQUIRE and STATUS 0x00 2 us after the expected cal_fail).
     - medium
     - A lock failure under an override goes to FAILED: cal_fail set, pump off, V_C held at V_mid. A recalibration leaves FAILED, with band_override cleared (a search) or with another BAND value. Document "Control logic", sections "Start-up and band search" and "Lock failure"; note "Control logic: a band override that cannot lock ran for ever".
     - ``logic`` bench cases ``override_short_2_counts`` and ``override_fast_2_counts`` (cal_fail 3.12 and 3.10 us after the override, STATUS 0x02, gates never opened, an override in the band in use then locks)
   * - D14
     - tt set, N = 12, band 6 clipped 2 % short (``band_short_locked``): the search returned band 6 again and the D10 rule set cal_fail at 11.6 us, although band 7 reaches 600 MHz; ``band_short_relocking`` and ``band_fast_locked`` (ss_hot set, band 7 raised 2 % over) failed the same way.
     - medium
     - Each window of an acquisition adds +1 when it reads over M and -1 when short. When lock fails the band is recorded with the side of the miss, and a search that returns it acquires the neighbour on that side in its place. cal_fail is set when there is no such band (band 7 too slow, band 0 too fast) or when the neighbour fails too, so the sequence always ends. Document "Control logic", section "Lock failure"; note "Control logic: after a lock failure the search returned the band that had failed".
     - ``logic`` bench cases ``band_short_locked``, ``band_short_relocking``, ``band_fast_locked`` (lock in the neighbour band), ``bands_short_locked`` and ``band_fast_bottom`` (cal_fail)
   * - D15
     - The gate bench counted broken rules (pulse counts per phase, opening order, runts, pins low after the close, ring running until the last pin falls) in gate_case_failures and exited 0 whatever it counted, and the loop bench printed the ten-period runs' count_error and correction_sign; no row held any of them, so R5 and R6 had no guard in CI.
     - high
     - The locked limits hold rows loop_count (loop.count_error, at most 0), loop_correction (loop.correction_sign, at least 1) and gate_cases (gate.gate_case_failures, at most 0) at every corner, copied with ``make lock``.
     - the three rows at tt, ss_hot and ff_cold in every sign-off run (0, 1 and 0 at every corner in the clean-clone run of commit 7ef8657, whole core with the extracted ring and the gate deck on the extracted ring); the settling run's own count, which the loop bench also prints, is held by the project's row settle_count (at most 0)
   * - D16
     - A clean-clone CI of the landed design failed: the loop bench at tt and the gate bench at every corner ran past their 40-minute time-outs. Jobs ran eight at a time with their own parallel parts (load near 20 on 8 cores), the gate bench started last and ran its decks one after another, and the whole run took near two hours.
     - high
     - Every simulator run takes one of the machine's cores through a lock file, and a waiting run whose bench is due first (half of its time-out from its start) is served first (hq/cores.py). Sign-off starts five jobs at once. Work done twice inside a bench is done once (the loop bench's band points, divider deck and first-edge runs, the model bench's jitter runs beside the fit), the gate bench's cases and the jitter estimate's kick trains run side by side, the quadrature bench's band search takes three binary steps, and the loop's power run averages five periods. Note "Loop bench: pilot and CPU time", section "CI within its time".
     - the time of each clean-clone CI run and of each job in it, recorded in that note; the last run took 70.8 minutes with every job within half of its time-out, still 0.8 minutes over the 70 allowed (pending: ``ci_time``)
   * - D17
     - Quadrature over 20 mismatch samples: 3.35 degrees worst on the first drawn ring, sigma about 1.1 degrees, after eleven attempts held to a 2.1 mW phase generator while the IP drew 3.1 mW of 10. The drawn ring added 0.43 to 0.47 degree of systematic error without mismatch, untraced.
     - high
     - The ring and its converters were scaled together within the 6.5 mW budget (every ring device twice as wide, the converters' pairs, mirrors, outputs and tails grown with them, the pins' inverter at 0.25 um), which the note "hq_dts: quadrature spacing over mismatch" gives as attempts 12 to 16. The systematic error came from the tap bus, where each n tap lay next to the following stage's p tap, 135 degrees away, with nothing to match it on the p side; every tap now has a vss shield on both sides (note "hq_cco: systematic tap spacing of the drawn ring"). The schematic gives the ring's drawn finger counts and the ring's source and the converter's master share the drawn 8 um unit, because one 20 um finger is 37 % weak in the kit's model (note "hq_cco: one wide finger in the schematic").
     - ``quadrature`` bench on the drawn ring (hand run of commit f672605, 2026-12-23): worst 1.958 degrees over the 20 samples, sigma 0.768 degree at the pins, and 0.010, 0.018 and 0.013 degree without mismatch at tt, ss_hot and ff_cold; rows quadrature_mismatch and quadrature_corners in every sign-off run, met with the same figures in the clean-clone CI run of commit 103ded4
   * - D18
     - Jitter estimate 14.2 ps of 15 at tt, 13.3 ps of it the converter's, most of that its master mirror copied into the ring at 82 to 8.
     - medium
     - The master holds 20 units of the ring source's 8 um finger against the source's 41, so the ring copies it at about 2 to 1, on ten R_b strings that keep R_LP / R_b and I_CP / I_X and with them the bandwidth. The amplifier's mirrors are 0.6 um long, and its input filter is gone (notes "hq_vi: noise of the converter" and "Jitter estimate at 600 MHz").
     - ``model`` bench on the drawn ring (hand run of commit f672605, 2026-12-23): 6.82 ps at tt, converter 5.27 ps; by hand 7.08 ps at ss_hot and 6.29 ps at ff_cold; rows jitter and jitter_stretch in every sign-off run, both met with 6.819 ps in the clean-clone CI run of commit 103ded4
   * - D19
     - The cold-start table of the control-logic document predated the parameter sets fitted on the drawn ring (8.44 us at ss_hot, N = 12, where the bench's sets give 9.06 us), and the held V_C step was given at N = 10 only (11.0 mV), while N = 12 gives 13.9 mV.
     - low
     - Tables remade from the logic bench (RTL against the model, run of 2026-12-21 15:24 UTC): cold start at most 9.06 us, held step the worst over N = 8, 10 and 12 (13.9 mV in lock, 79.7 mV otherwise, both at N = 12), and a relock of 4.2 to 6.2 windows against the eight after which a new search starts. Document "Control logic", section "Results".
     - ``logic`` bench, cases ``cold_*`` and ``ref_stop_*`` at N = 8, 10 and 12
   * - D20
     - The whole core on transistors (drawn ring, tt) from the 2 ns phase step at N = 8 and 12, run for 1.0 us and still drifting at its end: hq.measure.fit_step_record fitted an oscillation near 200 MHz with damping 0.009, aliased by the 50 MHz sampling, so model_agreement would have read 99 % where the per-edge difference was 4.3 %.
     - medium
     - The fit holds the natural frequency below an eighth of the sample rate (6.25 MHz at the 50 MHz reference) and raises MeasureError at the bound; every caller (loop bench, ``make compare``, model bench) uses that one fit. Note "Model agreement: bound of the step fit".
     - known-answer tests in tests/test_loop_figures.py: records sampled at the reference edges with a slow drift at their end, at N = 8 and 12, fitted within the bound, and records that can only be fitted above it rejected
   * - D21
     - The converter deck benches/blocks/hq_vi.sp alone found no operating point at ss_hot from V_C = 0.75 V upward (schematic band 0, extracted band 7), and two different workarounds covered it: 1 TOhm node shunts with retried start levels in the tuning bench's transfer runs, and a swap to the behavioural ring in the loop bench's pbias runs.
     - medium
     - The deck holds the phase generator in its clear and starts the ring's taps at their one DC point with .nodeset, so it finds its operating point on its own. Both workarounds were removed; the transfer and pbias runs use the deck as committed, one run a point. Note "hq_vi: operating point of the converter deck".
     - ``tuning`` bench (converter transfer at every corner) and ``loop`` bench (pbias at the settling run's points); the grid of the note, bands 0 to 7 over V_C from 0 to vdd at every corner on both rings, found every operating point
   * - D22
     - Three parsers of .subckt names, two functions naming the ring's netlist, two readers of the ring source's size, a second copy of the waveform table checks in the noise reader, two copies of the reference-edge test helpers, and 90 lines of parameter-file checks at the head of the model.
     - low
     - hq.spice holds the one netlist reader (subcircuit names, device sizes, the ring's netlist), hq.measure.read_wrdata the one table reader, tests/edges.py the test helpers, and hq/parameters.py the parameter file's reading and checks, so hq/model.py opens with its equations.
     - the tests of hq.spice, hq.measure and the model (``make test``)
   * - D23
     - tt set, N = 12, the band in use clipped at 0.995 of 600 MHz in lock (``band_short_locked_0.995``): the logic locked, lost lock on the second short window, relocked in the same band with every counter cleared and locked again, seven losses of lock in 60 us with no search and no cal_fail. ``band_short_relocking_0.995`` and ``bands_short_locked_0.995`` did the same, and with band 7 at 1.005 (``band_fast_locked_1.005``, ss_hot) and band 0 at 1.005 (``band_fast_bottom_1.005``, N = 8) the fast path tripped every 4 us and band 0 never reached cal_fail. All five failed before the fix.
     - high
     - A second loss of lock in a band before a new search is a lock failure of that band, on the D14 path, with its side from the sign of the summed count error. A lock failure's record stands until a calibration started from reset or the register port, so a band tried after a failure gets no further try once it has locked. The slow cases lose lock twice by that rule, so the bench bounds the reopening of the gates instead: at most one relock in a band after its first loss. Document "Control logic", sections "Lock and loss of lock" and "Lock failure"; note "Control logic: a band half a percent short relocked for ever".
     - ``logic`` bench, cases ``band_short_locked_0.995``, ``band_short_relocking_0.995``, ``bands_short_locked_0.995``, ``band_fast_locked_1.005`` and ``band_fast_bottom_1.005`` beside the 0.98 and 1.02 cases: lock in band 6 at 21.34, 25.83 and 9.50 us, cal_fail at 37.32 and 7.60 us, each within 60 us (hand run of commit 2fa19e6)
   * - D24
     - ss_hot set, N = 12, band 7 raised to 1.02 of 600 MHz in lock (``band_fast_locked``): the fast path tripped 0.54 us after the step, before any count window saw the error, and STATUS read ref_lost = 1 and lock_lost = 0 with the reference present throughout. ``band_fast_bottom`` did the same, and the control-logic document said the trip could not happen in lock.
     - low
     - After a trip the reference domain reads the gap flag of the count window that spans it, and a stale beat sets ref_lost. Otherwise the relock's first window arms the fast path again (cycles 4 to 23), and a second trip there is a lock failure on the fast side that sets lock_lost. A relock that holds phase sets ref_lost, since the trip was a missing edge. Document "Control logic", sections "Registers", "Reference loss" and "Clock-domain crossings"; datasheet, section "Relock"; note "Control logic: a fast band read as a lost reference".
     - ``logic`` bench, cases ``band_fast_locked``, ``band_fast_bottom``, ``band_fast_locked_1.005`` and ``band_fast_bottom_1.005`` end with lock_lost 1 and ref_lost 0; ``missing_edge_in_lock`` and the 48 ``ref_stop_*`` cases still read ref_lost 1
   * - D25
     - The pending list, the converter mismatch note and this table gave attempt 12's figures as held on a line of work that was never landed on main.
     - medium
     - Only main is cited. The converter mismatch note gives attempt 12 as a schematic figure with the command that made it, and the pending list and this table cite only commits that main holds.
     - the pending list and the notes, read against ``git log`` of main at this landing
   * - D26
     - make loop on a clean clone at tt: the model as fitted read a bandwidth 18.1 % off the run, and 4.91 % with its ring scaled to the run's own free-running frequency, because the step fit had a phase step and no frequency step. make loop on commit dc781eb (the same drawn ring) read 16.5 % unscaled and 4.18 % on the row.
     - low
     - The step fit holds each record's frequency step at the slope its own ring starts with, N / (f_ring T_ref) - 1: the core's ring with the pump off for the run and the scaled model, the model's table for the model as fitted. A freely fitted frequency step traded against the first edges and was not taken. The bench prints model_bandwidth_unscaled_pct and model_error_unscaled_pct beside the row's lines. make loop at tt on the same decks: unscaled bandwidth part 16.5 % to 5.18 %, row 4.18 % to 3.70 %. Note "Model agreement: start frequency in the step fit".
     - known-answer records with a phase and a frequency step in tests/test_loop_figures.py, model records with the ring 0.3 % off at N = 8, 10 and 12, and make loop on commits dc781eb and c944056
   * - D27
     - Supply 50 mV low with V_C held (benches/blocks/hq_cco.sp, drawn ring): the ring slowed by 0.21 % at tt at 601 MHz, which gave the +92.7 ps hit of the supply step. On the cells as they stood before this repair the tuning bench's supply_pushing read +0.208 % at tt. Split by the part whose supply steps (``benches/pushing.py --part``), the phase converters' tails gave about +0.4 % and the converter with the ring -0.1 to -0.26 %, so the ring's source was one of two causes, and the larger one was the converters' load on the ring.
     - medium
     - A 30 um two-diode clamp on each phase converter's amp node keeps its tail conducting, so the tail node no longer rises to vdd once a cycle. A hold of the converter's master drain at the ring supply (attempt 3) met 0.074 % at tt but raised the start-in-lock error at tt to 157 ps and broke the settling run's ring fit, so it was taken out. The ring's vr is a port of hq_cco for the benches. supply_pushing stays pending after three recorded attempts (note "Supply pushing of the ring with its loads").
     - project row ``supply_pushing`` (at most 0.05 %, pending) in the ``tuning`` bench at every corner; ``benches/pushing.py`` by part and by attempt; ``make supply-step`` at tt and ss_hot from a settled start (datasheet, section "Supply step"). The planted case in the ring's source that the row would catch is not built, because a fault must turn a passing row into a failing one and the row fails without it.
   * - D39
     - Fast transistors at 125 C and 1.26 V: low phase 43.8 % at 400 MHz.
     - medium
     - Gate hold-down pair widened to 6 um (note "Output clocks: duty cycle at fast transistors and 125 C").
     - ``gate_fast_hot`` bench, row gate_phase_fast_hot

Review of the fractional-N plan
-------------------------------

The plan's section "Fractional-N mode" was reviewed with only the specification and the plan at hand. Each case was worked on a sampled charge-pump loop built from the plan's figures (3.60 MHz bandwidth, 64.9 degrees of phase margin, an 8-bit DTC of 12 ps steps), not on the project's model, so its figures are hand-model estimates. The review ran beside the first build of the mode in the logic and the model, and its findings were checked there. The cases D28 and D31 were confirmed on the project's own model before the fixes: with the first sign-LMS, the gain at N = 10 + 1/256 ran from the right value to 1.57 of it in 1500 reference periods, and from 0.5 to 0.46 (``hq.fractional.model_run`` of commit ba6487c, which still held the first accumulator, at tt with the committed parameter set).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - D28
     - N = 10 + 1/256 (right gain 166.6 codes a VCO period): a sign-LMS on the residue's sign and bb moves the gain away from its right value, because the loop follows the slow residue sawtooth and bb sees only the ringing after each wrap. Started at 50 % it reads 0.30 of the right gain after 20 us, and a 0.5 gain leaves a sawtooth of about 1 ns at the PFD (about -6 dBc at 195 kHz). Busy channels converge.
     - high
     - Within 2^13 of an integer N the logic learns the gain with F moved 2^13 towards the middle of the range, takes F back after the learning updates with the gain scaled by the ratio of the two N_frac, and then holds it. STATUS.locked waits 128 more reference periods. Notes "DTC gain calibration at near-integer channels" and "Control logic: the DTC gain near an integer N". The held gain does not follow a drift of the DTC's step after lock (pending ``frac_gain_held``).
     - ``logic`` bench, cases of the mode at 10 + 1/256 and 11.99 at the three corners and the gain from 50 and 150 %; project rows ``frac_cold_start`` and ``frac_spur`` in the ``model`` bench at every corner
   * - D29
     - An INL of 2 steps (24 ps) at N = 10 + 1/256 with the right gain: -33.1 dBc for a one-period sine shape, -32.1 dBc for a 4-step error at the top bit, against the -40 dBc row; 10.3 and 14.5 ps rms in band.
     - high
     - The plan's 2 steps does not hold. The model gives -36.0 to -36.8 dBc for a bow of 2 steps at the right gain, so the DTC's requirement is a bow of at most 1 step (-42.1 to -42.8 dBc), with the gain settled between the right gain and 1 % below it (note "DTC requirements", sections "INL and the fractional spur" and "Where the plan's budgets do not hold"). Only the bow is modelled. The sine and top-bit shapes are for the DTC's block deck, which is not built (pending ``dtc_transistors``).
     - project row ``frac_spur`` (model with the logic, bow of 1 step) at every corner; ``benches/fractional.py spur`` by hand
   * - D30
     - 12 ps steps, ideal gain, no INL: quantisation alone gives 3.4 ps rms at N = 10 + 1/2^16, 8 + 946/2^16 and 11 + 2605/2^16, and about 10 % of the channels scanned exceed the plan's 2 ps residue budget.
     - medium
     - No change: the budget is the plan's, not a limit. The model gives 4.8 ps at 11.99 with the gain held right and a bow of 1 step, and 2.17 ps with the logic's calibration; frac_jitter reads 7.285 ps against 15 ps. The shaped rounding of the code proposed for it is not built. Only N_frac = 11.99 is judged.
     - project row ``frac_jitter`` at tt; ``benches/fractional.py jitter`` by hand
   * - D31
     - Count windows launched from ref's rising edge: fb edges follow the delayed reference over a whole VCO period, so a window edge inside that spread delays lock (2.9 to 8.2 us for four exact windows) or never declares it (599.4 MHz).
     - high
     - The assumption does not hold in hq_ctrl: the window's boundary and the reference beat are launched on ref's falling edge, half a period from the lock point, so fb's spread of one VCO period stays clear of it. No change.
     - ``logic`` bench, cold starts of the mode at 11.99 (599.5 MHz), 10 + 1/256 and 8.5 at the three corners; ``frac_cold_start``
   * - D32
     - Cold start in the mode: gain settling of 7.5 to 9.6 us with a plausible step, 18.7 us in all, and near-integer channels never settle (D28).
     - medium
     - Three gears for the gain and the learning of D28. Cold start with the gain settled: 16.95 us at tt (sign-off run of the model bench at 99851c5), 17.99 and 17.35 us at ss_hot and ff_cold (committed parameter sets). The margin to 20 us is 2.0 to 3.0 us.
     - project row ``frac_cold_start`` at every corner
   * - D33
     - No freeze rule for the gain: after a recalibration's search with the pump off and fb 0.5 to 1.5 % off, the gain error at 10 + 1/256 is 16.8 codes rms and 47 codes at worst.
     - medium
     - The gain adapts only while locked, with the reference present and no trip seen, and holds across relocks, recalibration and integer mode. The DTC sits at its idle code while the pump is off.
     - ``logic`` bench, reference stop and return in the mode and a FRAC write in lock
   * - D34
     - N = 12 with F > 0 asks the counter for 13, which it cannot give: F = 1 loses a VCO period every 1.31 ms, F = 32768 leaves a 1.67 ns sawtooth.
     - medium
     - Any write that would leave frac_en set with N = 12 and F > 0 is refused with STATUS.err, and the register keeps its value (control-logic document, section on the mode).
     - ``logic`` bench, the refusal cases of the mode and the reset test
   * - D35
     - A 0/1 LSB dither biases the ratio by 0.5/2^16 (0.95 ppm at 400 MHz), and a +/-1 dither at N = 8, F = 0 asks for a modulus of 7.
     - low
     - The dither enters as d_k - d_(k-1), so its sum stays bounded and the mean ratio is exact, and it is off at F = 0. Each calibration start clears the sum and the dither memory, so nothing can borrow.
     - project row ``frac_ratio`` (at most 1e-6; 1.14e-7 at tt) at every corner; tests of hq.frac in ``make test``
   * - D36
     - The time at which the DTC code changes is not defined: a code launched from ref's rising edge changes while that edge is still inside the DTC (up to 2.5 ns, 3.75 ns at a slow corner), and a mixed code at a wrap can be wrong by 166 steps.
     - medium
     - The code changes on ref's falling edge and div on the next rising edge, where hq_counter takes the swallow count just after fb's fall (deck ``benches/blocks/hq_divider_switch.sp``, schematic); div and bb are constrained in the flow. Note "Control logic: where hq_counter takes the modulus in the fractional-N mode". Before the gain converges at N_frac 9 to 10 the counter can take a modulus one period late, once (pending ``frac_late_modulus``).
     - ``flow`` bench (setup 0.2461 ns at the slow corner at cddd765); ``logic`` bench, known-answer cases against hq.frac over 1000 updates
   * - D37
     - A 5 % pump mismatch with a 300 ps reset pulse sets a 15 ps static offset, so bb reads 1 in 99.9 % of cycles, and a 3 % drift of the DTC's step leaves the gain 1.5 codes off.
     - medium
     - Not fixed. The model drives no pump current while UP and DN overlap in the reset pulse, so it does not show this offset (pending ``frac_pump_offset``).
     - none yet
   * - D38
     - A range of exactly 2.5 ns at the shortest corner: an INL of -2 steps at the top leaves the last 0.8 % of residues out of reach, and gain wander needs codes above 255.
     - low
     - The DTC's step at tt is 14.5 ps with the kit's gate-delay spread between corners (deck ``benches/blocks/dtc_spread.sp``), so 255 steps span 2.641 ns at ff_cold, 5.6 % over one 400 MHz period. The code cannot pass 255, because the largest residue (1023) times the largest gain word (65535) gives 255 after the shift.
     - tests of ``hq.frac.dtc_for`` in ``make test``
