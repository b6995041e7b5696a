* mmd stand-in, fixed at N = 20
.subckt mmd in n_sel0 n_sel1 n_sel2 n_sel3 mmd_rst fb vddd vssd
.model mmd_in adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model mmd_out dac_bridge(out_low=0 out_high=1.2 t_rise=40p t_fall=40p)
.model mmd_gate d_and(rise_delay=1p fall_delay=1p)
.model mmd_inv d_inverter(rise_delay=1p fall_delay=1p)
.model mmd_div d_fdiv(div_factor=20 high_cycles=10 i_count=0 rise_delay=150p fall_delay=150p)
ain [in mmd_rst] [din drst] mmd_in
ainv drst drun mmd_inv
agate [din drun] dclk mmd_gate
adiv dclk dfb mmd_div
aout [dfb] [fb] mmd_out
.ends mmd
