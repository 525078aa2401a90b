* Digital-to-time converter
.subckt hq_dtc ref d0 d1 d2 d3 d4 d5 d6 d7 refd vdd vss
* Every unit's top plate stays on X, so X carries one total capacitance C_T at every code. While ref is low
* X is held at vss and every bottom plate is at vss. At ref's rise the bottom plates of the clear bits step
* to vdd, so X jumps to vdd Cu (255 - code) / C_T, and a constant current charges X from there to the
* sense threshold at one slope for every code. The sense then sees the same ramp at every code.

* reference buffer
XPr1 rb1 ref vdd vdd sg13_lv_pmos w=1u l=0.13u $ small input load on the reference line
XNr1 rb1 ref vss vss sg13_lv_nmos w=0.6u l=0.13u $ small input load on the reference line
XPr2 rp rb1 vdd vdd sg13_lv_pmos w=4u l=0.13u $ drives the eight bank gates
XNr2 rp rb1 vss vss sg13_lv_nmos w=2u l=0.13u $ drives the eight bank gates

* reset
* rb1 is one stage ahead of rp and three ahead of the bottom plates, so the reset is off before any plate steps.
XNrst x rb1 vss vss sg13_lv_nmos w=4u l=0.13u $ sinks the ramp current with X near vss and empties C_T well within the low phase

* ramp current, always on
Xsource x vdd vss hq_dtc_source

* fixed part of C_T
XCf x vss cap_cmim w=24.8u l=24.8u $ about 0.93 pF, with the bank and the sense about 1.63 pF, so X starts 0.07 V under the threshold at code 0

* bank, bit i steps the bottom plates of 2^i units of 2.5 fF
Xb0 x d0 rp vdd vss hq_dtc_bit units=1 drive=1
Xb1 x d1 rp vdd vss hq_dtc_bit units=2 drive=1
Xb2 x d2 rp vdd vss hq_dtc_bit units=4 drive=1
Xb3 x d3 rp vdd vss hq_dtc_bit units=8 drive=1
Xb4 x d4 rp vdd vss hq_dtc_bit units=16 drive=1
Xb5 x d5 rp vdd vss hq_dtc_bit units=32 drive=2
Xb6 x d6 rp vdd vss hq_dtc_bit units=64 drive=4
Xb7 x d7 rp vdd vss hq_dtc_bit units=128 drive=8

* sense
Xsense x refd vdd vss hq_dtc_sense

* wire estimates
Cw_x x vss 15f $ wire estimate, the bank's top plates and the fixed capacitor
Cw_rb1 rb1 vss 3f $ wire estimate, to the reset
Cw_rp rp vss 10f $ wire estimate, to the eight bank gates
.ends hq_dtc

* Constant current into X, a degenerated cascoded pmos mirrored from an rppd reference
.subckt hq_dtc_source x vdd vss
* reference, a tenth of the output's current in a tenth of its devices
XRbs vdd bs vss rppd w=0.2u l=5u $ ten times XRs, so the diode copies the output's degeneration
XPbd vb vb bs vdd sg13_lv_pmos w=6u l=0.5u $ a tenth of XPm
XRb vb vss vss rppd w=0.5u l=38u $ about 19 kOhm, sets about 21 uA and the output's 207 uA

* Filter the gate, because the reference's noise would reach the output ten times over. No resistor goes
* in series, so the diode restores vb after a kick with a time constant near 0.1 us (estimate), and no
* kick accumulates over the slow settling that a series resistor gave.
XCg vb vdd cap_cmim w=25u l=25u m=12 $ about 11 pF, its kT/C sets the bias's share of the jitter

* cascode bias near 0.30 V, and the clamp's gate near 0.47 V (tt)
XRc1 vdd cs vss rhigh w=0.5u l=15u $ about 40 kOhm, with the diode puts vq 0.73 V under vdd
XPcd vq vq cs vdd sg13_lv_pmos w=1u l=0.2u $ the cascode's density at about 4 uA
XRq vq vc vss rhigh w=0.5u l=14u $ about 38 kOhm, vc about 0.17 V under vq, which leaves XPm 0.18 V of drain-source voltage
XRc2 vc vss vss rhigh w=0.5u l=24u $ sets about 4 uA
XCc vc vdd cap_cmim w=16u l=16u $ about 0.4 pF, holds vc against the clamp's and the cascode's kicks

