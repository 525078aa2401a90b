# Jitter estimate at 600 MHz

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the random jitter of hadal-quad is an estimate. It is built from three simulated parts: the ring's impulse sensitivity, taken from small charge kicks in one transient, the noise of every device that matters, taken from `.noise` runs with the devices held at bias points of the cycle, and the loop's transfer from each source to the output, taken from the fitted model. The jitter of a noiseless transient is never quoted as random jitter.

The model bench prints the estimate at tt only, because the specification's rows `jitter` (15 ps) and `jitter_stretch` (10 ps) judge tt alone. The figure is integrated from 10 kHz to 25 MHz at N = 12 (600 MHz), with the band and V_C that the band search picks in the model fitted at tt. Reference noise is not included, and neither are the divider, the phase generator or the supply.

## Running it

You get the estimate from the model bench, in any of the forms below.

| Command | What it gives |
|---|---|
| `signoff sim signoff/hadal_quad.toml model --corner tt` | `model.jitter_ps` on the ring that sign-off simulates (extracted once hq_cco has its layout key) |
| `python3 benches/model.py --corner tt` | the same on the schematic ring |
| `HQ_EXTRACTED=build/extracted python3 benches/model.py --corner tt` | the same on `build/extracted/hq_cco.spice` |
| `... --plot doc/plots/phase_noise.png` | also writes the phase-noise plot, by hand only |
| `... --kick-charge 1` | kicks of 1 fC in place of 2 fC, to check that the kicks stay linear |
| `... --no-jitter` | leaves the estimate out, for trials |

The bench prints `gamma_rms_NODE`, `gamma_dc_NODE`, `jitter_SOURCE_ps` for each source, `jitter_cpu_s` and, last, `jitter_ps`. Any failed run, missing node, failed measure or unread noise table stops the bench with a non-zero exit before `jitter_ps` is printed. The runs go to `jitter/` in the bench's run folder.

## Impulse sensitivity

The deck `benches/blocks/hq_cco_isf.sp` holds hq_vi, hq_cco and the eight hq_dts converters with their bias line, as in hq_phase_gen. The gates and the divider sit behind the converters and are replaced by one kit inverter and 10 fF on each converter output to keep the run short. V_C comes from a source at the operating point. Three trains of 20 current pulses of 2 fC (10 ps flat with 5 ps edges) are fired by bench sources, one train on each kind of node: the stage output p1, the ring supply vr (reached as `xcco.vr`, a name the extracted netlist keeps) and pbias. The kicks are five cycles apart plus a twentieth of a cycle, so each train walks once through the cycle. A short run of the same deck with no charge measures the ring's own frequency first, so the walk fits the cycle.

For every kick, the rising and falling crossings of p1 - n1 from 2 to 0 cycles before it and from 3 to 5 cycles after it are fitted with one line, a constant step between rising and falling crossings and a step at the kick. That step is the lasting time shift delta_t (positive when the edges come later). The sensitivity is

    Gamma(x) = -2 pi f0 delta_t q_max / delta_q

with x the kick's phase in cycles after a rising crossing of p1 - n1, so a positive Gamma is a phase advance. q_max is the ring's supply charge in one cycle shared among its eight outputs, I_ring / (8 f0), measured through a 0 V source on the ring's own vdd port. The estimate itself uses Gamma / q_max and does not depend on that choice. The stage outputs other than p1 take p1's sensitivity shifted by their own delay behind p1, measured at mid-swing.

The pbias sensitivity is printed for reference and does not enter the sum. The converter's noise is read as noise of the ring current and goes through the sensitivity of vr, because a charge on pbias also disturbs the converter's own loop.

A charge into vr or into a stage output that conducts to vr stays on the 0.6 pF supply capacitor and speeds the ring, which gives the output node a large Gamma_dc. A device between a stage output and vr moves charge from one to the other, and its weight is the difference of the two sensitivities, which nearly cancels while it conducts.

## Device noise

Eight bias points are taken from the last clean cycle before the kicks, at k times 9/64 of a period (k = 0 to 7). Because the eight outputs are about 1/8 period apart, each device kind is then sampled at 64 distinct phases of its own cycle. For each point, a generated deck holds a copy of every ring device with its gate, source and bulk on DC sources at the node voltages of that point, and its drain held through a 0 V source whose current is read by a unity current-controlled voltage source. The devices are read from the netlist that the run simulates and are identified by their terminal nets, because the extracted netlist renumbers them. Parallel fingers with the same nets and size are run once and counted, and the end dummies (drain tied to source) carry no current and are left out.

The sources at the static point come from the committed deck `benches/blocks/hq_cco_noise.sp`:

| Output | What it reads |
|---|---|
| `converter_out` | one master unit on pbias with its drain at the ring supply level, that is the converter's noise on pbias plus the unit's own noise |
| `own_out` | the same unit on a noiseless gate source at the same voltage |
| `pump_noise` | hq_cp with UP and DN both on and its output held at V_C |
| `lp_out` | R_LP with its band switches, held at V_C on both ends |

