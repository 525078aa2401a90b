# hq_gate: design and measured pulses

Source of every figure here: the schematic (ngspice runs of the SPICE netlists in circuits/ with the kit's models and estimated wire loads, no layout extracted), made by the benches this note describes. Those benches were run from a scratch folder and are not committed.

hq_gate passes or stops whole clock pulses for one phase. The enable d is sampled by two static flops on the gate's own clock, both cleared while clr_b is low. A static latch, open while clk is low and also cleared by clr_b, holds the enable for the gate, and its buffered output en_out is both the gate input and the hand-off to the next phase. Because the latch only changes while clk is low, a NAND2 of clk and en_out cannot cut a pulse, and one inverter (PMOS 6u, NMOS 4u) drives the pin. The NAND and the inverter are sized so that their skews cancel, which keeps the duty cycle from the gate input to the pin within 0.31 %.

The next phase samples en_out 90 degrees later on its own first flop. en_out changes just after this phase's falling edge, so the next phase has three quarters of a period of setup and a quarter period of hold. Each gate delays the enable by the same number of its own cycles, so all four phases pass the same number of pulses and open and close in the order 0, 90, 180, 270.

The flops and the latch are hand-made static transmission-gate cells (62 MOS devices in all, against 90 with kit flops and a kit latch).

| Port | Direction | Meaning |
|---|---|---|
| clk | in | this phase's clock from its converter |
| d | in | enable: gate_en for phase 0, the previous phase's en_out otherwise |
| clr_b | in | asynchronous clear, low at power-up and after the delayed bias enable falls |
| en_out | out | latched enable, to the next phase's d |
| out | out | clock pin, 100 fF plus 10 fF of wire |

## Duty cycle

The clock comes from a 60 ps pulse source through a kit inv_1 and inv_2, with 10 fF of wire. d and clr_b are tied high, en_out drives a kit flop input and 10 fF, and out carries 110 fF. Duty cycles are averaged over the last 14 of 30 cycles at vdd/2.

| Corner | 500 MHz: input / pin (%) | 600 MHz: input / pin (%) | Change at 600 MHz | Delay clk to out (ps) |
|---|---|---|---|---|
| tt | 50.19 / 50.34 | 50.23 / 50.40 | +0.17 % | 147 |
| ss_hot | 50.28 / 50.53 | 50.34 / 50.64 | +0.31 % | 207 |
| ff_cold | 50.10 / 50.20 | 50.13 / 50.24 | +0.12 % | 106 |
| ss_cold (ss, 1.26 V, -40 C) | 50.26 / 50.52 | 50.31 / 50.62 | +0.31 % | 153 |
| ff_hot (ff, 1.14 V, 125 C) | 50.11 / 50.28 | 50.14 / 50.34 | +0.20 % | 135 |

## Four-phase testbench

Four clocks 90 degrees apart come from pulse sources through kit inverters, each with 10 fF. The gates are chained as in hq_phase_gen, with 10 fF on every en net and 110 fF on every pin. clr_b is low until 5 ns, gate_en (through a kit buffer, asynchronous to the clocks) opens at 20.13 ns, closes at 60.71 ns, opens at 90.37 ns and closes at 131.9 ns. clr_b then falls at 181.9 ns (50 ns after the close) and rises at 200 ns, and gate_en opens again at 215.3 ns and closes at 250.6 ns. The run ends at 280 ns.

| Corner | Clock | Pulses per burst, every phase | Shortest high or low phase | Order | Pulses before the first open or while cleared |
|---|---|---|---|---|---|
| tt | 500 MHz | 20, 21, 17 | 49.6 % | 0, 90, 180, 270 | none |
| tt | 600 MHz | 24, 25, 21 | 49.6 % | 0, 90, 180, 270 | none |
| ss_hot | 400 MHz | 16, 17, 14 | 49.6 % | 0, 90, 180, 270 | none |
| ss_hot | 500 MHz | 20, 21, 17 | 49.4 % | 0, 90, 180, 270 | none |
| ss_hot | 600 MHz | 24, 25, 21 | 49.3 % | 0, 90, 180, 270 | none |
| ff_cold | 500 MHz | 20, 21, 17 | 49.8 % | 0, 90, 180, 270 | none |
| ff_cold | 600 MHz | 24, 25, 21 | 49.7 % | 0, 90, 180, 270 | none |
| ff_cold | 700 MHz | 28, 29, 24 | 49.7 % | 0, 90, 180, 270 | none |
| ss_cold | 600 MHz | 24, 25, 21 | 49.4 % | 0, 90, 180, 270 | none |
| ff_hot | 600 MHz | 24, 25, 21 | 49.6 % | 0, 90, 180, 270 | none |

The shortest phase counts every high pulse and every low gap inside a burst, so the first and last pulses are included.

## Synchroniser

At ss_hot and 600 MHz, the data edge on the first flop was bisected against the clock edge down to a fraction of a femtosecond. The balance point sits 113 ps before the clock edge, and the first flop's output settled at most 909 ps after the edge, inside the 1.67 ns before the second flop samples it.

## Not run

Mismatch, clr_b falling while a gate is open (it is meant to fall only after the gates have closed), and the phase generator with its own converters.
