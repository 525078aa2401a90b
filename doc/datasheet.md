# hadal-quad datasheet

hadal-quad is a quadrature clock generator for the PHY of a wide stacked-memory interface, built in IHP SG13G2 1.2 V CMOS. It multiplies a 50 MHz reference by an integer N from 8 to 12 and drives four clock pins at 0, 90, 180 and 270 degrees, from 400 to 600 MHz. The IP is two parts that you place together: the analog core hq_core (SPICE, sg13_lv devices, rppd and rhigh resistors, cap_cmim capacitors) and the control logic hq_ctrl (SystemVerilog), which starts the loop, picks the band, watches lock and the reference, and holds the registers.

The loop is a current-controlled PLL around a self-biased V-I converter. The converter turns the loop-filter voltage V_C into a current I_X = V_C / R_b, where R_b is set by a 3-bit band code, and mirrors of I_X set both the charge-pump current and the ring current. The loop bandwidth then follows the reference whatever N is. A four-stage pseudo-differential ring gives eight taps 45 degrees apart, and one differential-to-single-ended converter and one glitch-free gate for each phase bring the quadrature taps to the pins.

This release is not signed off (SIGNOFF OPEN). Two of the 20 mismatch samples miss the 3 degree quadrature row. Every other row of the specification is met at every corner. The recovery time after a supply step is not measured yet (section "Supply step"). Each figure below names the run that made it and says whether it comes from the extracted layout, the schematic, the model or the RTL.

## Block diagram

```
                       rst_n, addr, wdata, we, rdata
                                   |
                              +---------+  band, div, bias_en, vc_force, pump_en, gate_en
ref --+---------------------> | hq_ctrl | ------------------------------------------------+
      |                       +---------+                                                 |
      |                         ^     ^                                                   |
      |                      fb |     | dn                                                v
      |   +-------------------------------------------------------------------------------------+
      |   | hq_core                                        +--- pbias (mirrors of I_X) ---+      |
      |   |                                                v                              |      |
      +---|--> hq_pfd --up/dn--> hq_cp --I_CP--> V_C --> hq_vi (R_b, R_LP) --pbias--> hq_cco     |
          |      ^                                 |                            (drawn, 4 stages)|
          |      |                               hq_lf                                  |        |
          |      |                        (C_main, C_ripple, force)                     v        |
          |      +------ fb --- hq_divider <--- divclk --- hq_phase_gen (8 hq_dts, 4 hq_gate) -----> clk0, clk90,
          |             (hq_prescaler, hq_counter)                                               |   clk180, clk270
          +--------------------------------------------------------------------------------------+
```

## Pins

You connect the reference to both parts (ref on hq_core, ref_clk on hq_ctrl), and fb and dn from the core to the logic. The control bus between the two (band, div, bias_en, vc_force, pump_en, gate_en) stays inside the IP. The pins that the rest of the chip sees are these:

| Pin | Direction | Part | Description |
|---|---|---|---|
| vdd, vss | supply | hq_core | 1.2 V +/- 5 % |
| ref | in | hq_core, hq_ctrl (ref_clk) | 50 MHz CMOS reference |
| rst_n | in | hq_ctrl | asynchronous reset, active low; the gates are closed while it is low |
| addr[3:0], wdata[7:0], we | in | hq_ctrl | register port, sampled on the rising edge of the reference |
| rdata[7:0] | out | hq_ctrl | register read data, decoded from addr without a clock |
| clk0, clk90, clk180, clk270 | out | hq_core | quadrature clocks, N times the reference, for 100 fF each |

The control bus, for reference when you drive hq_core on its own:

| Pin of hq_core | Direction | Description |
|---|---|---|
| band0 to band2 | in | band code, band 7 is the fastest |
| div0 to div2 | in | S = N - 8, from 0 to 4 |
| bias_en | in | converter on; low closes the gates, and about 50 ns later stops the ring and discharges V_C |
| vc_force0, vc_force1 | in | 0 releases V_C; 1, 2 and 3 tie the filter to V_mid, 0.35 V and vdd - 0.35 V |
| pump_en | in | low steers both pump currents to the replica node and holds the PFD cleared |
| gate_en | in | enable of the output gates, which open in the order 0, 90, 180, 270 |
| fb | out | divider output, to hq_ctrl |
| dn | out | the PFD's down pulse, to the reference watchdog of hq_ctrl |