The converter's part is the difference of the first two, scaled to the ring source by (I_ring / I_probe)^2. Every spectrum runs from 1 kHz to 10 GHz. Its flat part is the least density above 1 GHz and its flicker part is the rest. `.noise` runs with the default solver, because KLU breaks it.

## Phase noise and the loop

Each ring device adds

    S_phi(f) = [ mean(w^2 S_w) + mean(w sqrt(S_fl(f)))^2 ] / (2 pi f)^2

where w = Gamma_drain / q_max - Gamma_source / q_max at each bias point, S_w the flat and S_fl the flicker part of its drain current noise. This is the cyclostationary form given in "A General Theory of Phase Noise in Electrical Oscillators" (Hajimiri and Lee, section on cyclostationary noise sources), with thermal noise through the rms and flicker noise through the mean of the effective sensitivity. The converter reaches the ring as a slow change of the ring current, so it goes through the mean sensitivity of vr alone. The pump's noise reaches V_C only while UP and DN overlap in the reset pulse, so its flat part is scaled by the duty (reset pulse times 50 MHz) and its flicker part by the square of the duty. R_LP is a voltage in series with C_main.

The loop gain is the sampled model's (`hq.model.SampledLoop` at the searched band and V_C), so the loop here has exactly the model's bandwidth. Ring and converter noise reach the output through 1 / (1 + G), which removes them inside the loop bandwidth. Pump current and R_LP voltage reach V_C through the filter impedance and then the ring through the converter pole and K_VCO / s, divided by (1 + G), so they are low-passed. The jitter is

    sigma_t = sqrt(2 * integral of L(f) from 10 kHz to 25 MHz) / (2 pi f0),   L = S_phi / 2

with the integral taken exactly for a power law between grid points.

## Results

The figures below come from the extracted ring (`build/extracted/hq_cco.spice`, the layout of 05:10 on 2026-12-21) with every other block on its schematic, through `HQ_EXTRACTED=build/extracted python3 benches/model.py --corner tt --no-cold-start --plot doc/plots/phase_noise.png`, run on 2026-12-21. The model fitted in the same run puts N = 12 in band 6 at V_C = 0.625 V, where the sampled loop has a -3 dB bandwidth of 3.62 MHz. The ring runs at 601.6 MHz in the kick deck and draws 400 uA from its source, so q_max is 83.2 fC.

| Node kind | Gamma_rms | Gamma_dc |
|---|---|---|
| stage output (p1) | 0.448 | 0.281 |
| ring supply vr | 0.560 | 0.560 |
| pbias | 1.428 | -1.428 |

The vr figure can be checked against the ring's tuning. Gamma_dc / q_max of vr is a frequency gain of 1.07 MHz/uA of ring current, and the fitted f-V_C slope of band 6 (721 MHz/V) with the ring current taken as proportional to V_C gives 1.12 MHz/uA, worked by hand from the fitted parameters.

| Source | Jitter, 10 kHz to 25 MHz |
|---|---|
| converter (hq_vi) and its master mirror, on pbias | 13.27 ps |
| R_LP | 2.70 ps |
| ring source XMsrc, thermal | 2.62 ps |
| ring source XMsrc, flicker | 2.19 ps |
| ring stages, thermal | 1.97 ps |
| ring stages, flicker | 1.38 ps |
| pump (hq_cp) | 1.05 ps |
| total (`jitter_ps`) | 14.21 ps |

The estimate meets the 15 ps row and misses the 10 ps stretch row. The parts add as squares, so the converter alone sets the total. Its noise peaks near 700 kHz at about -93 dBc/Hz (plot "Phase noise estimate" below), where the loop no longer removes it.

The sign-off bench, `signoff sim signoff/hadal_quad.toml model --corner tt` on 2026-12-21, simulates the same extracted hq_cco (its netlist holds the 125 extracted devices) and gave the same figures, with `jitter_ps = 14.215`. Its report calls the row met on the schematic, because every other block of the bench is schematic.

On the schematic ring, `python3 benches/model.py --corner tt --no-cold-start` on 2026-12-21 gave 14.66 ps at band 6 and V_C = 0.603 V (-3 dB 3.53 MHz), with the converter at 13.74 ps. The sensitivities differ from the extracted ring's by 2 % or less:

| Ring | Gamma_rms, Gamma_dc of p1 | of vr | of pbias | jitter_ps | CPU of the estimate |
|---|---|---|---|---|---|
| schematic | 0.439, 0.278 | 0.553, 0.553 | 1.441, -1.441 | 14.66 ps | 305 s |
| extracted | 0.448, 0.281 | 0.560, 0.560 | 1.428, -1.428 | 14.21 ps | 421 s |

The extracted run repeated with kicks of 1 fC (`--kick-charge 1`, with `--parameters` pointing to the `parameters.json` that the extracted run writes into its run folder) gives every Gamma within 0.6 % and 14.24 ps, so the kicks stay linear. The estimate added 421 s of CPU at tt in the hand run (31 s for the frequency run, 379 s for the kicks and 11 s for the nine `.noise` runs) and 444 s in the sign-off run. The kick run's share moves with the load on the machine, and one earlier hand run took 466 s.

