# Loop: from behavioural blocks to transistors

The loop was first closed at typical with N = 10 on behavioural stand-ins for every leaf (benches/behavioural/), and the leaves were then replaced by their transistor cells one at a time, in this order: hq_lf, hq_cp, hq_vi, hq_pfd, hq_prescaler with hq_counter, hq_cco with hq_dts, and last hq_gate, which left every leaf on transistors. Each step was one run of `python3 benches/swap.py --corner tt --real CELLS` (the transistor cells of the step, the rest behavioural, no layout extracted), made on 2026-12-20 before commit ba99db7. Each run found the band and V_C for 500 MHz on the converter and ring of that run, started the reference 2 ns late and ran the loop for 1.5 us.

## What the steps showed

The loop stayed locked at every step, with a lock error below 100 ps and a frequency ratio within 10 +/- 0.01 at the end of each run. The pump's own static offset (switch charge and the replica's offset, in the hq_cp results note) showed as a shift of the mean phase error when hq_cp went in, which stayed until the divider went in on transistors.

The per-step figures are not kept. The PFD and divider steps ran on cells that were still being finished, the tuning deck of that time has since been replaced by the converter-and-ring bench of hq.tuning, and the loop deck now runs with a 20 ps time step (loop time step note). `benches/swap.py` still runs any step on today's cells, but it takes the band and V_C from the transistor converter and ring whatever cells it swaps, so a step with a behavioural ring starts with a frequency error.

## Failures of the stepping stone

Two failures of the stepping stone itself were met on the way. The behavioural ring integrated its phase on a capacitor with no DC path, so the operating point of the first tuning deck took over ten minutes. The phase source is now held off at t = 0 with a 1 TOhm leak. The first tuning deck also carried the whole phase generator, which made its eight band points far slower than the ring alone, and it was cut down to one kit inverter on each DTS. Since then the PFD gained an enable on pump_en (hq_pfd results note), and the behavioural stand-in gained the same port.
