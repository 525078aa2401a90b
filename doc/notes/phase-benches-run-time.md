# Phase generator benches: run time

The sign-off benches `quadrature` and `gate` run one process for each job, that is one corner or one mismatch sample, with one ngspice run at a time. CI runs 23 quadrature jobs (tt, ss_hot and ff_cold without mismatch, and 20 mismatch samples at tt) and 3 gate jobs among the other benches, eight at a time. This note gives the CPU and wall time of each job before and after the changes below, what each change won, and the runs that show how far the coarser time steps move the figures.

Every run here holds the drawn ring extracted with capacitance only, as sign-off extracts it, and the schematic of every other cell. All of them were made on 2026-12-21 on the 8-core development machine while other work shared it, at a load average of 5 to 16. One ngspice iteration of these decks took 5.1 to 7.5 ms of CPU with that load (the same 600 MHz gate run took 399 s and 453 s of CPU at 60966 and 60532 iterations), so you should read every CPU time below as good to about a fifth. Where two settings are compared, the iteration and time-point counts that ngspice prints are given as well, because they do not depend on the load.

## How a job runs

### Quadrature

1. The band is found as hq_ctrl's search finds it: three binary steps at V_C = vdd/2 from band 4, then the nearer of the kept band and the one above it (`hq.tuning.band_search`). Each step is one short run of the tuning deck, two ring periods after two (`hq.tuning.search_frequency`).
2. V_C starts from vdd/2 times the ratio of target to band frequency to the power 1.4 (`hq.tuning.vc_guess`).
3. The deck `benches/blocks/hq_dts.sp` runs at that V_C. It stops at period 8, times its own ring over four periods from period 2, and ends there when the ring is more than 1 % off 600 MHz, in which case the bench takes a secant step on V_C and runs the deck again. Otherwise the run goes on, settles for 14 periods and measures over the next 8, as before.
4. The longest time step is 8 ps (6 ps before).

Before, the bench timed all eight bands at vdd/2 in two runs of the tuning deck, then timed each V_C step in a run of its own before the deck. In every run below, the first V_C passed the deck's own check, at 597.5 to 602.5 MHz.

### Gate

1. The three frequencies share one band search, so 550 and 500 MHz reuse the bands that 600 MHz has run.
2. Each case run checks its own ring as the quadrature deck does, from the power-law V_C.
3. The ring starts from an initial condition with the converter already on, and each gate starts in the state that its clear leaves. Before, every run started with bias_en low and waited 40 periods. The ring then needs about 17 ns to start from a cold converter and another 50 ns to settle within 0.1 % (600 MHz switching run at tt). The turn-off case still starts the converter from bias_en and runs the clear.
4. The turn-off case is folded into the 600 MHz run. After the reference stop, the fourth opening is closed by gate_en and bias_en falling together, and the restart gives the fifth. Before, it was a run of its own with its own start and first burst.
5. gate_en stays open for 8 periods (12 before), which still leaves all four pins running together before the close reaches the first. The reference stop holds gate_en low for 16 periods (30 before). V_C is held by a source in this deck, so nothing changes during the stop, and 16 periods keeps it longer than a normal close of 12. The close of every burst and the 150 ns and 60 ns of the turn-off are unchanged.
6. The longest time step is a 104th of the period, 16 ps at 600 MHz (8 ps before).
7. Every phase is taken against the run's own median ring period. Before, it was taken against the frequency of the separate tuning run, which ran 0.4 % slower than the gate deck at the same V_C (598.2 and 600.6 MHz at tt).

The bench now makes 28 rule checks a corner where it made 30 before: the merged 600 MHz run has five openings where the two runs had six. Every rule of the bench is still checked in every case.

## CPU and wall time

Before: `signoff sim signoff/hadal_quad.toml BENCH --corner C -j 1` on the benches of commit 5fa5cbb, from 15:13 to 17:44. The ss_hot quadrature run read the quadrature deck after its check had been added, which a run without a target leaves unused. After: the same command on the benches of commit 3eee38a (quadrature, from 16:44) and 3de7cc6 (gate, from 17:31). Mismatch samples come from `--samples 2`, which also runs tt without mismatch. The CPU time is that of the whole command, extraction of the ring included (about 2 s).

