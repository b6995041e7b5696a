* vwin stand-in
.subckt vwin vctrl vtl vth ref vc_high vc_low vdda vssa
bhigh vc_high vssa v = v(vdda)*(v(vctrl) > v(vth))
blow vc_low vssa v = v(vdda)*(v(vctrl) < v(vtl))
.ends vwin
