* Behavioural current-controlled ring
.subckt hq_cco pbias p1 n1 p2 n2 p3 n3 p4 n4 vr vdd vss
.param f_zero=150meg k_cco=2.92meg swing=0.8
XMsense sense pbias vdd vdd sg13_lv_pmos w=2u l=0.5u m=32
Vsense sense vr 0
Vfixed vr vss 0.6
* phase in cycles; the source is held off at the operating point so the node has a DC solution
Bphase vss phase I = (time > 0 ? 1 : 0) * (f_zero + k_cco * 1e6 * i(Vsense))
Cphase phase vss 1
Rphase phase vss 1e12
Bp1 p1 vss V = swing / 2 * (1 + tanh(8 * sin(6.283185307 * V(phase))))
Bn1 n1 vss V = swing / 2 * (1 - tanh(8 * sin(6.283185307 * V(phase))))
Bp2 p2 vss V = swing / 2 * (1 + tanh(8 * sin(6.283185307 * (V(phase) - 0.625))))
Bn2 n2 vss V = swing / 2 * (1 - tanh(8 * sin(6.283185307 * (V(phase) - 0.625))))
Bp3 p3 vss V = swing / 2 * (1 + tanh(8 * sin(6.283185307 * (V(phase) - 0.25))))
Bn3 n3 vss V = swing / 2 * (1 - tanh(8 * sin(6.283185307 * (V(phase) - 0.25))))
Bp4 p4 vss V = swing / 2 * (1 + tanh(8 * sin(6.283185307 * (V(phase) - 0.875))))
Bn4 n4 vss V = swing / 2 * (1 - tanh(8 * sin(6.283185307 * (V(phase) - 0.875))))
.ends hq_cco
