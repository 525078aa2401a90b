* Program and swallow counter
.subckt hq_counter pclk s0 s1 s2 mc fb vdd vss

* local clock
XPck ckb pclk vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ drives six pass gates and six feedback gates
XNck ckb pclk vss vss sg13_lv_nmos w=0.8u l=0.13u $ drives six pass gates and six feedback gates

* two-bit Johnson counter, states (b, a) = 00, 01, 11, 10, and fb = a
Xa fb na ma nb pclk ckb vdd vss hq_counter_flop
Xb nb b mb na pclk ckb vdd vss hq_counter_flop

* swallow count, loaded while pclk is high in the last state
* The load gate reads the master nodes, which already hold the next state when pclk rises, so it
* cannot glitch open at the end of the last state. Closing on pclk falling gives mc a full ring
* period to settle before the prescaler samples it, so a change of s never splits one fb period.
XPg1 ng1 ckb vdd vdd sg13_lv_pmos w=0.9u l=0.13u $ three in series
XPg2 ng2 ma ng1 vdd sg13_lv_pmos w=0.9u l=0.13u $ three in series
XPg3 load mb ng2 vdd sg13_lv_pmos w=0.9u l=0.13u $ three in series
XNg1 load ckb vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum drive, the gate net is local
XNg2 load ma vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum drive, the gate net is local
XNg3 load mb vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum drive, the gate net is local
XPgb loadb load vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ drives three latch gates
XNgb loadb load vss vss sg13_lv_nmos w=0.3u l=0.13u $ drives three latch gates
Xl0 s0 load loadb sb0 vdd vss hq_counter_latch
Xl1 s1 load loadb sb1 vdd vss hq_counter_latch
Xl2 s2 load loadb sb2 vdd vss hq_counter_latch

* modulus control, high in the first S of the four states (S = 5 to 7 act as 4)
* The gate decodes the next state and a flop registers it, so mc settles one flop delay after pclk.
XNm1 mcn sb2 nm1 vss sg13_lv_nmos w=0.8u l=0.13u $ stack of up to four, settles within one pclk cycle
XNm2 nm1 fb nm2 vss sg13_lv_nmos w=0.8u l=0.13u $ stack of up to four, settles within one pclk cycle
XNm3 nm1 sb1 nm3 vss sg13_lv_nmos w=0.8u l=0.13u $ stack of up to four, settles within one pclk cycle
XNm4 nm3 sb0 nm2 vss sg13_lv_nmos w=0.8u l=0.13u $ stack of up to four, settles within one pclk cycle
XNm5 nm3 nb nm2 vss sg13_lv_nmos w=0.8u l=0.13u $ stack of up to four, settles within one pclk cycle
XNm6 nm2 sb1 vss vss sg13_lv_nmos w=0.8u l=0.13u $ stack of up to four, settles within one pclk cycle
XNm7 nm2 sb0 vss vss sg13_lv_nmos w=0.8u l=0.13u $ stack of up to four, settles within one pclk cycle
XNm8 nm2 b vss vss sg13_lv_nmos w=0.8u l=0.13u $ stack of up to four, settles within one pclk cycle
XPm1 mcn sb2 vdd vdd sg13_lv_pmos w=1u l=0.13u $ stack of up to three, settles within one pclk cycle
XPm2 mcn fb pm1 vdd sg13_lv_pmos w=1u l=0.13u $ stack of up to three, settles within one pclk cycle
XPm3 pm1 sb1 vdd vdd sg13_lv_pmos w=1u l=0.13u $ stack of up to three, settles within one pclk cycle
XPm4 pm1 sb0 pm2 vdd sg13_lv_pmos w=1u l=0.13u $ stack of up to three, settles within one pclk cycle
XPm5 pm2 nb vdd vdd sg13_lv_pmos w=1u l=0.13u $ stack of up to three, settles within one pclk cycle
XPm6 mcn sb1 pm3 vdd sg13_lv_pmos w=1u l=0.13u $ stack of up to three, settles within one pclk cycle
XPm7 pm3 sb0 pm4 vdd sg13_lv_pmos w=1u l=0.13u $ stack of up to three, settles within one pclk cycle
XPm8 pm4 b vdd vdd sg13_lv_pmos w=1u l=0.13u $ stack of up to three, settles within one pclk cycle
Xm mc mcb mm mcn pclk ckb vdd vss hq_counter_flop

