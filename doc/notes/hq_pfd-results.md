# hq_pfd: design and measured pulses

hq_pfd holds two edge-set latches and a delayed reset. Each latch is armed while its clock is low and sets on the rising edge (an NMOS pair on qb, ratioed against a small latch PMOS). The reset clears the latch output node qi directly with a 3u NMOS and disarms the latch, so the output falls one gate after the reset rises. The reset is NAND(upi, dni) through a delay of rhigh (w=0.5u, l=0.8u) into a PMOS gate capacitor (w=1u, l=0.85u), then one inverter. Each output has its own three-inverter buffer, so the load of the pump and the logic does not slow the reset loop. All internal nodes are static (latch or keeper), so a 20 ns reference period at 125 C holds its state.

While en is low, each latch is held cleared and disarmed by two small NMOS of its own (a static clear on qi and a disarm on arm, from clr = NOT en), so enabling the pump starts the PFD from a clean state whatever the operating point left in the latches. The cell has 49 MOS devices (one of them the gate capacitor) and one rhigh resistor.

| Port | Direction | Meaning |
|---|---|---|
| ref | in | reference, rising edges compared |
| fb | in | divider output, rising edges compared |
| en | in | pump_en; low holds both latches cleared and disarmed |
| up | out | high from a ref edge until the reset, to the pump |
| dn | out | high from an fb edge until the reset, to the pump and the logic |

## Testbench

Every figure below comes from the schematic (kit models, estimated wire loads, no layout extracted) through the deck `benches/blocks/hq_pfd.sp`, run on 2026-12-20 with `python3 benches/block.py hq_pfd --corner CORNER` at each corner. ref and fb come from sources with 100 ps edges through kit buffers, and each also clocks a kit flop, as the logic does. up and dn drive hq_cp with its converter (band 3, V_C held at V_mid), and dn also drives the D input of a kit flop. Every net between blocks carries 10 fF. en rises at 2 ns, before the first edges at 5 ns, so the latches start cleared. Widths are taken at vdd/2 and averaged over pulses 2 to 4 of four 50 MHz cycles (trap integration, 20 ps largest step).

## Pulse widths

"Lead" is the time by which ref leads fb. The reset pulse is the width of both outputs at zero lead.

| Corner | Lead 0: up / dn (ps) | +50 ps: up / dn | -50 ps: up / dn | +1 ns: up / dn | -1 ns: up / dn |
|---|---|---|---|---|---|
| tt | 213.2 / 222.6 | 253.0 / 207.3 | 206.6 / 267.9 | 1214.0 / 213.8 | 205.2 / 1217.0 |
| ss_hot | 271.7 / 284.3 | 307.4 / 264.4 | 262.8 / 328.7 | 1273.9 / 272.3 | 259.4 / 1277.0 |
| ff_cold | 166.7 / 173.1 | 210.7 / 163.4 | 162.4 / 219.6 | 1167.6 / 167.7 | 161.8 / 1169.4 |

The shortest pulse anywhere is 161.8 ps (ff_cold) and the longest reset pulse is 284.3 ps (ss_hot), so both ends of the 150 to 300 ps window keep some margin, 7.9 % at the short end and 5.2 % at the long end. A 50 ps lead either way gives 43 to 66 ps of width difference at every corner, so there is no dead zone. The lagging output is up to 20 ps narrower than at zero lead, because the NAND switches faster when one input has settled before the other arrives. DN is wider than UP at zero lead because it also drives the logic's flop.

## Frequency detection

With ref at 50 MHz and fb at 40 MHz, up is high for 50.7 % of a 200 ns run at tt, 50.9 % at ss_hot and 50.5 % at ff_cold, while dn is high for 0.7 to 1.1 %. With fb at 62.5 MHz the roles swap (dn 46.9, 47.1 and 46.7 %, up 0.8 to 1.3 %). The detector therefore steers the right way for a frequency error in both directions.

## Clear

With en low from the start and released at 12 ns, while ref and fb were both high (ref leading or lagging by 1 ns), neither output rose above 0.51 mV before the next edge at 24 ns or later, at every corner. The first UP then rose 0.29 to 0.50 ns after the reference edge at 25 ns, and the first DN after the next fb edge. With en held low for the whole 80 ns run, neither output rose above 0.45 mV.

## Not run

Mismatch, the crossed corners and a supply ramp. The pump's response to a 160 ps pulse is the pump's own bench.
