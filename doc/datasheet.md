# hadal-quad datasheet

hadal-quad is a quadrature clock generator for the PHY of a wide stacked-memory interface, built in IHP SG13G2 1.2 V CMOS. It multiplies a 50 MHz reference by an integer N from 8 to 12 and drives four clock pins at 0, 90, 180 and 270 degrees, from 400 to 600 MHz. A fractional-N mode, which multiplies by N + F / 2^16, is built in the control logic and the model, and its digital-to-time converter (DTC, hq_dtc) is built on transistors on the reference path of hq_core (section "Fractional-N mode"). The IP is two parts that you place together: the analog core hq_core (SPICE, sg13_lv devices, rppd and rhigh resistors, cap_cmim capacitors) and the control logic hq_ctrl (SystemVerilog), which starts the loop, picks the band, watches lock and the reference, and holds the registers.

The loop is a current-controlled PLL around a self-biased V-I converter. The converter turns the loop-filter voltage V_C into a current I_X = V_C / R_b, where R_b is set by a 3-bit band code, and mirrors of I_X set both the charge-pump current and the ring current. The loop bandwidth then follows the reference whatever N is. A four-stage pseudo-differential ring gives eight taps 45 degrees apart, and one differential-to-single-ended converter and one glitch-free gate for each phase bring the quadrature taps to the pins.

Both sign-off configurations end in SIGNOFF PASS in run CI-103ded4, and every row of the specification is met at every corner. A finding that no row judges remains on the pending list: the supply step has not been run on the present cells (section "Supply step"). The duty-cycle stretch row is met over mismatch (1.17 % against 2 %) since the gates' hold-down pair was widened (section "Quadrature over mismatch"). The fractional-N mode adds seven findings to that list, among them the DTC's jitter estimate at ss_hot and its delay at code 0 (section "Open items of the mode"). Each figure below names the run that made it and says whether it comes from the extracted layout, the schematic, the model or the RTL.

## Block diagram

```
                       rst_n, addr, wdata, we, rdata
                                   |
                              +---------+  band, div, bias_en, vc_force, pump_en, gate_en, dtc[7:0]
ref --+---------------------> | hq_ctrl | ------------------------------------------------+
      |                       +---------+                                                 |
      |                         ^     ^     ^                                             |
      |                      fb |  dn |     | bb                                          v
      |   +-------------------------------------------------------------------------------------+
      |   | hq_core                                                                              |
      +---|--> hq_dtc --refd--+--> bang-bang flop (sg13g2_dfrbp_1, D = fb) --> bb                |
          |   (dtc[7:0])      |                                                                  |
          |+------------------+                            +--- pbias (mirrors of I_X) ---+      |
          ||                                               v                              |      |
          |+-> hq_pfd --up/dn--> hq_cp --I_CP--> V_C --> hq_vi (R_b, R_LP) --pbias--> hq_cco     |
          |      ^                                 |                            (drawn, 4 stages)|
          |      |                               hq_lf                                  |        |
          |      |                        (C_main, C_ripple, force)                     v        |
          |      +------ fb --- hq_divider <--- divclk --- hq_phase_gen (8 hq_dts, 4 hq_gate) -----> clk0, clk90,
          |             (hq_prescaler, hq_counter)                                               |   clk180, clk270
          +--------------------------------------------------------------------------------------+
```

## Pins

You connect the reference to both parts (ref on hq_core, ref_clk on hq_ctrl), and fb and dn from the core to the logic. The control bus between the two (band, div, bias_en, vc_force, pump_en, gate_en, and the fractional-N mode's dtc[7:0] and bb) stays inside the IP. The pins that the rest of the chip sees are these:

| Pin | Direction | Part | Description |
|---|---|---|---|
| vdd, vss | supply | hq_core | 1.2 V +/- 5 % |
| ref | in | hq_core, hq_ctrl (ref_clk) | 50 MHz CMOS reference |
| rst_n | in | hq_ctrl | asynchronous reset, active low; the gates are closed while it is low |
| addr[3:0], wdata[7:0], we | in | hq_ctrl | register port, sampled on the rising edge of the reference |
| rdata[7:0] | out | hq_ctrl | register read data, decoded from addr without a clock |
| clk0, clk90, clk180, clk270 | out | hq_core | quadrature clocks, N times the reference, for 100 fF each |

The control bus, for reference when you drive hq_core on its own. The ports of hq_core come in the order ref, band0 to band2, div0 to div2, bias_en, vc_force0, vc_force1, pump_en, gate_en, dtc0 to dtc7, clk0, clk90, clk180, clk270, fb, dn, bb, vdd, vss.

| Pin of hq_core | Direction | Description |
|---|---|---|
| band0 to band2 | in | band code, band 7 is the fastest |
| div0 to div2 | in | S = N - 8, from 0 to 4 |
| bias_en | in | converter on; low closes the gates, and about 50 ns later stops the ring and discharges V_C |
| vc_force0, vc_force1 | in | 0 releases V_C; 1, 2 and 3 tie the filter to V_mid, 0.35 V and vdd - 0.35 V |
| pump_en | in | low steers both pump currents to the replica node and holds the PFD cleared |
| gate_en | in | enable of the output gates, which open in the order 0, 90, 180, 270 |
| dtc0 to dtc7 | in | DTC code, dtc0 the least significant bit, changed on the falling edge of the reference; 0 in integer mode |
| fb | out | divider output, to hq_ctrl |
| dn | out | the PFD's down pulse, to the reference watchdog of hq_ctrl |
| bb | out | fb sampled by the bang-bang flop at the delayed reference's rising edge, to the DTC gain calibration of hq_ctrl |

## Registers

The register port is synchronous to the reference. A write is taken on the rising edge while we is high, from the third reference cycle after rst_n is released. Writes to addresses 6 to 15 are ignored, and addresses 7 to 15 read 0.

| Address | Register | Field | Reset | Behaviour |
|---|---|---|---|---|
| 0 | CTRL | bit 0 enable | 1 | 0 turns the converter off and closes the gates, 1 starts the sequencer |
| | | bit 1 recal | 0 | write 1 while enabled to start a recalibration; reads 0 |
| | | bit 2 band_override | 0 | the next calibration skips the search and uses BAND |
| | | bit 3 frac_en | 0 | 1 selects the fractional-N mode. A change while enabled starts a recalibration. A write with frac_en set while N = 12 and F > 0 is refused as a whole, sets STATUS.err and keeps CTRL |
| 1 | DIV | bits 7:0 N | 10 | 8 to 12. Any other value is refused, sets STATUS.err and keeps N, and so is 12 while frac_en is set and F > 0. A new valid N starts a recalibration |
| 2 | BAND | bits 2:0 | 0 | write the override band; read the band in use |
| 3 | STATUS | bit 0 locked | 0 | four exact count windows seen, gates open. In the fractional-N mode with N_frac within 1/8 of an integer, set once the DTC gain has been learned, 448 reference periods after the four windows |
| | | bit 1 cal_fail | 0 | the target is out of reach, or lock failed in a band with no further try; pump off, V_C at V_mid, gates closed until a recalibration |
| | | bit 2 ref_lost | 0 | sticky, write 1 to clear. The reference stopped, for three fb edges or more, or for one missing edge after which the relock held phase |
| | | bit 3 lock_lost | 0 | sticky, write 1 to clear. Lock was lost while the reference kept beating, by a count error while locked or by fb running ahead of the reference |
| | | bit 4 err | 0 | sticky, write 1 to clear; a write to DIV, FRAC0, FRAC1 or CTRL was refused |
| 4 | FRAC0 | bits 7:0 F[7:0] | 0 | low byte of the fraction F. A write that would leave N = 12 and F > 0 while frac_en is set is refused and sets STATUS.err. A new F while frac_en is set starts a recalibration, and with frac_en clear F is only stored |
| 5 | FRAC1 | bits 7:0 F[15:8] | 0 | high byte of F, as FRAC0 |
| 6 | DTC_GAIN | bits 7:0 | 112 | read only; the integer part of the DTC gain in codes per VCO period |

A write that starts a recalibration (a new N, CTRL.recal, a change of frac_en, or a new F while frac_en is set) always takes effect, whatever cycle it lands on. A write on the very cycle on which the sequencer takes div or band_override costs three more reference cycles.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.14 | 1.2 | 1.26 | V |
| Temperature | -40 | 27 | 125 | C |
| Reference frequency | | 50 | | MHz |
| Reference edges (10 to 90 %), as the testbenches drive it through a kit buffer | | 0.1 | | ns |
| N | 8 | | 12 | |
| N_frac = N + F / 2^16, fractional-N mode | 8 | | 12 | |
| Output frequency (N times the reference) | 400 | | 600 | MHz |
| Load on each clock pin | | 100 | | fF |

Every figure is judged at three corners, which span the supply and temperature ranges with process and passives moved together:

| Corner | MOS | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.2 V | 27 C | typical |
| ss_hot | slow | 1.14 V | 125 C | worst case |
| ff_cold | fast | 1.26 V | -40 C | best case |

## Results

Every figure in this table comes from one clean-clone CI run, except the rows whose bench names commit e2b5312 or 0590ce9: `.ci/run` on commit 947ebd5, started 2026-12-23 at 12:41 UTC, which runs `signoff run -j 5` on both configurations (`signoff/hadal_quad.toml` and `signoff/hadal_quad_ring.toml`) and writes each bench's log under `build/signoff/NAME/spec/BENCH/CORNER/`. It is called run CI-947ebd5 here and in the README, and other sections name the run that made each of their figures. The margin column is kept from run CI-103ded4 and was not recomputed for this run; every row of the table except supply_pushing (0.197 % at ss_hot against 0.05 %) and the stretch row duty_stretch is met at every corner in CI-947ebd5. The rows marked e2b5312 or 0590ce9 come from runs on the present phase generator, whose gate hold-down pair was widened on e2b5312 (0590ce9 starts the ring deck's gates in their cleared state) (note "Output clocks: duty cycle at fast transistors and 125 C"): the sign-off benches run one at a time by `signoff sim signoff/hadal_quad.toml BENCH --corner tt,ss_hot,ff_cold` (gate_fast_hot with `--corner ff_cold`, and the quadrature samples with `--corner tt`), and the tuning bench by hand (`HQ_EXTRACTED=build/extracted python3 benches/tuning.py --corner CORNER`). Their margins are worked from these figures, and the stretch row duty_stretch is met there.

