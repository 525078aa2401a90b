# Supply pushing of the ring with its loads

The project's row supply_pushing holds the ring's frequency with V_C held against a 50 mV supply step, at most 0.05 %. The tuning bench (`benches/tuning.py`) runs it at every corner at the five points that the band search picks for 400 to 600 MHz: for each target, the band that the search keeps with V_C at vdd/2 and the V_C at which that band runs at the target, read from the bench's own curves at three V_C levels a band. Each point is one run of `benches/blocks/hq_cco.sp` (converter, ring, phase generator and divider) at the nominal supply and then at each stepped one, with the band, divide and enable inputs at the same supply. The step is -50 mV at every corner and +50 mV as well at ss_hot. A run takes 60 time steps a ring period, because at 30 the pushing read 0.03 % off and at 60 and 100 it agreed within 0.002 %. It settles for 18 periods and measures over the next 8 or more. Every figure here is from the extracted ring with the other cells as schematics.

## Cause

Before this work the row read +0.208 % at tt (tuning bench on commit ef9b13d, whose cells are those of commit dc781eb), with the ring running faster at the lower supply. The design review had found the ring 0.21 % slower at 601 MHz on an earlier version of the cells, and put it down to the ring source's output resistance. On these cells the sign had turned, so the source could not be the only cause.

`benches/pushing.py` steps the supply of one part of the deck alone, with the rest at the nominal supply (`--part`). The parts are the converter with the ring (`converter`), the phase converters' tails with their bias diode and their input pairs' wells (`tails`), and the rest of the phase generator and the divider (`outputs`). The copy of I_X that feeds the tails' bias line stays on the converter's supply in every part, so that the tail current follows I_X as in the core. `--patch benches/pushing/before.patch` runs the bench on the cells as they were before this work.

| Cells, part stepped (tt, -50 mV) | Band 0 at 0.4821 V (about 390 MHz) | Band 5 at 0.5764 V (about 590 MHz) |
|---|---|---|
| before, every block | +0.166 % | +0.105 % |
| before, converter | -0.094 % | -0.252 % |
| before, tails | +0.280 % | +0.369 % |
| before, outputs | -0.017 % | -0.012 % |
| present, every block | +0.074 % | -0.008 % |
| present, converter | +0.008 % | -0.126 % |
| present, tails | +0.074 % | +0.127 % |
| present, outputs | -0.008 % | -0.009 % |

Commands: `HQ_EXTRACTED=build/extracted python3 benches/pushing.py --corner tt --point 0,0.4821 --point 5,0.5764 [--part PART] [--patch benches/pushing/before.patch]`, run on 2026-12-23 on the cells of commit ce9672e. The present cells' "every block" figures are the tuning bench's at the same points. The parts add up to the whole within 0.003 %.

The two causes work against each other:

