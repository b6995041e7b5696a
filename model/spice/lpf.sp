* lpf stand-in
.subckt lpf vctrl preset preset_sel0 preset_sel1 vlo vmid vhi vdda vssa
.model lpf_switch sw(vt=0.6 vh=0.05 ron=2k roff=1e12)
r1 vctrl n1 30k
c1 n1 vssa 20p
c2 vctrl vssa 0.6p
spre vctrl vmid preset vssa lpf_switch
.ends lpf
