* V-I converter
.subckt hq_vi vc band0 band1 band2 bias_en pbias vmid vlo vhi bias_dly lpa lpb vdd vss

* band segments of R_b and R_LP, counted in lengths lunit of 1 um rppd (about 800 Ohm)
.param lunit=3.1u nr0=17 nru=2

* master
XMm vr pbias vdd vdd sg13_lv_pmos w=8u l=0.5u m=20 $ I_X, 20 units of the ring source's 8 um finger, so the ring copies the master at 41 to 20 and its noise less

* R_b, ten strings of the R_LP unit side by side, band switches at the grounded end for full gate drive
XRb0 vr rb1 vss rppd w=1u l={nr0*lunit} m=10 $ R0
XRb2 rb1 rb2 vss rppd w=1u l={4*nru*lunit} m=10 $ 4 Ru
XRb1 rb2 rb3 vss rppd w=1u l={2*nru*lunit} m=10 $ 2 Ru
XRbs rb3 vss vss rppd w=1u l={nru*lunit} m=10 $ Ru
XMb2 rb1 band2 rb2 vss sg13_lv_nmos w=8u l=0.13u m=10 $ one a string, wide for low on-resistance against Ru
XMb1 rb2 band1 rb3 vss sg13_lv_nmos w=8u l=0.13u m=10 $ one a string, wide for low on-resistance against Ru
XMb0 rb3 band0 vss vss sg13_lv_nmos w=8u l=0.13u m=10 $ one a string, wide for low on-resistance against Ru

* R_LP, same segments as R_b
XRl0 lpa rl1 vss rppd w=1u l={nr0*lunit} $ R0
XRl2 rl1 rl2 vss rppd w=1u l={4*nru*lunit} $ 4 Ru
XRl1 rl2 rl3 vss rppd w=1u l={2*nru*lunit} $ 2 Ru
XRls rl3 lpb vss rppd w=1u l={nru*lunit} $ Ru
XMl2n rl1 band2 rl2 vss sg13_lv_nmos w=4u l=0.13u $ pass gate, wide for low on-resistance against Ru
XMl2p rl1 band2b rl2 vdd sg13_lv_pmos w=8u l=0.13u $ pass gate, twice XMl2n for hole mobility
XMl1n rl2 band1 rl3 vss sg13_lv_nmos w=4u l=0.13u $ as XMl2n
XMl1p rl2 band1b rl3 vdd sg13_lv_pmos w=8u l=0.13u $ as XMl2p
XMl0n rl3 band0 lpb vss sg13_lv_nmos w=4u l=0.13u $ as XMl2n
XMl0p rl3 band0b lpb vdd sg13_lv_pmos w=8u l=0.13u $ as XMl2p

* band code complements
XMi0n band0b band0 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static band inverter, drives one pass-gate PMOS
XMi0p band0b band0 vdd vdd sg13_lv_pmos w=1u l=0.13u $ as XMi0n, twice the width for hole mobility
XMi1n band1b band1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ as XMi0n
XMi1p band1b band1 vdd vdd sg13_lv_pmos w=1u l=0.13u $ as XMi0p
XMi2n band2b band2 vss vss sg13_lv_nmos w=0.5u l=0.13u $ as XMi0n
XMi2p band2b band2 vdd vdd sg13_lv_pmos w=1u l=0.13u $ as XMi0p

* amplifier, PMOS pair
* Degenerate both pairs so that the local loop bandwidth moves less with I_X and temperature. V_C drives the
* pairs directly, because a filter resistor in front of them added its thermal noise to I_X unfiltered.
XMtp tp pbias vdd vdd sg13_lv_pmos w=8u l=0.5u m=4 $ tail I_X/5, four units to keep pbias light beside the 20-unit master
XMp1 na vr sp1 vdd sg13_lv_pmos w=16u l=0.15u ng=2 $ input, wide for weak-inversion gm, short for speed
XRp1 sp1 tp vss rppd w=1u l=3u $ degeneration, 0.8 kOhm
XMp2 nb vc sp2 vdd sg13_lv_pmos w=16u l=0.15u ng=2 $ as XMp1, matched input pair
XRp2 sp2 tp vss rppd w=1u l=3u $ degeneration, as XRp1
XCsp sp1 sp2 cap_cmim w=10u l=10u m=2 $ bypasses the degeneration above about 500 MHz for phase margin
XMn3 na na vss vss sg13_lv_nmos w=2u l=0.6u $ mirror diode, long against flicker noise
XMn4 pbias na vss vss sg13_lv_nmos w=2u l=0.6u $ as XMn3, sinks the PMOS-pair current from pbias
XMn5 nb nb vss vss sg13_lv_nmos w=2u l=0.6u $ as XMn3, diode of the folded branch
XMn6 nc nb vss vss sg13_lv_nmos w=2u l=0.6u $ as XMn3, folds into the XMp3 mirror

