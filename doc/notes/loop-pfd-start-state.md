# Loop bench: PFD start state set the settling at typical

The loop bench (`benches/loop.py --corner tt`, schematic) once gave a lock error above the 100 ps limit at tt after 1.5 us, with the frequency ratio outside 9.99 to 10.01, while ss_hot and ff_cold settled. The runs that showed it were made on 2026-12-20 with the cells of commit fadd7ee (the prescaler keeper fix) and a working copy of the deck whose PFD initial condition had been turned into a `.nodeset`. That deck was never committed, so its figures are not kept here.

## Cause

The deck only steered the PFD's operating point towards cleared latches, and the operating point at tt left the up latch set. The pump then ran up from t = 0, the first fb edge only cleared that stale state, and the reference edge 2 ns later was compared against the next fb edge, 18 ns away. V_C rose by about 0.2 V before the loop turned, and the phase error then relaxed too slowly to settle within the run. At ss_hot the down latch was left set, which upset the start the other way but settled within the run.

## Fix

The fix is in the product rather than the deck. hq_pfd has an enable, wired to pump_en, and while it is low both latches are held cleared and disarmed (hq_pfd results note). The loop bench keeps pump_en low through the operating point and raises it 2 ns before the first fb edge, which a 40 ns run with the pump off finds first. The deck has no initial condition on the PFD. This also settles the finding that the PFD had no clear at power-up.

With the fix, `python3 benches/loop.py --corner CORNER` on the cells of commit 61f4b45 (2026-12-20, 40 ps time step) locked at all three corners, with the figures in the results table of the README at that commit. The bench now runs with a 20 ps step, and its present figures are in the loop figures note.
