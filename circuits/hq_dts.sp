* Differential-to-single-ended converter
.subckt hq_dts inp inn tbias out vdd vss

* pre-amplifier
* The kit's length mismatch is 2 nm for each device, whatever its width or multiplier, so the pair and the
* output PMOS gain matching from length and not from width.
XMtail tail tbias vdd vdd sg13_lv_pmos w=96u l=0.3u ng=24 $ 24 fingers of the hq_dts_bias unit with shared drains, wide for a low saturation voltage
XMinn ref inn tail vdd sg13_lv_pmos w=7u l=0.18u $ 0.18u against length mismatch, W/L kept near 40 for the headroom, gate area set by the ring's range
XMinp amp inp tail vdd sg13_lv_pmos w=7u l=0.18u $ as XMinn
XMref ref ref vss vss sg13_lv_nmos w=4u l=0.75u $ low gm for a small offset at the pair's input, area as at 6u/0.5u so the ref node stays fast
XMamp amp ref vss vss sg13_lv_nmos w=4u l=0.75u $ as XMref

* full-swing stage
XMoutp out amp vdd vdd sg13_lv_pmos w=8u l=0.18u $ drives the gate's clock input and 10 fF of wire, 0.18u for matching
XMoutn out amp vss vss sg13_lv_nmos w=3.4u l=0.18u $ as XMoutp, ratio sets the duty cycle

* clamp on amp
* Hold amp about two gate drops above vss while the mirror is off, so that XMinp keeps its current and the tail
* stays saturated near the crossing level. Without it the tail node rose to vdd once a cycle, and the pair's
* gate charge then followed the supply: 50 mV less supply sped the ring by 0.3 to 0.4 %.
XMc1 amp amp cl vss sg13_lv_nmos w=30u l=0.13u ng=3 $ wide, so the clamp sits at about two threshold voltages at the full tail current
XMc2 cl cl vss vss sg13_lv_nmos w=30u l=0.13u ng=3 $ as XMc1

* hold while off
* Gate the hold on tbias, not on a comparison of tail current against a fixed sink, because I_X falls to
* about 2 uA at the bottom of band 0 and a fixed sink then stops the converter with the ring still running.
* The pair is matched on ref and amp, so its small on-state current cancels in the mirror.
XMclr ref tbias vss vss sg13_lv_nmos w=0.15u l=8u $ 0.7 to 2.4 uA while the tails run, under a fifth of the lowest tail, short enough not to load tbias
XMcla amp tbias vss vss sg13_lv_nmos w=0.15u l=8u $ as XMclr, holds amp at vss and out high while off

Cw_tail tail vss 2f $ wire estimate
Cw_ref ref vss 2f $ wire estimate
Cw_amp amp vss 2f $ wire estimate
Cw_cl cl vss 2f $ wire estimate
.ends hq_dts
