# hq_gate: design and measured pulses

Source of every figure here: the schematic (kit models, estimated wire loads, no layout extracted), from the sign-off bench `gate`, run from 2026-12-20 23:19 to 2026-12-21 00:04 as `signoff sim signoff/hadal_quad.toml gate --corner tt,ss_hot,ff_cold -j 2`. One corner takes about 22 minutes on one core. The bench is `benches/gate.py` on the deck `benches/blocks/hq_gate.sp`, which holds the converter, the ring and the whole phase generator as hq_core connects them.

## Design

hq_gate passes or stops whole clock pulses for one phase. The enable d is sampled by two static flops on the gate's own clock, both cleared while clr_b is low. A static latch, open while clk is low and also cleared by clr_b, holds the enable for the gate. Its buffered output en_out drives the NAND in front of the pin and is the hand-off to the next phase, whose first flop samples it three quarters of a period after it can last change. Because the latch changes only while clk is low, the NAND cannot cut a pulse. A NAND and one inverter at 0.2 um drive the 100 fF pin (see the note on the pin driver).

Each gate also holds an NMOS hold-down from the opposite phase's converter output onto its own clock, switched off by clr_b. The hold-downs of gates 0 and 180 (and of 90 and 270) form a cross-coupled pair, which averages the two converters' timing errors (see the note on quadrature over mismatch). Both converter outputs rest high while the bias is off, so the clear turns the pair off then, to avoid a path from each output to vss.

| Port | Direction | Meaning |
|---|---|---|
| clk | in | this phase's clock from its converter |
| pair | in | the opposite phase's converter output |
| d | in | enable: gate_en for phase 0, the previous phase's en_out otherwise |
| clr_b | in | asynchronous clear, low at power-up and while the converter's delayed enable is low |
| en_out | out | latched enable, to the next phase's d |
| out | out | clock pin, 100 fF plus 10 fF of wire |

## Testbench

The deck starts with the converter on and bias_en high. An initial condition kicks the ring, which then runs from its first period, and every gate starts in the state that its clear leaves, with both flops and the latch holding 0. The turn-off case runs the clear itself. gate_en and bias_en come from sources with 100 ps edges behind 1 kOhm, and every gate_en edge is placed at an odd fraction of a ring period so that it is asynchronous to the ring. V_C is held by a source, as the filter holds it with the pump off. Each pin carries 100 fF and 10 fF of wire, and the divider clock drives hq_prescaler. The time step is at most a 104th of the period (16 ps at 600 MHz).

The bench finds each band as the logic's search does, with three binary steps at V_C = vdd/2 from band 4 (`hq.tuning.band_search`), and the three frequencies share the band points. V_C starts from a power-law guess. Each run times its own ring over four periods from period 2 and ends there when the ring is more than 1 % off the target, and the bench then moves V_C by a secant step and runs again. The cases are:

- Bursts: from period 3, gate_en opens for 8 periods and closes for 12, twice, at 400, 500 and 600 MHz.
- Reference stop, at 600 MHz after the bursts: gate_en opens and falls while the ring keeps running on the held V_C, stays low for 16 periods and opens again.
- Turn-off, at 600 MHz in the same run: with the gates open after the reference stop, gate_en and bias_en fall together, bias_en rises 150 ns later and gate_en 60 ns after that, for one more burst.
- Stopped ring: an operating point with bias_en low throughout gives the phase generator's supply current (`stopped_current_ua`).

Every case checks these rules and prints each result as it runs. A broken rule is printed as FAIL and counted in `gate_case_failures`.

- No high or low phase at any pin is shorter than 45 % of the period, and no pin shows a runt or a glitch, over the whole of every run and over the turn-off from the opening before it. The period is the run's own median ring period. The shortest phase of all cases is `min_phase_pct`.
- The four pins give equal pulse counts in every burst, counted from one opening of gate_en to the next, and open in the order 0, 90, 180, 270.
- In the turn-off case the ring runs at least two more cycles after the last pin falls, and every pin stays below 0.1 vdd from 30 ns after gate_en falls until gate_en rises again.

## Results

