# hq_gate: duty cycle of the first pin driver

Source of every figure here: the schematic (ngspice runs of the SPICE netlists in circuits/ with the kit's models and estimated wire loads, no layout extracted), made by the bench described in the note "hq_gate: design and measured pulses". That bench was run from a scratch folder and is not committed.

The first gate drove the pin with a NAND2 (PMOS 2u, NMOS 2.6u) and one inverter with an 8u PMOS and a 4u NMOS. In the duty testbench at 600 MHz the duty cycle grew from the gate input to the pin by 1.4 % at tt, 2.0 % at ss_hot and 1.0 % at ff_cold, against the 1 % budget of the gate.

The pin inverter rose much faster than the NAND fell, so the two stages did not cancel each other's skew. With the pin PMOS at 6u the two skews match and the change is 0.12 to 0.31 % at all three corners (a 5u PMOS overshoots to -0.5 to -1.0 %).
