* hq_lf: capacitors, R_LP in every band, forcing, drift and discharge
.include corner.spice
.include cells.spice

.param band=3 edge=100p
.include params.spice

* band code bits
.param b0={band - 2*floor(band/2)}
.param b1={floor(band/2) - 2*floor(band/4)}
.param b2={floor(band/4)}

* values the control section reads
.csparam supply={vdd}
.csparam band={band}
.csparam code0={b0}
.csparam code1={b1}
.csparam code2={b2}

Vdd vdd 0 {vdd}

* Inputs behind 1 kOhm with 100 ps edges: bias_en rises at 20 ns, vc_force steps through codes 1, 2, 3
* and 0 at 0.1, 1.1, 2.1 and 3.1 us, and bias_en falls at 3.7 us.
Vbias_en bias_en_src 0 PWL(0 0 20n 0 20.1n {vdd} 3.7u {vdd} 3.7001u 0)
Rbias_en bias_en_src bias_en 1k
Vforce0 force0_src 0 PWL(0 0 100n 0 100.1n {vdd} 1.1u {vdd} 1.1001u 0 2.1u 0 2.1001u {vdd} 3.1u {vdd} 3.1001u 0)
Rforce0 force0_src force0 1k
Vforce1 force1_src 0 PWL(0 0 1.1u 0 1.1001u {vdd} 3.1u {vdd} 3.1001u 0)
Rforce1 force1_src force1 1k
Vb0 b0_src 0 {vdd*b0}
Rb0 b0_src b0 1k
Vb1 b1_src 0 {vdd*b1}
Rb1 b1_src b1 1k
Vb2 b2_src 0 {vdd*b2}
Rb2 b2_src b2 1k
Vpump_en pump_en_src 0 0
Rpump_en pump_en_src pump_en 1k
Vup up_src 0 0
Rup up_src up 1k
Vdn dn_src 0 0
Rdn dn_src dn 1k

* test currents into vc and vint, and V_mid holds on either node, all off except in the DC and AC runs
Ivc 0 vc dc 0 ac 0
Ivint 0 vint dc 0 ac 0
Vhold_vc hold_vc 0 {vdd/2}
Rhold_vc hold_vc vc 1e12
Vhold_vint hold_vint 0 {vdd/2}
Rhold_vint hold_vint vint 1e12

* filter, converter (R_LP and the force divider) and the disabled pump
Xlf vc vint force0 force1 vmid vlo vhi bias_dly vdd 0 hq_lf
Xvi vc b0 b1 b2 bias_en pbias vmid vlo vhi bias_dly vc vint vdd 0 hq_vi
Xcp up dn pump_en vc pbias vdd 0 hq_cp

* wire estimates between blocks
Cw_vc vc 0 10f
Cw_vint vint 0 10f
Cw_pbias pbias 0 10f
Cw_vmid vmid 0 10f
Cw_vlo vlo 0 10f
Cw_vhi vhi 0 10f
Cw_bias_dly bias_dly 0 10f

.control
set num_threads=1
option numdgt=10
let half = supply / 2

* forcing from a discharged filter, release, and discharge after bias_en falls
tran 10p 4u 0 1n
foreach phase 1 2 3
  let begin = ($phase - 1) * 1u + 100n
  let finish = begin + 0.99u
  meas tran start find v(vint) at=$&begin
  meas tran level find v(vint) at=$&finish
  let tenth = start + 0.632 * (level - start)
  let near = level - 5m
  if level < start
    let near = level + 5m
    meas tran t63 when v(vint)=$&tenth fall=1 from=$&begin
    meas tran t5 when v(vint)=$&near fall=1 from=$&begin
  else
    meas tran t63 when v(vint)=$&tenth rise=1 from=$&begin
    meas tran t5 when v(vint)=$&near rise=1 from=$&begin
  end
  meas tran area integ v(vint) from=$&begin to=$&finish
  let tau = (level * 0.99u - area) / (level - start)
  let settle_ns = (t5 - begin) * 1e9
  let t63_ns = (t63 - begin) * 1e9
  let tau_ns = tau * 1e9
  echo force code=$phase start=$&start level=$&level settle_ns=$&settle_ns t63_ns=$&t63_ns tau_ns=$&tau_ns
end
meas tran released find v(vint) at=3.11u
meas tran drifted find v(vint) at=3.61u
let drift_mv = (drifted - released) * 1e3
echo drift span_ns=500 drift_mv=$&drift_mv
meas tran off when v(bias_dly)=$&half fall=1 from=3.7u
meas tran held find v(vint) at=$&off
let third = held * 0.3679
meas tran emptied when v(vint)=$&third fall=1 from=$&off
let after = 3.7u + 150n
meas tran rest find v(vint) at=$&after
let stop_ns = (off - 3.70005u) * 1e9
let discharge_ns = (emptied - off) * 1e9
let rest_mv = rest * 1e3
echo discharge stop_ns=$&stop_ns discharge_ns=$&discharge_ns rest_150ns_mv=$&rest_mv

* R_LP in every band, vint held at V_mid by the force switch and 1 uA into vc
alter Vbias_en dc = $&supply
alter @vbias_en[pwl] = [ 0 $&supply 1 $&supply ]
alter @vforce0[pwl] = [ 0 $&supply 1 $&supply ]
alter @vforce1[pwl] = [ 0 0 1 0 ]
alter Ivc dc = 1u
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code - 2 * floor($code / 2)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit2 = floor($code / 4)
  alter Vb0 dc = supply * bit0
  alter Vb1 dc = supply * bit1
  alter Vb2 dc = supply * bit2
  op
  let r_lp = (v(vc) - v(vint)) / 1u
  let at = v(vint)
  echo resistor band=$code vint=$&at r_lp=$&r_lp
end
alter Ivc dc = 0
alter Vb0 dc = supply * code0
alter Vb1 dc = supply * code1
alter Vb2 dc = supply * code2

* Capacitance at each node at 1 MHz with the other node held, so R_LP adds only a real part
alter @vforce0[pwl] = [ 0 0 1 0 ]
alter Rhold_vc r = 1m
alter Ivint acmag = 1
ac lin 1 1meg 1meg
let c_main_pf = imag(1 / v(vint)) / (2 * pi * 1meg) * 1e12
set main_plot = $curplot
alter Ivint acmag = 0
alter Rhold_vc r = 1e12
alter Rhold_vint r = 1m
alter Ivc acmag = 1
ac lin 1 1meg 1meg
let c_ripple_pf = imag(1 / v(vc)) / (2 * pi * 1meg) * 1e12
let c_main_pf = {$main_plot}.c_main_pf
let ratio = c_main_pf / c_ripple_pf
echo capacitance c_main_pf=$&c_main_pf c_ripple_pf=$&c_ripple_pf ratio=$&ratio
rusage all
.endc
.end
