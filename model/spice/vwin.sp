* vwin stand-in
.subckt vwin vc1 vtl vth ref vc_high vc_low vdda vssa
bhigh vc_high vssa v = v(vdda)*(v(vc1) > v(vth))
blow vc_low vssa v = v(vdda)*(v(vc1) < v(vtl))
.ends vwin
