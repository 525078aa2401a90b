* Behavioural output gate
.subckt hq_gate clk d clr_b en_out out vdd vss
Bout out vss V = V(clk) * (V(d) > 0.6 ? 1 : 0) * (V(clr_b) > 0.6 ? 1 : 0)
Een en_out vss d vss 1
.ends hq_gate
