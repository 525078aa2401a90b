* Phase-frequency detector
.subckt hq_pfd ref fb en up dn vdd vss
* en low (the pump disabled) holds both latches cleared and disarmed, so enabling the pump starts from a clean state.
* The clear has its own devices in each latch, so the reset loop gains only their drain capacitance.

* state flops
Xup ref rst clr up upi vdd vss hq_pfd_flop
Xdn fb rst clr dn dni vdd vss hq_pfd_flop

* clear while disabled
XPcl clr en vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ static, drives two small gates
XNcl clr en vss vss sg13_lv_nmos w=0.2u l=0.13u $ static, drives two small gates

* both set
XPn1 bothb upi vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ release is not timing critical
XPn2 bothb dni vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ release is not timing critical
XNn1 bothb upi nn vss sg13_lv_nmos w=1.2u l=0.13u $ series pair, small next to the delay resistor
XNn2 nn dni vss vss sg13_lv_nmos w=1.2u l=0.13u $ series pair, small next to the delay resistor

* reset delay
XRd bothb rc vss rhigh w=0.5u l=0.8u $ with the capacitor below, sets most of the reset pulse
XCd vdd rc vdd vdd sg13_lv_pmos w=1u l=0.85u $ gate capacitor, with the resistor above sets most of the reset pulse
XPd rst rc vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives two clears and two disarms
XNd rst rc vss vss sg13_lv_nmos w=1.2u l=0.13u $ drives two clears and two disarms

* wire estimates
Cw_upi upi vss 2f $ wire estimate
Cw_dni dni vss 2f $ wire estimate
Cw_nn nn vss 2f $ wire estimate
Cw_bothb bothb vss 2f $ wire estimate
Cw_rc rc vss 2f $ wire estimate
Cw_rst rst vss 2f $ wire estimate
Cw_clr clr vss 2f $ wire estimate
.ends hq_pfd

* Edge-set latch, cleared by rst
.subckt hq_pfd_flop clk rst clr q qi vdd vss

* armed while clk is low, disarmed by the reset
XPa1 na clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ rearm within the low phase
XPa2 arm rst na vdd sg13_lv_pmos w=0.5u l=0.13u $ off during reset, so the disarm never fights it
XNa arm rst vss vss sg13_lv_nmos w=0.5u l=0.13u $ disarm within the reset pulse
XNax arm clr vss vss sg13_lv_nmos w=0.5u l=0.13u $ held disarmed while cleared, overpowers the series rearm pair
XPk armb arm vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ keeper
XNk armb arm vss vss sg13_lv_nmos w=0.2u l=0.13u $ keeper
XPkf arm armb vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ weak keeper feedback
XNkf arm armb vss vss sg13_lv_nmos w=0.15u l=0.5u $ weak keeper feedback

* state latch, set by the rising edge when armed
XNs1 qb clk ns1 vss sg13_lv_nmos w=1.2u l=0.13u $ overpowers the latch pmos
XNs2 ns1 arm vss vss sg13_lv_nmos w=1.2u l=0.13u $ overpowers the latch pmos
XPf qb qi vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ latch feedback, ratioed against the set pair
XNf qb qi vss vss sg13_lv_nmos w=0.3u l=0.13u $ latch feedback
XPi qi qb vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ ratioed against the clear
XNi qi qb vss vss sg13_lv_nmos w=0.6u l=0.13u $ latch forward
XNc qi rst vss vss sg13_lv_nmos w=3u l=0.13u $ clear, overpowers the latch pmos
XNcx qi clr vss vss sg13_lv_nmos w=1u l=0.13u $ static clear, overpowers the latch pmos once disarmed

* output buffer
XPj qj qi vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ taper
XNj qj qi vss vss sg13_lv_nmos w=0.5u l=0.13u $ taper
XPo q qj vdd vdd sg13_lv_pmos w=3u l=0.13u $ drives the pump input and 10 fF of wire
XNo q qj vss vss sg13_lv_nmos w=2u l=0.13u $ drives the pump input and 10 fF of wire

* wire estimates
Cw_na na vss 2f $ wire estimate
Cw_arm arm vss 2f $ wire estimate
Cw_armb armb vss 2f $ wire estimate
Cw_ns1 ns1 vss 2f $ wire estimate
Cw_qb qb vss 2f $ wire estimate
Cw_qj qj vss 2f $ wire estimate
.ends hq_pfd_flop
