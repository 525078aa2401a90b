# hq_lf: capacitors, R_LP, forcing and discharge

C_main is 30 units and C_ripple one unit of a 21 um square cap_cmim (663 fF), so the ratio of the two capacitors is exact by construction. R_LP sits in hq_vi, made of the same rppd segments as R_b and switched with the band code. A two-bit decoder closes one pass gate from vint to vmid (code 1), vlo (code 2) or vhi (code 3). While bias_dly is low both vint and vc are pulled to vss.

Every figure below comes from the schematic (kit models, estimated wire loads, no layout extracted) through the deck `benches/blocks/hq_lf.sp`, run on 2026-12-20 with `python3 benches/block.py hq_lf --corner CORNER` at each corner. The deck holds hq_lf, hq_vi (R_LP, the force divider and bias_dly) and hq_cp with pump_en low, in band 3, with 10 fF of wire on every net between them. bias_en and vc_force are driven through 1 kOhm with 100 ps edges. The parameter fit (`hq.fit`) reads the same lines.

## Capacitors

Each node's capacitance is taken from its admittance at 1 MHz while the other node is held at V_mid, so that R_LP adds only a real part. The figure at vc holds everything that loads the pump output besides the capacitor: the converter's input filter, the pump's switches and the wire.

| Corner | C_main (pF) | At vc (pF) | Ratio |
|---|---|---|---|
| tt | 20.06 | 0.776 | 25.8 |
| ss_hot | 22.05 | 0.851 | 25.9 |
| ff_cold | 18.07 | 0.700 | 25.8 |

## R_LP

R_LP is measured with 1 uA into vc while vint is forced to V_mid.

| Band | tt (kOhm) | ss_hot (kOhm) | ff_cold (kOhm) |
|---|---|---|---|
| 0 | 24.97 | 27.98 | 22.31 |
| 1 | 23.96 | 27.00 | 21.25 |
| 2 | 22.52 | 25.48 | 19.90 |
| 3 | 21.51 | 24.51 | 18.84 |
| 4 | 19.45 | 22.12 | 17.11 |
| 5 | 18.44 | 21.15 | 16.05 |
| 6 | 17.01 | 19.62 | 14.70 |
| 7 | 16.00 | 18.64 | 13.65 |

## Forcing and discharge

vint starts discharged, bias_en rises at 20 ns, and the codes 1, 2, 3 and 0 follow at 0.1, 1.1, 2.1 and 3.1 us. A settling time is the time to within 5 mV of the level. The time constant is the area between the level and vint divided by the step, which equals the time constant of an exponential.

| Corner | vmid from 0 V | vlo from vmid | vhi from vlo | Levels vmid, vlo, vhi (V) | Time constants (ns) |
|---|---|---|---|---|---|
| tt | 480 ns | 312 ns | 387 ns | 0.6001, 0.3503, 0.8499 | 92.6, 82.7, 85.9 |
| ss_hot | 609 ns | 393 ns | 496 ns | 0.5688, 0.3323, 0.8059 | 117.2, 106.7, 113.2 |
| ff_cold | 371 ns | 248 ns | 299 ns | 0.6311, 0.3683, 0.8940 | 72.9, 63.9, 64.9 |

Released for 500 ns after the force to vhi, with the pump disabled, vint moves by -0.007 mV at tt, +0.040 mV at ss_hot and -0.010 mV at ff_cold.

After bias_en falls, bias_dly falls 56.7 ns later at tt, 55.4 ns at ss_hot and 50.0 ns at ff_cold, and V_C then falls to 37 % in 14.5, 23.4 and 10.1 ns. 150 ns after bias_en falls, vint is at 0.003, 0.34 and 0.0003 mV.

The first force to vmid takes up to 609 ns at ss_hot, longer than the 0.5 us that the cold-start budget gives it (hadal-quad architecture, Budgets). The loop model takes the slowest time constant of each corner as its force time constant, so the cold start that the model bench runs with the logic includes this time. A stiffer divider would shorten it at the cost of more current.

## Not run

The crossed corners and the force with the pump enabled.
