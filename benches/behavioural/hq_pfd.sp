* Behavioural phase-frequency detector
.subckt hq_pfd ref fb en up dn vdd vss
Ain [ref fb en] [dref dfb den] hq_pfd_adc
Aenb den denb hq_pfd_inv
Ahigh high hq_pfd_high
Alow low hq_pfd_low
Aup high dref low reset dup dupb hq_pfd_dff
Adn high dfb low reset ddn ddnb hq_pfd_dff
Aboth [dup ddn] both hq_pfd_and
Areset [both denb] reset hq_pfd_or
Aout [dup ddn] [up dn] hq_pfd_dac
.model hq_pfd_adc adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
.model hq_pfd_high d_pullup
.model hq_pfd_low d_pulldown
.model hq_pfd_dff d_dff(clk_delay=50p set_delay=50p reset_delay=50p rise_delay=10p fall_delay=10p)
.model hq_pfd_and d_and(rise_delay=200p fall_delay=50p)
.model hq_pfd_inv d_inverter(rise_delay=10p fall_delay=10p)
.model hq_pfd_or d_or(rise_delay=10p fall_delay=10p)
.model hq_pfd_dac dac_bridge(out_low=0 out_high=1.2 t_rise=50p t_fall=50p)
.ends hq_pfd
