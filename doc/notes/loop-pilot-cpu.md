# Loop bench: pilot and CPU time

Every figure here is a CPU or wall time that `benches/loop.py` prints for its own parts (ngspice's children and the Python work of each part), from the runs named below. The runs of the whole 1.5 us form were all made on the schematic with no layout extracted, and the runs of the two-run form say which ring they held.

## Parts of the whole run

The whole run (`benches/loop.py --full`, which `make loop` and `make compare` run) runs its parts as separate processes, each ngspice run on one thread:

| Part | What it runs | Corners |
|---|---|---|
| loop | tuning for 500 MHz (hq.tuning, two ngspice runs at once), a 70 ns run that finds the first fb edge, then the whole core for 1.5 us at N = 10 | every corner |
| fit | hq.fit.fit: ring runs, then the pump deck with its ring-lag runs, the filter deck and the PFD deck (two ngspice runs at once) | every corner |
| power | tuning for 600 MHz, the first-edge run, then the whole core for 0.5 us at N = 12 | tt |

The model comparison then runs in Python in a few seconds. On an idle machine the loop part sets the wall time of a corner, because the fit and the power part take less CPU time than the 1.5 us run alone.

## Pilot

`make pilot` (`benches/loop.py --pilot`) tunes for 500 MHz and times 100 ns of the whole deck from the 2 ns step. The pilots were run on 2026-12-20 from 21:12 on the cells of commit ece5475, with the 20 ps step:

| Corner | Time points | CPU of the 100 ns run |
|---|---|---|
| tt | 5255 | 134 s |
| ss_hot | 5076 | 102 s |
| ff_cold | 5510 | 119 s |

A 1.5 us run takes about 15 times as many points, because the pilot's first 15 ns run with the pump off and few events. The first pilot, with a 40 ps step on the cells of commit 61f4b45, gave about 2800 accepted points and 66 to 100 s of CPU.

## Run times per corner

Runs F, C and L are those of the loop figures note, all on 2026-12-20 on the same cells, and all with the 40 ns first-edge run that the bench used then. C was held to two ngspice processes at once. F ran the three corners side by side while L was running, and the two were held together to three. P ran alone, with the 70 ns first-edge run and no tuning. A run that found no free simulator waited for one, so the wall times below are longer than an idle machine with a core per process would give, and only the CPU times carry over to CI.

| Run, corner | Loop run time points | Loop run CPU | Loop part CPU / wall | Fit CPU / wall | Power part CPU / wall | Bench wall |
|---|---|---|---|---|---|---|
| F, tt | 79055 | 1777 s | 1948 s / 2493 s | 536 s / 2835 s | 715 s / 1293 s | 2838 s |
| F, ss_hot | 75910 | 1689 s | 1895 s / 3427 s | 542 s / 3185 s | | 3428 s |
| F, ff_cold | 82643 | 1946 s | 2159 s / 3431 s | 601 s / 3198 s | | 3432 s |
| L, tt | 79055 | 1469 s | 1640 s / 1888 s | 499 s / 1088 s | 687 s / 1488 s | 1890 s |
| C, tt, N = 8 | 78696 | 1575 s | 1811 s / 1964 s | 621 s / 557 s, one fit for both N | | 2253 s |
| C, tt, N = 12 | 78774 | 1601 s | 1767 s / 2251 s | | | |
| P, ff_cold, no tuning | 82488 | 1656 s | 1736 s / 1736 s | 544 s / 359 s | | 1737 s |

The tt decks of runs F and L are the same and gave the same number of time points, yet the loop run took 1777 s of CPU in F and 1469 s in L. The CPU time of a deck moves by about a fifth with the load on the machine, whose other runs share its cores, so you should read the figures above as a range rather than a fixed cost. At every corner the fit finished inside the bench, at tt in 499 to 621 s of CPU.

## Against the 30 minute limit

The loop part of the whole run took 27 to 36 minutes of CPU a corner, and 32 to 36 minutes in run F, where ff_cold was the slowest at 2159 s. That is over the 30 minutes at which the specification lets two runs serve in place of the whole loop, so the sign-off bench is now the two-run form (loop two-run form note), and the whole run stays `make loop`. The bench runs these parts as separate processes, each ngspice run on one thread:

| Part | What it runs | Corners |
|---|---|---|
| preset | tuning for 500 MHz (hq.tuning, two ngspice runs at once) | every corner |
| divider | the divider deck at 500 MHz, every N | every corner |
| fit | hq.fit.fit, as for the whole run | every corner |
| settling | operating points of the converter deck at the ring-fit points (one run), a 70 ns first-edge run and the 1.5 us settling run | every corner, once the preset and divider parts are done |
| transistor | two 70 ns first-edge runs (at the preset and at the moved V_C), then the two ten-period runs side by side | every corner, once the preset part is done |
| power | tuning for 600 MHz, two first-edge runs and one ten-period run at N = 12 | tt |

The times below come from the three-corner run of the loop two-run form note (2026-12-21 from 06:08, extracted ring, three corners side by side). The machine ran at a load average of about 17 on its 8 cores through that run, because other benches ran beside it, so the wall times are those of a loaded machine. Both ten-period runs of a corner are children of one process, so the CPU time printed for the run that ends last holds the other run's as well, and the table gives the pair together.

| Part | tt CPU / wall | ss_hot CPU / wall | ff_cold CPU / wall |
|---|---|---|---|
| preset | 163 s / 345 s | 155 s / 342 s | 171 s / 379 s |
| divider | 112 s / 307 s | 100 s / 267 s | 106 s / 288 s |
| fit | 741 s / 1376 s | 710 s / 1276 s | 765 s / 1399 s |
| settling | 402 s / 1045 s | 399 s / 1034 s | 410 s / 1046 s |
| settling run alone (time points) | 369 s (78868) | 369 s (77633) | 375 s (79614) |
| transistor | 782 s / 1183 s | 733 s / 1153 s | 844 s / 1193 s |
| both ten-period runs, the first to end (time points) | 576 s, 286 s (11536, 11501) | 536 s, 268 s (11072, 11067) | 629 s, 314 s (12348, 12387) |
| power | 680 s / 1547 s | | |
| bench wall | 1548 s | 1496 s | 1573 s |

No part takes more than 850 s of CPU, against the 32 to 36 minutes of the whole run's loop part. The longest chain is the preset part followed by the transistor part, whose two first-edge runs come one after the other (the transistor part's CPU less the pair, 195 to 215 s) and whose ten-period runs run side by side (270 to 315 s each). That chain comes to about 11 minutes of CPU at each corner, so on a machine with a core for every process the slowest corner should finish in 11 to 12 minutes, with the settling part, the fit and at tt the power part alongside. This is an estimate from the CPU times above. An earlier run of the bench at tt alone (`signoff sim signoff/hadal_quad.toml loop --corner tt`, 2026-12-21 05:34, load about 7) finished in 694 s, but its settling part stopped early on a converter operating point that did not converge, which the converter runs now avoid (loop two-run form note). The three-corner run above missed the 15 minutes aimed for because of the load, and a run on an idle machine has not been made.

