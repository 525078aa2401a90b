* hq_dts: ring, converter and phase generator at one band and V_C
.include corner.spice
.include cells.spice

.param band=7 vc=0.6 settle=12n stop=30n tmax=4p
.param wave=1
* by hand: delays, duty and tail headroom of every phase, printed by the deck itself
.param delays=0
* with a target, the run stops at check_to, times the ring from check_from and ends there if it is off target
.param target=0 tolerance=0.01 check_from=0 check_to=0
.include params.spice

* saved from the check, or from the window without one
.param keep={target > 0 ? check_from : settle}

* band code bits
.param bit0={band - 2*floor(band/2)}
.param bit1={floor(band/2) - 2*floor(band/4)}
.param bit2={floor(band/4)}

* values the control section reads
.csparam vdd={vdd}
.csparam band={band}
.csparam vc={vc}
.csparam settle={settle}
.csparam stop={stop}
.csparam tmax={tmax}
.csparam wave={wave}
.csparam delays={delays}
.csparam target={target}
.csparam tolerance={tolerance}
.csparam check_from={check_from}
.csparam check_to={check_to}
.csparam keep={keep}

* supplies, the phase generator on its own source for its current
Vdd vdd 0 {vdd}
Vpg vddpg 0 {vdd}

* V_C held, as the filter holds it
Vvc vc 0 {vc}
Cvint vint 0 20p

* static inputs behind 1 kOhm
Vb0 b0_src 0 {vdd*bit0}
Rb0 b0_src b0 1k
Vb1 b1_src 0 {vdd*bit1}
Rb1 b1_src b1 1k
Vb2 b2_src 0 {vdd*bit2}
Rb2 b2_src b2 1k
Vbias_en bias_en_src 0 {vdd}
Rbias_en bias_en_src bias_en 1k
Vgate_en gate_en_src 0 {vdd}
Rgate_en gate_en_src gate_en 1k

* converter, ring and phase generator as hq_core connects them
Xvi vc b0 b1 b2 bias_en pbias vmid vlo vhi bias_dly vc vint vdd 0 hq_vi
Xcco pbias p1 n1 p2 n2 p3 n3 p4 n4 vr vdd 0 hq_cco
Xphase p1 n1 p2 n2 p3 n3 p4 n4 pbias gate_en bias_dly clk0 clk90 clk180 clk270 divclk vddpg 0 hq_phase_gen

* replica of one converter tail at the same tbias, for its saturation voltage
* The copy of tbias is a probe and loads nothing.
Bcopy copy 0 V=v(xphase.tbias)
XMrep rep copy vdd vdd sg13_lv_pmos w=96u l=0.3u ng=24
Vrep rep 0 0

* next stages: the prescaler on the divider clock, 100 fF on each pin
Xpre divclk 0 pclk vdd 0 hq_prescaler
Cw_pclk pclk 0 10f
Cload0 clk0 0 100f
Cload90 clk90 0 100f
Cload180 clk180 0 100f
Cload270 clk270 0 100f

* wire estimates between blocks
Cw_vc vc 0 10f
Cw_pbias pbias 0 10f
Cw_bias_dly bias_dly 0 10f
Cw_p1 p1 0 10f
Cw_n1 n1 0 10f
Cw_p2 p2 0 10f
Cw_n2 n2 0 10f
Cw_p3 p3 0 10f
Cw_n3 n3 0 10f
Cw_p4 p4 0 10f
Cw_n4 n4 0 10f
Cw_clk0 clk0 0 10f
Cw_clk90 clk90 0 10f
Cw_clk180 clk180 0 10f
Cw_clk270 clk270 0 10f

.ic v(p1)=0 v(n1)=0.8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save @n.xmrep.nsg13_lv_pmos[vdss] i(vrep) v(xphase.xdts0.tail) v(p1) v(n1) v(p3) v(n3) v(clk0) v(clk90) v(clk180) v(clk270) v(divclk) i(vpg) v(xphase.ph0) v(xphase.ph90) v(xphase.ph180) v(xphase.ph270)
if delays > 0
  save @n.xphase.xdts0.xmtail.nsg13_lv_pmos[ids]
