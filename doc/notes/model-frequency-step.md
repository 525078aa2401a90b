# Model agreement: start frequency in the step fit

The row model_agreement compares the model with the transistor loop through a second-order fit of each phase-step record (loop figures note). Each record starts from a 2 ns phase step, and also from whatever frequency its own ring runs at the preset. `hq.measure.fit_step_record` therefore fits a phase step and a static offset together with the natural frequency and the damping, and adds the response to a frequency step whose size is given. For the error transfer H_e(s) = s^2 / (s^2 + 2 z wn s + wn^2), a frequency step dw gives the phase error dw exp(-z wn t) sin(wd t) / wd, with the overdamped and critically damped forms handled as for the phase step (`hq.measure.frequency_step_error`).

The frequency step is given as the slope that it gives fb minus ref before the loop acts, N / (f_ring T_ref) - 1 (`hq.measure.start_slope`). A ring 0.3 % fast at N = 10 gives -3.0e-3, which moves fb 60 ps earlier at every reference period. The loop bench (`compare_model` in `benches/loop.py`) takes f_ring as follows:

| Record | f_ring |
|---|---|
| transistor run | the core's ring with the pump off at the preset, from the run that finds the first fb edge |
| model as fitted (unscaled) | the model's table at the preset band and V_C |
| model scaled to the run (the row's figures) | the core's ring, as for the transistor run |

The model bench's `--compare` takes its slopes in the same way, and its fit of the model's record from lock takes the table at the lock V_C, which is a slope of zero. A call that gives no slope holds it at zero, which is the fit of the step-fit bound note.

## Cause

A frequency step leaves the loop with an error record whose area is dw / wn^2, while a phase step alone leaves none. A fit with no frequency step can give that area only by moving wn and z, so it reads a ring that starts fast as a lower bandwidth with more damping, and one that starts slow as a higher bandwidth. The core's ring runs 0.2 to 0.4 % faster than the model's table at the same V_C (model transistor agreement note), so the transistor records start with a slope of about -3e-3 and the model as fitted starts on frequency. Before this change, that difference alone made up most of the unscaled model's bandwidth part.

The slope is held and not fitted. A fit that takes the frequency step as a fifth unknown trades it against the first edges, where the pump's pulses and the pole of C_ripple with the filter resistor shape the record as no second-order loop does. On the model's own record at N = 10 with the ring 0.3 % fast, such a fit returned a slope of -35.4e-3 against the true -3.0e-3 and a bandwidth of 6.309 MHz against 3.457 MHz for the record on frequency (`test_fitted_frequency_step_trades_against_the_first_edges`). Starting such a fit a few edges after the step removes that trade, but the fit then follows any drift at the record's end, which the bounded fit must not do (step-fit bound note).

## Known-answer records

The records are the closed form with a chosen bandwidth, damping, slope, a -2 ns phase step and a -10 ps offset, sampled at the 50 MHz reference over 75 edges (`offset_record` in `tests/test_loop_figures.py`). With its slope given, the fit returns the natural frequency, damping and bandwidth of every record within 1e-5 of the chosen values, and its phase step and offset as well. Fitted with the slope held at zero, the same records read these bandwidths:

| Bandwidth (MHz), damping | Slope | Fit with the slope given (MHz) | Fit with the slope at zero (MHz) |
|---|---|---|---|
| 3.00, 0.80 | 0 | 3.000000 | 3.000000 |
| 3.00, 0.80 | -3.0e-3 | 3.000000 | 2.760 (-8.0 %) |
| 2.50, 1.60 | +3.0e-3 | 2.500000 | 2.712 (+8.5 %) |
| 4.50, 0.60 | -1.5e-3 | 4.500000 | 4.406 (-2.1 %) |
| 3.00, 1.00 | +3.0e-3 | 3.000000 | 3.203 (+6.8 %) |
| 2.80, 1.80 | -6.0e-3 | 2.800000 | 1.922 (-31.4 %) |

`frequency_step_error` is also checked against the impulse response of 1 / (s^2 + 2 z wn s + wn^2) from `scipy.signal` at damping 0.5, 1 and 1.6 and within 1e-9 of critical damping.

## The ring offset on the model

The model's records are `hq.loop.model_record` with `tests/cases/parameters_tt.json`, from the 2 ns step over 75 edges at the band and V_C that the band search picks for each N. Each row compares the record with every ring frequency scaled by the factor given (standing in for the transistors) with the record on frequency (standing in for the model). The fit with the slope held at zero is exactly the fit of commit dc781eb.

| N, band | Ring | Bandwidth part, slope at zero | Bandwidth part, slopes given | Edge part |
|---|---|---|---|---|
| 8, 0 | +0.3 % | 12.57 % (2.902 against 3.267 MHz) | 1.92 % (3.205 against 3.267 MHz) | 8.72 % |
| 8, 0 | -0.3 % | 6.95 % | 0.79 % | 8.74 % |
| 10, 2 | +0.3 % | 11.91 % (2.996 against 3.353 MHz) | 1.73 % (3.296 against 3.353 MHz) | 8.44 % |
| 10, 2 | -0.3 % | 6.55 % | 0.34 % | 8.45 % |
| 12, 5 | +0.3 % | 10.85 % (3.143 against 3.484 MHz) | 1.46 % (3.434 against 3.484 MHz) | 8.01 % |
| 12, 5 | -0.3 % | 6.28 % | 0.05 % | 8.06 % |

The edge part does not depend on the fit. A 0.3 % offset moves the record by up to 8.7 % of the 2 ns step before the loop has removed it, so the model as fitted keeps an edge part of about 8 % against a run whose ring is 0.3 % off. The figures come from the model only and are printed by

    build/venv/bin/python -m pytest -s tests/test_loop_figures.py -k "frequency or offset"

which also prints the known-answer table above. The tests of the step-fit bound note give no slope and print the same figures as at commit dc781eb.

## Transistor runs

The review of the repairs found the fit's blind spot on transistors (Design review of the architecture, section Review of the repairs, the flow, the crossings and the datasheet, finding D26). There `make loop` read the model as fitted at 3.170 MHz against the run's 2.685 MHz, a bandwidth part of 18.1 %, and the model scaled by 1.00315 to the run's ring at 2.817 MHz (4.91 %).

`make loop` (`benches/loop.py --full --corner tt`, the whole core on transistors at N = 10 on the drawn ring, 1.5 us from the 2 ns step) was run on 2026-12-23 on clean clones of two commits, with the decks of both the same: dc781eb, whose fit holds no frequency step, and c944056, the first with the slopes held. Both runs found band 2 at 0.601405 V, the core's ring at 501.509 MHz with the pump off and the model's table at 500.029 MHz (scaling 1.00296), and both gave the same transistor figures (lock_error_ps 23.71, ratio 10.00008, spur_dbc -74.79, power_mw 5.070). The run on dc781eb gave the figures of the doubled ring in the loop figures note, not those of the review, so the review's run was made on other decks.

| Figure | dc781eb | c944056 |
|---|---|---|
| start slope, run / model as fitted | not used | -3.009e-3 / -0.058e-3 |
| step fit of the run: bandwidth (MHz), damping | 2.873, 1.84 | 3.187, 1.30 |
| model as fitted: bandwidth (MHz), damping | 3.347, 1.19 | 3.352, 1.19 |
| model as fitted: bandwidth part, edge part | 16.5 %, 11.9 % | 5.18 %, 11.92 % (model_bandwidth_unscaled_pct, model_error_unscaled_pct 11.92) |
| model scaled to the run: bandwidth (MHz), damping | 2.993, 1.71 | 3.295, 1.26 |
| row: model_bandwidth_pct, model_edge_pct | 4.18, 3.70 | 3.40, 3.70 |
| row: model_error_pct (at most 20) | 4.18 | 3.70 |
| CPU of the 1.5 us run, of the bench | 1530 s, 2425 s | 1395 s, 2316 s |

With the slopes held, the gap between the model as fitted and the scaled model falls from 12.3 to 1.8 points of bandwidth part, and the step fit of the run moves from 2.873 to 3.187 MHz. On the folder of the run on c944056, `benches/model.py --compare build/loop/loop_n10 --divide 10 --parameters build/loop/fit/parameters.json` gives the same figures, a bandwidth part of 3.09 % and an edge part of 2.63 % with the model scaled to the core's ring in lock, and 3.353 MHz for the step fit of the model's own record from lock (3.794 MHz for the sampled loop's -3 dB frequency). The model as fitted keeps its edge part of 11.9 %, which comes from the 0.3 % start offset itself, so its model error is that edge part. The row's figure, which starts the model at the run's own ring, moves from 4.18 to 3.70 %.

The sign-off bench's settling run (loop two-run form note) is compared through the same `compare_model`, so its model_error_pct now also holds the start slopes. It was not run again for this note.