## CI time

A run of `.ci/run` on a clean clone with an empty HOME, on an 8-core machine on 2026-12-21 from 01:25, took 78 minutes. The sign-off of the main configuration took 3511 s for its rows and 928 s for its three faults. The three 1.5 us loop runs (2410 to 2588 s of wall time a corner) set the length of the row part, and the gate bench (about 22 minutes a corner) and the 20 mismatch samples of the quadrature bench ran beside them. The faults run one after another, and the pump fault runs the model bench at three corners, at about five minutes each. That run ended in a failed fault check: with the pump fault the cold start at N = 8 did not lock, and the model bench exited non-zero, so its bandwidth figures were not taken. The bench now reports a cold start that does not lock as a missing lock time and keeps its other figures.

A second run of `.ci/run` on a clean clone with an empty HOME, on the same machine on 2026-12-21 from 07:15, took 95 minutes and passed, with the ring extracted in every bench and the loop bench in its two-run form. The main configuration took 4442 s for its rows and 1247 s for its three faults, and the ring's own configuration under a minute. The loop bench no longer set the length: its three corners finished in 1321 to 1587 s of wall time. The gate bench started only after the other benches had taken the cores, about 40 minutes into the run, and ran its three corners for about 35 minutes on the extracted ring. The pump fault reruns the model bench at three corners, which at tt includes the 7 minutes of the jitter estimate. The run is therefore over the 30 minutes that CI aims at, and the gate bench and the fault runs are where time can be won.

## Parts as threads on one run gate

The loop and model benches run their parts as threads of the bench's one Python process, and every ngspice run of the job goes through one gate (`hq.fit.RunGate`), with two slots in the runs of this section and five (loop) and four (model) since the section "CI within its time". The gate gives a free slot to the waiting run of the lowest rank. A slot that a run leaves is held for 5 s against runs of a higher rank, so that a part's next run follows its last one, and every slot is held at the start for the runs that the bench starts first. In the runs of this section each run was booked the CPU time of the children that had ended since the last booking; since commit b0f4f65 `hq.spice.run` reads each ngspice run's own CPU time from its exit status (wait4), and the gate books that. Each part prints its own CPU time (`NAME_cpu_s`), and each bench prints how many ngspice runs it made and the most that ran at once, which was two in every run of this section.

| Bench | Rank 0 | Rank 1 | Rank 2 | Rank 3 |
|---|---|---|---|---|
| loop | preset part: every band at V_mid in two runs of four points, then the V_C steps for 500 MHz | divider deck at N = 10, transistor part, and since commit 5c11e1f the settling part | power part (tt), and before commit 5c11e1f the settling part | fit |
| model | every band at V_mid, the filter deck, both span ends of the band that the search picks at N = 12, and at tt the jitter estimate's frequency, kick and noise runs | the rest of the fit | | |

### Work that ran more than once

| Change | Bench | What it saves |
|---|---|---|
| Every band at V_mid is counted once, in the preset part, and handed to the power part and to the fit, whose ring table holds the same eight points. | loop | two counts of eight ring points (129 s of CPU for the power part's own count at tt in the run before, and 8 of the fit's 24 points) |
| The divider deck runs N = 10 alone, the only N that the settling run reads. | loop | 174 s of CPU down to 38 s at tt |
| The power part starts in lock from one first-edge run in place of two (settings below). | loop | one 70 ns run of the whole core, 111 s at tt |
| The fit's pump deck leaves out the window and leakage sweeps of one band, which the fit does not read, and runs as three decks (the DC sweeps, the lag run of band 0, the lag run of band 7) that can go side by side. | both | a few seconds of CPU, and one run of 360 to 470 s split in three |
| The lag runs take a 10 ps step in place of 5 ps (settings below). | both | about 2 x 100 s of CPU a corner |
| At tt the jitter estimate's runs start as soon as every band at V_mid, the filter deck and the chosen band's span ends are in, and run beside the rest of the fit. | model | no CPU, about 7 minutes of wall at tt |

A ring point gives the same frequency whichever run it shares: the eight V_mid points of the preset part and of the fit agreed to every digit in the runs before the change. The divider deck at N = 10 alone gives the same fb delay as in the run of every N (334.828 ps at tt, by hand on 2026-12-21). The figures of both benches therefore come from the same runs as before, and the only settings that changed are the two below.