## Registers

The register port is synchronous to the reference. A write is taken on the rising edge while we is high, from the third reference cycle after rst_n is released. Addresses 4 to 15 read 0 and ignore writes.

| Address | Register | Field | Reset | Behaviour |
|---|---|---|---|---|
| 0 | CTRL | bit 0 enable | 1 | 0 turns the converter off and closes the gates, 1 starts the sequencer |
| | | bit 1 recal | 0 | write 1 while enabled to start a recalibration; reads 0 |
| | | bit 2 band_override | 0 | the next calibration skips the search and uses BAND |
| 1 | DIV | bits 7:0 N | 10 | 8 to 12. Any other value is refused, sets STATUS.err and keeps N. A new valid N starts a recalibration |
| 2 | BAND | bits 2:0 | 0 | write the override band; read the band in use |
| 3 | STATUS | bit 0 locked | 0 | four exact count windows seen, gates open |
| | | bit 1 cal_fail | 0 | the target is out of reach, or lock failed in a band with no further try; pump off, V_C at V_mid, gates closed until a recalibration |
| | | bit 2 ref_lost | 0 | sticky, write 1 to clear; the reference watchdog tripped |
| | | bit 3 lock_lost | 0 | sticky, write 1 to clear; a count window went wrong while locked |
| | | bit 4 err | 0 | sticky, write 1 to clear; a DIV write was refused |

A write that starts a recalibration always takes effect, whatever cycle it lands on. A write on the very cycle on which the sequencer takes div or band_override costs three more reference cycles.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.14 | 1.2 | 1.26 | V |
| Temperature | -40 | 27 | 125 | C |
| Reference frequency | | 50 | | MHz |
| Reference edges (10 to 90 %), as the testbenches drive it through a kit buffer | | 0.1 | | ns |
| N | 8 | | 12 | |
| Output frequency (N times the reference) | 400 | | 600 | MHz |
| Load on each clock pin | | 100 | | fF |

Every figure is judged at three corners, which span the supply and temperature ranges with process and passives moved together:

| Corner | MOS | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.2 V | 27 C | typical |
| ss_hot | slow | 1.14 V | 125 C | worst case |
| ff_cold | fast | 1.26 V | -40 C | best case |

## Results

Every figure in this table but the three flow rows comes from one clean-clone CI run: `.ci/run` on commit 3136f0f, started 2026-12-22 at 03:39 UTC, which runs `signoff run -j 5` on both configurations (`signoff/hadal_quad.toml` and `signoff/hadal_quad_ring.toml`) and writes each bench's log under `build/signoff/NAME/spec/BENCH/CORNER/`. It is called run CI-3136f0f below and in the README. The margin is the distance to the limit at the worst corner, negative where the row is missed.

The sources are:
- extracted: the ring hq_cco extracted from its drawn layout (capacitance only), every other cell on its schematic with estimated wire loads, on the kit's transistors and passives;
- model: the phase-domain model (`hq/model.py`) fitted at each corner to the block decks, which hold the extracted ring;
- RTL: hq_ctrl in Icarus under cocotb, with the model closing the loop.
- routed layout: hq_ctrl placed and routed by the kit's OpenROAD flow, with the flow's extracted RC, timed at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners. Run CI-3136f0f predates the flow, so these rows come from `signoff sim signoff/hadal_quad.toml flow` on 2026-12-22 from 05:08 UTC (note "hq_ctrl through the OpenROAD flow").

