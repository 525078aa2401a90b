# hq_counter: design

hq_counter is clocked by pclk from the prescaler and counts P = 4 prescaler cycles with a two-bit Johnson counter, states (b, a) = 00, 01, 11, 10. A Johnson counter has no unused state, so it needs no reset. fb is the flop output a, so it rises once every four pclk cycles, one flop delay after pclk.

mc is high for the first S of the four states, which makes N = 2P + S ring cycles per fb period. A complex gate decodes mc for the next state from the state and the swallow count, and a third flop registers it. mc therefore settles one flop delay after pclk and has two ring periods before the prescaler samples it.

The swallow count s[2:0] is held in three static latches that are open only while pclk is high in the last state (b, a) = 10. The load gate reads the master nodes of the two state flops, which already show the next state when pclk rises, so it cannot glitch open at the end of the last state. The latches close one ring period before the modulus decision, so a new S covers exactly the four cycles of the next fb period. Codes 5 to 7 act as 4 (N = 12).

All flops and latches are static transmission-gate cells, so the counter keeps its state at any clock rate. The cell has 104 MOS devices: three flops of 18, three latches of 8, a 16-device decode, the load gate and the local clock inverter.

| Port | Direction | Meaning |
|---|---|---|
| pclk | in | prescaler output |
| s0, s1, s2 | in | S = N - 8, 0 to 4, loaded at terminal count |
| mc | out | modulus control to the prescaler, high for S of every four pclk cycles |
| fb | out | divider output, one rising edge per N ring cycles |

## Timing

| Path | Budget |
|---|---|
| pclk to mc | must settle within two ring periods less the prescaler's setup |
| latch close to mc | one ring period, from pclk falling in the last state to the next decision edge |
| change of s to new N | s must be stable when the latches close, otherwise the change takes effect one fb period later |

A change of s that lands exactly on the latch closing can still be caught in some bits and not in others, which gives one fb period at another N. The logic writes a new N only before a recalibration with the gates closed, so one such period does no harm.

The counter is measured with the prescaler as one divider, through the deck `benches/blocks/hq_divider.sp`. The results are in "hq_divider: measured division".
