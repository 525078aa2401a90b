# hq_dts: pre-amplifier, tail headroom and the hold state

Source of every figure here: the schematic (kit models, estimated wire loads, no layout extracted). Each figure names the run of `benches/quadrature.py` or `benches/gate.py` that made it, all on 2026-12-20. Where a figure belongs to an earlier version of the cell, the version is described so that you can make it again with the same command.

## Pre-amplifier

The ring's stage outputs swing from 0 V to V(vr), about 0.75 V at 600 MHz, and a stage pair crosses at 0.31 V at tt and 0.36 V at ss_hot. An NMOS pair cannot switch there, so the pre-amplifier is a PMOS pair with an NMOS mirror. The pair's tail is mirrored from I_X through hq_dts_bias, so the tail current follows the ring's frequency and stops with the converter.

## Tail headroom at the input crossing

The tail cannot stay saturated while the inputs cross. At the crossing the pair's common source sits at the crossing level plus the pair's Vsg, and with the mirror off the amp node rises to the tail node, so the tail collapses once a cycle and is still recovering at the next crossing. `benches/quadrature.py` prints the least source-drain voltage of the 0 degree converter's tail at its input crossings, less the Vdsat of a replica tail at the same bias (`tail_margin_mv`).

| Corner | Run | Vdsat of the tail (mV) | Tail margin at the crossings (mV) |
|---|---|---|---|
| tt | `--corner tt --band 6 --vc 0.6019` | 171 | -121 |
| ss_hot | `--corner ss_hot --band 7 --vc 0.671` | 210 | -188 |
| ff_cold | `--corner ff_cold --band 3 --vc 0.6472` | 145 | -13 |

The tails therefore run in triode at the crossing at every corner. The current still scales with I_X and stops with the converter, and the spread that matters for quadrature is between converters, which share the same bias and supply. What is lost is supply rejection at the moment of switching.

Two diodes from amp to vss (XMc1 and XMc2, each sg13_lv_nmos w=4u l=0.13u in series) were tried as a clamp that holds amp near 0.85 V while the mirror is off. With the clamp the ss_hot margin only moved from -188 to -169 mV and the phase generator drew 2167 uW at tt, over its 2.1 mW budget, so the clamp was dropped. Saturation at ss_hot would need the pair's Vsg below about 0.57 V at the crossing, which takes an input pair about four times wider and would slow the ring by far more than its range allows.

## Hold while the bias is off

While clr_b is low, hq_dts_bias pulls tbias to vdd and the tails stop. The hold node follows the tails and its inverse pulls amp to vss, so every converter output rests high. The first hold pulled amp up to vdd instead (XMhold as sg13_lv_pmos w=0.3u l=0.13u from vdd with its gate on hold). The input devices then conduct backwards from amp into the tail node and on into the mirror diode, and the phase generator drew 461 uA with bias_en low (`benches/gate.py --corner tt`, stopped run). With amp pulled to vss no node lies above amp except through an off tail, and the same run gives 0.035 uA.

The hold-down pair in hq_gate would fight two outputs that rest high, so hq_gate switches it off with its clear.
