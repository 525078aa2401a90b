* hq_gate: output gates switched while the ring runs, and the converter turned off and on
.include corner.spice
.include cells.spice

* gate_en edges g1 to g10 (rise, fall, rise, ...); bias_en falls at off and rises again at on
.param band=7 vc=0.6 stop=100n tmax=16p edge=100p
.param g1=10n g2=1 g3=2 g4=3 g5=4 g6=5 g7=6 g8=7 g9=8 g10=9
.param off=10 on=11 stopped=0
.param quiet_from=0 quiet_to=1n
* with a target, the run stops at check_to, times the ring from check_from and ends there if it is off target
.param target=0 tolerance=0.01 check_from=0 check_to=0
.include params.spice

* band code bits and the bias_en level, low throughout for the stopped case
.param bit0={band - 2*floor(band/2)}
.param bit1={floor(band/2) - 2*floor(band/4)}
.param bit2={floor(band/4)}
.param high={vdd*(1 - stopped)}

* values the control section reads
.csparam stop={stop}
.csparam tmax={tmax}
.csparam stopped={stopped}
.csparam quiet_from={quiet_from}
.csparam quiet_to={quiet_to}
.csparam half={vdd/2}
.csparam target={target}
.csparam tolerance={tolerance}
.csparam check_from={check_from}
.csparam check_to={check_to}

* supplies, the phase generator on its own source for its current
Vdd vdd 0 {vdd}
Vpg vddpg 0 {vdd}

* V_C held, as the filter holds it with the pump off
Vvc vc 0 {vc}
Cvint vint 0 20p

* static band code behind 1 kOhm
Vb0 b0_src 0 {vdd*bit0}
Rb0 b0_src b0 1k
Vb1 b1_src 0 {vdd*bit1}
Rb1 b1_src b1 1k
Vb2 b2_src 0 {vdd*bit2}
Rb2 b2_src b2 1k

* enables from the logic, 100 ps edges behind 1 kOhm
Vgate_en gate_en_src 0 PWL(0 0 {g1} 0 {g1+edge} {vdd} {g2} {vdd} {g2+edge} 0 {g3} 0 {g3+edge} {vdd}
+ {g4} {vdd} {g4+edge} 0 {g5} 0 {g5+edge} {vdd} {g6} {vdd} {g6+edge} 0 {g7} 0 {g7+edge} {vdd} {g8} {vdd} {g8+edge} 0
+ {g9} 0 {g9+edge} {vdd} {g10} {vdd} {g10+edge} 0)
Rgate_en gate_en_src gate_en 1k
Vbias_en bias_en_src 0 PWL(0 {high} {off} {high} {off+edge} 0 {on} 0 {on+edge} {high})
Rbias_en bias_en_src bias_en 1k

* converter, ring and phase generator as hq_core connects them
Xvi vc b0 b1 b2 bias_en pbias vmid vlo vhi bias_dly vc vint vdd 0 hq_vi
Xcco pbias p1 n1 p2 n2 p3 n3 p4 n4 vr vdd 0 hq_cco
Xphase p1 n1 p2 n2 p3 n3 p4 n4 pbias gate_en bias_dly clk0 clk90 clk180 clk270 divclk vddpg 0 hq_phase_gen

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

* The ring starts from a kick with the converter already on, in place of tens of idle periods after
* bias_en. Every gate starts in the state that its clear leaves (flops and latch holding 0); the
* turn-off case runs the clear itself.
.ic v(p1)=0 v(n1)=0.8
.ic v(xphase.xgate0.xs1.m1)=0 v(xphase.xgate0.xs1.m2)={vdd} v(xphase.xgate0.xs1.s1)={vdd} v(xphase.xgate0.s1)=0 v(xphase.xgate0.xs2.m1)=0 v(xphase.xgate0.xs2.m2)={vdd}
.ic v(xphase.xgate0.xs2.s1)={vdd} v(xphase.xgate0.en)=0 v(xphase.xgate0.l1)=0 v(xphase.xgate0.lb)={vdd} v(xphase.en0)=0
.ic v(xphase.xgate90.xs1.m1)=0 v(xphase.xgate90.xs1.m2)={vdd} v(xphase.xgate90.xs1.s1)={vdd} v(xphase.xgate90.s1)=0 v(xphase.xgate90.xs2.m1)=0 v(xphase.xgate90.xs2.m2)={vdd}
.ic v(xphase.xgate90.xs2.s1)={vdd} v(xphase.xgate90.en)=0 v(xphase.xgate90.l1)=0 v(xphase.xgate90.lb)={vdd} v(xphase.en90)=0
.ic v(xphase.xgate180.xs1.m1)=0 v(xphase.xgate180.xs1.m2)={vdd} v(xphase.xgate180.xs1.s1)={vdd} v(xphase.xgate180.s1)=0 v(xphase.xgate180.xs2.m1)=0 v(xphase.xgate180.xs2.m2)={vdd}
.ic v(xphase.xgate180.xs2.s1)={vdd} v(xphase.xgate180.en)=0 v(xphase.xgate180.l1)=0 v(xphase.xgate180.lb)={vdd} v(xphase.en180)=0
.ic v(xphase.xgate270.xs1.m1)=0 v(xphase.xgate270.xs1.m2)={vdd} v(xphase.xgate270.xs1.s1)={vdd} v(xphase.xgate270.s1)=0 v(xphase.xgate270.xs2.m1)=0 v(xphase.xgate270.xs2.m2)={vdd}
.ic v(xphase.xgate270.xs2.s1)={vdd} v(xphase.xgate270.en)=0 v(xphase.xgate270.l1)=0 v(xphase.xgate270.lb)={vdd} v(xphase.en270)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* supply current of the phase generator with bias_en low throughout
if stopped > 0
  op
  let stopped_current_ua = -i(vpg) * 1e6
  echo gate stopped_current_ua=$&stopped_current_ua
  quit
end

* switching run, with the phase generator current over the quiet window
save v(clk0) v(clk90) v(clk180) v(clk270) v(gate_en) v(bias_en) v(bias_dly) v(p1) v(n1) v(divclk) i(vpg)
if target > 0
  stop when time > $&check_to
end
tran 1p $&stop 0 $&tmax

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
meas tran quiet avg i(vpg) from=$&quiet_from to=$&quiet_to
let quiet_current_ua = -quiet * 1e6
echo gate quiet_current_ua=$&quiet_current_ua
wrdata gate.txt v(clk0) v(clk90) v(clk180) v(clk270) v(gate_en) v(bias_en) v(bias_dly) v(p1) v(n1)
rusage all
.endc
.end
