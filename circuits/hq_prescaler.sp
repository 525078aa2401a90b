* Dual-modulus 2/3 prescaler
.subckt hq_prescaler clk mc out vdd vss

* mode gate, low in state 01 when dividing by 3
XPm1 m q2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static, settles within one ring period
XPm2 m mc vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static, settles within one ring period
XNm1 m q2 nm vss sg13_lv_nmos w=0.5u l=0.13u $ two in series, so twice the single width
XNm2 nm mc vss vss sg13_lv_nmos w=0.5u l=0.13u $ two in series, so twice the single width

* first flop, clocked NAND of q1b and m
XP1a n1 q1b vdd vdd sg13_lv_pmos w=1u l=0.13u $ series with the clock device, so wide
XP1b n1 m vdd vdd sg13_lv_pmos w=1u l=0.13u $ series with the clock device, so wide
XP1c x1 clk n1 vdd sg13_lv_pmos w=1u l=0.13u $ series with the data devices, so wide
XN1a x1 q1b n1d vss sg13_lv_nmos w=0.6u l=0.13u $ leaks more than the off clock pmos, so x1 cannot drift up
XN1b n1d m vss vss sg13_lv_nmos w=0.6u l=0.13u $ leaks more than the off clock pmos, so x1 cannot drift up
XP1d y1 clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ precharge
XN1c y1 x1 n1e vss sg13_lv_nmos w=1u l=0.13u $ evaluate within the first quarter of the high phase
XN1d n1e clk vss vss sg13_lv_nmos w=1u l=0.13u $ evaluate within the first quarter of the high phase
XP1e q1b y1 vdd vdd sg13_lv_pmos w=1u l=0.13u $ output stage
XN1e q1b clk n1f vss sg13_lv_nmos w=1u l=0.13u $ output stage
XN1f n1f y1 vss vss sg13_lv_nmos w=1u l=0.13u $ output stage

* first flop keepers, so the state survives a 10 ns phase at 125 C
* The y1 keeper takes its feedback from y1 itself. q1b still holds the old state when clk rises, so a keeper
* fed from q1b discharges the precharged y1 before the output stage has turned, which locks the flop up at ff_cold.
XP1i y1k y1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ keeper feedback only, minimum load on y1
XN1i y1k y1 vss vss sg13_lv_nmos w=0.15u l=0.13u $ keeper feedback only, minimum load on y1
XP1k y1 y1k vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ weak, overridden by the evaluate devices
XN1k y1 y1k vss vss sg13_lv_nmos w=0.15u l=0.5u $ weak, overridden by the precharge device
XP1q q1 q1b vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ small, feeds the keeper only
XN1q q1 q1b vss vss sg13_lv_nmos w=0.2u l=0.13u $ small, feeds the keeper only
XP1r q1b q1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ weak, overridden by the output stage
XN1r q1b q1 vss vss sg13_lv_nmos w=0.15u l=0.5u $ weak, overridden by the output stage

* second flop, q2 follows q1
XP2a n2 q1b vdd vdd sg13_lv_pmos w=1u l=0.13u $ series with the clock device, so wide
XP2c x2 clk n2 vdd sg13_lv_pmos w=1u l=0.13u $ series with the data device, so wide
XN2a x2 q1b vss vss sg13_lv_nmos w=0.5u l=0.13u $ leaks more than the off clock pmos, so x2 cannot drift up
XP2d y2 clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ precharge
XN2c y2 x2 n2e vss sg13_lv_nmos w=1u l=0.13u $ evaluate within the first quarter of the high phase
XN2d n2e clk vss vss sg13_lv_nmos w=1u l=0.13u $ evaluate within the first quarter of the high phase
XP2e q2 y2 vdd vdd sg13_lv_pmos w=1u l=0.13u $ output stage, drives the mode gate and the output inverter
XN2e q2 clk n2f vss sg13_lv_nmos w=1u l=0.13u $ output stage
XN2f n2f y2 vss vss sg13_lv_nmos w=1u l=0.13u $ output stage

* second flop keepers, y2 fed back from itself as y1
XP2i y2k y2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ keeper feedback only, minimum load on y2
XN2i y2k y2 vss vss sg13_lv_nmos w=0.15u l=0.13u $ keeper feedback only, minimum load on y2
XP2k y2 y2k vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ weak, overridden by the evaluate devices
XN2k y2 y2k vss vss sg13_lv_nmos w=0.15u l=0.5u $ weak, overridden by the precharge device
XP2r q2 out vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ weak, overridden by the output stage
XN2r q2 out vss vss sg13_lv_nmos w=0.15u l=0.5u $ weak, overridden by the output stage

* output, rises as q2 falls
XPo out q2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ drives the counter clocks and 10 fF of wire
XNo out q2 vss vss sg13_lv_nmos w=1u l=0.13u $ drives the counter clocks and 10 fF of wire

* wire estimates
Cw_m m vss 2f $ wire estimate
Cw_nm nm vss 2f $ wire estimate
Cw_n1 n1 vss 2f $ wire estimate
Cw_x1 x1 vss 2f $ wire estimate
Cw_n1d n1d vss 2f $ wire estimate
Cw_y1 y1 vss 2f $ wire estimate
Cw_n1e n1e vss 2f $ wire estimate
Cw_n1f n1f vss 2f $ wire estimate
Cw_q1b q1b vss 2f $ wire estimate
Cw_q1 q1 vss 2f $ wire estimate
Cw_n2 n2 vss 2f $ wire estimate
Cw_x2 x2 vss 2f $ wire estimate
Cw_y2 y2 vss 2f $ wire estimate
Cw_n2e n2e vss 2f $ wire estimate
Cw_n2f n2f vss 2f $ wire estimate
Cw_q2 q2 vss 2f $ wire estimate
Cw_y1k y1k vss 2f $ wire estimate
Cw_y2k y2k vss 2f $ wire estimate
.ends hq_prescaler
