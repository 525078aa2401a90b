* hq_cco fingers: drain current of one wide finger against the drawn fingers
.include corner.spice
.include cells.spice

.param vr=0.73 vmid=0.36 pbias=0.676
.include params.spice

* ring supply and the stage's mid-swing point
Vdd vdd 0 {vdd}
Vvr vr 0 {vr}
Vlow low 0 0

* stage PMOS at full gate drive, one 20 um finger against four of 5 um as drawn
Vpp1 dpp1 0 {vmid}
XMpp1 dpp1 low vr vr sg13_lv_pmos w=20u l=0.15u
Vpp4 dpp4 0 {vmid}
XMpp4 dpp4 low vr vr sg13_lv_pmos w=20u l=0.15u ng=4
Vpp5 dpp5 0 {vmid}
XMpp5 dpp5 low vr vr sg13_lv_pmos w=5u l=0.15u m=4

* stage NMOS, one 10 um finger against two of 5 um
Vnp1 dnp1 0 {vmid}
XMnp1 dnp1 vr 0 0 sg13_lv_nmos w=10u l=0.26u
Vnp2 dnp2 0 {vmid}
XMnp2 dnp2 vr 0 0 sg13_lv_nmos w=10u l=0.26u ng=2

* mirror units at the ring's bias: 2 um units against 8 um fingers of the same total width
Vsrc2 dsrc2 0 {vr}
XMsrc2 dsrc2 gate vdd vdd sg13_lv_pmos w=2u l=0.5u m=4
Vsrc8 dsrc8 0 {vr}
XMsrc8 dsrc8 gate vdd vdd sg13_lv_pmos w=8u l=0.5u
Vgate gate 0 {pbias}

.control
set num_threads=1
op
let pp_one = 1e6*i(vpp1)
let pp_ng = 1e6*i(vpp4)
let pp_m = 1e6*i(vpp5)
let np_one = -1e6*i(vnp1)
let np_ng = -1e6*i(vnp2)
let unit2 = 1e6*i(vsrc2)
let unit8 = 1e6*i(vsrc8)
echo fingers pmos_one_ua=$&pp_one pmos_ng_ua=$&pp_ng pmos_m_ua=$&pp_m nmos_one_ua=$&np_one nmos_ng_ua=$&np_ng units_2u_ua=$&unit2 finger_8u_ua=$&unit8
.endc
.end
