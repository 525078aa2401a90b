* Behavioural differential-to-single-ended converter
.subckt hq_dts inp inn pbias out vdd vss
Bout out vss V = V(vdd) * 0.5 * (1 + tanh(40 * V(inp, inn)))
.ends hq_dts
