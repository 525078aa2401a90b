* Divider parent for the behavioural loop
.subckt hq_divider clk s0 s1 s2 fb vdd vss
Xprescaler clk mc pclk vdd vss hq_prescaler
Xcounter pclk s0 s1 s2 mc fb vdd vss hq_counter
Cw_pclk pclk vss 10f
Cw_mc mc vss 10f
.ends hq_divider
