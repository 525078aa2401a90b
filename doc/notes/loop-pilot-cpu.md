# Loop bench: pilot and CPU time

Every figure here is a CPU or wall time that `benches/loop.py` prints for its own parts (ngspice's children and the Python work of each part), from the runs named below, all on the schematic with no layout extracted.

## Parts of the bench

The bench runs its parts as separate processes, each ngspice run on one thread:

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

The loop part took 27 to 36 minutes of CPU, and 32 to 36 minutes in run F, where ff_cold was the slowest at 2159 s. On a machine with a core for every process the wall time of a corner is close to the CPU time of its loop part, so every corner of run F would pass 30 minutes, ff_cold by about 6 minutes. The specification's two-run form (a behavioural settling run fitted to the corner, and ten reference cycles on transistors started in lock) must therefore serve at every corner. It is not built, and the whole 1.5 us run stays the sign-off bench until it is.

## CI time

A run of `.ci/run` on a clean clone with an empty HOME, on an 8-core machine on 2026-12-21 from 01:25, took 78 minutes. The sign-off of the main configuration took 3511 s for its rows and 928 s for its three faults. The three 1.5 us loop runs (2410 to 2588 s of wall time a corner) set the length of the row part, and the gate bench (about 22 minutes a corner) and the 20 mismatch samples of the quadrature bench ran beside them. The faults run one after another, and the pump fault runs the model bench at three corners, at about five minutes each. That run ended in a failed fault check: with the pump fault the cold start at N = 8 did not lock, and the model bench exited non-zero, so its bandwidth figures were not taken. The bench now reports a cold start that does not lock as a missing lock time and keeps its other figures.
