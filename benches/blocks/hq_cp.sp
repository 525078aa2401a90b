* hq_cp: pump currents against V_C in every band, coincident pulses, the response at pbias and the ring lag
.include corner.spice
.include cells.spice

.param band=3 sweeps=1 checks=1 pulses=1 response=1 lag=1 lag_band=-1 lag_step=30m lag_at=30n lag_stop=70n lag_max=5p steps=12 vlow=0.35 vhigh={vdd-0.35}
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
.csparam sweeps={sweeps}
.csparam checks={checks}
.csparam pulses={pulses}
.csparam response={response}
.csparam lag={lag}
.csparam lag_band={lag_band}
.csparam lag_step={lag_step}
.csparam lag_at={lag_at}
.csparam lag_stop={lag_stop}
.csparam lag_max={lag_max}
.csparam steps={steps}
.csparam vlow={vlow}
.csparam vmiddle={vdd/2}
.csparam vhigh={vhigh}

Vdd vdd 0 {vdd}

* V_C held by the bench, so the current into it is the pump's; Vstep adds the step of the lag runs
Vvc vc vc_step dc {vdd/2} ac 1
Vstep vc_step 0 dc 0 PULSE(0 0 1 10p 10p 1 2)

* static inputs behind 1 kOhm
Vb0 b0_src 0 {vdd*b0}
Rb0 b0_src b0 1k
Vb1 b1_src 0 {vdd*b1}
Rb1 b1_src b1 1k
Vb2 b2_src 0 {vdd*b2}
Rb2 b2_src b2 1k
Vbias_en bias_en_src 0 {vdd}
Rbias_en bias_en_src bias_en 1k
Vpump_en pump_en_src 0 {vdd}
Rpump_en pump_en_src pump_en 1k
Vforce0 force0_src 0 0
Rforce0 force0_src force0 1k
Vforce1 force1_src 0 0
Rforce1 force1_src force1 1k

* up and dn through two kit inverters each, as the PFD's output buffers drive them
Vup up_src 0 dc 0 PULSE(0 {vdd} 10n 50p 50p 200p 20n)
Xup1 up_b up_src vdd 0 sg13g2_inv_1
Xup2 up up_b vdd 0 sg13g2_inv_1
Vdn dn_src 0 dc 0 PULSE(0 {vdd} 10n 50p 50p 200p 20n)
Xdn1 dn_b dn_src vdd 0 sg13g2_inv_1
Xdn2 dn dn_b vdd 0 sg13g2_inv_1

* pump, filter and converter as hq_core connects them
Xvi vc b0 b1 b2 bias_en pbias vmid vlo vhi bias_dly vc vint vdd 0 hq_vi
Xlf vc vint force0 force1 vmid vlo vhi bias_dly vdd 0 hq_lf
Xcp up dn pump_en vc pbias vdd 0 hq_cp

* every other consumer of pbias: the ring and the DTS tail bias, whose line feeds the eight DTS tails;
* each DTS drives a kit inverter in place of its gate or the prescaler
Xcco pbias p1 n1 p2 n2 p3 n3 p4 n4 vr vdd 0 hq_cco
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
Cw_vint vint 0 10f
Cw_pbias pbias 0 10f
Cw_vmid vmid 0 10f
Cw_vlo vlo 0 10f
Cw_vhi vhi 0 10f
Cw_bias_dly bias_dly 0 10f
Cw_up up 0 10f
Cw_dn dn 0 10f
Cw_p1 p1 0 10f
Cw_n1 n1 0 10f
Cw_p2 p2 0 10f
Cw_n2 n2 0 10f
Cw_p3 p3 0 10f
Cw_n3 n3 0 10f
Cw_p4 p4 0 10f
Cw_n4 n4 0 10f
Cw_tbias tbias 0 10f
Cw_ph0 ph0 0 10f
Cw_ph180 ph180 0 10f
Cw_ph90 ph90 0 10f
Cw_ph270 ph270 0 10f
Cw_divclk divclk 0 10f
Cw_dummy2 dummy2 0 10f
Cw_dummy4a dummy4a 0 10f
Cw_dummy4b dummy4b 0 10f

