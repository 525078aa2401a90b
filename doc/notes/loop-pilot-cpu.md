# Loop deck: pilot and CPU time

Source of every figure here: ngspice's rusage of `benches/loop.py` runs on the schematic (no layout extracted), and the CI run named at the end.

Before the first full loop run, 100 ns of the whole deck (every leaf on transistors, 656 MOSFETs, 2469 circuit equations) was timed at tt with `make pilot` (benches/loop.py --pilot) on this machine with little other load. ngspice's rusage reported 3337 time points (2815 accepted, 522 rejected), 13779 Newton iterations and 89 s of analysis time, of which 79 s was device evaluation. That is about 5 iterations per accepted point and about 32 us of CPU per MOSFET and accepted point, near three times the 12 us per transistor and point measured on a bare ring, because the deck's digital edges need more iterations.

The run uses a maximum step of 40 ps (50 steps per 2 ns output cycle). An earlier pilot with 20 ps gave 5064 points and about the same CPU time, with fewer iterations per point.

The first full 1.5 us run at tt took 42803 accepted points, 212165 iterations and 1280 s of CPU, plus about 60 s for the tuning runs and 25 s for the run that finds the first fb edge.

## Current cells

With the prescaler's keeper fix and the PFD's clear (666 MOSFETs, 2502 circuit equations), the pilot at tt (`benches/loop.py --corner tt --pilot`, 2026-12-20) gave 3312 time points (2811 accepted, 501 rejected) and 100 s of CPU; two later pilots of the same deck gave the same 3312 points and 85 s and 66 s, so the CPU time moves by about a third with the other load on the machine. The full 1.5 us runs of `benches/loop.py` on the same day, three corners side by side on this 8-core machine, took:

| Corner | Accepted points | Rejected points | Newton iterations | CPU of the loop run |
|---|---|---|---|---|
| tt | 42776 | 8310 | 214526 | 1138 s |
| ss_hot | 39117 | 2294 | 168803 | 881 s |
| ff_cold | 48704 | 11546 | 255240 | 1315 s |

The tuning runs and the first-edge run add one to two minutes at each corner. The slowest corner takes about 24 minutes, under the 30 minutes above which the two-run form would stand in, so the loop bench runs the whole transistor deck at every corner. The two-run form is not built, and stays on the pending list.

`bash .ci/run` on a clean clone of the commit that carries these cells (empty HOME, 2026-12-20) took 25 minutes in all: `signoff run` ran the loop bench at the three corners side by side, gave the same figures as the runs above to the last printed digit, and ended SIGNOFF OPEN with 4 of 23 spec items passed and the rest on the pending list.
