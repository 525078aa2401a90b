# Output clocks: duty cycle at fast transistors and 125 C

Source of every figure here: the extracted ring hq_cco with every other cell on its schematic and its estimated wire loads, on the kit's transistors and passives. Run on 2026-12-24.

## The fault

The specification allows no high or low phase shorter than 45 % of the period while the gate switches, at every corner, and its ranges allow fast transistors at 125 C at either supply end. The gate bench ran at tt, ss_hot and ff_cold only, and at 500 to 600 MHz. Its switching cases at fast transistors (mos_ff, passives at bcs) and 125 C, at 600 and 400 MHz, are now the sign-off bench `gate_fast_hot` (`python3 benches/gate.py --switching-only`), run at those crossings for the project's row gate_phase_fast_hot. On the cells of commit 28e5dec, `signoff sim signoff/hadal_quad.toml gate_fast_hot --corner ff_cold` gave a shortest phase of 43.824 % at 1.26 V (the low phase at 400 MHz; 44.86 % at 600 MHz) and 45.112 % at 1.14 V.

The duty cycle is high at every cycle, not only at the gate's edges. The quadrature bench at the point that it tunes to (`HQ_EXTRACTED=build/extracted python3 benches/quadrature.py --corner CORNER --target T`, no mismatch) gives, on those cells:

| Corner or crossing | Converter output, 400 MHz | Pins, 400 MHz | Converter output, 600 MHz | Pins, 600 MHz |
|---|---|---|---|---|
| tt | 51.55 % | 52.36 % | 50.69 % | 51.98 % |
| ss_hot | 51.12 % | 52.22 % | 48.88 % | 50.70 % |
| ff_cold | 52.13 % | 52.67 % | 51.79 % | 52.63 % |
| fast_hot (mos_ff, 1.14 V, 125 C, bcs) | 53.82 % | 54.89 % | 52.55 % | 53.87 % |
| fast_hot_high (mos_ff, 1.26 V, 125 C, bcs) | 54.90 % | 56.17 % | 53.77 % | 55.13 % |
| slow_fast_passives | 50.95 % | 52.06 % | 48.66 % | 50.50 % |
| slow_cold | 51.54 % | 52.29 % | 50.75 % | 52.02 % |
| fast_slow_passives | 52.13 % | 52.67 % | 51.78 % | 52.62 % |

The crossing fast_hot_high is new in hq/spice.py (CROSSINGS) for these runs.

## Cause

Each converter's pre-amplifier drives amp from 0 V up to the level of the two-diode clamp (XMc1, XMc2), and the full-swing stage switches where amp crosses its threshold, about 0.6 V. The clamp sits at two NMOS gate drops, which fall with temperature and on fast transistors. A copy of the deck with amp, the clamp and the gate's NAND output saved (the run folder of the quadrature bench above, rerun with those nodes added to its `save` and `wrdata` lines) gives:

| Point | amp, high level | Ring node p1, peak | Delay from the input crossing to the output's rise / fall |
|---|---|---|---|
| fast_hot_high, 400 MHz | 0.701 V | 0.512 V | 391 / 512 ps |
| tt, 400 MHz | 0.936 V | 0.639 V | 444 / 480 ps |
| ss_hot, 600 MHz | 0.943 V | 0.769 V | 405 / 383 ps |

At fast_hot_high the threshold lies near the top of amp's swing, so the output rises early and falls late, and XMoutp keeps 0.56 V of source-gate drive while XMoutn pulls the output down. The ring's small swing there also keeps amp low. The pin driver adds 0.5 to 1.8 points at every point.

## Attempts

Each attempt is kept as a patch under `benches/duty/` that applies to circuits/ of commit 28e5dec with `git apply`. The duty figures come from the quadrature bench at the tuned points of the table above, held fixed (`HQ_EXTRACTED=build/extracted python3 benches/quadrature.py --corner CORNER --band B --vc V --target T`, with ss_hot band 7 at 0.5680 V, tt band 5 at 0.5909 V, fast_hot_high band 0 at 0.4034 V and ff_cold band 0 at 0.4292 V). Supply pushing comes from the tuning bench (`HQ_EXTRACTED=build/extracted python3 benches/tuning.py --corner CORNER`), whose figure is the row supply_pushing. That row is a listed miss at 0.197 % (ss_hot), and an attempt that worsens it by over a tenth is left out.