end
let half = vdd / 2
if target > 0
  stop when time > $&check_to
end
tran 1p $&stop $&keep $&tmax

* ring frequency at the check, the run ends here when it is off target
if target > 0
  meas tran check_first when v(divclk)=$&half rise=1 from=$&check_from
  meas tran check_last when v(divclk)=$&half rise=5 from=$&check_from
  let check_frequency = 4 / (check_last - check_first)
  echo check frequency=$&check_frequency
  if abs(check_frequency / target - 1) > tolerance
    quit
  end
  delete all
  resume
end

* frequency and phase generator current over the window
meas tran first when v(divclk)=$&half rise=2 from=$&settle
meas tran last when v(divclk)=$&half rise=6 from=$&settle
let frequency = 4 / (last - first)
meas tran supply avg i(vpg) from=$&first to=$&last
let phase_current_ua = -supply * 1e6
echo dts band=$&band vc=$&vc frequency=$&frequency phase_current_ua=$&phase_current_ua

* current and saturation voltage of a converter tail at its bias
meas tran tail_vdsat avg @n.xmrep.nsg13_lv_pmos[vdss] from=$&first to=$&last
meas tran tail_supply avg i(vrep) from=$&first to=$&last
let tail_current_ua = tail_supply * 1e6
echo tail vdsat=$&tail_vdsat current_ua=$&tail_current_ua

