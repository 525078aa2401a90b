* Behavioural V-I converter
.subckt hq_vi vc band0 band1 band2 bias_en pbias vmid vlo vhi bias_dly lpa lpb vdd vss
.param r0=3.4k ru=0.4k i_floor=4u
Bcode code vss V = (V(band2) > 0.6 ? 4 : 0) + (V(band1) > 0.6 ? 2 : 0) + (V(band0) > 0.6 ? 1 : 0)
Bix pbias vss I = V(vc) / (r0 + (7 - V(code)) * ru) + i_floor
XMmaster pbias pbias vdd vdd sg13_lv_pmos w=2u l=0.5u m=32
Blp lpa lpb I = V(lpa, lpb) / (r0 + (7 - V(code)) * ru)
Emid vmid vss vdd vss 0.5
Elo vlo vss vdd vss 0.2917
Ehi vhi vss vdd vss 0.7083
Edly bias_dly vss bias_en vss 1
.ends hq_vi
