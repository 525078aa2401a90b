* Behavioural prescaler, divide by two
.subckt hq_prescaler clk mc out vdd vss
Ain [clk] [dclk] hq_prescaler_adc
Adiv dclk dout hq_prescaler_div
Aout [dout] [out] hq_prescaler_dac
.model hq_prescaler_adc adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
.model hq_prescaler_div d_fdiv(div_factor=2 high_cycles=1 rise_delay=50p fall_delay=50p)
.model hq_prescaler_dac dac_bridge(out_low=0 out_high=1.2 t_rise=50p t_fall=50p)
.ends hq_prescaler
