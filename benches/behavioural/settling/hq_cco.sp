* Fitted behavioural ring
.subckt hq_cco pbias p1 n1 p2 n2 p3 n3 p4 n4 vr vdd vss

* gate load on pbias
* The ring's own source, with its drain held at the ring supply that the converter's deck saw at the preset,
* so pbias sees the same gate load and the converter holds its master at the same drain voltage.
XMsrc vr pbias vdd vdd sg13_lv_pmos w={ring_source_w} l={ring_source_l} m={ring_source_m} $ sizes read from the ring source of hq_cco
Vload vr vss {ring_vr}

* frequency from the source gate drive
* ring_f0 to ring_f2 (MHz) are the quadratic of frequency against vdd - pbias about ring_drive, fitted per corner.
Bfrequency frequency vss V = ring_f0 + ring_f1 * (V(vdd, pbias) - ring_drive) + ring_f2 * (V(vdd, pbias) - ring_drive)**2

* phase in cycles
* The source is held off at the operating point so the node has a DC solution.
Bphase vss phase I = (time > 0 ? 1e6 : 0) * V(frequency)
Cphase phase vss 1
Rphase phase vss 1e12

* stage outputs, 45 degrees apart
Bp1 p1 vss V = ring_swing / 2 * (1 + tanh(4 * sin(6.283185307 * V(phase))))
Bn1 n1 vss V = ring_swing / 2 * (1 - tanh(4 * sin(6.283185307 * V(phase))))
Bp2 p2 vss V = ring_swing / 2 * (1 + tanh(4 * sin(6.283185307 * (V(phase) - 0.625))))
Bn2 n2 vss V = ring_swing / 2 * (1 - tanh(4 * sin(6.283185307 * (V(phase) - 0.625))))
Bp3 p3 vss V = ring_swing / 2 * (1 + tanh(4 * sin(6.283185307 * (V(phase) - 0.25))))
Bn3 n3 vss V = ring_swing / 2 * (1 - tanh(4 * sin(6.283185307 * (V(phase) - 0.25))))
Bp4 p4 vss V = ring_swing / 2 * (1 + tanh(4 * sin(6.283185307 * (V(phase) - 0.875))))
Bn4 n4 vss V = ring_swing / 2 * (1 - tanh(4 * sin(6.283185307 * (V(phase) - 0.875))))
.ends hq_cco
