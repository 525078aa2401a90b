* hq_cco impulse sensitivity: charge kicks on a stage output, on vr and on pbias
.include corner.spice
.include cells.spice

.param band=6 vc=0.6
.param frequency=600e6 kicks=20 spacing=5 charge=2f kick_width=10p kick_edge=5p
.param settle=40n clean=4 steps=200
* train 0 fires the three trains one after another; 1, 2 or 3 fires the output, supply or bias train alone
.param train=0
.include params.spice

* kick timing
* Each train repeats every spacing periods plus one kick'th of a period, so its kicks walk once through the cycle.
.param period={1/frequency}
.param repeat={spacing*period + period/kicks}
.param kick_current={charge/(kick_width + kick_edge)}
.param output_on={max(1 - min(train, 1), 1 - min(abs(train - 1), 1))}
.param supply_on={max(1 - min(train, 1), 1 - min(abs(train - 2), 1))}
.param bias_on={max(1 - min(train, 1), 1 - min(abs(train - 3), 1))}
.param train_length={kicks*repeat + spacing*period}
.param output_start={settle + clean*period}
.param supply_start={output_start + output_on*train_length}
.param bias_start={supply_start + supply_on*train_length}
.param stop={bias_start + bias_on*train_length}

* figures of the control section
.csparam stop={stop}
.csparam step={period/steps}
.csparam settle={settle}
.csparam output_start={output_start}

* supply, V_C and static inputs behind 1 kOhm
Vdd vdd 0 {vdd}
Vring vdd_ring vdd 0
Vvc vc 0 {vc}
Vb0 b0_src 0 {vdd*(band-2*floor(band/2))}
Vb1 b1_src 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 b2_src 0 {vdd*floor(band/4)}
Vbias_en bias_en_src 0 {vdd}
Rb0 b0_src b0 1k
Rb1 b1_src b1 1k
Rb2 b2_src b2 1k
Rbias_en bias_en_src bias_en 1k

* converter, ring and the eight converters of hq_phase_gen that load the ring
* The output gates and the divider sit behind the converters and are left out to keep the run short. Each
* converter output carries the gate's clock input (a kit inverter) and its wire instead.
* The ring takes its supply through Vring, so its source current can be read.
Xvi vc b0 b1 b2 bias_en pbias vmid vlo vhi bias_dly vc vc vdd 0 hq_vi
Xcco pbias p1 n1 p2 n2 p3 n3 p4 n4 vr vdd_ring 0 hq_cco
Xbias pbias bias_dly tbias vdd 0 hq_dts_bias
Xdts0 p1 n1 tbias ph0 vdd 0 hq_dts
Xdts180 n1 p1 tbias ph180 vdd 0 hq_dts
Xdts90 p3 n3 tbias ph90 vdd 0 hq_dts
Xdts270 n3 p3 tbias ph270 vdd 0 hq_dts
Xdtsdiv p2 n2 tbias divclk vdd 0 hq_dts
Xdummy2 n2 p2 tbias dummy2 vdd 0 hq_dts
Xdummy4a p4 n4 tbias dummy4a vdd 0 hq_dts
Xdummy4b n4 p4 tbias dummy4b vdd 0 hq_dts
Xload0 load0 ph0 vdd 0 sg13g2_inv_1
Xload180 load180 ph180 vdd 0 sg13g2_inv_1
Xload90 load90 ph90 vdd 0 sg13g2_inv_1
Xload270 load270 ph270 vdd 0 sg13g2_inv_1
Xloaddiv loaddiv divclk vdd 0 sg13g2_inv_1
Xload2 load2 dummy2 vdd 0 sg13g2_inv_1
Xload4a load4a dummy4a vdd 0 sg13g2_inv_1
Xload4b load4b dummy4b vdd 0 sg13g2_inv_1

* wire estimates between blocks
Cw_vc vc 0 10f
Cw_pbias pbias 0 10f
Cw_vmid vmid 0 10f
Cw_vlo vlo 0 10f
Cw_vhi vhi 0 10f
Cw_bias_dly bias_dly 0 10f
Cw_tbias tbias 0 10f
Cw_ph0 ph0 0 10f
Cw_ph90 ph90 0 10f
Cw_ph180 ph180 0 10f
Cw_ph270 ph270 0 10f
Cw_divclk divclk 0 10f
Cw_dummy2 dummy2 0 10f
Cw_dummy4a dummy4a 0 10f
Cw_dummy4b dummy4b 0 10f
Cw_p1 p1 0 10f
Cw_n1 n1 0 10f
Cw_p2 p2 0 10f
Cw_n2 n2 0 10f
Cw_p3 p3 0 10f
Cw_n3 n3 0 10f
Cw_p4 p4 0 10f
Cw_n4 n4 0 10f

* bench kick sources, one train on each kind of node
* vr is reached by its name inside the ring, which the extracted netlist keeps.
* A train that is not fired keeps its source at zero.
Ikick_output 0 p1 pulse(0 {kick_current*output_on} {output_start} {kick_edge} {kick_edge} {kick_width} {repeat} {kicks})
Ikick_supply 0 vr pulse(0 {kick_current*supply_on} {supply_start} {kick_edge} {kick_edge} {kick_width} {repeat} {kicks})
Ikick_bias 0 pbias pulse(0 {kick_current*bias_on} {bias_start} {kick_edge} {kick_edge} {kick_width} {repeat} {kicks})

* start the ring from a kick on stage 1
.ic v(p1)=0 v(n1)={0.7*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) v(p4) v(n4) v(vr) v(pbias) i(vring)
tran $&step $&stop 0 $&step

* ring supply current over the clean cycles
meas tran ring_current avg i(vring) from=$&settle to=$&output_start
let ring_ua = -1e6*ring_current
echo isf ring_ua=$&ring_ua
wrdata isf.txt v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) v(p4) v(n4) v(vr) v(pbias)
.endc
.end
