# hq_divider: modulus changed every fb period

In the fractional-N mode the control logic changes the program bits s[2:0] = modulus - 8 once a reference period, on the rising edge of ref_clk, and hq_counter takes them at fb's next fall (note "Control logic: where hq_counter takes the modulus in the fractional-N mode"). The modulus is N or N + 1. In lock the reference's rising edge lies within about one VCO period of fb's rising edge, so the bits change from about one VCO period before fb's rise to one after it, plus the logic's clock-to-output delay. Bits presented after fb rise k are taken at the fall within period k and set period k + 1.

This testbench drives hq_divider with such a sequence and counts every fb period in clock periods against the modulus that the counter must have taken.

## Testbench

The deck `benches/blocks/hq_divider_frac.sp` holds hq_divider (schematic, kit models, estimated wire loads, no layout extracted) on a clock from a pulse source with edges of 50 ps (or a tenth of the period) through two kit inv_2 cells, with 10 fF of wire. fb carries 10 fF and the clock input of a kit flip-flop, as at the detector. s0 to s2 come from kit inverters, each driven by a PWL source at the complement of its bit with 50 ps edges. The deck records fb and clk (`frac.txt`), with a largest time step of a tenth of the clock period.

`hq/divider_frac.py` writes the PWL sources into `sequence.spice` in the run folder and runs the deck through `hq.spice.run_block`. You run it with `python3 hq/divider_frac.py --corner CORNER --folder FOLDER`. It exits non-zero when a run fails or any period miscounts, and prints one `case` line per case and `frac_divide_error_counts`, the worst count error in clock periods.

Each case is built as follows:

1. The moduli come from `hq.frac.Accumulator(N, F)` for the channel (`frac.split`), one `update()` a period with adaptation off. Three periods at N come first, then 40 periods from the accumulator.
2. An anchor run with S held at N finds fb's fourth rise, which starts period 0. Up to the first change the case run follows the same waveform.
3. The expected fb rises follow from the anchor and the clock period, period k being exactly modulus k clock periods. The value for period k + 1 is presented at rise k plus the offset of the case.
4. In the case run every fb period from the anchor on is counted in clock periods. All fb edges are shifted by one delay that places the first one midway between two clock edges, and the clock edges between two shifted fb edges are counted. A fb delay that wanders by less than half a clock period thus changes no count, as with the rounding of the tuning bench. A period without its closing fb edge counts as an error of its whole modulus.

`tests/test_divider_frac.py` checks the period assignment and the counting on synthetic records with known answers, including a period one clock short, a sequence taken one period late, and missing or garbled edges.

## Cases

At every corner there are eight cases. The clock runs at the ring's ceiling at that corner (band 7 with V_C at vdd, README section "Tuning", from the tuning bench) and at 400 MHz. The channels are N_frac = 8.5 and 11.99. The late offset is one clock period after fb's rise plus 0.3 ns of logic delay, and the early offset places the change at fb's rise itself.

| Channel | Moduli of the 40 periods | Changes of S | Bits that switch |
|---|---|---|---|
| 8.5 (N = 8, F = 32768) | 8 and 9 alternating | 39 | s0 |
| 11.99 (N = 11, F = 64881) | 11 and 12, about one in seven at 11 | 11 | all three (S = 3 to 4) |

At 11.99 the accumulator is still learning its DTC gain with adaptation off, so its input is F - 2^13 (N_frac 11.865). This gives more changes of the modulus than the channel itself would after learning.

## Results

Every case at every corner counted all 43 periods (three at N and 40 from the accumulator) exactly right, so `frac_divide_error_counts = 0` at tt, ss_hot and ff_cold. The runs were made on 2026-12-23 at commit 10c522e (schematic).

| Corner | Command | Ceiling clock | 400 MHz | Worst count error | CPU of the corner |
|---|---|---|---|---|---|
| tt | `python3 hq/divider_frac.py --corner tt --folder build/divider_frac_tt` | 1250.1 MHz, 4 cases, 0 errors | 4 cases, 0 errors | 0 | 749 s |
| ss_hot | `python3 hq/divider_frac.py --corner ss_hot --folder build/divider_frac_ss_hot` | 1036.4 MHz, 4 cases, 0 errors | 4 cases, 0 errors | 0 | 662 s |
| ff_cold | `python3 hq/divider_frac.py --corner ff_cold --folder build/divider_frac_ff_cold` | 1478.0 MHz, 4 cases, 0 errors | 4 cases, 0 errors | 0 | 608 s |

The offsets are 0.977 ns (ff_cold), 1.100 ns (tt) and 1.265 ns (ss_hot) at the ceiling and 2.800 ns at 400 MHz for the late cases, and 0 for the early ones. Both lie well ahead of fb's fall, which the note on the control logic above puts four to six ring periods after the rise, so the bits are settled before the latch window opens.

## CPU time

Two runs go at once. One case run takes 45 to 97 s of CPU at the ceiling and 71 to 124 s at 400 MHz, the longest at ss_hot with N_frac = 11.99, and one anchor run takes 7 to 19 s. Five of the 24 case runs stay under 60 s, all of them at N_frac = 8.5 and the ceiling. The step count is set by the clock edges (a probe at tt and 400 MHz kept about 40 accepted points a clock period with a largest step of a twentieth or an eighth of it), so a case near N = 12 needs about 520 clock periods and cannot be cut below about 90 s without fewer than 40 periods. A corner takes about 6 to 7 minutes on two cores.

## Not run

The early end at one VCO period before fb's rise (offset minus one clock period plus the logic delay), the channel at 11.99 after learning (input F itself), mismatch, a supply step, and the extracted layout of the divider were not run. A change presented after fb's fall, which must show as a period taken one late, was checked on synthetic records only and not on transistors.
