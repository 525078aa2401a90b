* Loop filter
.subckt hq_lf vc vint vc_force0 vc_force1 vmid vlo vhi bias_dly vdd vss

* C_main and C_ripple from one cap_cmim unit of 663 fF, so C_ripple = C_main / 30 exactly
XCm vint vss cap_cmim w=21u l=21u m=30 $ C_main, 20 pF
XCr vc vss cap_cmim w=21u l=21u $ C_ripple

* force decoder, code 1 vmid, 2 vlo, 3 vhi
XMf0p f0b vc_force0 vdd vdd sg13_lv_pmos w=1u l=0.13u $ static decoder inverter, twice the NMOS for hole mobility
XMf0n f0b vc_force0 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static decoder inverter, gate loads only
XMf1p f1b vc_force1 vdd vdd sg13_lv_pmos w=1u l=0.13u $ as XMf0p
XMf1n f1b vc_force1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ as XMf0n
XMm1p smidb vc_force0 vdd vdd sg13_lv_pmos w=1u l=0.13u $ NAND pull-up, balanced against the series NMOS pair
XMm2p smidb f1b vdd vdd sg13_lv_pmos w=1u l=0.13u $ as XMm1p
XMm1n smidb vc_force0 nm vss sg13_lv_nmos w=1u l=0.13u $ NAND series pair, doubled for the stack
XMm2n nm f1b vss vss sg13_lv_nmos w=1u l=0.13u $ as XMm1n
XMl1p slob f0b vdd vdd sg13_lv_pmos w=1u l=0.13u $ as XMm1p
XMl2p slob vc_force1 vdd vdd sg13_lv_pmos w=1u l=0.13u $ as XMm1p
XMl1n slob f0b nl vss sg13_lv_nmos w=1u l=0.13u $ as XMm1n
XMl2n nl vc_force1 vss vss sg13_lv_nmos w=1u l=0.13u $ as XMm1n
XMh1p shib vc_force0 vdd vdd sg13_lv_pmos w=1u l=0.13u $ as XMm1p
XMh2p shib vc_force1 vdd vdd sg13_lv_pmos w=1u l=0.13u $ as XMm1p
XMh1n shib vc_force0 nh vss sg13_lv_nmos w=1u l=0.13u $ as XMm1n
XMh2n nh vc_force1 vss vss sg13_lv_nmos w=1u l=0.13u $ as XMm1n
XMmip smid smidb vdd vdd sg13_lv_pmos w=1u l=0.13u $ switch driver, twice the NMOS for hole mobility
XMmin smid smidb vss vss sg13_lv_nmos w=0.5u l=0.13u $ switch driver, static, one gate load
XMlip slo slob vdd vdd sg13_lv_pmos w=1u l=0.13u $ as XMmip
XMlin slo slob vss vss sg13_lv_nmos w=0.5u l=0.13u $ as XMmin
XMhip shi shib vdd vdd sg13_lv_pmos w=1u l=0.13u $ as XMmip
XMhin shi shib vss vss sg13_lv_nmos w=0.5u l=0.13u $ as XMmin

* force switches
XMsmn vint smid vmid vss sg13_lv_nmos w=4u l=0.13u $ pass gate, small against the 4 kOhm divider
XMsmp vint smidb vmid vdd sg13_lv_pmos w=8u l=0.13u $ pass gate, twice XMsmn for hole mobility
XMsln vint slo vlo vss sg13_lv_nmos w=4u l=0.13u $ as XMsmn
XMslp vint slob vlo vdd sg13_lv_pmos w=8u l=0.13u $ as XMsmp
XMshn vint shi vhi vss sg13_lv_nmos w=4u l=0.13u $ as XMsmn
XMshp vint shib vhi vdd sg13_lv_pmos w=8u l=0.13u $ as XMsmp

* discharge while bias_dly is low
XMdp dis bias_dly vdd vdd sg13_lv_pmos w=1u l=0.13u $ discharge inverter, twice the NMOS for hole mobility
XMdn dis bias_dly vss vss sg13_lv_nmos w=0.5u l=0.13u $ discharge inverter, static, two gate loads
XMdi vint dis vss vss sg13_lv_nmos w=2u l=0.13u $ empties C_main within 100 ns
XMdc vc dis vss vss sg13_lv_nmos w=1u l=0.13u $ empties C_ripple, a thirtieth of C_main

Cw_f0b f0b vss 2f $ wire estimate
Cw_f1b f1b vss 2f $ wire estimate
Cw_smidb smidb vss 2f $ wire estimate
Cw_slob slob vss 2f $ wire estimate
Cw_shib shib vss 2f $ wire estimate
Cw_nm nm vss 2f $ wire estimate
Cw_nl nl vss 2f $ wire estimate
Cw_nh nh vss 2f $ wire estimate
Cw_smid smid vss 2f $ wire estimate
Cw_slo slo vss 2f $ wire estimate
Cw_shi shi vss 2f $ wire estimate
Cw_dis dis vss 2f $ wire estimate
.ends hq_lf
