# Loop bench: figures on transistors

The whole-run form of the loop bench (`benches/loop.py --full`, which `make loop` runs) holds the whole core on transistors at N = 10. It was the sign-off bench `loop` until the two-run form replaced it (loop two-run form note), and every run in this note was made with it. It first finds the band and V_C for 500 MHz on the converter-and-ring bench (hq.tuning), then runs the core from that preset for 1.5 us with a 20 ps time step. A 70 ns run with the pump off finds the first fb edge that the divider follows with a full count of N clk0 cycles. The pump and PFD are enabled 2 ns before that edge, and the buffered reference rises 2 ns after it, so the loop starts from a 2 ns phase step. Beside this run, as separate processes, the model is fitted to the corner's block decks (hq.fit) and, at tt only, the power run is made. Every figure here comes from the schematic, with estimated wire loads and no layout extracted.

## How each figure is measured

| Figure | Measurement |
|---|---|
| lock_error_ps | largest magnitude of fb minus ref at the last ten reference edges |
| ratio | clk0 frequency over the reference frequency across the last ten reference periods |
| spur_dbc | the larger reference spur of clk0 at f_out +/- 50 MHz against the carrier, over the last ten reference periods |
| model_error_pct | the larger of the bandwidth part and the edge part, both described below |
| power_mw | vdd times the average current of the core's own supply over whole reference periods from 100 ns to the end of the power run |

The spur is the amplitude of clk0 at the carrier and at each sideband, taken as the exact Fourier integral of the piecewise-linear waveform through a Hann window that spans the ten reference periods. The carrier and both sidebands then sit on bins of the window, and a clock 0.05 % off N times the reference leaks about -86 dBc into them. The figure fails when clk0 is not within 0.1 % of N times the reference over the window. With a 1 ps sinusoidal movement of every edge at the reference rate, a 500 MHz clock gives -56.1 dBc, which the tests check (tests/test_loop_figures.py).

For the model agreement, the model (hq.model.Loop with the parameters that hq.fit gives at the same corner) is started from the same band and V_C as the transistor run, and from the same ring frequency. The core's ring runs a few tenths of a percent faster than the converter-and-ring bench at the same V_C, so every ring frequency of the model is scaled by the ratio of the two. The core's frequency is taken from clk0 after 5 ns in the run with the pump off that finds the first fb edge. The model is run with the pump off until its first fb edge, then run again from the start with the pump enabled 2 ns before that edge and the reference delayed by the transistor run's first phase error, so both records start from the same step. Each record holds fb minus ref at every reference edge of the run. A second-order type-II step response (natural frequency, damping, step and a static offset) is fitted to each record, with the frequency step that the record's own ring starts with held at its known size (model frequency step note), and the bandwidth part is the difference of the two closed-loop -3 dB frequencies in percent of the transistors'. The edge part is the largest difference at any reference edge in percent of the initial step. In the tests, records whose bandwidths are 1.3 times apart fail and 1.1 times apart pass, in either order. The bench also prints both parts for the fitted model without the scaling, which the last section uses, and prints its bandwidth part and model error as figures of their own (model_bandwidth_unscaled_pct and model_error_unscaled_pct). Every run in this note was measured with a fit that held no frequency step, and the model frequency step note gives the doubled ring's figures with it.

In the runs of this note the power run found the band and V_C for 600 MHz, started with the buffered reference rising on the first fb edge and the pump already on, and ran for 0.5 us at N = 12, with the current averaged from 100 ns to the end. The bench now moves V_C to the core's own ring frequency first and averages over the ten reference periods after the start (loop two-run form note). The core has its own supply source, so the reference buffer and the kit cells that load fb and dn are not counted. The clock pins carry their 100 fF loads. The control logic is not in the deck, and its budget is 0.1 mW. The run fails when clk0 is not within 0.1 % of 12 times the reference over the window. The supply current is not split further, because hq_core has a single vdd pin.

## Runs

Every run below was made on the same cells, those of commit ece5475 with the hold of hq_dts gated on tbias (XMclr and XMcla, w = 0.15u, l = 8u), every other cell as committed. The comments of hq_dts.sp were edited at 23:46, during run L, and its devices are the same in all three runs. The model was fitted by hq.fit with the converter pole taken from the ring's lag behind a V_C step in the pump deck.

| Run | Command | Started |
|---|---|---|
| C | `make compare` (`benches/loop.py --corner tt --divide 8 --divide 12 --no-power`) | 2026-12-20 23:00 |
| L | `make loop` (`benches/loop.py --corner tt --plot doc/plots/lock_transient.png`) | 2026-12-20 23:37 |
| F | `signoff sim signoff/hadal_quad.toml loop --corner tt,ss_hot,ff_cold -j 3` | 2026-12-20 23:53 |
| P | `benches/loop.py --corner ff_cold --preset 0,0.627005 --no-power`, the bench with the full-count start, from the preset that run F found | 2026-12-21 00:53 |

The bench ran the whole run by default at the time. You can repeat runs C, L and P today by adding `--full` to their commands (the make targets already carry it), although the power run has since been shortened. The sign-off bench of run F is now the two-run form.

## Results at N = 10

| Figure | Limit | tt (run F) | ss_hot (run F) | ff_cold (run F) |
|---|---|---|---|---|
| lock_error_ps | at most 100 | 23.24 | 27.35 | 24.87 |
| ratio | 9.99 to 10.01 | 10.00010 | 10.00010 | 10.00050 |
| spur_dbc | at most -32 | -73.94 | -80.79 | -62.76 |
| model_error_pct | at most 20 | 4.64 | 6.45 | 202.96 (missed) |
| bandwidth part (%) | | 4.64 | 6.45 | 36.24 |
| edge part (%) | | 4.05 | 4.99 | 202.96 |
| fitted bandwidth, transistors / model (MHz) | | 2.660 / 2.784 | 2.513 / 2.675 | 2.229 / 3.037 |
| fitted damping, transistors / model | | 1.65 / 1.54 | 1.64 / 1.61 | 0.79 / 1.24 |
| core ring over the model's at the preset | | 1.00235 | 1.00331 | 1.00135 |
| power_mw at N = 12 | at most 10 | 3.087 | | |