Two repeats were checked and kept:
- The jitter estimate's frequency run. At the band and V_C of N = 12 the fit's table gives 600.00 MHz at tt, but the kick deck runs at 601.59 MHz, because its converters drive one inverter each in place of the gates and the divider. A kick run timed from 600.00 MHz (by hand with `hq.noise.ring_runs` on the sign-off netlist of the tt run, 2026-12-21 16:00) walked its 20 kicks through 1.27 cycles in place of one, moved gamma_rms_output from 0.4476 to 0.4446 and jitter_ps from 14.215 to 14.213. The frequency run costs 44 to 58 s of CPU and stays.
- The transistor part's two first-edge runs. With the pump off the core's ring still speeds up over the 70 ns (501.25 MHz over 5 to 30 ns and 501.47 MHz over 5 to 70 ns at tt), so a shorter run, or an edge scaled from the preset's run, would move the corrected V_C or the start of the ten-period runs, and lock_error_ps, ratio and spur_dbc with them.

### Settings changed

Lag step. The converter pole of the model comes from the longer of the two lags. The table gives the lag of the ring frequency behind the V_C step at each step. The 5 ps lags come from the model bench runs before the change, the 10 ps lags from the runs after it, and the 20 ps lags from the pump deck by hand, all on 2026-12-21 on the extracted ring.

| Corner | Band 0 lag at 5 / 10 / 20 ps | Band 7 lag at 5 / 10 / 20 ps | Converter pole at 5 ps and at 10 ps |
|---|---|---|---|
| tt | 1628.56 / 1628.19 / 1624.46 ps | 1942.34 / 1941.81 / 1942.62 ps | 81.940 and 81.962 MHz |
| ss_hot | 2377.88 / 2378.90 / 2376.84 ps | 2729.68 / 2730.02 / 2733.11 ps | 58.305 and 58.298 MHz |
| ff_cold | 1108.51 / 1107.89 / 1105.41 ps | 1432.95 / 1432.74 / 1417.61 ps | 111.068 and 111.085 MHz |

At 10 ps every lag stays within 0.06 % of its 5 ps value, and the lag runs take about half the CPU time. At 20 ps band 7 at ff_cold, which runs near 770 MHz, reads 1.1 % short, so 20 ps was not taken. Every other parameter of the fitted model is unchanged, and every figure of the model bench at the three corners printed the same value before and after, with one exception: jitter_converter_ps at tt moved from 13.2739 to 13.2738 ps through the loop's transfer, while jitter_ps stayed 14.215.

Power start. The power run's first fb edge at the moved V_C is now the preset run's first edge scaled by the ratio of the two ring frequencies, in place of a second first-edge run. At tt the scaled edge is 13.249 ns, and the second run found 13.246 ns in the run before the change. The power run is made at tt only:

| Power run at tt | Before (second first-edge run) | After (scaled edge) |
|---|---|---|
| power_mw | 3.095 | 3.095 |
| current from the core supply | 2.579 mA | 2.579 mA |
| output over the reference | 12.00196 | 12.00180 |
| phase error over the ten periods | within 33.9 ps | within 33.6 ps |

## CI within its time

A clean-clone CI of the landed design before these changes ran its jobs eight at a time with their own parallel parts, at a load near 20 on 8 cores; the loop bench at tt and the gate bench at every corner passed their 40-minute time-outs, and the run took near two hours (design review, D16). The aim is `.ci/run` in 70 minutes or less on a clean clone of this 8-core machine with nothing else running, with every job done within half of its bench's `minutes`.

### What changed, and what each change won

| Change | Where | What it won |
|---|---|---|
| Every ngspice and Icarus run takes one of the machine's cores through a lock file, so no more simulators run at once than there are cores. A waiting run whose job is due first (the job's start plus half its bench's time-out) takes a free core first. | hq/cores.py, hq/spice.py, hq/cosim.py | the load average stayed at 8.0 to 8.3 through run A below, against about 20 before; a run's CPU time no longer grows with the load |
| Sign-off starts five jobs at once (`signoff run -j 5`, Makefile). Sign-off takes the jobs in the order of the locked rows (tuning, model, loop, quadrature, gate, logic), which the project cannot change; the order of the benches in signoff/hadal_quad.toml does not move it. | Makefile | with eight at once the loop corners would start beside the tuning and model corners, and their clocks would run while those hold the cores; with five they start as the tuning corners end (run A: 7.2 to 7.8 minutes in) |
| The loop bench runs its parts as threads on one run gate, counts every band at V_mid once, runs the divider deck at N = 10 only and starts the power run from one first-edge run; the lag runs take a 10 ps step (section "Parts as threads on one run gate"). The gate has five slots in place of two, the model bench's four in place of two. | benches/loop.py, benches/model.py, hq/fit.py | loop tt 3411 s of CPU and 1730 s of wall on two slots on a machine at a load of about 5, against 3079 s and 912 s in run A |
| The power run averages five reference periods in lock in place of ten. On the waveform of the ten-period run the power reads 3.0954 mW over five periods and 3.0947 mW over ten, and the output stays within 0.03 % of 12 times the reference. | benches/loop.py | the power run from 432 s to 248 s of CPU at tt; power_mw 3.095 in both |
| The gate bench runs its three band searches one after another as before, then its three cases and the stopped run side by side. | benches/gate.py | a gate corner in 4.2 to 9.4 minutes of wall in run A (single process and started last before: about 35 minutes a corner, and time-outs in the review's run) |
| The jitter estimate's three kick trains run as three runs side by side, each from the same start (jitter estimate note); every Gamma moves by 0.08 % or less. | benches/blocks/hq_cco_isf.sp, hq/noise.py | the longest run of the model bench at tt from 577 ns of deck (640 to 670 s of CPU) to 223 ns, for about 16 % more CPU |
| A run that is expected to be long (the loop decks, the kick runs, the gate runs, from their length in ns and a CPU cost per ns measured at tt) waits as if due that much earlier, so it starts before short runs of a job due a little earlier. The settling part of the loop bench ranks with the transistor part. | hq/cores.py, hq/loop.py, hq/noise.py, benches/gate.py, benches/loop.py | in run A the settling run of loop ff_cold and the kick run of model tt waited behind shorter runs of the other loop corners, which put those two jobs at 1.40 and 1.13 of half their time-out |
| Each bench prints its job's CPU time (its own and its simulators') and wall time as its last line, and `python3 -m hq.jobs build/signoff/hadal_quad` tabulates every job of a run from its folder. | hq/cores.py, hq/jobs.py | the tables below |

