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
| `... --converter-parts` | also splits the converter's share by part of hq_vi, by hand only |
| `python3 benches/model.py --corner ss_hot --jitter-at-corner` | the estimate at another corner, by hand only (the rows judge tt) |

The bench prints `gamma_rms_NODE`, `gamma_dc_NODE`, `jitter_SOURCE_ps` for each source, `jitter_cpu_s` and, last, `jitter_ps`. The split of the converter's share is printed as log lines only. With `--jitter-at-corner` the bench prints the same figures at that corner, which sign-off never asks for. Any failed run, missing node, failed measure or unread noise table stops the bench with a non-zero exit before `jitter_ps` is printed. The runs go to `jitter/` in the bench's run folder.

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

The converter's part is the difference of the first two, scaled to the ring source by (I_ring / I_probe)^2. With `parts=1` the deck also writes every device's share of `converter_out` (the noise summary of ngspice) to `noise_parts.raw`, which `--converter-parts` reads. Every spectrum runs from 1 kHz to 10 GHz. Its flat part is the least density above 1 GHz and its flicker part is the rest. `.noise` runs with the default solver, because KLU breaks it.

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

The estimate meets the 15 ps row and misses the 10 ps stretch row. The parts add as squares, so the converter alone sets the total. Its noise peaked near 700 kHz at about -93 dBc/Hz, where the loop no longer removes it (the plot of that run was replaced by the one in the section "On the drawn ring").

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

## What sets the converter's part

The converter's noise reaches the ring as noise of the ring current. Most of it is the master mirror XMm of hq_vi, by the following scaling of the figures above. The converter holds the master's current at V_C / R_b, so the master's own noise moves pbias and is copied into the ring source with the mirror ratio 82/8. Master and ring source units carry the same current, so the master adds 82/8 = 10.25 times the power of the ring source's own noise. The ring source's own part is 3.41 ps (2.62 and 2.19 ps in squares), which puts the master near 10.9 ps of the converter's 13.27 ps and leaves about 7.6 ps for the amplifier, R_b and the other mirrors.

No circuit was changed for this estimate. These changes would lower the converter's part:
- A larger share of the mirror in the master (more master units for the same I_X per unit), which lowers the 82/8 gain on its noise.
- Source degeneration with rppd in the master and ring source units, which lowers their current noise at the cost of headroom.
- Longer mirror devices, for less flicker noise.

The stretch row needs the converter's part below about 8.6 ps with the other parts as they are.

## Tests

`tests/test_noise.py` runs without ngspice. It integrates a flat and a 1/f^2 spectrum of known jitter, and catches a band edge that is a decade off. It recovers the amplitude and phase of a sinusoidal sensitivity from synthetic edges that ring out after each kick, the sign of a constant sensitivity, and the half-cycle move of the phase when rising and falling edges are swapped. It refuses short, reversed or empty edge lists, a missing, garbled, truncated or wrongly headed noise table (written by `tests/cases/make_noise_cases.py`), a ring netlist without hq_cco and a device on a net with no bias. It checks that fingers merge and dummies drop, and that the loop high-passes ring noise and low-passes pump noise with N 2 pi / I_CP in band. For the converter's parts it reads an ASCII raw file with names that hold spaces, checks that the device shares add up to the output and that a missing share is caught, refuses a truncated or garbled raw file, groups the shares by part of hq_vi without the probe, and checks that the parts' jitter adds as squares.

## The doubled ring and the 32-unit master

The cells of commit 3606324, which are on main, double the ring (every device twice as wide, source XMsrc m=164) and put 32 units in hq_vi's master on four R_b strings, so the ring copies the master at 164 to 32 in place of 82 to 8. Each master unit carries the current it carried before, I_CP keeps its value in amperes (three master units) and R_LP is unchanged, so the loop keeps its bandwidth. The pump, R_LP and the kick deck are as before.