.ic v(p1)=0 v(n1)=0.8

.control
set num_threads=1
option numdgt=10
save i(vvc) v(vc) v(pbias) v(xcp.vrep) v(xcp.nd) v(ph0)
let step = supply / steps
let span = (vhigh - vlow) / 2

* static currents in every band: none, UP held, DN held
if sweeps > 0
  foreach code 0 1 2 3 4 5 6 7
    let bit0 = $code - 2 * floor($code / 2)
    let bit1 = floor($code / 2) - 2 * floor($code / 4)
    let bit2 = floor($code / 4)
    alter Vb0 dc = supply * bit0
    alter Vb1 dc = supply * bit1
    alter Vb2 dc = supply * bit2
    alter Vup dc = 0
    alter Vdn dc = 0
    dc Vvc 0 $&supply $&step
    let idle = i(vvc)
    set idle_plot = $curplot
    alter Vup dc = $&supply
    dc Vvc 0 $&supply $&step
    let raised = i(vvc)
    let replica_up = (v(xcp.vrep) - v(vc)) * 1e3
    set up_plot = $curplot
    alter Vup dc = 0
    alter Vdn dc = $&supply
    dc Vvc 0 $&supply $&step
    let lowered = i(vvc)
    let replica_dn = (v(xcp.vrep) - v(vc)) * 1e3
    let up_ua = ({$up_plot}.raised - {$idle_plot}.idle) * 1e6
    let dn_ua = ({$idle_plot}.idle - lowered) * 1e6
    let rep_up = {$up_plot}.replica_up
    let count = length(lowered)
    let k = 0
    while k < count
      let level = v(vc)[k]
      let up_k = up_ua[k]
      let dn_k = dn_ua[k]
      let rep_up_k = rep_up[k]
      let rep_dn_k = replica_dn[k]
      echo pump band=$code vc=$&level up_ua=$&up_k dn_ua=$&dn_k vrep_up_mv=$&rep_up_k vrep_dn_mv=$&rep_dn_k
      let k = k + 1
    end
  end
  alter Vdn dc = 0
end

* UP, DN and their mismatch at both window ends and V_mid, in the chosen band
if checks > 0
  alter Vb0 dc = supply * code0
  alter Vb1 dc = supply * code1
  alter Vb2 dc = supply * code2
  dc Vvc $&vlow $&vhigh $&span
  let idle = i(vvc)
  set idle_plot = $curplot
  alter Vup dc = $&supply
  dc Vvc $&vlow $&vhigh $&span
  let raised = i(vvc)
  let replica_up = (v(xcp.vrep) - v(vc)) * 1e3
  set up_plot = $curplot
  alter Vup dc = 0
  alter Vdn dc = $&supply
  dc Vvc $&vlow $&vhigh $&span
  let up_ua = ({$up_plot}.raised - {$idle_plot}.idle) * 1e6
  let dn_ua = ({$idle_plot}.idle - i(vvc)) * 1e6
  let rep_up = {$up_plot}.replica_up
  let rep_dn = (v(xcp.vrep) - v(vc)) * 1e3
  let k = 0
  while k < length(up_ua)
    let level = v(vc)[k]
    let up_k = up_ua[k]
    let dn_k = dn_ua[k]
    let rep_up_k = rep_up[k]
    let rep_dn_k = rep_dn[k]
    let mismatch = 200 * (up_k - dn_k) / (up_k + dn_k)
    echo window band=$&band vc=$&level up_ua=$&up_k dn_ua=$&dn_k mismatch_pct=$&mismatch vrep_up_mv=$&rep_up_k vrep_dn_mv=$&rep_dn_k
    let k = k + 1
  end
  alter Vdn dc = 0

  * leakage into vc with the pump disabled and both inputs held high, in the chosen band
  alter Vup dc = $&supply
  alter Vdn dc = $&supply
  alter Vpump_en dc = 0
  dc Vvc $&vlow $&vhigh $&span
  let leak_na = i(vvc) * 1e9
  let k = 0
  while k < length(leak_na)
    let level = v(vc)[k]
    let leak_k = leak_na[k]
    echo leak band=$&band vc=$&level leak_na=$&leak_k
    let k = k + 1
  end
  alter Vpump_en dc = $&supply
  alter Vup dc = 0
  alter Vdn dc = 0