### Run A: clean clone of commit cea7eb8

`.ci/run` on a clean clone of commit cea7eb8 with ../shared beside it and an empty HOME, started 2026-12-21 22:02, with nothing else running on the machine until 23:12 (a second clean clone, run B, then started while run A was in its drawn-ring configuration). It had the first five changes above. The main configuration's rows took 3109 s and its three faults 1367 s, so the main configuration alone came to 74.6 minutes, over the 70 aimed at. Every row other than those on the pending list was met (23 of 27 items; quadrature_mismatch and the three flow rows failed as listed), and the three faults were caught. The jobs, from `python3 -m hq.jobs` on its run folder (start and end in minutes from the first job's start; the benches of this commit did not print their CPU yet, so the CPU given is the one the bench printed itself):

| Job | Start | End | Wall, min | CPU (printed by the bench) | Share of half the time-out |
|---|---|---|---|---|---|
| tuning tt, ss_hot, ff_cold | 0.0 | 7.2, 7.5, 7.8 | 7.2 to 7.8 | | 0.36 to 0.39 |
| model tt | 0.0 | 33.8 | 33.8 | fit 857 s, jitter 725 s of ngspice | 1.13 |
| model ss_hot | 0.0 | 7.1 | 7.1 | fit 888 s of ngspice | 0.24 |
| model ff_cold | 7.1 | 27.6 | 20.5 | | 0.68 |
| loop tt | 7.2 | 22.4 | 15.2 | 3079 s | 0.76 |
| loop ss_hot | 7.5 | 23.1 | 15.5 | 2579 s | 0.78 |
| loop ff_cold | 7.8 | 35.8 | 28.0 | 2781 s | 1.40 |
| quadrature, 20 mismatch samples | 22.4 to 38.6 | 26.8 to 41.1 | 2.3 to 5.2 | 95 to 108 s a deck | 0.15 to 0.35 |
| quadrature tt, ss_hot, ff_cold | 40.0 to 41.1 | 42.4 to 43.5 | 2.0 to 2.5 | | 0.13 to 0.16 |
| gate tt, ss_hot, ff_cold | 41.1 to 42.4 | 49.9, 48.1, 51.8 | 8.8, 7.0, 9.4 | 600 MHz run 688 s at tt | 0.35 to 0.47 |
| logic | 43.0 | 44.8 | 1.9 | 91 s | 0.25 |
| fault logic_fast_path_cut: logic | 51.9 | 53.6 | 1.7 | | 0.23 |
| fault phase_dts_stage: quadrature at three corners | 51.9 to 54.6 | 54.6 to 59.5 | 2.7 to 5.0 | | 0.18 to 0.33 |
| fault model_pump_units: model at three corners | 51.9 to 56.4 | 56.4 to 74.7 | 4.5 to 18.3 | | 0.15 to 0.61 |

Three jobs passed half their time-out: loop ff_cold (1.40), model tt (1.13) and, nearly, loop ss_hot and tt (0.78 and 0.76). Loop ff_cold's settling run and model tt's kick run, the longest runs of those jobs, started late, because the due time of the other loop corners came a minute or less before theirs and every short run of those corners went first. The pump fault reruns the model bench, whose kick run at tt took 10.5 minutes alone, and sets the length of the faults. The last two changes of the table answer these.

### Run B: clean clone of commit b225010

The same on a clean clone of commit b225010 (every change of the table but the last row's chain ranking, and with the run gates booking each run's own CPU time), started 2026-12-21 23:12 while run A was in its drawn-ring configuration, and alone from 23:20. Every figure of the rows came out as in run A except the jitter estimate, 14.211 ps against 14.215 ps with the three kick trains in one run. The rows took 2871 s (47.9 minutes). The CPU time is what each job printed as its last line, and its start that line's end less its wall time:

