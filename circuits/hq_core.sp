* Quadrature clock core
.subckt hq_core ref band0 band1 band2 div0 div1 div2 bias_en vc_force0 vc_force1 pump_en gate_en
+ dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 clk0 clk90 clk180 clk270 fb dn bb vdd vss

* reference delay and bang-bang sample
Xdtc ref dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 refd vdd vss hq_dtc
Xbb bb bb_n refd fb vdd vdd vss sg13g2_dfrbp_1

* converter, filter and pump
Xvi vc band0 band1 band2 bias_en pbias vmid vlo vhi bias_dly vc vint vdd vss hq_vi
Xlf vc vint vc_force0 vc_force1 vmid vlo vhi bias_dly vdd vss hq_lf
Xcp up dn pump_en vc pbias vdd vss hq_cp
Xpfd refd fb pump_en up dn vdd vss hq_pfd

* ring, phases and divider
Xcco pbias p1 n1 p2 n2 p3 n3 p4 n4 vr vdd vss hq_cco
Xphase p1 n1 p2 n2 p3 n3 p4 n4 pbias gate_en bias_dly clk0 clk90 clk180 clk270 divclk vdd vss hq_phase_gen
Xdiv divclk div0 div1 div2 fb vdd vss hq_divider

* wire estimates between blocks
Cw_vc vc vss 10f
Cw_vint vint vss 10f
Cw_pbias pbias vss 10f
Cw_vr vr vss 10f
Cw_vmid vmid vss 10f
Cw_vlo vlo vss 10f
Cw_vhi vhi vss 10f
Cw_bias_dly bias_dly vss 10f
Cw_up up vss 10f
Cw_dn dn vss 10f
Cw_fb fb vss 10f
Cw_refd refd vss 10f
Cw_bb bb vss 10f
Cw_p1 p1 vss 10f
Cw_n1 n1 vss 10f
Cw_p2 p2 vss 10f
Cw_n2 n2 vss 10f
Cw_p3 p3 vss 10f
Cw_n3 n3 vss 10f
Cw_p4 p4 vss 10f
Cw_n4 n4 vss 10f
.ends hq_core