end

* V_C to pbias response in every band at V_mid, for the converter's pole with all its loads
if response > 0
  alter Vvc dc = supply / 2
  foreach code 0 1 2 3 4 5 6 7
    let bit0 = $code - 2 * floor($code / 2)
    let bit1 = floor($code / 2) - 2 * floor($code / 4)
    let bit2 = floor($code / 4)
    alter Vb0 dc = supply * bit0
    alter Vb1 dc = supply * bit1
    alter Vb2 dc = supply * bit2
    ac dec 20 1meg 1g
    let gain = vdb(pbias)
    let floor_db = gain[0] - 3
    meas ac pole_hz when vdb(pbias)=$&floor_db fall=1
    let low_v = mag(v(pbias))[0]
    let middle = supply / 2
    echo response band=$code vc=$&middle pole_hz=$&pole_hz low_gain=$&low_v
  end
  alter Vb0 dc = supply * code0
  alter Vb1 dc = supply * code1
  alter Vb2 dc = supply * code2
end

* Ring frequency after a V_C step at V_mid, in the lowest and highest band, written for hq.fit
if lag > 0
  alter Vvc dc = supply / 2
  set wr_singlescale
  set wr_vecnames
  foreach code 0 7
    if (lag_band < 0) | (lag_band = $code)
      let bit0 = $code - 2 * floor($code / 2)
      let bit1 = floor($code / 2) - 2 * floor($code / 4)
      let bit2 = floor($code / 4)
      alter Vb0 dc = supply * bit0
      alter Vb1 dc = supply * bit1
      alter Vb2 dc = supply * bit2
      alter @vstep[pulse] = [ 0 $&lag_step $&lag_at 10p 10p 1 2 ]
      tran 2p $&lag_stop 0 $&lag_max
      wrdata lag_band{$code}.txt v(ph0)
      echo lag band=$code vc=$&vmiddle step_v=$&lag_step
    end
  end
  alter @vstep[pulse] = [ 0 0 1 10p 10p 1 2 ]
  alter Vb0 dc = supply * code0
  alter Vb1 dc = supply * code1
  alter Vb2 dc = supply * code2
end

* Coincident pulses every 20 ns, 200 ps each, then UP 500 ps wider; the charge into vc is counted
* over the last three periods, less the static current.
if pulses > 0
  foreach level $&vlow $&vmiddle $&vhigh
    alter Vvc dc = $level
    op
    let quiet = i(vvc)
    set quiet_plot = $curplot
    foreach extra 0 500
      let width = 200p + $extra * 1p
      alter @vup[pulse] = [ 0 $&supply 10n 50p 50p $&width 20n ]
      tran 2p 120n 0 10p
      meas tran charge integ i(vvc) from=50n to=110n
      meas tran nd_high max v(xcp.nd) from=50n to=110n
      meas tran nd_low min v(xcp.nd) from=50n to=110n
      meas tran rep_high max v(xcp.vrep) from=50n to=110n
      meas tran rep_low min v(xcp.vrep) from=50n to=110n
      let charge_fc = (charge - {$quiet_plot}.quiet * 60n) / 3 * 1e15
      let nd_mv = (nd_high - nd_low) * 1e3
      let rep_mv = (rep_high - rep_low) * 1e3
      echo pulses band=$&band vc=$level extra_ps=$extra charge_fc=$&charge_fc nd_pp_mv=$&nd_mv vrep_pp_mv=$&rep_mv
    end
  end
end
rusage all
.endc
.end