| Row | Figure | Limit | tt | ss_hot | ff_cold | Margin | Source | Bench |
|---|---|---|---|---|---|---|---|---|
| range_low | Lowest frequency, band 0 at V_C = 0.35 V | 400 MHz at most | 266.49 MHz | 242.13 MHz | 298.34 MHz | 101.66 MHz (ff_cold) | extracted | tuning |
| range_high | Highest frequency, band 7 at V_C = vdd - 0.35 V | 600 MHz at least | 811.58 MHz | 657.08 MHz | 986.34 MHz | 57.08 MHz (ss_hot) | extracted | tuning |
| range_high_drawn | The same, in the drawn ring's own configuration | 600 MHz at least | 811.58 MHz | 657.08 MHz | 986.34 MHz | 57.08 MHz (ss_hot) | extracted | ring |
| band_overlap | Least overlap of adjacent bands across 400 to 600 MHz | 10 % at least | 90.8 % | 89.6 % | 91.8 % | 79.6 % (ss_hot) | extracted | tuning |
| divide_ceiling | Divide error with the ring at its ceiling (band 7, V_C at vdd), project row | 0 counts | 0 | 0 | 0 | 0 | extracted | tuning |
| bandwidth_n8 | Closed-loop -3 dB bandwidth at N = 8 | 2.5 to 5 MHz | 3.569 MHz | 3.597 MHz | 3.666 MHz | 1.069 MHz (tt) | model | model |
| bandwidth_n12 | Closed-loop -3 dB bandwidth at N = 12 | 2.5 to 5 MHz | 3.622 MHz | 3.464 MHz | 3.686 MHz | 0.964 MHz (ss_hot) | model | model |
| cold_start | Cold start to lock with band search, worst of N = 8, 10 and 12 | 20 us at most | 9.04 us | 9.06 us | 9.00 us | 10.94 us (ss_hot) | model and RTL | model |
| jitter | Integrated jitter, 10 kHz to 25 MHz at 600 MHz (estimate) | 15 ps at most, tt | 14.211 ps | | | 0.789 ps | extracted and model | model |
| jitter_stretch | The same, stretch row, gates nothing | 10 ps at most, tt | 14.211 ps | | | -4.211 ps, missed | extracted and model | model |
| lock_typical | Largest phase error over ten periods started in lock, N = 10 | 100 ps at most, tt | 46.89 ps | | | 53.11 ps | extracted | loop |
| lock_corners | The same at every corner | 100 ps at most | 46.89 ps | 45.47 ps | 67.34 ps | 32.66 ps (ff_cold) | extracted | loop |
| ratio_typical | Output over reference frequency over those ten periods | 9.99 to 10.01, tt | 10.00478 | | | 0.00522 | extracted | loop |
| ratio_corners | The same at every corner | 9.99 to 10.01 | 10.00478 | 10.00465 | 10.00590 | 0.00410 (ff_cold) | extracted | loop |
| loop_count | clk0 edges off N in those runs | 0 at most | 0 | 0 | 0 | 0 | extracted | loop |
| loop_correction | Sign of the correction, 1 where it cancels the start offset | 1 at least | 1 | 1 | 1 | 0 | extracted | loop |
| settle_count | clk0 edges off N over the last ten periods of the settling run, project row | 0 at most | 0 | 0 | 0 | 0 | settling run | loop |
| spur | Reference spur on clk0 at N = 10 | -32 dBc at most | -67.20 dBc | -75.76 dBc | -64.13 dBc | 32.13 dB (ff_cold) | extracted | loop |
| model_agreement | Model against the settling run, larger of the bandwidth and edge parts | 20 % at most | 3.39 % | 2.48 % | 2.49 % | 16.61 % (tt) | model and settling run | loop |
| power | Supply power at N = 12, 600 MHz, five periods in lock | 10 mW at most, tt | 3.095 mW | | | 6.905 mW | extracted | loop |
| quadrature_corners | Worst spacing off 90 degrees at the pins | 3 deg at most | 0.429 deg | 0.465 deg | 0.435 deg | 2.535 deg (ss_hot) | extracted | quadrature |
| quadrature_mismatch | The same, worst of 20 mismatch samples | 3 deg at most, tt | 3.3505 deg (sample 8) | | | -0.3505 deg, missed | extracted, with mismatch | quadrature |
| duty_stretch | Worst duty error over the 20 samples, stretch row, gates nothing | 2 % at most, tt | 1.5113 % (sample 14) | | | 0.4887 % | extracted, with mismatch | quadrature |
| gate_phase | Shortest high or low phase while the gates switch or the reference stops | 45 % at least | 49.18 % | 47.33 % | 48.32 % | 2.33 % (ss_hot) | extracted | gate |
| gate_cases | Gate bench cases that break a rule (pulse counts, order, runts, close) | 0 | 0 | 0 | 0 | 0 | extracted | gate |
| logic_bench | Failed cases of the logic bench | 0 | 0 | | | 0 | RTL | logic |
| logic_cases | Cases run | 6 at least | 102 | | | 96 | RTL | logic |
| logic_reset | Outputs X or Z after reset | 0 | 0 | | | 0 | RTL | logic |
| flow_setup | Worst setup slack of the routed logic, slow and fast Liberty corners with a 5 % derate | 0 ns at least | 1.4487 ns (slow), 1.6315 ns (fast) | | | 1.4487 ns (slow) | routed layout | flow |
| flow_hold | Worst hold slack, the same corners | 0 ns at least | 0.3414 ns (slow), 0.1072 ns (fast) | | | 0.1072 ns (fast) | routed layout | flow |
| flow_route | Detailed-route violations | 0 at most | 0 | | | 0 | routed layout | flow |