On these cells `build/venv/bin/python benches/model.py --corner tt --no-cold-start --folder build/runs/model_tt` (schematic ring, 2026-12-22 from 23:12) puts N = 12 in band 6 at V_C = 0.629 V, with a -3 dB bandwidth of 3.70 MHz at N = 12 and 3.73 MHz at N = 8. The ring draws 835.5 uA at 600.3 MHz. The other two corners come from the same command with `--corner ss_hot --jitter-at-corner --converter-parts` (from 23:28) and `--corner ff_cold --jitter-at-corner --converter-parts` (from 23:33). There N = 12 sits in band 7 at 0.689 V (ss_hot) and in band 4 at 0.638 V (ff_cold).

| Source, schematic ring | tt | ss_hot | ff_cold |
|---|---|---|---|
| converter (hq_vi) and its master mirror, on pbias | 7.83 ps | 7.75 ps | 7.57 ps |
| R_LP | 2.71 ps | 2.84 ps | 2.45 ps |
| ring source XMsrc, thermal | 1.82 ps | 1.75 ps | 1.84 ps |
| ring source XMsrc, flicker | 1.60 ps | 1.55 ps | 1.59 ps |
| ring stages, thermal | 1.52 ps | 1.33 ps | 1.46 ps |
| ring stages, flicker | 1.11 ps | 0.73 ps | 1.11 ps |
| pump (hq_cp) | 1.05 ps | 1.09 ps | 0.96 ps |
| total (`jitter_ps`) | 8.89 ps | 8.78 ps | 8.57 ps |

The estimate meets the 10 ps stretch row on these cells and misses the 7 ps aimed for. The run of the same command on 2026-12-22 from 15:30, recorded here before, gave 8.87 ps with the converter at 7.80 ps.

## The converter's share by part

With `--converter-parts` the bench runs the noise deck with `parts=1` and splits the converter's share by part of hq_vi. Each device's share of `converter_out` is read from ngspice's noise summary, the probe's own share is left out, and each part then goes alone through the converter's path: scaled from one master unit to the ring source, through the mean sensitivity of vr and through the loop. The parts add as squares to the converter's share.

| Part | Devices of hq_vi |
|---|---|
| master | XMm |
| r_b | XRb0, XRb1, XRb2, XRbs and the band switches XMb0 to XMb2 |
| amplifier_inputs | both input pairs and their degeneration, XMp1, XMp2, XMn1, XMn2, XRp1, XRp2, XRn1, XRn2 |
| amplifier_mirrors | XMn3 to XMn6, XMp3, XMp4 |
| amplifier_tails_and_rest | every other device of hq_vi (tails, start-up, ceiling, the input filter where there is one) |
| outside | the pump, the bias line and the deck's own resistors |

On the 32-unit cells the runs of the section above gave:

| Part, 32-unit cells | tt | ss_hot | ff_cold |
|---|---|---|---|
| master | 5.45 ps | 5.19 ps | 5.56 ps |
| amplifier_mirrors | 4.22 ps | 4.11 ps | 3.96 ps |
| input filter XRf (then in amplifier_tails_and_rest) | 2.53 ps | 2.71 ps | 2.20 ps |
| amplifier_inputs | 2.36 ps | 2.65 ps | 2.04 ps |
| r_b | 1.33 ps | 1.32 ps | 1.24 ps |
| rest of hq_vi | 0.17 ps | 0.30 ps | 0.14 ps |

The filter's row comes from the run at tt of `--converter-parts` (2026-12-22 from 23:21) and the runs above, in which the split still had a part of its own for XRf.

The master's part agrees with the scaling of the first ring. The master's units and the ring source's carry the same current, so the master adds 164/32 times the power of the ring source's own noise, and at tt sqrt(164/32) times 2.42 ps (1.82 and 1.60 ps in squares) is 5.48 ps, against 5.45 ps from the split. The amplifier and its input filter together gave as much as the master. Their noise reaches I_X as a voltage over R_b, so more master units do not lower it. How each part scales is set out in "hq_vi: noise of the converter".

## The 80-unit master

