# hq_vi: ceiling on I_X near the top of V_C

Every figure below comes from the schematic (kit models, estimated wire loads, no layout extracted), run on 2026-12-20. Ring frequencies come from the deck `benches/blocks/hq_cco.sp` (converter, ring, phase generator and divider as in hq_core) through the tuning bench, `python3 benches/tuning.py --corner CORNER`, and through `hq.tuning.measure_frequencies`. I_X comes from the deck `benches/blocks/hq_vi.sp`, `python3 benches/block.py hq_vi --corner CORNER --param band=7 --param vc=VDD`.

## What was seen

Above V_C = vdd - 0.15 V the master runs out of drain-source voltage and vr can no longer reach V_C. The NMOS pair then pulls pbias down, and because its tail is a mirror of pbias the pull-down grows as pbias falls, so pbias ends near 0.4 V. The ring's mirror has more headroom than the master, so it carries several times its window-top current. With band 7 and V_C at vdd the ring ran at 1495 MHz at tt, 1044 MHz at ss_hot and 2066 MHz at ff_cold. The divider still divided by 8 and by 12 there, but at ff_cold the ring ran at 0.83 times the highest clock at which the divider was run and passed (2.5 GHz, see "hq_divider: measured division"). These three figures were made with the same deck and `hq.tuning.divide_check` on the converter as committed before the ceiling was added.

## Fix

A ceiling on I_X was added inside hq_vi, with no port change. A four-unit copy of the master (I_X/2) feeds node cx, which holds a fixed sink (XMcs) and a diode (XMkd). While the copy carries less than the sink, the sink sits in triode and cx stays near 0.1 V, so nothing else moves. Above the sink current the excess flows into XMkd, and XMck (12 times XMkd) pulls that multiple from nc. XMp4 then sources it onto pbias and holds pbias up against the NMOS pair. The sink is set by XRcr, a 150 kOhm rhigh from the switched top of the force divider, so it is off with the converter. Its current is lowest at ss_hot and highest at ff_cold, as the window-top current of band 7 is. The sink sits near 1.3 times that current at tt, and I_X at V_C = vdd lands at 1.5 to 1.7 times it.

A clamp on V_C was rejected by hand calculation. A clamp device on the filtered V_C would have to carry about 20 uA at the loss of regulation and under 0.1 uA at the window top, 130 mV lower at ss_hot, and a device in weak inversion needs about 250 mV for that ratio at 125 C.

## Results

| Corner | Band 7 at vdd - 0.35 V (MHz) | Band 7 at V_C = vdd (MHz) | Band 0 at V_C = vdd (MHz) | Divide error at the ceiling, N = 8 to 12 (counts) |
|---|---|---|---|---|
| tt | 828.3 | 1103.3 | 1112.1 | 0 |
| ss_hot | 670.1 | 892.6 | 895.4 | 0 |
| ff_cold | 1005.7 | 1353.6 | 1357.9 | 0 |

Every band reaches the same ceiling at V_C = vdd, because the converter has lost regulation there whatever R_b is. The divide check runs band 7 as the project's row `divide_ceiling` asks, and band 0 lands up to 0.8 % higher. The ring at the ceiling stays below 0.55 times the highest clock at which the divider deck passed at each corner (2.5 GHz at tt and ff_cold, 2.0 GHz at ss_hot).

| Corner | I_X of band 7 at vdd - 0.35 V (uA) | I_X at V_C = vdd, band 0 / band 7 (uA) |
|---|---|---|
| tt | 61.84 | 95.4 / 94.5 |
| ss_hot | 51.14 | 86.4 / 85.5 |
| ff_cold | 74.24 | 113.8 / 113.7 |

The ceiling is soft, so I_X still rises with V_C up to the rail, but V_C cannot pass vdd, and these are the highest currents the ring can draw.