The settling run closes the loop from a 2 ns phase step with a behavioural ring, phase generator and divider fitted at that corner, and the PFD, pump, filter and converter on transistors. The rows held by the ten-period runs have every block on transistors with the ring extracted. The whole loop on transistors from the same step is in the section "Lock transient".

The drawn ring's own configuration also passed DRC in the kit's KLayout deck (0 errors), LVS against `circuits/hq_cco.sp` (34 devices and 11 ports match), extraction and its layout fault in the same run.

## Power by block

At 600 MHz (N = 12) and tt the core draws 2.580 mA, 3.095 mW, with the 100 fF pin loads. The supply current is not split inside hq_core, which has one vdd pin, so the blocks below come from the benches that hold them.

| Block | Power | How it is found | Source |
|---|---|---|---|
| Whole core | 3.095 mW | power run of the loop bench, every block on transistors | extracted |
| Phase generator (eight converters, their bias line and four gates with their pins) | 2.109 mW | its own supply in the quadrature bench at 602.73 MHz | extracted |
| Ring | 0.480 mW | 400.4 uA from the ring's source at 601.85 MHz, in the model bench's jitter runs | extracted |
| Converter, pump, PFD, filter and divider | 0.51 mW | the whole core less the two above | extracted, by difference |
| Control logic | not simulated | hq_ctrl is not in the transistor deck | |

All four figures come from run CI-3136f0f. The phase generator and the ring are measured in decks of their own at about 602 MHz, so the difference carries an error of a few percent of each.

## Start-up

After rst_n is released (or CTRL.enable is set), the sequencer raises bias_en and forces V_C to V_mid, and waits 16 reference cycles. It then searches the band with the pump off. Each count waits 16 cycles and counts fb edges over a window of M = 32 reference cycles. The search takes three binary steps from band 4, counts the band it ends on once more, and keeps whichever of that band and the band above counts closer to M. Band 7 counting short, or band 0 counting over, is counted again with V_C at the far end of its window, where it must clear M by one count. Otherwise the target is out of reach: cal_fail is set, the pump stays off and the gates stay closed.

The sequencer then releases V_C and turns the pump on. Lock is declared after four consecutive windows with exactly M counts. locked is then set, gate_en rises, and the gates open in the order 0, 90, 180, 270.

| Cold start, reset release to locked | N = 8 | N = 10 | N = 12 |
|---|---|---|---|
| tt | 9.04 us | 7.30 us | 8.02 us |
| ss_hot | 7.30 us | 7.36 us | 9.06 us |
| ff_cold | 9.00 us | 7.96 us | 8.02 us |

These are RTL figures, hq_ctrl in Icarus with the model fitted at each corner closing the loop, from the cold starts of the model bench in run CI-3136f0f (row cold_start). The specification allows 20 us.

## Relock

While locked, a count error summed to two counts, or one window off by more than one count, clears locked, sets lock_lost and closes the gates. A new N or CTRL.recal starts a recalibration: gate_en falls, the pump turns off in the same cycle, the new N reaches the divider two cycles later and the search starts again.

When the reference stops, a watchdog on fb trips after three fb edges without a reference beat, and in lock a faster path trips when dn is still high at the falling edge of fb. A trip drops pump_en and gate_en at once and holds the band and V_C. When the reference returns, the logic sets ref_lost, relocks in the held band without a search and reopens the gates after four exact windows. STATUS.locked keeps its value while the reference is absent, so you should read gate_en's effect at the pins or STATUS.ref_lost rather than locked during a gap.