The table below was made by the bench's earlier form, which started every run with bias_en low and waited 40 periods, opened the gates for 12 periods, held the reference stop for 30, ran the turn-off on its own and took an 8 ps step. The note "Phase generator benches: run time" gives the current form's figures on the drawn ring.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| gate_case_failures | 0 | 0 | 0 |
| min_phase_pct (%) | 48.87 | 47.40 | 48.17 |
| Shortest phase, 600 MHz bursts and reference stop (%) | 49.43 | 47.42 | 48.36 |
| Shortest phase, 550 MHz bursts (%) | 49.14 | 48.13 | 48.27 |
| Shortest phase, 500 MHz bursts (%) | 48.87 | 48.74 | 48.17 |
| Shortest phase, turn-off (%) | 49.21 | 47.40 | 48.29 |
| Pulses per phase in each burst at 600 MHz | 12, 13, 12, 13 | 12, 13, 13, 12 | 12, 13, 12, 12 |
| Pulses per phase in each burst at 550 MHz | 12, 13 | 12, 12 | 12, 13 |
| Pulses per phase in each burst at 500 MHz | 13, 13 | 12, 13 | 12, 12 |
| Ring cycles after the last pin falls (turn-off) | 27 | 27 | 22 |
| Highest pin level while closed (turn-off, V) | 0.001 | 0.001 | 0.001 |
| Phase generator supply, ring stopped in the turn-off run (uA) | 0.22 | 0.39 | 0.18 |
| stopped_current_ua | 0.030 | 0.193 | 0.060 |

Every burst gave the same count on all four pins. A burst holds 12 or 13 pulses depending on where the asynchronous gate_en edges fall against the ring. The shortest phase follows the duty cycle at the pins, which is lowest at ss_hot (see the note on the pin driver).

The stopped current is the leakage of the phase generator with the tails off and every converter output held high. In the turn-off run the figure is the mean supply current from 120 ns after bias_en falls until it rises, once the ring has stopped.

An earlier version of the bench placed the last closing edge of gate_en after the end of the run in the turn-off case and in the 600 MHz case. Those bursts never closed, so the counts fell by two from phase to phase (for example 11, 9, 7, 5) and were reported as failures of the circuit. The schedule now ends every run 12 periods after the last close.

## Sizes and figures since the doubled ring

The sizes and figures above belong to the first ring. Since the ring and its converters were doubled, the gate's NAND clock NMOS XNn1 is 7 um, its series NMOS XNn2 20 um and the pin inverter 15 um and 14 um at 0.25 um (note "hq_dts: quadrature spacing over mismatch", attempts 13 to 16). The hold-down pair is 6 um at 0.2 um, so that it holds a converter output's rise until the opposite output falls wherever the converters' duty cycle runs long (note "Output clocks: duty cycle at fast transistors and 125 C"). The bench now runs its bursts at 400, 500 and 600 MHz, and the sign-off bench `gate_fast_hot` (`python3 benches/gate.py --switching-only`) runs the bursts alone at 600 and 400 MHz with fast transistors at 125 C, at 1.14 and 1.26 V. On these cells, with the drawn ring extracted (commit e2b5312, 2026-12-24, `signoff sim signoff/hadal_quad.toml gate --corner tt,ss_hot,ff_cold -j 3` and `signoff sim signoff/hadal_quad.toml gate_fast_hot --corner ff_cold`):

| Figure | tt | ss_hot | ff_cold | ff_cold models at 125 C, 1.14 / 1.26 V |
|---|---|---|---|---|
| min_phase_pct (gate_phase and gate_phase_fast_hot, 45 % at least) | 48.942 | 48.624 | 48.842 | 48.098 / 47.734 |
| gate_case_failures (gate_cases, 0) | 0 | 0 | 0 | 0 / 0 |
| stopped_current_ua | 0.063 | 0.572 | 0.078 | |

The current with the bias off is 0.572 uA at ss_hot, against 0.334 uA with the series NMOS XNn2 at 5 um, because the wider XNn2 leaks more (note "hq_dts: pre-amplifier, tail headroom and the hold state", section "Hold while the bias is off").
