# Model: the phase-domain loop and its fit

The loop model (`hq/model.py`) runs the loop as the chip does between reference edges. Its states are the two filter nodes (vc on C_ripple, vint on C_main, joined by R_LP of the band), the converter output vx, which follows V_C through one pole that stands for the delay of the converter and the ring, and the ring phase in ring cycles since fb last rose. The ring frequency is the band's f-V_C table at vx, so the ring gain and its intercept at the operating point come from the tuning runs, and fb rises every N ring cycles and falls half way. The PFD has three states and a reset delay: an edge sets UP or DN, the second one starts the reset pulse, and an edge that arrives during the reset pulse is lost. UP or DN stays on until the other edge arrives or pump_en falls. The pump drives the band's UP or DN current, taken at vx because the pump mirrors pbias. V_C and vint are held between 0 and vdd, and a pump current that would push vc past its rail is dropped, as the saturated source of the pump would do.

Between events the filter and converter are solved exactly in their eigenbasis. The ring phase uses f linear in vx over a step, and the pump current is taken at vx half way through the step. A step is held to 10 mV of change in vx while the pump is on and 20 mV while it is off, and it ends at the next fb edge, reset or turn-off.

## Inputs and events

You create a loop with `Loop(parameters, divide=10, band=0, vc=0.0)` and drive it from a testbench.

| Call | What it does |
|---|---|
| `reference_rise()` | rising reference edge at `loop.time`; returns the events it causes at once |
| `set_inputs(band=, divide=, pump_en=, vc_force=, bias_en=)` | applies the changes at `loop.time`; returns the events they cause at once |
| `next_event()` | time of the next fb, up or dn change with the inputs held, or `math.inf` |
| `advance(until)` | moves to `until` and returns every event on the way, as `(time, signal, level)` |

Inputs start with bias_en and pump_en high and vc_force at 0. A new divide loads at the next fb rising edge, as the counter loads at terminal count. pump_en low clears the PFD and opens the pump. vc_force ties vint to its level through the force resistance. bias_en low stops the ring and starts the discharge of V_C after the converter's turn-off delay, and bias_en high restarts the ring at once. The tables are held flat outside their span, so the ring's floor near V_C = 0 and the converter's top of range are not modelled.

## Sampled form

The bandwidth comes from the linear loop about an operating point, sampled at the reference edges. Each edge's phase error e (s) gives one charge packet I e into vc, and the packet acts from the next fb edge on, which is the PFD's sampling delay. With Phi the transition matrix over one reference period of (vc, vint, vx, fb advance) and b the packet, the open loop is H(z) = c (zI - Phi)^-1 Phi b and the closed loop is H / (1 + H). I is the weaker of the UP and DN currents, because the loop settles at the static offset where the longer pulse belongs to the weaker current, and only that pulse's width moves with e. The bench prints the -3 dB frequency of the closed loop, the frequency where |H| falls through 1 (crossover) and the phase margin there.

The event model and the sampled form agree to within 10 fs over 60 reference edges on a 30 ps phase step (`tests/test_model.py`), and the bandwidth measurement is tested on a first-order sampled loop whose -3 dB frequency, crossover and phase margin are known in closed form.

## Fit

`hq.fit.fit(corner, folder)` runs the block decks at a corner and returns the parameters. `tests/cases/make_parameters.py` runs it at tt, ss_hot and ff_cold and writes `tests/cases/parameters_CORNER.json`, which the logic bench reads.

| Parameter | Deck | How it is taken |
|---|---|---|
| frequency (8 bands) | `benches/blocks/hq_cco.sp` through `hq.tuning.measure_frequencies` | ring runs at V_mid and at both ends of a span that holds the V_C window (0.35 V to vdd - 0.35 V) and the force levels, and a quadratic through them on nine points across the span |
| pump_up, pump_down | `benches/blocks/hq_cp.sp` | DC sweeps of V_C with UP or DN held, less the current with both low |
| converter_pole | `benches/blocks/hq_cp.sp` | 1/(2 pi lag), where the lag is the time by which the ring frequency follows a 30 mV V_C step at V_mid, the longer of bands 0 and 7, with every consumer of pbias on the converter (model-transistor agreement note) |
| reset_pulse | `benches/blocks/hq_pfd.sp` | mean width of UP and DN with ref and fb together |
| r_lp (8 bands) | `benches/blocks/hq_lf.sp` | 1 uA into vc with vint forced to V_mid |
| c_main, c_ripple | `benches/blocks/hq_lf.sp` | admittance at 1 MHz at each node with the other held |
| force_levels, force_resistance | `benches/blocks/hq_lf.sp` | settled levels, and the slowest of the three forcing runs as a time constant over C_main + C_ripple |
| stop_delay, discharge_time | `benches/blocks/hq_lf.sp` | bias_dly fall after bias_en, and V_C to 37 % after that |

Three ring runs a band keep the fit short, and the quadratic keeps the curvature of the f-V_C curve that straight segments between three points would lose in the ring gain.
