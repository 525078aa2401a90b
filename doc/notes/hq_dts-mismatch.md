# hq_dts: quadrature spacing over mismatch

Source of every figure here: the schematic (kit models with their mismatch sections, estimated wire loads, no layout extracted), made by `benches/quadrature.py` on the deck `benches/blocks/hq_dts.sp` on 2026-12-20 and 2026-12-21. A hand run with `--samples N` takes mismatch samples 1 to N with the kit's `_mismatch` library sections and `.option seed=N`, as sign-off does. Every device of every cell varies unless the run names `--ideal` (those cells take no mismatch) or `--vary` (only that cell, or only the named devices of it, take mismatch). The hand runs hold band 6 and V_C fixed (0.6037 V for attempts 1 to 3, 0.6019 V after), so the ring runs at 602 to 604 MHz in every sample. The sign-off run tunes each sample to 600 MHz on its own.

Sigma is the standard deviation of all spacings (four a sample) from 90 degrees. Worst is the largest distance from 90 degrees of any spacing, which is the sample's `quadrature_error_deg`. With 20 samples, sigma is known to about 16 %, and to about 25 % with 8.

## What limits the spacing

The spread comes in comparable shares from the ring and from each group of converter devices, so no single change moves it far.

| Devices that vary | Command (all with `--corner tt --band 6 --vc 0.6019`) | Samples | Sigma at the pins (deg) | Sigma at the converter outputs (deg) | Worst (deg) |
|---|---|---|---|---|---|
| ring only | `--ideal hq_dts,hq_gate,hq_dts_bias,hq_vi,hq_prescaler --samples 12`, V_C 0.6037 V | 12 | 0.717 | | 1.855 |
| every hq_dts device | `--vary hq_dts --samples 16` | 16 | 0.980 | 0.929 | 2.439 |
| input pair | `--vary hq_dts:XMinn,XMinp --samples 12` | 12 | 0.410 | 0.407 | 0.938 |
| mirror | `--vary hq_dts:XMref,XMamp --samples 12` | 12 | 0.480 | 0.475 | 1.386 |
| output inverter | `--vary hq_dts:XMoutp,XMoutn --samples 8` | 8 | 0.563 | 0.475 | 1.163 |
| tail | `--vary hq_dts:XMtail --samples 5` | 5 | 0.190 | 0.184 | 0.463 |
| every hq_gate device | `--vary hq_gate --samples 12` | 12 | 0.479 | 0.268 | 1.175 |

The ring-only run was made on attempt 1's cells, with the same ring as now. In the run with every hq_dts device varying, samples 1 to 12 had the hold pair at l=20u and samples 13 to 16 at l=8u (the cell as committed).

The ring alone gives 0.72 degree, which is most of the 0.8 degree aimed for. The converter adds about 0.93 degree, shared between the output inverter, the mirror and the input pair, and the gates about 0.48 degree. The gates' hold-down pairs act on the converter outputs, so the gates' own mismatch shows there too. Halving any one share needs four times its area. The input pair cannot grow, because it loads the ring. A larger mirror or output inverter loads the amp node, which slows the edge that the output inverter times, and it raises the phase generator's power over its 2.1 mW budget (attempts 10 and 11).

The step that paid was averaging. Each gate carries an NMOS hold-down driven by the opposite phase (clk180 for clk0, clk270 for clk90). The two hold-downs form a cross-coupled pair across the complementary converter outputs, so each rising edge waits for the other output's falling edge and the errors of the two converters average.

## Attempts

Attempts 1 to 7 vary every device of every cell, with the command `python3 benches/quadrature.py --corner tt --band 6 --vc V --samples N --jobs 3` on the cells as the row describes. Attempts 1 to 5 keep the first hold, which pulled amp to vdd.

