* hq_divider bench: swallow count changed once every fb period, as the fractional-N logic changes it
.include corner.spice
.include cells.spice

.param frequency=500e6 stop=100e-9 steps=10
.include params.spice

.csparam stop={stop}
.csparam step={1/(frequency*steps)}

* clock with real edges through two kit inverters, as in the division deck
Vdd vdd 0 {vdd}
Vclk clk_src 0 PULSE(0 {vdd} {0.5/frequency} {min(0.1/frequency, 50p)} {min(0.1/frequency, 50p)} {0.5/frequency-min(0.1/frequency, 50p)} {1/frequency})
Xbuf1 clk_b clk_src vdd 0 sg13g2_inv_2
Xbuf2 clk clk_b vdd 0 sg13g2_inv_2

* swallow count bits through kit inverters
* sequence.spice holds the PWL sources Vs0 to Vs2 at the complement of each bit of S. hq/divider_frac.py
* writes it into the run folder from the modulus sequence and the expected fb edges.
.include sequence.spice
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
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(fb) v(clk)
tran $&step $&stop
let feedback = v(fb)
let clock = v(clk)
wrdata frac.txt feedback clock
echo frac_run stop_s=$&stop
.endc
.end
