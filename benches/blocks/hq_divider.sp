* hq_divider bench: prescaler and counter on a buffered clock, N from n_low to n_high
.include corner.spice
.include cells.spice

.param frequency=1e9 settle=6 periods=4 n_low=8 n_high=12
.include params.spice

* figures of the control section
.csparam half={vdd/2}
.csparam period={1/frequency}
.csparam settle={settle}
.csparam periods={periods}
.csparam n_low={n_low}
.csparam n_high={n_high}
.csparam stop={(settle+periods+1.5)*12/frequency}
.csparam step={1/(frequency*60)}

* clock with real edges, a tenth of the period or 50 ps, through two kit inverters
Vdd vdd 0 {vdd}
Vclk clk_src 0 PULSE(0 {vdd} {0.5/frequency} {min(0.1/frequency, 50p)} {min(0.1/frequency, 50p)} {0.5/frequency-min(0.1/frequency, 50p)} {1/frequency})
Xbuf1 clk_b clk_src vdd 0 sg13g2_inv_2
Xbuf2 clk clk_b vdd 0 sg13g2_inv_2

* swallow count from kit inverters, set per run
Vs0 s0_src 0 0
Vs1 s1_src 0 0
Vs2 s2_src 0 0
Xs0 s0 s0_src vdd 0 sg13g2_inv_1
Xs1 s1 s1_src vdd 0 sg13g2_inv_1
Xs2 s2 s2_src vdd 0 sg13g2_inv_1

Xdiv clk s0 s1 s2 fb vdd 0 hq_divider

* the detector's flop on fb, and wires
Xfb_load fb_q fb_qn fb vdd vdd vdd 0 sg13g2_dfrbp_1
Cw_clk clk 0 10f
Cw_fb fb 0 10f

.control
set num_threads=1
let n = n_low
while n <= n_high

  * the inverters give s = N - 8 from the complement of each bit
  let s = n - 8
  let b0 = s - 2*floor(s/2)
  let b1 = floor(s/2) - 2*floor(s/4)
  let b2 = floor(s/4)
  alter vs0 dc = (1 - b0)*half*2
  alter vs1 dc = (1 - b1)*half*2
  alter vs2 dc = (1 - b2)*half*2
  save v(fb) v(clk)
  tran $&step $&stop

  * each fb period after the settling ones, in clock periods
  let worst = 0
  let k = settle
  while k < settle + periods
    let next = k + 1
    meas tran first when v(fb)=$&half rise=$&k
    meas tran second when v(fb)=$&half rise=$&next
    let ratio = (second - first)/period
    let error = abs(ratio - n)
    if error > worst
      let worst = error
    end
    let k = k + 1
  end

  * fb delay after the clock edge that ends the period, valid while it is under one period
  meas tran clock when v(clk)=$&half rise=1
  let offset = first - clock
  let delay = offset - period*floor(offset/period)
  echo divide n=$&n period_s=$&period worst_ratio_error=$&worst delay_s=$&delay
  destroy all
  let n = n + 1
end
.endc
.end