| # | Change | Samples | Sigma at the pins (deg) | Sigma at the converter outputs (deg) | Worst (deg) | Samples over 3 degrees |
|---|---|---|---|---|---|---|
| 1 | Converter on the new bias line: tail 12 units (3 I_X), pair 3u/0.15u, mirror 3u/0.5u, output 4u/0.18u and 3u/0.18u. Gate pin path at 0.2u (NAND 6u, 2u, 5u, 5u; pin inverter 12u and 8u) | 20 | 1.471 | 1.315 | 3.420 | 2 (samples 5 and 11) |
| 2 | As 1, with an NMOS hold-down of w=1u l=0.13u from the opposite phase in each gate | 20 | 1.165 | 1.062 | 2.872 | 0 |
| 3 | As 2 with the hold-down at 2u and the converter's output NMOS at 2.4u | 20 | 1.164 | 1.152 | 2.837 | 0 |
| 4 | As 2 with the mirror at 3u/0.4u and the output NMOS at 2u, to narrow the duty cycle over the corners | 20 | 1.164 | 1.102 | 3.139 | 1 (sample 10) |
| 5 | As 4 with the mirror back at 3u/0.5u | 20 | 1.132 | 1.065 | 2.906 | 0 |
| 6 | As 5 with the hold that pulls amp to vss, the hold-down switched off by clr_b (two 1.6u devices in series) and the output NMOS at 1.7u | 20 | 1.265 | 1.111 | 3.001 | 1 (sample 2) |
| 7 | As 6 with the hold-down at two 2u devices and the hold gated on tbias | 20 | 1.105 | 1.003 | 3.136 | 1 (sample 4) |

Attempts 8 to 11 vary only hq_dts (`--vary hq_dts`), so that a change in the converter is not hidden by the ring's spread. Each is compared with the committed cell on the same samples, taken from the run with every hq_dts device varying.

| # | Change | Samples | Sigma at the pins (deg) | Committed cell, same samples (deg) | Worst (deg) | Phase generator supply, no mismatch (uA) |
|---|---|---|---|---|---|---|
| 8 | Mirror at 2u/0.75u, same area at a higher overdrive | 6 | 0.707 | 0.714 | 1.246 | not run |
| 9 | Output inverter at 3u and 1.3u, for a faster amp node | 6 | 0.832 | 0.714 | 1.845 | not run |
| 10 | Output inverter at l=0.25u, same widths | 5 | 0.713 | 0.701 | 1.404 | 1766 |
| 11 | Two-stage output (1.5u and 0.6u, then 4u and 2u, pair inputs swapped to keep the polarity) | not run | | | | 1758 |

The committed cell draws 1747 uA in the same run. The budget of 2.1 mW at 1.2 V is 1750 uA. Attempt 11 also put the duty cycle at the converter outputs at 44.7 %, and a mirror at 3u/1u (not run over mismatch) drew 1793 uA. The supply figures come from the deck line of `python3 benches/quadrature.py --corner tt --band 6 --vc 0.6019` with the cell as the row describes.

None of attempts 8 to 11 moves sigma by more than the samples can resolve, while each of 10 and 11 costs power over the budget, so the committed cell is that of attempt 7.

## Sign-off run

`signoff sim signoff/hadal_quad.toml quadrature --corner tt --samples 20 -j 2`, run from 2026-12-20 23:45 to 2026-12-21 00:17 on the cells of attempt 7, tunes each sample to 600 MHz and gives the rows quadrature_mismatch (every sample within 3 degrees) and duty_stretch (every sample within 48 to 52 %). One sample takes about 3 minutes on one core.

| Figure | Result |
|---|---|
| Sigma at the pins, 80 spacings | 1.105 deg |
| Sigma at the converter outputs | 1.004 deg |
| Worst sample (quadrature_error_deg) | 3.127 deg, sample 4 (spacings 90.71, 91.39, 91.02, 86.87 deg) |
| Next worst | 2.576 deg (sample 2), 2.213 deg (sample 11) |
| Samples over 3 degrees | 1 of 20 |
| Worst duty error (duty_error_pct) | 1.108 %, sample 4 |
| Phase generator power over the samples | 2063 to 2115 uW |

