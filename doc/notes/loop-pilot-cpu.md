# Loop deck: pilot and CPU time

Before the first full loop run, 100 ns of the whole deck (every leaf on transistors, 656 MOSFETs, 2469 circuit equations) was timed at tt with `make pilot` (benches/loop.py --pilot) on this machine with little other load. ngspice's rusage reported 3337 time points (2815 accepted, 522 rejected), 13779 Newton iterations and 89 s of analysis time, of which 79 s was device evaluation. That is about 5 iterations per accepted point and about 32 us of CPU per MOSFET and accepted point, near three times the 12 us per transistor and point measured on a bare ring, because the deck's digital edges need more iterations.

The run uses a maximum step of 40 ps (50 steps per 2 ns output cycle). An earlier pilot with 20 ps gave 5064 points and about the same CPU time, with fewer iterations per point.

The full 1.5 us run at tt (benches/loop.py, all leaves on transistors) then took 42803 accepted points, 212165 iterations and 1280 s of CPU, plus about 60 s for the tuning runs and 25 s for the run that finds the first fb edge. The typical corner therefore takes about 23 minutes, under the 30 minutes above which the two-run form would stand in, so the loop bench runs the whole transistor deck at every corner.
