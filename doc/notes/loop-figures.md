# Loop bench: figures on transistors

The loop bench (`benches/loop.py`, the sign-off bench `loop`) runs the whole core on transistors at N = 10. It first finds the band and V_C for 500 MHz on the converter-and-ring bench (hq.tuning), then runs the core from that preset for 1.5 us with a 20 ps time step. The pump and PFD are enabled 2 ns before the first fb edge, and the buffered reference rises 2 ns after it, so the loop starts from a 2 ns phase step. Beside this run, as separate processes, the model is fitted to the corner's block decks (hq.fit) and, at tt only, the power run is made. Every figure here comes from the schematic, with estimated wire loads and no layout extracted.

## How each figure is measured

| Figure | Measurement |
|---|---|
| lock_error_ps | largest magnitude of fb minus ref at the last ten reference edges |
| ratio | clk0 frequency over the reference frequency across the last ten reference periods |
| spur_dbc | the larger reference spur of clk0 at f_out +/- 50 MHz against the carrier, over the last ten reference periods |
| model_error_pct | the larger of the bandwidth difference and the largest edge difference, both described below |
| power_mw | vdd times the average current of the core's own supply over whole reference periods from 100 ns to the end of the power run |

The spur is the amplitude of clk0 at the carrier and at each sideband, taken as the exact Fourier integral of the piecewise-linear waveform through a Hann window that spans the ten reference periods. The carrier and both sidebands then sit on bins of the window, and a clock 0.05 % off N times the reference leaks about -86 dBc into them. The figure fails when clk0 is not within 0.1 % of N times the reference over the window. With a 1 ps sinusoidal movement of every edge at the reference rate, a 500 MHz clock gives -56.1 dBc, which the tests check (tests/test_loop_figures.py).

For the model agreement the model (hq.model.Loop with the parameters that hq.fit gives at the same corner) is started from the same band and V_C as the transistor run. It is run with the pump off until its first fb edge, then run again from the start with the pump enabled 2 ns before that edge and the reference delayed by the transistor run's first phase error, so both records start from the same step. Each record holds fb minus ref at every reference edge of the run. A second-order type-II step response (natural frequency, damping, step and a static offset) is fitted to each record, and the bandwidth part is the difference of the two closed-loop -3 dB frequencies in percent of the transistors'. The edge part is the largest difference at any reference edge in percent of the initial step. In the tests, records whose bandwidths are 1.3 times apart fail and 1.1 times apart pass, in either order.

The power run finds the band and V_C for 600 MHz, starts with the buffered reference rising on the first fb edge and the pump already on, and runs for 0.5 us at N = 12. The core has its own supply source, so the reference buffer and the kit cells that load fb and dn are not counted. The clock pins carry their 100 fF loads. The control logic is not in the deck, and its budget is 0.1 mW. The run fails when clk0 is not within 0.1 % of 12 times the reference over the window. The supply current is not split further, because hq_core has a single vdd pin.

## Results at N = 10

Runs: `signoff sim signoff/hadal_quad.toml loop --corner tt,ss_hot,ff_cold -j 3`, started 2026-12-20 19:34 (run S), and `make loop` (tt), started 2026-12-20 20:43 (run L). The cells changed between the two runs (hq_dts, hq_dts_bias and hq_vi), and hq_dts and hq_gate changed again after run L.

| Figure | Limit | tt (run S) | tt (run L) | ss_hot (run S) | ff_cold (run S) |
|---|---|---|---|---|---|
| lock_error_ps | at most 100 | 22.9 | LTT | 28.3 | 38.8 |
| ratio | 9.99 to 10.01 | 10.00013 | LRATIO | 10.00007 | 10.00013 |
| spur_dbc | at most -32 | -72.6 | LSPUR | -85.0 | -72.9 |
| model_error_pct | at most 20 | not measured | LMODEL | 27.1 | 11.4 |
| bandwidth part (%) | | | LBW | 27.1 | 11.4 |
| edge part (%) | | | LEDGE | 16.6 | 10.4 |
| fitted bandwidth, transistors / model (MHz) | | | LFIT | 2.41 / 3.07 | 2.84 / 3.17 |
| power_mw at N = 12 | at most 10 | 3.10 | LPOWER | | |

Run S at tt gave no model figure, because its fit was stopped (loop pilot and CPU time note). The time step leaves the lock error up to about 20 ps low and the spur a few dB either way (loop time step note).

At ss_hot the model misses the 20 % row. The transistors settle with little overshoot (fitted damping 1.79) and a bandwidth of 2.41 MHz, while the model overshoots by about 240 ps after the 2 ns step (damping 1.12) and reads 3.07 MHz. The model's first correction is larger too, 400 ps in the first reference period against 260 ps on transistors. The transistor bandwidth of 2.41 MHz is also below the 2.5 MHz floor of the bandwidth rows, which the model bench judges on the model.

## make compare

`make compare` (`benches/loop.py --corner tt --divide 8 --divide 12 --no-power`, started 2026-12-20 20:37, the cells of run L) repeats the comparison at N = 8 and N = 12. It tunes for 400 and 600 MHz and runs each N from the same 2 ns step for 1.5 us.

| Figure | N = 8 | N = 12 |
|---|---|---|
| lock error (ps) | 34.7 | 18.3 |
| ratio | 8.00007 | 12.00010 |
| fitted bandwidth, transistors / model (MHz) | 2.52 / 2.98 | 2.77 / 3.21 |
| fitted damping, transistors / model | 1.82 / 1.14 | 1.39 / 1.05 |
| bandwidth part (%) | 18.3 | 16.2 |
| edge part (%) | 13.9 | 11.6 |
| model_error_pct | 18.3 | 16.2 |

Both pass the 20 % row, by a small margin. At every run the model reads a higher bandwidth and less damping than the transistors, by 11 to 27 %, and the transistor bandwidth sits at 2.4 to 2.8 MHz, near the 2.5 MHz floor.