The row quadrature_mismatch misses by one sample. In sample 4 the spacing from clk270 to clk0 is 88.22 degrees at the converter outputs and 86.87 degrees at the pins, so the gates add a part of the error. The duty stretch row is met.

## On the drawn ring

With hq_cco extracted from its layout, the same 20 samples were run by the sign-off bench `quadrature` in `.ci/run` on a clean clone (2026-12-21 from 07:15), and the same figures came from `signoff sim signoff/hadal_quad.toml quadrature --corner tt` the same morning. The worst spacing is 3.350 degrees (sample 8), and two samples of 20 lie over 3 degrees, with values from 0.635 to 3.350 degrees. The worst duty error is 1.504 % (sample 14). Without mismatch, the drawn ring's spacing is 0.43 to 0.47 degrees off 90 at the three corners, against about 0.02 degrees on the schematic, and that offset adds to every sample. Its cause in the layout is not traced yet. No design change was made for this run, so it is not counted as an attempt.

## Attempts with the 6.5 mW budget

The plan's power budget now allows 4.4 mW for the phase generator and 1.0 mW for the ring, so the ring and its loads were scaled together, which keeps the frequency and halves the variance of each part's area-driven spread, so its sigma falls by about the square root of two.

| # | Change | Where | Samples | Sigma at the pins (deg) | Sigma at the converter outputs (deg) | Worst (deg) | Samples over 3 degrees |
|---|---|---|---|---|---|---|---|
| 12 | Every ring device twice as wide (XMsrc m=164, XCdec m=2); converter tail m=24, pair 6u, mirror 6u, output 8u and 3.4u; tail bias line doubled; hq_vi master m=32 on four R_b strings (see the jitter estimate note) | schematic | 20 | 0.871 | 0.828 | 2.296 (sample 4) | 0 |

Command: `python3 benches/quadrature.py --corner tt --samples 20 --jobs 4 --folder build/runs/quad_mc`, on 2026-12-22 from 15:30 (689 s wall, 2616 s CPU), each sample tuned to 600 MHz. The worst duty error is 1.84 %. The same cells without mismatch (`python3 benches/quadrature.py --corner tt --folder build/runs/quad_tt`) give a spacing error of 0.016 degree at the pins, a duty error of 1.15 %, a tail margin of -117 mV at the input crossings (tail 308 uA, Vdsat 173 mV) and a phase generator supply of 2647 uA, 3.18 mW, at 601.7 MHz. Band 6 runs at 578.5 MHz at V_C = 0.6 V, against about 600 MHz before the doubling, so the tuning range moves down by about 4 %. The tuning bench gives tuning_high_mhz = 657.85 MHz at ss_hot on these cells (`python3 benches/tuning.py --corner ss_hot`, 2026-12-23 00:22).

Attempt 12 is a schematic figure. Its ring and the schematic runs of attempts 13 to 16 below share a fault found later: the schematic gave the stage PMOS devices as one finger of 20 um, which the kit's model makes about 37 % weaker than the four drawn fingers of 5 um, so the schematic ring ran about 20 % slower than the drawn one (note "hq_cco: one wide finger in the schematic"). The spreads below compare cells on that one schematic ring and stand as comparisons. The figures on the drawn ring are in the section "Attempts 12 and 16 on the drawn ring".

### Shares on the cells of attempt 12

Each row varies only the devices named, with `python3 benches/quadrature.py --corner tt --band 6 --vc 0.6314 --vary DEVICES --samples 20 --jobs 3`, run on 2026-12-22 from 23:16 and on 2026-12-23. Band 6 at V_C = 0.6314 V is the point that the tuned run without mismatch finds (601.7 MHz).

