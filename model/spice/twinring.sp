* twinring stand-in
* Period is a fixed delay plus one unit step per band plus the analog cell's share, as the bench fits it.
.subckt twinring vctrl fine_on0 fine_on1 fine_on2
+ coarse_on0 coarse_on1 coarse_on2 coarse_on3 coarse_on4 coarse_on5 coarse_on6
+ ring_en vhdr out vdda vssa
.param t_fix=0.55n t_unit=0.042n t_analog=0.17n v_half=0.575 v_slope=0.09
bband band 0 v = (v(fine_on0) > 0.6) + (v(fine_on1) > 0.6) + (v(fine_on2) > 0.6)
+ + 4*((v(coarse_on0) > 0.6) + (v(coarse_on1) > 0.6) + (v(coarse_on2) > 0.6) + (v(coarse_on3) > 0.6)
+ + (v(coarse_on4) > 0.6) + (v(coarse_on5) > 0.6) + (v(coarse_on6) > 0.6))
bperiod period 0 v = t_fix + t_unit*v(band) + t_analog*(0.5 + 0.5*tanh((v(vctrl) - v_half)/v_slope))

* phase in cycles, integrated on a 1 F capacitor
bphase 0 phase i = (v(ring_en) > 0.6)/v(period)
cphase phase 0 1
rphase phase 0 1e15
bout out vssa v = v(vdda)*(0.5 + 0.5*tanh(8*sin(6.2831853*v(phase))))
.ends twinring
