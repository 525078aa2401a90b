# hq_ctrl through the OpenROAD flow

hq_ctrl goes from its RTL in `rtl/` to a routed, filled and extracted layout through the kit's OpenROAD flow (OpenROAD-flow-scripts under `$FLOW_HOME`, platform ihp-sg13g2). `flow/` holds the flow's configuration `config.mk`, the constraints `hq_ctrl.sdc` and three hooks: `tracks.tcl` lays the routing tracks, `post_cts.tcl` repairs timing once the clock tree is built, and `corner_slack.tcl` writes the slack of each corner after the final report. The sign-off bench `flow` (`benches/flow.py`) copies `flow/` and `rtl/` into its run folder, runs the flow's `make finish` there on two threads, and reads its figures from the flow's reports.

## Running the flow

You run the bench as sign-off runs it, or by hand in a folder of your choice:

    signoff sim signoff/hadal_quad.toml flow
    make flow

The bench prints each step of the flow as it starts, with the seconds since the start, and then its figures. It exits non-zero and prints no figure when the flow stops with an error, when a report or log is missing, when a line of a section it reads is not understood, or when the route log does not show detailed routing complete. The readers are in `hq/flow_reports.py`, and `tests/test_flow_reports.py` runs them on excerpts written by hand in `tests/cases/`.

| Figure | Read from | Meaning |
|---|---|---|
| setup_slack_ns, hold_slack_ns | `6_corner_slack.rpt` | worst slack of the slow and fast corners after routing, with the RC extracted |
| setup_slack_CORNER_ns, hold_slack_CORNER_ns | `6_corner_slack.rpt` | the same at each corner |
| route_violations | `5_2_route.log` | violations left after the last iteration of detailed routing |
| cells, area_um2 | `6_report.log` | cells and their area, fill left out |
| fill_cells, fill_area_um2 | `6_report.log` | the fill cells |
| cpu_s, wall_s, threads | the bench | CPU and wall time of the whole flow, and its thread count |

The bench also checks the worst setup slack of the two corners against the flow's own `6_finish.rpt`, which gives only the worst setup slack of both corners to two decimals, and fails when they differ by more than its rounding.

## What the flow does

| Step | Setting |
|---|---|
| Synthesis | Yosys with its built-in read_slang (SYNTH_HDL_FRONTEND = slang), flattened, mapped against the slow Liberty |
| Corners | CORNERS = slow fast, from the kit's Liberty `sg13g2_stdcell_slow_1p08V_125C` and `sg13g2_stdcell_fast_1p32V_m40C` |
| Floorplan | 40 % core utilisation, square; tracks on the cells' grid (0.48 um in x and 0.42 um in y on Metal1 to Metal5) and a layer adjustment of 0.3 |
| Placement | density 0.48 |
| Clock tree | clusters of 8 sinks at most, buffers every 100 um; timing repair after the tree skipped by the flow and made in `post_cts.tcl` |
| Repair | setup margin 0.05 ns, hold margin 0.1 ns, both corners loaded |
| Routing and fill | Metal2 to Metal5; fill cells sg13g2_fill_1 and sg13g2_fill_2, without decap cells |
| Final report | RC extracted with the platform's rules, both corners, then `corner_slack.tcl` |

The flow's `make lvs` fails as installed and is not run.

## Constraints

| Clock or path | Constraint | Reason |
|---|---|---|
| ref_clk | 20 ns | the 50 MHz reference |
| fb | 5.9 ns | fastest divider output, see below |
| every clock | uncertainty 0.2 ns setup and 0.05 ns hold | |
| cells and nets | derate 0.95 early and 1.05 late | 5 % on every delay |
| addr, wdata, we | input delay 8.0 ns max and 1.0 ns min, from ref_clk | 40 % of the reference period outside the block |
| every output | output delay 8.0 ns max and 0.0 ns min, from ref_clk | the same budget |
| dn | input delay 1.0 ns max and 0.0 ns min, from fb | the PFD's down pulse follows the rising edge of fb within its reset delay |
| div | output delay 14.0 ns max, from ref_clk | hq_counter takes it from fb's fall, at least 8.5 ns after the reference edge in lock in the fractional-N mode (document "Control logic", section "Fractional-N mode") |
| bb | input delay 6.0 ns max and 0.0 ns min, from ref_clk | launched at the delayed reference edge, at most 5.2 ns after ref_clk with the DTC at full code at ss_hot; sampled on the falling edge |
| rst_n | max delay 5.0 ns, no hold check | asynchronous, see below |
| first stage of every two-flop synchroniser | max delay 5.9 ns, no hold check | crossings, see below |
| held_count and held_gap to ref_clk | max delay 20.0 ns, no hold check | read without a synchroniser, see below |
| fb to pump_en and gate_en | max delay 20.0 ns with the output delay, no hold check | the trip drops both outputs without a reference edge |

