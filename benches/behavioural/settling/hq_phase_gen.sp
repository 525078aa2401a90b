* Behavioural phase generator
.subckt hq_phase_gen p1 n1 p2 n2 p3 n3 p4 n4 pbias gate_en clr_b clk0 clk90 clk180 clk270 divclk vdd vss

* tail bias mirror, kept for its load on pbias
XMu nd pbias vdd vdd sg13_lv_pmos w=8u l=0.5u m=2 $ as hq_dts_bias
XMd nd nd vss vss sg13_lv_nmos w=2u l=1u m=4 $ as hq_dts_bias

* converters, always passing
* Each output follows its stage's own edge shape, because a sharper edge would only add time points.
Bclk0 clk0 vss V = V(vdd) * 0.5 * (1 + V(p1, n1) / ring_swing)
Bclk180 clk180 vss V = V(vdd) * 0.5 * (1 + V(n1, p1) / ring_swing)
Bclk90 clk90 vss V = V(vdd) * 0.5 * (1 + V(p3, n3) / ring_swing)
Bclk270 clk270 vss V = V(vdd) * 0.5 * (1 + V(n3, p3) / ring_swing)
Bdivclk divclk vss V = V(vdd) * 0.5 * (1 + V(p2, n2) / ring_swing)
.ends hq_phase_gen