| Devices that vary (`--vary`) | Samples | Sigma at the pins (deg) | Sigma at the converter outputs (deg) | Worst (deg) |
|---|---|---|---|---|
| ring only (`hq_cco`) | 20 | 0.509 | 0.512 | 1.373 |
| every hq_dts device (`hq_dts`) | 20 | 0.645 | 0.647 | 1.666 |
| output inverter (`hq_dts:XMoutp,XMoutn`) | 20 | 0.428 | 0.382 | 0.998 |
| input pair (`hq_dts:XMinn,XMinp`) | 20 | 0.373 | 0.386 | 0.991 |
| mirror (`hq_dts:XMref,XMamp`) | 20 | 0.342 | 0.364 | 0.941 |
| every hq_gate device (`hq_gate`) | 20 | 0.380 | 0.122 | 1.031 |
| pin inverter (`hq_gate:XPo,XNo`) | 20 | 0.332 | 0.007 | 1.082 |

The variances of the ring, the converters and the gates add up to 0.82 square degrees, against 0.76 for every device at once, which is within what 20 samples resolve. The ring's 0.26 square degrees are outside the converter and the gates, so a sigma of 0.75 degree (0.56 square degrees) needs the converters and the gates together to fall from about 0.56 to about 0.30 square degrees.

### Length mismatch in the kit

The kit's ngspice mismatch models vary each device's threshold and mobility by an amount that falls with the square root of its gate area, and its drawn width and length by 4 nm and 2 nm for each instance, whatever its width or multiplier. For a short PMOS the length term matters as much as the area term, because the threshold rolls off with length, so widening a short PMOS leaves most of its spread in place. That is why doubling the widths of the gate's pin path gave little in the screens below, while a longer pin PMOS or a longer input pair gave more. A longer PMOS at the same drive costs gate area, which loads the node that drives it.

### Screens over nine samples

Each screen runs samples 1 to 9 with only the named devices varying, at band 6 and V_C = 0.6314 V, with the cell as the row describes copied into circuits/ for the run, and compares with the same nine samples of the cell before the change. The same seed gives the same random draws scaled by each device's area, so a paired comparison over nine samples shows a change that 20 unpaired samples would not.

| Cell under test | Change | `--vary` | Sigma at the pins, changed (deg) | Same samples before (deg) |
|---|---|---|---|---|
| attempt 12 | mirror 6u/1u | `hq_dts:XMref,XMamp` | 0.208 | 0.260 |
| attempt 12 | gate NAND and pin inverter twice as wide at 0.2u | `hq_gate` | 0.333 | 0.357 |
| attempt 12 | the same | `hq_gate:XPo,XNo` | 0.286 | 0.340 |
| attempt 12 | pin inverter 18u/12u at 0.3u, NAND twice as wide | `hq_gate:XPo,XNo` | 0.252 | 0.340 |
| attempt 12 | the same | `hq_gate` | 0.309 | 0.357 |
| attempt 12 | pin inverter 18u/12u at 0.3u, NAND as before | `hq_gate` | 0.384 | 0.357 |
| attempt 12 | converter output inverter 16u/6.8u | `hq_dts:XMoutp,XMoutn` | 0.447 | 0.385 |
| attempt 12 | output NMOS 6.8u/0.36u | `hq_dts:XMoutp,XMoutn` | 0.394 | 0.385 |
| attempt 12 | output PMOS 10u/0.24u | `hq_dts:XMoutp` | 0.277 | 0.313 |
| attempt 12 | input pair 7u/0.18u | `hq_dts:XMinn,XMinp` | 0.264 | 0.361 |
| attempt 13 | gate as in attempt 12 | `hq_dts` | 0.726 | 0.800 |
| attempt 13 | tail as 24 separate devices | `hq_dts` | 0.798 | 0.800 |
| attempt 13 | mirror 4u/0.75u | `hq_dts` | 0.747 | 0.800 |
| attempt 13 | output PMOS 10u/0.24u | `hq_dts` | 0.805 | 0.800 |
| attempt 14 | NAND clock NMOS 7u, pin inverter 15u/10u at 0.25u | `hq_gate` | 0.281 | 0.316 |

Commands: `python3 benches/quadrature.py --corner tt --band 6 --vc 0.6314 --vary DEVICES --samples 9 --jobs 3`, run on 2026-12-22 and 2026-12-23. The cells of attempts 13 and 14 run slower than 600 MHz at this point (about 577 MHz), which holds for both sides of each comparison.