* by hand: each phase's rising and falling edges after its input crossings, at the converter output and the pin
if delays > 0
  meas tran up0 when v(p1)=v(n1) rise=1 from=$&first
  meas tran down0 when v(p1)=v(n1) fall=1 from=$&up0
  meas tran out_rise0 when v(xphase.ph0)=$&half rise=1 from=$&up0
  meas tran out_fall0 when v(xphase.ph0)=$&half fall=1 from=$&down0
  meas tran pin_rise0 when v(clk0)=$&half rise=1 from=$&up0
  meas tran pin_fall0 when v(clk0)=$&half fall=1 from=$&down0
  let rise_converter_ps = 1e12 * (out_rise0 - up0)
  let fall_converter_ps = 1e12 * (out_fall0 - down0)
  let rise_pin_ps = 1e12 * (pin_rise0 - up0)
  let fall_pin_ps = 1e12 * (pin_fall0 - down0)
  let duty_pct = 100 * frequency * (pin_fall0 - pin_rise0)
  echo delay phase=0 rise_converter_ps=$&rise_converter_ps fall_converter_ps=$&fall_converter_ps rise_pin_ps=$&rise_pin_ps fall_pin_ps=$&fall_pin_ps duty_pct=$&duty_pct
  meas tran up90 when v(p3)=v(n3) rise=1 from=$&first
  meas tran down90 when v(p3)=v(n3) fall=1 from=$&up90
  meas tran out_rise90 when v(xphase.ph90)=$&half rise=1 from=$&up90
  meas tran out_fall90 when v(xphase.ph90)=$&half fall=1 from=$&down90
  meas tran pin_rise90 when v(clk90)=$&half rise=1 from=$&up90
  meas tran pin_fall90 when v(clk90)=$&half fall=1 from=$&down90
  let rise_converter_ps = 1e12 * (out_rise90 - up90)
  let fall_converter_ps = 1e12 * (out_fall90 - down90)
  let rise_pin_ps = 1e12 * (pin_rise90 - up90)
  let fall_pin_ps = 1e12 * (pin_fall90 - down90)
  let duty_pct = 100 * frequency * (pin_fall90 - pin_rise90)
  echo delay phase=90 rise_converter_ps=$&rise_converter_ps fall_converter_ps=$&fall_converter_ps rise_pin_ps=$&rise_pin_ps fall_pin_ps=$&fall_pin_ps duty_pct=$&duty_pct
  meas tran up180 when v(n1)=v(p1) rise=1 from=$&first
  meas tran down180 when v(n1)=v(p1) fall=1 from=$&up180
  meas tran out_rise180 when v(xphase.ph180)=$&half rise=1 from=$&up180
  meas tran out_fall180 when v(xphase.ph180)=$&half fall=1 from=$&down180
  meas tran pin_rise180 when v(clk180)=$&half rise=1 from=$&up180
  meas tran pin_fall180 when v(clk180)=$&half fall=1 from=$&down180
  let rise_converter_ps = 1e12 * (out_rise180 - up180)
  let fall_converter_ps = 1e12 * (out_fall180 - down180)
  let rise_pin_ps = 1e12 * (pin_rise180 - up180)
  let fall_pin_ps = 1e12 * (pin_fall180 - down180)
  let duty_pct = 100 * frequency * (pin_fall180 - pin_rise180)
  echo delay phase=180 rise_converter_ps=$&rise_converter_ps fall_converter_ps=$&fall_converter_ps rise_pin_ps=$&rise_pin_ps fall_pin_ps=$&fall_pin_ps duty_pct=$&duty_pct
  meas tran up270 when v(n3)=v(p3) rise=1 from=$&first
  meas tran down270 when v(n3)=v(p3) fall=1 from=$&up270
  meas tran out_rise270 when v(xphase.ph270)=$&half rise=1 from=$&up270
  meas tran out_fall270 when v(xphase.ph270)=$&half fall=1 from=$&down270
  meas tran pin_rise270 when v(clk270)=$&half rise=1 from=$&up270
  meas tran pin_fall270 when v(clk270)=$&half fall=1 from=$&down270
  let rise_converter_ps = 1e12 * (out_rise270 - up270)
  let fall_converter_ps = 1e12 * (out_fall270 - down270)
  let rise_pin_ps = 1e12 * (pin_rise270 - up270)
  let fall_pin_ps = 1e12 * (pin_fall270 - down270)
  let duty_pct = 100 * frequency * (pin_fall270 - pin_rise270)
  echo delay phase=270 rise_converter_ps=$&rise_converter_ps fall_converter_ps=$&fall_converter_ps rise_pin_ps=$&rise_pin_ps fall_pin_ps=$&fall_pin_ps duty_pct=$&duty_pct

  * tail of the 0 degree converter at both of its input crossings, less the replica's Vdsat
  meas tran tail_rise find v(xphase.xdts0.tail) at=$&up0
  meas tran tail_fall find v(xphase.xdts0.tail) at=$&down0
  meas tran tail_rise_current find @n.xphase.xdts0.xmtail.nsg13_lv_pmos[ids] at=$&up0
  meas tran tail_fall_current find @n.xphase.xdts0.xmtail.nsg13_lv_pmos[ids] at=$&down0
  meas tran tail_least min @n.xphase.xdts0.xmtail.nsg13_lv_pmos[ids] from=$&first to=$&last
  let rise_current_ua = 1e6 * tail_rise_current
  let fall_current_ua = 1e6 * tail_fall_current
  let least_current_ua = 1e6 * tail_least
  let rise_margin_mv = 1e3 * (vdd - tail_rise - tail_vdsat)
  let fall_margin_mv = 1e3 * (vdd - tail_fall - tail_vdsat)
  echo headroom rise_margin_mv=$&rise_margin_mv fall_margin_mv=$&fall_margin_mv rise_current_ua=$&rise_current_ua fall_current_ua=$&fall_current_ua least_current_ua=$&least_current_ua
end

* waveforms for the quadrature, duty and tail measurements
if wave > 0
  wrdata dts.txt v(xphase.xdts0.tail) v(p1) v(n1) v(p3) v(n3) v(clk0) v(clk90) v(clk180) v(clk270) v(divclk) v(xphase.ph0) v(xphase.ph90) v(xphase.ph180) v(xphase.ph270)
end
rusage all
.endc
.end
