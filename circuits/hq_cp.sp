* Charge pump
.subckt hq_cp up dn pump_en vc pbias vdd vss

* UP source and DN reference, 3 units each
XMup su pbias vdd vdd sg13_lv_pmos w=2u l=0.5u m=3 $ k_p = 3/80, three quarters of a master unit in 2 um units
XMdr dq pbias vdd vdd sg13_lv_pmos w=2u l=0.5u m=3 $ same as UP

* DN mirror
* The regulator holds dq at V_C so that the reference and the DN sink see the same drain voltages as UP.
XMnr dq nd vss vss sg13_lv_nmos w=1u l=1u $ high overdrive keeps nd within the regulator output range
XMdn sd nd vss vss sg13_lv_nmos w=1u l=1u $ DN sink, as XMnr
XAreg dq vc nd pbias nbias vdd vss hq_cp_amp mt=1 lin=1u lld=1u $ long devices for gain, speed is not needed
XCc dq ncz cap_cmim w=14u l=14u $ Miller compensation, 300 fF
XRz ncz nd vss rppd w=1u l=48u $ 12 kOhm, moves the right-half-plane zero out

* replica buffer
XAbuf vc vrep vrep pbias nbias vdd vss hq_cp_amp mt=4 lin=0.2u lld=0.3u $ sources the whole DN current during a long UP pulse
XCrep vrep vss cap_cmim w=12u l=12u $ 220 fF, holds vrep through long pulses

* amplifier tail bias
XMsen nbias pbias vdd vdd sg13_lv_pmos w=2u l=0.5u m=2 $ I_X/16
XMnb nbias nbias vss vss sg13_lv_nmos w=2u l=0.5u $ tail mirror diode, same unit as the amplifier tails

* steering switches
* Pass gates keep both drains at V_C from 0.35 V to vdd - 0.35 V.
XMsu1p su upb vc vdd sg13_lv_pmos w=1u l=0.13u $ UP to vc pass gate, small for low charge injection
XMsu1n su upt vc vss sg13_lv_nmos w=0.5u l=0.13u $ pass gate NMOS, half of XMsu1p for electron mobility
XMsu2p su upt vrep vdd sg13_lv_pmos w=1u l=0.13u $ UP to vrep pass gate, as XMsu1p
XMsu2n su upb vrep vss sg13_lv_nmos w=0.5u l=0.13u $ as XMsu1n
XMsd1n vc dnt sd vss sg13_lv_nmos w=0.5u l=0.13u $ DN from vc pass gate, as XMsu1n
XMsd1p vc dnb sd vdd sg13_lv_pmos w=1u l=0.13u $ as XMsu1p
XMsd2n vrep dnb sd vss sg13_lv_nmos w=0.5u l=0.13u $ DN from vrep pass gate, as XMsu1n
XMsd2p vrep dnt sd vdd sg13_lv_pmos w=1u l=0.13u $ as XMsu1p

* gate UP and DN with pump_en
XMa1p upn up vdd vdd sg13_lv_pmos w=1u l=0.13u $ NAND pull-up, balanced against the series NMOS pair
XMa2p upn pump_en vdd vdd sg13_lv_pmos w=1u l=0.13u $ as XMa1p
XMa1n upn up ua vss sg13_lv_nmos w=1u l=0.13u $ NAND series pair, doubled for the stack
XMa2n ua pump_en vss vss sg13_lv_nmos w=1u l=0.13u $ as XMa1n
XMb1p dnn dn vdd vdd sg13_lv_pmos w=1u l=0.13u $ as XMa1p, DN path matches UP
XMb2p dnn pump_en vdd vdd sg13_lv_pmos w=1u l=0.13u $ as XMa1p, DN path matches UP
XMb1n dnn dn da vss sg13_lv_nmos w=1u l=0.13u $ as XMa1n, DN path matches UP
XMb2n da pump_en vss vss sg13_lv_nmos w=1u l=0.13u $ as XMa1n, DN path matches UP