| Job | Before: CPU, wall | After: CPU, wall |
|---|---|---|
| quadrature, tt | 311 s, 342 s | 173 s, 173 s |
| quadrature, ss_hot | 293 s, 297 s | 160 s, 159 s |
| quadrature, ff_cold | 335 s, 336 s | 156 s, 155 s |
| quadrature, tt and samples 1 and 2, three jobs | 1127 s, 1127 s | 451 s, 451 s |
| quadrature, one sample, from the CPU the bench prints | 362 to 371 s | 154 to 157 s |
| gate, tt | stopped by the 40 minute time-out in the turn-off run, 1717 s of CPU counted by then | 966 s, 967 s |
| gate, ss_hot | stopped by the 40 minute time-out in the turn-off run, 1862 s of CPU counted by then | 804 s, 804 s |
| gate, ff_cold | not run, since tt and ss_hot met the time-out | 913 s, 913 s |

The quadrature jobs meet the 200 s aimed at on this machine. The gate jobs do not meet the 600 s aimed at: they take 13 to 16 minutes on one core, about half of what the earlier form had spent when the time-out stopped it, and inside the 20 minutes that are half of the time-out. The section "What is left" says what would take them lower.

## What each change won

Figures per job, from the CPU that each bench prints for its own runs, at tt unless a range is given over the corners and samples.

| Change | Before | After |
|---|---|---|
| quadrature: band search in three short runs, not all bands in two long runs | 139 to 166 s | 49 to 60 s |
| quadrature: V_C checked inside the deck, not in a ring run of its own | about 20 s a step | none while the first V_C is on target |
| quadrature: 8 ps step, not 6 ps | 19887 iterations | 15355 iterations (deck 92 to 112 s) |
| gate: one band search for three frequencies, in short runs, V_C checked inside each run | 134 to 176 s for the band table, and about 20 s for each V_C run | 53 to 117 s for three to six band runs |
| gate: ring started from an initial condition | 40 periods a run, four runs | 3 periods a run, three runs |
| gate: turn-off folded into the 600 MHz run, shorter bursts and reference stop | 277 ns and 358 ns | 371 ns |
| gate: 16 ps step at 600 MHz, not 8 ps | 36218 to 43373 iterations | 20806 to 25348 iterations (two bursts at 600 MHz) |
| gate: 600 MHz run, all changes | 601 to 720 s, turn-off run not finished in 40 minutes | 448 to 521 s (66251 to 72340 iterations) |
| gate: 550 and 500 MHz runs, all changes | 377 to 491 s each | 128 to 163 s each (19429 to 21342 iterations) |

## Time steps

### Quadrature deck

The deck at a fixed band and V_C, settled for 14 periods and measured over 8, with the longest step at 6, 8 and 12 ps. The runs were made by hand under the header and netlist that sign-off wrote for the runs above, through the bench's own `run_deck` and `figures`. `HQ_EXTRACTED=FOLDER python3 benches/quadrature.py --corner C --band B --vc V --step S --step S` makes the same comparison, with FOLDER holding the extracted ring (the `netlists` folder of a sign-off run), and it gave the tt row at 8 ps again to the last digit and iteration on 2026-12-21 at 18:10. The quadrature error and the spacings are printed to 0.001 degree, duty to 0.01 % and power to 1 uW, and 8 ps moves none of them by more than that.

