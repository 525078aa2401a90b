* hq_dtc: delay of every code, supply sensitivity, power and a jitter estimate
.include corner.spice
.include cells.spice

.param edge=100p period=20n step_max=500p warm=20
.include params.spice

* values the control section reads
.csparam supply={vdd}
.csparam period={period}
.csparam edge={edge}
.csparam step_max={step_max}
.csparam warm={warm}

* the bench's supply, and the DTC's own, whose mean current gives its power
Vdd vdd 0 {vdd}
Vdtc vdd_dtc 0 {vdd}

* ref from a source with real edges through a kit buffer, rising at 2 ns and every period after
Vref ref_src 0 PULSE(0 {vdd} 2n {edge} {edge} {period/2-edge} {period})
Xref_buffer ref ref_src vdd 0 sg13g2_buf_2

* The source's gate settles from the DC operating point with a time constant near 0.1 us, so the codes start
* after warm periods at code 0. Code k applies in period warm + k + 1. Each bit source is a binary counter that
* changes at ref's falling edge, as the logic's flops do, and reaches the DTC inverted through a kit
* inverter, so each source runs low while its bit is set.
Vd0 d0_src 0 PULSE({vdd} 0 {(1+warm)*period+12n} {edge} {edge} {1*period-edge} {2*period})
Vd1 d1_src 0 PULSE({vdd} 0 {(2+warm)*period+12n} {edge} {edge} {2*period-edge} {4*period})
Vd2 d2_src 0 PULSE({vdd} 0 {(4+warm)*period+12n} {edge} {edge} {4*period-edge} {8*period})
Vd3 d3_src 0 PULSE({vdd} 0 {(8+warm)*period+12n} {edge} {edge} {8*period-edge} {16*period})
Vd4 d4_src 0 PULSE({vdd} 0 {(16+warm)*period+12n} {edge} {edge} {16*period-edge} {32*period})
Vd5 d5_src 0 PULSE({vdd} 0 {(32+warm)*period+12n} {edge} {edge} {32*period-edge} {64*period})
Vd6 d6_src 0 PULSE({vdd} 0 {(64+warm)*period+12n} {edge} {edge} {64*period-edge} {128*period})
Vd7 d7_src 0 PULSE({vdd} 0 {(128+warm)*period+12n} {edge} {edge} {128*period-edge} {256*period})
Xd0 d0 d0_src vdd 0 sg13g2_inv_1
Xd1 d1 d1_src vdd 0 sg13g2_inv_1
Xd2 d2 d2_src vdd 0 sg13g2_inv_1
Xd3 d3 d3_src vdd 0 sg13g2_inv_1
Xd4 d4 d4_src vdd 0 sg13g2_inv_1
Xd5 d5 d5_src vdd 0 sg13g2_inv_1
Xd6 d6 d6_src vdd 0 sg13g2_inv_1
Xd7 d7 d7_src vdd 0 sg13g2_inv_1

Xdtc ref d0 d1 d2 d3 d4 d5 d6 d7 refd vdd_dtc 0 hq_dtc

* next stages as in the core: the PFD (fb low, pump enabled) and the bang-bang flop's clock
Xpfd refd 0 vdd up dn vdd 0 hq_pfd
Xbb_flop bb bb_n refd 0 vdd vdd 0 sg13g2_dfrbp_1

* wire estimates between blocks
Cw_ref ref 0 10f
Cw_refd refd 0 10f
Cw_up up 0 10f
Cw_dn dn 0 10f

* Jitter replicas, static during the transients. The current source is held with its output at the sense
* threshold, and a noiseless CCVS turns its current into a voltage for .noise.
Xn_source n_x vdd 0 hq_dtc_source
Vn_sense n_x n_hold 0
Vn_hold n_hold 0 {vdd/2} ac 1
Hn_current n_current 0 Vn_sense 1
* the sense chain with its input at the threshold, whose first stage carries the noise
Vn_in n_in 0 {vdd/2} ac 1
Xn_sense n_in n_out vdd 0 hq_dtc_sense
Cn_out n_out 0 20f

.control
set num_threads=1
option numdgt=10
* The slow ramp of X needs a tight truncation error: at the default the delays scatter by a few ps from code to code.
option trtol=1
let half = supply / 2

* Sense threshold: the input at which the first stage's output crosses vdd / 2, found on the replica.
* Shell variables carry the results, since vectors stay in the plot of their analysis.
dc vn_in 0 $&supply 1m
meas dc threshold when v(xn_sense.c1)=$&half fall=1
set threshold = "$&threshold"
echo sense threshold_v=$threshold

* Noise of the first sense stage at its threshold, over 10 kHz to 100 GHz. This is the whole noise of
* that node at DC, which the short transition does not fully build up, so the estimate errs high.
alter vn_in dc = $threshold
noise v(xn_sense.c1) vn_in dec 20 10k 100g
setplot noise2
set sense_noise = "$&onoise_total"
echo sense_noise v_rms=$sense_noise

* Current noise of the ramp's source at the threshold
alter vn_hold dc = $threshold
op
let charge_current = abs(i(vn_sense))
set charge_current = "$&charge_current"
echo charge current_a=$charge_current
noise v(n_current) vn_hold dec 20 10k 100g
* the second noise analysis leaves its spectrum in plot noise3
setplot noise3
set noise_plot = noise3
let current_psd = onoise_spectrum^2
let hertz = real(frequency)

