# Fractional-N loop: the two-run form

The fractional-N mode is run on the core in the same two runs that the integer loop bench makes (note "Loop bench: the two-run form"), at N_frac = 10 + 1/256 (N = 10, F = 256) and at N_frac = 11.99 (N = 11, F = 64881, `hq.frac.split(11.99)`). The settling run closes the loop from a 2 ns phase step with the behavioural ring, phase generator and divider fitted at the corner, and hq_dtc, hq_pfd, hq_cp, hq_lf and hq_vi on transistors. The transistor run then holds every block on transistors for ten reference periods from a start in lock. The runs are parts of the loop bench (`benches/loop.py --frac`, or `--frac-only` without the integer runs), so they share its band table, its divider deck at N = 10 and its fit. The code is in `hq/frac_loop.py`.

## Codes and moduli

Both runs take their codes and moduli from the model's bit-exact sequence, `hq.fractional.HeldAccumulator`, which is the logic's accumulator with learning off and the gain held. The gain is held at the DTC's right gain for the channel, `right_gain(T_ref / N_frac)` of the DTC measured by its block deck at the same corner (`hq.dtc`), because the gain calibration settles within about 1 % below it (note "DTC requirements"). The accumulator is stepped eight times before the run's first reference edge, so that the run starts inside a running sequence.

Update j happens at reference fall j. Its code delays reference edge j + 1, and its modulus is presented to the divider at rise j + 1, taken by hq_counter at fb's next fall and sets the fb period that ends at edge j + 3 (note "Control logic: where hq_counter takes the modulus in the fractional-N mode"). The deck drives dtc0 to dtc7 and div0 to div2 from PWL sources through kit buffers (sg13g2_buf_1), with each change 0.3 ns after the reference source's edge that clocks it: the code at every fall and S = modulus - 8 at every rise. Before the first reference edge both hold the values of that edge, and the first-edge runs that find the start are made with the same drivers held at those values.