| Corner, band, V_C | Step | Quadrature error (deg) | Spacings at the pins (deg) | Duty at the pins (%) | Power (uW) | Ring (MHz) | Iterations |
|---|---|---|---|---|---|---|---|
| tt, 6, 0.6262 V | 6 ps | 0.4291 | 89.884, 90.429, 89.806, 89.881 | 49.98, 49.94, 49.79, 49.82 | 2109 | 602.68 | 19887 |
| | 8 ps | 0.4290 | 89.884, 90.429, 89.806, 89.881 | 49.98, 49.94, 49.79, 49.82 | 2110 | 602.65 | 15355 |
| | 12 ps | 0.4277 | 89.885, 90.428, 89.806, 89.881 | 49.98, 49.94, 49.79, 49.82 | 2110 | 602.54 | 11090 |
| ss_hot, 7, 0.6927 V | 6 ps | 0.4656 | 89.804, 90.466, 89.849, 89.882 | 47.54, 47.53, 47.36, 47.35 | 1807 | 601.75 | 19746 |
| | 8 ps | 0.4652 | 89.804, 90.465, 89.849, 89.882 | 47.54, 47.53, 47.36, 47.35 | 1807 | 601.71 | 15046 |
| | 12 ps | 0.4633 | 89.805, 90.463, 89.849, 89.884 | 47.53, 47.53, 47.36, 47.35 | 1806 | 601.59 | 10748 |
| ff_cold, 4, 0.6266 V | 6 ps | 0.4352 | 89.930, 90.435, 89.800, 89.835 | 51.38, 51.33, 51.17, 51.21 | 2527 | 601.70 | 19975 |
| | 8 ps | 0.4346 | 89.931, 90.435, 89.799, 89.836 | 51.38, 51.33, 51.17, 51.21 | 2527 | 601.67 | 15423 |
| | 12 ps | 0.4361 | 89.932, 90.436, 89.798, 89.833 | 51.38, 51.33, 51.17, 51.21 | 2525 | 601.58 | 11479 |

At 8 ps the quadrature error moves by 0.0006 degree at most (ff_cold), a spacing by 0.001 degree, duty by 0.001 % and power by less than 1 uW. At 12 ps the quadrature error moved by up to 0.0023 degree, so the bench keeps 8 ps. The check inside the deck (stop and resume at period 8) changes the run by three time points: at tt and 12 ps the quadrature error was 0.4276 degree with it and 0.4277 degree without, and every spacing and duty agreed to 0.001.

### Gate deck

Two bursts at 600 MHz at a fixed band and V_C, with the longest step at 8, 16 and 20 ps, made in the same way through the bench's own `run` and `check_bursts`. `HQ_EXTRACTED=FOLDER python3 benches/gate.py --corner C --band B --vc V --step S --open N --start N` makes the same comparison by hand, and it gave the tt row at 16 ps from period 8 again to the last digit and iteration on 2026-12-21 at 18:12. The shortest phase is taken against each run's median ring period, as the bench now does. Bursts were 12 periods long at tt and ss_hot and 8 at ff_cold. The first burst opened at period 3, 4 or 8 as the table gives, because the runs were made while the start was being shortened. The runs marked +0.1 mV hold V_C 0.1 mV higher, which moves the ring by 0.01 %, to show how far the shortest phase moves when nothing of weight changes.

| Corner, band, V_C | Step | First burst at period | Shortest phase (%) | Pulses per phase, both bursts | Runts | Ring (MHz) | Iterations |
|---|---|---|---|---|---|---|---|
| tt, 6, 0.6262 V | 8 ps | 8 | 49.662 | 12, 12 | 0 | 602.67 | 43373 |
| | 16 ps | 8 | 49.658 | 12, 12 | 0 | 602.42 | 25348 |
| | 16 ps | 3 | 49.658 | 12, 12 | 0 | 602.42 | 23479 |
| | 20 ps | 4 | 49.659 | 12, 12 | 0 | 602.22 | 20716 |
| ss_hot, 7, 0.6927 V | 8 ps | 8 | 47.282 | 12, 12 | 0 | 601.71 | 43019 |
| | 8 ps, +0.1 mV | 3 | 47.279 | 12, 12 | 0 | 601.77 | 39842 |
| | 16 ps | 3 | 47.276 | 12, 12 | 0 | 601.43 | 21441 |
| | 20 ps | 4 | 47.270 | 12, 12 | 0 | 601.23 | 19333 |
| ff_cold, 4, 0.6266 V | 8 ps | 4 | 48.559 | 8, 8 | 0 | 601.71 | 36218 |
| | 8 ps, +0.1 mV | 3 | 48.560 | 8, 8 | 0 | 601.78 | 35567 |
| | 16 ps | 3 | 48.563 | 8, 8 | 0 | 601.50 | 20806 |
| | 20 ps | 3 | 48.542 | 8, 8 | 0 | 601.34 | 17976 |

