# Loop deck: time step and the accuracy of its figures

The loop deck runs trapezoidal integration with ngspice's default truncation tolerance, so its step sits at the largest step allowed almost everywhere. The ring's eight phases and the divider put an edge in every 125 ps, and there is no quiet stretch where the step could grow. The largest step therefore sets both the CPU time and the accuracy of the loop's figures.

The settled phase error is the figure most exposed to the step. It is set by the charge balance of the pump, where 1 fC a cycle moves the phase by about 90 ps at I_CP = 11 uA, so a small error in the charge of each 200 ps pulse moves the settled error by tens of ps. The reference spur rests on clk0 edges resolved to a fraction of a ps.

## Runs

The runs below start the loop in lock, so that they are short: the buffered reference rises with the first fb edge, the pump is on, band and V_C are the same for every step, and the run lasts 240 ns. Each is

    python3 benches/loop.py --corner tt --in-lock --stop 240e-9 --preset 3,0.605272 --max-step STEP --no-power --no-model

on the schematic at tt. The figures are taken over the last ten reference cycles, where the loop is still pulling in from the preset, so they are not the settled figures of the loop bench. They show how each figure moves with the step.

RESULTS

A 40 ps step moves the phase error by tens of ps and the spur by more than 10 dB against the 5 ps run, and it changed the sign of the mean phase error in one of these runs. A 20 ps step comes within about 20 ps of the 5 ps run in phase error and within a few dB in spur. The spur of these runs still moves by a few dB between 5 ps and 10 ps, so it is quoted to the nearest dB at best.

## Choice

The loop bench runs with a 20 ps step (MAX_STEP in hq/loop.py), for the first-edge run, the 1.5 us loop run and the power run alike. Its lock error can read up to about 20 ps low and its spur a few dB either way, against limits of 100 ps and -32 dBc. A 10 ps step would take about twice the CPU time of the 20 ps step, which puts the 1.5 us run near 50 minutes a corner. The CPU time of the 20 ps runs is in the pilot and CPU time note.
