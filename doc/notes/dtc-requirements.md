# DTC requirements

In the fractional-N mode hq_dtc sits between ref and hq_pfd and delays each reference edge by its code times its step. Once a reference period the logic sets the code to the accumulator's residue times a gain in codes per VCO period, so the delayed reference edge lands where fb lands and the PFD never sees the divider's quantisation. The logic calibrates that gain against the VCO period, so the step itself may move with the corner.

Until the circuit exists, the model and the logic's cosimulation use the behavioural DTC `hq.frac.dtc_for(corner)`: a step, a bow-shaped INL, the corner's spread of the step as a gain error, and white jitter that grows as the square root of the code. The figures of that DTC are the requirement that the circuit is built to. They were derived with the phase-domain model on the committed parameter sets (`tests/cases/parameters_CORNER.json`, fitted on the schematic blocks with the drawn ring), except the corner spread of the step, which comes from an ngspice run of kit inverters (schematic).

## Requirements

| Quantity | Requirement | Behavioural DTC at tt, ss_hot, ff_cold |
|---|---|---|
| Code | 8 bits, changed once a reference period | 0 to 255 |
| Range (255 steps) | at least 2.5 ns at every corner, one VCO period at 400 MHz | 3.698, 5.235, 2.641 ns |
| Step | 14.5 ps at tt, at least 9.8 ps at every corner | 14.50, 20.53, 10.36 ps |
| INL | a bow of at most 1 step from the line through both ends, no larger wiggle | 1 step at mid-code, 0 at both ends |
| Random jitter | at most 2 ps rms at full code, falling as the square root of the code | 2 ps at full code |
| Power | under 0.5 mW at 50 MHz | not modelled |
| Gain the calibration must reach | 81 to 241 codes a VCO period (gain word 20784 to 61783) | see "Gain range" |
| Delay at code 0 | below the delay from ref_clk to pump_en, so that a relock's probe sees fb at the PFD first (note "Control logic: the relock's probe missed a fast band in the fractional-N mode"); both modes share the path | 0 |

The INL requirement holds only together with the calibration: the gain must settle between the gain of the line through both ends and 1.0 % below it. At the near-integer channels the logic's calibration settles between 0.989 and 0.994 of that gain at the three corners (section "Rows"), inside that window but for 0.1 % at 11.99 and ff_cold (note "DTC gain calibration at near-integer channels").

## Step and range

The step of a DTC is a gate delay, so it spreads with the corner as a gate does. The deck `benches/blocks/dtc_spread.sp` times sixteen `sg13g2_inv_1` in a chain, each loaded by the next and by 2 fF, driven through a kit buffer from a source with 100 ps edges:

| Corner | 16 inverters | Against tt |
|---|---|---|
| tt | 563.8 ps | 1.000 |
| ss_hot | 798.2 ps | 1.416 |
| ff_cold | 402.7 ps | 0.714 |

The shortest step is at ff_cold, where 255 steps must still span one VCO period at 400 MHz. That puts the step at tt at 13.7 ps or more, and 14.5 ps leaves 5.6 % of range at ff_cold (2.641 ns). The gain word then reaches 61783 at 400 MHz and ff_cold, 6 % under its top of 65535. A longer step costs jitter, because its quantisation error is not white at a near-integer channel: with no INL and the gain right, the residue at N_frac = 11.99 gives 1.52 ps at tt and 1.84 ps at ss_hot (table "Jitter" below).

## INL and the fractional spur

At N = 10 + 1/256 the residue ramps through the codes of one VCO period every 256 reference periods (195.3 kHz), well inside the loop's 3.8 MHz bandwidth, so any INL or gain error that the calibration leaves is passed to the output as a tone at 195.3 kHz and its harmonics. A gain error e alone gives a sawtooth of e VCO periods, whose spur is close to 20 log10(e): -40 dBc at 1 %. The table gives the spur of the model with the gain held at the right gain of the line through both ends (0 %) and around it, with a bow of 0, 1 and 2 steps:

| Corner | Bow | -2.0 % | -1.5 % | -1.0 % | -0.5 % | 0 % | +0.5 % | +1.0 % |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | -33.7 | -36.2 | -39.9 | -46.1 | -53.0 | -45.7 | -39.6 |
| tt | 1 step | -37.4 | -41.5 | -48.7 | -48.8 | -42.2 | -37.7 | -34.8 |
| tt | 2 steps | -42.0 | -45.6 | -42.7 | -38.9 | -36.0 | -33.6 | -31.7 |
| ss_hot | 1 step | -37.2 | -39.8 | -49.5 | -51.8 | -42.8 | -38.1 | -35.4 |
| ss_hot | 2 steps | -43.0 | -48.6 | -46.5 | -40.3 | -36.8 | -34.1 | -32.3 |
| ff_cold | 1 step | -36.1 | -39.1 | -43.1 | -45.4 | -42.1 | -38.3 | -35.5 |
| ff_cold | 2 steps | -37.2 | -39.0 | -39.3 | -38.2 | -36.1 | -34.1 | -32.4 |

