# hq_dts: pre-amplifier, tail headroom and the hold state

Source of every figure here: the schematic (kit models, estimated wire loads, no layout extracted). The figures of the committed cells come from the quadrature bench run by hand (`benches/quadrature.py`) and from its deck `benches/blocks/hq_dts.sp`, on 2026-12-22 and 2026-12-23, with the commands given beside them. The figures of the first cells come from the sign-off bench `quadrature` (`signoff sim signoff/hadal_quad.toml quadrature --corner tt,ss_hot,ff_cold --samples 0 -j 1`, run on 2026-12-20). The stopped-ring figures come from the sign-off bench `gate` on `benches/blocks/hq_gate.sp`. Where a figure belongs to an earlier version of the cell, the version is described so that you can make it again with the same command.

## Pre-amplifier

The ring's stage outputs swing from 0 V to about V(vr), and a stage pair crosses well below vdd/2. In the waveform file that the deck writes (dts.txt, columns v(p1) and v(n1)), p1 peaks at 0.745 V at tt, 0.808 V at ss_hot and 0.684 V at ff_cold, and p1 and n1 cross at 0.314, 0.362 and 0.277 V. An NMOS pair cannot switch there, so the pre-amplifier is a PMOS pair with an NMOS mirror. The pair's tail is mirrored from I_X through hq_dts_bias, so the tail current follows the ring's frequency and stops with th## Tail headroom at the input crossing

The tail cannot stay saturated at one of the two input crossings of each period. In the half period in which inp is low, the mirror is off, amp rises to the tail node and XMinp loses its drain voltage, so the tail current collapses and the tail node rises to within a few mV of vdd. At the next crossing, the one after which the output rises, amp is still high, so XMinn carries the whole tail current and the charge of the tail node, and the tail node sits at the crossing level plus XMinn's Vsg at that current. At the other crossing the tail comes from a half period in which it was saturated. The bench prints the least source-drain voltage of the 0 degree converter's tail at its input crossings, less the Vdsat of a replica tail at the same bias (`tail_margin_mv`). The replica's drain sits at 0 V, so its current reads a little above the current in operation.

With `delays=1` the deck also prints, for each crossing, the same margin, the tail current at the crossing and the least tail current over the window, as well as the delay of every phase from its crossing to the rising and falling edges at the converter output and at the pin. The committed cells give these figures at the points that `python3 benches/quadrature.py --corner CORNER` tunes to (2026-12-23), with `python3 benches/block.py hq_dts --corner CORNER --param band=B --param vc=V --param settle=23.333n --param stop=38.333n --param tmax=8p --param delays=1 --param wave=0`:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Band, V_C | 7, 0.6089 V | 7, 0.7347 V | 5, 0.6280 V |
| tail_margin_mv (quadrature bench) | -124 | -188 | -26 |
| Margin before the rising output edge (mV) | -124 | -188 | -26 |
| Margin before the falling output edge (mV) | +9 | -123 | +158 |
| Tail current at those crossings (uA) | 148, 261 | 78, 204 | 240, 281 |
| Least tail current over the window (uA) | 11.7 | 9.8 | 67.9 |
| Replica tail current (uA), Vdsat (mV) | 328.2, 176 | 331.6, 215 | 337.5, 150 |

On the cells of attempt 12 (the mismatch note), the bench gave -117, -184 and -4 mV (2026-12-22, same commands at tt, ss_hot and ff_cold). The committed cells lose 7, 4 and 22 mV of that. Their input pair loads the ring more, so the ring needs more I_X at 600 MHz and the tails, which copy I_X, carry more current.

### Changes to the tail

Each row changes the cells of attempt 12 as described, with the deck's replica changed to follow the tail, and runs `python3 benches/quadrature.py --corner tt --band 6 --vc 0.6314` and `--corner ss_hot --band 7 --vc 0.6864` on 2026-12-23. No row was run over mismatch.

| Change | tt margin (mV) | ss_hot margin (mV) | Phase generator at tt (uW) |
|---|---|---|---|
| none (attempt 12) | -117 | -184 | 3177 |
| tail and bias line at l=0.15u, twice the units (m=48 and m=8), the same area | -98 | -154 | 3198 |
| as above with the two-diode clamp on amp (XMc1, XMc2, 4u/0.13u in series) | -85 | -144 | 3319 |
| tail and bias line at l=0.3u, twice the units | -110 | -165 | 3313 |
| tail drawn as one device of 24 fingers with shared drains, w=96u l=0.3u ng=24 (committed) | -112 | -182 | 3153 |

The fingered tail halves the junction capacitance of the tail node, which the collapse charges, and at ff_cold (`--corner ff_cold --band 4 --vc 0.6398`) it moves the margin from -4 to +10 mV. The tail at l=0.15u halves the tail's length and so raises its length mismatch (see the mismatch note), the clamp costs power, and none of the rows reaches zero at tt or ss_hot. What sets the margin is XMinn's Vsg with the whole tail current at the crossing, because amp is still high there. A clamp low enough to keep XMinp conducting would sit under the output inverter's threshold. With the same tail current, a lower Vsg needs a wider pair, which loads the ring (the range figure in the mismatch note).

### What the triode moment does

The triode moment is the same in the four converters, which share tbias and the supply, so it moves no spacing by itself. It matters where it turns a spread or a supply change into time.

