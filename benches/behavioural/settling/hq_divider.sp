* Fitted behavioural divider
.subckt hq_divider clk s0 s1 s2 fb vdd vss

* divide by divider_ratio, fb rising divider_delay after the clock edge that ends the count
Ain [clk] [dclk] hq_divider_in
Acount dclk dfb hq_divider_count
Aout [dfb] [fb] hq_divider_out
.model hq_divider_in adc_bridge(in_low={0.45 * vdd} in_high={0.55 * vdd} rise_delay=1e-15 fall_delay=1e-15)
.model hq_divider_count d_fdiv(div_factor={divider_ratio} high_cycles={floor(divider_ratio / 2)}
+ rise_delay={divider_delay} fall_delay={divider_delay})
.model hq_divider_out dac_bridge(out_low=0 out_high={vdd} t_rise={divider_edge} t_fall={divider_edge})

* program inputs, loaded as the counter's
Cs0 s0 vss 2f
Cs1 s1 vss 2f
Cs2 s2 vss 2f
.ends hq_divider
