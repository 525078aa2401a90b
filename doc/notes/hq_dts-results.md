# hq_dts and hq_dts_bias: converter, tail bias and measured results

Source of every figure here: the schematic (kit models, estimated wire loads, no layout extracted), from the sign-off benches `quadrature` and `gate`, run on 2026-12-20 as `signoff sim signoff/hadal_quad.toml quadrature --corner CORNER -j 1 --samples 0` and `signoff sim signoff/hadal_quad.toml gate --corner CORNER -j 1`. Both benches drive `benches/blocks/hq_dts.sp` or `benches/blocks/hq_gate.sp`, which hold the converter, the ring and the whole phase generator as hq_core connects them.

## Design

hq_dts turns one ring stage into a full-swing clock in phase with inp. A PMOS pair (3u/0.15u) compares the two stage outputs, an NMOS mirror (3u/0.5u) folds the difference into the amp node, and one inverter (4u and 1.7u at 0.18u) drives the gate's clock input. The ratio of that inverter sets the duty cycle. The cell has 15 MOS devices.

The tail (12 units of 4u/0.3u) is mirrored from tbias, so it carries 3 I_X and follows the ring's frequency. hq_dts_bias makes tbias for all eight converters: four units of the converter master on pbias (I_X/2) feed an NMOS diode, a 1:1 NMOS mirror feeds a PMOS diode of two tail units, and a 0.15 pF cap_cmim holds tbias against the tail drains. The line puts four units (sg13_lv_pmos w=2u l=0.5u) on pbias and nothing else.

While clr_b (the converter's delayed enable) is low, hq_dts_bias pulls tbias to vdd and the tails stop. Each converter then pulls its amp node to vss, so every output rests high with no current. See the note on the pre-amplifier for why the output rests high and not low.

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

The bench times every band with V_C at vdd/2 through `hq.tuning.measure_frequencies`, keeps the band nearest 600 MHz, and moves V_C by secant steps until the ring is within 1 % of it. It then runs the deck for 14 periods to let the ring and the last gate open, and measures over the next 8. The tail current is that of a replica tail at the same tbias with its drain at 0 V, so it reads a little above the current in operation.

| Corner | Band, V_C | Ring (MHz) | Duty, converter outputs (%) | Duty, clock pins (%) | Phase generator power (uW) | Tail current (uA) |
|---|---|---|---|---|---|---|
| tt | 6, 0.6026 V | 602.3 | 50.60 | 50.04 | 2095 | 147.8 |
| ss_hot | 7, 0.6717 V | 602.0 | 48.35 | 47.66 | 1801 | 152.4 |
| ff_cold | 3, 0.6475 V | 600.9 | 51.84 | 51.36 | 2501 | 149.8 |

The phase generator budget is 2.1 mW at 600 MHz and typical. The duty cycle at the pins stays inside 50 +/- 3 % at the three corners. The converters alone stay inside the 50 +/- 2 % of the plan, and the gate lowers the duty by 0.5 to 0.7 %.

The tails do not stay saturated at the input crossing at any corner (tail margin -121 mV at tt, -188 mV at ss_hot, -13 mV at ff_cold). The note on the pre-amplifier gives the cause and what was tried.

## Stopped ring

With bias_en low from the start, the gate bench's operating-point run gives the phase generator's supply current in the table of the note "hq_gate: design and measured pulses".

## Not run

The crossed corners, supply noise, and frequencies other than 600 MHz for the duty cycle.
