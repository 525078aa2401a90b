# hq_divider: measured division

Source of every figure here: the schematic (ngspice runs of the SPICE netlists in circuits/ with the kit's models and estimated wire loads, no layout extracted), made by the bench described under Testbench below. That bench was run from a scratch folder and is not committed.

hq_divider joins hq_prescaler and hq_counter, with 10 fF of wire on pclk and on mc. It divides the ring clock by N = 8 + S for S = s[2:0] from 0 to 4. The two leaves are described in "hq_prescaler: design and measured range" and "hq_counter: design". The divider has 140 MOS devices.

## Testbench

The clock comes from a pulse source with 50 ps edges (or a tenth of the period) through two kit inv_2 cells, with 10 fF of wire. s0 to s2 come from kit inverters. fb carries 10 fF and a kit flop clock input, as it would at the detector. The bench steps S through 0, 1, 2, 3, 4, 0, five or six fb periods each, with each change placed at a different point of the cycle. It counts clock edges between every pair of fb rising edges. A period passes if it shows the N in force at its start. If S changed less than five clock periods plus 1 ns before that start, the previous N is also accepted, because the new code must wait for the next load.

## Division at the operating frequencies

| Corner | 400 MHz | 600 MHz | 1000 MHz | Highest ring frequency for the corner | fb delay after the clock edge (ps) |
|---|---|---|---|---|---|
| tt | pass | pass | pass | 2.2 GHz pass, 2.5 GHz fails | 417 to 452 |
| ss_hot | pass | pass | pass | 1.1 GHz pass, 2.0 GHz pass, 2.2 GHz fails | 536 to 568 |
| ff_cold | pass | pass | pass | 1.5 GHz pass, 2.0 GHz pass, 2.2 GHz fails | 311 to 377 |

Every passing run shows N = 8, 9, 10, 11 and 12. At a fixed N the fb delay is constant to 0.1 ps, so the divider adds no pattern jitter. The delay depends on N by up to 38 ps (at ff_cold), because the last prescaler cycle before an fb edge is a divide by 3 only for S = 4. At ss_hot and ff_hot the divider also passes at 50 MHz.

At 2.2 GHz, ff_cold shows one period of N = 11 where S changed from 4 to 0, and at 2.4 GHz the prescaler divides by 4. The prescaler reaches 2.5 GHz (ss_hot) to 4.0 GHz (ff_cold) with a 10 fF load, but the counter and its wire slow its output node, so the divider's own limit is about 2.0 GHz.

## Changes of N

A second run changes S 15 times (4, 0, 3, 1, 4, 2, 0, 4, 1, 3, 0, 2, 4, 0, 1, 4) two or three fb periods apart. It passed at tt 600 MHz, ss_hot 400 and 1100 MHz and ff_cold 1500 MHz. Every period showed either the old or the new N, never a value in between.

## Not run

Mismatch, a supply ramp, and the divider driven from its own converter on the ring.
