* Loop filter with preset

.subckt lpf vctrl preset preset_sel0 preset_sel1 vlo vmid vhi vdda vssa

* R, 6 units of 5 kohm in series
* w=2u for matching and low flicker noise. The corners move R by about +-10%,
* and C1 and C2 by +-10%.
XR1 vctrl r1 vssa rppd w=2u l=38.4u
XR2 r1 r2 vssa rppd w=2u l=38.4u
XR3 r2 r3 vssa rppd w=2u l=38.4u
XR4 r3 r4 vssa rppd w=2u l=38.4u
XR5 r4 r5 vssa rppd w=2u l=38.4u
XR6 r5 vcap vssa rppd w=2u l=38.4u

* C1, 20 units of 1.0 pF (25.8 um square)
XC1 vcap vssa cap_cmim w=25.8u l=25.8u
XC2 vcap vssa cap_cmim w=25.8u l=25.8u
XC3 vcap vssa cap_cmim w=25.8u l=25.8u
XC4 vcap vssa cap_cmim w=25.8u l=25.8u
XC5 vcap vssa cap_cmim w=25.8u l=25.8u
XC6 vcap vssa cap_cmim w=25.8u l=25.8u
XC7 vcap vssa cap_cmim w=25.8u l=25.8u
XC8 vcap vssa cap_cmim w=25.8u l=25.8u
XC9 vcap vssa cap_cmim w=25.8u l=25.8u
XC10 vcap vssa cap_cmim w=25.8u l=25.8u
XC11 vcap vssa cap_cmim w=25.8u l=25.8u
XC12 vcap vssa cap_cmim w=25.8u l=25.8u
XC13 vcap vssa cap_cmim w=25.8u l=25.8u
XC14 vcap vssa cap_cmim w=25.8u l=25.8u
XC15 vcap vssa cap_cmim w=25.8u l=25.8u
XC16 vcap vssa cap_cmim w=25.8u l=25.8u
XC17 vcap vssa cap_cmim w=25.8u l=25.8u
XC18 vcap vssa cap_cmim w=25.8u l=25.8u
XC19 vcap vssa cap_cmim w=25.8u l=25.8u
XC20 vcap vssa cap_cmim w=25.8u l=25.8u

* C2, one unit of 0.6 pF (20 um square)
XC21 vctrl vssa cap_cmim w=20u l=20u

* est. bottom plate
* C1 and C2 have their bottom plates on vssa, so their 0.53 pF and 16 fF to the
* substrate lie from vssa to vssa and are left out.

* est. wire
Cvctrl vctrl vssa 30f
* est. wire
Cvcap vcap vssa 40f

* Decode preset_sel
XSEL0N sel0b preset_sel0 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSEL0P sel0b preset_sel0 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XSEL1N sel1b preset_sel1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSEL1P sel1b preset_sel1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Enable vlo on 00
XLON1 lob preset lo1 vssa sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLON2 lo1 sel0b lo2 vssa sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLON3 lo2 sel1b vssa vssa sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLOP1 lob preset vdda vdda sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XLOP2 lob sel0b vdda vdda sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XLOP3 lob sel1b vdda vdda sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XLOIN lo lob vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLOIP lo lob vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Enable vhi on 10
XHIN1 hib preset hi1 vssa sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XHIN2 hi1 sel0b hi2 vssa sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XHIN3 hi2 preset_sel1 vssa vssa sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XHIP1 hib preset vdda vdda sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XHIP2 hib sel0b vdda vdda sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XHIP3 hib preset_sel1 vdda vdda sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XHIIN hi hib vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHIIP hi hib vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Enable vmid on 01 and 11
XMIDN1 midb preset mid1 vssa sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMIDN2 mid1 preset_sel0 vssa vssa sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMIDP1 midb preset vdda vdda sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMIDP2 midb preset_sel0 vdda vdda sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMIDIN mid midb vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIDIP mid midb vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Tap switches onto C1
* They sit on the C1 side of R, so that their charge lands on 20 pF and vctrl
* follows through R within about 20 ns. L=0.26u keeps leakage low at 125 C.
XLOSN vlo lo vcap vssa sg13_lv_nmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLOSP vlo lob vcap vdda sg13_lv_pmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIDSN vmid mid vcap vssa sg13_lv_nmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIDSP vmid midb vcap vdda sg13_lv_pmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XHISN vhi hi vcap vssa sg13_lv_nmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XHISP vhi hib vcap vdda sg13_lv_pmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends lpf
