* hq_pfd: pulse widths against lead, frequency detection and the clear
.include corner.spice
.include cells.spice

.param cases=1 band=3 edge=100p
.include params.spice

* band code bits
.param b0={band - 2*floor(band/2)}
.param b1={floor(band/2) - 2*floor(band/4)}
.param b2={floor(band/4)}

* values the control section reads
.csparam supply={vdd}
.csparam cases={cases}
.csparam edge={edge}

Vdd vdd 0 {vdd}

* ref and fb from sources with real edges, each through a kit buffer
Vref ref_src 0 PULSE(0 {vdd} 5n {edge} {edge} {10n-edge} 20n)
Xref_buffer ref ref_src vdd 0 sg13g2_buf_2
Vfb fb_src 0 PULSE(0 {vdd} 5n {edge} {edge} {10n-edge} 20n)
Xfb_buffer fb fb_src vdd 0 sg13g2_buf_2

* pump_en behind 1 kOhm, raised just before the first edges so that the latches start cleared
Ven en_src 0 PWL(0 0 2n 0 {2n+edge} {vdd})
Ren en_src en 1k

Xpfd ref fb en up dn vdd 0 hq_pfd

* next stages: the logic's flops on ref, fb and dn, and the pump with its converter
Xref_flop ref_q ref_qn ref 0 vdd vdd 0 sg13g2_dfrbp_1
Xfb_flop fb_q fb_qn fb 0 vdd vdd 0 sg13g2_dfrbp_1
Xdn_flop dn_q dn_qn ref dn vdd vdd 0 sg13g2_dfrbp_1
Vvc vc 0 {vdd/2}
Vb0 b0_src 0 {vdd*b0}
Rb0 b0_src b0 1k
Vb1 b1_src 0 {vdd*b1}
Rb1 b1_src b1 1k
Vb2 b2_src 0 {vdd*b2}
Rb2 b2_src b2 1k
Vbias_en bias_en_src 0 {vdd}
Rbias_en bias_en_src bias_en 1k
Xvi vc b0 b1 b2 bias_en pbias vmid vlo vhi bias_dly vc vint vdd 0 hq_vi
Cvint vint 0 20p
Xcp up dn en vc pbias vdd 0 hq_cp

* wire estimates between blocks
Cw_ref ref 0 10f
Cw_fb fb 0 10f
Cw_up up 0 10f
Cw_dn dn 0 10f
Cw_en en 0 10f
Cw_pbias pbias 0 10f

.control
set num_threads=1
option numdgt=10
save v(up) v(dn)
let half = supply / 2
let high = 10n - edge

* widths of both outputs over pulses 2 to 4, for ref leading fb by each lead
foreach lead 0 50 -50 1000 -1000
  let start = 5n + $lead * 1p
  alter @vfb[pulse] = [ 0 $&supply $&start $&edge $&edge $&high 20n ]
  tran 2p 80n 0 20p
  let up_width = 0
  let dn_width = 0
  foreach pulse 2 3 4
    meas tran up_on when v(up)=$&half rise=$pulse
    meas tran up_off when v(up)=$&half fall=1 td=$&up_on
    meas tran dn_on when v(dn)=$&half rise=$pulse
    meas tran dn_off when v(dn)=$&half fall=1 td=$&dn_on
    let up_width = up_width + (up_off - up_on) / 3
    let dn_width = dn_width + (dn_off - dn_on) / 3
  end
  let up_ps = up_width * 1e12
  let dn_ps = dn_width * 1e12
  echo widths lead_ps=$lead up_ps=$&up_ps dn_ps=$&dn_ps
  if cases < 1
    break
  end
end

if cases > 0
  * share of time each output is high with fb at 40 MHz and at 62.5 MHz
  foreach period 25 16
    let fb_period = $period * 1n
    let fb_high = fb_period / 2 - edge
    alter @vfb[pulse] = [ 0 $&supply 5n $&edge $&edge $&fb_high $&fb_period ]
    tran 5p 205n 0 20p
    meas tran up_mean avg v(up) from=5n to=205n
    meas tran dn_mean avg v(dn) from=5n to=205n
    let up_pct = up_mean / supply * 100
    let dn_pct = dn_mean / supply * 100
    echo detect fb_period_ns=$period up_pct=$&up_pct dn_pct=$&dn_pct
  end

  * en released at 12 ns while ref and fb are both high, or held low for the whole run; neither output
  * may rise before the next edge of ref or fb at 24 ns or later
  foreach lead 1000 -1000
    let start = 5n + $lead * 1p
    alter @vfb[pulse] = [ 0 $&supply $&start $&edge $&edge $&high 20n ]
    alter @ven[pwl] = [ 0 0 12n 0 12.1n $&supply 80n $&supply ]
    tran 2p 80n 0 20p
    meas tran up_early max v(up) from=12n to=23.9n
    meas tran dn_early max v(dn) from=12n to=23.9n
    meas tran up_later when v(up)=$&half rise=1
    meas tran dn_later when v(dn)=$&half rise=1
    let up_early_mv = up_early * 1e3
    let dn_early_mv = dn_early * 1e3
    let up_later_ns = up_later * 1e9
    let dn_later_ns = dn_later * 1e9
    echo clear lead_ps=$lead up_before_mv=$&up_early_mv dn_before_mv=$&dn_early_mv first_up_ns=$&up_later_ns first_dn_ns=$&dn_later_ns
    alter @ven[pwl] = [ 0 0 80n 0 ]
    tran 2p 80n 0 20p
    meas tran up_held max v(up) from=0 to=80n
    meas tran dn_held max v(dn) from=0 to=80n
    let up_held_mv = up_held * 1e3
    let dn_held_mv = dn_held * 1e3
    echo held lead_ps=$lead up_max_mv=$&up_held_mv dn_max_mv=$&dn_held_mv
    let ramp = 2n + edge
    alter @ven[pwl] = [ 0 0 2n 0 $&ramp $&supply ]
  end
end
rusage all
.endc
.end
