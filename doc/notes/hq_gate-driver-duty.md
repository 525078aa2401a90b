# hq_gate: pin driver and duty cycle

Source of every figure here: the schematic (kit models, estimated wire loads, no layout extracted), from the sign-off bench `quadrature` (`signoff sim signoff/hadal_quad.toml quadrature --corner tt,ss_hot,ff_cold --samples 0 -j 1`, run on 2026-12-20). The bench runs the deck `benches/blocks/hq_dts.sp` and measures the duty cycle both at the converter outputs and at the 100 fF pins.

The pin is driven by a NAND of the clock and the latched enable, then one inverter. The rising pin edge decides the quadrature spacing, so both stages run at 0.2 um, where the kit's length mismatch and the threshold roll-off that comes with it cost far less than at 0.13 um. The pin inverter (PMOS 12u, NMOS 8u) drives 110 fF at a fanout near 4, and the NAND's clock PMOS (6u) is sized so that the pin falls as fast as it rises. The hold-down pair between opposite phases acts on the converter outputs, so its share of the duty cycle is already in the first column below.

| Corner | Duty at the converter outputs (%) | Duty at the pins (%) | Change |
|---|---|---|---|
| tt | 50.64 | 50.08 | -0.56 |
| ss_hot | 48.37 | 47.66 | -0.71 |
| ff_cold | 51.93 | 51.43 | -0.50 |

The figures are the mean of the four outputs, which agree to within 0.02 % at each corner. The whole path from the ring node to the pin stays inside 50 +/- 3 %, with the least margin (0.66 %) at ss_hot. The converter's output NMOS (1.7u) was chosen to centre the three corners at the pins.

## Since the doubled ring

The pin inverter is now 15 um and 14 um at 0.25 um and the NAND's clock NMOS 7 um, sized over mismatch in the note "hq_dts: quadrature spacing over mismatch" (attempts 13 to 16), where the pin duty cycles at the three corners are given. The sizes above belong to the first ring.
