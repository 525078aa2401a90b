# hq_dts and hq_dts_bias: converter, tail bias and measured results

Source of every figure here: the schematic (kit models, estimated wire loads, no layout extracted), from the sign-off bench `quadrature`, run on 2026-12-20 as `signoff sim signoff/hadal_quad.toml quadrature --corner tt,ss_hot,ff_cold --samples 0 -j 1`. The bench is `benches/quadrature.py` on the deck `benches/blocks/hq_dts.sp`, which holds the converter, the ring and the whole phase generator as hq_core connects them, with 100 fF on each clock pin and the prescaler on the divider clock.

## Design

hq_dts turns one ring stage into a full-swing clock in phase with inp. A PMOS pair (3u/0.15u) compares the two stage outputs, an NMOS mirror (3u/0.5u) folds the difference into the amp node, and one inverter (4u and 1.7u at 0.18u) drives the gate's clock input. The ratio of that inverter sets the duty cycle. Two long NMOS devices on tbias hold amp at vss while the bias is off. The cell has 9 MOS devices.

The tail (12 units of 4u/0.3u) is mirrored from tbias, so it carries 3 I_X and follows the ring's frequency. hq_dts_bias makes tbias for all eight converters. Four units of the converter master on pbias (I_X/2) feed an NMOS diode, a 1:1 NMOS mirror feeds a PMOS diode of two tail units, and a 0.15 pF cap_cmim holds tbias against the tail drains. The line puts four units (sg13_lv_pmos w=2u l=0.5u) on pbias and nothing else, so the converter's local loop sees the same load as before the line was added.

While clr_b (the converter's delayed enable) is low, hq_dts_bias pulls tbias to vdd and the tails stop. The hold devices then pull amp to vss, so every output rests high with no current. The note on the pre-amplifier explains why the output rests high and not low.

| hq_dts port | Meaning |
|---|---|
| inp, inn | ring stage outputs, out follows inp |
| tbias | tail gate, from hq_dts_bias |
| out | full-swing clock |
| vdd, vss | supply |

| hq_dts_bias port | Meaning |
|---|---|
| pbias | gate of the converter's mirror unit |
| en | high to run; hq_phase_gen ties it to clr_b |
| tbias | tail gate of the eight converters |
| vdd, vss | supply |

## Results at 600 MHz

The bench finds the band as the logic's search does, with three binary steps at V_C = vdd/2 from band 4 (`hq.tuning.band_search`), and starts V_C from a power-law guess. The deck times its own ring over four periods from period 2 and ends there when the ring is more than 1 % off 600 MHz, and the bench then moves V_C by a secant step and runs it again. Otherwise the run goes on for 14 periods to let the ring and the last gate open, and measures over the next 8 with a time step of at most 8 ps. Power is the phase generator's own supply (every converter, the bias line and the four gates with their pins).

The table below was made by the bench's earlier form, which timed every band at vdd/2, tuned V_C with separate ring runs and took a 6 ps step. The note "Phase generator benches: run time" gives the current form's figures on the drawn ring.

| Corner | Band, V_C | Ring (MHz) | Duty, converter outputs (%) | Duty, clock pins (%) | Quadrature error (deg) | Phase generator power (uW) |
|---|---|---|---|---|---|---|
| tt | 6, 0.6025 V | 602.3 | 50.64 | 50.08 | 0.023 | 2099 |
| ss_hot | 7, 0.6710 V | 601.9 | 48.37 | 47.66 | 0.014 | 1804 |
| ff_cold | 3, 0.6474 V | 600.9 | 51.93 | 51.43 | 0.028 | 2503 |

The phase generator budget is 2.1 mW at 600 MHz and typical, and the tt run meets it with 1 uW to spare. The duty cycle at the pins stays inside 50 +/- 3 % at the three corners, with the least margin (0.66 %) at ss_hot. The gate lowers the duty by 0.5 to 0.7 %. The tail currents and their headroom are in the note on the pre-amplifier.

## Stopped ring

With bias_en low, the gate bench gives the phase generator's supply current in the table of the note "hq_gate: design and measured pulses".

## Not run

The crossed corners, supply noise, and frequencies other than 600 MHz for the duty cycle.

## Since the doubled ring

The sizes and figures above belong to the first ring. The converter is now the one of attempt 16 in the note "hq_dts: quadrature spacing over mismatch" (tail of 24 fingers, w=96u l=0.3u ng=24, input pair 7u/0.18u, mirror 4u/0.75u, output 8u/0.18u and 3.4u/0.18u), and hq_dts_bias takes two master units of 8 um with a tail unit of 4u/0.3u carrying I_X/40. That note gives its figures on the drawn ring, and the note "hq_dts: pre-amplifier, tail headroom and the hold state" its tail margin.
