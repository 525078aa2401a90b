# Loop bench: the two-run form

The loop bench (`benches/loop.py`, the sign-off bench `loop`) does not run the whole core on transistors from the phase step, because that takes more than 30 minutes of CPU a corner (loop pilot and CPU time note). In its place it makes two runs at every corner, as the specification allows. The settling run closes the loop from the 2 ns phase step with a behavioural ring, phase generator and divider fitted at that corner, and every other block on transistors. The transistor runs then hold every block on transistors for ten reference periods from a start in lock. Every figure the bench prints names the run it comes from. The whole 1.5 us run of the core is kept as `make loop` (`benches/loop.py --full`), whose results are recorded in the loop figures note.

## Settling run

The settling run is the core (`circuits/hq_core.sp`) with hq_vi, hq_lf, hq_cp and hq_pfd on transistors. Under sign-off they come from the sign-off netlist, with its hq_cco taken out, and by hand from `circuits/`. The ring, the phase generator and the divider are replaced by the stand-ins in `benches/behavioural/settling/`. The run starts from the band and V_C tuned for 500 MHz, with the reference 2 ns late and N = 10, and lasts 1.5 us with a 20 ps step, as the whole run does.

| Stand-in | Fitted to | How |
|---|---|---|
| hq_cco | the tuning points of the loop bench and the converter deck `benches/blocks/hq_vi.sp` | A quadratic of the ring frequency against vdd - pbias, centred on the preset. The points are the tuning runs of the chosen band (V_mid and the secant steps) and of both neighbouring bands at V_mid, each with its pbias from the converter deck at the same band and V_C. |
| hq_phase_gen | nothing | The clocks and divclk follow the ring's stage outputs. The tail mirror of hq_dts_bias is kept, so pbias carries the same gate load. |
| hq_divider | `benches/blocks/hq_divider.sp` at 500 MHz | The deck must divide by N with no error, and fb rises after the clock edge by the delay that the deck measures. |

The operating points of the converter deck (pbias at each tuning point) come from the converter's own deck with the transistor ring, one run a point (note "hq_vi: operating point of the converter deck"). They first came from one run with the ring swapped for the plain behavioural stand-in (`benches/behavioural/hq_cco.sp`), because the deck's operating point did not always converge, and the two give the same pbias to 1 uV at the points of every corner.

The ring sees only pbias, so its frequency must be a function of pbias alone, whatever the band. The fit checks this: the points of three bands must lie on one quadratic within 0.1 %. At every corner they lie within 0.007 %. The stand-in keeps the ring's current source on pbias with the sizes read from `circuits/hq_cco.sp`, so the converter drives the same gate load as in the core.

The model comparison (model_error_pct and its two parts) starts the model fitted at the same corner from the same band, V_C and phase step, with its ring scaled to the frequency of the behavioural ring in the core with the pump off (loop figures note). The settled figures of the run are printed as settle_lock_error_ps, settle_ratio and settle_count_error, the last being the number of clk0 edges off N over the last ten reference periods.

Two limits of the stand-ins show in the record. The behavioural ring follows pbias at once, while the transistor ring lags pbias by about 1 ns more through its supply node (model transistor agreement note). The divider's input bridge (XSPICE adc_bridge) places each fb edge on the first time point after the divclk crossing, so fb edges carry up to one time step (20 ps) of delay that varies from edge to edge. It shows as an edge-to-edge scatter on the settling tail of the record.

## Transistor runs

The transistor runs hold every block on transistors, with the ring from the sign-off netlist (extracted once hq_cco has its layout key in the configuration) and the rest from the schematic. They start from the same band and V_C as the settling run. A 70 ns run with the pump off first measures the core's ring frequency at the preset. The core's ring runs 0.2 to 0.4 % off the tuning deck at the same V_C, which a start in lock would carry as a phase drift of 40 to 80 ps a reference period. V_C is therefore moved by the frequency error over the tuning gain of the chosen band, and the first-edge run is made again at the new V_C. The moved V_C brings the core to within 0.004 % of the target at every corner (table below).

Two runs then start from the first full-count fb edge with the pump on, the buffered reference 50 ps late in one and 50 ps early in the other, and run for ten reference periods. Their figures are taken together:

| Figure | Measurement |
|---|---|
| lock_error_ps | largest magnitude of fb minus ref at reference edges 1 to 10 of either run (edge 0 carries the 50 ps offset that was set) |
| ratio | clk0 frequency over the reference over the ten periods, the run further from N |
| spur_dbc | reference spur of clk0 over the ten periods, the larger of the two runs (loop figures note) |
| count_error | clk0 edges per reference period minus N, summed over the ten periods of both runs, with each window moved to fall midway between clk0 edges |
| correction_sign | 1 when the run whose fb starts later ends with the higher mean V_C over its ten periods, which is the direction that cancels the offset, and -1 otherwise |