Figures in dBc. A bow of 1 step gives -42.1 to -42.8 dBc at the right gain and -45.4 to -51.8 dBc at 0.5 % below it, so a calibration that settles between -1.0 % and 0 % keeps the spur at -42 dBc or lower at the three corners. With a bow of 2 steps the best held gain gives -39.3 dBc at ff_cold, so no calibration can meet the -40 dBc row there.

## Jitter

The residue after cancellation (the DTC's delay of each code less the delay that the residue needs) and the DTC's own jitter are time errors at the PFD's reference input. They reach the output through the closed loop at the band and V_C of the channel, and add as squares to the integer estimate. At N_frac = 11.99 and the DTC's bow as given, with the gain held:

| Corner | Bow | gain -1.0 % | -0.5 % | 0 % | +0.5 % |
|---|---|---|---|---|---|
| tt | 0 | 5.77 ps | 3.06 ps | 1.52 ps | 2.97 ps |
| tt | 1 step | 2.15 ps | 2.59 ps | 4.80 ps | 7.19 ps |
| tt | 2 steps | 4.06 ps | 6.69 ps | 9.21 ps | 11.64 ps |
| ss_hot | 1 step | 2.32 ps | 2.27 ps | 4.39 ps | 6.68 ps |
| ff_cold | 1 step | 2.24 ps | 2.65 ps | 4.70 ps | 6.98 ps |

The DTC's white jitter gives, at the output at tt, 0.22 ps for 1 ps at full code, 0.43 ps for 2 ps and 0.87 ps for 4 ps, because the codes at 600 MHz use less than half the range and the loop passes about a fifth of a white error's power up to 25 MHz. With the integer estimate of 6.94 ps at tt (section "Rows"), a residue of 4.8 ps still gives 8.5 ps in all, and the mode stays within 2 ps of integer mode while the residue stays under 5.6 ps.

## Pump mismatch

The same spur runs with the pump's UP and DN tables set to their mean, and with UP 5 % over DN and DN 5 % over UP, give the same figures as the fitted pump to 0.1 dB at every corner (fitted mismatch at the channel's band and V_C: +1.25 % at tt, +2.08 % at ss_hot, +0.44 % at ff_cold). The pump's share of the fractional spur is therefore below the model's resolution. Note that the model drives no pump current while UP and DN overlap in the reset pulse, so it leaves out the static offset that the mismatch sets in the chip (reset pulse times mismatch, about 2.7, 5.8 and 0.7 ps). That offset moves the lock point away from the PFD's zero crossing and should make the response more linear, not less.

## Gain range

The calibration must reach every gain from 81 codes a VCO period (600 MHz at ss_hot) to 241 (400 MHz at ff_cold), the gain words 20784 to 61783, with the INL's best gain up to 1.5 % below that. The reset gain (28672, 112 codes) is 0.49 to 1.38 times the right gain over the channels and corners, so the calibration must move it by up to a factor of two in either direction.

## Where the plan's budgets do not hold

| Plan | Model |
|---|---|
| About 12 ps a step for 2.5 ns at the shortest corner | a gate delay at ff_cold is 0.714 of tt, so 12 ps at tt spans 2.19 ns there; 13.7 ps is the least |
| INL within 2 steps | -36.0 to -36.8 dBc at the right gain and -39.3 dBc at best at ff_cold, against the -40 dBc row; 1 step is needed |
| Residue after cancellation 2 ps | 4.8 ps at tt with a bow of 1 step and the right gain, 2.15 ps at 1 % below it, 2.17 ps with the logic's calibration; 9.2 ps with 2 steps |
| Spur from the DTC's INL and the pump's mismatch | the pump's share is below 0.1 dB; the calibration's gain error is the other term, about 20 log10(e) |
| DTC noise 1 ps at the output | 2 ps at full code gives 0.43 ps; the budget allows about 4 ps |
| DTC gain settled within 10 us of lock | the first sign-LMS never settled at 10 + 1/256 or 11.99; with the gain learned near an integer it settles before the logic declares lock (note "DTC gain calibration at near-integer channels") |
| MASH 1-1-1 about 86 ps, 14 ps below the bandwidth | 167 ps, 24 ps below the bandwidth at 11.99 and tt (section below) |

## Choice of architecture

The table compares, at the three channels and each corner, the jitter from 10 kHz to 25 MHz at the output, with the part below the loop's -3 dB frequency in brackets. The accumulator alone leaves its residue at the PFD. The MASH 1-1-1 (16 bits, LSB dither, no DTC) is a linear-model figure only, because its moduli run from N - 3 to N + 4 and leave the divider's 8 to 12 (at 11.99 they span 9 to 15). The chosen design is the accumulator with the DTC, with the gain held at the right gain and the bow of 1 step.

