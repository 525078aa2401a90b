# hq_gate: design and measured pulses

Source of every figure here: the schematic (kit models, estimated wire loads, no layout extracted), from the sign-off bench `gate` (`signoff sim signoff/hadal_quad.toml gate --corner CORNER -j 1`, 2026-12-20). The bench is `benches/gate.py` on the deck `benches/blocks/hq_gate.sp`, which holds the converter, the ring and the whole phase generator as hq_core connects them.

## Design

hq_gate passes or stops whole clock pulses for one phase. The enable d is sampled by two static flops on the gate's own clock, both cleared while clr_b is low. A static latch, open while clk is low and also cleared by clr_b, holds the enable for the gate. Its buffered output en_out drives the NAND in front of the pin and is the hand-off to the next phase, whose first flop samples it three quarters of a period after it can last change. Because the latch changes only while clk is low, the NAND cannot cut a pulse. A NAND and one inverter at 0.2 um drive the 100 fF pin (see the note on the pin driver).

Each gate also holds an NMOS hold-down from the opposite phase's converter output onto its own clock, switched off by clr_b. The hold-downs of gates 0 and 180 (and of 90 and 270) form a cross-coupled pair, which averages the two converters' timing errors (see the note on quadrature over mismatch). Both converter outputs rest high while the bias is off, so the clear turns the pair off then.

| Port | Direction | Meaning |
|---|---|---|
| clk | in | this phase's clock from its converter |
| pair | in | the opposite phase's converter output |
| d | in | enable: gate_en for phase 0, the previous phase's en_out otherwise |
| clr_b | in | asynchronous clear, low at power-up and while the converter's delayed enable is low |
| en_out | out | latched enable, to the next phase's d |
| out | out | clock pin, 100 fF plus 10 fF of wire |

## Testbench

The deck starts with bias_en low, so the gates start cleared as at power-up, and raises it after 1 ns. gate_en and bias_en come from sources with 100 ps edges behind 1 kOhm, with every gate_en edge placed at an odd fraction of a ring period so that it is asynchronous to the ring. V_C is held by a source, as the filter holds it with the pump off. Each pin carries 100 fF and 10 fF of wire, and the divider clock drives hq_prescaler. The bench tunes the ring to each frequency as the quadrature bench does and runs these cases:

- Bursts: 40 ring periods after bias_en rises, gate_en opens for 12 periods and closes for 12, twice, at 500, 550 and 600 MHz.
- Reference stop, at 600 MHz after the bursts: gate_en opens, falls while the ring keeps running on the held V_C, stays low for 30 periods and opens again.
- Turn-off, at 600 MHz: with the gates open, gate_en and bias_en fall together, bias_en rises 150 ns later and gate_en 60 ns after that.
- Stopped ring: an operating point with bias_en low throughout gives the phase generator's supply current.

The rules are: no high or low phase at any pin shorter than 45 % of the period and no runt or glitch, over the whole of every run; equal pulse counts on the four pins in every burst, counted from one opening of gate_en to the next; pins opening in the order 0, 90, 180, 270; in the turn-off case every pin at least 0.9 vdd below vdd... RESULTS
