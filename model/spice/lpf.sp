* lpf stand-in
.subckt lpf vctrl vc1 preset preset_sel0 preset_sel1 vlo vmid vhi vdda vssa
.model lpf_switch sw(vt=0.5 vh=0.05 ron=1k roff=1e12)

* R, C1 and C2 at the macro's values
r1 vctrl vc1 15k
c1 vc1 vssa 40p
c2 vctrl vssa 1.2p

* decode preset_sel as the macro does (00 vlo, 10 vhi, 01 and 11 vmid)
blo lo vssa v = (v(preset) > 0.6)*(v(preset_sel0) < 0.6)*(v(preset_sel1) < 0.6)
bhi hi vssa v = (v(preset) > 0.6)*(v(preset_sel0) < 0.6)*(v(preset_sel1) > 0.6)
bmid mid vssa v = (v(preset) > 0.6)*(v(preset_sel0) > 0.6)

* tap switches onto C1
slo vc1 vlo lo vssa lpf_switch
shi vc1 vhi hi vssa lpf_switch
smid vc1 vmid mid vssa lpf_switch
.ends lpf