| Reference stopped for 500 ns | Held V_C step, worst N | Limit | Relock after the return | Relock, windows from the start of acquisition |
|---|---|---|---|---|
| in lock | 13.9 mV (N = 12) | 30 mV | 2.86 to 3.51 us | 4.2 to 5.2 |
| in acquisition | 79.7 mV (N = 12) | 100 mV | 2.85 to 4.18 us | 4.2 to 6.2 |

A relock that has not locked after eight windows with the reference present starts a search. When lock fails in a band, the band next to it on the side of the miss is tried once, and a second failure ends in cal_fail. These are RTL figures from the logic bench of run CI-3136f0f.

## Supply step

The response to a supply step comes from `make supply-step` (`benches/supply.py`), which runs the whole core on transistors with the ring extracted, at tt and N = 10. The core starts in lock at band 4 and V_C 0.583826 V, the start that the loop bench's transistor part finds at tt in run CI-3136f0f, and runs for 1.4 us. Its own supply vdd_core falls from 1.2 V to 1.15 V over 2 ns at 600 ns, while the reference buffer stays at 1.2 V. The phase error is fb minus ref at each reference edge, positive when fb is late. The recovery is the time from the step until the phase error stays within 10 ps of its mean over the five reference edges before the step. Source: extracted ring, schematic of the other cells. Run: `make supply-step`, started 2026-12-22 at 05:52 UTC on the cells of commit 3136f0f, 2389 s of CPU and 72332 time points in the step run.

| Figure | tt |
|---|---|
| Phase error before the step, mean of five reference edges | -30.90 ps |
| Drift of the phase error over those edges | +0.34 ps a reference period |
| Phase hit, largest phase error after the step | +92.73 ps, 35.8 ns after the step |
| Largest departure from the level before the step | +123.63 ps |
| Recovery to within 10 ps of the level before the step | not reached within the 800 ns after the step |
| Phase error at the end, mean of the last five reference edges | -15.96 ps |
| clk0 edges off N in the 39 reference periods after the step | 0 |

The drop slows the core, so fb arrives 115 ps later at the first reference edge after the step. The loop pulls the error back through zero about 390 ns after the step and on below it, with no cycle slip and no count error. The recovery figure is missing. The loop's slow settling tail is still running when the step comes, 600 ns after the start in lock (0.34 ps a reference period, from -40.8 ps at 160 ns), and after the step the error passes the level before it and keeps falling by about 0.45 ps a reference period, so it ends 14 ps from that level, and neither level is a settled one. An earlier run with the step at 300 ns of a 1 us run (started 04:54 UTC) gave a hit of +85.72 ps, 124.27 ps from a level of -38.54 ps that was still moving by 0.68 ps a period, and no recovery either. A recovery time needs a start that has settled, which at this drift takes several microseconds of the whole core, or a recovery measured against the settled level after the step. The row supply_step_recovery in `signoff/pending` stands until one of those is made.

![Supply step at tt](plots/supply_step.png)

## Quadrature over mismatch

The quadrature bench of run CI-3136f0f also runs the ring, the converter and the phase generator at tt for 20 mismatch samples, with the kit's mismatch models and ngspice's seed set to the sample's number (1 to 20). Each sample tunes to 600 MHz on its own and is measured at the clock pins with 100 fF each, on the extracted ring. No trim is applied. The spread below comes from `make mismatch RUN_FOLDER=build/signoff/hadal_quad RUN_NAME=CI-3136f0f` (`hq/mismatch.py`), which reads the four spacings and four duty cycles that each sample's log prints, checks them against the figures the bench printed and draws the histograms. Source: extracted ring, schematic of the other cells, with mismatch.

| Spacing | Mean | Sigma | Worst (sample) |
|---|---|---|---|
| clk0 to clk90 | 89.998 deg | 1.022 deg | 92.874 deg (14) |
| clk90 to clk180 | 90.482 deg | 1.205 deg | 93.350 deg (8) |
| clk180 to clk270 | 89.522 deg | 1.548 deg | 86.859 deg (6) |
| clk270 to clk0 | 89.998 deg | 1.095 deg | 92.414 deg (10) |
| All 80 spacings | 90.000 deg | 1.258 deg | 93.350 deg (8) |

