* Differential-to-single-ended converter
.subckt hq_dts inp inn pbias out vdd vss

* pre-amplifier
XMtail tail vss vdd vdd sg13_lv_pmos w=4u l=0.13u $ gate held low, so the pair always runs (about 180 uA at typical)
XMinn ref inn tail vdd sg13_lv_pmos w=3u l=0.13u $ input pair sized for offset against ring load
XMinp amp inp tail vdd sg13_lv_pmos w=3u l=0.13u $ as XMinn
XMref ref ref vss vss sg13_lv_nmos w=3u l=0.35u $ area sets most of the delay mismatch, and more length costs duty cycle
XMamp amp ref vss vss sg13_lv_nmos w=3u l=0.35u $ as XMref

* full-swing stage
XMoutp out amp vdd vdd sg13_lv_pmos w=3u l=0.13u $ drives a 10 fF input and 10 fF of wire
XMoutn out amp vss vss sg13_lv_nmos w=1.5u l=0.13u $ as XMoutp

Cw_tail tail vss 2f $ wire estimate
Cw_ref ref vss 2f $ wire estimate
Cw_amp amp vss 2f $ wire estimate
.ends hq_dts
