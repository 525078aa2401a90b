* hq_cco bench: converter and ring with their real loads
.include corner.spice
.include cells.spice

.param band=7 vc=0.6 divide=10 latched=0
.param step=15p settle=10n window=10n periods=4
.include params.spice

* figures of the control section
.csparam half={vdd/2}
.csparam step={step}
.csparam settle={settle}
.csparam stop={settle+window}
.csparam periods={periods}

* supply, V_C and static inputs behind 1 kOhm
Vdd vdd 0 {vdd}
Vvc vc 0 {vc}
Vb0 b0_src 0 {vdd*(band-2*floor(band/2))}
Vb1 b1_src 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 b2_src 0 {vdd*floor(band/4)}
Vd0 d0_src 0 {vdd*((divide-8)-2*floor((divide-8)/2))}
Vd1 d1_src 0 {vdd*(floor((divide-8)/2)-2*floor((divide-8)/4))}
Vd2 d2_src 0 {vdd*floor((divide-8)/4)}
Vbias_en bias_en_src 0 {vdd}
Vgate_en gate_en_src 0 0
Rb0 b0_src b0 1k
Rb1 b1_src b1 1k
Rb2 b2_src b2 1k
Rd0 d0_src d0 1k
Rd1 d1_src d1 1k
Rd2 d2_src d2 1k
Rbias_en bias_en_src bias_en 1k
Rgate_en gate_en_src gate_en 1k

* converter, ring, phase generator and divider as in hq_core
* R_LP has V_C at both ends, because a static point passes no current through it.
Xvi vc b0 b1 b2 bias_en pbias vmid vlo vhi bias_dly vc vc vdd 0 hq_vi
Xcco pbias p1 n1 p2 n2 p3 n3 p4 n4 vr vdd 0 hq_cco
Xphase p1 n1 p2 n2 p3 n3 p4 n4 pbias gate_en bias_dly clk0 clk90 clk180 clk270 divclk vdd 0 hq_phase_gen
Xdiv divclk d0 d1 d2 fb vdd 0 hq_divider

* pins and the detector input on fb
Cclk0 clk0 0 100f
Cclk90 clk90 0 100f
Cclk180 clk180 0 100f
Cclk270 clk270 0 100f
Xfb_load fb_load fb vdd 0 sg13g2_inv_1

* wire estimates between blocks
Cw_vc vc 0 10f
Cw_pbias pbias 0 10f
Cw_vmid vmid 0 10f
Cw_vlo vlo 0 10f
Cw_vhi vhi 0 10f
Cw_bias_dly bias_dly 0 10f
Cw_fb fb 0 10f
Cw_p1 p1 0 10f
Cw_n1 n1 0 10f
Cw_p2 p2 0 10f
Cw_n2 n2 0 10f
Cw_p3 p3 0 10f
Cw_n3 n3 0 10f
Cw_p4 p4 0 10f
Cw_n4 n4 0 10f

* kick the ring out of its metastable point, or with latched=1 hold both sides of stage 1 high,
* so that the operating point is the common-mode state that a weak latch would keep
.ic v(p1)={latched*vdd} v(n1)={(0.7+0.3*latched)*vdd}

* gate_en is low throughout, so every output gate starts in the state that its clear leaves (flops and latch
* holding 0), as in the gate deck; left free, the operating point can hold a gate's flops between states, and at
* mos_ss, 1.26 V and -40 C with the 6 um hold-down pair it found no solution
.ic v(xphase.xgate0.xs1.m1)=0 v(xphase.xgate0.xs1.m2)={vdd} v(xphase.xgate0.xs1.s1)={vdd} v(xphase.xgate0.s1)=0 v(xphase.xgate0.xs2.m1)=0 v(xphase.xgate0.xs2.m2)={vdd}
.ic v(xphase.xgate0.xs2.s1)={vdd} v(xphase.xgate0.en)=0 v(xphase.xgate0.l1)=0 v(xphase.xgate0.lb)={vdd} v(xphase.en0)=0
.ic v(xphase.xgate90.xs1.m1)=0 v(xphase.xgate90.xs1.m2)={vdd} v(xphase.xgate90.xs1.s1)={vdd} v(xphase.xgate90.s1)=0 v(xphase.xgate90.xs2.m1)=0 v(xphase.xgate90.xs2.m2)={vdd}
.ic v(xphase.xgate90.xs2.s1)={vdd} v(xphase.xgate90.en)=0 v(xphase.xgate90.l1)=0 v(xphase.xgate90.lb)={vdd} v(xphase.en90)=0
.ic v(xphase.xgate180.xs1.m1)=0 v(xphase.xgate180.xs1.m2)={vdd} v(xphase.xgate180.xs1.s1)={vdd} v(xphase.xgate180.s1)=0 v(xphase.xgate180.xs2.m1)=0 v(xphase.xgate180.xs2.m2)={vdd}
.ic v(xphase.xgate180.xs2.s1)={vdd} v(xphase.xgate180.en)=0 v(xphase.xgate180.l1)=0 v(xphase.xgate180.lb)={vdd} v(xphase.en180)=0
.ic v(xphase.xgate270.xs1.m1)=0 v(xphase.xgate270.xs1.m2)={vdd} v(xphase.xgate270.xs1.s1)={vdd} v(xphase.xgate270.s1)=0 v(xphase.xgate270.xs2.m1)=0 v(xphase.xgate270.xs2.m2)={vdd}
.ic v(xphase.xgate270.xs2.s1)={vdd} v(xphase.xgate270.en)=0 v(xphase.xgate270.l1)=0 v(xphase.xgate270.lb)={vdd} v(xphase.en270)=0

.control
set num_threads=1
save v(divclk) v(fb) v(vr)
tran $&step $&stop

* time the divider clock over whole periods after the settling time
meas tran first when v(divclk)=$&half rise=1 from=$&settle
let edges = periods + 1
meas tran last when v(divclk)=$&half rise=$&edges from=$&settle
let frequency = periods / (last - first)
meas tran ring_supply avg v(vr) from=$&settle
print frequency ring_supply
.endc
.end
