* drv stand-in
.subckt drv in out_en out mmd_tap mon_tap vddd vssd
.model drv_in adc_bridge(in_low=0.45 in_high=0.55 rise_delay=1p fall_delay=1p)
.model drv_out dac_bridge(out_low=0 out_high=1.2 t_rise=50p t_fall=50p)
.model drv_buf d_buffer(rise_delay=60p fall_delay=60p)
.model drv_and d_and(rise_delay=60p fall_delay=60p)
cin in vssd 2f
ain [in out_en] [din den] drv_in
abuf din dtap drv_buf
agate [din den] dout drv_and
aout [dtap dtap dout] [mmd_tap mon_tap out] drv_out
.ends drv