- The converter and ring slow down at the lower supply, more at 600 MHz than at 400 MHz. The converter held its master's drain at V_C, while the ring source's drain sits at the ring supply vr, about 0.1 V higher at 600 MHz. The two devices then sat at different drain-source voltages, and a 50 mV step moved their currents by different amounts (the unit's output conductance is 0.12/V of its current at 0.6 V and 0.15/V at 0.5 V, tt).
- The phase converters speed the ring up at the lower supply. In the half period in which a converter's mirror is off, its tail node rose to within a few mV of vdd (note "hq_dts: pre-amplifier, tail headroom and the hold state"), so the gate charge that the input pair takes from the ring's taps once a cycle followed vdd.

## Attempts

Each attempt is a change to the cells as committed, kept as a patch that `benches/pushing.py --patch` applies to a copy. The table gives the largest change over two points a corner at tt and ff_cold (-50 mV) and at ss_hot (-50 and +50 mV), from `HQ_EXTRACTED=build/extracted python3 benches/pushing.py --corner CORNER --patch PATCH` with `--point 0,0.4821 --point 5,0.5764` at tt, `--point 0,0.5742 --point 7,0.5693 --step -0.05 --step 0.05` at ss_hot and `--point 0,0.4714 --point 1,0.6329` at ff_cold, run on 2026-12-23. The points are those of the present cells, so the earlier cells run 2 to 4 % slower at them. The committed cells' row is the tuning bench's over all five points.

| Attempt | Change | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| before (`before.patch`) | none | 0.166 % | 0.176 % | 0.183 % |
| 1 (`attempt1.patch`) | two NMOS diodes of 30 um from amp to vss in each phase converter, so the tail keeps its current | 0.075 % | 0.194 % | 0.047 % |
| 2 (`attempt2.patch`) | the same clamp at 70 um, and the master's drain held at vr by an amplifier and a pass device, compensated with 0.15 pF | 0.176 % | 0.196 % | 0.067 % |
| 3 (committed) | the hold's amplifier compensated with 1 pF, its output stage four times the current, the pass device in its own well | 0.074 % | 0.060 % | 0.068 % |

Attempt 1 removes most of the converters' part at tt, but the converter and ring part is then left alone, and it is largest at 600 MHz and ss_hot (-0.194 % at the drop). Attempt 2 holds the master's drain at vr, so the master and the ring source see one drain-source voltage at every supply. Its hold rang at about 35 MHz and took longer than the measurement's settling time to die away, so its figures moved by up to 0.13 % between runs of one point. Attempt 3 damps the hold, which then settles within about 15 ring periods of the start, and the measurement waits 18.

On the committed cells, the tuning bench gives (by hand, `HQ_EXTRACTED=build/extracted python3 benches/tuning.py --corner CORNER`, 2026-12-23):

| Corner | 400 MHz | 450 MHz | 500 MHz | 550 MHz | 600 MHz | supply_pushing | master_drain |
|---|---|---|---|---|---|---|---|
| tt | +0.074 % | +0.059 % | +0.010 % | -0.007 % | -0.008 % | 0.074 % | 1.16 mV |
| ss_hot, -50 mV | +0.025 % | +0.011 % | +0.012 % | +0.043 % | +0.060 % | 0.060 % | 1.45 mV |
| ss_hot, +50 mV | -0.044 % | -0.023 % | -0.004 % | -0.025 % | -0.036 % | | |
| ff_cold | +0.058 % | +0.068 % | +0.064 % | +0.063 % | +0.047 % | 0.068 % | 4.99 mV |

The row stays unmet at 0.074 % and is listed in `signoff/pending`. By part (table above), what is left at 400 MHz is the phase converters' tails (+0.074 %). At 600 MHz the tails (+0.127 %) and the converter (-0.126 %) cancel. The converter's part is now I_X itself, because the amplifier that holds R_b at V_C needs a larger input error when pbias follows the supply down (at ss_hot, 1.09 V, band 7, its input moved by 1.4 mV, 0.24 % of I_X, in a prototype run of the same deck), In the same prototype runs a quarter of the amplifier's PMOS-pair tail current moved that part from -0.228 to -0.139 %. It was not taken, because that pair alone serves V_C below about 0.55 V and its loop there was not measured. A wider clamp does not lower the tails' part: at tt, band 0 at 0.4821 V, the clamp at 35, 50, 70 and 140 um gave +0.087, +0.075, +0.074 and +0.096 % (prototype runs of the same deck, not kept as a bench). The clamp also moved the converters' tail margin at tt from -124 mV to +6 mV (quadrature bench, `signoff sim signoff/hadal_quad.toml quadrature gate --corner tt --samples 0`), so the finding dts_tail_headroom is measured again in the sign-off run.

## The hold on the master drain

The converter's master (20 units) now feeds R_b through a pass device XMmc. A two-stage amplifier (NMOS input pair, PMOS output stage) compares the master's drain with the ring supply vr, which the ring brings out as a port, and drives the pass device's gate. The pass device needs vr above V_C. Where vr sits within about 20 mV of V_C (ff_cold at 600 MHz) its gate reaches vss and the master's drain stays up to 5 mV from vr, which the row master_drain (at most 10 mV) reads at every corner. The planted fault `converter_pass_gate` ties the pass device's gate to vss, so the master's drain sits at V_C again, and master_drain catches it.

In the settling run the behavioural ring holds vr at the level that the converter's own deck gives at the preset (`ring_vr` in the loop bench's log), so that the converter sets the same pbias as in the fit.
