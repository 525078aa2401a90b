* Differential-to-single-ended converter
.subckt hq_dts inp inn tbias out vdd vss

* pre-amplifier
XMtail tail tbias vdd vdd sg13_lv_pmos w=4u l=0.3u m=12 $ 12 units of hq_dts_bias, 3 I_X, wide for a low saturation voltage
XMinn ref inn tail vdd sg13_lv_pmos w=3u l=0.15u $ 0.15u for less length mismatch than at minimum, within the ring's load budget
XMinp amp inp tail vdd sg13_lv_pmos w=3u l=0.15u $ as XMinn
XMref ref ref vss vss sg13_lv_nmos w=3u l=0.5u $ long for matching, short enough that ref stays low for the pair's headroom
XMamp amp ref vss vss sg13_lv_nmos w=3u l=0.5u $ as XMref

* full-swing stage
XMoutp out amp vdd vdd sg13_lv_pmos w=4u l=0.18u $ drives the gate's clock input and 10 fF of wire, 0.18u for matching
XMoutn out amp vss vss sg13_lv_nmos w=1.7u l=0.18u $ as XMoutp, ratio sets the duty cycle

* hold while off
* hold follows the tails: high while they run, low once tbias reaches vdd. Its inverse then pulls amp to vss,
* which leaves out high and opens no path from vdd, because the tail is off and amp sits below every other node.
XMhp hold tbias vdd vdd sg13_lv_pmos w=2u l=0.3u $ half a tail unit, several times XMhn's current
XMhn hold vdd vss vss sg13_lv_nmos w=0.15u l=20u $ weak pull-down, about 1 uA at ff_cold
XMip holdb hold vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ static inverter, one gate load
XMin holdb hold vss vss sg13_lv_nmos w=0.15u l=0.13u $ as XMip
XMhold amp holdb vss vss sg13_lv_nmos w=0.3u l=0.13u $ off while the tails run, only sets the level while off

Cw_tail tail vss 2f $ wire estimate
Cw_ref ref vss 2f $ wire estimate
Cw_amp amp vss 2f $ wire estimate
Cw_hold hold vss 2f $ wire estimate
Cw_holdb holdb vss 2f $ wire estimate
.ends hq_dts
