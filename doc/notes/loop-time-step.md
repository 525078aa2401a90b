# Loop deck: time step and the accuracy of its figures

The loop deck runs trapezoidal integration with ngspice's default truncation tolerance, so its step sits at the largest step allowed almost everywhere. The ring's eight phases and the divider put an edge in every 125 ps, and there is no quiet stretch where the step could grow. The largest step therefore sets both the CPU time and the accuracy of the loop's figures.

The settled phase error is the figure most exposed to the step. It is set by the charge balance of the pump, where 1 fC a cycle moves the phase by about 90 ps at I_CP = 11 uA, so a small error in the charge of each 200 ps pulse moves the settled error by tens of ps. The reference spur rests on clk0 edges resolved to a fraction of a ps.

## Runs

The runs below start the loop in lock, so that they are short. The buffered reference rises with the first fb edge, the pump is on, band and V_C are the same for every step, and the run lasts 240 ns. You can repeat each of them with

    python3 benches/loop.py --full --corner tt --in-lock --stop 240e-9 --preset 3,0.605272 --max-step STEP --no-power --no-model --folder FOLDER

The runs were made on the schematic at tt on 2026-12-20, the 20 ps and 40 ps runs from 21:31 and the 5 ps and 10 ps runs from 22:20, all on the cells of commit ece5475. The figures are taken over the last ten reference cycles, where the loop is still pulling in from the preset, so they are not the settled figures of the loop bench. They show how each figure moves with the step.

| Largest step | Time points | CPU of the run | Largest phase error (ps) | Mean phase error (ps) | Ratio | Spur (dBc) |
|---|---|---|---|---|---|---|
| 5 ps | 48152 | 868 s | 8.6 | 0.6 | 10.00074 | -59.5 |
| 10 ps | 24153 | 481 s | 12.1 | 5.5 | 10.00062 | -58.3 |
| 20 ps | 12640 | 315 s | 29.5 | 24.1 | 10.00012 | -54.8 |
| 40 ps | 8604 | 249 s | 85.7 | 75.0 | 9.99843 | -49.4 |

The phase error grows steadily with the step. A 20 ps step reads the largest phase error about 21 ps above the 5 ps run and the spur about 5 dB above it. A 40 ps step reads the phase error 77 ps high and the spur 10 dB high. The 10 ps run comes within 4 ps and 1.2 dB of the 5 ps run.

The same four runs made from 19:12 on the cells before the converter and DTS changes put the largest phase error of the 20 ps run 21 ps below the 5 ps run (21.1 against 42.6 ps). You should therefore read the step's error on the phase error as about 20 ps either way, and not rely on its sign.

## Choice

The loop bench runs with a 20 ps step (MAX_STEP in hq/loop.py), for the first-edge run, the 1.5 us loop run and the power run alike. Its lock error can read about 20 ps off and its spur about 5 dB off, against limits of 100 ps and -32 dBc. A 10 ps step would take about 1.5 times the CPU time of the 20 ps step, which puts the 1.5 us run at 45 to 50 minutes of CPU a corner. The CPU time of the 20 ps runs is in the pilot and CPU time note.