Every max delay is set with -ignore_clock_latency, so it bounds the data path alone. Port delays count from the mean clock arrival at the registers. The constraints source the port-budget helper `/opt/signoff/sdc.tcl` and give each port delay the clock and reference pin that `at_mean_arrival` returns. Before the tree that is the bare clock, and `post_cts.tcl` reads the constraints again with the tree built, so the delays then count from the register nearest the mean arrival at both corners. The flow's timing repair after the tree is skipped (SKIP_CTS_REPAIR_TIMING = 1) and made in the hook after that second reading.

**The fb rate.** fb is fastest during the band search, in band 7 with V_C at vdd and N = 8. The ring's ceiling there is 1337.6 MHz at ff_cold, measured by the tuning bench (`benches/tuning.py`) on the extracted ring, so fb reaches 167.2 MHz, a period of 5.98 ns. The clock is set to 5.9 ns. A 20 ns fb clock would leave the frequency counter and the watchdog untimed at the rate they actually run.

**Synchronisers.** Every crossing between ref_clk and fb in the document "Control logic" (section "Clock-domain crossings"), except held_count and held_gap, passes a two-flop synchroniser (hq_sync). Its first stage (`*synchroniser.meta*/D`, nine pins) is bounded by one fb period instead of a false path. The bound keeps the skew across the bits of the Gray beat below one fb period, so the first stage sees one code or its neighbour, and it keeps every crossing timed.

**held_count and held_gap.** The fb domain stores the count and the gap flag at a window boundary and then echoes the boundary. The reference domain reads them once the echo has come through its synchroniser, two reference edges later, and they stay still for the rest of the window. Their path into the reference domain is therefore bounded by one reference period, without a hold check.

**rst_n.** The reset reaches only the two reset synchronisers, which assert at once and release on the second edge of their own clock. The release of every other register is then timed in its own domain, as recovery and removal against ref_clk or fb. The path from the port is bounded by 5 ns without a hold check.

**trip.** A trip in the fb domain drops pump_en and gate_en at once through a gate, with no reference edge. That path is bounded by one reference period, counted together with the 8 ns output delay of those pins.

## Results

These figures are those of the logic before the fractional-N mode. The present logic's are those of run 5 under "Attempts" (setup slack 0.2461 ns, hold slack 0.1069 ns, no route violation).

Source: the routed layout of hq_ctrl with its RC extracted by the flow, at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners. Run: `signoff sim signoff/hadal_quad.toml flow` on 2026-12-22 from 05:08 UTC, on two threads of the shared 8-core machine at a load average near 9. `python3 benches/flow.py --folder build/flow/run2` from 05:01, with the same flow configuration, gave the same slacks and route count in 363 s.

| Figure | Limit | slow | fast | Worst |
|---|---|---|---|---|
| Setup slack (row flow_setup) | 0 ns at least | 1.4487 ns | 1.6315 ns | 1.4487 ns |
| Hold slack (row flow_hold) | 0 ns at least | 0.3414 ns | 0.1072 ns | 0.1072 ns |
| Detailed-route violations (row flow_route) | 0 at most | | | 0 |
| Cells, fill left out | | | | 1117 (134 registers) |
| Cell area, fill left out | | | | 16512.8 um² |
| Core area, 195.4 by 192.8 um | | | | 37661.5 um² with 6015 fill cells |
| Run time on 2 threads | | | | 315 s wall, 471 s CPU |

