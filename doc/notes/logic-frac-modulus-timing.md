# Control logic: where hq_counter takes the modulus in the fractional-N mode

The first cut of the mode changed div and dtc together on the falling edge of ref_clk, and took the code for the next reference edge from the accumulator's present sum, on the view that the counter loads S at terminal count near fb's rising edge. The counter does not load there.

## What the counter does

hq_counter's latches are open while pclk is high in the state (b, a) = 10, and that state begins on the pclk edge on which fb (= a) falls. The deck `benches/blocks/hq_divider_switch.sp` (schematic, kit models, estimated wire loads) holds one S for ten fb periods, changes it once at a step across the next fb period, and times the periods that follow. It was run with `python3 benches/block.py benches/blocks/hq_divider_switch.sp --corner tt --param frequency=F --param s_from=A --param s_to=B` at commit fa1f0f0.

| Clock | S | fb's fall after its rise | Change taken by the next period | Change taken one period later |
|---|---|---|---|---|
| 500 MHz | 1 to 2 | 10.04 ns | up to 10.8 ns after the rise (0.76 ns after the fall) | from 12.6 ns after the rise (2.56 ns after the fall) |
| 425 MHz | 0 to 1 | 9.45 ns | up to 9.41 ns after the rise | from 12.55 ns after the rise (3.10 ns after the fall) |

In every run the period in which S changed kept its old length, and the next one had exactly the new N. So S is taken between fb's fall and about one ring period after it, and sets the whole fb period that starts at the next rising edge, for N = 8 as well as above. fb is high for 4, 5 or 6 ring periods (S = 0, 1, and 2 or more), which puts its fall near half a reference period after fb's rise. In lock fb's rise lies within one VCO period of ref's rise, so fb's fall lies within about one VCO period of ref's fall, where the first cut changed div. The change could land inside the latch window, and before the DTC gain has converged it could land on either side of it.

## Fix

div now changes on the rising edge of ref_clk, half a reference period from the window (see the document "Control logic", section "Fractional-N mode"), and dtc still changes on the falling edge, so the code is settled before the edge it delays. A modulus chosen at a falling edge therefore reaches the divider at the next rising edge, is taken at fb's next fall and sets the fb period that ends two reference edges after the one the code delays. The code for the next edge comes from the accumulator as it was one update earlier. hq.frac.Accumulator does the same, and `tests/test_frac.py` checks that its codes cancel fb's lead only with that alignment (a spread under 0.01 VCO periods, and over 0.2 with the modulus one period early or late). The cosimulation (`hq.cosim.Harness`) hands the RTL's div to the model loop at each fall of the model's fb, which loads it at the next rising edge, as the counter does.

The first cut was not run with the model. The change was made from the counter's netlist and the deck above, before the first cosimulation of the mode. With it, `hq.cosim.frac_run` at tt and N = 10 + 1/256 (commit fa1f0f0, RTL with the model) gave 4.8 ps rms of error between fb and the delayed reference over 2048 cycles.
