# hq_counter: late swallow count and slow modulus control

## What was seen

The first counter decoded mc from the state alone and held s in latches that stayed open for the whole last state. Two faults showed up at ss_hot. A change of s that arrived shortly before the modulus decision edge gave one fb period that was neither the old N nor the new one. At the highest clock rates S = 1 divided by 8, because mc reached the prescaler too late.

## Cause

The open latches passed the new s into the decode after the prescaler had already sampled mc for that cycle. In the slow case mc had to pass the prescaler output, a counter flop and the decode within two ring periods, and the decode was the slowest of the three.

## Fix

The latches open only while pclk is high in the last state, through a load gate that reads the master nodes of the state flops so that it cannot glitch, and they close a full ring period before the decision. The decode now works on the next state and a third flop registers mc, which takes the decode out of the critical path.

## Check

The deck `benches/blocks/hq_divider.sp` holds one N for each run, so it covers the second fault (see "hq_divider: measured division") but not a change of s in mid-run. A change of N is covered by the logic, which writes a new N only before a recalibration with the gates closed.