The output inverter cannot gain from width, because its gate area slows the amp node, whose slope turns the inverter's threshold error into time. A larger NAND on the converter output slows that output, so the converter's own spread grows by more than the gate's falls (second row of the attempt 13 screens). The mirror at 6u/1u also widened the duty cycle's spread over the corners, to 46.78 % at ss_hot and 53.21 % at ff_cold at the pins (`--corner ss_hot --band 7 --vc 0.6864` and `--corner ff_cold --band 4 --vc 0.6398`, against 48.52 and 52.58 % before), so the mirror of attempts 14 to 16 keeps the area of the first one at a lower gm.

### Attempts 13 to 16

Each attempt runs `python3 benches/quadrature.py --corner tt --samples 20 --jobs 3 --folder build/runs/mc_NAME` on the cells as the row describes, each sample tuned to 600 MHz, on 2026-12-23. Every row keeps the ring, hq_vi and hq_dts_bias of attempt 12.

| # | Change | Sigma at the pins (deg) | Sigma at the converter outputs (deg) | Worst (deg) | Worst duty error (%) |
|---|---|---|---|---|---|
| 12 | cells on the main line, for comparison | 0.871 | 0.828 | 2.296 (sample 4) | 1.84 |
| 13 | input pair 7u/0.18u; tail drawn as one device of 24 fingers with shared drains (w=96u l=0.3u ng=24); gate NAND twice as wide (12u, 4u, 10u, 20u) and pin inverter 18u/12u at 0.3u | 0.831 | 0.794 | 1.920 (sample 9) | 1.41 |
| 14 | as 13 with the mirror at 4u/0.75u and the gate as in 12 except its series NMOS XNn2 at 20u | 0.775 | 0.691 | 1.977 (sample 4) | 1.77 |
| 15 | as 14 with the NAND's clock NMOS at 7u, pin inverter 15u/11.5u at 0.25u, hold-down pair 3u/0.2u | 0.764 | 0.686 | 1.980 (sample 4) | 2.21 |
| 16 | as 15 with the pin NMOS at 14u, to centre the duty cycle | 0.769 | 0.686 | 2.010 (sample 4) | 1.77 |

Attempt 13 took 415 s of wall time, attempts 14 to 16 between 414 and 665 s. No sample of any attempt lies over 3 degrees. Attempt 15 misses the duty stretch row (48 to 52 % over mismatch) because its pins sit at 51.6 % at tt without mismatch, so attempt 16 moves them to 51.1 % with a stronger pin NMOS. The committed cells are those of attempt 16. Their sigma of 0.769 degree is 12 % under attempt 12's and misses the 0.75 degree aimed for, a gap that 20 samples (about 16 % on sigma) cannot resolve from zero. The worst sample keeps 0.99 degree of margin to the 3 degree row, on the schematic.

The pair at 7u/0.18u keeps W/L near 40 but has 40 % more gate area, so it loads the ring more. With the cells of attempt 16, the tuning bench (`python3 benches/tuning.py --corner ss_hot`, 2026-12-23) gives tuning_high_mhz = 628.55 MHz at ss_hot, against 657.85 MHz on the cells of attempt 12 (same command, 2026-12-23 00:22), so the range_high row (600 MHz) holds with 4.8 % of margin on the schematic. The drawn ring will lose some of that margin to its wiring. The heavier ring also asks for a little more I_X at 600 MHz (band 7 in place of band 6 at tt), which raises the converter tail current and moves the tail margin by -7 mV at tt (see the note on the pre-amplifier).

| Figure, no mismatch (`python3 benches/quadrature.py --corner CORNER`) | tt | ss_hot | ff_cold |
|---|---|---|---|
| Band, V_C | 7, 0.6089 V | 7, 0.7347 V | 5, 0.6280 V |
| quadrature_error_deg | 0.0106 | 0.0029 | 0.0131 |
| Duty at the converter outputs (%) | 49.97 | 46.27 | 51.63 |
| Duty at the pins (%) | 51.13 | 47.93 | 52.30 |
| phase_power_uw | 3456 | 2836 | 4171 |
| Same figures on the cells of attempt 12: error (deg), pin duty (%), power (uW) | 0.0163, 51.15, 3177 | 0.0212, 48.52, 2718 | 0.0111, 52.58, 3802 |

