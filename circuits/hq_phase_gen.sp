* Phase generator
.subckt hq_phase_gen p1 n1 p2 n2 p3 n3 p4 n4 pbias gate_en clr_b clk0 clk90 clk180 clk270 divclk vdd vss

* converter tails, off while clr_b is low
Xbias pbias clr_b tbias vdd vss hq_dts_bias

* quadrature converters on stages 1 and 3
Xdts0 p1 n1 tbias ph0 vdd vss hq_dts
Xdts180 n1 p1 tbias ph180 vdd vss hq_dts
Xdts90 p3 n3 tbias ph90 vdd vss hq_dts
Xdts270 n3 p3 tbias ph270 vdd vss hq_dts

* divider clock and dummy loads, so every stage carries two converters
Xdtsdiv p2 n2 tbias divclk vdd vss hq_dts
Xdummy2 n2 p2 tbias dummy2 vdd vss hq_dts
Xdummy4a p4 n4 tbias dummy4a vdd vss hq_dts
Xdummy4b n4 p4 tbias dummy4b vdd vss hq_dts

* output gates, opened and closed in the order 0, 90, 180, 270
Xgate0 ph0 ph180 gate_en clr_b en0 clk0 vdd vss hq_gate
Xgate90 ph90 ph270 en0 clr_b en90 clk90 vdd vss hq_gate
Xgate180 ph180 ph0 en90 clr_b en180 clk180 vdd vss hq_gate
Xgate270 ph270 ph90 en180 clr_b en270 clk270 vdd vss hq_gate

* wire estimates between blocks
Cw_tbias tbias vss 10f
Cw_ph0 ph0 vss 10f
Cw_ph90 ph90 vss 10f
Cw_ph180 ph180 vss 10f
Cw_ph270 ph270 vss 10f
Cw_divclk divclk vss 10f
Cw_dummy2 dummy2 vss 10f
Cw_dummy4a dummy4a vss 10f
Cw_dummy4b dummy4b vss 10f
Cw_en0 en0 vss 10f
Cw_en90 en90 vss 10f
Cw_en180 en180 vss 10f
Cw_en270 en270 vss 2f
.ends hq_phase_gen
