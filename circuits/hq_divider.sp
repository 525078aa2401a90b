* Feedback divider
.subckt hq_divider clk s0 s1 s2 fb vdd vss

* prescaler and counter
Xpre clk mc pclk vdd vss hq_prescaler
Xcnt pclk s0 s1 s2 mc fb vdd vss hq_counter

* wire estimates between blocks
Cw_pclk pclk vss 10f $ wire estimate
Cw_mc mc vss 10f $ wire estimate
.ends hq_divider
