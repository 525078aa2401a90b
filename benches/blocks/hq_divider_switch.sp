* hq_divider bench: swallow count changed once in mid-run, at steps across one fb period
.include corner.spice
.include cells.spice

.param frequency=500e6 s_from=1 s_to=2 steps=10 before=10
.include params.spice

.csparam half={vdd/2}
.csparam period={1/frequency}
.csparam s_from={s_from}
.csparam s_to={s_to}
.csparam steps={steps}
.csparam before={before}
.csparam stop={(before+5)*12/frequency}
.csparam step={1/(frequency*60)}

* clock with real edges through two kit inverters, as in the division deck
Vdd vdd 0 {vdd}
Vclk clk_src 0 PULSE(0 {vdd} {0.5/frequency} {min(0.1/frequency, 50p)} {min(0.1/frequency, 50p)} {0.5/frequency-min(0.1/frequency, 50p)} {1/frequency})
Xbuf1 clk_b clk_src vdd 0 sg13g2_inv_2
Xbuf2 clk clk_b vdd 0 sg13g2_inv_2

* swallow count bits through kit inverters; each source steps once, set per run
Vs0 s0_src 0 PULSE(0 0 1 50p 50p 1 2)
Vs1 s1_src 0 PULSE(0 0 1 50p 50p 1 2)
Vs2 s2_src 0 PULSE(0 0 1 50p 50p 1 2)
Xs0 s0 s0_src vdd 0 sg13g2_inv_1
Xs1 s1 s1_src vdd 0 sg13g2_inv_1
Xs2 s2 s2_src vdd 0 sg13g2_inv_1

Xdiv clk s0 s1 s2 fb vdd 0 hq_divider

Xfb_load fb_q fb_qn fb vdd vdd vdd 0 sg13g2_dfrbp_1
Cw_clk clk 0 10f
Cw_fb fb 0 10f

.control
set num_threads=1

* the inverters take the complement of each bit of S
let from0 = (1 - (s_from - 2*floor(s_from/2)))*half*2
let from1 = (1 - (floor(s_from/2) - 2*floor(s_from/4)))*half*2
let from2 = (1 - floor(s_from/4))*half*2
let to0 = (1 - (s_to - 2*floor(s_to/2)))*half*2
let to1 = (1 - (floor(s_to/2) - 2*floor(s_to/4)))*half*2
let to2 = (1 - floor(s_to/4))*half*2
let fb_period = (8 + s_from)*period

* find the fb rise that the switch follows, with S held
alter @vs0[pulse] = [ $&from0 $&from0 1 50p 50p 1 2 ]
alter @vs1[pulse] = [ $&from1 $&from1 1 50p 50p 1 2 ]
alter @vs2[pulse] = [ $&from2 $&from2 1 50p 50p 1 2 ]
save v(fb)
tran $&step $&stop
meas tran anchor when v(fb)=$&half rise=$&before
meas tran anchor_fall when v(fb)=$&half fall=$&before
let fall_after = anchor_fall - anchor
echo anchor_s=$&anchor fall_after_rise_s=$&fall_after
set anchor_time = $&anchor
destroy all

* step the switch across one fb period after that rise
let j = 0
while j < steps
  let td = $anchor_time + j*fb_period/steps
  let after = td - $anchor_time
  alter @vs0[pulse] = [ $&from0 $&to0 $&td 50p 50p 1 2 ]
  alter @vs1[pulse] = [ $&from1 $&to1 $&td 50p 50p 1 2 ]
  alter @vs2[pulse] = [ $&from2 $&to2 $&td 50p 50p 1 2 ]
  save v(fb)
  tran $&step $&stop
  let k = before
  while k < before + 3
    let next = k + 1
    meas tran first when v(fb)=$&half rise=$&k
    meas tran second when v(fb)=$&half rise=$&next
    let cycles = (second - first)/period
    let index = k - before
    echo switch j=$&j after_rise_s=$&after period_index=$&index cycles=$&cycles
    let k = k + 1
  end
  destroy all
  let j = j + 1
end
.endc
.end
