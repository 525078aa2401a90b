# hadal-quad

hadal-quad is a quadrature clock generator for the PHY of a wide stacked-memory interface, in IHP SG13G2 1.2 V CMOS. It multiplies a 50 MHz reference by an integer N from 8 to 12 and delivers four matched phases (0, 90, 180 and 270 degrees) at 400 to 600 MHz. A fractional-N mode, N + F / 2^16 from 8 to 12, is built in the control logic and the model, and its DTC (hq_dtc) is built on transistors on the reference path of hq_core. The fractional loop on transistors runs in the loop bench by hand only, not yet in sign-off, and `signoff/pending` lists seven findings of the mode, among them the timing of pump_en against the DTC's delay at code 0, the DTC's jitter estimate at ss_hot and its area.

The loop is a current-controlled PLL built around a self-biased V-I converter. The converter turns the loop-filter voltage V_C into I_X = V_C / R_b, with R_b set by a 3-bit band code, and mirrors of I_X set both the charge-pump current (I_CP = 3/8 I_X) and the ring current. The crossover is then eta (I_CP / I_X)(R_LP / R_b) F_REF, so the bandwidth follows the reference whatever N is. R_LP is built from the same rppd segments as R_b and switched with the same band code.

```
ref --> hq_dtc --refd--+--> bang-bang flop (sg13g2_dfrbp_1, D = fb) --> bb
       (dtc0 to dtc7)  |
   +-------------------+
   |              +------------------- pbias (mirrors of I_X) --------------------+
   |              |                                                                |
   |              v                                                                |
   +--> hq_pfd --up/dn--> hq_cp --I_CP--> V_C --> hq_vi (R_b, R_LP) --pbias--> hq_cco (4 stages)
          ^                                |                                       | p1/n1 .. p4/n4
          |                              hq_lf                                     v
          |                    (C_main, C_ripple, force)                hq_phase_gen (8 hq_dts, 4 hq_gate)
          |                                                                 |              |
          +-------------------- fb --- hq_divider <-------- divclk ---------+              +--> clk0, clk90,
                              (hq_prescaler, hq_counter)                                        clk180, clk270
```

## Results

