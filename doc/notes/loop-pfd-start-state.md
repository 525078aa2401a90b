# Loop bench: PFD start state set the settling at typical

After the prescaler keeper fix, the loop bench at tt gave a lock error of 141 ps and a ratio of 9.99711 after 1.5 us (`benches/loop.py --corner tt`, schematic), where the bench had given 15.3 ps with the original prescaler and with the two PFD latch nodes forced low by an initial condition (`.ic`); that initial condition had been changed to a `.nodeset` while the keeper fix was being debugged. ss_hot (19.6 ps) and ff_cold (31.3 ps) were within the row.

The trace of V_C showed the cause. The deck only steered the PFD's operating point towards cleared latches (a `.nodeset` on the two latch nodes), and the operating point at tt left the up latch set. The pump then ran up from t = 0, the first fb edge only cleared that stale state, and the reference edge 2 ns later was compared against the next fb edge instead, 18 ns away. V_C rose by about 0.2 V before the loop turned, and the phase error then relaxed with a time constant of about 0.3 us, so it was still -99 ps at 1.46 us. At ss_hot the down latch was left set, with the same kind of upset in the other direction, but it settled within the run.

Fix, in the product rather than the deck: hq_pfd has an enable, wired to pump_en, and while it is low both latches are held cleared and disarmed (hq_pfd results note). The loop bench now keeps pump_en low through the operating point and raises it 2 ns before the first fb edge, which the pre-run finds with the pump off. The deck has no initial condition on the PFD any more. This also settles the open finding that the PFD had no clear at power-up.
