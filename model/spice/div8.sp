* div8 stand-in
.subckt div8 in ph0 ph1 ph2 ph3 div8 vddd vssd
.model div8_in adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model div8_out dac_bridge(out_low=0 out_high=1.2 t_rise=40p t_fall=40p)
.model div8_div d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=100p fall_delay=100p)
ain [in] [din] div8_in
adiv din dq div8_div
aout [dq dq dq dq dq] [div8 ph0 ph1 ph2 ph3] div8_out
.ends div8
