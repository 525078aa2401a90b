# hq_prescaler: dynamic-node keeper lock-up at ff_cold

## What was seen

The loop bench at ff_cold gave no fb edge within 40 ns of the preset. The ring and the divider's converter ran at 500 MHz, but the prescaler's output stayed high after its first edge. The prescaler's own testbench had passed at ff_cold, because it discarded the first cycles and started from another operating point.

## Cause

Each TSPC flop had a keeper pair on its precharged node (y1, y2) driven from the flop's output (q1b, q2). While the clock is low, y1 is precharged high but q1b still holds the old state, so the NMOS half of the keeper fought the precharge and kept discharging y1 when the clock rose, before the output stage could turn. At ff_cold the keeper won, y1 fell, q1b went back high and the flop repeated the same state every cycle.

A first fix removed the NMOS halves of both keepers. The ff_cold loop then divided by 10, but the whole-core operating point failed at tt and ss_hot with "timestep too small", so that fix was dropped. The solver failure was not traced further.

## Fix

Each precharged node now has a full keeper fed from the node itself through a minimum inverter (XP1i and XN1i make y1k from y1, and the weak 0.15 um by 0.5 um pair XP1k and XN1k drives y1 from y1k, and the same for y2). The keeper then always agrees with its node, so it cannot fight the precharge, and the evaluate and precharge devices overdrive it at every corner.

## Check

On the schematic (kit models, estimated wire loads, no layout extracted), run on 2026-12-20, the divider divides by every N from 8 to 12 at ff_cold in both of these:

- the deck `benches/blocks/hq_divider.sp` on a buffered clock, `python3 benches/block.py hq_divider --corner ff_cold --param frequency=F` (see "hq_divider: measured division"),
- the tuning bench at ff_cold, where the ring drives the divider from its operating point, started with the ring kicked and the divider in whatever state the operating point left it (see "tuning: range, band overlap and the divider at the ceiling").