| Cells | Pins, ss_hot 600 MHz | Pins, tt 600 MHz | Pins, fast_hot_high 400 MHz | Pins, ff_cold 400 MHz | Supply pushing at tt / ss_hot |
|---|---|---|---|---|---|
| 28e5dec (clamp diodes 30 um) | 50.70 % | 51.98 % | 56.17 % | 52.67 % | 0.078 / 0.197 % |
| 1a: clamp diodes 10 um (`clamp_10u.patch`) | 49.56 % | 51.73 % | 54.23 % | 52.75 % | 0.146 / 0.111 % |
| 1b: clamp diodes 4 um (`clamp_4u.patch`) | 49.26 % | 51.73 % | 53.96 % | 52.82 % | 0.189 / 0.132 % |
| 2: one thick-oxide NMOS diode, 12u/0.45u (`clamp_hv.patch`) | 50.66 % | 52.24 % | 54.75 % | 52.77 % | 0.095 % / not run |
| 3: hold-down pair in hq_gate at 6 um (committed, e2b5312) | 49.24 % | 50.38 % | 52.27 % | 50.94 % | 0.079 / 0.197 % |

Attempt 1 let amp rise higher where the clamp is weakest, so it moved fast_hot_high by 2 points, but a narrower clamp loses the clamp's hold on the tail at tt, and supply pushing at tt rose to 0.146 and 0.189 %. Attempt 2 used a single thick-oxide diode, whose level falls less with temperature than two thin-oxide drops (an operating-point sweep of the kit's devices put two 30 um diodes 0.23 V lower at mos_ff and 125 C than at tt and 27 C with 150 uA, and the thick-oxide diode 0.10 V lower). It moved fast_hot_high by 1.4 points only and raised the pushing at tt to 0.095 %. Neither left a margin once the gate's switching takes its share, and both worsen supply_pushing at tt by more than a tenth, so both were left out.

Before attempt 3, four levers that move the duty cycle at every corner were run on the same points. Each moved the slow corners two to three times as far as fast_hot_high, so none of them can centre both ends:

| Change | Pins, ss_hot 600 MHz | Pins, tt 600 MHz | Pins, fast_hot_high 400 MHz | Pins, ff_cold 400 MHz |
|---|---|---|---|---|
| full-swing NMOS XMoutn 4.4 um (`outn_4u4.patch`) | 49.21 % | 51.19 % | 55.52 % | 52.37 % |
| clamp 4 um and XMoutn 2.9 um (`outn_2u9.patch`) | 50.14 % | 52.16 % | 54.26 % | 52.98 % |
| clamp 4 um and the NAND's clock PMOS XPn1 9 um (`pin_nand_9u.patch`) | 46.24 % | 49.52 % | 52.66 % | 51.81 % |
| clamp 4 um and the pin NMOS XNo 17 um (`pin_nmos_17u.patch`) | 48.64 % | 51.30 % | 53.57 % | 52.58 % |
| mirror output XMamp 2.8 um, an offset in the pre-amplifier (`mirror_2u8.patch`) | 46.51 % | 49.20 % | 54.40 % | 51.20 % |
| hold-down pair 12 um (`hold_down_12u.patch`) | 47.40 % | 48.64 % | 49.89 % | 49.72 % |

## The mend

Attempt 3 is the committed cells. Each hq_gate holds an NMOS hold-down from the opposite phase's converter output onto its own clock input, so that the two form a cross-coupled pair. While the opposite output is still high, a rising output waits. Where a converter's duty runs long, the opposite phase's output falls after this one wants to rise, and a strong enough hold-down moves the rise to that fall, which is half a period after this phase's own fall. Where the duty runs short, the opposite output has already fallen and the hold-down does nothing. The pair at 3 um was too weak against the converter's 8 um output PMOS to do this. At 6 um (XNc and XNce in series) it cuts the long side and leaves the short side alone. At 12 um it also loads the converter outputs and pulls every corner down by 2 points.

The same bench at the other points (committed cells, points from the tuned runs of the first table):