| Check of the alignment (`tests/test_frac_loop.py`, ideal ring at N_frac, counter loading at fb's fall) | fb minus refd over 200 edges |
|---|---|
| codes and moduli as the deck applies them, at 10 + 1/256, 11.99, 10 + 0x5A5A/2^16 and 8.5 | within 0.01 VCO periods from the first edge |
| codes or moduli one update early or late (10 + 0x5A5A/2^16) | more than 0.2 VCO periods |
| moduli changed at the reference fall, near fb's own fall | more than 0.2 VCO periods |

## Settling run

The settling run is the core with the fitted stand-ins of the integer settling run, except the divider. The integer stand-in (`benches/behavioural/settling/hq_divider.sp`) divides by a fixed ratio, so the mode uses `benches/behavioural/settling/hq_divider_frac.sp`. Its counter is `hq_divider_frac.v`, compiled by Icarus into the run folder and run by ngspice's d_cosim (simulation ivlng). It takes S at the clock edge on which fb falls and runs the next fb period on it, with fb high for 4, 5 or 6 clock periods as hq_counter's. fb rises after the clock edge by the delay that the divider deck measures, less half the output edge, as in the integer stand-in. The d_cosim output delay is set to its floor (1 ps) and the delay is a d_buffer's, because every XSPICE delay defaults to 1 ns. The input bridge gives an unknown level while divclk is between its thresholds, and Verilog counts 0 to x as a rising edge, so the counter runs on a copy of the clock that changes only on a known level. Without it the first stand-in counted fb periods of 12, 12, 10 and 14 clock periods at a static S of 2.

| Stand-in | Fitted to |
|---|---|
| hq_cco | as in the integer settling run, at the channel's band: the tuning points of the band and its neighbours at V_mid through their pbias from the converter deck |
| hq_phase_gen | nothing, as in the integer settling run |
| hq_divider | `benches/blocks/hq_divider.sp`, at N = 10 and 500 MHz for 10 + 1/256 (the integer run's deck) and at N = 12 and 599.5 MHz for 11.99 |

The channel at 10 + 1/256 starts from the integer preset's band, with V_C moved by the frequency error over the band's tuning gain. The channel at 11.99 is tuned for 599.5 MHz from the bench's table of every band at V_mid. The settling run lasts 1.0 us with the reference 2 ns late, which leaves about 49 reference edges for the model comparison.

## Transistor run

The transistor run starts from a first-edge run of the whole core at the channel's V_C, with the pump off and the logic's outputs held at their values for the first edge. V_C is then moved by the core ring's frequency error over the tuning gain, and the first fb edge is scaled by the ratio of the two ring frequencies, as the power run does. The reference source is placed so that fb minus refd at the first edge equals the mean of the settling run's last ten records, and the run lasts ten reference periods.

The first-edge run's probe edge, which times the path from the reference source to the PFD, now comes 8 ns before the end of the run. With the probe at 2 ns, the bang-bang flop's clock moved the divider's first count after power-up, and the integer power run met fb 5 ns away from the edge that the first-edge run had found.

## Figures

| Figure | Runs | Measurement | Limit |
|---|---|---|---|
| frac_lock_error_ps | both | largest magnitude of fb minus refd over the settling run's last ten reference edges and the transistor run's edges 1 to 10, the larger | 100 |
| frac_count_error | both | fb periods whose count of clk0 edges differs from the modulus that the counter took, over the settling run's last ten and the transistor run's ten, summed | 0 |
| frac_ratio_error, frac_ratio | transistor | output over reference from the least-squares slope of clk0's phase over the ten periods, and its distance from N_frac relative to N_frac | 1e-4 |
| frac_model_error_pct | settling and model | the model fitted at the corner, started from the settling run's band, V_C and step with its ring scaled to the stand-in's, with the same moduli and the measured DTC's delays, against the settling run's record (`hq.measure.model_agreement`) | 20 |

Each figure is printed for each channel with the suffix _n10_1_256 or _n11_99, and without a suffix as the worst of both.

## Results at tt

The runs were made by hand on 2026-12-23 from 21:49 with `HQ_EXTRACTED=build/frac_loop_cells build/venv/bin/python benches/loop.py --corner tt --folder build/loop_frac_tt --jobs 2 --frac-only --dtc-deck build/frac_loop_cells/hq_dtc_deck.sp`, on the loop code of commit b2ee00b with the runs' own parts as committed with this note. The ring was the schematic (no extracted netlist was in build/). hq_dtc and its block deck were those of commit 32aac50, given as copies because the working tree held a newer, uncommitted version of both, and every other cell was the schematic of commit b2ee00b. The bench's own report stopped on a fault in the model record (true edges placed after the PFD's edges at a falling code), which is fixed in this commit. The figures below were then computed from the same run folder by the report of this commit, with no simulation run again.

The measured DTC at tt had a step of 14.004 ps and 1006.9 ps at code 0, so the gain was held at 36546 (142.8 codes a VCO period) at 10 + 1/256 and at 30492 (119.1 codes) at 11.99.

| Figure | Run | Limit | 10 + 1/256 | 11.99 |
|---|---|---|---|---|
| frac_lock_error_ps | settling, last ten edges | 100 | 76.96 | 77.01 |
| | transistor, edges 1 to 10 | 100 | 47.42 | 43.44 |
| frac_count_error | settling and transistor | 0 | 0 | 0 |
| frac_ratio (frac_ratio_error) | transistor | 1e-4 | 10.00902 (5.11e-4) | 11.99540 (4.50e-4) |
| frac_model_error_pct | settling and model | 20 | 1.25 | 1.56 |
| fitted bandwidth, settling run / model (MHz) | settling and model | | 3.189 / 3.216 | 3.208 / 3.225 |

The worst of both channels: frac_lock_error_ps 77.01, frac_count_error 0, frac_ratio_error 5.110e-4 (ratio 10.009018), frac_model_error_pct 1.56. Every fb period in both runs counted exactly the modulus that the counter took, so the moduli reach the divider where the sequence places them. The codes' alignment rests on the tests of the ideal loop above: at these two channels the residue moves by 8 and 17 ps a period, so a code one update off would shift fb minus refd by that much, which these short records do not separate from the settling.

The ratio misses its limit in both channels, and that is a fault of the start, not of the mode. The transistor run starts from the settling run's settled fb minus refd (+60.0 and +59.5 ps), while the transistor loop holds about -40 ps, as in the integer transistor runs (-32 and -42 ps at tt on the same cells). The loop pulls 100 ps in ten periods, which alone is 100 ps / 200 ns = 5e-4 of frequency. The settling run had not settled either: over its last ten edges fb minus refd still moves by 38 ps and its ratio reads 10.00500 and 11.99096. Two changes should bring the ratio within its limit, and neither has been run: a settling run of 1.5 us as in the integer bench, and a start at the transistor loop's own lock point, found by a short run in lock as the supply bench finds it (`hq.loop.lock_point`), in place of the settling run's phase.

ss_hot and ff_cold were not run.

## Runs with the final DTC at the three corners

The bench was run again at every corner on the DTC of commit 0522924 (attempt 3, note "hq_dtc: results") with the extracted ring, by `HQ_EXTRACTED=build/extracted build/venv/bin/python benches/loop.py --corner C --folder build/vloop_C --frac --jobs 2` at commit 2948f54, the three corners side by side from 2026-12-23 22:17. Every integer figure stayed within its limit (table below). The mode's figures:

| Figure | Run | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| frac_lock_error_ps, 10 + 1/256 and 11.99 | settling and transistor | 100 | 78.83, 74.22 | not measured | 66.23, 44.58 |
| frac_count_error | settling and transistor | 0 | 0, 0 | not measured | 0, 0 |
| frac_ratio_error (ratio) | transistor | 1e-4 | 8.80e-4 (10.0127), 5.79e-4 (11.9969) | not measured | 6.52e-4 (10.0104), 4.39e-4 (11.9953) |
| frac_model_error_pct | settling and model | 20 | 1.82, 1.91 | not measured | 2.91, 1.62 |

At ss_hot every run of the mode ended, but the figures were not measured: the ten-period run of 10 + 1/256 wrote a record whose time does not increase (`lock.txt`), which hq.measure refuses, so the bench failed its figures. The cause was not found. The ratio misses its limit at tt and ff_cold for the reason given above. Both channels start from the settling run's phase, and the transistor loop pulls it by about 100 ps over the ten periods.

The integer figures of the same runs (extracted ring, DTC at code 0):

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| lock_error_ps | 100 | 51.03 | 58.27 | 65.72 |
| ratio | 9.99 to 10.01 | 10.00459 | 10.00432 | 10.00589 |
| count_error | 0 | 0 | 0 | 0 |
| correction_sign | 1 | 1 | 1 | 1 |
| spur_dbc | -32 | -66.90 | -63.51 | -67.12 |
| model_error_pct | 20 | 1.82 | 2.88 | 2.72 |
| settle_count_error | 0 | 0 | 0 | 0 |

Each job took 3077 to 3466 s of CPU and 26 to 29 minutes of wall with two ngspice runs at once. The mode's parts took 210 to 237 s (DTC deck) and 685 to 769 s a channel, about 2200 s a corner in all, twice the integer parts. The mode's runs therefore stay out of the sign-off bench `loop` until the ratio's start, the ss_hot record and the CPU time are mended.

## CPU time

The mode's parts run beside the integer parts of the loop bench as threads on its run gate (ranks 1 for the DTC deck and 2 for the channels). The times are those that the bench printed for the run above, with two ngspice runs at once.

| Part | What it runs | CPU | Wall |
|---|---|---|---|
| dtc | the DTC's block deck at the corner | 216 s | 281 s |
| frac_n10_1_256 | converter points of the ring fit, the two first-edge runs, the 1.0 us settling run (334 s, 55189 time points) and the ten periods (236 s, 11824 time points) | 702 s | 933 s |
| frac_n11_99 | tuning for 599.5 MHz, the divider deck at N = 12, the same runs as above (settling 351 s, ten periods 241 s) | 763 s | 980 s |

The mode adds 1681 s (28 minutes) of CPU a corner, over the 25 minutes aimed at. The largest shares are the two settling runs and the two ten-period runs. In sign-off the store of ngspice results would serve the converter points of the 10 + 1/256 channel and the integer parts' band table from runs made once. The runs are behind `--frac` and `--frac-only`, so the sign-off bench `loop` (which runs `benches/loop.py` with no option) does not run them yet.
