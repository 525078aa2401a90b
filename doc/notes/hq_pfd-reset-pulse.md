# hq_pfd: reset pulse from kit flops

The reset pulse must stay between 150 and 300 ps at every corner, long enough that a small phase error still turns the pump on (no dead zone) and short enough to keep the pump's off-state charge and the spur small.

## What was seen

The first cut used two sg13g2_dfrbp_1 flops with D tied high and a NOR of Q_N with one inverter to RESET_B, with no added delay. Its reset pulse was already too long at the slow corner, because the flop's reset has to pass four internal stages before Q falls, so no added delay could bring ss_hot under 300 ps. A custom latch that cleared qb through a PMOS and took both outputs from a heavily loaded node was faster, but its pulse still spread by nearly 2 to 1 between ff_cold and ss_hot, and a gate chain with that spread cannot fit the window at every corner. Neither cut is kept in the repository, so their widths are not given here.

## Fix

The latch is cleared on its output node by an NMOS, so the loop from the last edge to the falling output is only the NAND, one inverter and the clear. Most of the pulse comes from an RC of rhigh and a PMOS gate capacitor, which track in opposite directions: rhigh rises at the slow corner, while the gate capacitor's inversion starts earlier when the PMOS threshold is lower.

The deck `benches/blocks/hq_pfd.sp` (schematic, kit models, estimated wire loads, no layout extracted), run on 2026-12-20 with `python3 benches/block.py hq_pfd --corner CORNER`, gives these widths of UP and DN with ref and fb together:

| Corner | UP (ps) | DN (ps) |
|---|---|---|
| tt | 213.2 | 222.6 |
| ss_hot | 271.7 | 284.3 |
| ff_cold | 166.7 | 173.1 |

The spread is 1.7 to 1 and both ends keep at least 5 % inside the window. DN is 6 to 13 ps wider than UP because it also drives the logic's flop.