| Corner | N_frac | Accumulator alone | MASH 1-1-1, linear only | Chosen: residue | DTC jitter | Chosen in all |
|---|---|---|---|---|---|---|
| tt | 11.99 | 507.8 ps (504.3) | 167.4 ps (24.4) | 4.8 ps (4.6) | 0.43 ps | 4.82 ps |
| tt | 10 + 1/256 | 598.9 ps (597.4) | 172.2 ps (29.1) | 4.6 ps (4.4) | 0.46 ps | 4.59 ps |
| tt | 8.5 | 46.9 ps (0.0) | 190.5 ps (34.0) | 0.5 ps (0.0) | 0.61 ps | 0.81 ps |
| ss_hot | 11.99 | 505.7 ps (502.2) | 154.0 ps (25.2) | 4.4 ps (4.1) | 0.36 ps | 4.41 ps |
| ff_cold | 11.99 | 507.9 ps (504.2) | 177.9 ps (25.2) | 4.7 ps (4.6) | 0.52 ps | 4.73 ps |

The accumulator alone puts one VCO period of sawtooth at the PFD, inside the bandwidth at a near-integer channel, and the MASH pushes its error above the bandwidth where the loop falls only as 1/f. Both are two orders of magnitude above the chosen design. The linear figures agree with the event-driven model: with the DTC held at code 0, the ring's phase at the true reference edges gives 508.5, 599.4 and 46.9 ps at tt against 507.7, 598.9 and 46.9 ps through the closed loop.

## Rows

The model bench gives the mode's four rows. frac_jitter comes from the model alone (the integer estimate, and the model's own run of the mode at 11.99 with the calibration started from the reset gain 500 reference periods before its record). frac_spur, frac_cold_start and frac_ratio come from `hq.cosim.frac_run`, the logic in Icarus with the model and the behavioural DTC around it, over 2048 reference periods recorded once the gain has settled.

| Row | Limit | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| frac_jitter, N_frac = 11.99 | 15 ps | 7.285 ps | | | model (estimate): integer 6.940 ps, residue 2.171 ps, DTC jitter 0.433 ps |
| frac_spur, N = 10 + 1/256 | -40 dBc | -51.01 dBc | -52.31 dBc | -43.95 dBc | RTL with the model |
| frac_cold_start, worst channel | 20 us | 16.95 us | 17.99 us | 17.35 us | RTL with the model |
| frac_ratio, worst channel | 1e-6 | 1.14e-7 | 7.81e-8 | 2.07e-7 | RTL with the model |

| Channel | Figure | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| 8.5 | locked, gain settled (us after reset) | 9.04, 11.36 | 8.00, 10.42 | 8.38, 10.60 |
| 10 + 1/256 | locked, gain settled | 16.95, 14.16 | 16.29, 13.74 | 17.35, 14.80 |
| 11.99 | locked, gain settled | 16.29, 9.48 | 17.99, 13.86 | 16.27, 9.56 |
| 8.5, 10 + 1/256, 11.99 | final gain over the right gain | 0.998, 0.993, 0.994 | 1.004, 0.991, 0.998 | 1.009, 0.991, 0.989 |

The tt column is the sign-off bench, `signoff sim signoff/hadal_quad.toml model --corner tt` at commit 99851c5 on 2026-12-23, which fits the model to that corner's block decks with the drawn ring extracted. The ss_hot and ff_cold columns come from `build/venv/bin/python benches/model.py --corner CORNER --parameters tests/cases/parameters_CORNER.json --no-jitter` at the same commit, on the committed parameter sets in place of a fit. The mode's rows add about 19 s of CPU a corner to the bench (the three cosimulations) and 1 s at tt (the jitter). An earlier sign-off run at commit c03f60a read frac_ratio 1.6e-6 at tt, because frac_run then started its record while the gain at 8.5 was still in its middle gear and each of its steps moved the ring's phase. Since commit b67a861 frac_run records once the gain is in its fine gear.

The plot below shows the mode's phase noise at tt by source. It was written by `HQ_EXTRACTED=build/extracted build/venv/bin/python benches/model.py --corner tt --parameters PARAMETERS --no-cold-start --frac-plot doc/plots/phase_noise_frac.png` at commit 51401e2, with PARAMETERS the `parameters.json` of the sign-off run above, and gives the same 7.285 ps. The residue after cancellation is drawn bin by bin (24.4 kHz bins of its 2048-period record), so its tones show as peaks.

![Fractional-N phase noise estimate, drawn ring, tt](../plots/phase_noise_frac.png)

## How the figures were made

Every figure above the section "Rows", but the jitter estimate of integer mode, comes from commit 99851c5 on 2026-12-23 with

    build/venv/bin/python benches/fractional.py spread dtc spur jitter compare event

which runs the deck `benches/blocks/dtc_spread.sp` at the three corners (study `spread`, ngspice, schematic) and the model with the committed parameter sets (all other studies). Each study prints its tables. `--corner NAME` runs one corner. The model runs of `spur` and `jitter` start at the lock point with the gain held and record 2048 reference periods after 300; a study takes 2 to 30 s of CPU a corner.