| Pin | Mean duty cycle | Sigma | Worst (sample) |
|---|---|---|---|
| clk0 | 50.067 % | 0.389 % | 50.853 % (6) |
| clk90 | 49.900 % | 0.503 % | 48.489 % (14) |
| clk180 | 49.758 % | 0.362 % | 49.221 % (8) |
| clk270 | 49.868 % | 0.416 % | 50.856 % (14) |
| All 80 pins | 49.898 % | 0.428 % | 48.489 % (14) |

Two samples miss the specification's 3 degree limit: sample 8 (93.350 deg, 3.3505 deg off) and sample 6 (86.859 deg, 3.1408 deg off). The row quadrature_mismatch is therefore not met, and it stays on the pending list. Every duty cycle lies inside the 48 to 52 % band of the stretch row, the worst 1.511 % off 50 %. The mean spacing from clk90 to clk180 sits 0.48 deg above 90 deg, near the 90.429 deg that the same bench gives at tt without mismatch, so most of the spread is random and not a shift of the mean.

![Spacings and duty cycles over mismatch](plots/mismatch.png)

## Lock transient

`make loop` (`benches/loop.py --full`) locks the whole loop on transistors, every block of hq_core with the ring extracted, at tt and N = 10 from a 2 ns phase step. It finds the band and V_C for 500 MHz, runs the core with the pump off until the first fb edge that the divider follows with a full count of N, enables the pump 2 ns before that edge and starts the buffered reference 2 ns after it. The run then lasts 1.5 us with a 20 ps time step. The model fitted at tt starts from the same step and the same ring frequency beside it. Source: extracted ring, schematic of the other cells, and the model. Run: `make loop` on 2026-12-22 from 04:53 UTC, on the cells of commit 3136f0f, on a fresh build folder.

| Figure | tt |
|---|---|
| Largest phase error over the last ten reference periods | 22.87 ps |
| Mean phase error over the last ten reference periods | -22.0 ps |
| Output over reference frequency over the last ten periods | 10.00010 |
| Reference spur on clk0 over the last ten periods | -73.96 dBc |
| Fitted bandwidth and damping, transistors | 2.685 MHz, 1.54 |
| Fitted bandwidth and damping, model | 2.817 MHz, 1.47 |
| Model against the run, larger of the bandwidth and edge parts | 4.91 % (edge part 4.09 %) |
| Supply power at N = 12, five periods in lock (power part of the same bench) | 3.095 mW, 2.580 mA |
| CPU of the 1.5 us run | 2739 s, 79114 time points |

The loop settles within about 0.3 us and holds V_C at 0.5837 V, in band 4. These figures are not the sign-off rows, which come from the two-run form of the loop bench in the results table, and they agree with them within the limits. The power part runs the same deck as the sign-off bench and gives the same 3.095 mW.

![Lock transient at tt](plots/lock_transient.png)

## Phase noise

The random jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient. The ring's impulse sensitivity comes from small charge kicks on the extracted ring, the device noise from `.noise` at eight bias points of the cycle, and the loop's transfer of each source from the model fitted at tt. At 600 MHz (N = 12, band 6, V_C 0.625 V) and tt, run CI-3136f0f gave 14.211 ps from 10 kHz to 25 MHz:

| Source | Integrated jitter |
|---|---|
| Converter (hq_vi and its master mirror) | 13.27 ps |
| R_LP | 2.70 ps |
| Ring source, thermal and flicker | 2.62 and 2.19 ps |
| Ring stages, thermal and flicker | 1.97 and 1.38 ps |
| Pump | 1.05 ps |
| Total | 14.21 ps |

The reference, the divider, the phase generator and the supply add noise that is not in the estimate. The plot comes from `HQ_EXTRACTED=build/extracted python3 benches/model.py --corner tt --plot doc/plots/phase_noise.png` on 2026-12-21 (extracted ring and model), on the same cells. That run gave 14.215 ps and the same parts to the second decimal, so it was not made again.

![Phase noise by source](plots/phase_noise.png)

## Tuning