The phase generator stays within its 4.4 mW budget at tt (3456 uW at 602.0 MHz). The whole core's power was not run on these cells.

## Attempts 12 and 16 on the drawn ring

Both runs use the doubled ring as drawn and extracted (note "hq_cco: systematic tap spacing of the drawn ring", every tap shielded on both sides), with `HQ_EXTRACTED=build/extracted python3 benches/quadrature.py --corner tt --samples 20 --jobs N --folder FOLDER`, each sample tuned to 600 MHz, on 2026-12-23. The first holds the cells of attempt 12 with the converter's 32-unit master of 2 um units (commit 96260d6, from 00:44, four samples at once). The second holds the cells of attempt 16, the converter of the jitter estimate note (a master of 20 units of the ring source's 8 um finger) and the tail line on the same unit (commit f672605, from 03:42, three at once).

| Cells | Sigma at the pins (deg) | Sigma at the converter outputs (deg) | Worst (deg) | Samples over 3 degrees | Worst duty error (%) |
|---|---|---|---|---|---|
| attempt 12 | 0.806 | 0.711 | 2.096 (sample 5) | 0 | 2.14 |
| attempt 16 | 0.768 | 0.726 | 1.958 (sample 15) | 0 | 2.22 |

The row quadrature_mismatch (3 degrees at most over the 20 samples) is met on the drawn ring with 1.04 degrees of margin. The sigma of 0.768 degree lies within the spread that 20 samples give of the 0.75 degree aimed for. The duty stretch row (2 % at most) is missed by 0.22 % in sample 18 and gates nothing.

Without mismatch the drawn ring with the cells of attempt 16 gives (`HQ_EXTRACTED=build/extracted python3 benches/quadrature.py --corner CORNER`, commit f672605, 2026-12-23 03:42):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| quadrature_error_deg | 0.0103 | 0.0181 | 0.0134 |
| Duty at the pins (%) | 51.69 | 48.75 | 52.70 |
| tail_margin_mv | -114 | -179 | -7 |
| phase_power_uw | 3257 | 2745 | 3934 |

The systematic part is under the 0.15 degree aimed for at every corner.


## In sign-off

The sign-off bench gave the same 20 samples in the clean-clone CI runs of commits f13102e and 103ded4 on 2026-12-23 (sign-off bench `quadrature`, its own seed for each sample): worst spacing 1.9576 degrees (sample 15), sigma 0.768 degree over the 80 spacings, duty 51.726 % mean and 0.249 % sigma over the 80 pins, worst duty error 2.2217 % (sample 4), from `make mismatch RUN_FOLDER=build/signoff/hadal_quad` on run 103ded4's folder. The row quadrature_mismatch is off the pending list. The duty stretch row stays missed, because the pins sit 1.7 % above 50 % at tt without mismatch, and is kept on the pending list as a finding.

## Since the hold-down pair was widened

The gate's hold-down pair is now 6 um (XNc and XNce), which corrects the duty cycle where the converters run long (note "Output clocks: duty cycle at fast transistors and 125 C"); the rest of the cells are those of attempt 16. The sign-off bench on these cells (`signoff sim signoff/hadal_quad.toml quadrature --corner tt`, its 20 samples, commit e2b5312, 2026-12-24), read with `python3 hq/mismatch.py FOLDER/spec/quadrature`, gives a worst spacing of 2.1995 degrees (sample 19) and a sigma of 0.878 degree over the 80 spacings, against 1.9576 and 0.768 before, because the pair's devices now take part in every rising edge. The duty cycle over the 80 pins is 50.372 % with a sigma of 0.301 %, and the worst duty error is 1.1686 % (sample 19), so the duty stretch row is met and has left the pending list. The row quadrature_mismatch is met with 0.80 degree of margin.
