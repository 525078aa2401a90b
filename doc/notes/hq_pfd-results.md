# hq_pfd: design and measured pulses

Source of every figure here: the schematic (ngspice runs of the SPICE netlists in circuits/ with the kit's models and estimated wire loads, no layout extracted), made by the bench described under Testbench below. That bench was run from a scratch folder and is not committed.

hq_pfd holds two edge-set latches and a delayed reset. Each latch is armed while its clock is low and sets on the rising edge (an NMOS pair on qb, ratioed against a small latch PMOS). The reset clears the latch output node qi directly with a 3u NMOS and disarms the latch, so the output falls one gate after the reset rises. The reset is NAND(upi, dni) through a delay of rhigh (w=0.5u, l=0.8u) into a PMOS gate capacitor (w=1u, l=0.85u), then one inverter. Each output has its own three-inverter buffer, so the 20 fF of pump input and wire do not slow the reset loop. All internal nodes are static (latch or keeper), so a 20 ns reference period at 125 C holds its state.

While en is low, each latch is held cleared and disarmed by two small NMOS of its own (a static clear on qi and a disarm on arm, from clr = NOT en), so enabling the pump starts the PFD from a clean state whatever the operating point left in the latches. The reset loop gains only the drain capacitance of those devices, and its pulse widths moved by under 2 ps.

The cell has 49 MOS devices (one of them the gate capacitor) and one rhigh resistor.

| Port | Direction | Meaning |
|---|---|---|
| ref | in | reference, rising edges compared |
| fb | in | divider output, rising edges compared |
| en | in | pump_en; low holds both latches cleared and disarmed |
| up | out | high from a ref edge until the reset, to the pump and 20 fF |
| dn | out | high from an fb edge until the reset, to the pump and the logic |

## Testbench

ref and fb come from 100 ps sources through kit buffers, each with 10 fF of wire and one kit flop clock as extra load. up and dn each carry 20 fF, and dn also drives a kit flop data input. The bench runs four 50 MHz cycles with trap integration and a 2 ps step and averages the last three pulses. Widths are taken at vdd/2.

## Pulse widths

"Lead" is the time by which ref leads fb. The reset pulse is the width of both outputs at zero lead.

| Corner | Lead 0: up / dn (ps) | +50 ps: up / dn | -50 ps: up / dn | +1 ns: up / dn | -1 ns: up / dn |
|---|---|---|---|---|---|
| tt | 213.8 / 213.6 | 259.1 / 203.4 | 204.3 / 257.6 | 1220.2 / 210.2 | 202.2 / 1206.7 |
| ss_hot | 272.5 / 272.2 | 315.7 / 257.8 | 259.2 / 314.9 | 1282.7 / 267.2 | 254.6 / 1263.7 |
| ff_cold | 167.2 / 167.1 | 214.7 / 160.3 | 160.2 / 212.1 | 1171.6 / 165.0 | 159.3 / 1161.5 |
| ss_cold (ss, 1.26 V, -40 C) | 242.4 / 243.1 | 287.4 / 233.8 | 234.5 / 287.2 | 1250.4 / 241.3 | 232.6 / 1236.5 |
| ff_hot (ff, 1.14 V, 125 C) | 185.0 / 184.1 | 230.5 / 172.9 | 173.1 / 227.8 | 1189.8 / 179.2 | 171.1 / 1176.8 |

The table is from the cell with the clear, with en tied high (the cell before the clear gave widths within 2 ps of these). The shortest pulse anywhere is 159.3 ps (ff_cold) and the longest reset pulse is 272.5 ps (ss_hot), so both ends of the 150 to 300 ps window keep about 10 % of margin. A 50 ps lead gives 54 to 58 ps of width difference at every corner, so there is no dead zone. The lagging output is up to 17 ps narrower than at zero lead, because the NAND switches faster when one input has settled before the other arrives.

## Clear

With en low from the start and released at 12 ns, while ref and fb were both high (ref leading or lagging by 1 ns), neither output rose before the next reference edge at 25 ns, at tt, ss_hot and ff_cold; every later pulse had the widths of the table. With en held low for the whole 80 ns run, neither output rose at all. The clear was not run at ss_cold or ff_hot.

## Frequency detection

With ref at 50 MHz and fb at 40 MHz, up is high 51.8 % of the time at ss_hot and 51.4 % at ff_cold while dn is high about 1 %. With fb at 62.5 MHz the roles swap (dn 47.4 % and 47.0 %). The detector therefore steers the right way for a frequency error in both directions.

## Not run

Mismatch and a supply ramp. The frequency-detection runs were made before the clear was added and were not repeated. The pump's response to a 160 ps pulse is the pump's own bench.