Every figure below names the run that made it and says whether it comes from the schematic, the model or an extracted layout. The ring hq_cco is drawn (`layout/hq_cco.py`) and extracted with capacitance only, and every bench of the main configuration runs that extracted ring with the other leaf cells on their schematics, on kit transistors and passives with estimated wire loads. `signoff run signoff/hadal_quad.toml` and `signoff run signoff/hadal_quad_ring.toml` make every figure again and write them to `build/signoff/NAME/report.json`. In run CI-947ebd5 (`.ci/run` on a clean clone of commit 947ebd5, started 2026-12-23 at 12:41 UTC, 35.5 minutes beside two supply-step runs, 189 core-minutes of jobs) the drawn ring's configuration ends in SIGNOFF PASS and the main one in SIGNOFF OPEN: every row of the specification is met at every corner, and the one item open is the project's own row supply_pushing (0.078 % at tt, 0.197 % at ss_hot and 0.065 % at ff_cold against 0.05 %), which stands in `signoff/pending` after three recorded attempts (note "Supply pushing of the ring with its loads"). The pending list also holds findings that no row judges (the duty-cycle stretch row missed, the converters' tail headroom, the supply step and the CI core-minutes), and seven findings of the fractional-N mode. Both CI runs predate the mode, so neither holds its rows (section "Fractional-N mode" below). The datasheet's results table gives every row of CI-947ebd5 at every corner. The tables below are from run CI-103ded4, on the cells before the clamp in the phase converters, and name it.

Run CI-103ded4, named in the tables below, is `.ci/run` on a clean clone of commit 103ded4, started 2026-12-23 at 07:17 UTC (note "Loop bench: pilot and CPU time", section "CI within its time"), which runs `signoff run -j 5` on both configurations. The datasheet ("hadal-quad datasheet") gives every row of the specification at every corner from the same run, with the margins, and adds the spread over mismatch, the power by block and the area.

### Drawn ring

The ring with its 41-finger source from pbias and its two supply capacitors is drawn by a klayout.db script that places the kit's PCells and draws every wire by hand. `make layout` writes `build/layout/hq_cco.gds`, which is never committed. The four stages share one row in one orientation with dummies at both ends, their devices drawn in 5 um fingers, and the eight taps reach the right edge on equal Metal4 tracks with a vss shield on both sides of every tap (notes "hq_cco: drawn layout" and "hq_cco: systematic tap spacing of the drawn ring"). Source: extracted layout. Run: CI-103ded4, configuration hadal_quad_ring.

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| DRC errors in the kit's KLayout deck | 0 | 0 | | |
| LVS against `circuits/hq_cco.sp` | match | 34 devices and 12 ports match (run CI-947ebd5; 11 in CI-103ded4, before vr became a port) | | |
| Wiring capacitance, all nets (hq_cco.wiring_fF) | | 250.1 fF | | |
| Cell area (hq_cco.area_um2) | | 2575.3 um² (89.14 by 28.89 um) | | |
| Band 7 at vdd - 0.35 V, converter and phase generator on the drawn ring (row range_high_drawn) | 600 MHz at least | 896.78 MHz | 728.40 MHz | 1089.61 MHz |
| Layout fault layout_swapped_taps | caught | caught by lvs | | |

Each tap carries 22.47 to 22.57 fF of switched load and -0.03 to +0.05 fF of load that couples it to a tap in quadrature (extracted layout, `python3 layout/tap_loads.py build/extracted/hq_cco.spice` after `make extract` on the layout of commit 103ded4, 2026-12-23). The tap trace bench (`python3 benches/tap_trace.py --corner tt --band 5 --vc 0.5995`, 2026-12-23, extracted) moves the spacing at the pins by at most 0.003 deg when any group of tap couplings is moved to vss (note "hq_cco: systematic tap spacing of the drawn ring"). The extracted ring runs at 0.962 to 0.995 of its schematic over every band and both ends of the V_C window at the three corners (hand runs of the tuning bench on 2026-12-23, below).

![hq_cco layout](doc/plots/hq_cco_layout.png)

### Tuning

Converter and ring with their real loads, every band at both ends of the V_C window (0.35 V and vdd - 0.35 V). Source: extracted ring, schematic of the other cells. Run: CI-103ded4, sign-off bench `tuning`. The converter pole comes from `HQ_EXTRACTED=build/extracted python3 benches/tuning.py --corner ss_hot --transfer` (by hand on 2026-12-23 on the cells of commit 103ded4, which also gives at most 0.45 dB of peaking), and the plot from hand runs of `benches/tuning.py --corner CORNER --levels 5` on 2026-12-23 on the extracted ring (solid, with HQ_EXTRACTED=build/extracted) and the schematic (dashed), on the cells of commit f672605.

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Lowest frequency, band 0 at 0.35 V (row range_low) | 400 MHz at most | 292.65 MHz | 264.93 MHz | 329.98 MHz |
| Highest frequency, band 7 at vdd - 0.35 V (row range_high) | 600 MHz at least | 896.78 MHz | 728.40 MHz | 1089.61 MHz |
| Least overlap of adjacent bands across 400 to 600 MHz (row band_overlap) | 10 % at least | 91.1 % | 90.0 % | 92.1 % |
| Ring ceiling, band 7 with V_C at vdd | | 1250.1 MHz | 1036.4 MHz | 1478.0 MHz |
| Divide error at the ceiling (project row divide_ceiling) | 0 counts | 0 | 0 | 0 |
| Converter pole with every load on pbias, lowest over bands 0, 3 and 7 | 70 MHz at least at ss_hot | | 86.3 MHz | |

![Tuning curves](doc/plots/tuning.png)

### Loop bandwidth and cold start

The phase-domain model (`hq/model.py`), fitted at each corner to the block decks under `benches/blocks/`. The bandwidth is the closed-loop -3 dB frequency of the sampled loop at the band and V_C that the band search picks. The lock time is the worst cold start of hq_ctrl in Icarus with the fitted model closing the loop, at N = 8, 10 and 12. Source: model fitted on the extracted ring. Run: CI-103ded4, sign-off bench `model`.

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Bandwidth at N = 8, 400 MHz (row bandwidth_n8) | 2.5 to 5 MHz | 3.843 MHz (band 0) | 3.714 MHz (band 1) | 3.974 MHz (band 0) |
| Bandwidth at N = 12, 600 MHz (row bandwidth_n12) | 2.5 to 5 MHz | 3.853 MHz (band 5) | 3.950 MHz (band 7) | 3.951 MHz (band 2) |
| Phase margin at N = 8 and 12 | | 65.3 and 66.1 deg | 64.2 and 65.5 deg | 66.1 and 66.2 deg |
| Bandwidth in the lowest and highest band that reaches 400 or 600 MHz | | 3.764 to 4.142 MHz | 3.526 to 3.950 MHz | 3.946 to 4.232 MHz |
| Cold start, worst of N = 8, 10 and 12 (row cold_start) | 20 us at most | 8.40 us | 8.44 us | 8.44 us |

### Jitter

Random jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient. The impulse sensitivity of the extracted ring comes from 20 charge kicks a node kind, one transient a node kind, the device noise from `.noise` at eight bias points of the cycle and at the converter's and pump's static points, and the loop's transfer of each source from the model fitted at tt (note "Jitter estimate at 600 MHz"). Integrated from 10 kHz to 25 MHz at 600 MHz, N = 12, band 5, V_C 0.604 V, with 725.1 uA in the ring. Source: estimate on the extracted ring and the model. Run: CI-103ded4, sign-off bench `model` at tt. The plot comes from `HQ_EXTRACTED=build/extracted python3 benches/model.py --corner tt --plot doc/plots/phase_noise.png` on 2026-12-23 on the cells of commit f672605, which gave the same figures.

| Source | Integrated jitter |
|---|---|
| Converter (hq_vi and its master mirror) | 5.27 ps |
| R_LP | 2.85 ps |
| Ring source, thermal and flicker | 1.99 and 1.57 ps |
| Ring stages, thermal and flicker | 1.43 and 0.92 ps |
| Pump | 1.12 ps |
| Total (row jitter, 15 ps at most, and stretch row jitter_stretch, 10 ps at most) | 6.82 ps |

Both rows are met. The estimate by hand at the other corners is 7.08 ps at ss_hot and 6.29 ps at ff_cold (note "Jitter estimate at 600 MHz", section "On the drawn ring").

![Phase noise by source](doc/plots/phase_noise.png)

### Closed loop on transistors

The whole core on transistors would take over 30 minutes of CPU a corner, so the sign-off bench `loop` makes the specification's two runs (note "Loop bench: the two-run form"). The settling run closes the loop from a 2 ns phase step at N = 10, with a behavioural ring, phase generator and divider fitted at that corner and the PFD, pump, filter and converter on transistors, and the model agreement compares the model with it. The transistor runs then hold every block on transistors, the ring extracted, for ten reference periods from a start in lock with the reference 50 ps late and 50 ps early. The power comes from five periods at N = 12 started in lock, with the 100 fF clock loads and without the control logic. Run: CI-103ded4, sign-off bench `loop`.

| Figure | Run | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Largest phase error over the ten periods (rows lock_typical, lock_corners) | transistor | 100 ps at most | 55.63 ps | 45.03 ps | 70.27 ps |
| Output over reference frequency over the ten periods (rows ratio_typical, ratio_corners) | transistor | 9.99 to 10.01 | 10.00520 | 10.00471 | 10.00603 |
| clk0 edges off N over the ten periods of both runs (row loop_count) | transistor | 0 at most | 0 | 0 | 0 |
| Sign of the correction, 1 where it cancels the offset (row loop_correction) | transistor | 1 at least | 1 | 1 | 1 |
| Reference spur on clk0 (row spur) | transistor | -32 dBc at most | -62.12 dBc | -69.15 dBc | -65.05 dBc |
| Settled phase error, last ten cycles of 1.5 us | settling | | 40.65 ps | 59.74 ps | 24.53 ps |
| clk0 edges off N over the last ten cycles of the settling run (project row settle_count, printed as settle_count_error) | settling | 0 at most | 0 | 0 | 0 |
| Model against the settling run, larger of the bandwidth and edge parts (row model_agreement) | settling and model | 20 % at most | 2.48 % | 2.58 % | 2.78 % |
| Supply power at N = 12, 600 MHz, five periods in lock (row power) | transistor | 10 mW at most | 5.070 mW (5.897 mW on the present cells, below) | | |

The power above predates hq_dtc in hq_core and the gates' widened hold-down pairs; with both, `signoff sim signoff/hadal_quad.toml loop --corner tt` on commit e2b5312 (2026-12-24) gives 5.897 mW. The ratio over ten periods still holds the loop's correction of the 50 ps offset, so it reads up to 0.06 % off N. `make loop` keeps the whole 1.5 us run of the core on transistors by hand, and `make compare` repeats its model comparison at N = 8 and 12. The run of `make loop` on the present cells is in the section "Set-up" and in the datasheet, section "Lock transient". `make compare` was last run on the schematic ring (note "Loop bench: figures on transistors").

![Lock transient at tt](doc/plots/lock_transient.png)

The plot is the tt run of `make loop` started 2026-12-23 05:16 UTC on the drawn ring, extracted, with every other block on transistors (section "Set-up" gives its figures).

### Quadrature and output gates

Ring, converter and phase generator at 600 MHz, measured at the clk pins with 100 fF each. Source: extracted ring and schematic of the other cells. Run: the sign-off benches `quadrature`, `gate` and `gate_fast_hot` by `signoff sim signoff/hadal_quad.toml BENCH --corner tt,ss_hot,ff_cold` on commit e2b5312 (2026-12-24; the quadrature samples with `--corner tt`, gate_fast_hot with `--corner ff_cold`).

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Worst spacing off 90 degrees (row quadrature_corners) | 3 deg at most | 0.0101 deg | 0.0129 deg | 0.0101 deg |
| Worst duty error at the pins | | 0.38 % | 0.90 % | 0.85 % |
| Phase generator power at 600 MHz | | 3735 uW | 3212 uW | 4374 uW |
| Worst spacing over 20 mismatch samples (row quadrature_mismatch) | 3 deg at most | 2.1995 deg (sample 19) | | |
| Worst duty error over 20 mismatch samples (row duty_stretch, gates nothing) | 2 % at most | 1.1686 % (sample 19) | | |
| Spacing over the 80 spacings of the 20 samples, mean and sigma | | 90.000 and 0.878 deg | | |
| Duty cycle over the 80 pins of the 20 samples, mean and sigma | | 50.372 and 0.301 % | | |
| Shortest high or low phase while the gates switch at 400, 500 and 600 MHz (row gate_phase) | 45 % at least | 48.942 % | 48.624 % | 48.842 % |
| The same at 600 and 400 MHz with ff_cold's models at 125 C, 1.14 / 1.26 V (project row gate_phase_fast_hot) | 45 % at least | | | 48.098 / 47.734 % |
| Gate bench cases that broke their rule (row gate_cases: R5, R6, reference stop) | 0 | 0 | 0 | 0 |
| Phase generator supply with bias_en low | | 0.063 uA | 0.572 uA | 0.078 uA |

The mismatch row is met with 0.80 deg of margin on the worst of the 20 samples. The spacing without mismatch is 0.010 to 0.013 deg at the three corners, where the first drawn ring gave 0.43 to 0.47 deg before every tap was shielded on both sides. Each gate's hold-down pair holds its converter output's rise until the opposite output falls, which corrects the duty cycle where the converters run long; over 16 points at the corners and crossings, at 400 and 600 MHz, the pins lie between 49.10 and 52.27 % (note "Output clocks: duty cycle at fast transistors and 125 C"). The attempts on the spacing and the share of each device group are in the note "hq_dts: quadrature spacing over mismatch". The mean and sigma come from `python3 hq/mismatch.py` on the samples of that run, and the datasheet gives them for each spacing and pin with their histograms.

### Supply step

`make supply-step` (tt) and `make supply-step CORNER=ss_hot` drop the supply by 50 mV with the whole core on transistors, started in lock at the lock point that two short runs find. On the cells of commit 947ebd5 the start at tt had settled (-0.003 ps a reference period), the hit was +84.11 ps against the 30 ps aim and the core recovered to within 10 ps of its settled level in 135.8 ns, with no clk0 edge off N. At ss_hot the start still drifted by -0.117 ps a period and the bench failed its settling check. The datasheet, section "Supply step", gives both runs, and supply_step_recovery stays in `signoff/pending`.

### Control logic

hq_ctrl (`rtl/`) in Icarus under cocotb, with the phase-domain model closing the loop and the committed parameter sets of the three corners (`tests/cases/parameters_CORNER.json`, fitted on the extracted ring by `tests/cases/make_parameters.py` on 2026-12-23). Source: RTL and model. Runs: CI-103ded4, sign-off bench `logic`, on the logic before the fractional-N mode, and `build/venv/bin/python benches/logic.py` at commit cddd765 on 2026-12-23, with 31 cases of the mode added and the behavioural DTC of each corner. The held steps are the worst over N = 8, 10 and 12, all at N = 12.

| Figure | Limit | CI-103ded4 | cddd765 |
|---|---|---|---|
| Failed cases (row logic_bench) | 0 | 0 | 0 |
| Cases run (row logic_cases) | 6 at least | 102 | 138 |
| Outputs X or Z after reset, every register starting unknown (row logic_reset) | 0 | 0 | 0 |
| Held V_C step, reference stopped in lock, worst case | 30 mV at most | 13.0 mV | 13.0 mV |
| Held V_C step, reference stopped in acquisition, worst case | 100 mV at most | 74.6 mV | 74.8 mV |
| Relock after a reference gap, in count windows from the start of acquisition | under 8, after which a search starts | 4.2 to 5.2 | 4.2 to 5.2 |
| Known-answer cases of the mode, values compared with `hq.frac.Accumulator` | no difference | | 4139 and 4298, no difference |
| CPU of the whole bench with the reset test | | | 79 s |

### Control logic through the flow

hq_ctrl through the kit's OpenROAD flow on ihp-sg13g2, from its RTL to a routed, filled and extracted layout, timed at the kit's slow and fast Liberty corners with a 5 % derate (note "hq_ctrl through the OpenROAD flow", section "Attempts", run 5). Source: routed layout with the flow's extracted RC. Run: `python3 benches/flow.py` on the RTL of commit cddd765, with the fractional-N mode, on two threads.

| Figure | Limit | slow | fast |
|---|---|---|---|
| Worst setup slack (row flow_setup) | 0 ns at least | 0.2461 ns | 1.1889 ns |
| Worst hold slack (row flow_hold) | 0 ns at least | 0.3347 ns | 0.1069 ns |
| Detailed-route violations (row flow_route) | 0 | 0 | |
| Cells and their area, fill left out | | 5191 cells (280 registers), 63625.6 um² | |
| Core area | | 146420 um² (383.5 by 381.8 um) | |
| Run time | | 493 s wall, 887 s CPU on 2 threads | |

The logic before the mode gave 1.4487 ns of setup slack and 0.1072 ns of hold slack in `signoff sim signoff/hadal_quad.toml flow` on 2026-12-22, with 1117 cells on 37662 um² of core. The mode's two multipliers and its 16-bit gain and accumulator arithmetic make up most of the fourfold growth, and its worst setup path runs from the learning flag to rdata[0] (STATUS.locked).

### Fractional-N mode

With CTRL.frac_en set, hq_ctrl picks N or N + 1 for the divider each reference period from a 16-bit accumulator with dither, and a DTC on the reference path cancels the residue at the PFD. The logic learns the DTC's gain from a bang-bang sample of fb (document "Control logic", section "Fractional-N mode"). The DTC, hq_dtc, is built on transistors and placed in hq_core between ref and hq_pfd, with the bang-bang flop (kit sg13g2_dfrbp_1, clocked by the delayed reference refd, D = fb, Q = bb). In integer mode the code is 0, so both modes share one path, and the PFD's reference refd follows the core's ref pin by 1.18 to 1.84 ns at code 0. The mode's rows come from the model, or from hq_ctrl in Icarus with the model, and the model bench now takes the DTC of each corner's block deck (the delay of every code, and the jitter estimate at code 0 and at full code) in place of the behavioural DTC. Source: RTL with the model on the committed parameter sets (fitted on the extracted ring), with the schematic DTC of each corner's deck. Run: `HQ_EXTRACTED=build/extracted build/venv/bin/python benches/model.py --corner CORNER --parameters tests/cases/parameters_CORNER.json --no-jitter` by hand at commit 2948f54 on 2026-12-23, not a sign-off run. Its option --no-jitter leaves out frac_jitter, so that row has no figure with the DTC of the deck yet.

| Figure | Limit | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| Integrated jitter, 10 kHz to 25 MHz at N_frac = 11.99 (project row frac_jitter, estimate) | 15 ps at most, tt | not run by hand with the DTC of the deck (7.208 ps in run CI-4a7bfae below) | | | model |
| Largest fractional spur at N_frac = 10 + 1/256 (project row frac_spur) | -40 dBc at most | -51.13 dBc | -50.99 dBc | -53.19 dBc | RTL with the model, by hand |
| Cold start to STATUS.locked, worst of N_frac = 8.5, 10 + 1/256 and 11.99 (project row frac_cold_start) | 20 us at most | 16.95 us | 17.35 us | 17.35 us | RTL with the model, by hand |
| Mean ratio of output to reference less N_frac, worst of the three channels (project row frac_ratio) | 1e-6 at most | 3.28e-8 | 8.25e-8 | 3.80e-8 | RTL with the model, by hand |
| Gain over the right gain at 8.5, 10 + 1/256 and 11.99 | | 1.0006, 0.9972, 0.9968 | | | RTL with the model, by hand |

In run CI-4a7bfae (`.ci/run` on a clean clone of commit 4a7bfae, started 2026-12-23 at 22:52 UTC on 8 cores, 42.9 minutes, exit 0) the model bench, fitted at each corner to the schematic block decks with the drawn ring extracted and with the DTC of each corner's deck, gave frac_jitter 7.208 ps at tt (integer 6.940, residue 1.874 and DTC 0.527 ps, model estimate), frac_spur -50.92, -50.79 and -53.35 dBc, frac_cold_start 16.93, 16.93 and 17.35 us and frac_ratio 1.89e-7, 7.89e-8 and 3.46e-8 at tt, ss_hot and ff_cold (RTL with the model). The main configuration read SIGNOFF OPEN with 35 of 36 spec items, supply_pushing being the one miss (pending), and 5 of 5 faults caught; the ring's configuration read SIGNOFF PASS.

The gain settled within 1 % of the right gain at the three channels in these runs. Before hq_dtc was built, the rows used the behavioural DTC (note "DTC requirements").

With that DTC, the clean-clone CI run of commit 387fd08 (`bash .ci/run`, 43.3 minutes on 8 cores, exit 0) was the first sign-off run of the mode at every corner, with the model fitted at each corner to the schematic block decks with the drawn ring extracted: frac_jitter 7.285 ps at tt (model), frac_spur -51.01, -52.30 and -44.63 dBc, frac_cold_start 16.95, 16.97 and 17.99 us, and frac_ratio 1.144e-7, 6.144e-8 and 1.08e-7 at tt, ss_hot and ff_cold (RTL with the model). Every row of the mode was met there. The main configuration read SIGNOFF OPEN with 32 of 33 spec items, supply_pushing being the one miss (pending), and 4 of 4 faults caught, logic_frac_residue_sign among them.

In that run the jitter adds, as squares, the integer estimate of 6.940 ps, the residue after cancellation of 2.171 ps and the behavioural DTC's jitter of 0.433 ps. For comparison, the model with the committed parameter sets at 11.99 and tt (`build/venv/bin/python benches/fractional.py compare` at commit 99851c5) gives 508 ps for the accumulator alone, 167 ps for a MASH 1-1-1 without a DTC (linear model only, since its moduli leave the divider's 8 to 12) and 4.82 ps for the chosen design with the gain held at the right gain. Near an integer N the logic holds STATUS.locked for 448 reference periods after the lock windows while it learns the gain, which makes those channels the slowest to start. The datasheet, section "Fractional-N mode", gives the registers, the refused writes, the times of each channel, the DTC's figures and its requirements.