The sources are:
- extracted: the ring hq_cco extracted from its drawn layout (capacitance only), every other cell on its schematic with estimated wire loads, on the kit's transistors and passives;
- model: the phase-domain model (`hq/model.py`) fitted at each corner to the block decks, which hold the extracted ring;
- RTL: hq_ctrl in Icarus under cocotb, with the model closing the loop;
- routed layout: hq_ctrl placed and routed by the kit's OpenROAD flow, with the flow's extracted RC, timed at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners.

| Row | Figure | Limit | tt | ss_hot | ff_cold | Margin | Source | Bench |
|---|---|---|---|---|---|---|---|---|
| range_low | Lowest frequency, band 0 at V_C = 0.35 V | 400 MHz at most | 299.97 MHz | 270.50 MHz | 338.86 MHz | 70.02 MHz (ff_cold) | extracted | tuning |
| range_high | Highest frequency, band 7 at V_C = vdd - 0.35 V | 600 MHz at least | 906.40 MHz | 735.35 MHz | 1101.89 MHz | 128.40 MHz (ss_hot) | extracted | tuning |
| range_high_drawn | The same, in the drawn ring's own configuration | 600 MHz at least | 896.78 MHz | 728.40 MHz | 1089.61 MHz | 128.40 MHz (ss_hot) | extracted | ring |
| band_overlap | Least overlap of adjacent bands across 400 to 600 MHz | 10 % at least | 91.1 % | 90.0 % | 92.0 % | 80.0 % (ss_hot) | extracted | tuning |
| divide_ceiling | Divide error with the ring at its ceiling (band 7, V_C at vdd), project row | 0 counts | 0 | 0 | 0 | 0 | extracted | tuning |
| supply_pushing | Largest ring frequency change for 50 mV of supply with V_C held, at the band search's points, project row, pending | 0.05 % at most | 0.079 % | 0.197 % | 0.065 % | -0.147 %, missed (ss_hot) | extracted | tuning, by hand on 0590ce9 |
| bandwidth_n8 | Closed-loop -3 dB bandwidth at N = 8 | 2.5 to 5 MHz | 3.770 MHz | 3.640 MHz | 3.902 MHz | 1.026 MHz (ff_cold) | model | model |
| bandwidth_n12 | Closed-loop -3 dB bandwidth at N = 12 | 2.5 to 5 MHz | 3.893 MHz | 3.882 MHz | 3.994 MHz | 1.049 MHz (ff_cold) | model | model |
| cold_start | Cold start to lock with band search, worst of N = 8, 10 and 12 | 20 us at most | 8.40 us | 7.38 us | 9.04 us | 11.56 us (ss_hot, ff_cold) | model and RTL | model |
| jitter | Integrated jitter, 10 kHz to 25 MHz at 600 MHz (estimate) | 15 ps at most, tt | 6.940 ps | | | 8.181 ps | extracted and model | model |
| jitter_stretch | The same, stretch row, gates nothing | 10 ps at most, tt | 6.940 ps | | | 3.181 ps | extracted and model | model |
| lock_typical | Largest phase error over ten periods started in lock, N = 10 | 100 ps at most, tt | 44.28 ps | | | 44.37 ps | extracted | loop |
| lock_corners | The same at every corner | 100 ps at most | 44.28 ps | 41.13 ps | 64.00 ps | 29.73 ps (ff_cold) | extracted | loop |
| ratio_typical | Output over reference frequency over those ten periods | 9.99 to 10.01, tt | 10.00445 | | | 0.00480 | extracted | loop |
| ratio_corners | The same at every corner | 9.99 to 10.01 | 10.00445 | 10.00426 | 10.00576 | 0.00397 (ff_cold) | extracted | loop |
| loop_count | clk0 edges off N in those runs | 0 at most | 0 | 0 | 0 | 0 | extracted | loop |
| loop_correction | Sign of the correction, 1 where it cancels the start offset | 1 at least | 1 | 1 | 1 | 0 | extracted | loop |
| settle_count | clk0 edges off N over the last ten periods of the settling run, project row | 0 at most | 0 | 0 | 0 | 0 | settling run | loop |
| spur | Reference spur on clk0 at N = 10 | -32 dBc at most | -75.26 dBc | -70.49 dBc | -71.57 dBc | 30.12 dB (tt) | extracted | loop |
| model_agreement | Model against the settling run, larger of the bandwidth and edge parts | 20 % at most | 1.60 % | 2.60 % | 3.49 % | 17.22 % (ff_cold) | model and settling run | loop |
| power | Supply power at N = 12, 600 MHz, five periods in lock | 10 mW at most, tt | 5.897 mW | | | 4.103 mW | extracted | loop, signoff sim on e2b5312 |
| quadrature_corners | Worst spacing off 90 degrees at the pins | 3 deg at most | 0.0101 deg | 0.0129 deg | 0.0101 deg | 2.9871 deg (ss_hot) | extracted | quadrature, signoff sim on e2b5312 |
| quadrature_mismatch | The same, worst of 20 mismatch samples | 3 deg at most, tt | 2.1995 deg (sample 19) | | | 0.8005 deg | extracted, with mismatch | quadrature, signoff sim on e2b5312 |
| duty_stretch | Worst duty error over the 20 samples, stretch row, gates nothing | 2 % at most, tt | 1.1686 % (sample 19) | | | 0.8314 % | extracted, with mismatch | quadrature, signoff sim on e2b5312 |
| gate_phase | Shortest high or low phase while the gates switch (400, 500 and 600 MHz) or the reference stops | 45 % at least | 48.942 % | 48.624 % | 48.842 % | 3.624 % (ss_hot) | extracted | gate, signoff sim on e2b5312 |
| gate_phase_fast_hot | The same while the gates switch at 600 and 400 MHz, ff_cold's models at 125 C and 1.14 / 1.26 V, project row | 45 % at least | | | 48.098 % / 47.734 % | 2.734 % (1.26 V) | extracted | gate_fast_hot, signoff sim on e2b5312 |
| gate_cases | Gate bench cases that break a rule (pulse counts, order, runts, close) | 0 | 0 | 0 | 0 | 0 | extracted | gate, signoff sim on e2b5312 |
| logic_bench | Failed cases of the logic bench | 0 | 0 | | | 0 | RTL | logic |
| logic_cases | Cases run | 6 at least | 107 | | | 96 | RTL | logic |
| logic_reset | Outputs X or Z after reset | 0 | 0 | | | 0 | RTL | logic |
| flow_setup | Worst setup slack of the routed logic, slow and fast Liberty corners with a 5 % derate | 0 ns at least | 1.4517 ns (slow), 1.6315 ns (fast) | | | 1.4487 ns (slow) | routed layout | flow |
| flow_hold | Worst hold slack, the same corners | 0 ns at least | 0.1030 ns (slow), 0.1072 ns (fast) | | | 0.1072 ns (fast) | routed layout | flow |
| flow_route | Detailed-route violations | 0 at most | 0 | | | 0 | routed layout | flow |

