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
