* Converter tail bias
.subckt hq_dts_bias pbias en tbias vdd vss

* copy of I_X into a diode of its own
XMu nd pbias vdd vdd sg13_lv_pmos w=8u l=0.5u m=2 $ two units of the converter master, I_X/10, and all this line puts on pbias
XMd nd nd vss vss sg13_lv_nmos w=2u l=1u m=4 $ long for matching, its error is common to every tail
XMs tbias nd vss vss sg13_lv_nmos w=2u l=1u m=4 $ as XMd, 1:1
XMt tbias tbias vdd vdd sg13_lv_pmos w=4u l=0.3u m=4 $ four tail units, so each tail finger of hq_dts carries I_X/40

* turn-off
* Pull tbias to vdd while en is low, because a floating diode would leave the tails leaking.
XMoff tbias en vdd vdd sg13_lv_pmos w=1u l=0.13u $ overpowers XMs until nd has decayed
XCt tbias vss cap_cmim w=10u l=10u m=2 $ about 0.3 pF, holds tbias against the kick of eight tail drains

Cw_nd nd vss 2f $ wire estimate
.ends hq_dts_bias