Each band covers nearly 2 to 1 over the V_C window, and adjacent bands overlap by about 90 %, so the band search always finds a band with V_C well inside its window. The curves come from the tuning bench by hand on 2026-12-21, `HQ_EXTRACTED=build/ring/extracted_b python3 benches/tuning.py --corner CORNER --levels 5` on the extracted ring (solid) and the same without HQ_EXTRACTED on the schematic (dashed), plotted by `hq/tuning_plot.py`. Those runs were made on the same cells as run CI-3136f0f, and the window ends of bands 0, 3 and 7 that the note "hq_cco: extracted ring against its schematic" lists agree with the tuning bench of run CI-3136f0f at every corner to the 0.1 MHz that it prints. The sign-off bench runs only the two window ends, so the curves between them come from the hand runs.

![Tuning curves](plots/tuning.png)

## Area

The ring is drawn, and its area is the cell's bounding box. No other block is drawn yet, so each area is an estimate from its schematic by `make area` (`hq/area.py`), which reads `circuits/*.sp` through the hierarchy of hq_core. Each transistor is counted at its gate area W times L times the layout area that the drawn ring takes for each um² of its gates (8.63), or at half the kit's smallest inverter (sg13g2_inv_1, 2.72 um²), whichever is larger. Each cap_cmim counts its plate with 0.6 um on every side, as in the drawn ring, and each rppd or rhigh strip twice its body. The capacitance column uses the kit's MIM density of 1.5 fF/um² at tt. Routing between the blocks is not included.

| Block | Cell | Transistors | Gate area | MIM | Area | Source |
|---|---|---|---|---|---|---|
| Loop filter | hq_lf | 32 | 7.8 um² | 20.51 pF | 15389 um² | estimated |
| Phase generator | hq_phase_gen | 427 | 231.9 um² | 0.15 pF | 2647 um² | estimated |
| V-I converter | hq_vi | 99 | 91.5 um² | 0.27 pF | 2187 um² | estimated |
| Ring | hq_cco | 114 | 114.8 um² | 0.60 pF | 1440 um² (67.94 by 21.20 um) | drawn |
| Charge pump | hq_cp | 70 | 53.3 um² | 0.51 pF | 1006 um² | estimated |
| Divider | hq_divider | 144 | 9.9 um² | | 392 um² | estimated |
| PFD | hq_pfd | 49 | 6.7 um² | | 141 um² | estimated |
| hq_core | | 935 | 515.9 um² | 22.04 pF | 23203 um² (0.0232 mm²) | drawn ring and estimates |
| Control logic | hq_ctrl | 1117 cells | | | 16513 um² of cells, 37662 um² of core (195.4 by 192.8 um) | placed and routed |

The loop filter's 20 pF C_main takes two thirds of the core. The control logic's area comes from the kit's OpenROAD flow (`make flow`, sign-off bench `flow`), whose floorplan fills the core to 40 % with cells and the rest with filler (note "hq_ctrl through the OpenROAD flow"). It is not in the hq_core total. The ring's cell size comes from `make layout` with the layout script of commit 3136f0f, which draws it at 67.94 by 21.20 um, the same 1440.3 um² that LVS reports in run CI-3136f0f. The estimates come from `make area` on 2026-12-22, on the cells of commit 3136f0f.

![hq_cco layout](plots/hq_cco_layout.png)

## Plots

| Plot | What it shows | Made by |
|---|---|---|
| `plots/tuning.png` | ring frequency of every band against V_C at the three corners | `hq/tuning_plot.py` from the curves of the tuning bench run by hand with five levels, 2026-12-21 |
| `plots/lock_transient.png` | V_C and the phase error of the whole loop on transistors from a 2 ns step | `make loop` (`benches/loop.py --full --plot`), 2026-12-22 |
| `plots/supply_step.png` | supply, V_C and the phase error through a 50 mV supply drop | `make supply-step` (`benches/supply.py --plot`), 2026-12-22 from 05:52 |
| `plots/phase_noise.png` | phase noise by source at 600 MHz | `benches/model.py --plot`, 2026-12-21 |
| `plots/mismatch.png` | spacings and duty cycles of the 20 mismatch samples, stacked by spacing and by pin | `make mismatch` (`hq/mismatch.py --plot`) on run CI-3136f0f |
| `plots/hq_cco_layout.png` | the drawn ring | `klayout -zz -r layout/plot.py` after `make layout`, 2026-12-22 |