The settling run closes the loop from a 2 ns phase step with a behavioural ring, phase generator and divider fitted at that corner, and the PFD, pump, filter and converter on transistors. The rows held by the ten-period runs have every block on transistors with the ring extracted. The whole loop on transistors from the same step is in the section "Lock transient".

Runs CI-947ebd5 and CI-103ded4 predate the fractional-N mode, so the rows logic_cases, flow_setup and flow_hold above are those of the logic before it, and the table holds none of the mode's rows (frac_jitter, frac_spur, frac_cold_start, frac_ratio, dtc_range, dtc_inl and frac_divide). They also predate hq_dtc in hq_core. The present logic's figures and the mode's rows are in the section "Fractional-N mode".

The drawn ring's own configuration also passed DRC in the kit's KLayout deck (0 errors), LVS against `circuits/hq_cco.sp` (34 devices and 12 ports match in run CI-947ebd5, the ring supply vr now a port), extraction (250.1 fF of wiring) and its layout fault in the same run.

## Power by block

At 600 MHz (N = 12) and tt the core draws 5.897 mW with hq_dtc and the widened hold-down pairs in the gates (`signoff sim signoff/hadal_quad.toml loop --corner tt` on commit e2b5312, 2026-12-24), and 5.391 mW in run CI-947ebd5 before both, with the 100 fF pin loads (4.225 mA, 5.070 mW in run CI-103ded4, before the clamp in the phase converters, whose split is below). This is within the 6.5 mW that the plan budgets at this point, and the specification allows 10 mW. The supply current is not split inside hq_core, which has one vdd pin, so the blocks below come from the benches that hold them.

| Block | Power | Plan's budget | How it is found | Source |
|---|---|---|---|---|
| Whole core | 5.070 mW | 6.5 mW | power run of the loop bench, every block on transistors | extracted |
| Phase generator (eight converters, their bias line and four gates with their pins) | 3.257 mW | 4.4 mW | its own supply in the quadrature bench at 602.97 MHz | extracted |
| Ring | 0.870 mW | 1.0 mW | 725.1 uA from the ring's source at 602.60 MHz, in the model bench's jitter runs | extracted |
| V-I converter | 0.743 mW | 0.6 mW | 618.9 uA of supply at band 5, V_C 0.6041 V, from `HQ_EXTRACTED=build/extracted python3 benches/block.py hq_vi --corner tt --param band=5 --param vc=0.6041` on 2026-12-23 on the cells of commit 103ded4 | extracted, by hand |
| Pump, PFD, filter and divider | 0.20 mW | | the whole core less the three above | extracted, by difference |
| DTC (hq_dtc) | 0.374 mW at code 0 (0.361 and 0.369 mW at codes 128 and 255) | | the DTC's own supply in its block deck at 50 MHz, from `build/venv/bin/python -m hq.dtc --corner tt --corner ss_hot --corner ff_cold --plot build/dtc3w/dtc_delay.png --folder build/dtc3w` at commit 0522924 on 2026-12-23 (note "hq_dtc: results") | schematic, by hand |
| Control logic | not simulated | | hq_ctrl is not in the transistor deck | |

The first three figures come from run CI-103ded4, and like the whole-core figures of CI-947ebd5 they predate hq_dtc and the bang-bang flop in hq_core, so the core's total leaves both out. The DTC's figure is a block figure from its own deck, not a part of a core run. Its source runs at all times, so it draws about the same at every code, 0.300 mW at ss_hot and 0.488 mW at ff_cold at code 0, under the 0.5 mW of its requirement (section "DTC requirements"). The phase generator and the ring are measured in decks of their own at about 602 MHz, so the difference carries an error of a few percent of each. The converter draws 0.14 mW over its share of the plan's budget. It runs its master at 20 units of the ring source's finger, which the jitter estimate needs (note "Jitter estimate at 600 MHz", section "On the drawn ring"), and the whole core without the DTC stays 1.43 mW under its budget.

## Start-up

After rst_n is released (or CTRL.enable is set), the sequencer raises bias_en and forces V_C to V_mid, and waits 16 reference cycles. It then searches the band with the pump off. Each count waits 16 cycles and counts fb edges over a window of M = 32 reference cycles. The search takes three binary steps from band 4, counts the band it ends on once more, and keeps whichever of that band and the band above counts closer to M. Band 7 counting short, or band 0 counting over, is counted again with V_C at the far end of its window, where it must clear M by one count. Otherwise the target is out of reach: cal_fail is set, the pump stays off and the gates stay closed.

The sequencer then releases V_C and turns the pump on. Lock is declared after four consecutive windows with exactly M counts. locked is then set, gate_en rises, and the gates open in the order 0, 90, 180, 270.

| Cold start, reset release to locked | N = 8 | N = 10 | N = 12 |
|---|---|---|---|
| tt | 8.40 us | 7.34 us | 7.96 us |
| ss_hot | 7.34 us | 7.32 us | 8.44 us |
| ff_cold | 8.36 us | 8.44 us | 7.34 us |

These are RTL figures, hq_ctrl in Icarus with the model fitted at each corner closing the loop, from the cold starts of the model bench in run CI-103ded4 (row cold_start). The specification allows 20 us.

## Relock

While locked, a count error summed to two counts, or one window off by more than one count, clears locked, sets lock_lost and closes the gates. The logic relocks in the same band once, and a second loss of lock in that band before a new search counts as a lock failure. A new N or CTRL.recal starts a recalibration: gate_en falls, the pump turns off in the same cycle, the new N reaches the divider two cycles later and the search starts again.

When the reference stops, a watchdog on fb trips after three fb edges without a reference beat, and in lock a faster path trips when dn is still high at the falling edge of fb. The faster path also trips when the band runs fast with V_C at its rail and fb gains half a period on a reference that keeps beating. A trip drops pump_en and gate_en at once and holds the band and V_C. When the reference returns, the logic relocks in the held band without a search and reopens the gates after four exact windows. It sets ref_lost when the beat stopped for three fb edges, or when the relock holds phase through its first window after a single missing edge. If fb is still ahead of the reference in that window, the band is too fast: the logic sets lock_lost instead and searches again. STATUS.locked keeps its value while the reference is absent, so you should read gate_en's effect at the pins or STATUS.ref_lost rather than locked during a gap.

| Reference stopped for 500 ns | Held V_C step, worst N | Limit | Relock after the return | Relock, windows from the start of acquisition |
|---|---|---|---|---|
| in lock | 13.0 mV (N = 12) | 30 mV | 2.96 to 3.63 us | 4.2 to 5.2 |
| in acquisition | 74.6 mV (N = 12) | 100 mV | 2.96 to 3.66 us | 4.2 to 5.2 |

A relock that has not locked after eight windows with the reference present starts a search. When lock fails in a band, the band next to it on the side of the miss is tried once, and a lock failure in that band, even after it has locked, ends in cal_fail until you recalibrate. These are RTL figures from the logic bench, with the parameter sets fitted on the present cells. The held steps and windows are from run CI-103ded4, and the relock times from a run of 2026-12-23 on the logic that reads the count spanning a trip, which adds about 0.13 us.

## Fractional-N mode

With CTRL.frac_en set, the loop runs at N_frac = N + F / 2^16, with N from DIV and F from FRAC1 and FRAC0, anywhere from 8 to 12 in steps of 2^-16 (763 Hz at the output). Each reference period the control logic picks N or N + 1 for the divider from a 16-bit accumulator with dither. A digitally controlled delay (DTC) on the reference path delays the PFD's reference edge by the residue of that choice, so the PFD does not see the divider's quantisation. The logic learns the DTC's gain in codes per VCO period from bb, a sample of fb taken at the delayed reference edge. The rules are in the document "Control logic", section "Fractional-N mode".

