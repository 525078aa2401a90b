# Loop bench: pilot and CPU time

Source of every figure here: the CPU times that `benches/loop.py` prints for its own parts (ngspice's children and the Python work of each part), from the runs named below, all on the schematic (no layout extracted).

## Parts of the bench

The bench runs its parts as separate processes, each ngspice run on one thread:

| Part | What it runs | Corners |
|---|---|---|
| loop | tuning for 500 MHz (hq.tuning, two ngspice runs at once), a 40 ns run that finds the first fb edge, then the whole core for 1.5 us at N = 10 | every corner |
| fit | hq.fit.fit: ring runs, pump, filter, PFD and converter decks (two ngspice runs at once) | every corner |
| power | tuning for 600 MHz, the first-edge run, then the whole core for 0.5 us at N = 12 | tt |

The model comparison then runs in Python in well under a second. The slowest part sets the wall time of a corner, and that is the loop part at every corner.

## Pilot

`make pilot` (`benches/loop.py --pilot`) tunes for 500 MHz and times 100 ns of the whole deck from the 2 ns step. With the 20 ps step, on 2026-12-20 from 21:12 on the cells of run L2 of the loop figures note, the pilots gave:

| Corner | Time points | CPU of the 100 ns run |
|---|---|---|
| tt | 5255 | 134 s |
| ss_hot | 5076 | 102 s |
| ff_cold | 5510 | 119 s |

A 1.5 us run takes about 15 times as many points, because the pilot's first 15 ns run with the pump off and few events. The first pilot, with a 40 ps step on the cells of commit 61f4b45, gave about 2800 accepted points and 66 to 100 s of CPU, and a whole 1.5 us run then took 881 to 1315 s of CPU across the three corners.

## Sign-off run of 2026-12-20

`signoff sim signoff/hadal_quad.toml loop --corner tt,ss_hot,ff_cold -j 3` ran the three corners side by side from 19:34, on a machine whose other load kept 5 to 10 more ngspice runs going, so the wall times are longer than CPU times would give on an idle machine.

| Corner | Loop run time points | Loop run CPU | Loop part CPU | Loop part wall | Fit CPU | Fit wall | Power CPU | Power wall |
|---|---|---|---|---|---|---|---|---|
| tt | 79108 | 1905 s | 2119 s | 3286 s | not finished | | 920 s | 1921 s |
| ss_hot | 75910 | 1815 s | 2030 s | 3181 s | 915 s | 1577 s | | |
| ff_cold | 84316 | 2049 s | 2281 s | 3441 s | 707 s | 1119 s | | |

At tt the fit's pump deck was still running after 44 minutes of CPU, where the same deck took 80 s in the `make compare` run an hour later, so it was stopped and the tt run gave no model figure. Its other figures are in the loop figures note.

## Against the 30 minute limit

The loop part needs 34 to 38 minutes of CPU at every corner with the 20 ps step, so no corner stays under 30 minutes even on an idle machine. The specification's two-run form (a behavioural settling run fitted to the corner, and ten reference cycles on transistors started in lock) must therefore serve at every corner. It is not built, and the whole 1.5 us run stays the sign-off bench until it is.
