* pfd stand-in
.subckt pfd ref fb up upb dn dnb vddd vssd
.model pfd_in adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model pfd_out dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.model pfd_ff d_dff(clk_delay=40p set_delay=40p reset_delay=40p rise_delay=1p fall_delay=1p)
.model pfd_and d_and(rise_delay=160p fall_delay=20p)
.model pfd_one d_pullup(load=0)
.model pfd_zero d_pulldown(load=0)
aone one pfd_one
azero zero pfd_zero
ain [ref fb] [dref dfb] pfd_in
aup one dref zero rst dup dupb pfd_ff
adn one dfb zero rst ddn ddnb pfd_ff
arst [dup ddn] rst pfd_and
aout [dup dupb ddn ddnb] [up upb dn dnb] pfd_out
.ends pfd
