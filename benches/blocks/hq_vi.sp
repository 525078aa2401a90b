* hq_vi bench: V_C to I_X transfer with every consumer of pbias
.include corner.spice
.include cells.spice

.param band=7 vc=0.6 divide=10
.include params.spice

* point for the result line
.csparam point_band={band}
.csparam point_vc={vc}

* supply, V_C and static inputs behind 1 kOhm
Vdd vdd 0 {vdd}
Vvc vc 0 {vc} ac 1
Vb0 b0_src 0 {vdd*(band-2*floor(band/2))}
Vb1 b1_src 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 b2_src 0 {vdd*floor(band/4)}
Vd0 d0_src 0 {vdd*((divide-8)-2*floor((divide-8)/2))}
Vd1 d1_src 0 {vdd*(floor((divide-8)/2)-2*floor((divide-8)/4))}
Vd2 d2_src 0 {vdd*floor((divide-8)/4)}
Vbias_en bias_en_src 0 {vdd}
Vlow low_src 0 0
Rb0 b0_src b0 1k
Rb1 b1_src b1 1k
Rb2 b2_src b2 1k
Rd0 d0_src d0 1k
Rd1 d1_src d1 1k
Rd2 d2_src d2 1k
Rbias_en bias_en_src bias_en 1k
Rgate_en low_src gate_en 1k
Rup low_src up 1k
Rdn low_src dn 1k
Rpump_en low_src pump_en 1k
Rphase_clear low_src phase_clr_b 1k

* converter and the blocks on pbias, connected as in hq_core
* The phase generator is held in its clear, where hq_core has bias_dly. The stopped ring gives its eight
* converters equal inputs, which leaves the gates' clocks at mid-rail and their latches without an operating
* point at ss_hot. Cleared, the converter outputs sit at vdd, and hq_dts_bias still loads pbias as in the core.
Xvi vc b0 b1 b2 bias_en pbias vmid vlo vhi bias_dly vc vc vdd_vi 0 hq_vi
Vvi vdd vdd_vi 0 $ meter of the converter's own supply current
Xcp up dn pump_en vc pbias vdd 0 hq_cp
Xcco pbias p1 n1 p2 n2 p3 n3 p4 n4 vr vdd 0 hq_cco
Xphase p1 n1 p2 n2 p3 n3 p4 n4 pbias gate_en phase_clr_b clk0 clk90 clk180 clk270 divclk vdd 0 hq_phase_gen
Xdiv divclk d0 d1 d2 fb vdd 0 hq_divider

* I_X probe
* One master unit with its drain at V_C (at most vdd - 0.25 V) carries I_X/20, and adds under 2 % to the pbias load.
XMprobe probe pbias vdd vdd sg13_lv_pmos w=8u l=0.5u m=1 $ one unit of the master
Vprobe probe 0 {min(vc, vdd-0.25)}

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
Cw_phase_clr_b phase_clr_b 0 10f
Cw_fb fb 0 10f
Cw_p1 p1 0 10f
Cw_n1 n1 0 10f
Cw_p2 p2 0 10f
Cw_n2 n2 0 10f
Cw_p3 p3 0 10f
Cw_n3 n3 0 10f
Cw_p4 p4 0 10f
Cw_n4 n4 0 10f

* ring start
* A stopped ring cannot hold the two taps of a stage apart, because each stage's inverters overpower its latch
* and the crossing at stage 1 makes the loop inverting. Start every tap near the point where all eight are equal.
.nodeset v(p1)={vdd/3} v(n1)={vdd/3} v(p2)={vdd/3} v(n2)={vdd/3} v(p3)={vdd/3} v(n3)={vdd/3} v(p4)={vdd/3} v(n4)={vdd/3}

.control
set num_threads=1
op
let ix = 20*i(vprobe)
let bias = v(pbias)
print ix bias v(xvi.vr) v(p1) v(n1)
set ix_value = $&ix
set bias_value = $&bias
let ring_vr = v(vr)
set ring_vr_value = $&ring_vr
let supply = 1e6*i(vvi)
set supply_value = $&supply
ac dec 20 1e4 3e9

* slope at 10 kHz and the -3 dB point of the V_C to I_X transfer
let gain = 20*mag(i(vprobe))
meas ac slope find gain at=1e4
meas ac peak max gain
let level = slope/sqrt(2)
meas ac pole when gain=$&level fall=1
let peaking_db = 20*log10(peak/slope)
print pole peaking_db
echo transfer band=$&point_band vc=$&point_vc ix=$ix_value pbias=$bias_value slope=$&slope pole_hz=$&pole peaking_db=$&peaking_db supply_ua=$supply_value ring_vr=$ring_vr_value
.endc
.end
