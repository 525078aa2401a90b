# hq_prescaler: design and measured range

Source of every figure here: the schematic (ngspice runs of the SPICE netlists in circuits/ with the kit's models and estimated wire loads, no layout extracted), made by the bench described under Testbench below. That bench was run from a scratch folder and is not committed.

hq_prescaler is two true single-phase clock (TSPC) flops on the ring clock. The first flop's input stage is a clocked NAND of q1b and m, where m = NAND(q2, mc), so the state runs (q1, q2) = 10, 01, 00 with mc high and 10, 01 with mc low. The modulus is decided at the clock edge that ends state 01. The output is the inverse of q2, so pclk rises at that same edge. q2 never stays high across an edge, so the 9-transistor output stage cannot glitch on it.

Every flop has a weak (L = 0.5u) keeper on its precharged node and on its output, so no node floats for a whole clock phase. The cell has 36 MOS devices (40 since the keeper fix in "hq_prescaler: dynamic-node keeper lock-up at ff_cold", whose clock-to-output delays supersede the ones below).

| Port | Direction | Meaning |
|---|---|---|
| clk | in | ring clock from a converter, full swing |
| mc | in | 1 divides by 3, 0 divides by 2 |
| out | out | pclk, rising at the modulus decision edge |

The clock input is about 7u of gate width (roughly 9 fF), so the converter that drives it must be sized for that load plus its wire.

## Testbench

The clock comes from a pulse source with edges of 50 ps (or a tenth of the period) through two kit inv_2 cells. mc comes from a kit inverter. out carries 10 fF and three kit flop clock inputs. The bench runs 22 to 40 clock cycles with trap integration and 100 points a cycle and counts clock edges between every pair of output edges after the sixth cycle. A run passes only if every count equals the modulus.

## Range

| Corner | Lowest tested, both moduli | Highest passing, both moduli | First failure |
|---|---|---|---|
| tt | 50 MHz | 3.0 GHz | 3.5 GHz, divide by 3 |
| ss_hot | 20 MHz | 2.5 GHz | 2.8 GHz, divide by 3 |
| ff_cold | 20 MHz | 4.0 GHz | 5.0 GHz, divide by 3 |
| ff_hot (ff, 1.14 V, 125 C) | 20 MHz | 2.5 GHz (highest tested) | none seen |

The delay from the clock edge to the rising output is 175 to 183 ps at tt, 224 to 233 ps at ss_hot and 133 to 144 ps at ff_cold. With the counter as its load the highest passing frequency is lower, as given in "hq_divider: measured division".

## Leakage

A copy without the keepers also divided correctly at 50 MHz and 100 MHz at tt, ss_hot and ff_hot, because the floating nodes leak in both directions. At 2 MHz (250 ns phases) that copy lost state and its output toggled on every clock, while the cell with keepers still divided by 3. The keepers cost 10 devices. The copy without them was not run at high frequency.

## Not run

Mismatch and a supply ramp. The ring's own highest frequency comes from the tuning bench, and it must stay below the divider's limit at each corner.