Since commit 5c11e1f the three trains run as three runs side by side, each from the same start: the settle and the clean cycles, then its own train alone (parameter `train` of the deck, 1 to 3; 0 still fires all three one after another). A run then lasts 223 ns in place of 577 ns at 600 MHz, so the estimate's longest run is about 40 % as long, for about 16 % more CPU time in all. On the netlist of the clean-clone sign-off run of 2026-12-21 from 22:03 (extracted ring, schematic converters; tt, band 6, V_C = 0.624949 V), the one run of that sign-off and the three runs made by hand from the same netlist with `hq.noise.run_isf` gave:

| Kick runs | Gamma_rms, Gamma_dc of p1 | of vr | of pbias | Ring current |
|---|---|---|---|---|
| one run, three trains (sign-off) | 0.4476, 0.2811 | 0.5603, 0.5603 | 1.4276, -1.4276 | 400.4 uA |
| one run a train (by hand) | 0.4478, 0.2812 | 0.5604, 0.5604 | 1.4287, -1.4287 | 400.4 uA in each |

Every Gamma moves by 0.08 % or less.

![Phase noise estimate](../plots/phase_noise.png)

## What sets the converter's part

The converter's noise reaches the ring as noise of the ring current. Most of it is the master mirror XMm of hq_vi, by the following scaling of the figures above. The converter holds the master's current at V_C / R_b, so the master's own noise moves pbias and is copied into the ring source with the mirror ratio 82/8. Master and ring source units carry the same current, so the master adds 82/8 = 10.25 times the power of the ring source's own noise. The ring source's own part is 3.41 ps (2.62 and 2.19 ps in squares), which puts the master near 10.9 ps of the converter's 13.27 ps and leaves about 7.6 ps for the amplifier, R_b and the other mirrors.

No circuit was changed for this estimate. These changes would lower the converter's part:
- A larger share of the mirror in the master (more master units for the same I_X per unit), which lowers the 82/8 gain on its noise.
- Source degeneration with rppd in the master and ring source units, which lowers their current noise at the cost of headroom.
- Longer mirror devices, for less flicker noise.

The stretch row needs the converter's part below about 8.6 ps with the other parts as they are.

## Tests

`tests/test_noise.py` runs without ngspice. It integrates a flat and a 1/f^2 spectrum of known jitter, and catches a band edge that is a decade off. It recovers the amplitude and phase of a sinusoidal sensitivity from synthetic edges that ring out after each kick, the sign of a constant sensitivity, and the half-cycle move of the phase when rising and falling edges are swapped. It refuses short, reversed or empty edge lists, a missing, garbled, truncated or wrongly headed noise table (written by `tests/cases/make_noise_cases.py`), a ring netlist without hq_cco and a device on a net with no bias. It checks that fingers merge and dummies drop, and that the loop high-passes ring noise and low-passes pump noise with N 2 pi / I_CP in band.

## The doubled ring and the 32-unit master

The first change made with the 6.5 mW budget doubles the ring (every device twice as wide, source XMsrc m=164) and moves more of the mirror into the master: hq_vi's master XMm has 32 units on four R_b strings side by side, so each unit carries the current it carried before and the ring source copies the master at 164 to 32 in place of 82 to 8. The amplifier of hq_vi is doubled with the pbias load, I_CP keeps its value in amperes (three master units), and R_LP is unchanged, so the loop keeps its bandwidth. The pump, R_LP and the kick deck are as before.

`python3 benches/model.py --corner tt --no-cold-start --folder build/runs/model_tt` on these cells on the schematic ring (2026-12-22 from 15:30, 414 s wall, jitter 554 s of CPU) puts N = 12 in band 6 at V_C = 0.629 V, with a -3 dB bandwidth of 3.70 MHz at N = 12 and 3.73 MHz at N = 8. The ring draws 835.5 uA at 600.3 MHz, and q_max is 174.0 fC.

| Source | Jitter, 10 kHz to 25 MHz, schematic ring |
|---|---|
| converter (hq_vi) and its master mirror, on pbias | 7.80 ps |
| R_LP | 2.71 ps |
| ring source XMsrc, thermal | 1.82 ps |
| ring source XMsrc, flicker | 1.59 ps |
| ring stages, thermal | 1.52 ps |
| ring stages, flicker | 1.12 ps |
| pump (hq_cp) | 1.05 ps |
| total (`jitter_ps`) | 8.87 ps |

Against the first schematic estimate of 14.66 ps (converter 13.74 ps), the converter's part falls by 5.9 ps and the ring's own parts by about the square root of two. The estimate meets the 10 ps stretch on the schematic, and misses the 7 ps aimed for, which needs the converter near 5.5 ps with R_LP as it is. The estimate has not been run at ss_hot or ff_cold on these cells, nor on a drawn ring, because the ring's layout script does not draw the doubled ring yet. The phase-noise plot is not remade for the same reason.