The worst setup path runs from dn to the register that samples it on the falling edge of fb, half an fb period. The worst hold path is the trip acknowledge in the reference domain, at the fast corner, where the repair's margin of 0.1 ns leaves it. Detailed routing took 183 s of the 315 s, and left 376, 100, 126, 7 and 0 violations after its five iterations. The run stays within half of the bench's 20-minute time-out on this machine. It was not timed under the load of a whole CI run, where the tool notes measured CPU time growing by about 1.7 times.

## Traps met

- This OpenROAD's report_worst_slack takes no corner (`[ERROR STA-0562] report_worst_slack -corner is not a known keyword or flag`), and the flow's own report prints only its setup line, to two decimals. `corner_slack.tcl` reads `sta::worst_slack_scene` for each corner and side and writes four decimals, in the section format of the flow's report.
- The first run stopped in the final report on that error, after routing had finished, and the bench failed with no figure.
- Detailed routing takes most of the run. The tracks and layer adjustment given in `signoff help closing` were used from the first run. A placement density of 0.60 left 294 violations after the first iteration and took 4 min 7 s to route to none, and 0.48 left 376 and took 3 min 20 s. The second run had the busier machine, so the gain of the lower density is not separated from the load. 0.48 is kept.

## Attempts

| Run | Change | Setup slack, slow and fast | Hold slack, slow and fast | Route violations | Wall time |
|---|---|---|---|---|---|
| 1, `python3 benches/flow.py --folder build/flow/run1` from 04:53 | density 0.60; `corner_slack.tcl` called report_worst_slack -corner | 1.4532 and 1.6342 ns | 0.3341 and 0.1086 ns | 0 | 379 s to the error in the final report, 247 s of it routing |
| 2, `python3 benches/flow.py --folder build/flow/run2` from 05:01 | density 0.48; the hook reads sta::worst_slack_scene | 1.4487 and 1.6315 ns | 0.3414 and 0.1072 ns | 0 | 363 s, 200 s of it routing |
| 3, `signoff sim signoff/hadal_quad.toml flow` from 05:08 | none | 1.4487 and 1.6315 ns | 0.3414 and 0.1072 ns | 0 | 315 s, 183 s of it routing |

### The fractional-N mode

| Run | Change | Setup slack, slow and fast | Hold slack, slow and fast | Route violations | Wall time |
|---|---|---|---|---|---|
| 4, `python3 benches/flow.py --folder build/helperA/flow` on the RTL of commit c476f7e | accumulator, gain and code in one half period | stopped in the clock tree's repair at -10.1 ns | | | stopped by hand after 4 min |
| 5, the same command on the RTL of commit cddd765 | the code from the gain register, both gain steps formed before bb arrives | 0.2461 and 1.1889 ns | 0.3347 and 0.1069 ns | 0 | 493 s, 887 s of CPU |

In run 4 the placement report showed bb to dtc[5] at -10.56 ns and a path from accumulator_start, a register on the rising edge, to dtc[5] at -5.15 ns. Both ran through the gain step, the scaling multiplier and the code multiplier within the half period from the rising edge, or from bb's 6 ns input delay, to the falling edge (14.7 ns of path at the slow corner). Run 5 computes the code from the gain register and the older sum, both on the falling edge, so its multiplier has a whole period, and bb only selects between the two steps. Source: the routed layout with its RC extracted by the flow, at the slow and fast Liberty corners. The worst setup path of run 5 runs from the learning flag, a register on the falling edge, to rdata[0] (STATUS.locked) against its 8 ns output delay. Synthesis gave 4904 cells with 280 registers (134 before the mode), and the finished block has 5191 cells and 63625.6 um² of cell area on a core of 383.5 by 381.8 um (146420 um²) with 23630 fill cells, about four times the area before the mode. Most of the growth is the two multipliers and the 16-bit gain and accumulator arithmetic. Detailed routing left 1393, 569, 559, 6 and 0 violations after its five iterations.

The slacks of the first run come from the fixed hook and the final report step alone, run again in the same folder with `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=... WORK_HOME=... NUM_CORES=2 do-6_report`. The bench itself failed that run, as it must. No constraint or floorplan had to be mended for timing: every run met setup and hold at both corners.
