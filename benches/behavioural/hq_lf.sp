* Behavioural loop filter
.subckt hq_lf vc vint vc_force0 vc_force1 vmid vlo vhi bias_dly vdd vss
Cripple vc vss 0.667p
Cmain vint vss 20p
Bforce vint vss I = 1m * ((V(vc_force1) < 0.6 && V(vc_force0) > 0.6) ? V(vint, vmid) : 0)
+ + 1m * ((V(vc_force1) > 0.6 && V(vc_force0) < 0.6) ? V(vint, vlo) : 0)
+ + 1m * ((V(vc_force1) > 0.6 && V(vc_force0) > 0.6) ? V(vint, vhi) : 0)
.ends hq_lf