The ten periods still hold the loop's correction of the offset, so the ratio reads up to about 0.06 % off N. The spur over ten periods was checked on a clock with a known 1 ps modulation (tests/test_loop_two_run.py), which gives -56.1 dBc as over twenty.

The power run (tt only) starts in lock the same way at N = 12 for 600 MHz, with the reference on the first fb edge, and averages the core's supply current over the ten reference periods that follow.

## Results

The runs below were made with `signoff sim signoff/hadal_quad.toml loop --corner tt,ss_hot,ff_cold -j 3`, started on 2026-12-21 at 06:08, with the three corners side by side. The ring in the transistor runs was the extracted layout of hq_cco (capacitance only) that the sign-off made from `build/layout/hq_cco.gds`, and every other cell was the schematic with estimated wire loads. The cells were those of commit 688ac75 with one change in `circuits/hq_cco.sp`, where the ring supply's 2 fF wire estimate was removed for the drawn ring. The settling run and the fit hold no ring of their own, but the tuning points they are fitted to were measured on the extracted ring. A repeat at tt by hand on the same extracted netlist (`HQ_EXTRACTED=build/extracted python3 benches/loop.py --corner tt --no-model --no-power --jobs 2`, 2026-12-21 06:41) gave the same settling and transistor figures to the last digit printed.

| Figure | Run | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| settle_lock_error_ps, last ten cycles | settling | | 36.66 | 56.35 | 18.91 |
| settle_ratio | settling | | 10.00040 | 10.00031 | 10.00026 |
| settle_count_error | settling | | 0 | 0 | 0 |
| model_error_pct (row model_agreement) | settling and model | 20 at most | 3.39 | 2.48 | 2.49 |
| bandwidth part (%) | settling and model | | 3.39 | 0.51 | 1.73 |
| edge part (%) | settling and model | | 1.71 | 2.48 | 2.49 |
| fitted bandwidth, settling run / model (MHz) | settling and model | | 2.991 / 3.093 | 2.968 / 2.983 | 3.205 / 3.260 |
| lock_error_ps (rows lock_typical, lock_corners) | transistor | 100 at most | 46.89 | 45.47 | 67.34 |
| ratio (rows ratio_typical, ratio_corners) | transistor | 9.99 to 10.01 | 10.00478 | 10.00465 | 10.00590 |
| spur_dbc (row spur) | transistor | -32 at most | -67.20 | -75.76 | -64.13 |
| count_error | transistor | | 0 | 0 | 0 |
| correction_sign | transistor | | 1 | 1 | 1 |
| power_mw at N = 12 (row power) | power | 10 at most | 3.095 | | |

Both transistor runs of each corner head for the same phase error, which is the loop's own static offset in lock: about -40 ps at tt, -35 ps at ss_hot and -60 ps at ff_cold (fb early). At ff_cold the offset is larger than the 50 ps that was set, so the run with the reference late moves away from zero at first. This is why the sign is taken from the two runs together. The fb minus ref records at tt were:

| Reference | Edges 0 to 10 (ps) |
|---|---|
| 50 ps late | -50.2 -46.9 -44.2 -41.8 -39.8 -38.2 -37.1 -36.2 -35.5 -34.9 -34.3 |
| 50 ps early | 49.6 29.6 5.6 -14.6 -28.8 -37.5 -42.6 -45.6 -46.4 -46.4 -45.8 |

The power run at tt drew 2.579 mA with the output 12.00196 times the reference and the phase error within 33.9 ps. The 0.5 us run of the loop figures note read 3.087 mW over 19 periods on the schematic ring, so the ten periods hold the figure to 0.3 %.

The settling run is kept at 1.5 us although every corner counts exactly N clk0 edges a period well before its end, so that the model comparison fits the same 75 reference edges as the whole run did.

## Behavioural ring against the transistor ring

At the preset V_C the behavioural ring in the core runs within 0.006 % of the tuning deck's frequency at every corner (tt 500.300 against 500.275 MHz, ss_hot 500.240 against 500.230 MHz, ff_cold 500.146 against 500.127 MHz), and the bench fails the run beyond 0.1 %. The transistor core's ring, measured in the first-edge run of the transistor runs at the same V_C, runs faster:

| Corner | Behavioural ring (MHz) | Transistor ring (MHz) | Difference | V_C moved for the start in lock | Transistor ring after the move (MHz) |
|---|---|---|---|---|---|
| tt | 500.300 | 501.471 | -0.234 % | -2.314 mV | 499.990 |
| ss_hot | 500.240 | 501.862 | -0.323 % | -3.179 mV | 500.019 |
| ff_cold | 500.146 | 501.171 | -0.205 % | -1.790 mV | 500.006 |

This is the known offset between the tuning deck and the core (model transistor agreement note), which the behavioural ring inherits from its fit. It sets a static V_C difference of 2 to 3 mV between the two runs and leaves the loop dynamics alone. The model comparison starts the model at the behavioural ring's own frequency, so the offset does not enter model_error_pct.
