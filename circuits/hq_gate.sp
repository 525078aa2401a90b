* Output clock gate
.subckt hq_gate clk pair d clr_b en_out out vdd vss

* local clock and clear
XPck ckb clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ drives three pass gates and three feedback gates
XNck ckb clk vss vss sg13_lv_nmos w=0.5u l=0.13u $ drives three pass gates and three feedback gates
XPcl clr clr_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ static, two gate loads
XNcl clr clr_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ static, two gate loads

* hold-down from the opposite phase
* With its twin in the opposite gate this makes a cross-coupled pair, so each rising edge waits for the other
* phase's falling edge and the two converters' errors average. The clear turns it off, because both converter
* outputs rest high while the bias is off.
XNc clk pair nc vss sg13_lv_nmos w=6u l=0.2u $ with XNce about a 3 um device, strong enough against the converter's 8u output PMOS to hold the rise until the pair falls where the converter's duty runs long (fast and hot), 0.2u for matching
XNce nc clr_b vss vss sg13_lv_nmos w=6u l=0.2u $ series enable, as XNc

* enable synchroniser
Xs1 d s1 clk ckb clr clr_b vdd vss hq_gate_flop
Xs2 s1 en clk ckb clr clr_b vdd vss hq_gate_flop

* gate latch, open while clk is low, also hands the enable to the next phase
XPt en clk l1 vdd sg13_lv_pmos w=0.4u l=0.13u $ pass gate
XNt en ckb l1 vss sg13_lv_nmos w=0.3u l=0.13u $ pass gate
XPl1 lb l1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ latch forward, a NAND with the clear
XPl2 lb clr_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ clear forces lb high
XNl1 lb l1 nl vss sg13_lv_nmos w=0.6u l=0.13u $ series pair
XNl2 nl clr_b vss vss sg13_lv_nmos w=0.6u l=0.13u $ series pair
XPf1 pf lb vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ feedback, minimum size
XPf2 l1 ckb pf vdd sg13_lv_pmos w=0.15u l=0.13u $ feedback, minimum size
XNf1 l1 clk nf vss sg13_lv_nmos w=0.15u l=0.13u $ feedback, minimum size
XNf2 nf lb vss vss sg13_lv_nmos w=0.15u l=0.13u $ feedback, minimum size
XPe en_out lb vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ drives the gate and the next phase with 10 fF of wire
XNe en_out lb vss vss sg13_lv_nmos w=0.8u l=0.13u $ drives the gate and the next phase with 10 fF of wire

* gate and pin driver
* The rising pin edge sets the quadrature spacing. The kit's length mismatch does not shrink with width, so the
* pin PMOS runs at 0.25u, and the clock inputs stay small because they load the converter output.
XPn1 gclkb clk vdd vdd sg13_lv_pmos w=6u l=0.2u $ clock pull-up, sized so the pin falls as fast as it rises
XPn2 gclkb en_out vdd vdd sg13_lv_pmos w=2u l=0.2u $ acts only while the gate is closed
XNn1 gclkb clk nn vss sg13_lv_nmos w=7u l=0.2u $ clock on the output side of the stack
XNn2 nn en_out vss vss sg13_lv_nmos w=20u l=0.2u $ series pair, static gate, wide so the stack is set by XNn1
XPo out gclkb vdd vdd sg13_lv_pmos w=15u l=0.25u $ 110 fF pin load, 0.25u for matching
XNo out gclkb vss vss sg13_lv_nmos w=14u l=0.25u $ as XPo, ratio sets the duty cycle at the pins

* wire estimates
Cw_ckb ckb vss 2f $ wire estimate
Cw_clr clr vss 2f $ wire estimate
Cw_s1 s1 vss 2f $ wire estimate
Cw_en en vss 2f $ wire estimate
Cw_l1 l1 vss 2f $ wire estimate
Cw_lb lb vss 2f $ wire estimate
Cw_nl nl vss 2f $ wire estimate
Cw_pf pf vss 2f $ wire estimate
Cw_nf nf vss 2f $ wire estimate
Cw_gclkb gclkb vss 2f $ wire estimate
Cw_nn nn vss 2f $ wire estimate
Cw_nc nc vss 2f $ wire estimate
.ends hq_gate

* Static flop with asynchronous clear
.subckt hq_gate_flop d q ck ckb clr clr_b vdd vss

* master, open while ck is low
XPt1 d ck m1 vdd sg13_lv_pmos w=0.4u l=0.13u $ pass gate
XNt1 d ckb m1 vss sg13_lv_nmos w=0.3u l=0.13u $ pass gate
XPm1 m2 m1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ master forward, a NAND with the clear
XPm2 m2 clr_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ clear forces m2 high
XNm1 m2 m1 nm vss sg13_lv_nmos w=0.6u l=0.13u $ series pair, sized for a fast exit from metastability
XNm2 nm clr_b vss vss sg13_lv_nmos w=0.6u l=0.13u $ series pair, sized for a fast exit from metastability
XPf1 pf1 m2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ feedback, minimum size
XPf2 m1 ckb pf1 vdd sg13_lv_pmos w=0.15u l=0.13u $ feedback, minimum size
XNf1 m1 ck nf1 vss sg13_lv_nmos w=0.15u l=0.13u $ feedback, minimum size
XNf2 nf1 m2 vss vss sg13_lv_nmos w=0.15u l=0.13u $ feedback, minimum size

* slave, open while ck is high
XPt2 m2 ckb s1 vdd sg13_lv_pmos w=0.4u l=0.13u $ pass gate
XNt2 m2 ck s1 vss sg13_lv_nmos w=0.3u l=0.13u $ pass gate
XPs1 ps s1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ series pair
XPs2 q clr ps vdd sg13_lv_pmos w=0.8u l=0.13u $ series pair
XNs1 q s1 vss vss sg13_lv_nmos w=0.4u l=0.13u $ slave forward, a NOR with the clear
XNs2 q clr vss vss sg13_lv_nmos w=0.4u l=0.13u $ clear forces q low
XPf3 pf3 q vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ feedback, minimum size
XPf4 s1 ck pf3 vdd sg13_lv_pmos w=0.15u l=0.13u $ feedback, minimum size
XNf3 s1 ckb nf3 vss sg13_lv_nmos w=0.15u l=0.13u $ feedback, minimum size
XNf4 nf3 q vss vss sg13_lv_nmos w=0.15u l=0.13u $ feedback, minimum size

* wire estimates
Cw_m1 m1 vss 2f $ wire estimate
Cw_m2 m2 vss 2f $ wire estimate
Cw_nm nm vss 2f $ wire estimate
Cw_pf1 pf1 vss 2f $ wire estimate
Cw_nf1 nf1 vss 2f $ wire estimate
Cw_s1 s1 vss 2f $ wire estimate
Cw_ps ps vss 2f $ wire estimate
Cw_pf3 pf3 vss 2f $ wire estimate
Cw_nf3 nf3 vss 2f $ wire estimate
.ends hq_gate_flop
