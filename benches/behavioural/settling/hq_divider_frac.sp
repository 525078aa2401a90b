* Fitted behavioural divider of the fractional-N mode
.subckt hq_divider clk s0 s1 s2 fb vdd vss

* modulus taken from s0 to s2 at fb's fall, for the next fb period, fb rising divider_delay after the clock edge
* The counter is hq_divider_frac.v in Icarus, whose d_cosim model (hq_divider_frac_logic) the deck defines with
* the path of its compiled file.
Ain [clk s0 s1 s2] [dclk ds0 ds1 ds2] hq_divider_in
Acount [dclk ds0 ds1 ds2] [dfb] hq_divider_frac_logic
Adelay dfb dfb_late hq_divider_delay
Aout [dfb_late] [fb] hq_divider_out
.model hq_divider_in adc_bridge(in_low={0.45 * vdd} in_high={0.55 * vdd} rise_delay=1e-15 fall_delay=1e-15)
.model hq_divider_delay d_buffer(rise_delay={divider_delay} fall_delay={divider_delay})
.model hq_divider_out dac_bridge(out_low=0 out_high={vdd} t_rise={divider_edge} t_fall={divider_edge})

* program inputs, loaded as the counter's
Cs0 s0 vss 2f
Cs1 s1 vss 2f
Cs2 s2 vss 2f
.ends hq_divider
