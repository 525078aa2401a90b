# Loop: from behavioural blocks to transistors

Source of every figure here: `benches/swap.py` runs at tt. Each row names the cells that were transistor schematics; the others were behavioural stand-ins from benches/behavioural/. No layout was extracted.

The loop was first closed at typical with N = 10 on behavioural stand-ins for every leaf (benches/behavioural/, run by benches/swap.py), and the leaves were then replaced by their transistor cells one at a time. Each row below is one run of benches/swap.py at tt: the band and V_C for 500 MHz were found on the converter and ring of that run, the reference started 2 ns late, and the loop ran for 1.5 us. Lock error is the largest |fb - ref| over the last ten reference cycles, as the loop bench prints it.

| Transistor cells in the run | Lock error (ps) | Mean error (ps) | Ratio |
|---|---|---|---|
| none | 24.3 | 17.8 | 10.0017 |
| hq_lf | 24.9 | 16.6 | 10.0007 |
| + hq_cp | 50.0 | 37.8 | 10.0016 |
| + hq_vi | 47.5 | 34.1 | 10.0012 |
| + hq_pfd (an earlier cut) | 50.7 | 41.8 | 10.0012 |
| + hq_prescaler, hq_counter | 16.0 | -5.4 | 10.0002 |
| + hq_cco, hq_dts | 24.0 | -12.4 | 10.0003 |
| + hq_gate (benches/loop.py, every leaf on transistors) | 15.3 | -9.9 | 10.0007 |

The loop stayed locked at every step. The pump's own static offset (about 1 fC a cycle from switch charge and the replica's offset, in the hq_cp results note) shows as the jump in mean error when hq_cp went in. The PFD and divider rows were run on cells that were still being finished, and the ring row used the final hq_cco and hq_dts with a behavioural gate.

Two failures of the stepping stone itself were met on the way. The behavioural ring integrated its phase on a capacitor with no DC path, so the operating point of the first tuning deck took over ten minutes; the phase source is now held off at t = 0 with a 1 TOhm leak. The first tuning deck also carried the whole phase generator, so its eight band points took 727 s of CPU; it now loads each DTS with a kit inverter in place of its gate or prescaler, and the same points take about 60 s.

Since these runs the PFD gained an enable on pump_en (hq_pfd results note), and the behavioural stand-in gained the same port; the stepping-stone steps were not run again with it.
