# hq_counter: late swallow count and slow modulus control

Source of every figure here: the schematic (ngspice runs of the SPICE netlists in circuits/ with the kit's models and estimated wire loads, no layout extracted), made by the bench described in the note "hq_counter: design". That bench was run from a scratch folder and is not committed.

The first counter decoded mc combinationally from the state and held s in latches open for the whole last state. Two faults showed up in the divider bench.

At ss_hot and 1.3 GHz, a change of s from 4 to 0 arrived 0.23 ns before the modulus decision edge, while the latches were still open. The decode settled after the prescaler had sampled mc, but the latches kept the new value, so one fb period had N = 9, neither the old 12 nor the new 8. The latches now open only while pclk is high in the last state, using the master nodes of the state flops so the gate cannot glitch, and they close a full ring period before the decision.

At ss_hot and 1.6 GHz, S = 1 gave N = 8. From the decision edge, mc took 980 ps at 1.1 GHz (prescaler output 257 ps, counter flop 280 ps, decode 340 ps), which leaves too little of the two-period window above 1.4 GHz. The decode now works on the next state and a flop registers mc, which takes the decode out of that path. The divider now works to 2.0 GHz at ss_hot.