| Point | Pins | Point | Pins |
|---|---|---|---|
| ss_hot, 400 MHz | 50.55 % | fast_hot_high, 600 MHz | 51.82 % |
| tt, 400 MHz | 50.81 % | fast_hot, 400 MHz | 51.80 % |
| ff_cold, 600 MHz | 50.85 % | fast_hot, 600 MHz | 51.17 % |
| slow_fast_passives, 600 MHz | 49.10 % | slow_fast_passives, 400 MHz | 50.49 % |
| slow_cold, 600 MHz | 50.66 % | fast_slow_passives, 400 MHz | 50.94 % |
| slow_cold, 400 MHz | 50.96 % | fast_slow_passives, 600 MHz | 50.85 % |

So the pins lie between 49.10 and 52.27 % over the sixteen points, against 50.50 to 56.17 % before.

The sign-off benches on the committed cells (commit e2b5312):

| Figure | tt | ss_hot | ff_cold | Command |
|---|---|---|---|---|
| gate_phase, shortest phase (45 % at least) | 48.942 % | 48.624 % | 48.842 % | `signoff sim signoff/hadal_quad.toml gate --corner tt,ss_hot,ff_cold -j 3` |
| gate_cases (0) | 0 | 0 | 0 | the same |
| quadrature_corners, spacing error without mismatch (3 deg at most) | 0.0101 deg | 0.0129 deg | 0.0101 deg | `signoff sim signoff/hadal_quad.toml quadrature --corner tt,ss_hot,ff_cold --samples 0 -j 3` |
| Duty cycle at the pins without mismatch, 600 MHz | 50.38 % | 49.10 % | 50.85 % | the same |
| Phase generator power at 600 MHz | 3735 uW | 3212 uW | 4374 uW | the same |
| gate_phase_fast_hot at 125 C, 1.14 / 1.26 V (45 % at least) | | | 48.098 / 47.734 % | `signoff sim signoff/hadal_quad.toml gate_fast_hot --corner ff_cold` |
| supply_pushing (0.05 % at most, listed miss) | 0.079 % | 0.197 % | 0.067 % | `HQ_EXTRACTED=build/extracted python3 benches/tuning.py --corner CORNER` |
| quadrature_mismatch, worst of 20 samples (3 deg at most) | 2.1995 deg (sample 19) | | | `signoff sim signoff/hadal_quad.toml quadrature --corner tt` (samples) |
| duty_stretch, worst of 20 samples (2 % at most, stretch) | 1.1686 % (sample 19) | | | the same |

Over the 80 pins of the 20 samples the duty cycle is 50.372 % with a sigma of 0.301 %, none outside 48 to 52 %, so the stretch row duty_stretch is met where it read 2.7404 % before. The spacing sigma over the 80 spacings is 0.878 deg, against 0.768 deg in run CI-103ded4, and the worst sample moves from 2.1490 deg (run CI-947ebd5) to 2.1995 deg, inside the 3 deg row. The gate's hold-down pair now takes part in the rising edges at every corner, so its devices' mismatch enters the spacing. At 600 MHz and tt the phase generator draws 3738 uW at the fixed point above, 134 uW more than before, because the pair fights the converter's output PMOS until the opposite output falls.

## Why the benches passed

The gate bench ran its switching cases at 500, 550 and 600 MHz, never at 400 MHz, where the duty runs longest, and only at the three sign-off corners. The crossings were last run on 2026-12-22, before the ring was doubled and the converters, pin driver and clamp took their present sizes, and they had no case with fast transistors at 125 C and 1.26 V. The gate bench now runs 600, 500 and 400 MHz at every corner, and the row gate_phase_fast_hot holds the two fast and hot crossings.

## The ring deck's operating point

With the 6 um pair, the tuning bench's divide check at the crossing slow_cold (mos_ss, 1.26 V, -40 C, wcs) found no operating point: gmin and source stepping failed and the transient start stopped with "timestep too small" (`make crossings`, job slow_cold tuning, 2026-12-24). The same deck with the 3 um pair converged, and with the pair at 4 um it converged and at 5 um it failed. The ring deck `benches/blocks/hq_cco.sp`, which every tuning, pushing and divide run is built from, holds gate_en low throughout but left the gates' flops and latches free at the operating point. With the gates' cleared state set as initial conditions, as the gate deck has them, the same divide deck converged with the 6 um pair. Those conditions are now in the ring deck.