* Clamp X near 1 V, because a source that runs fully out of headroom kicks vb by about 8 mV at a time
* that moves with the code. Its gate sits 0.17 V above vc, so it stays off through the threshold at ss_hot.
XPq vss vq x x sg13_lv_pmos w=10u l=0.13u m=2 $ in a well of its own on X, so no body effect; sinks the whole current with X near 1 V

* output
XRs vdd s vss rppd w=2u l=5u $ about 680 Ohm, 0.14 V, lowers the output's transconductance against its own and the gate's noise
XPm c vb s vdd sg13_lv_pmos w=10u l=0.5u m=6 $ long for output resistance and low flicker noise
XPc x vc c vdd sg13_lv_pmos w=10u l=0.2u m=4 $ cascode, holds the current over X's swing

Cw_s s vss 5f $ wire estimate
Cw_c c vss 5f $ wire estimate
Cw_vb vb vss 2f $ wire estimate
.ends hq_dtc_source

* One bit of the bank, whose bottom plates step to vdd at ref's rise while the bit is clear
.subckt hq_dtc_bit x d rp vdd vss units=1 drive=1
XPi db d vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ static inverter of the code bit
XNi db d vss vss sg13_lv_nmos w=0.2u l=0.13u $ static inverter of the code bit
XPg1 g db vdd vdd sg13_lv_pmos w=0.5u l=0.13u m={drive} $ gate drive grows with the bit's driver
XPg2 g rp vdd vdd sg13_lv_pmos w=0.5u l=0.13u m={drive} $ as XPg1
XNg1 g db ng vss sg13_lv_nmos w=1u l=0.13u m={drive} $ series pair of the NAND
XNg2 ng rp vss vss sg13_lv_nmos w=1u l=0.13u m={drive} $ as XNg1
XPb bot g vdd vdd sg13_lv_pmos w=0.25u l=0.13u m={units} $ one finger a unit, its on-resistance times the unit about 40 ps
XNb bot g vss vss sg13_lv_nmos w=0.15u l=0.13u m={units} $ one finger a unit, returns the plates in the low phase
XCu x bot cap_cmim w=1.24u l=1.24u m={units} $ unit of 2.5 fF, a step of vdd Cu / I near 14.5 ps
Cw_bot bot vss {0.5f + 0.3f*units} $ wire estimate, along the bit's bottom plates
Cw_g g vss {1f + 0.3f*units} $ wire estimate, along the bit's drivers
Cw_db db vss 1f $ wire estimate
Cw_ng ng vss 1f $ wire estimate
.ends hq_dtc_bit

* Threshold of X and the output driver
.subckt hq_dtc_sense x refd vdd vss
XPc1 c1 x vdd vdd sg13_lv_pmos w=8u l=0.13u m=4 $ wide first stage, for low input noise, in fingers of 8 um, because a single 24 um device put the threshold 74 mV lower at ss_hot
XNc1 c1 x vss vss sg13_lv_nmos w=4u l=0.13u m=4 $ as XPc1
XCc1 c1 vss cap_cmim w=4.5u l=4.5u $ about 31 fF, narrows c1's noise band
XPc2 c2 c1 vdd vdd sg13_lv_pmos w=2u l=0.13u $ trips high, so c1 need fall only part way
XNc2 c2 c1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ weak, sets the high trip point
XPc3 c3 c2 vdd vdd sg13_lv_pmos w=4u l=0.13u $ taper
XNc3 c3 c2 vss vss sg13_lv_nmos w=2u l=0.13u $ taper
XPc4 refd c3 vdd vdd sg13_lv_pmos w=8u l=0.13u $ drives the PFD, a kit flop's clock and 10 fF of wire
XNc4 refd c3 vss vss sg13_lv_nmos w=4u l=0.13u $ drives the PFD, a kit flop's clock and 10 fF of wire
Cw_c1 c1 vss 1f $ wire estimate, short
Cw_c2 c2 vss 2f $ wire estimate
Cw_c3 c3 vss 2f $ wire estimate
.ends hq_dtc_sense
