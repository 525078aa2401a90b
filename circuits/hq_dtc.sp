* Digital-to-time converter
.subckt hq_dtc ref d0 d1 d2 d3 d4 d5 d6 d7 refd vdd vss
* X charges through a resistor from vdd, so the time to the sense threshold is R C ln(vdd / (vdd - V_th)).
* Every part of C is a sum of identical units and the charging current depends on V_X alone, so the delay
* is linear in the code. While ref is low X is held at vss and every unit's bottom plate is grounded,
* so each cycle starts from the same charge whatever the code was before.

* reference buffer
XPr1 rb1 ref vdd vdd sg13_lv_pmos w=1u l=0.13u $ small input load on the reference line
XNr1 rb1 ref vss vss sg13_lv_nmos w=0.5u l=0.13u $ small input load on the reference line
XPr2 rp rb1 vdd vdd sg13_lv_pmos w=4u l=0.13u $ drives the eight bank gates and the ramp chain
XNr2 rp rb1 vss vss sg13_lv_nmos w=2u l=0.13u $ drives the eight bank gates and the ramp chain

* ramp start, three stages behind rp so that every off unit floats before X leaves vss
XPr3 rs1 rp vdd vdd sg13_lv_pmos w=1u l=0.13u $ delay stage
XNr3 rs1 rp vss vss sg13_lv_nmos w=0.5u l=0.13u $ delay stage
XPr4 rs2 rs1 vdd vdd sg13_lv_pmos w=2u l=0.13u $ delay stage, taper
XNr4 rs2 rs1 vss vss sg13_lv_nmos w=1u l=0.13u $ delay stage, taper
XPr5 refb rs2 vdd vdd sg13_lv_pmos w=4u l=0.13u $ drives the charge switch and the reset
XNr5 refb rs2 vss vss sg13_lv_nmos w=2u l=0.13u $ drives the charge switch and the reset

* charge path and reset
Xcharge refb x vdd vss hq_dtc_charge
XNrst x refb vss vss sg13_lv_nmos w=2u l=0.13u $ discharges 2 pF well within the low phase

* bank, bit i switches 2^i units of about 7.6 fF, its gate drive scaled with its load above 16 units
Xb0 x d0 rp b0 vdd vss hq_dtc_bit units=1 drive=1
Xb1 x d1 rp b1 vdd vss hq_dtc_bit units=2 drive=1
Xb2 x d2 rp b2 vdd vss hq_dtc_bit units=4 drive=1
Xb3 x d3 rp b3 vdd vss hq_dtc_bit units=8 drive=1
Xb4 x d4 rp b4 vdd vss hq_dtc_bit units=16 drive=1
Xb5 x d5 rp b5 vdd vss hq_dtc_bit units=32 drive=2
Xb6 x d6 rp b6 vdd vss hq_dtc_bit units=64 drive=4
Xb7 x d7 rp b7 vdd vss hq_dtc_bit units=128 drive=8

* sense
Xsense x refd vdd vss hq_dtc_sense

* wire estimates
Cw_x x vss 10f $ wire estimate, the bank's top plates
Cw_rb1 rb1 vss 2f $ wire estimate
Cw_rp rp vss 10f $ wire estimate, to the eight bank gates
Cw_rs1 rs1 vss 2f $ wire estimate
Cw_rs2 rs2 vss 2f $ wire estimate
Cw_refb refb vss 2f $ wire estimate
.ends hq_dtc

* Charge path, on while refb is low
.subckt hq_dtc_charge refb x vdd vss
XPsw s refb vdd vdd sg13_lv_pmos w=4u l=0.13u $ wide, so its on-resistance is a small part of R
XRc s x vss rppd w=2u l=17u $ about 2.2 kOhm, with the switch and the unit sets the step
Cw_s s vss 2f $ wire estimate
.ends hq_dtc_charge

* One bit of the bank: its units, each grounded while ref is low or while the bit is set
.subckt hq_dtc_bit x d rp g vdd vss units=1 drive=1
XPi db d vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ static inverter of the code bit
XNi db d vss vss sg13_lv_nmos w=0.2u l=0.13u $ static inverter of the code bit
XPg1 g db vdd vdd sg13_lv_pmos w=0.5u l=0.13u m={drive} $ gate drive grows with the bit's load
XPg2 g rp vdd vdd sg13_lv_pmos w=0.5u l=0.13u m={drive} $ as XPg1
XNg1 g db ng vss sg13_lv_nmos w=1u l=0.13u m={drive} $ series pair, turns the bit's units off before the ramp
XNg2 ng rp vss vss sg13_lv_nmos w=1u l=0.13u m={drive} $ as XNg1
XCu x bot cap_cmim w=2.2u l=2.2u m={units} $ unit of about 7.6 fF, a step near 14.5 ps with the charge resistor
XNu bot g vss vss sg13_lv_nmos w=0.6u l=0.13u m={units} $ on-resistance times the unit well under the step
Cw_g g vss {1f + 0.5f*units} $ wire estimate, along the bit's switches
Cw_db db vss 1f $ wire estimate
Cw_ng ng vss 1f $ wire estimate
.ends hq_dtc_bit

* Threshold of X and the output driver
.subckt hq_dtc_sense x refd vdd vss
XPc1 c1 x vdd vdd sg13_lv_pmos w=8u l=0.13u $ wide first stage, for low input noise and a short lag behind the slow ramp
XNc1 c1 x vss vss sg13_lv_nmos w=4u l=0.13u $ as XPc1
XPc2 c2 c1 vdd vdd sg13_lv_pmos w=2u l=0.13u $ trips high, so c1 need fall only part way, which cuts the delay's spread with the ramp's slope
XNc2 c2 c1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ weak, sets the high trip point
XPc3 c3 c2 vdd vdd sg13_lv_pmos w=4u l=0.13u $ taper
XNc3 c3 c2 vss vss sg13_lv_nmos w=2u l=0.13u $ taper
XPc4 refd c3 vdd vdd sg13_lv_pmos w=8u l=0.13u $ drives the PFD, a kit flop's clock and 10 fF of wire
XNc4 refd c3 vss vss sg13_lv_nmos w=4u l=0.13u $ drives the PFD, a kit flop's clock and 10 fF of wire
Cw_c1 c1 vss 1f $ wire estimate, short
Cw_c2 c2 vss 2f $ wire estimate
Cw_c3 c3 vss 2f $ wire estimate
.ends hq_dtc_sense