The DTC, hq_dtc, is built on transistors and placed in hq_core between the ref pin and hq_pfd, with the bang-bang flop (kit sg13g2_dfrbp_1, clocked by the delayed reference refd, D = fb, Q = bb) beside it. In integer mode the code is 0, so both modes share one reference path, and the PFD's reference refd follows the core's ref pin by 1.18 to 1.84 ns at code 0 (section "DTC"). The mode's rows come from the model, or from the RTL with the model, and both now take the DTC of each corner's block deck (the delay of every code, and the jitter estimate at code 0 and at full code) in place of the behavioural DTC. The fractional loop on transistors runs in the loop bench by hand only (section "Fractional loop on transistors").

### Programming a channel

Write DIV with N, FRAC0 and FRAC1 with F, then CTRL with frac_en set (0x09, with enable). For example, N_frac = 11.99 is N = 11 and F = 64881 (FRAC1 = 0xFD, FRAC0 = 0x71), which gives 11.99001, and 10 + 1/256 is N = 10 and F = 256 (FRAC1 = 0x01, FRAC0 = 0x00). Each write that changes N, F or frac_en while the logic is enabled starts a recalibration with the gates closed, so the writes may come in any order that is not refused. With frac_en clear, F is only stored. For an integer N you should use integer mode, because no case of the logic bench runs the mode with F = 0.

N_frac cannot exceed 12, so a write that would leave frac_en set with N = 12 and F > 0 is refused:

- DIV = 12 while frac_en is set and F > 0
- a FRAC0 or FRAC1 write that makes F > 0 while frac_en is set and N = 12
- a CTRL write with frac_en set while N = 12 and F > 0, of which no bit is taken

A refused write sets STATUS.err and leaves every register as it was. To move from 11.x to 12 in the mode, write F = 0 first, and to move from 12 to 11.x, write N first.

### Lock and the DTC gain

The band search and the lock windows run on the accumulator, so the search targets N_frac and lock is declared after four exact count windows, as in integer mode. The logic learns the DTC gain while the loop is locked, from 112 codes per VCO period after reset. Where N_frac lies more than 1/8 from an integer (F from 2^13 to below 2^16 - 2^13), STATUS.locked is set and the gates open at the fourth window, and the gain settles about 2.5 us later (2.2 to 2.4 us at 8.5 in the runs below). Within 1/8 of an integer the residue moves too slowly for the gain to be learned at F. The logic then learns it for 320 reference periods with F moved by 2^13 towards the middle, scales it to F and holds it. STATUS.locked and the gates wait for that and for 128 more periods, in which the loop follows the step in frequency, so they come 448 reference periods (8.96 us) after the fourth window. A cold start then takes 16 to 18 us (table below).

The gain is kept through a relock after a reference gap or a fast-path trip, through CTRL.recal and in integer mode. It is learned again only when a calibration starts with another N or F, or with frac_en newly set. Near an integer N the held gain therefore does not follow a drift of the DTC's step with temperature after lock.

DTC_GAIN reads the integer part of the gain. Once learned it is close to 20 ns / (N_frac x DTC step), so you can read it to follow the calibration. With the steps of the DTC decks (section "DTC") the right gain runs from about 89 codes (600 MHz, ss_hot) to about 230 (400 MHz, ff_cold), inside the 81 to 241 that the calibration is built to reach. In the hand runs of the model bench with those DTCs (section "Results of the mode") the gain settled within 1 % of the right gain at the three channels, at 1.0006, 0.9972 and 0.9968 of it at tt for 8.5, 10 + 1/256 and 11.99.

### Ports of the mode

hq_core has two ports for the mode, and you connect both to hq_ctrl:

| Port of hq_core | Direction | Description |
|---|---|---|
| dtc0 to dtc7 | in | DTC code from hq_ctrl's dtc[7:0], dtc0 the least significant bit, changed on the falling edge of the reference. It is 0 in integer mode and while the pump is off |
| bb | out | fb sampled by the bang-bang flop at refd's rising edge, 1 when fb rose first. refd rises at most 6.615 ns after the ref pin (ss_hot, code 255, the DTC deck), bb follows it by the flop's clock-to-output delay, and hq_ctrl samples it on the reference's falling edge |

In the mode div changes on the reference's rising edge, and hq_counter takes it at fb's fall, at least 8.5 ns later in lock. The logic bench still closes the loop with the behavioural DTC of each corner (hq.frac.Dtc), while the model bench takes the DTC of the corner's deck (hq.dtc.model_dtc).

### DTC

hq_dtc is a constant-slope converter. Its ramp node X carries one total capacitance at every code: a fixed MIM capacitor, a binary bank of 255 MIM units of 2.5 fF and the sense's input. While ref is low a reset holds X at vss. At ref's rise the bottom plates of the units whose bits are clear step from vss to vdd, so X starts at a height that falls linearly with the code, and a cascoded pmos source charges X at one slope for every code until a chain of four inverters squares it up into refd. The sense therefore has the same delay at every code, and the code may change at any time in the low phase of ref. The note "hq_dtc: results" gives the sizes and the reason for each, and the note "hq_dtc: a bow of four steps in the delay" the two earlier attempts.

Source: schematic with estimated wire loads, deck `benches/blocks/hq_dtc.sp`, with ref from a kit buffer and refd loaded by hq_pfd, the bang-bang flop's clock and 10 fF. Run: `build/venv/bin/python -m hq.dtc --corner tt --corner ss_hot --corner ff_cold --plot build/dtc3w/dtc_delay.png --folder build/dtc3w` by hand at commit 0522924 on 2026-12-23 (note "hq_dtc: results"), not a sign-off run. The jitter is an estimate from `.noise`, never from a transient, and the deck takes two of its parts on the high side (note "hq_dtc: results", section "How the deck measures").

| Figure | Requirement | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Range, code 0 to 255 (project row dtc_range) | 2.5 ns at least | 3.707 ns | 4.779 ns | 2.777 ns |
| Step, line through both ends | 14.5 ps at tt, 9.8 ps at least | 14.54 ps | 18.74 ps | 10.89 ps |
| Delay from ref to refd at code 0 | | 1509 ps | 1836 ps | 1177 ps |
| Delay at code 255 | within the 10 ns high phase of ref | 5.216 ns | 6.615 ns | 3.954 ns |
| Worst INL from the line through both ends (project row dtc_inl) | 1 step at most | 0.50 steps | 0.47 steps | 0.52 steps |
| Worst DNL | | 0.18 steps | 0.20 steps | 0.19 steps |
| Monotonic | yes | yes | yes | yes |
| Jitter estimate at codes 0, 128 and 255 | 2 ps at most at 255 | 1.05, 1.24, 1.43 ps | 1.51, 1.81, 2.11 ps, missed | 0.72, 0.84, 0.96 ps |
| Power at 50 MHz, codes 0, 128 and 255 | under 0.5 mW | 374, 361, 369 uW | 300, 291, 297 uW | 488, 473, 481 uW |
| Supply sensitivity at codes 0, 128 and 255 | | -14.9, -26.9, -38.6 ps per 10 mV | -19.0, -36.8, -53.5 ps per 10 mV | -9.6, -17.1, -24.3 ps per 10 mV |
| Area (estimate from the schematic, section "Area") | | 12917 um² at every corner | | |
| CPU of the deck | | 252 s | 237 s | 231 s |

In the clean-clone CI run of commit 4a7bfae (`bash .ci/run` with ../shared beside it and an empty HOME, started 2026-12-23 at 22:52 UTC on 8 cores, 42.9 minutes, exit 0; run CI-4a7bfae), the sign-off bench `dtc` gave dtc_range 3.7074, 4.7791 and 2.7766 ns and dtc_inl 0.501, 0.470 and 0.516 LSB at tt, ss_hot and ff_cold (schematic DTC), the same as the hand runs above, and the fault dtc_bits_crossed was caught by dtc_inl at every corner.

The sign-off bench `dtc` (`benches/dtc.py`) runs the same deck at each corner and prints dtc_range_ns and dtc_inl_lsb for the project rows dtc_range and dtc_inl. The planted fault dtc_bits_crossed crosses code bits 6 and 7 at the bank, and `benches/dtc.py` at tt on the patched cell of commit 0522924 gave dtc_inl_lsb 64.4 by hand on 2026-12-23 (schematic), so the row dtc_inl catches it.

