* Current-controlled ring oscillator
.subckt hq_cco pbias p1 n1 p2 n2 p3 n3 p4 n4 vr vdd vss

* ring supply
XMsrc vr pbias vdd vdd sg13_lv_pmos w=8u l=0.5u m=41 $ 41 master units of 8 um, drawn one a finger, twice the first ring's current for half its mismatch
XCdec vr vss cap_cmim w=20u l=20u m=2 $ about 1.2 pF, holds vr through each edge of the doubled ring

* four stages, the first one crossed
Xstage1 n4 p4 p1 n1 vr vss hq_cco_stage
Xstage2 p1 n1 p2 n2 vr vss hq_cco_stage
Xstage3 p2 n2 p3 n3 vr vss hq_cco_stage
Xstage4 p3 n3 p4 n4 vr vss hq_cco_stage
.ends hq_cco

* Ring stage, two inverters and a latch
.subckt hq_cco_stage ip in op on vr vss

* inverters
XMpp op ip vr vr sg13_lv_pmos w=20u l=0.15u ng=4 $ 0.15u keeps 600 MHz at ss_hot within the mirror headroom
XMnp op ip vss vss sg13_lv_nmos w=10u l=0.26u ng=2 $ twice minimum length against flicker noise
XMpn on in vr vr sg13_lv_pmos w=20u l=0.15u ng=4 $ as XMpp
XMnn on in vss vss sg13_lv_nmos w=10u l=0.26u ng=2 $ as XMnp

* latch
XMlpp op on vr vr sg13_lv_pmos w=10u l=0.13u ng=2 $ half strength, because 0.4 lets the common-mode state hold at ss_hot
XMlnp op on vss vss sg13_lv_nmos w=5u l=0.26u $ half strength
XMlpn on op vr vr sg13_lv_pmos w=10u l=0.13u ng=2 $ as XMlpp
XMlnn on op vss vss sg13_lv_nmos w=5u l=0.26u $ as XMlnp
.ends hq_cco_stage
