* dtc_spread: delay of a chain of kit inverters, for the corner spread of the behavioural DTC's step
.include corner.spice
.include cells.spice

.param stages=16 edge=100p
.include params.spice

.csparam supply={vdd}

Vdd vdd 0 {vdd}

* reference edge from a source with real edges, through a kit buffer
Vin in_src 0 PULSE(0 {vdd} 2n {edge} {edge} {10n-edge} 20n)
Xin n0 in_src vdd 0 sg13g2_buf_2

* sixteen inverters, each loaded by the next and by 2 fF of local wire
X1 n1 n0 vdd 0 sg13g2_inv_1
X2 n2 n1 vdd 0 sg13g2_inv_1
X3 n3 n2 vdd 0 sg13g2_inv_1
X4 n4 n3 vdd 0 sg13g2_inv_1
X5 n5 n4 vdd 0 sg13g2_inv_1
X6 n6 n5 vdd 0 sg13g2_inv_1
X7 n7 n6 vdd 0 sg13g2_inv_1
X8 n8 n7 vdd 0 sg13g2_inv_1
X9 n9 n8 vdd 0 sg13g2_inv_1
X10 n10 n9 vdd 0 sg13g2_inv_1
X11 n11 n10 vdd 0 sg13g2_inv_1
X12 n12 n11 vdd 0 sg13g2_inv_1
X13 n13 n12 vdd 0 sg13g2_inv_1
X14 n14 n13 vdd 0 sg13g2_inv_1
X15 n15 n14 vdd 0 sg13g2_inv_1
X16 n16 n15 vdd 0 sg13g2_inv_1
X17 n17 n16 vdd 0 sg13g2_inv_1
C1 n1 0 2f
C2 n2 0 2f
C3 n3 0 2f
C4 n4 0 2f
C5 n5 0 2f
C6 n6 0 2f
C7 n7 0 2f
C8 n8 0 2f
C9 n9 0 2f
C10 n10 0 2f
C11 n11 0 2f
C12 n12 0 2f
C13 n13 0 2f
C14 n14 0 2f
C15 n15 0 2f
C16 n16 0 2f
C17 n17 0 2f

.control
set num_threads=1
tran 1p 40n
let half = supply / 2
meas tran rising trig v(n0) val=$&half rise=2 targ v(n16) val=$&half rise=2
meas tran falling trig v(n0) val=$&half fall=2 targ v(n16) val=$&half fall=2
echo chain rising=$&rising falling=$&falling
.endc
.end