At ss_hot the jitter estimate at full code misses the 2 ps of its requirement by 0.11 ps. The source's white noise over the ramp's window of about 6 ns gives 1.62 ps of it, the sense 1.19 ps and the reset's kT/C 0.62 ps. No row holds the DTC's jitter, and frac_jitter, which is judged at tt, takes the tt figure. The delay moves by up to -53.5 ps per 10 mV of the DTC's own supply (ss_hot, code 255), because X's start scales with vdd.

![hq_dtc delay and INL against code, schematic](plots/dtc_delay.png)

### Divider with the modulus changed every fb period

In the mode hq_ctrl changes the divider's modulus between N and N + 1 once a reference period. The deck `benches/blocks/hq_divider_frac.sp` drives hq_divider with the accumulator's sequence of moduli at N_frac = 8.5 (N = 8, F = 32768, 39 changes of s0) and 11.99 (N = 11, F = 64881, 11 changes of all three bits, with the accumulator's input at F - 2^13 as while the gain is learned), each presented after fb's rise late (one clock period plus 0.3 ns of logic delay) and early (at fb's rise), and counts every one of 43 fb periods in clock periods against the modulus that the counter must have taken (note "hq_divider: modulus changed every fb period").

Source: schematic with estimated wire loads. Runs: `python3 hq/divider_frac.py --corner CORNER --folder build/divider_frac_CORNER` by hand at commit 10c522e on 2026-12-23, eight cases a corner, not a sign-off run.

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Cases at the ring's ceiling (band 7, V_C at vdd) | | 4 at 1250.1 MHz | 4 at 1036.4 MHz | 4 at 1478.0 MHz |
| Cases at 400 MHz | | 4 | 4 | 4 |
| Worst count error in any fb period (project row frac_divide, frac_divide_error_counts) | 0 | 0 | 0 | 0 |
| CPU of the eight cases | | 749 s | 662 s | 608 s |

In run CI-4a7bfae the sign-off bench `frac_divider` gave frac_divide_error_counts 0 at tt, ss_hot and ff_cold (schematic), with the four cases of each corner's sign-off clock.

The sign-off bench `frac_divider` (`benches/frac_divider.py`) runs the four cases of the corner's sign-off clock only, the ceiling at tt and ff_cold and 400 MHz at ss_hot, and prints frac_divide_error_counts for the row frac_divide. The early end at one VCO period before fb's rise, mismatch and the divider's layout have not been run.

### Fractional loop on transistors

The loop bench holds the mode's two runs behind `--frac` and `--frac-only` (note "Fractional-N loop: the two-run form"), at N_frac = 10 + 1/256 and 11.99. The settling run closes the loop for 1.0 us from a 2 ns phase step with the behavioural ring and phase generator fitted at the corner, a divider stand-in whose counter runs in Icarus, and hq_dtc, hq_pfd, hq_cp, hq_lf and hq_vi on transistors. The transistor run then holds every block of hq_core on transistors for ten reference periods from a start in lock. Both take their codes and moduli from the logic's accumulator with the gain held at the DTC's right gain, and judge the lock error, the counts of every fb period, the ratio and the model's agreement. The sign-off bench `loop` does not run them yet. By hand on the present cells (`benches/loop.py --frac` at commit 2948f54 with the extracted ring, note "Fractional-N loop: the two-run form", section "Runs with the final DTC at the three corners") they gave a lock error of 78.83 and 66.23 ps, every fb period counted right and the model within 2.91 % at tt and ff_cold, but the ratio over the ten periods missed 1e-4 (8.80e-4 and 6.52e-4), because the transistor run starts from the settling run's phase, and at ss_hot one record could not be read. The project's rows frac_lock, frac_count, frac_ratio_transistors and frac_model_agreement (limits 100 ps, 0, 1e-4 and 20 %) read the loop bench's figures of these runs, and stand on the pending list because the sign-off bench does not run them yet.

### Results of the mode

These are the project's rows for the mode that the model bench holds. frac_jitter is an estimate from the model at 600 MHz less a fraction and tt only, as the row jitter is for integer mode. The other three rows run hq_ctrl in Icarus with the model and the corner's DTC closing the loop, and read 2048 reference periods recorded once STATUS.locked is set and the gain has settled in its fine gear. The DTC is that of the corner's block deck (section "DTC"), with its delay of every code and its jitter estimate.

Source: RTL with the model, on the committed parameter sets (fitted on the extracted ring) in place of a fit, with the schematic DTC of each corner's deck. Run: `HQ_EXTRACTED=build/extracted build/venv/bin/python benches/model.py --corner CORNER --parameters tests/cases/parameters_CORNER.json --no-jitter` by hand at commit 2948f54 on 2026-12-23, not a sign-off run.

| Row | Figure | Limit | tt | ss_hot | ff_cold | Margin | Source |
|---|---|---|---|---|---|---|---|
| frac_jitter | Integrated jitter, 10 kHz to 25 MHz at N_frac = 11.99 (estimate) | 15 ps at most, tt | not run by hand with the DTC of the deck (run CI-4a7bfae below) | | | | model |
| frac_spur | Largest fractional spur at N_frac = 10 + 1/256, at the 195.3 kHz offset and its harmonics | -40 dBc at most | -51.13 dBc | -50.99 dBc | -53.19 dBc | 10.99 dB (ss_hot) | RTL with the model, by hand |
| frac_cold_start | Reset release to STATUS.locked, worst of N_frac = 8.5, 10 + 1/256 and 11.99 (frac_lock_time_us) | 20 us at most | 16.95 us | 17.35 us | 17.35 us | 2.65 us (ss_hot, ff_cold) | RTL with the model, by hand |
| frac_ratio | Mean ratio of output to reference less N_frac over the record, worst of the three channels | 1e-6 at most | 3.28e-8 | 8.25e-8 | 3.80e-8 | 9.18e-7 (ss_hot) | RTL with the model, by hand |

In run CI-4a7bfae the model bench of the sign-off, which fits the model at each corner to the schematic block decks with the drawn ring extracted and takes the DTC of that corner's deck, gave every row of the mode within its limit:

| Row | Limit | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| frac_jitter | 15 ps at most, tt | 7.208 ps (integer 6.940, residue 1.874, DTC 0.527) | | | model (estimate) |
| frac_spur | -40 dBc at most | -50.92 dBc | -50.79 dBc | -53.35 dBc | RTL with the model |
| frac_cold_start | 20 us at most | 16.93 us | 16.93 us | 17.35 us | RTL with the model |
| frac_ratio | 1e-6 at most | 1.89e-7 | 7.89e-8 | 3.46e-8 | RTL with the model |

The final gain in that run lay at 0.9958 to 1.0056 of the right gain over the three channels and corners.

The gain settled within 1 % of the right gain at the three channels in these runs (at tt 1.0006, 0.9972 and 0.9968 of it at 8.5, 10 + 1/256 and 11.99). Commit 23fb7fd, made after these runs, starts the measured DTC's white jitter at the deck's estimate at code 0 (1.05 ps at tt) in place of zero, so the DTC of a sign-off run carries more jitter at low codes than that of these runs.

Before hq_dtc was built, the rows used the behavioural DTC of the section "DTC requirements". With it, the clean-clone CI run of commit 387fd08 (`bash .ci/run`, 43.3 minutes on 8 cores, exit 0), with the model fitted at each corner to the schematic block decks with the drawn ring extracted, gave frac_jitter 7.285 ps at tt (model), frac_spur -51.01, -52.30 and -44.63 dBc, frac_cold_start 16.95, 16.97 and 17.99 us, and frac_ratio 1.144e-7, 6.144e-8 and 1.08e-7 at tt, ss_hot and ff_cold (RTL with the model). Every row of the mode was met there. The main configuration read SIGNOFF OPEN with 32 of 33 spec items, supply_pushing being the one miss (pending), and 4 of 4 faults caught, logic_frac_residue_sign among them. frac_jitter there adds three parts as squares: the integer estimate of 6.940 ps, the residue after cancellation of 2.171 ps (1.613 ps of it below the loop's bandwidth) and the behavioural DTC's jitter of 0.433 ps.

The times of each channel below come from the behavioural DTC too, the tt column from the model bench of the sign-off, `signoff sim signoff/hadal_quad.toml model --corner tt` at commit 99851c5, and the ss_hot and ff_cold columns from `build/venv/bin/python benches/model.py --corner CORNER --parameters tests/cases/parameters_CORNER.json --no-jitter` at the same commit, on the committed parameter sets.

| N_frac | Figure | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| 8.5 | locked, gain settled, after reset release | 9.04, 11.36 us | 8.00, 10.42 us | 8.38, 10.60 us |
| 10 + 1/256 | the same | 16.95, 14.16 us | 16.29, 13.74 us | 17.35, 14.80 us |
| 11.99 | the same | 16.29, 9.48 us | 17.99, 13.86 us | 16.27, 9.56 us |
| 8.5, 10 + 1/256, 11.99 | final gain over the right gain | 0.998, 0.993, 0.994 | 1.004, 0.991, 0.998 | 1.009, 0.991, 0.989 |

The gain counts as settled once it stays within 2 % of the right gain. Near an integer it settles before STATUS.locked is set, because the logic holds the lock back until it is learned.

A DTC is needed because the divider's quantisation alone is far outside the jitter row. At N_frac = 11.99 and tt the model with the committed parameter sets (`build/venv/bin/python benches/fractional.py compare` at commit 99851c5) gives:

| Design | Jitter, 10 kHz to 25 MHz | Part below the loop's bandwidth |
|---|---|---|
| Accumulator alone, no DTC | 507.8 ps | 504.3 ps |
| MASH 1-1-1, no DTC, linear model only | 167.4 ps | 24.4 ps |
| Accumulator and DTC, gain held at the right gain, INL bow of 1 step | 4.82 ps (residue 4.8 ps, DTC jitter 0.43 ps) | 4.6 ps |
| Accumulator and behavioural DTC with the logic's calibration (CI run of 387fd08 above) | residue 2.171 ps, DTC jitter 0.433 ps | 1.613 ps |

The MASH's moduli run from N - 3 to N + 4, outside the divider's 8 to 12, so its figure is from the linear model only. Near an integer the logic's calibration settles 0.6 to 1.1 % under the right gain, where the bow of 1 step leaves a smaller residue than at the right gain.

The plot shows the mode's phase noise at N_frac = 11.99 and tt by source. It comes from `HQ_EXTRACTED=build/extracted build/venv/bin/python benches/model.py --corner tt --parameters PARAMETERS --no-cold-start --frac-plot doc/plots/phase_noise_frac.png` at commit 51401e2, with PARAMETERS the parameter set of the sign-off run at commit 99851c5 above (extracted ring and model) and the behavioural DTC, which gives the same 7.285 ps. Its accumulator and MASH curves use that run's fit, which gives 170 ps for the MASH against 167.4 ps with the committed sets. The residue after cancellation is drawn bin by bin, so its tones show as peaks.

![Fractional-N phase noise by source](plots/phase_noise_frac.png)

### DTC requirements

The behavioural DTC that the mode's figures used before hq_dtc was built is the requirement that the circuit is built to. It was derived with the model on the committed parameter sets, except the spread of the step over the corners, which comes from an ngspice run of a kit inverter chain (schematic). The note "DTC requirements" gives the derivation. The last column gives hq_dtc from its deck (section "DTC", schematic, by hand at commit 0522924).

| Quantity | Requirement | Behavioural DTC at tt, ss_hot, ff_cold | hq_dtc at tt, ss_hot, ff_cold |
|---|---|---|---|
| Code | 8 bits, changed once a reference period | 0 to 255 | 0 to 255, changed at ref's fall |
| Range (255 steps) | 2.5 ns at least at every corner, one VCO period at 400 MHz | 3.698, 5.235, 2.641 ns | 3.707, 4.779, 2.777 ns, met |
| Step | 14.5 ps at tt | 14.50, 20.53, 10.36 ps | 14.54, 18.74, 10.89 ps, met |
| INL | a bow of at most 1 step from the line through both ends | 1 step at mid-code | 0.50, 0.47, 0.52 steps, met |
| Random jitter | 2 ps rms at most at full code | 2 ps at full code | 1.43, 2.11, 0.96 ps (estimate), missed at ss_hot |
| Gain the calibration must reach | 81 to 241 codes a VCO period | | about 89 to 230 codes, met |
| Power | under 0.5 mW at 50 MHz | not modelled | 374, 300, 488 uW at code 0, met |
| Delay at code 0 | less than the delay from the reference edge to pump_en at the PFD, so that the relock's probe reads fb first | 0 | 1509, 1836, 1177 ps, not met (frac_probe_order) |

hq_dtc meets every requirement of the table at every corner except two. Its jitter estimate at full code is 2.11 ps at ss_hot against 2 ps, and its delay at code 0 is 1.18 to 1.84 ns, not 0, far longer than the path from the reference to pump_en, so pump_en must be retimed before the relock's probe can rely on fb reaching the PFD first. Both are on the pending list (section "Open items of the mode").

With a bow of 2 steps the spur at ff_cold is -39.3 dBc at best, over the -40 dBc row. Several of the plan's budgets do not hold in the model, among them a step of about 12 ps, an INL of 2 steps and a residue of 2 ps after cancellation. The note "DTC requirements", section "Where the plan's budgets do not hold", gives each with the model's figure.

### Control logic in the mode

The logic bench at commit cddd765 (`build/venv/bin/python benches/logic.py`, RTL in Icarus with the model and the committed parameter sets) ran 138 cases, 31 of them in the mode, and the reset test in 79 s of CPU. It gave 0 failures and 0 unknown outputs after reset. Its two known-answer cases compared 4139 and 4298 codes, moduli and gain words of the RTL with the bit-exact reference hq.frac.Accumulator, with no difference.

The accumulator, the gain calibration and their two multipliers have made the logic about four times larger (section "Area"). It still meets timing through the kit's OpenROAD flow, `python3 benches/flow.py` on the RTL of commit cddd765 (note "hq_ctrl through the OpenROAD flow", section "Attempts", run 5). Source: routed layout with the flow's extracted RC.

| Figure | Limit | slow | fast |
|---|---|---|---|
| Worst setup slack | 0 ns at least | 0.2461 ns | 1.1889 ns |
| Worst hold slack | 0 ns at least | 0.3347 ns | 0.1069 ns |
| Detailed-route violations | 0 | 0 | |

The worst setup path now runs from the learning flag to rdata[0] (STATUS.locked) against its 8 ns output delay.

### Open items of the mode

These items of the pending list concern the mode:

| Item | State |
|---|---|
| frac_lock, frac_count, frac_ratio_transistors, frac_model_agreement | Pending rows. The fractional loop's two runs on transistors run by hand only (section "Fractional loop on transistors"), so the sign-off reads no value for them. The ratio also misses 1e-4 by hand from the start in lock, and one record at ss_hot could not be read |
| frac_loop_cpu | Open. The runs take about 2200 s of CPU a corner, twice the integer runs of the loop bench |
| frac_probe_order | Open. After a fast-path trip the relock's probe needs fb to reach the PFD before the reference once the pump turns on, in both modes. hq_dtc's delay at code 0 is 1509, 1836 and 1177 ps at tt, ss_hot and ff_cold (its deck), far longer than a flop's delay from the reference to pump_en, so the reference can reach the PFD first and fail the probe. pump_en must be retimed, and the logic bench's behavioural DTC has no delay at code 0, so no case shows it |
| frac_late_modulus | Open. Before the gain has converged, at N_frac from 9 to 10, the counter can take a modulus one fb period late, once. No row counts it |
| frac_gain_held | Open. Near an integer N the gain is held once learned, so a drift of the DTC's step with temperature after lock is not followed |
| frac_pump_offset | Open. The model drives no pump current while UP and DN overlap, so it leaves out the static phase offset of the pump's mismatch (about 2.7, 5.8 and 0.7 ps at tt, ss_hot and ff_cold) and its effect on bb |
| dtc_jitter_ss_hot | Open. The DTC's jitter estimate at full code is 2.11 ps at ss_hot against 2 ps (1.43 ps at tt, 0.96 ps at ff_cold). The estimate errs high, no row holds it, and frac_jitter, judged at tt, takes the tt figure |
| dtc_area | Open. hq_dtc is estimated at 12917 um², 31 % of the core, most of it 13.2 pF of MIM (about 11 pF filtering the ramp source's gate, 0.93 pF fixed on the ramp node). The figure is an estimate from the schematic, not a layout |
| dtc_integer_jitter | Open. The integer jitter estimate (row jitter) leaves out hq_dtc, which sits on the reference path at code 0 in integer mode too. Its estimate of 1.05 ps at code 0 (tt, its deck) passes 0.48 ps to the output at N = 12 through the model's loop on the committed tt parameter set (by hand), which would move 6.940 ps to 6.957 ps |

## Supply pushing

With V_C held, a 50 mV supply step moves the ring's frequency by the figures below, at the five points that the band search picks for N = 8 to 12 (400 to 600 MHz). The ring runs with its converter, phase generator and divider, as in the core, and a clamp in each phase converter keeps its tail conducting. The project's row supply_pushing asks for at most 0.05 % and is not met, so it stands in `signoff/pending`. Source: extracted ring, schematic of the other cells. Run: the tuning bench by hand on commit 0590ce9 (`HQ_EXTRACTED=build/extracted python3 benches/tuning.py --corner CORNER`, 2026-12-24), the sign-off bench's command outside sign-off.

| Corner, step | 400 MHz | 450 MHz | 500 MHz | 550 MHz | 600 MHz | Worst |
|---|---|---|---|---|---|---|
| tt, -50 mV | -0.009 % | +0.010 % | -0.022 % | -0.043 % | -0.079 % | 0.079 % |
| ss_hot, -50 mV | -0.037 % | -0.076 % | -0.116 % | -0.138 % | -0.197 % | 0.197 % |
| ss_hot, +50 mV | +0.019 % | +0.055 % | +0.084 % | +0.100 % | +0.130 % | |
| ff_cold, -50 mV | -0.035 % | -0.003 % | +0.033 % | +0.065 % | +0.033 % | 0.065 % |

Run CI-947ebd5, before the gates' hold-down pair was widened, read 0.078, 0.197 and 0.065 % at the three corners.

The cells before the clamp read 0.208 % at tt in the same bench. What is left is the converter's copy of I_X into the ring, whose master and ring source sit at different drain voltages, largest at 600 MHz at ss_hot. The cause by part and the three attempts are in the note "Supply pushing of the ring with its loads".

## Supply step

`make supply-step` (`benches/supply.py`) runs the whole core on transistors with the ring extracted, at N = 10, and drops its supply vdd_core by 50 mV over 2 ns at 500 ns while the reference buffer stays at the nominal supply. It starts in lock: the band from the search at that corner, then two runs of ten reference periods in lock that give the lock V_C and the phase error the loop holds, and the 1.3 us step run from there. The bench fails when the phase error drifts by more than 0.05 ps a reference period over the ten edges before the step. The hit is the largest departure from the level before the step, and the recovery is the time from the step until the phase error stays within 10 ps of the level that the run ends at (the mean of its last five records), because the fb path's delay moves with the supply. Source: extracted ring, schematic of the other cells. Runs: `make supply-step` and `make supply-step CORNER=ss_hot` on 2026-12-23 from 12:42 UTC on the cells of commit 947ebd5, beside the CI run of that commit.

| Figure | tt | ss_hot |
|---|---|---|
| Start | band 2, V_C 0.585017 V | band 5, V_C 0.552501 V |
| Level before the step | -27.74 ps | -28.74 ps |
| Drift over the ten edges before the step | -0.003 ps a period | -0.117 ps a period, over the 0.05 ps bar |
| Phase hit | +84.11 ps, 15.8 ns after the step | +145.34 ps, 16.0 ns after the step |
| Level at the end of the run | -25.56 ps | -30.83 ps |
| Recovery to within 10 ps of that level | 135.8 ns | 276.0 ns |
| clk0 edges off N after the step | 0 | 0 |
| CPU | 1924 s | 1774 s |

At tt the start had settled and the core recovers within 136 ns, inside the 200 ns aim, but the hit of 84 ps is well over the 30 ps aim. At ss_hot the start still drifted by 0.117 ps a period, so the bench failed its settling check and the figures in that column are not from a settled start. Both stand in `signoff/pending` as supply_step_recovery. The hit follows from the supply pushing at the preset (section "Supply pushing").

![Supply step at tt](plots/supply_step.png)

![Supply step at ss_hot](plots/supply_step_ss_hot.png)

## Quadrature over mismatch

The sign-off bench `quadrature` runs the ring, the converter and the phase generator at tt for 20 mismatch samples, with the kit's mismatch models and a fixed seed for each sample. Each sample tunes to 600 MHz on its own and is measured at the clock pins with 100 fF each, on the extracted ring. No trim is applied. The spread below is from the 20 samples of `signoff sim signoff/hadal_quad.toml quadrature --corner tt` on commit e2b5312 (2026-12-24), read by `python3 hq/mismatch.py FOLDER/spec/quadrature --plot doc/plots/mismatch.png` (`make mismatch` does the same on a sign-off run's folder). That command reads the four spacings and four duty cycles that each sample's log prints, checks them against the figures the bench printed and draws the histograms. Source: extracted ring, schematic of the other cells, with mismatch.

| Spacing | Mean | Sigma | Worst (sample) |
|---|---|---|---|
| clk0 to clk90 | 90.284 deg | 0.967 deg | 91.933 deg (8) |
| clk90 to clk180 | 89.670 deg | 0.696 deg | 88.165 deg (10) |
| clk180 to clk270 | 90.252 deg | 0.806 deg | 92.200 deg (19) |
| clk270 to clk0 | 89.794 deg | 0.907 deg | 91.526 deg (16) |
| All 80 spacings | 90.000 deg | 0.878 deg | 92.200 deg (19) |

| Pin | Mean duty cycle | Sigma | Worst (sample) |
|---|---|---|---|
| clk0 | 50.415 % | 0.250 % | 50.820 % (11) |
| clk90 | 50.337 % | 0.347 % | 51.169 % (19) |
| clk180 | 50.339 % | 0.319 % | 50.898 % (3) |
| clk270 | 50.397 % | 0.297 % | 50.890 % (7) |
| All 80 pins | 50.372 % | 0.301 % | 51.169 % (19) |

Every sample meets the specification's 3 degree limit. The bench's worst figure is 2.1995 deg (sample 19), so the row quadrature_mismatch is met with 0.80 deg of margin. The duty cycles centre on 50.4 %, and every pin lies inside the 48 to 52 % band of the stretch row duty_stretch, the worst 1.169 % off 50 %. The gate's hold-down pair (note "Output clocks: duty cycle at fast transistors and 125 C") centres the duty cycle and takes part in every rising edge, so the spacing sigma is 0.878 deg, against 0.768 deg with the 3 um pair of run CI-103ded4.

![Spacings and duty cycles over mismatch](plots/mismatch.png)

## Lock transient

`make loop` (`benches/loop.py --full`) locks the whole loop on transistors, every block of hq_core with the ring extracted, at tt and N = 10 from a 2 ns phase step. It finds the band and V_C for 500 MHz, runs the core with the pump off until the first fb edge that the divider follows with a full count of N, enables the pump 2 ns before that edge and starts the buffered reference 2 ns after it. The run then lasts 1.5 us with a 20 ps time step. The model fitted at tt starts from the same step and the same ring frequency beside it. Source: extracted ring, schematic of the other cells, and the model. Run: `make loop` on a clean clone of commit c944056 on 2026-12-23, the step fit with each record's start slope (note "Model agreement: start frequency in the step fit"). Its cells are those of commit f672605, before the clamp in the phase converters (note "Supply pushing of the ring with its loads"), and the run has not been made again on the present cells.

| Figure | tt |
|---|---|
| Start: band and V_C for 500 MHz | band 2, 0.6014 V (500.06 MHz on the tuning bench, 501.51 MHz in the core with the pump off) |
| Largest phase error over the last ten reference periods | 23.71 ps |
| Mean phase error over the last ten reference periods | -23.0 ps |
| Output over reference frequency over the last ten periods | 10.00008 |
| Reference spur on clk0 over the last ten periods | -74.79 dBc |
| Fitted bandwidth and damping, transistors | 3.187 MHz, 1.30 |
| Fitted bandwidth and damping, model | 3.295 MHz, 1.26 |
| Model against the run, larger of the bandwidth and edge parts | 3.70 % (bandwidth part 3.40 %, edge part 3.70 %) |
| The same with the model's ring left at the tuning bench's frequency (unscaled) | 11.92 % (bandwidth part 5.18 %, edge part 11.92 %), bandwidth 3.352 MHz |
| Supply power at N = 12, five periods in lock (power part of the same bench) | 5.070 mW, 4.225 mA |
| CPU of the 1.5 us run | 1395 s |

The loop settles within about 0.3 us and holds V_C at 0.5988 V, in band 2. These figures are not the sign-off rows, which come from the two-run form of the loop bench in the results table, and they agree with them within the limits. The model's ring is scaled by 1.00296 to the core's own ring frequency with the pump off; without that scaling the model starts 0.3 % off in frequency. The step fit is given each record's start slope, so the offset shows mainly in the edge part (the unscaled row above). The power part runs the same deck as the sign-off bench.

![Lock transient at tt](plots/lock_transient.png)

## Phase noise

The random jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient. The ring's impulse sensitivity comes from small charge kicks on the extracted ring, the device noise from `.noise` at eight bias points of the cycle, and the loop's transfer of each source from the model fitted at tt. At 600 MHz (N = 12, band 5, V_C 0.604 V, 725.1 uA in the ring) and tt, run CI-103ded4 gave 6.819 ps from 10 kHz to 25 MHz:

| Source | Integrated jitter |
|---|---|
| Converter (hq_vi and its master mirror) | 5.27 ps |
| R_LP | 2.85 ps |
| Ring source, thermal and flicker | 1.99 and 1.57 ps |
| Ring stages, thermal and flicker | 1.43 and 0.92 ps |
| Pump | 1.12 ps |
| Total | 6.82 ps |

The estimate meets the 15 ps row and the 10 ps stretch row. By hand the same estimate gives 7.08 ps at ss_hot and 6.29 ps at ff_cold (note "Jitter estimate at 600 MHz", section "On the drawn ring"), where no row judges it. The reference, the divider, the phase generator and the supply add noise that is not in the estimate. The plot comes from `HQ_EXTRACTED=build/extracted python3 benches/model.py --corner tt --plot doc/plots/phase_noise.png` on 2026-12-23 on the cells of commit f672605 (extracted ring and model), which gave the same 6.82 ps and parts.

![Phase noise by source](plots/phase_noise.png)

## Tuning

Each band covers nearly 2 to 1 over the V_C window, and adjacent bands overlap by about 90 %, so the band search always finds a band with V_C well inside its window. The curves come from the tuning bench by hand on 2026-12-23, `HQ_EXTRACTED=build/extracted python3 benches/tuning.py --corner CORNER --levels 5` on the extracted ring (solid) and the same without HQ_EXTRACTED on the schematic (dashed), on the cells of commit f672605, plotted by `hq/tuning_plot.py`. The extracted ring runs at 0.971 to 0.985 of its schematic at tt, 0.962 to 0.976 at ss_hot and 0.981 to 0.995 at ff_cold. The window ends of the hand runs on the extracted ring agree with the tuning bench of run CI-103ded4 to the 0.1 MHz that it prints. The sign-off bench runs only the two window ends, so the curves between them come from the hand runs.

![Tuning curves](plots/tuning.png)

## Area

The ring is drawn, and its area is the cell's bounding box. No other block is drawn yet, so each area is an estimate from its schematic by `hq/area.py` (`make area`), which reads `circuits/*.sp` through the hierarchy of hq_core. Each transistor is counted at its gate area W times L times the layout area that the drawn ring takes for each um² of its gates (7.30), or at half the kit's smallest inverter (sg13g2_inv_1, 2.72 um²), whichever is larger. A transistor's W is that of all its fingers together. Each cap_cmim counts its plate with 0.6 um on every side, as in the drawn ring, and each rppd or rhigh strip twice its body. A kit standard cell (the bang-bang flop) counts at its footprint in the kit's LEF. The capacitance column uses the kit's MIM density of 1.5 fF/um² at tt. Routing between the blocks is not included.

| Block | Cell | Transistors | Gate area | MIM | Area | Source |
|---|---|---|---|---|---|---|
| Loop filter | hq_lf | 32 | 7.8 um² | 20.51 pF | 15383 um² | estimated |
| DTC | hq_dtc | 635 | 75.4 um² | 13.18 pF | 12917 um² | estimated |
| V-I converter | hq_vi | 141 | 219.9 um² | 0.45 pF | 4765 um² | estimated |
| Phase generator | hq_phase_gen | 359 | 498.4 um² | 0.30 pF | 4420 um² | estimated |
| Ring | hq_cco | 73 | 229.6 um² | 1.20 pF | 2575 um² (89.14 by 28.89 um) | drawn |
| Charge pump | hq_cp | 70 | 53.3 um² | 0.51 pF | 940 um² | estimated |
| Divider | hq_divider | 144 | 9.9 um² | | 392 um² | estimated |
| PFD | hq_pfd | 49 | 6.7 um² | | 138 um² | estimated |
| Bang-bang flop | sg13g2_dfrbp_1 | kit cell | | | 53 um² | kit cell footprint |
| hq_core | | 1503 | 1101.0 um² | 36.14 pF | 41583 um² (0.0416 mm²) | drawn ring and estimates |
| Control logic | hq_ctrl | 5191 cells | | | 63626 um² of cells, 146420 um² of core (383.5 by 381.8 um) | placed and routed |

The loop filter's 20 pF C_main and the DTC's 13.2 pF of MIM take two thirds of the core. About 11 pF of the DTC's MIM filters the gate of its ramp source and 0.93 pF is the fixed part of its ramp node, and its area is on the pending list as dtc_area. The estimates come from `build/venv/bin/python hq/area.py --layout build/layout/hq_cco.log` after `make layout`, on 2026-12-23 on the cells of commit 23fb7fd. The control logic's area comes from the kit's OpenROAD flow (`make flow`, sign-off bench `flow`), whose floorplan fills the core to 40 % with cells and the rest with filler. The figures are those of `python3 benches/flow.py` on the RTL of commit cddd765 (note "hq_ctrl through the OpenROAD flow", section "Attempts", run 5), with 280 registers among the cells. That is about four times the logic before the fractional-N mode (1117 cells, 37662 um² of core), and most of the growth is the two multipliers, of the DTC code and of the gain scale, with the 16-bit gain and accumulator arithmetic. The logic takes more area than hq_core, and it is not in the hq_core total. The ring's cell size comes from `make layout`, which draws it at 89.14 by 28.89 um, the same 2575.3 um² that LVS reports in run CI-103ded4.

![hq_cco layout](plots/hq_cco_layout.png)

## Plots

| Plot | What it shows | Made by |
|---|---|---|
| `plots/tuning.png` | ring frequency of every band against V_C at the three corners | `hq/tuning_plot.py` from the curves of the tuning bench run by hand with five levels, 2026-12-23 |
| `plots/lock_transient.png` | V_C and the phase error of the whole loop on transistors from a 2 ns step | `make loop` (`benches/loop.py --full --plot`), 2026-12-23 from 05:16 |
| `plots/supply_step.png` | supply, V_C and the phase error through a 50 mV supply drop, on the cells of commit 3136f0f | `make supply-step` (`benches/supply.py --plot`), 2026-12-22 from 05:52 |
| `plots/phase_noise.png` | phase noise by source at 600 MHz | `benches/model.py --plot`, 2026-12-23 |
| `plots/dtc_delay.png` | hq_dtc's delay from ref to refd and its INL against code at the three corners (schematic) | `build/venv/bin/python -m hq.dtc --corner tt --corner ss_hot --corner ff_cold --plot build/dtc3w/dtc_delay.png --folder build/dtc3w` at commit 0522924, 2026-12-23, copied to `doc/plots` |
| `plots/phase_noise_frac.png` | phase noise by source in the fractional-N mode at N_frac = 11.99, tt | `benches/model.py --frac-plot` at commit 51401e2 |
| `plots/mismatch.png` | spacings and duty cycles of the 20 mismatch samples, stacked by spacing and by pin | `hq/mismatch.py --plot` on the samples of `signoff sim signoff/hadal_quad.toml quadrature --corner tt`, commit e2b5312 |
| `plots/hq_cco_layout.png` | the drawn ring | `klayout -zz -r layout/plot.py` after `make layout`, 2026-12-23 |
