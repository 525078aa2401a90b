# hq_cco: f-I curve, headroom and start-up

Source of every figure here: the schematic (ngspice runs of the SPICE netlists in circuits/ with the kit's models and estimated wire loads, no layout extracted), made by the bench described under Testbench below. That bench was run from a scratch folder and is not committed.

The ring has four pseudo-differential stages. Each stage is a pair of inverters (main NMOS 5u/0.26u, main PMOS 10u/0.15u) with a cross-coupled latch of half their width between its two outputs. Stage 1 takes the outputs of stage 4 crossed. Every inverter source sits on the ring supply vr, which is fed by 82 copies of the mirror unit (sg13_lv_pmos w=2u l=0.5u, gate pbias) and held by a 0.6 pF cap_cmim. The cell has 33 MOS devices and one capacitor.

| Port | Meaning |
|---|---|
| pbias | gate of the mirror unit, from hq_vi |
| p1, n1 to p4, n4 | stage outputs, 45 degrees apart (p1 and p3 are 90 degrees apart) |
| vdd, vss | supply |

## Testbench

An ideal current I_X feeds a diode-connected 8-unit master with 10 fF on pbias. Eight hq_dts read the stages as in hq_phase_gen (two per stage, one each way round), and each hq_dts output drives an sg13g2_inv_4 and 10 fF. Each ring node carries the 10 fF that hq_core puts on it. The supply ramps from 0 V in 10 ns, with no initial conditions, and the figures are averaged over the last ten cycles. The ring, the converters and the master have separate supply sources, so the currents below are the ring's own and one converter's.

## f-I curve

| I_X (uA) | tt f (MHz) | tt V(vr) (V) | tt ring (uA) | ss_hot f (MHz) | ss_hot V(vr) (V) | ss_hot ring (uA) | ff_cold f (MHz) | ff_cold V(vr) (V) | ff_cold ring (uA) |
|---|---|---|---|---|---|---|---|---|---|
| 5 | 123.2 | 0.499 | 53 | 124.6 | 0.502 | 53 | 127.2 | 0.477 | 55 |
| 10 | 218.3 | 0.558 | 106 | 214.1 | 0.571 | 104 | 228.2 | 0.530 | 108 |
| 15 | 299.4 | 0.600 | 157 | 289.1 | 0.621 | 155 | 315.0 | 0.567 | 161 |
| 20 | 371.7 | 0.634 | 208 | 355.3 | 0.661 | 205 | 392.6 | 0.598 | 213 |
| 30 | 499.0 | 0.689 | 308 | 470.2 | 0.725 | 304 | 529.9 | 0.646 | 315 |
| 40 | 610.3 | 0.734 | 406 | 569.1 | 0.777 | 400 | 650.7 | 0.686 | 415 |
| 50 | 710.3 | 0.773 | 503 | 656.0 | 0.822 | 493 | 759.9 | 0.721 | 515 |
| 60 | 801.5 | 0.807 | 599 | 732.0 | 0.860 | 581 | 860.4 | 0.752 | 613 |
| 70 | 885.5 | 0.838 | 693 | 796.6 | 0.893 | 661 | 953.7 | 0.779 | 711 |

The slope at 500 MHz was taken from two runs at 0.95 and 1.05 times the I_X for 500 MHz.

| Corner | I_X at 500 MHz (uA) | eta = d ln f / d ln I_X | df/dI_X (MHz/uA) | I_X at 600 MHz (uA) | Ring power at 600 MHz (uW) |
|---|---|---|---|---|---|
| tt | 30.1 | 0.710 | 11.8 | 39.0 | 477 (397 uA) |
| ss_hot | 32.9 | 0.665 | 10.1 | 43.5 | 493 (433 uA) |
| ff_cold | 27.7 | 0.729 | 13.2 | 35.7 | 469 (372 uA) |

Note that the ring's nodes carry 10 fF each here. With 2 fF per node instead, the ring runs at 545 MHz at typical with I_X = 30 uA, so the curve moves by about 9 % with that wire estimate.

## Mirror headroom

A DC testbench swept V(vr) against the 82-unit source with the master at I_X. The knee is taken where the output conductance is three times its value at equal drain voltages.

| Corner | Knee at I_X = 10 / 30 / 50 / 70 uA (V) | vdd - V(vr) at 600 MHz (V) | Saturation lost above |
|---|---|---|---|
| tt | 0.17 / 0.22 / 0.26 / 0.29 | 0.47 | not within 70 uA |
| ss_hot | 0.20 / 0.25 / 0.30 / 0.33 | 0.35 | about 54 uA (690 MHz) |
| ff_cold | 0.15 / 0.20 / 0.23 / 0.26 | 0.58 | not within 70 uA |

At ss_hot vdd - V(vr) falls to 0.25 V at I_X = 70 uA (800 MHz). The ring current is 0.92 of 82/8 I_X there. Everywhere else in the table it lies between 0.94 and 1.07 of that value.

## Start-up

Every case below oscillated at full swing with toggling hq_dts outputs, at tt, ss_hot and ff_cold, for I_X = 5, 10, 30 and 70 uA:

- supply ramp from 0 V in 10 ns with I_X present (and in 1 us at 30 uA),
- I_X stepped in 20 ns after a 1 ns supply ramp,
- the transient started from the latched common-mode state (stages 1 and 3 high, 2 and 4 low).

## Not run

The crossed corners, supply ramps slower than 1 us, a mismatch run of the ring alone with the final sizing, and noise. The extracted layout will run slower than these figures.