* amplifier, NMOS pair
XMsen nbias pbias vdd vdd sg13_lv_pmos w=8u l=0.5u $ I_X/20, one master unit
XMnb nbias nbias vss vss sg13_lv_nmos w=2u l=0.5u m=2 $ tail mirror diode, same unit as XMtn
XMtn tn nbias vss vss sg13_lv_nmos w=2u l=0.5u m=4 $ tail I_X/10
XMn1 nc vr sn1 vss sg13_lv_nmos w=4u l=0.2u $ NMOS input, short for speed
XRn1 sn1 tn vss rppd w=1u l=2.25u $ degeneration 0.6 kOhm, below XRp1 for 70 MHz at ss_hot, enough to hold the NMOS tail at the ceiling
XMn2 pbias vc sn2 vss sg13_lv_nmos w=4u l=0.2u $ as XMn1, matched input pair
XRn2 sn2 tn vss rppd w=1u l=2.25u $ degeneration, as XRn1
XCsn sn1 sn2 cap_cmim w=7u l=7u m=2 $ bypasses the degeneration above about 600 MHz for phase margin
XMp3 nc nc vdd vdd sg13_lv_pmos w=8u l=0.6u $ load mirror diode, long against flicker noise, wide so XMp4 still outpulls XMn2 at the ceiling
XMp4 pbias nc vdd vdd sg13_lv_pmos w=8u l=0.6u $ as XMp3, sources the NMOS-pair current onto pbias

* start-up and floor
* The leg pulls pbias down until I_X exceeds the weak pull-up current, so each master unit keeps 0.1 to 0.25 uA at V_C = 0.
XMw su off vdd vdd sg13_lv_pmos w=0.5u l=12u $ weak pull-up, sets the floor
XMsn su nbias vss vss sg13_lv_nmos w=2u l=0.5u m=4 $ sinks I_X/10
XMst pbias su vss vss sg13_lv_nmos w=1u l=0.5u $ start-up pull-down on pbias, off once I_X is up
XMsd su off vss vss sg13_lv_nmos w=0.5u l=0.13u $ holds su low while off, nothing to overpower

* ceiling on I_X
* A twentieth of I_X meets a fixed sink. Only its excess over the sink turns on XMck, which pulls nc and so
* makes XMp4 lift pbias whatever the NMOS pair does. The sink sits about 1.3 times above the window-top current
* of band 7, so the ceiling is idle inside the V_C window and holds the ring below the divider's limit at V_C = vdd.
XRcr dtop cref vss rhigh w=0.5u l=40u $ about 150 kOhm, off with the force divider, tracks R_b across corners
XMcr cref cref vss vss sg13_lv_nmos w=1u l=1u $ reference diode, long for matching to XMcs
XMcs cx cref vss vss sg13_lv_nmos w=1u l=1u m=8 $ sink, 8 reference units, so the copy exceeds it above about 800 uA of I_X
XMcc cx pbias vdd vdd sg13_lv_pmos w=8u l=0.5u $ copy of I_X/20, one master unit
XMkd cx cx vss vss sg13_lv_nmos w=1u l=0.3u $ takes the excess, low impedance keeps the ceiling loop stable
XMck nc cx vss vss sg13_lv_nmos w=1u l=0.3u m=24 $ 24 times the excess, enough to outpull the NMOS tail at the ceiling

* turn-off
XMdis pbias bias_dly vdd vdd sg13_lv_pmos w=8u l=0.13u $ turn-off pull-up, wide to lift the heavy pbias load fast

