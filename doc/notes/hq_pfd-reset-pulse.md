# hq_pfd: reset pulse from kit flops

Source of every figure here: the schematic (ngspice runs of the SPICE netlists in circuits/ with the kit's models and estimated wire loads, no layout extracted), made by the bench described in the note "hq_pfd: design and measured pulses". That bench was run from a scratch folder and is not committed.

The first cut used two sg13g2_dfrbp_1 flops with D tied high and a NOR of Q_N with one inverter to RESET_B, with no added delay. Its reset pulse was already 253 ps at ff_cold, 353 ps at tt and 500 ps at ss_hot, because the flop's reset has to pass four internal stages before Q falls. No added delay could bring ss_hot under 300 ps.

A custom latch that cleared qb through a PMOS and took both outputs from a heavily loaded node gave 176 ps at ff_cold and 342 ps at ss_hot without any added delay, which is still a 1.95 to 1 spread. A gate chain alone cannot fit the 150 to 300 ps window at all corners with that spread.

The fix has two parts. The latch is cleared on its output node by an NMOS, so the loop from the last edge to the falling output is only NAND, one inverter and the clear (84 ps at ff_cold, 155 ps at ss_hot). Most of the pulse then comes from an RC of rhigh and a PMOS gate capacitor. rhigh moves by 13 % between ss_hot and ff_cold, and the gate capacitor works against the transistors, because its inversion starts earlier when the PMOS threshold is lower. The final cell gives 166 ps at ff_cold and 271 ps at ss_hot.