* wire estimates
Cw_ckb ckb vss 2f $ wire estimate
Cw_nb nb vss 2f $ wire estimate
Cw_na na vss 2f $ wire estimate
Cw_b b vss 2f $ wire estimate
Cw_ng1 ng1 vss 2f $ wire estimate
Cw_ng2 ng2 vss 2f $ wire estimate
Cw_ma ma vss 2f $ wire estimate
Cw_mb mb vss 2f $ wire estimate
Cw_load load vss 2f $ wire estimate
Cw_loadb loadb vss 2f $ wire estimate
Cw_sb0 sb0 vss 2f $ wire estimate
Cw_sb1 sb1 vss 2f $ wire estimate
Cw_sb2 sb2 vss 2f $ wire estimate
Cw_nm1 nm1 vss 2f $ wire estimate
Cw_nm2 nm2 vss 2f $ wire estimate
Cw_nm3 nm3 vss 2f $ wire estimate
Cw_pm1 pm1 vss 2f $ wire estimate
Cw_mcn mcn vss 2f $ wire estimate
Cw_mcb mcb vss 2f $ wire estimate
Cw_mm mm vss 2f $ wire estimate
Cw_pm2 pm2 vss 2f $ wire estimate
Cw_pm3 pm3 vss 2f $ wire estimate
Cw_pm4 pm4 vss 2f $ wire estimate
.ends hq_counter

* Static master-slave flop, rising edge
.subckt hq_counter_flop q qb m1 d ck ckb vdd vss

* master, open while ck is low
XPt1 d ck m1 vdd sg13_lv_pmos w=0.4u l=0.13u $ pass gate
XNt1 d ckb m1 vss sg13_lv_nmos w=0.3u l=0.13u $ pass gate
XPi1 m2 m1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ drives the slave pass gate
XNi1 m2 m1 vss vss sg13_lv_nmos w=0.4u l=0.13u $ drives the slave pass gate
XPf1 pf1 m2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ feedback, minimum size
XPf2 m1 ckb pf1 vdd sg13_lv_pmos w=0.15u l=0.13u $ feedback, minimum size
XNf1 m1 ck nf1 vss sg13_lv_nmos w=0.15u l=0.13u $ feedback, minimum size
XNf2 nf1 m2 vss vss sg13_lv_nmos w=0.15u l=0.13u $ feedback, minimum size

* slave, open while ck is high
XPt2 m2 ckb s1 vdd sg13_lv_pmos w=0.4u l=0.13u $ pass gate
XNt2 m2 ck s1 vss sg13_lv_nmos w=0.3u l=0.13u $ pass gate
XPi2 q s1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ drives the decode and fb with 10 fF of wire
XNi2 q s1 vss vss sg13_lv_nmos w=0.8u l=0.13u $ drives the decode and fb with 10 fF of wire
XPf3 pf3 q vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ feedback, minimum size
XPf4 s1 ck pf3 vdd sg13_lv_pmos w=0.15u l=0.13u $ feedback, minimum size
XNf3 s1 ckb nf3 vss sg13_lv_nmos w=0.15u l=0.13u $ feedback, minimum size
XNf4 nf3 q vss vss sg13_lv_nmos w=0.15u l=0.13u $ feedback, minimum size

* inverted output
XPo qb q vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ drives two decode gates and the other flop
XNo qb q vss vss sg13_lv_nmos w=0.5u l=0.13u $ drives two decode gates and the other flop

* wire estimates
Cw_m2 m2 vss 2f $ wire estimate
Cw_s1 s1 vss 2f $ wire estimate
Cw_pf1 pf1 vss 2f $ wire estimate
Cw_nf1 nf1 vss 2f $ wire estimate
Cw_pf3 pf3 vss 2f $ wire estimate
Cw_nf3 nf3 vss 2f $ wire estimate
.ends hq_counter_flop

* Static latch, open while g is high
.subckt hq_counter_latch d g gb qb vdd vss

* input pass gate
XPt d gb l vdd sg13_lv_pmos w=0.3u l=0.13u $ pass gate, the input is a static logic level
XNt d g l vss sg13_lv_nmos w=0.3u l=0.13u $ pass gate, the input is a static logic level

* storage loop
XPi qb l vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ drives two decode gates
XNi qb l vss vss sg13_lv_nmos w=0.4u l=0.13u $ drives two decode gates
XPf1 pf qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ feedback, minimum size
XPf2 l g pf vdd sg13_lv_pmos w=0.15u l=0.13u $ feedback, minimum size
XNf1 l gb nf vss sg13_lv_nmos w=0.15u l=0.13u $ feedback, minimum size
XNf2 nf qb vss vss sg13_lv_nmos w=0.15u l=0.13u $ feedback, minimum size

* wire estimates
Cw_l l vss 2f $ wire estimate
Cw_pf pf vss 2f $ wire estimate
Cw_nf nf vss 2f $ wire estimate
.ends hq_counter_latch
