# hq_dts: pre-amplifier, tail headroom and the hold state

Source of every figure here: the schematic (kit models, estimated wire loads, no layout extracted). The tail figures come from the sign-off bench `quadrature` (`signoff sim signoff/hadal_quad.toml quadrature --corner tt,ss_hot,ff_cold --samples 0 -j 1`, run on 2026-12-20), which drives `benches/blocks/hq_dts.sp`. The stopped-ring figures come from the sign-off bench `gate` on `benches/blocks/hq_gate.sp`. Where a figure belongs to an earlier version of the cell, the version is described so that you can make it again with the same command.

## Pre-amplifier

The ring's stage outputs swing from 0 V to about V(vr), and a stage pair crosses well below vdd/2. In the waveform file that the deck writes (dts.txt, columns v(p1) and v(n1)), p1 peaks at 0.745 V at tt, 0.808 V at ss_hot and 0.684 V at ff_cold, and p1 and n1 cross at 0.314, 0.362 and 0.277 V. An NMOS pair cannot switch there, so the pre-amplifier is a PMOS pair with an NMOS mirror. The pair's tail is mirrored from I_X through hq_dts_bias, so the tail current follows the ring's frequency and stops with the converter.

## Tail headroom at the input crossing

The tail cannot stay saturated while the inputs cross. At the crossing the pair's common source sits at the crossing level plus the pair's Vsg. With the mirror off, the amp node rises to the tail node, so the tail collapses once a cycle and is still recovering at the next crossing. The bench prints the least source-drain voltage of the 0 degree converter's tail at its input crossings, less the Vdsat of a replica tail at the same bias (`tail_margin_mv`). The replica's drain sits at 0 V, so its current reads a little above the current in operation.

| Corner | Band, V_C | Replica tail current (uA) | Vdsat of the tail (mV) | Tail margin at the crossings (mV) |
|---|---|---|---|---|
| tt | 6, 0.6025 V | 147.8 | 171 | -122 |
| ss_hot | 7, 0.6710 V | 152.3 | 210 | -188 |
| ff_cold | 3, 0.6474 V | 149.9 | 145 | -14 |

The tails therefore run in triode at the crossing at every corner, and most deeply at ss_hot. The current still scales with I_X and stops with the converter, and the spread that matters for quadrature is between converters, which share the same bias and supply. What is lost is supply rejection at the moment of switching.

Two diodes from amp to vss (XMc1 and XMc2, each sg13_lv_nmos w=4u l=0.13u in series) were tried as a clamp that holds amp near 0.85 V while the mirror is off. With the clamp the ss_hot margin only moved from -188 to -169 mV and the phase generator drew 2167 uW at tt, over its 2.1 mW budget, so the clamp was dropped. Saturation at ss_hot would need the pair's Vsg below about 0.57 V at the crossing, which takes an input pair about four times wider and would slow the ring by far more than its range allows.

## Hold while the bias is off

While clr_b is low, hq_dts_bias pulls tbias to vdd and the tails stop. Two NMOS devices with their gates on tbias (XMclr on ref, XMcla on amp) then hold amp at vss, so every converter output rests high and no device conducts. While the tails run, the same devices carry under a fifth of the lowest tail current, and their currents cancel in the mirror. The note "hq_dts: hold that stopped the divider clock at low I_X" gives the sizes and the version before.

The first hold pulled amp up to vdd instead (XMhold as sg13_lv_pmos w=0.3u l=0.13u from vdd, its gate on a hold node). The input devices then conduct backwards from amp into the tail node and on into the mirror diode, and the phase generator drew 461 uA with bias_en low (`python3 benches/gate.py --corner tt`, stopped run). With amp pulled to vss, no node lies above amp except through an off tail, and the gate bench's stopped run gives the currents in the note "hq_gate: design and measured pulses".

The hold-down pair in hq_gate would fight two outputs that rest high, so hq_gate switches it off with its clear.
