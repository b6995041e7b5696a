* Phase window

* Two-tap RC delay line, taps rising one and two windows after in rises
* The input flop holds each edge until tap2 clears it. The 2 ns fb pulse alone
* shrank to 1.1 ns through the first window at ss_hot and never reached tap2.
.subckt phwin_line in tap1 tap2 vddd vssd
xhold held in vddd clear vddd vssd sg13g2_dfrbpq_1
xclear clear tap2 vddd vssd sg13g2_inv_1

* first window, one stage
* Drivers are 3u/1.5u so that their Ron stays a small part of each rppd, which
* keeps the spread of the taps near that of rppd and cap_cmim alone.
XP1 n1 held vddd vddd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XN1 n1 held vssd vssd sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* 52u of rppd (27 kohm) into 40 fF puts err1 near 0.95 ns of phase error at tt, which leaves
* room for the 1.23 times longer RC at ss_hot with the final detector
XR1 n1 c1 vssd rppd w=0.5u l=52u b=0
* 5.2u square, bottom plate on vssd, far above the next inverter's gate
XC1 c1 vssd cap_cmim w=5.2u l=5.2u
XP2 tap1 c1 vddd vddd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XN2 tap1 c1 vssd vssd sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* second window, one stage and a plain inverter for the polarity
* 37.5u (19.5 kohm) adds the second nanosecond
XR2 tap1 c2 vssd rppd w=0.5u l=37.5u b=0
XC2 c2 vssd cap_cmim w=5.2u l=5.2u
XP3 n3 c2 vddd vddd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XN3 n3 c2 vssd vssd sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP4 tap2 n3 vddd vddd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XN4 tap2 n3 vssd vssd sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* est. wire
Cw1 tap1 vssd 2f
* est. wire
Cw2 tap2 vssd 2f
.ends phwin_line

.subckt phwin ref fb up dn err1 err2 vddd vssd
* delayed ref samples up, delayed fb samples dn
xlref ref ref1 ref2 vddd vssd phwin_line
xlfb fb fb1 fb2 vddd vssd phwin_line

* sample the detector outputs
xsu1 up1 ref1 up vddd vddd vssd sg13g2_dfrbpq_1
xsu2 up2 ref2 up vddd vddd vssd sg13g2_dfrbpq_1
xsd1 dn1 fb1 dn vddd vddd vssd sg13g2_dfrbpq_1
xsd2 dn2 fb2 dn vddd vddd vssd sg13g2_dfrbpq_1

* either direction raises the flag
xor1 err1 up1 dn1 vddd vssd sg13g2_or2_1
xor2 err2 up2 dn2 vddd vssd sg13g2_or2_1

* est. wire, up and dn run to both of their flops
Cwup up vssd 2f
* est. wire
Cwdn dn vssd 2f
.ends phwin