![Fractional-N phase noise by source](doc/plots/phase_noise_frac.png)

The plot comes from `HQ_EXTRACTED=build/extracted build/venv/bin/python benches/model.py --corner tt --parameters PARAMETERS --no-cold-start --frac-plot doc/plots/phase_noise_frac.png` at commit 51401e2, with the parameter set of the sign-off run at commit 99851c5 and the behavioural DTC (extracted ring and model).

#### DTC and divider of the mode

hq_dtc is a constant-slope converter: the bottom plates of a binary bank of 255 MIM units step at ref's rise, so its ramp node starts at a height that falls linearly with the code, and a cascoded pmos source charges the fixed total capacitance at one slope for every code (note "hq_dtc: results"). The divider's bench drives hq_divider with the accumulator's moduli changed every fb period at N_frac = 8.5 and 11.99, presented late and early after fb's rise, and counts every fb period in clock periods (note "hq_divider: modulus changed every fb period"). Source: schematic with estimated wire loads. Runs by hand on 2026-12-23, not sign-off runs: the DTC deck `benches/blocks/hq_dtc.sp` by `build/venv/bin/python -m hq.dtc --corner tt --corner ss_hot --corner ff_cold --plot build/dtc3w/dtc_delay.png --folder build/dtc3w` at commit 0522924, and the divider deck `benches/blocks/hq_divider_frac.sp` by `python3 hq/divider_frac.py --corner CORNER --folder build/divider_frac_CORNER` at commit 10c522e, eight cases a corner (the ring's ceiling and 400 MHz).

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| DTC range, code 0 to 255 (project row dtc_range) | 2.5 ns at least | 3.707 ns | 4.779 ns | 2.777 ns |
| DTC step, line through both ends | | 14.54 ps | 18.74 ps | 10.89 ps |
| DTC delay at code 0 | | 1509 ps | 1836 ps | 1177 ps |
| DTC worst INL from the line through both ends (project row dtc_inl) | 1 LSB at most | 0.50 LSB | 0.47 LSB | 0.52 LSB |
| DTC jitter estimate at full code | 2 ps at most (requirement, no row) | 1.43 ps | 2.11 ps, missed | 0.96 ps |
| DTC power at 50 MHz, code 0 | under 0.5 mW (requirement, no row) | 374 uW | 300 uW | 488 uW |
| Worst count error in any fb period, modulus changed every period (project row frac_divide) | 0 | 0 | 0 | 0 |

In run CI-4a7bfae the sign-off benches gave dtc_range 3.7074, 4.7791 and 2.7766 ns, dtc_inl 0.501, 0.470 and 0.516 LSB and frac_divide 0 at tt, ss_hot and ff_cold (schematic), and the fault dtc_bits_crossed was caught by dtc_inl. With hq_dtc in hq_core the integer rows of the same run stayed met: lock error 51.03, 58.27 and 65.72 ps, ratio 10.00459, 10.00432 and 10.00589, spur -66.90, -63.51 and -67.12 dBc, model agreement 1.82, 2.88 and 2.72 %, and power 5.765 mW at tt (5.070 mW in CI-103ded4 before the DTC).

The sign-off bench `dtc` runs the DTC deck at each corner, and `frac_divider` runs the divider's four cases at the corner's sign-off clock only (the ring's ceiling at tt and ff_cold, 400 MHz at ss_hot). The planted fault dtc_bits_crossed crosses code bits 6 and 7 at the bank, and `benches/dtc.py` at tt on the patched cell of commit 0522924 gave dtc_inl_lsb 64.4 by hand on 2026-12-23 (schematic), against the row's 1 LSB. The datasheet, section "DTC", gives every figure of the deck and its plot.

![hq_dtc delay and INL against code, schematic](doc/plots/dtc_delay.png)

The fractional loop on transistors, the two-run form of the loop bench at N_frac = 10 + 1/256 and 11.99 (note "Fractional-N loop: the two-run form"), runs behind `benches/loop.py --frac` by hand only, and the sign-off bench `loop` does not run it yet. `signoff/pending` holds seven findings of the mode that are not acted on: the relock probe's dependence on the DTC's delay at code 0, which needs pump_en retimed, a modulus that the counter can take one period late before the gain has converged, the gain held near an integer N, the pump's static offset that the model leaves out, the DTC's jitter estimate at ss_hot, its estimated area of 12917 um² (31 % of the core), and its jitter at code 0, which the integer jitter estimate leaves out.

### Planted faults

Each sign-off run applies these patches from `tests/faults/` to a copy of the project and checks that the named item fails.

| Fault | Configuration | Must fail | Planted change |
|---|---|---|---|
| model_pump_units | hadal_quad | row bandwidth_n8 | the pump's UP source at one unit of pbias in place of three |
| logic_frac_residue_sign | hadal_quad | row frac_spur | the DTC code taken from the accumulator in place of its complement, so the residue reaches the PFD with its sign turned |
| dtc_bits_crossed | hadal_quad | row dtc_inl | the DTC's code bits 6 and 7 crossed at the bank, so codes 64 to 191 land 64 steps off the line |
| logic_fast_path_cut | hadal_quad | row logic_bench | the fast path in lock cuts the pump without tripping the watchdog |
| phase_dts_stage | hadal_quad | row quadrature_corners (not caught since the hold-down pair was widened: the 90 and 270 degree pins stop and the bench gives no figure, clean-clone CI of fe3d11d; listed in `signoff/pending`) | the 270 degree converter on the wrong ring stage |
| layout_swapped_taps | hadal_quad_ring | LVS of hq_cco | stage 3's outputs swapped on their bus tracks |

Run CI-103ded4 caught the three faults of the main configuration that it held and the layout fault. logic_frac_residue_sign came with the fractional-N mode and dtc_bits_crossed with hq_dtc, both after those CI runs. Applied by hand with `patch -p1` to a copy at commit cddd765, logic_frac_residue_sign ran the gain down to 0, and `hq.cosim.frac_run` at N_frac = 10 + 1/256 read a spur of +0.27 to +0.31 dBc at the three corners (RTL with the model, document "Control logic", section "Results"). dtc_bits_crossed gave dtc_inl_lsb 64.4 by hand (section "Fractional-N mode" above).

## Set-up

On a fresh machine with the tools below, two commands get you going. The first of them to run makes the Python environment under `build/venv`.

    make loop
    make test

`make loop` draws the ring, extracts it and runs the whole closed loop on transistors at typical with N = 10 for 1.5 us, from a 2 ns phase step, on the drawn ring. It prints the lock error, the frequency ratio, the reference spur, the model's agreement and the power at N = 12, and writes `doc/plots/lock_transient.png`. On 2026-12-23 from 05:16 UTC it took 36 minutes here from an empty build folder on the cells of commit f672605, beside other runs on this machine's 8 cores, and 55 minutes of CPU in all (1919 s in the 1.5 us run). It gave a lock error of 23.71 ps, a ratio of 10.00008, a spur of -74.79 dBc, a model agreement of 4.18 % and 5.070 mW at N = 12. `make test` runs the measurement and model tests without a simulator run of its own. It passed its 514 tests in 35 s here on 2026-12-23, at commit 387fd08.

The project needs ngspice 45, Icarus Verilog (iverilog and vvp), KLayout with its Python module, the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk` by default), OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME` (`/opt/orfs/flow` by default), Python 3.11 and the sign-off command `signoff`. The Python packages, cocotb among them, are pinned in `requirements.txt`. The sign-off judges every row of the specification at the typical, slow-hot and fast-cold corners. Only its last line `SIGNOFF PASS` means the design is signed off, and `SIGNOFF OPEN` means that what failed is on the pending list.

The other targets:

| Command | What it does |
|---|---|
| `make signoff` | Draws the ring and runs `signoff run -j 5` on each configuration in `signoff/`, the drawn ring's beside the main one with its log printed after it |
| `make layout` | Draws the ring into `build/layout/hq_cco.gds` with KLayout and the kit's PCells, and prints its cell size |
| `make extract` | Extracts the drawn ring into `build/extracted/hq_cco.spice` with `signoff extract`, for the benches run by hand (`HQ_EXTRACTED=build/extracted`) |
| `make two-run CORNER=tt` | Runs the loop bench as sign-off does: the settling run and the two ten-period transistor runs |
| `make compare` | Compares the model with the whole transistor loop at typical with N = 8 and 12, on the drawn ring |
| `make pilot` | Times 100 ns of the whole deck on the drawn ring |
| `make supply-step` | Steps the supply down by 50 mV with the whole core in lock on the drawn ring, prints the phase hit and the recovery time, and writes `doc/plots/supply_step.png`. It fails when the phase error does not recover within the run, and `SUPPLY_OPTIONS=--measure-only` measures the last run again without simulating it |
| `make mismatch RUN_FOLDER=build/signoff/hadal_quad` | Reads the 20 mismatch samples of a sign-off run, prints the spread of the spacings and duty cycles, and writes `doc/plots/mismatch.png` |
| `make area` | Prints the drawn ring's area and an estimate of every other block from its schematic |
| `make flow` | Takes hq_ctrl through the kit's OpenROAD flow on two threads and prints its slack, route violations, cell count and area (about 6 minutes) |
| `make crossings CROSSINGS_CORES=5` | Runs the block benches and the fitted model at the five crossings of the ranges on the drawn ring, and writes `doc/crossings.md` (27,350 s of CPU, 107 minutes on five cores with other work beside it) |
| `make block DECK=hq_vi CORNER=ss_hot` | Runs one block deck of `benches/blocks/` by hand |
| `make cases` | Writes the waveform cases of the measurement tests |
| `make lock` | Copies the locked limits from `../shared/lock`, by hand and never in CI |

Every ngspice and Icarus run takes one of the machine's cores through a lock file under `$TMPDIR/hadal-quad-cores` (`hq/cores.py`), so the benches of a sign-off never run more simulators at once than the machine has cores. A waiting run whose job is due first is served first, a job being due at half of its bench's time-out from its start. `make signoff` also keeps every ngspice result in `build/spice_cache` (`hq/runcache.py`), emptied at its start, under a key that holds all that the run simulates: the deck, the kit files it includes, the project subcircuits its instances reach and any data file it names. A deck that another bench, or a fault's copy, has already simulated alike in the same sign-off run is then taken from the store and counts 0 s of CPU, while a planted fault changes the key of every run that reaches the cell it patches. Runs by hand keep nothing. Each bench prints its job's CPU and wall time as its last line, and `python3 -m hq.jobs build/signoff/hadal_quad` prints the start, end, wall and CPU time of every job of the last sign-off run, with the sum in core-minutes. Run CI-103ded4 took 26.6 minutes on this 8-core machine with nothing else running, and its jobs 168 core-minutes (rows 155, faults 13). Run J on commit 06853c8, with the same decks and figures, took 30.7 minutes and 194 core-minutes, because every run cost 15 to 30 % more CPU that time, so the jobs do not stay under 180 core-minutes from run to run (listed in `signoff/pending` as ci_core_minutes). Run CI-f13102e, the same design before the store, took 45.4 minutes and 291 core-minutes. The times of every clean-clone CI run are in the note "Loop bench: pilot and CPU time", section "CI within its time".

## Ports of hq_core

The subcircuit in `circuits/hq_core.sp` takes its ports in the order ref, band0 to band2, div0 to div2, bias_en, vc_force0, vc_force1, pump_en, gate_en, dtc0 to dtc7, clk0, clk90, clk180, clk270, fb, dn, bb, vdd, vss.

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.2 V +/- 5 % |
| ref | in | 50 MHz CMOS reference |
| band0 to band2 | in | band code, band 7 is the fastest |
| div0 to div2 | in | S = N - 8, from 0 to 4 |
| bias_en | in | converter on; low closes the gates, then stops the ring and discharges V_C |
| vc_force0, vc_force1 | in | 0 releases V_C; 1, 2 and 3 tie the filter to V_mid, 0.35 V or vdd - 0.35 V |
| pump_en | in | low steers both pump currents to the replica node and holds the PFD cleared |
| gate_en | in | enable of the output gates |
| dtc0 to dtc7 | in | DTC code of the fractional-N mode, dtc0 the least significant bit, changed on the reference's fall; 0 in integer mode |
| clk0, clk90, clk180, clk270 | out | quadrature clocks, 100 fF load each |
| fb | out | divider output |
| dn | out | the PFD's down pulse |
| bb | out | fb sampled by the bang-bang flop at the delayed reference's rise, for the DTC gain calibration |

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit for each block; hq_divider, hq_phase_gen and hq_core only connect leaves |
| `rtl/` | the control logic hq_ctrl in SystemVerilog, with its synchronisers and fb monitor; its rules, ports and registers are in the document "Control logic" |
| `flow/` | the configuration, constraints and three hooks that take hq_ctrl through the kit's OpenROAD flow (sign-off bench `flow`, note "hq_ctrl through the OpenROAD flow") |
| `benches/` | the sign-off benches `tuning`, `model`, `loop`, `quadrature`, `gate`, `dtc`, `frac_divider`, `logic`, `flow` and the drawn ring's `ring`, and `tap_trace.py`, which traces the ring's spacing error through its tap couplings by hand; `behavioural/` holds the stand-ins of the loop's settling run; `blocks/` holds one plain ngspice deck a block, which `make block DECK=hq_vi CORNER=ss_hot` runs by hand |
| `layout/` | the klayout.db script that draws hq_cco, and the script of its plot |
| `hq/` | deck writing and ngspice runs, measurements, the phase-domain model and its fit, the noise estimate, the cocotb co-simulation |
| `tests/` | measurement and model tests; `tests/cases/` holds their inputs and the scripts that write them, `tests/logic/` the logic bench's cases, `tests/faults/` the planted faults that sign-off applies to a copy |
| `signoff/` | the configurations, the locked limits and the pending list |
| `doc/` | design review, control-logic rules, design notes and plots |
