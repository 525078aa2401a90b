* Behavioural counter, divide by five (N = 10 with the prescaler)
.subckt hq_counter pclk s0 s1 s2 mc fb vdd vss
Ain [pclk] [dclk] hq_counter_adc
Adiv dclk dout hq_counter_div
Aout [dout] [fb] hq_counter_dac
Rmc mc vss 1meg
.model hq_counter_adc adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
.model hq_counter_div d_fdiv(div_factor=5 high_cycles=2 rise_delay=50p fall_delay=50p)
.model hq_counter_dac dac_bridge(out_low=0 out_high=1.2 t_rise=50p t_fall=50p)
.ends hq_counter
