* Behavioural charge pump
.subckt hq_cp up dn pump_en vc pbias vdd vss
XMsense sense pbias vdd vdd sg13_lv_pmos w=2u l=0.5u m=3
Vsense sense fixed 0
Vfixed fixed vss 0.6
Bpump vss vc I = i(Vsense) * 0.5 * (1 + tanh(40 * (V(pump_en) - 0.6)))
+ * 0.5 * (tanh(40 * (V(up) - 0.6)) - tanh(40 * (V(dn) - 0.6)))
.ends hq_cp
