# hq_prescaler: dynamic-node keeper lock-up at ff_cold

The loop bench at ff_cold (benches/loop.py --corner ff_cold) failed with no fb edge within 40 ns of the preset. The ring and the divider's DTS ran at 500 MHz, but the prescaler's output stayed high after its first edge. The prescaler's own bench had passed at ff_cold because it discarded the first six cycles and started from a different operating point.

Each TSPC flop had a keeper pair on its precharged node (y1, y2) driven from the flop's output (q1b, q2). While the clock is low, y1 is precharged high but q1b still holds the old state, so the NMOS half of the keeper fought the precharge (y1 reached only 1.13 V) and, when the clock rose, kept discharging y1 before the output stage could turn. At ff_cold the keeper won, y1 fell, q1b went back high and the flop repeated the same state every cycle.

The NMOS halves of both keepers on the precharged nodes were removed. A precharged node only floats while it is high and not discharged, so a pull-up keeper is all it needs; the evaluate path holds it low for the rest of the high phase. With this change the same ff_cold deck divided by 10 from the first cycles. The low-frequency runs of the prescaler's results note were made with the old keepers and were not repeated.
