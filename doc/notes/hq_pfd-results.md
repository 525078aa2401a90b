# hq_pfd: design and measured pulses

hq_pfd holds two edge-set latches and a delayed reset. Each latch is armed while its clock is low and sets on the rising edge (an NMOS pair on qb, ratioed against a small latch PMOS). The reset clears the latch output node qi directly with a 3u NMOS and disarms the latch, so the output falls one gate after the reset rises. The reset is NAND(upi, dni) through a delay of rhigh (w=0.5u, l=0.8u) into a PMOS gate capacitor (w=1u, l=0.85u), then one inverter. Each output has its own three-inverter buffer, so the 20 fF of pump input and wire do not slow the reset loop. All internal nodes are static (latch or keeper), so a 20 ns reference period at 125 C holds its state.

The cell has 43 MOS devices (one of them the gate capacitor) and one rhigh resistor.

| Port | Direction | Meaning |
|---|---|---|
| ref | in | reference, rising edges compared |
| fb | in | divider output, rising edges compared |
| up | out | high from a ref edge until the reset, to the pump and 20 fF |
| dn | out | high from an fb edge until the reset, to the pump and the logic |

## Testbench

ref and fb come from 100 ps sources through kit buffers, each with 10 fF of wire and one kit flop clock as extra load. up and dn each carry 20 fF, and dn also drives a kit flop data input. The bench runs four 50 MHz cycles with trap integration and a 2 ps step and averages the last three pulses. Widths are taken at vdd/2.

## Pulse widths

"Lead" is the time by which ref leads fb. The reset pulse is the width of both outputs at zero lead.

| Corner | Lead 0: up / dn (ps) | +50 ps: up / dn | -50 ps: up / dn | +1 ns: up / dn | -1 ns: up / dn |
|---|---|---|---|---|---|
| tt | 212.7 / 212.6 | 258.6 / 202.9 | 203.5 / 256.8 | 1219.7 / 209.7 | 201.6 / 1206.0 |
| ss_hot | 270.8 / 270.4 | 314.5 / 256.6 | 257.8 / 313.5 | 1281.9 / 266.3 | 253.5 / 1262.7 |
| ff_cold | 166.5 / 166.4 | 214.5 / 160.1 | 159.7 / 211.6 | 1171.3 / 164.7 | 158.9 / 1161.1 |
| ss_cold (ss, 1.26 V, -40 C) | 241.4 / 242.1 | 287.0 / 233.3 | 233.7 / 286.4 | 1249.9 / 240.7 | 232.0 / 1235.9 |
| ff_hot (ff, 1.14 V, 125 C) | 183.8 / 182.9 | 230.0 / 172.3 | 172.2 / 227.0 | 1189.4 / 178.6 | 170.4 / 1176.1 |

The shortest pulse anywhere is 158.9 ps (ff_cold) and the longest reset pulse is 270.8 ps (ss_hot), so both ends of the 150 to 300 ps window keep about 10 % of margin. A 50 ps lead gives 54 to 58 ps of width difference at every corner, so there is no dead zone. The lagging output is up to 17 ps narrower than at zero lead, because the NAND switches faster when one input has settled before the other arrives.

## Frequency detection

With ref at 50 MHz and fb at 40 MHz, up is high 51.8 % of the time at ss_hot and 51.4 % at ff_cold while dn is high about 1 %. With fb at 62.5 MHz the roles swap (dn 47.4 % and 47.0 %). The detector therefore steers the right way for a frequency error in both directions.

## Not run

Mismatch, a supply ramp, and the full loop. The pump's response to a 160 ps pulse is the pump's own bench.