* turn-off delay
* Charge dly at once on bias_en rising, and let it fall through Rd so that the ring runs on for about 50 ns.
XMe1n enb bias_en vss vss sg13_lv_nmos w=0.5u l=0.13u $ enable inverter, light load of three gates
XMe1p enb bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u $ as XMe1n, twice the width for hole mobility
XMe2n enbuf enb vss vss sg13_lv_nmos w=0.5u l=0.13u $ buffer into Rd, light load
XMe2p enbuf enb vdd vdd sg13_lv_pmos w=1u l=0.13u $ as XMe2n, twice the width for hole mobility
XMpu dly enb vdd vdd sg13_lv_pmos w=2u l=0.13u $ charges the dly gate capacitor at once
XRd enbuf dly vss rhigh w=0.5u l=60u $ 195 kOhm
XMcd vss dly vss vss sg13_lv_nmos w=4u l=5u $ gate capacitor, sets the 50 ns with Rd

* Schmitt trigger
XMh1 sh1 dly vdd vdd sg13_lv_pmos w=1u l=0.13u $ Schmitt PMOS stack, twice XMh4 for hole mobility
XMh2 off dly sh1 vdd sg13_lv_pmos w=1u l=0.13u $ as XMh1
XMh3 sh1 off vss vdd sg13_lv_pmos w=0.5u l=0.13u $ feedback, ratio to XMh1 sets the falling threshold
XMh4 off dly sl1 vss sg13_lv_nmos w=0.5u l=0.13u $ Schmitt NMOS stack, logic size, timing set by Rd
XMh5 sl1 dly vss vss sg13_lv_nmos w=0.5u l=0.13u $ as XMh4
XMh6 sl1 off vdd vss sg13_lv_nmos w=0.5u l=0.13u $ feedback, ratio to XMh5 sets the rising threshold
XMo1n bias_dly off vss vss sg13_lv_nmos w=2u l=0.13u $ drives the gate clears and hq_lf
XMo1p bias_dly off vdd vdd sg13_lv_pmos w=4u l=0.13u $ as XMo1n, twice the width for hole mobility

* force levels
* The divider gives 7/24, 1/2 and 17/24 of vdd, which are 0.35 V, vdd/2 and vdd - 0.35 V at 1.2 V.
XMdv dtop off vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2 $ off while bias_dly is low
XRd3 dtop vhi vss rppd w=2u l=35.0u $ top leg, 1 um shorter for the XMdv drop
XRd2 vhi vmid vss rppd w=2u l=25.6u $ vmid to vhi, 5/24 of vdd
XRd1 vmid vlo vss rppd w=2u l=25.6u $ as XRd2, vlo to vmid
XRd0 vlo vss vss rppd w=2u l=36.0u $ bottom leg, sets vlo at 7/24 of vdd

Cw_vr vr vss 2f $ wire estimate
Cw_rb1 rb1 vss 2f $ wire estimate
Cw_rb2 rb2 vss 2f $ wire estimate
Cw_rb3 rb3 vss 2f $ wire estimate
Cw_rl1 rl1 vss 2f $ wire estimate
Cw_rl2 rl2 vss 2f $ wire estimate
Cw_rl3 rl3 vss 2f $ wire estimate
Cw_band0b band0b vss 2f $ wire estimate
Cw_band1b band1b vss 2f $ wire estimate
Cw_band2b band2b vss 2f $ wire estimate
Cw_tp tp vss 2f $ wire estimate
Cw_sp1 sp1 vss 2f $ wire estimate
Cw_sp2 sp2 vss 2f $ wire estimate
Cw_na na vss 2f $ wire estimate
Cw_nb nb vss 2f $ wire estimate
Cw_nc nc vss 2f $ wire estimate
Cw_nbias nbias vss 2f $ wire estimate
Cw_tn tn vss 2f $ wire estimate
Cw_sn1 sn1 vss 2f $ wire estimate
Cw_sn2 sn2 vss 2f $ wire estimate
Cw_su su vss 2f $ wire estimate
Cw_enb enb vss 2f $ wire estimate
Cw_enbuf enbuf vss 2f $ wire estimate
Cw_dly dly vss 2f $ wire estimate
Cw_sh1 sh1 vss 2f $ wire estimate
Cw_sl1 sl1 vss 2f $ wire estimate
Cw_off off vss 2f $ wire estimate
Cw_dtop dtop vss 2f $ wire estimate
Cw_cref cref vss 2f $ wire estimate
Cw_cx cx vss 2f $ wire estimate
.ends hq_vi