Three attempts were run through the estimate, each by `build/venv/bin/python benches/model.py --corner tt --no-cold-start --converter-parts --folder build/runs/aN_model_tt` on the schematic ring, on 2026-12-23 from 00:15, 00:34 and 01:10:

| Attempt | Cells | `jitter_ps` | converter | master | mirrors | inputs | input filter | r_b | -3 dB, N = 8 / 12 | C_ripple fitted |
|---|---|---|---|---|---|---|---|---|---|---|
| 32-unit cells | commit 3606324 | 8.89 ps | 7.83 ps | 5.45 ps | 4.22 ps | 2.36 ps | 2.53 ps | 1.33 ps | 3.73 / 3.70 MHz | 0.787 pF |
| 1 | 64 units on eight strings, mirrors 0.6 um long (PMOS mirror 8u), input filter 1.6 kOhm and 400 fF, PMOS tail 16 units, NMOS-pair degeneration 0.6 kOhm | 7.19 ps | 5.73 ps | 3.86 ps | 3.01 ps | 2.60 ps | 1.04 ps | 1.00 ps | 3.75 / 4.01 MHz | 1.120 pF |
| 2 | as 1 with 80 units on ten strings and 0.3 kOhm of NMOS-pair degeneration | 6.90 ps | 5.37 ps | 3.46 ps | 2.90 ps | 2.55 ps | 1.04 ps | 0.90 ps | 3.75 / 4.02 MHz | 1.120 pF |
| 3 | as 2 with no input filter and 0.6 kOhm of NMOS-pair degeneration, the design now | 6.58 ps | 5.05 ps | 3.27 ps | 2.85 ps | 2.45 ps | none | 0.85 ps | 3.71 / 3.91 MHz | 0.725 pF |

Attempt 1 was not committed. Attempt 2 met the 7 ps aimed for, but its low degeneration let the ceiling on I_X go (see "hq_vi: noise of the converter"), and its input filter's 400 fF loaded V_C beside C_ripple, which the fit read as 1.12 pF and which took the loop's phase margin from 64 to 65 degrees down to 59 to 61 degrees. Attempt 3 is the design now. Its C_ripple of 0.725 pF is below that of the 32-unit cells, whose filter loaded V_C with 50 fF, and the loop's phase margin is 65.5 to 66.1 degrees at tt.

From attempt 1 on, the fit puts N = 12 in band 7 at V_C = 0.573 V, where the 32-unit cells had band 6 at 0.629 V. Every band runs about 0.7 % slower at V_mid (band 6 at 574.8 in place of 578.6 MHz, band 7 at 621.6 in place of 625.7 MHz), because the amplifier's offset fell (vr sits 6.4 mV above V_C in place of 11.2 mV, converter deck at tt, band 6, 600 MHz), and that brings band 7 nearer 600 MHz at V_mid than band 6. The amplifier's share reaches the ring in proportion to 1 / V_C, so it is about a tenth larger in band 7 than it would be in band 6.

The design of attempt 3 was then run with the cold start at the three corners, as `build/venv/bin/python benches/model.py --corner tt --converter-parts --folder build/runs/g_model_tt` and the same with `--corner ss_hot --jitter-at-corner` and `--corner ff_cold --jitter-at-corner`, on 2026-12-23 from 01:19, 01:26 and 01:32:

| Figure, schematic ring | tt | ss_hot | ff_cold |
|---|---|---|---|
| band and V_C at N = 12 | 7, 0.573 V | 7, 0.693 V | 4, 0.644 V |
| ring current at 600 MHz | 838.7 uA | 896.4 uA | 795.5 uA |
| converter (hq_vi) and its master mirror | 5.05 ps | 4.94 ps | 4.69 ps |
| of which master | 3.27 ps | 3.20 ps | 3.46 ps |
| of which amplifier_mirrors | 2.85 ps | 2.59 ps | 2.36 ps |
| of which amplifier_inputs | 2.45 ps | 2.60 ps | 1.97 ps |
| of which r_b | 0.85 ps | 0.82 ps | 0.77 ps |
| of which the rest of hq_vi | 0.14 ps | 0.27 ps | 0.11 ps |
| R_LP | 2.84 ps | 2.86 ps | 2.46 ps |
| ring source XMsrc, thermal | 1.75 ps | 1.71 ps | 1.82 ps |
| ring source XMsrc, flicker | 1.49 ps | 1.51 ps | 1.57 ps |
| ring stages, thermal | 1.45 ps | 1.54 ps | 1.43 ps |
| ring stages, flicker | 1.09 ps | 1.29 ps | 1.08 ps |
| pump (hq_cp) | 1.08 ps | 1.09 ps | 0.96 ps |
| total (`jitter_ps`) | 6.58 ps | 6.56 ps | 6.16 ps |
| -3 dB bandwidth, N = 8 / N = 12 | 3.71 / 3.91 MHz | 3.69 / 3.51 MHz | 3.79 / 3.69 MHz |
| `lock_time_us` | 7.98 | 8.44 | 9.02 |

The estimate meets the 7 ps aimed for at the three corners on the schematic ring. The converter is still the largest part, with the master, the mirrors and the input pairs close together, and R_LP comes next. That schematic ring gave its stage PMOS devices as one 20 um finger, which the kit's model makes weaker than the drawn fingers (note "hq_cco: one wide finger in the schematic"), so it ran slower and at a higher current than the drawn ring. The section below gives the estimate on the drawn ring.

## On the drawn ring

The master was then redrawn as 20 units of the ring source's 8 um finger, the unit of the drawn source (41 of them), so the ring still copies the master at about 2 to 1 (note "hq_cco: one wide finger in the schematic", section "Mirror unit"), and the converters of the phase generator took the sizes of attempt 16 of the converter mismatch note. On commit f672605 with the extracted ring, 2026-12-23 from 03:56 (tt) and 04:05 (ss_hot and ff_cold):

    HQ_EXTRACTED=build/extracted python3 benches/model.py --corner tt --plot doc/plots/phase_noise.png
    HQ_EXTRACTED=build/extracted python3 benches/model.py --corner CORNER --jitter-at-corner

| Figure, extracted ring | tt | ss_hot | ff_cold |
|---|---|---|---|
| band and V_C at N = 12 | 5, 0.604 V | 7, 0.600 V | 2, 0.642 V |
| ring current at 600 MHz | 725.1 uA | 780.5 uA | 681.1 uA |
| converter (hq_vi) and its master mirror | 5.27 ps | 5.43 ps | 4.79 ps |
| R_LP | 2.85 ps | 3.19 ps | 2.53 ps |
| ring source XMsrc, thermal | 1.99 ps | 1.88 ps | 1.99 ps |
| ring source XMsrc, flicker | 1.57 ps | 1.46 ps | 1.54 ps |
| ring stages, thermal | 1.43 ps | 1.51 ps | 1.41 ps |
| ring stages, flicker | 0.92 ps | 1.03 ps | 0.87 ps |
| pump (hq_cp) | 1.12 ps | 1.21 ps | 1.03 ps |
| total (`jitter_ps`) | 6.82 ps | 7.08 ps | 6.29 ps |
| -3 dB bandwidth, N = 8 / N = 12 | 3.84 / 3.85 MHz | 3.71 / 3.95 MHz | 3.97 / 3.95 MHz |
| `lock_time_us` | 8.40 | 8.44 | 8.44 |

At tt the estimate is 6.82 ps, within the 7 ps aimed for, and meets the stretch row of 10 ps with 3.2 ps of margin. The drawn ring runs faster than the schematic ring at the same current, so it needs less current at 600 MHz (725 uA against 839 uA at tt), and its own parts grow a little against the schematic run. The estimate at ss_hot (7.08 ps) and ff_cold (6.29 ps) is by hand, because the rows judge tt. The plot below is the one of the tt run.

![Phase noise estimate, drawn ring, tt](../plots/phase_noise.png)
