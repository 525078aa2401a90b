# hq_prescaler: dynamic-node keeper lock-up at ff_cold

Source of every figure here: the schematic (no layout extracted): `benches/loop.py` runs, 40 ns start-up runs of the whole core from a scratch folder, and the prescaler bench named below.

The loop bench at ff_cold (benches/loop.py --corner ff_cold) failed with no fb edge within 40 ns of the preset. The ring and the divider's DTS ran at 500 MHz, but the prescaler's output stayed high after its first edge. The prescaler's own bench had passed at ff_cold because it discarded the first six cycles and started from a different operating point.

Each TSPC flop had a keeper pair on its precharged node (y1, y2) driven from the flop's output (q1b, q2). While the clock is low, y1 is precharged high but q1b still holds the old state, so the NMOS half of the keeper fought the precharge (y1 reached only 1.13 V) and, when the clock rose, kept discharging y1 before the output stage could turn. At ff_cold the keeper won, y1 fell, q1b went back high and the flop repeated the same state every cycle.

First fix, dropped: the NMOS halves of both keepers were removed, leaving pull-up keepers fed from q1b and q2. The ff_cold loop deck then divided by 10 from the first cycles, but the whole-core operating point failed at tt and ss_hot (ngspice stopped with "timestep too small" and "trouble with node ref"). Only the keepers had changed, so the pull-up-only keeper was taken as the cause; the solver failure itself was not traced further.

Final fix: each precharged node now has a full keeper fed from the node itself through a minimum inverter (XP1i/XN1i make y1k from y1, and the weak 0.15 um / 0.5 um pair XP1k/XN1k drives y1 from y1k; the same for y2). The keeper then only ever agrees with the node, so it cannot fight the precharge, and the evaluate and precharge devices overdrive it at every corner.

Rerun after the final fix: a 40 ns start-up deck of the whole core from the preset gave fb edges at tt, ss_hot and ff_cold; the prescaler bench described in "hq_prescaler: design and measured range" (divide by 2 and by 3, 40 input cycles, the first six discarded; run from a scratch folder, not committed) counted right at tt (50 MHz, 1 GHz, 2 GHz), ss_hot (50 MHz, 1.1 GHz, 2 GHz) and ff_cold (50 MHz, 1.5 GHz, 3 GHz), with clock-to-output 123 to 131 ps at tt, 169 to 180 ps at ss_hot and 90 to 95 ps at ff_cold. The low-frequency runs of the prescaler's results note were made with the original keepers and were not repeated.
