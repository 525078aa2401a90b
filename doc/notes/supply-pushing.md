# Supply pushing of the ring with its loads

The project's row supply_pushing holds the ring's frequency with V_C held against a 50 mV supply step, at most 0.05 %. The tuning bench (`benches/tuning.py`) runs it at every corner at the five points that the band search picks for 400 to 600 MHz: for each target, the band that the search keeps with V_C at vdd/2 and the V_C at which that band runs at the target, read from the bench's own curves at three V_C levels a band. Each point is one run of `benches/blocks/hq_cco.sp` (converter, ring, phase generator and divider) at the nominal supply and then at each stepped one, with the band, divide and enable inputs at the same supply. The step is -50 mV at every corner and +50 mV as well at ss_hot. A run takes 60 time steps a ring period, because at 30 the pushing read 0.03 % off and at 60 and 100 it agreed within 0.002 %. Every figure here is from the extracted ring with the other cells as schematics.

The row is not met. The committed cells are those of attempt 1 below, and the row stays in `signoff/pending` with its figures from the sign-off run.

## Cause

Before this work the row read +0.208 % at tt (tuning bench on commit ef9b13d, whose cells are those of commit dc781eb), with the ring running faster at the lower supply. The design review had found the ring 0.21 % slower at 601 MHz on an earlier version of the cells, and put it down to the ring source's output resistance. On these cells the sign had turned, so the source could not be the only cause.

`benches/pushing.py` steps the supply of one part of the deck alone, with the rest at the nominal supply (`--part`). The parts are the converter with the ring (`converter`), the phase converters' tails with their bias diode and their input pairs' wells (`tails`), and the rest of the phase generator and the divider (`outputs`). The copy of I_X that feeds the tails' bias line stays on the converter's supply in every part, so that the tail current follows I_X as in the core. `--patch` runs the bench on the cells with a patch applied to a copy. The patches below are kept at commit 898cea7 under `benches/pushing/`, against the cells of that commit, so the commands of this note make their figures again on a checkout of 898cea7.

| Cells, part stepped (tt, -50 mV) | Band 0 at 0.4821 V (about 390 MHz) | Band 5 at 0.5764 V (about 590 MHz) |
|---|---|---|
| before, every block | +0.166 % | +0.105 % |
| before, converter | -0.094 % | -0.252 % |
| before, tails | +0.280 % | +0.369 % |
| before, outputs | -0.017 % | -0.012 % |
| attempt 3, every block | +0.074 % | -0.008 % |
| attempt 3, converter | +0.008 % | -0.126 % |
| attempt 3, tails | +0.074 % | +0.127 % |
| attempt 3, outputs | -0.008 % | -0.009 % |

Commands: `HQ_EXTRACTED=build/extracted python3 benches/pushing.py --corner tt --point 0,0.4821 --point 5,0.5764 [--part PART] [--patch benches/pushing/before.patch]` on a checkout of commit 898cea7 (whose cells are attempt 3), run on 2026-12-23. The parts add up to the whole within 0.003 %.

The two causes work against each other:

- The converter and ring slow down at the lower supply, more at 600 MHz than at 400 MHz. The converter holds its master's drain at V_C, while the ring source's drain sits at the ring supply vr, about 0.1 V higher at 600 MHz. The two devices sit at different drain-source voltages, and a 50 mV step moves their currents by different amounts (the unit's output conductance is 0.12/V of its current at 0.6 V and 0.15/V at 0.5 V, tt).
- The phase converters speed the ring up at the lower supply. In the half period in which a converter's mirror is off, its tail node rose to within a few mV of vdd (note "hq_dts: pre-amplifier, tail headroom and the hold state"), so the gate charge that the input pair takes from the ring's taps once a cycle followed vdd.

## Attempts

The table gives the largest change over two points a corner at tt and ff_cold (-50 mV) and at ss_hot (-50 and +50 mV), from `HQ_EXTRACTED=build/extracted python3 benches/pushing.py --corner CORNER --patch PATCH` on a checkout of commit 898cea7, with `--point 0,0.4821 --point 5,0.5764` at tt, `--point 0,0.5742 --point 7,0.5693 --step -0.05 --step 0.05` at ss_hot and `--point 0,0.4714 --point 1,0.6329` at ff_cold, run on 2026-12-23. The points are those of attempt 3, so the other cells run 2 to 4 % slower at them.

| Attempt | Change | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| before (`before.patch`) | none | 0.166 % | 0.176 % | 0.183 % |
| 1 (`attempt1.patch`, committed) | two NMOS diodes of 30 um from amp to vss in each phase converter, so the tail keeps its current | 0.075 % | 0.194 % | 0.047 % |
| 2 (`attempt2.patch`) | the same clamp at 70 um, and the master's drain held at vr by an amplifier and a pass device, compensated with 0.15 pF | 0.176 % | 0.196 % | 0.067 % |
| 3 (the cells of 898cea7) | the hold's amplifier compensated with 1 pF, its output stage at four times the current, the pass device in its own well | 0.074 % | 0.060 % | 0.068 % |

Attempt 1 removes most of the converters' part at tt and ff_cold, but the converter and ring part is then left alone, and it is largest at 600 MHz at ss_hot (-0.194 % at the drop). Attempt 2 holds the master's drain at vr, so the master and the ring source see one drain-source voltage at every supply. Its hold rang at about 35 MHz and took longer than the measurement's settling time to die away, so its figures moved by up to 0.13 % between runs of one point. Attempt 3 damps the hold, which then settles within about 15 ring periods of the start. Over the tuning bench's five points it gave 0.074 % at tt, 0.060 % at ss_hot and 0.068 % at ff_cold (`HQ_EXTRACTED=build/extracted python3 benches/tuning.py --corner CORNER` on commit ce9672e, with the settling time at 18 periods). What it left at 400 MHz was the phase converters' tails, and at 600 MHz the tails and the converter's own amplifier, whose input error moves with the supply, cancelled. A wider clamp did not lower the tails' part: at tt, band 0 at 0.4821 V, 35, 50, 70 and 140 um gave +0.087, +0.075, +0.074 and +0.096 % (prototype runs of the same deck, not kept as a bench).

## Why attempt 3 was taken out

Attempt 3 broke rows that were met. In a clean-clone CI run of commit ec62340 (the cells of attempt 3, stopped once the loop bench's logs were read), the loop bench's ten periods started in lock read 157.22 ps at tt against the 100 ps row (75.37 ps at ss_hot), and the settling run failed its ring fit, because its ring points lay up to 0.275 % off one curve against pbias. The hold starts from the operating point of a stopped ring, where vr sits near 0.9 V, and takes about 30 ns to settle once the ring runs, so a run started in lock drifts while it does. The behavioural ring of the settling run sees only pbias, while the held master makes the ring's current depend on vr as well. The same cells gave, by `make loop` at tt (whole loop on transistors), a start-in-lock error of 19.71 ps, a spur of -54.76 dBc and 5.535 mW at N = 12, with the model's fit failing on a band whose ring overshoots a V_C step. Curing these needs a start for the hold and a behavioural ring with vr, which was not done in this round, so the hold was taken out at commit 947ebd5 and the committed cells are attempt 1.

On the committed cells the sign-off run gives 0.078 % at tt, 0.197 % at ss_hot and 0.065 % at ff_cold over the five points (run CI-947ebd5, datasheet, section "Supply pushing"). The largest figure is at 600 MHz at ss_hot, where the converter and ring part, largest at high frequency (-0.252 % at about 590 MHz at tt in the split above), is no longer offset by the tails.