Run L at tt gave the same figures as run F at tt to the last digit printed, because both ran the same decks. Its plot is doc/plots/lock_transient.png. The power run drew 2.573 mA from the core supply over 19 reference periods, with the output at 11.99583 times the reference and the phase error within 220 ps. The time step leaves the lock error about 20 ps off and the spur about 5 dB off (loop time step note).

Run F missed the model_agreement row at ff_cold, and that figure is not a fault of the model. In that run the bench enabled the pump before the first fb edge after 5 ns, and the divider then counted only 8 clk0 cycles to the next fb edge. The first-edge run shows the same short count with the pump off, so it is a start-up state of the divider. The transistor loop therefore took a second phase step of 3.7 ns one reference period after the 2 ns step (fb minus ref went from -2.0 ns to -5.7 ns), which the model never saw. The bench now passes over such an edge and starts from the first fb edge that the divider follows with a full count. At tt and ss_hot that is the edge that run F used, so their loop runs are unchanged. The first-edge run is now 70 ns long in place of 40 ns, and the core's ring frequency is taken over the longer run, which can move the model scaling by a few hundredths of a percent. The 40 ns first-edge run of run F at ff_cold holds no fb edge that qualifies, so run P made the ff_cold figures again with the bench as it now stands. It started from fb edge 23.5 ns and gave a lock error of 39.23 ps, a ratio of 10.00019, a spur of -72.98 dBc and a model_error_pct of 4.90 % (bandwidth part 4.10 %, edge part 4.90 %, fitted bandwidth 2.883 MHz on transistors and 3.002 MHz in the model, damping 1.38 and 1.28, model scaled by 1.00167). Without the scaling the model read 10.1 % and 9.8 %. A full sign-off run at ff_cold on the present bench has not been made. The power row is judged at tt only, and the bench prints power_mw only there, so `signoff sim` lists the row as not measured at ss_hot and ff_cold when it is given all three corners.

## make compare

Run C repeats the comparison at N = 8 and N = 12 at tt. It tunes for 400 and 600 MHz and runs each N from the same 2 ns step for 1.5 us.

| Figure | N = 8 | N = 12 |
|---|---|---|
| lock error (ps) | 34.09 | 18.88 |
| ratio | 8.00009 | 12.00009 |
| core ring over the model's at the preset | 1.00236 | 1.00305 |
| fitted bandwidth, transistors / model (MHz) | 2.560 / 2.727 | 2.721 / 2.887 |
| fitted damping, transistors / model | 1.76 / 1.47 | 1.45 / 1.42 |
| bandwidth part (%) | 6.53 | 6.09 |
| edge part (%) | 5.97 | 4.24 |
| model_error_pct | 6.53 | 6.09 |

Both pass the 20 % row. The first fb edge of both runs was followed by a full count of N.

## Model agreement before the ring scaling

Before the model was started at the core's ring frequency, it read a higher bandwidth and less damping than the transistors at every run, and at ss_hot it missed the 20 % row. The same runs give these figures for the fitted model without the scaling:

| Run | Model bandwidth (MHz) | Model damping | Bandwidth part (%) | Edge part (%) |
|---|---|---|---|---|
| F, tt, N = 10 | 3.061 | 1.17 | 15.1 | 11.0 |
| F, ss_hot, N = 10 | 3.070 | 1.10 | 22.2 | 14.8 |
| C, tt, N = 8 | 2.986 | 1.13 | 16.6 | 13.5 |
| C, tt, N = 12 | 3.222 | 1.04 | 18.4 | 12.8 |

The transistor run starts with a frequency error of 1 to 2 MHz on top of the 2 ns step when the model's table is used as it stands (model transistor agreement note). The step fit reads that as a lower bandwidth with more damping on transistors, while the model starts on frequency. Scaling the model's ring to the core's frequency at the preset removes most of the gap. A scaling of 0.2 to 0.4 % hardly moves the model's gain, so the fitted loop dynamics are those of the block decks.

## On the doubled ring

`make loop` was run again on 2026-12-23 from 05:16 UTC, on the cells of commit f672605: the ring with every stage device twice as wide, its source and the converter's master on the drawn 8 um unit, and the converters of the phase generator at their larger sizes (converter mismatch note, attempts 12 to 16), the ring extracted from its drawing. `make compare` was not run again.

| Figure | tt, 2026-12-23 |
|---|---|
| start: band and V_C for 500 MHz | band 2, 0.6014 V |
| lock_error_ps | 23.71 |
| ratio | 10.00008 |
| spur_dbc | -74.79 |
| model_error_pct | 4.18 (bandwidth part 4.18, edge part 3.70) |
| fitted bandwidth, transistors / model (MHz) | 2.873 / 2.993 |
| fitted damping, transistors / model | 1.84 / 1.71 |
| core ring over the model's at the preset | 1.00296 |
| model unscaled: bandwidth part, edge part | 16.5 %, 11.9 % |
| power_mw at N = 12 | 5.070 (4.225 mA) |
| CPU of the 1.5 us run | 1919 s, 80007 time points |

Every figure stays within its limit. The lock error and spur are those of the first ring within 1 ps and 1 dB. The power rose from 3.095 to 5.070 mW with the doubled ring and converters, within the 6.5 mW budget of the plan. The plot doc/plots/lock_transient.png is this run's.
