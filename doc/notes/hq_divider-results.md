# hq_divider: measured division

hq_divider joins hq_prescaler and hq_counter, with 10 fF of wire on pclk and on mc. It divides the ring clock by N = 8 + S for S = s[2:0] from 0 to 4. The two leaves are described in "hq_prescaler: design" and "hq_counter: design". The divider has 140 MOS devices.

## Testbench

Every figure below comes from the schematic (kit models, estimated wire loads, no layout extracted) through the deck `benches/blocks/hq_divider.sp`, `python3 benches/block.py hq_divider --corner CORNER --param frequency=F`, run on 2026-12-20. The clock comes from a pulse source with edges of 50 ps (or a tenth of the period) through two kit inv_2 cells, with 10 fF of wire. s0 to s2 come from kit inverters. fb carries 10 fF and the clock input of a kit flip-flop, as it would at the detector. The deck runs each N from 8 to 12 in turn, skips the first five fb edges, and then times four fb periods against the clock period. It prints the largest distance of those ratios from N, and the delay from the clock edge to the fb edge while that delay is shorter than one clock period.

## Division

A run passes when every timed fb period of every N lies within 1e-4 of N clock periods. The delay is the range over N at 600 MHz.

| Corner | 50 MHz | 600 MHz | 2.0 GHz | 2.5 GHz | fb delay after the clock edge (ps) |
|---|---|---|---|---|---|
| tt | not run | pass | pass | pass | 326 to 333 |
| ss_hot | pass | pass | pass | N = 9 and 10 off by one clock period | 462 to 471 |
| ff_cold | not run | pass | pass | pass | 235 to 240 |

At a fixed N the fb delay is constant, so the divider adds no pattern jitter. The delay grows with N by a few picoseconds, because the last prescaler cycle before an fb edge divides by 3 only for the larger S.

The ring runs at most 1.11 GHz at tt, 0.90 GHz at ss_hot and 1.36 GHz at ff_cold, at its ceiling on I_X with V_C at vdd (see "hq_vi: ceiling on I_X near the top of V_C"). The tuning bench checks the divider on the ring at that point.

## Not run

Mismatch and a supply ramp. A change of S in mid-run is run by two other decks: once, at steps across one fb period (note "Control logic: where hq_counter takes the modulus in the fractional-N mode"), and every fb period by the accumulator's sequence (note "hq_divider: modulus changed every fb period").