* Delay of every code: code k from ref's rising edge warm + k + 2 to refd's, both at vdd / 2
let stop_time = 2n + (257 + warm) * period
tran 2p $&stop_time 0 $&step_max
set tran_plot = $curplot
let count = 0
let delay = 0
let ref_rise = 0
let refd_rise = 0
while count < 256
  let edge_number = count + 2 + warm
  let ref_rise = -1
  let refd_rise = -1
  meas tran ref_rise when v(ref)=$&half rise=$&edge_number
  meas tran refd_rise when v(refd)=$&half rise=$&edge_number
  let delay = refd_rise - ref_rise
  echo delay code=$&count s=$&delay
  let count = count + 1
end

* Slope of X below the threshold at full code, and C_T from it and the source's current. The reset's kT/C_T
* is frozen on X as the reset lets go; it is taken at 125 C at every corner, which errs high.
let x_low = 0
let x_high = -1
let low_level = $threshold - 0.2
let edge_number = 257 + warm
meas tran x_low when v(xdtc.x)=$&low_level rise=$&edge_number
meas tran x_high when v(xdtc.x)=$threshold rise=$&edge_number
let x_slope = 0.2 / (x_high - x_low)
let total_capacitance = $charge_current / x_slope
let reset_jitter = sqrt(1.380649e-23 * 398.15 / total_capacitance) / x_slope
echo reset slope_v_per_s=$&x_slope capacitance_f=$&total_capacitance s=$&reset_jitter
set reset_jitter = "$&reset_jitter"

* Power, jitter and the times they need at codes 0, 128 and 255, each over its own period
foreach code 0 128 255
  let edge_number = $code + 2 + warm
  let start = 2n + ($code + 1 + warm) * period - 1n
  let stop = start + period
  meas tran supply_mean avg i(vdtc) from=$&start to=$&stop
  let power = -supply_mean * supply
  echo power code=$code w=$&power

  * charge time of X to the threshold, counted from ref's edge, which errs long
  meas tran ref_at when v(ref)=$&half rise=$&edge_number
  meas tran x_at when v(xdtc.x)=$threshold rise=$&edge_number
  let ramp = x_at - ref_at

  * first stage's slew at its crossing, from 70 % to 30 % of the supply
  let upper = 0.7 * supply
  let lower = 0.3 * supply
  meas tran sense_upper when v(xdtc.xsense.c1)=$&upper fall=$&edge_number
  meas tran sense_lower when v(xdtc.xsense.c1)=$&lower fall=$&edge_number
  let sense_slew = 0.4 * supply / (sense_lower - sense_upper)
  let sense_jitter = $sense_noise / sense_slew

  * current noise integrated over the ramp, a window of length ramp: sinc^2 weighting
  set ramp = "$&ramp"
  set sense_slew = "$&sense_slew"
  set sense_jitter = "$&sense_jitter"
  setplot $noise_plot
  let points = length(hertz)
  let last = points - 1
  let before = points - 2
  let argument = pi * hertz * $ramp
  let weighted = current_psd * (sin(argument) / argument)^2 * $ramp^2
  let widths = hertz[1,$&last] - hertz[0,$&before]
  let charge_variance = mean(0.5 * (weighted[1,$&last] + weighted[0,$&before]) * widths) * last
  let charge_jitter = sqrt(charge_variance) / $charge_current
  let total_jitter = sqrt(charge_jitter^2 + $sense_jitter^2 + $reset_jitter^2)
  echo jitter code=$code ramp_s=$ramp charge_s=$&charge_jitter sense_slew_v_per_s=$sense_slew sense_s=$sense_jitter reset_s=$reset_jitter total_s=$&total_jitter
  setplot $tran_plot
end

* Supply: codes 0, 128 and 255 in periods 1 to 3 with the DTC's supply moved by -25, 0 and +25 mV
alter @vd0[pulse] = [ $&supply 0 52n $&edge $&edge 1u 2u ]
alter @vd1[pulse] = [ $&supply 0 52n $&edge $&edge 1u 2u ]
alter @vd2[pulse] = [ $&supply 0 52n $&edge $&edge 1u 2u ]
alter @vd3[pulse] = [ $&supply 0 52n $&edge $&edge 1u 2u ]
alter @vd4[pulse] = [ $&supply 0 52n $&edge $&edge 1u 2u ]
alter @vd5[pulse] = [ $&supply 0 52n $&edge $&edge 1u 2u ]
alter @vd6[pulse] = [ $&supply 0 52n $&edge $&edge 1u 2u ]
alter @vd7[pulse] = [ $&supply 0 32n $&edge $&edge 1u 2u ]
foreach shift -25 0 25
  let moved = supply + $shift * 1m
  alter vdtc dc = $&moved
  tran 2p 75n 0 $&step_max
  foreach code 0 128 255
    let edge_number = 2 + ($code gt 0) + ($code gt 128)
    let ref_rise = -1
    let refd_rise = -1
    meas tran ref_rise when v(ref)=$&half rise=$&edge_number
    meas tran refd_rise when v(refd)=$&half rise=$&edge_number
    let delay = refd_rise - ref_rise
    echo supply code=$code shift_mv=$shift s=$&delay
  end
end
rusage all
.endc
.end
