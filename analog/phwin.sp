* Phase window

* Two-tap RC delay line, taps rising one and two windows after in rises
* Every RC node is driven through its rppd by an inverter sized well below the resistor,
* so the corner spread of the taps stays close to that of rppd and cap_cmim alone.
.subckt phwin_line in tap1 tap2 vddd vssd
* small input, to load ref and fb little
XP0 n0 in vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XN0 n0 in vssd vssd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* drive the first resistor, Ron under a tenth of it
XP1 n1 n0 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN1 n1 n0 vssd vssd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* first window, two stages
XR1 n1 c1 vssd rppd w=0.5u l=34u b=0
XC1 c1 vssd cap_cmim w=5.2u l=5.2u
XP2 n2 c1 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN2 n2 c1 vssd vssd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR2 n2 c2 vssd rppd w=0.5u l=34u b=0
XC2 c2 vssd cap_cmim w=5.2u l=5.2u
XP3 tap1 c2 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN3 tap1 c2 vssd vssd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* second window, two more stages
XR3 tap1 c3 vssd rppd w=0.5u l=20u b=0
XC3 c3 vssd cap_cmim w=5.2u l=5.2u
XP4 n4 c3 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN4 n4 c3 vssd vssd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR4 n4 c4 vssd rppd w=0.5u l=20u b=0
XC4 c4 vssd cap_cmim w=5.2u l=5.2u
XP5 tap2 c4 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN5 tap2 c4 vssd vssd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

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
