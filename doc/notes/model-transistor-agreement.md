# Model: agreement with the transistor loop

The loop bench starts the model and the transistor loop from the same band, V_C and 2 ns phase step, and compares their records of fb minus ref at every reference edge (loop figures note). In the runs of 2026-12-20 the model read a higher bandwidth and less damping than the transistors at every run, by 11 to 27 %, and its first correction was larger. Three effects were found, and the first one accounts for most of the difference.

## Causes

**The model and the core run at different frequencies from the same V_C.** At the preset V_C the core's ring runs 0.18 to 0.39 % faster with the pump off than the model's f-V_C table gives, and 0.24 to 0.45 % faster in lock at the same mean V_C. The transistor run therefore starts with a frequency error of 0.9 to 1.9 MHz on top of the phase step, which the loop must remove by moving vint, while the model starts almost on frequency. The second-order step fit reads that slow tail as a lower bandwidth and a higher damping, unless it is given the frequency step (model frequency step note). Part of the offset is the quadratic table (at tt in band 0 the table gives 399.90 MHz at 0.5564 V, where the loop bench's tuning run gave 400.50 MHz), and the rest is a difference between the core and the converter-and-ring deck that was not traced further. It is a static offset, so it moves the operating V_C by a few millivolts and leaves the loop dynamics alone.

**The ring frequency lags V_C by more than the pbias pole.** The model's converter pole was the V_C to pbias -3 dB frequency (196.6 MHz at tt, a delay of 0.81 ns). The lag runs of the pump deck step V_C by 30 mV at V_mid on the converter with the ring and every other load of pbias, and time the ring against a straight line before and after the step. The ring frequency follows 1.7 ns (band 0) and 2.0 ns (band 7) behind the step at tt, 2.5 and 2.8 ns at ss_hot, and 1.2 and 1.5 ns at ff_cold. The extra delay makes the first correction of a large step smaller and shifts it into the next reference period.

**The step fit reads this loop below its -3 dB bandwidth.** The fitted bandwidth is the -3 dB frequency of a continuous second-order loop with the fitted natural frequency and damping, which leaves out the pole of C_ripple and the sampling delay. Fitted to the model's own record from lock, it gives 2.95 to 3.23 MHz where the sampled loop of the same model has its -3 dB frequency at 3.44 to 3.60 MHz, 7 to 14 % lower. The event-driven model follows the sampled form to within 10 fs at every edge (model phase-domain note), so the transistor figures of 2.4 to 2.8 MHz in the loop figures note are step-fit figures and must not be held against the 2.5 MHz floor of the bandwidth rows.

## Results

Each row compares the transistor record of one loop bench run with the model started as that run was, with the run's own fitted parameters. "Matched" scales every ring frequency of the model so that it equals the core's ring with the pump off at the preset V_C, which the loop bench measures before the loop run. "In lock" scales it to the core's frequency in lock at the mean V_C of the last ten reference periods, which is known only after the run. Both matched variants take the converter pole from the ring lag of their corner (tt 79.5 MHz, ss_hot 56.5 MHz, ff_cold 107.7 MHz). Each cell gives the step-fit bandwidth (MHz) and damping of the model, then the bandwidth part and the edge part of the agreement figure.

| Run | N, band | Transistors | Model as fitted | Matched | In lock | First correction, transistors / as fitted / matched / in lock (ps) |
|---|---|---|---|---|---|---|
| ss_hot, run S | 10, 6 | 2.414, 1.79 | 3.070, 1.12, 27.2 %, 16.6 % | 2.595, 1.75, 7.5 %, 5.3 % | 2.506, 1.92, 3.8 %, 3.7 % | 262 / 396 / 295 / 284 |
| ff_cold, run S | 10, 0 | 2.844, 1.44 | 3.167, 1.10, 11.4 %, 10.4 % | 2.992, 1.30, 5.2 %, 5.6 % | 2.915, 1.40, 2.5 %, 3.8 % | 368 / 429 / 384 / 371 |
| tt, make compare | 8, 0 | 2.517, 1.82 | 2.978, 1.14, 18.3 %, 13.9 % | 2.683, 1.54, 6.6 %, 5.8 % | 2.564, 1.75, 1.9 %, 3.0 % | 277 / 366 / 297 / 280 |
| tt, make compare | 12, 6 | 2.765, 1.39 | 3.214, 1.05, 16.2 %, 11.5 % | 2.925, 1.37, 5.8 %, 4.1 % | 2.880, 1.43, 4.2 %, 3.2 % | 367 / 459 / 389 / 382 |

The transistor runs are those of the loop figures note (run S of 2026-12-20 19:34 and the make compare run of 20:37), on the schematic with no layout extracted. The model figures come from

    python3 benches/model.py --compare RUN_FOLDER --divide N --parameters FIT_FOLDER/parameters.json --converter-pole POLE

run on 2026-12-20 on the folders of those runs, where FIT_FOLDER is the fit that each run made. The fit then held no frequency step (model frequency step note), and the command now gives other figures on the same folders. The column "Model as fitted" comes from the same command without `--converter-pole`. Without it the matched rows come out 0.2 to 0.3 points closer in the bandwidth part and 9 to 22 ps further off in the first correction. The lag figures come from the fit's lag runs in the model bench at each corner (model bandwidth centre note).

## Fix

- `hq.fit` takes the model's converter pole from the ring lag, as 1/(2 pi lag) for the slower of bands 0 and 7. The V_C to pbias response stays in the pump deck for the pump results note.
- The comparison must start the model at the core's own frequency. You scale the fitted parameters with `Parameters.scaled()` by the core's pump-off ring frequency over the model's at the preset band and V_C. The loop bench holds the comparison, so the change belongs there.
- The bandwidth rows stay on the sampled loop's -3 dB frequency, which the model bench prints. With the matched model inside 8 % of the transistors' step fit at every run, that figure stands for the transistor loop.