Spacing. Without mismatch the spacing error at the pins is 0.0106, 0.0029 and 0.0131 degree at tt, ss_hot and ff_cold. With only the tail devices varying (`python3 benches/quadrature.py --corner tt --band 7 --vc 0.6089 --vary hq_dts:XMtail --samples 20 --jobs 2`, 2026-12-23), the spacing sigma is 0.096 degree at the pins (worst 0.273 degree), against 0.769 degree with every device varying, so the current spread that the triode moment acts on adds under 2 % of the variance.

Duty cycle. The rising output edge follows the triode moment and the falling edge does not, so the two converter delays differ. The deck gives 251.3 and 250.8 ps at tt, 332.0 and 269.7 ps at ss_hot and 205.9 and 232.9 ps at ff_cold. The duty cycle at the pins is 51.13, 47.93 and 52.30 %, inside 50 +/- 3 % at the three corners, and the gate bench's shortest phase is 48.17, 47.77 and 47.51 % (note "hq_gate: design and measured pulses").

Supply. The same deck at vdd +/- 20 mV (`--param vdd=1.18` and `1.22` at tt, `1.12` and `1.16` at ss_hot, `1.24` and `1.28` at ff_cold), with band and V_C held, gives the delays' sensitivity to the whole supply:

| Figure (ps per mV of supply, earlier when the supply rises) | tt | ss_hot | ff_cold |
|---|---|---|---|
| Converter, rising edge (after the triode moment) | 0.205 | 0.463 | 0.134 |
| Converter, falling edge | 0.042 | 0.146 | 0.060 |
| Pin, rising edge | 0.432 | 0.813 | 0.262 |
| Pin, falling edge | 0.312 | 0.543 | 0.219 |
| Duty at the pins (% per mV, rising with the supply) | 0.0072 | 0.0161 | 0.0026 |

At every step the four phases' delays agree within 0.05 ps, so a static supply change moves the spacing by less than 0.01 degree. A supply that changes between two rising edges a quarter period apart moves their spacing by the pin figure times that change: 0.094 degree per mV at tt and 0.175 degree per mV at ss_hot. The converter's rising edge is 3 to 5 times as sensitive as its falling edge, whose tail is saturated at tt and ff_cold, and that excess (0.16 ps per mV at tt, 0.32 at ss_hot) is about 40 % of the pin figure. This is the supply rejection that the triode moment costs.

The margin row is kept with that reason. It does not move the spacing without supply noise, its share of the mismatch spread is small and the duty cycle stays in its budget, but it raises the spacing's sensitivity to supply noise within a quarter period by about two thirds. No row of the specification sets that noise. At ss_hot, 5 mV of supply change within a quarter period moves a spacing by about 0.9 degree.

### First cells

The first cells (tail 12 units, pair 3u/0.15u) gave the figures below from `signoff sim signoff/hadal_quad.toml quadrature --corner tt,ss_hot,ff_cold --samples 0 -j 1`, run on 2026-12-20.

| Corner | Band, V_C | Replica tail current (uA) | Vdsat of the tail (mV) | Tail margin at the crossings (mV) |
|---|---|---|---|---|
| tt | 6, 0.6025 V | 147.8 | 171 | -122 |
| ss_hot | 7, 0.6710 V | 152.3 | 210 | -188 |
| ff_cold | 3, 0.6474 V | 149.9 | 145 | -14 |

On those cells, the two-diode clamp moved the ss_hot margin only from -188 to -169 mV and the phase generator drew 2167 uW at tt, over its 2.1 mW budget at the time, so the clamp was dropped.

ange allows.

## Hold while the bias is off

While clr_b is low, hq_dts_bias pulls tbias to vdd and the tails stop. Two NMOS devices with their gates on tbias (XMclr on ref, XMcla on amp) then hold amp at vss, so every converter output rests high and no device conducts. While the tails run, the same devices carry under a fifth of the lowest tail current, and their currents cancel in the mirror. The note "hq_dts: hold that stopped the divider clock at low I_X" gives the sizes and the version before.

The first hold pulled amp up to vdd instead (XMhold as sg13_lv_pmos w=0.3u l=0.13u from vdd, its gate on a hold node). The input devices then conduct backwards from amp into the tail node and on into the mirror diode, and the phase generator drew 461 uA with bias_en low (`python3 benches/gate.py --corner tt`, stopped run). With amp pulled to vss, no node lies above amp except through an off tail, and the gate bench's stopped run gives the currents in the note "hq_gate: design and measured pulses".

The hold-down pair in hq_gate would fight two outputs that rest high, so hq_gate switches it off with its clear.

The phase generator's supply current with bias_en low (`stopped_current_ua`) is an operating point of the gate deck, which `python3 benches/block.py hq_gate --corner CORNER --param band=7 --param vc=VDD/2 --param stopped=1` runs alone. On 2026-12-23 it gave:

| Cells | tt (uA) | ss_hot (uA) | ff_cold (uA) |
|---|---|---|---|
| attempt 12 (the main line before these changes) | 0.036 | 0.334 | 0.063 |
| committed (attempt 16 of the mismatch note), also from `python3 benches/gate.py --corner CORNER` | 0.060 | 0.549 | 0.078 |
| committed, with the gate's series NMOS XNn2 back at 5u | | 0.352 | |
| committed, with the converter of attempt 12 | | 0.545 | |

The converter's hold is unchanged. The rise is the leakage of the gate's series NMOS XNn2, which is off with its drain at vdd while the gate is closed and which the committed gate widens from 5u to 20u to centre the duty cycle at the pins. With XNn2 at 5u the pin duty falls to 49.28 % at tt and 45.21 % at ss_hot (deck at the tuned points above), outside 50 +/- 3 %, so the wider device stays and the stopped current is 0.2 uA higher at ss_hot.
