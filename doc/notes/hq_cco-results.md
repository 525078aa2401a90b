# hq_cco: frequency against V_C, ring supply and start-up

The ring has four pseudo-differential stages. Each stage is a pair of inverters (main NMOS 5u/0.26u, main PMOS 10u/0.15u) with a cross-coupled latch of half their width between its two outputs. Stage 1 takes the outputs of stage 4 crossed. Every inverter source sits on the ring supply vr, which is fed by 82 copies of the mirror unit (sg13_lv_pmos w=2u l=0.5u, gate pbias) and held by a 0.6 pF cap_cmim. The cell has 33 MOS devices and one capacitor.

| Port | Meaning |
|---|---|
| pbias | gate of the mirror unit, from hq_vi |
| p1, n1 to p4, n4 | stage outputs, 45 degrees apart (p1 and p3 are 90 degrees apart) |
| vdd, vss | supply |

## Testbench

Every figure below comes from the schematic (kit models, estimated wire loads, no layout extracted) through the deck `benches/blocks/hq_cco.sp`, run on 2026-12-20. The deck holds hq_vi, hq_cco, hq_phase_gen and hq_divider connected as in hq_core, with 10 fF of wire on every net between blocks, 100 fF on each clock pin and a kit inverter on fb. V_C comes straight from a source, because a static point passes no current through R_LP, and the band, divider and enable inputs are driven through 1 kOhm. The ring starts from a kick on stage 1 after the operating point. One point is `python3 benches/block.py hq_cco --corner CORNER --param band=B --param vc=V`, and the tables were run through `hq.tuning.measure_frequencies`, which uses the same deck and times an even number of ring periods after three periods of settling.

## Frequency against V_C

| V_C | tt band 0 (MHz) | tt band 7 (MHz) | ss_hot band 0 (MHz) | ss_hot band 7 (MHz) | ff_cold band 0 (MHz) | ff_cold band 7 (MHz) |
|---|---|---|---|---|---|---|
| 0.10 V | 100.2 | 166.1 | 96.0 | 155.0 | 113.3 | 184.7 |
| 0.35 V | 278.0 | 435.9 | 251.1 | 384.6 | 313.3 | 495.3 |
| 0.60 V | 424.6 | 645.1 | 374.3 | 556.7 | 482.9 | 742.1 |
| vdd - 0.35 V | 555.4 | 828.0 | 457.0 | 669.9 | 672.7 | 1005.5 |
| vdd - 0.15 V | 720.2 | 999.9 | 608.4 | 824.6 | 856.1 | 1244.4 |
| vdd | 1112.1 | 1105.6 | 895.4 | 892.0 | 1357.9 | 1355.9 |

Above vdd - 0.35 V the curve steepens, because the converter's master runs short of headroom, and at V_C = vdd every band sits at the ceiling on I_X (see "hq_vi: ceiling on I_X near the top of V_C"). The frequencies of every band at the two window ends are in "tuning: range, band overlap and the divider at the ceiling".

## Ring supply and start-up

The ring supply vr near 600 MHz is in "hq_cco: device length and mirror headroom", and the start from the latched common-mode state in "hq_cco: latched common-mode state". Every run of the tuning bench also starts the ring from the kick, at every band and corner.

## Not run

The crossed corners, a supply ramp, a mismatch run of the ring alone, the ring's own current, and noise. The extracted layout will run slower than these figures.
