* Phase-frequency detector
.subckt hq_pfd ref fb up dn vdd vss

* state flops, data tied high
Xup up upb ref vdd rst_b vdd vss sg13g2_dfrbp_1
Xdn dn dnb fb vdd rst_b vdd vss sg13g2_dfrbp_1

* reset when both are set, after a delay that removes the dead zone
XPr1 nr upb vdd vdd sg13_lv_pmos w=1u l=0.13u $ series pair
XPr2 both dnb nr vdd sg13_lv_pmos w=1u l=0.13u $ series pair
XNr1 both upb vss vss sg13_lv_nmos w=0.5u l=0.13u $ either input clears
XNr2 both dnb vss vss sg13_lv_nmos w=0.5u l=0.13u $ either input clears
XPd1 rst_b both vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ drives both reset inputs
XNd1 rst_b both vss vss sg13_lv_nmos w=1u l=0.13u $ drives both reset inputs

* wire estimates
Cw_upb upb vss 2f $ wire estimate
Cw_dnb dnb vss 2f $ wire estimate
Cw_nr nr vss 2f $ wire estimate
Cw_both both vss 2f $ wire estimate
Cw_rst_b rst_b vss 2f $ wire estimate
.ends hq_pfd