The start of the first burst does not show in the shortest phase: at tt and 16 ps, period 3 and period 8 gave the same 49.658 %. At 16 ps the shortest phase moves by 0.006 % at most, less than the 0.01 % to which the bench prints each case and the README prints the row. At 20 ps it moved by 0.012 % at ss_hot and 0.017 % at ff_cold, more than the 0.003 % of the V_C change at 8 ps, so the bench takes 16 ps at 600 MHz and the same share of the period at 550 and 500 MHz. No case failed in any of these runs, and no count changed. The stopped current is an operating point and does not depend on the step.

## Figures of the final runs

Final runs: the "after" runs of the table above. They replace the quadrature and gate figures that the README gives from the clean-clone CI run of 2026-12-21.

| Figure | Before (README) | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Worst spacing off 90 degrees (row quadrature_corners) | 0.430, 0.467, 0.434 deg | 0.429 deg | 0.465 deg | 0.435 deg |
| Worst duty error at the pins | 0.19, 2.65, 1.38 % | 0.21 % | 2.59 % | 1.38 % |
| Phase generator power at 600 MHz | 2103, 1807, 2527 uW | 2109 uW | 1796 uW | 2527 uW |
| Ring frequency of the deck | 600.64, 601.75, 601.61 MHz | 602.73 MHz | 597.69 MHz | 601.72 MHz |
| Shortest high or low phase (row gate_phase) | 48.97, 47.12, 48.19 % | 49.18 % | 47.33 % | 48.32 % |
| Gate bench cases that broke their rule | 0, 0, 0 | 0 | 0 | 0 |
| Phase generator supply with bias_en low | 0.030, 0.192, 0.060 uA | 0.030 uA | 0.192 uA | 0.060 uA |

The quadrature figures moved because the ring now runs where the deck's own check accepts the first V_C, 0.4 % above 600 MHz at tt and 0.4 % below it at ss_hot, where the separate tuning runs put it within 0.3 % before. The 8 ps step accounts for at most 0.0006 degree of the change. The duty error at ss_hot fell from 2.65 to 2.59 % and the power from 1807 to 1796 uW with the lower frequency there.

The shortest phase rose by 0.1 to 0.2 % because it is now taken against the ring's own period. Taken against its own median period, the 500 MHz run of the bench's earlier form at tt gives 49.12 % where its printed figure was 48.97 %, and the current form gives 49.18 % in the same case. At ss_hot the earlier form's 600 MHz run gives 47.28 % against its own period where it printed 47.12 %, and the current form gives 47.33 %. The stopped current is unchanged.

The two mismatch samples moved in the same way: the worst spacing of sample 1 from 2.043 to 2.045 degrees and of sample 2 from 1.028 to 1.032 degrees, their duty errors from 0.56 and 0.50 % to 0.55 and 0.52 %, with the ring at 602.6 MHz where it ran at 600.9 to 601.0 MHz before. The row quadrature_mismatch is judged on the worst of 20 samples, which these runs do not reach.

## What is left

The gate jobs are over the 600 s aimed at. A job now takes 105000 to 115000 ngspice iterations, which is about 550 s at the 5 ms of an iteration on a lightly loaded machine and 850 s at 7.5 ms. The 600 MHz run takes over half of a job, and 110 ns of it are the turn-off's stopped ring, which the 16 ps step still cuts into about 7000 time points. Each of the following would take 30 to 60 s off a job, and each weakens a case or the step, so none is made here:

- the turn-off with bias_en low for 100 ns in place of 150 ns, with the current taken from 75 ns on (the ring stops 58 ns after bias_en falls at tt);
- one plain burst at 600 MHz in place of two, since the reference-stop burst also closes on gate_en alone;
- gate_en open for 6 periods, so that the close reaches the first pin before the last has opened;
- a 20 ps step at 600 MHz, which moved the shortest phase by up to 0.017 %. With it, the three gate jobs took 842 s (tt), 567 s (ss_hot) and 795 s (ff_cold) on 2026-12-21 from 16:58, the ss_hot job at a lower load than the others.