| Job | Start | End | Wall, min | CPU, s | Share of half the time-out |
|---|---|---|---|---|---|
| tuning tt, ss_hot, ff_cold | 0.0 | 6.5, 6.5, 6.1 | 6.1 to 6.5 | 602, 594, 619 | 0.31 to 0.33 |
| model tt | 0.0 | 24.6 | 24.6 | 1560 | 0.82 |
| model ss_hot | 0.0 | 12.5 | 12.5 | 735 | 0.42 |
| model ff_cold | 6.1 | 26.6 | 20.4 | 836 | 0.68 |
| loop tt | 6.5 | 19.7 | 13.2 | 2651 | 0.66 |
| loop ss_hot | 6.6 | 20.9 | 14.3 | 2222 | 0.71 |
| loop ff_cold | 12.5 | 34.2 | 21.6 | 2651 | 1.08 |
| quadrature, 20 mismatch samples | 19.7 to 34.3 | 22.7 to 36.7 | 2.4 to 3.7 | 140 to 174 | 0.16 to 0.25 |
| quadrature tt, ss_hot, ff_cold | 34.6 to 36.6 | 37.0 to 39.2 | 2.4 to 2.6 | 142 to 156 | 0.16 to 0.17 |
| gate tt, ss_hot, ff_cold | 36.6 to 37.0 | 46.8, 45.5, 47.8 | 10.2, 8.8, 10.8 | 916, 808, 945 | 0.44 to 0.54 |
| logic | 37.4 | 38.8 | 1.4 | 88 | 0.19 |
| fault logic_fast_path_cut: logic | 47.9 | 49.6 | 1.7 | 101 | 0.22 |
| fault phase_dts_stage: quadrature at three corners | 47.9 to 54.0 | 50.7 to 57.5 | 2.8 to 3.5 | 170 to 206 | 0.19 to 0.23 |
| fault model_pump_units: model ss_hot, tt | 47.9, 53.3 | 53.2, 63.6 | 5.3, 10.3 | 936, 1987 | 0.18, 0.34 |

The model bench at tt came within its half (0.82) with the kick runs side by side. Loop ff_cold still passed it (1.08): it started at 12.5 minutes, once the model at ss_hot was done, and its preset's first ring run waited seven minutes for a core behind the fit runs of the loop corners that had started six minutes before it, although those could wait. The model at tt in the pump fault started five minutes after the faults began, behind the other fault jobs, and its last corner (ff_cold) ran on beside run C below, which started at 00:15, so the faults' length of run B is not given. The last row of the table of changes answers the loop: the runs that start a chain (the preset, the divider, the settling and transistor parts, the power part, and the model runs that come before the jitter estimate) are ranked for a core by the CPU time of that chain. The pump fault is now listed first.

### Run C: clean clone of commit 7ef8657