* complements, the pass gate matches the inverter delay
XMc1p upt upn vdd vdd sg13_lv_pmos w=1u l=0.13u $ inverter, twice the NMOS for hole mobility
XMc1n upt upn vss vss sg13_lv_nmos w=0.5u l=0.13u $ inverter, drives two switch gates
XMc2p upn vss upb vdd sg13_lv_pmos w=0.5u l=0.13u $ always on, delay matched to the inverter
XMc2n upn vdd upb vss sg13_lv_nmos w=0.5u l=0.13u $ as XMc2p
XMd1p dnt dnn vdd vdd sg13_lv_pmos w=1u l=0.13u $ as XMc1p, DN path matches UP
XMd1n dnt dnn vss vss sg13_lv_nmos w=0.5u l=0.13u $ as XMc1n, DN path matches UP
XMd2p dnn vss dnb vdd sg13_lv_pmos w=0.5u l=0.13u $ as XMc2p, DN path matches UP
XMd2n dnn vdd dnb vss sg13_lv_nmos w=0.5u l=0.13u $ as XMc2n, DN path matches UP

Cw_su su vss 2f $ wire estimate
Cw_sd sd vss 2f $ wire estimate
Cw_dq dq vss 2f $ wire estimate
Cw_nd nd vss 2f $ wire estimate
Cw_ncz ncz vss 2f $ wire estimate
Cw_vrep vrep vss 2f $ wire estimate
Cw_nbias nbias vss 2f $ wire estimate
Cw_upn upn vss 2f $ wire estimate
Cw_ua ua vss 2f $ wire estimate
Cw_dnn dnn vss 2f $ wire estimate
Cw_da da vss 2f $ wire estimate
Cw_upt upt vss 2f $ wire estimate
Cw_upb upb vss 2f $ wire estimate
Cw_dnt dnt vss 2f $ wire estimate
Cw_dnb dnb vss 2f $ wire estimate
.ends hq_cp

* complementary-input amplifier, output rises when inp is above inn
.subckt hq_cp_amp inp inn out pbias nbias vdd vss mt=1 lin=0.2u lld=0.3u
XMtp tp pbias vdd vdd sg13_lv_pmos w=2u l=0.5u m={2*mt} $ tail mt I_X/16
XMp1 na inp tp vdd sg13_lv_pmos w=4u l={lin} $ input, lin long for low gm or short for speed
XMp2 nb inn tp vdd sg13_lv_pmos w=4u l={lin} $ as XMp1, matched input pair
XMn3 na na vss vss sg13_lv_nmos w=1u l={lld} $ mirror diode, lld long for gain or short for speed
XMn4 out na vss vss sg13_lv_nmos w=1u l={lld} $ as XMn3, output sink
XMn5 nb nb vss vss sg13_lv_nmos w=1u l={lld} $ as XMn3
XMn6 nc nb vss vss sg13_lv_nmos w=1u l={lld} $ as XMn3, folds into the XMp3 mirror
XMtn tn nbias vss vss sg13_lv_nmos w=2u l=0.5u m={mt} $ tail mt I_X/16
XMn1 nc inp tn vss sg13_lv_nmos w=2u l={lin} $ NMOS input, length lin as XMp1
XMn2 out inn tn vss sg13_lv_nmos w=2u l={lin} $ as XMn1, matched input pair
XMp3 nc nc vdd vdd sg13_lv_pmos w=2u l={lld} $ load mirror diode, length lld as XMn3
XMp4 out nc vdd vdd sg13_lv_pmos w=2u l={lld} $ as XMp3, output source
Cw_tp tp vss 2f $ wire estimate
Cw_na na vss 2f $ wire estimate
Cw_nb nb vss 2f $ wire estimate
Cw_nc nc vss 2f $ wire estimate
Cw_tn tn vss 2f $ wire estimate
.ends hq_cp_amp
