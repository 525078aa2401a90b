# hq_prescaler: design

hq_prescaler is two true single-phase clock (TSPC) flops on the ring clock. The first flop's input stage is a clocked NAND of q1b and m, where m = NAND(q2, mc), so the state runs (q1, q2) = 10, 01, 00 with mc high and 10, 01 with mc low. The modulus is decided at the clock edge that ends state 01. The output is the inverse of q2, so pclk rises at that same edge. q2 never stays high across an edge, so the 9-transistor output stage cannot glitch on it.

Every flop has a weak (L = 0.5u) keeper on its precharged node and on its output, so no node floats for a whole clock phase. The cell has 40 MOS devices, including the keepers described in "hq_prescaler: dynamic-node keeper lock-up at ff_cold".

| Port | Direction | Meaning |
|---|---|---|
| clk | in | ring clock from a converter, full swing |
| mc | in | 1 divides by 3, 0 divides by 2 |
| out | out | pclk, rising at the modulus decision edge |

The clock input is about 7u of gate width (roughly 9 fF), so the converter that drives it must be sized for that load plus its wire.

## Measured range

The prescaler is measured inside the divider, with the counter as its real load, through the deck `benches/blocks/hq_divider.sp` (see "hq_divider: measured division"). A divider that gives every N from 8 to 12 shows that the prescaler divided by 2 and by 3 on the right cycles. The divider's limit is therefore also the prescaler's limit in this design, and it lies above the ring's ceiling at every corner.

The keepers matter at low clock rates, where a floating node would lose its state within a long clock phase. On a buffered clock the divider passes at 50 MHz at ss_hot, the hot corner where leakage is worst (see "hq_divider: measured division").

## The ring's floor

The prescaler must also divide at the ring's lowest frequency. With the ring driving the divider through its converter in the deck `benches/blocks/hq_cco.sp`, the divider clock stops at low I_X, although the ring runs. At ss_hot with band 0 and V_C = 0 the ring runs at 28.1 MHz and `hq.tuning.divide_check` saw no fb edge in 2.7 us (65 counts of error at N = 12). At ff_cold with band 0 the divider clock does not toggle at V_C = 0.1 V (ring at 113 MHz) and does at 0.2 V. In both cases the deck's own timing of divclk finds no edge, so the converter in hq_phase_gen, whose tail current now follows I_X, stops before the divider. These runs were made on 2026-12-20 on the schematic, with `python3 benches/block.py hq_cco --corner CORNER --param band=0 --param vc=V` and long settle and window parameters.

## Not run

Mismatch, a supply ramp, and a buffered clock at the floor frequency of the ring (about 28 MHz at ss_hot).