The same on a clean clone of commit 7ef8657 (every change of the table, and the pump fault listed first), started 2026-12-22 00:16, alone on the machine from about 00:25 (run B's last fault corner and its drawn-ring configuration ran beside it until then). `.ci/run` passed (exit 0) in 70.8 minutes (from the clone at 00:16:10 to its last line at 01:26:59; it prints whole minutes, "CI took 70 minutes"): `make test` 319 passed, the main configuration SIGNOFF OPEN with 23 of 27 items passed in 3176 s (only the pending rows quadrature_mismatch and flow_setup, flow_hold and flow_route failing) and its three faults caught in 960 s, and the drawn ring's configuration SIGNOFF PASS. Every figure of the rows was that of run B. The CPU time of the same job ran 15 to 30 % above run B's (tuning 700 to 792 s against 594 to 619 s, loop tt 3312 s against 2651 s) with the same decks, so a job's CPU time still moves between runs on this machine, by more than any one change above won.

| Job | Start | End | Wall, min | CPU, s | Share of half the time-out |
|---|---|---|---|---|---|
| tuning tt, ss_hot, ff_cold | 0.0 | 7.9, 6.7, 7.8 | 6.7 to 7.9 | 774, 700, 792 | 0.34 to 0.40 |
| model tt | 0.0 | 25.2 | 25.2 | 1960 | 0.84 |
| model ss_hot | 0.0 | 28.1 | 28.1 | 1012 | 0.94 |
| model ff_cold | 6.8 | 31.3 | 24.6 | 1126 | 0.82 |
| loop tt | 7.8 | 23.5 | 15.6 | 3312 | 0.78 |
| loop ss_hot | 7.9 | 24.2 | 16.2 | 2635 | 0.81 |
| loop ff_cold | 23.5 | 41.2 | 17.8 | 3193 | 0.89 |
| quadrature, 20 mismatch samples | 24.2 to 41.5 | 29.2 to 43.8 | 2.2 to 6.3 | 130 to 191 | 0.15 to 0.42 |
| quadrature tt, ss_hot, ff_cold | 42.3 to 42.8 | 44.8 to 45.5 | 2.4 to 2.7 | 146 to 161 | 0.16 to 0.18 |
| gate tt, ss_hot, ff_cold | 43.5 to 44.9 | 51.7, 50.7, 52.9 | 8.2, 7.0, 8.1 | 771, 692, 706 | 0.35 to 0.41 |
| logic | 45.0 | 46.5 | 1.5 | 91 | 0.20 |
| fault logic_fast_path_cut: logic | 53.0 | 54.2 | 1.2 | 72 | 0.16 |
| fault phase_dts_stage: quadrature tt, ss_hot, ff_cold | 53.0, 55.0, 57.0 | 55.0, 57.0, 59.4 | 2.0, 2.0, 2.4 | 123, 120, 142 | 0.13 to 0.16 |
| fault model_pump_units: model ss_hot, tt, ff_cold | 53.0, 56.6, 64.2 | 56.6, 64.2, 68.9 | 3.6, 7.6, 4.7 | 667, 1442, 861 | 0.12 to 0.25 |

Every job finished within half of its time-out, the nearest being the model at ss_hot (0.94), whose runs now wait behind the loop corners' chains, and loop ff_cold (0.89), which started at 23.5 minutes when loop tt ended. The whole run took 70.8 minutes, 0.8 minutes over the 70 allowed, and the 60 minutes aimed at were not reached. What sets it:
- The rows took 52.9 minutes for 21,487 s of CPU in all (the sum of the CPU column), 85 % of the 8 cores over that time. The gate corners started last, at 43.5 to 44.9 minutes, because sign-off takes the jobs in the order of the locked rows, and ended the rows.
- Sign-off runs the corners of one fault one after another (ss_hot, tt, ff_cold for the pump fault), so the pump fault took 15.9 minutes, three model runs end to end. The other two faults ran beside it.
- Without the chain ranking of the last change (run B), the rows took 47.9 minutes but loop ff_cold passed half its time-out (1.08).

Where time can still be won: a cheaper bench for the pump fault (it needs only bandwidth_n8, which the model bench gives after its fit, while the jitter estimate and the cold starts run on), the gate bench's 600 MHz run (688 to 770 s of CPU, the longest run of the last jobs), and the model at ss_hot, which the loop corners' chains now hold back.

### Run D: clean clone of commit 3136f0f

The same on a clean clone of commit 3136f0f (the repairs of the design review's D12 to D16 on top of run C's commit), started 2026-12-22 03:39 with nothing else running on the machine. `.ci/run` passed (exit 0) in 74.0 minutes (03:39:12 to 04:53:13, "CI took 74 minutes"): `make test` 320 passed, the main configuration SIGNOFF OPEN with 24 of 28 items passed in 3313 s (only the pending rows quadrature_mismatch, flow_setup, flow_hold and flow_route failing) and its three faults caught in 982 s, and the drawn ring's configuration SIGNOFF PASS. The same commit passed CI at its landing in 58.4 minutes on the landing's own machine. Here every job's CPU time ran above run C's again (tuning 806 to 857 s against 700 to 792 s), and the run took 3.2 minutes longer.

| Job | Start | End | Wall, min | CPU, s | Share of half the time-out |
|---|---|---|---|---|---|
| tuning tt, ss_hot, ff_cold | 0.0 | 9.2, 8.7, 9.8 | 8.7 to 9.8 | 836, 806, 857 | 0.44 to 0.49 |
| model tt | 0.0 | 23.8 | 23.8 | 1969 | 0.79 |
| model ss_hot | 0.0 | 26.8 | 26.8 | 954 | 0.89 |
| model ff_cold | 8.8 | 32.0 | 23.2 | 1062 | 0.77 |
| loop tt | 9.2 | 25.6 | 16.4 | 3278 | 0.82 |
| loop ss_hot | 9.8 | 25.6 | 15.8 | 2714 | 0.79 |
| loop ff_cold | 23.8 | 41.9 | 18.1 | 3053 | 0.90 |
| quadrature, 20 mismatch samples | 25.6 to 41.8 | 29.6 to 44.1 | 2.1 to 5.1 | 125 to 179 | 0.14 to 0.34 |
| quadrature tt, ss_hot, ff_cold | 41.9 to 42.9 | 44.2 to 45.5 | 2.4 to 2.6 | 141 to 156 | 0.16 to 0.17 |
| gate tt, ss_hot, ff_cold | 43.4 to 44.2 | 53.3, 52.7, 55.2 | 9.9, 8.5, 10.9 | 883, 782, 878 | 0.42 to 0.55 |
| logic | 45.4 | 47.0 | 1.6 | 96 | 0.22 |
| fault logic_fast_path_cut: logic | 55.3 | 56.8 | 1.6 | 93 | 0.21 |
| fault phase_dts_stage: quadrature tt, ss_hot, ff_cold | 55.3, 58.0, 60.2 | 58.0, 60.2, 62.4 | 2.7, 2.2, 2.2 | 162, 133, 132 | 0.15 to 0.18 |
| fault model_pump_units: model ss_hot, tt, ff_cold | 55.3, 59.9, 66.9 | 59.9, 66.9, 71.5 | 4.6, 7.0, 4.6 | 830, 1349, 826 | 0.15 to 0.23 |

Every job finished within half of its time-out, the nearest being loop ff_cold (0.90) and the model at ss_hot (0.89). The run took 74.0 minutes, 4.0 over the 70 allowed. The rows' CPU time, 21,842 s (the sum of the CPU column), would fill the 8 cores for 45.5 minutes, and the rows took 55.2. The cores were full until the loop corners ended at 25.6 minutes. From there sign-off's five jobs at once were mostly single-core mismatch samples beside loop ff_cold, and from 45.5 minutes only the three gate corners ran, each waiting on its 600 MHz turn-off run (488 s of CPU at ff_cold) behind three band searches run one after another. The faults ran at a load of about 3.5: sign-off runs each fault as a run of its own with one job at a time (`-j 1`, in the fault's `run.log.cmd`), so the pump fault was three model benches end to end, 16.2 minutes, while the other two faults ended after 7.1.

What changed after run D:

| Change | Where | What it aims at |
|---|---|---|
| The gate bench starts its 600 MHz turn-off run and the stopped run as soon as the 600 MHz band search is done, and runs the 550 and 500 MHz searches beside them. | benches/gate.py | the two later searches, 35 to 60 s of wall at each corner (two or three points of about 20 s of CPU), come off the gate corners' length, which ends the rows |
| The model bench's run gate has six slots in place of four. In the rows the shared core lock still holds the simulators to 8, and the model corners, due last, take only the cores that the others leave. | benches/model.py | the fault's model runs, one corner at a time on an emptying machine, run more of the fit's decks side by side |
| `make signoff` runs the drawn ring's configuration beside the main one, from the start, and prints its log after the main one. It took about a minute after the main configuration in run D. | Makefile | that minute |

### Run E: clean clone of commit 2ea272b

The same on a clean clone of commit 2ea272b (the changes after run D, and the flow bench `flow` of the control logic), started 2026-12-22 06:35:50 with nothing else running on the machine. `.ci/run` passed (exit 0) in 63.5 minutes (06:35:50 to 07:39:17, "CI took 63 minutes"): `make test` 368 passed, the main configuration SIGNOFF OPEN with 27 of 28 items passed in 2808 s (only the pending row quadrature_mismatch failing) and its three faults caught in 898 s, and the drawn ring's configuration SIGNOFF PASS, run beside the main one. The job CPU times ran 5 to 15 % under run D's with the same decks (tuning 716 to 793 s against 806 to 857 s), so part of the 10.5 minutes won is the machine's own spread between runs.

| Job | Start | End | Wall, min | CPU, s | Share of half the time-out |
|---|---|---|---|---|---|
| tuning tt, ss_hot, ff_cold | 0.0 | 7.4, 7.0, 7.6 | 7.0 to 7.6 | 756, 716, 793 | 0.35 to 0.38 |
| model tt | 0.0 | 22.8 | 22.8 | 1705 | 0.76 |
| model ss_hot | 0.0 | 20.7 | 20.7 | 778 | 0.69 |
| model ff_cold | 7.0 | 26.0 | 19.0 | 921 | 0.63 |
| loop tt | 7.4 | 21.9 | 14.5 | 2970 | 0.72 |
| loop ss_hot | 7.6 | 21.7 | 14.0 | 2448 | 0.70 |
| loop ff_cold | 20.8 | 35.2 | 14.4 | 2568 | 0.72 |
| quadrature, 20 mismatch samples | 21.7 to 35.0 | 24.4 to 38.1 | 2.2 to 3.9 | 130 to 175 | 0.16 to 0.21 |
| quadrature tt, ss_hot, ff_cold | 35.1 to 36.1 | 38.3 to 39.4 | 3.2 to 3.3 | 178 to 184 | 0.21 to 0.22 |
| gate tt, ss_hot, ff_cold | 37.2 to 38.3 | 45.8, 45.9, 46.8 | 8.5, 7.8, 8.5 | 863, 761, 781 | 0.39 to 0.43 |
| logic | 38.5 | 40.2 | 1.7 | 98 | 0.22 |
| flow (two threads) | 39.4 | 46.3 | 6.9 | 448 | 0.69 |
| fault logic_fast_path_cut: logic | 46.8 | 48.4 | 1.5 | 92 | 0.20 |
| fault phase_dts_stage: quadrature ss_hot, tt, ff_cold | 46.8, 49.0, 51.4 | 49.0, 51.3, 54.3 | 2.2, 2.3, 2.9 | 131, 139, 173 | 0.15 to 0.19 |
| fault model_pump_units: model ss_hot, tt, ff_cold | 46.9, 49.9, 57.8 | 49.9, 57.8, 61.7 | 3.0, 7.8, 3.9 | 772, 1697, 993 | 0.10 to 0.26 |

Every job finished within half of its time-out, the nearest being the model at tt (0.76). The rows took 46.8 minutes for 20,066 s of CPU, and the flow bench ran within them beside the gate corners, so it added no time to the run. The pump fault took 14.8 minutes against 16.2 in run D, its model at ss_hot and ff_cold 3.0 and 3.9 minutes on six slots against 4.6 on four. The 60 minutes aimed at were not reached, and a run on this machine has moved by up to 4 minutes between runs B, C and D with no change to the project.

### Run F: clean clone of commit a354149

`.ci/run` on a clean clone of commit a354149 with ../shared beside it and an empty HOME, started 2026-12-22 15:57:46 with nothing else running on the machine, passed (exit 0) and printed "CI took 74 minutes": `make test` 368 passed, the main configuration SIGNOFF OPEN with 27 of 28 items passed in 3415 s (only the pending row quadrature_mismatch failing) and its three faults caught in 926 s, and the drawn ring's configuration SIGNOFF PASS. The decks are those of run E, whose rows took 2808 s, so the 10 minutes more are the machine's spread between runs, and the run is over the 70 minutes aimed at. The job table of this run was not taken.

### Run G: clean clone of commit bcbf3ae

The same on a clean clone of commit bcbf3ae (run F's decks, with one print line fewer in the by-hand supply bench and text changes), started 2026-12-22 18:10:06 with nothing else running on the machine, passed (exit 0) and printed "CI took 66 minutes": the main configuration SIGNOFF OPEN with 27 of 28 items passed in 2999 s (only quadrature_mismatch failing, 3.3505 degrees at sample 8) and its three faults caught in 892 s, and the drawn ring's configuration SIGNOFF PASS. Runs E, F and G on the same decks took 63.5, 74 and 66 minutes, so a run on this machine moves by up to 10 minutes with no change to the project, and the margin under 70 minutes is small.

### Run H: clean clone of commit f13102e

`.ci/run` on a clean clone of commit f13102e (the ring and its converters doubled, the master on the drawn 8 um unit, the parameter sets refitted), started 2026-12-23 05:58:59 with nothing else running on the machine, passed (exit 0) in 45.4 minutes ("CI took 45 minutes"): `make test` 379 passed, the main configuration SIGNOFF PASS with 28 of 28 items in 2055 s and its three faults caught in 617 s, and the drawn ring's configuration SIGNOFF PASS. `python3 -m hq.jobs build/signoff/hadal_quad` summed the jobs' CPU to 291 core-minutes (rows 247, faults 44), which on a machine of two cores would take about 146 minutes, over the 120 that a landing allows. The largest parts were the loop bench (6340 s over three corners, 2072 s of it the model fit and band presets that the model bench also runs), the quadrature samples (about 2400 s), the model bench (2684 s) and the pump fault (2278 s, three model benches).

Comparing the decks in run H's run folders, with their includes read through, showed which runs were made twice (by a script that is not kept; the store below makes the same comparison in every run): the fit's pump, PFD and filter decks and its ring runs in both the model and the loop bench at every corner, the loop bench's band presets, which are the fit's runs of every band at V_mid, the tuning bench's window ends, which are the fit's ring runs in batches of six in place of four, and the gate and quadrature benches' band search. The pump fault's model benches repeated every ring and kick run of the clean model bench, although the patch touches only hq_cp.

### A store of ngspice results

`make signoff` now keeps every ngspice result in `build/spice_cache` (`hq/runcache.py`), emptied at its start. A run's key is a hash of the deck with its run folder's path replaced, the kit files that it includes by content, the project subcircuits that its own instances reach through the included netlists (so a patched cell moves only the runs that use it), any other file that the deck names and that exists before the run, the folder's start-up file and the ngspice program. A run whose key is stored is not simulated: its files and log are copied into the new run folder and its CPU time counts as 0. Two runs of one key wait on a lock file, the second without a core. The tuning bench batches its window ends in fours as the fit does, and the model bench at tt runs the batch that holds the jitter band's ends as the fit batches it, so that these runs too are simulated once. The tests in `tests/test_runcache.py` check the key against a changed cell, an unreached cell, a parameter, a comment, a data file and the folder's path. Applying the pump fault's patch to a copy of `circuits/` changes the keys of the hq_cp, hq_lf and hq_vi decks and leaves those of the ring and kick decks.

### Run I: clean clone of commit 103ded4

`.ci/run` on a clean clone of commit 103ded4 (run H's design with the store), started 2026-12-23 07:17:13 with nothing else running on the machine, passed (exit 0) in 26.6 minutes ("CI took 26 minutes"): `make test` 389 passed, the main configuration SIGNOFF PASS with 28 of 28 items in 1325 s and its three faults caught in 228 s, and the drawn ring's configuration SIGNOFF PASS. Every figure of both configurations' `spec/values.csv`, the 20 mismatch samples included, is the same as in run H. The jobs used 168 core-minutes (rows 155, faults 13), about 84 minutes on two cores, and every job finished within 0.43 of half its time-out.

| Job | Start, min | End, min | Wall, min | CPU, s | Share of half the time-out |
|---|---|---|---|---|---|
| tuning tt, ss_hot, ff_cold | 0.0 | 4.0, 3.8, 4.6 | 3.8 to 4.6 | 435, 409, 450 | 0.19 to 0.23 |
| model tt, ss_hot | 0.0 | 7.1 | 7.0, 7.1 | 761, 471 | 0.23, 0.24 |
| model ff_cold | 3.8 | 11.8 | 8.0 | 339 | 0.27 |
| loop tt, ss_hot | 4.0, 4.6 | 11.9, 13.2 | 7.9, 8.6 | 1292, 972 | 0.40, 0.43 |
| loop ff_cold | 7.1 | 15.7 | 8.7 | 1027 | 0.43 |
| quadrature, 20 mismatch samples | 7.1 to 17.0 | 8.7 to 18.1 | 1.2 to 3.1 | 71 to 95 | 0.08 to 0.21 |
| quadrature tt, ss_hot, ff_cold | 17.0 to 17.1 | 18.2 to 18.4 | 1.1 to 1.3 | 68 to 77 | 0.08 to 0.09 |
| gate tt, ss_hot, ff_cold | 18.1 to 18.2 | 21.7, 21.6, 22.1 | 3.5 to 3.9 | 376, 346, 394 | 0.17 to 0.20 |
| logic | 18.2 | 18.9 | 0.7 | 38 | 0.09 |
| flow (two threads) | 18.4 | 21.3 | 2.9 | 246 | 0.29 |
| fault logic_fast_path_cut: logic | 22.1 | 22.7 | 0.6 | 38 | 0.08 |
| fault phase_dts_stage: quadrature tt, ss_hot, ff_cold | 22.1, 23.4, 24.6 | 23.4, 24.6, 25.9 | 1.2 to 1.3 | 73 to 75 | 0.08 |
| fault model_pump_units: model tt, ss_hot, ff_cold | 22.1, 23.4, 24.4 | 23.4, 24.4, 25.4 | 0.9 to 1.3 | 153 to 175 | 0.03 to 0.04 |

Part of the drop is the store (the loop bench's fit and presets, the tuning bench's window ends and the faults' unchanged runs), and part is a quieter machine: the quadrature samples, whose runs the store cannot share, took 71 to 95 s of CPU against 95 to 128 s in run H, so every run cost about a quarter less CPU than in run H on the same decks. The two parts were not separated by a run of their own.

### Run J: clean clone of commit 06853c8

`.ci/run` on a clean clone of commit 06853c8 (run I's decks, with the tap trace bench, which no sign-off bench runs, and tests of the store), started 2026-12-23 08:00:03 with nothing else running on the machine, passed (exit 0) in 30.7 minutes ("CI took 30 minutes"): `make test` 392 passed, the main configuration SIGNOFF PASS with 28 of 28 items in 1527 s and its three faults caught in 250 s, and the drawn ring's configuration SIGNOFF PASS. Every figure of `spec/values.csv` is the same as in runs H and I. The jobs used 194 core-minutes (rows 179, faults 14), over the 180 aimed at, although the decks are those of run I (168 core-minutes): every job's CPU ran 15 to 30 % above run I's (tuning 524 to 584 s against 409 to 450 s, the quadrature samples 75 to 126 s against 71 to 95 s), with every job within 0.51 of half its time-out. The margin under 180 core-minutes is therefore not held from run to run on this machine. On a machine of two cores these 194 core-minutes would take about 97 minutes, under the 120 at which a landing is refused and over the 70 aimed at. No further cut was made: the largest jobs left (loop transistor and settling runs, the quadrature samples, the divide check of the tuning bench) simulate what their rows need, and shortening them would change the figures.
