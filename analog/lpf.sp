* Loop filter with preset

.subckt lpf vctrl vc1 preset preset_sel0 preset_sel1 vlo vmid vhi vdda vssa

* R, three units of 5 kohm
* w=2u for matching and low flicker noise
XR1 vctrl r1 vssa rppd w=2u l=38.4u
XR2 r1 r2 vssa rppd w=2u l=38.4u
XR3 r2 vc1 vssa rppd w=2u l=38.4u

* C1, 20 units of 2.0 pF (36.45 um square)
XC1 vc1 vssa cap_cmim w=36.45u l=36.45u
XC2 vc1 vssa cap_cmim w=36.45u l=36.45u
XC3 vc1 vssa cap_cmim w=36.45u l=36.45u
XC4 vc1 vssa cap_cmim w=36.45u l=36.45u
XC5 vc1 vssa cap_cmim w=36.45u l=36.45u
XC6 vc1 vssa cap_cmim w=36.45u l=36.45u
XC7 vc1 vssa cap_cmim w=36.45u l=36.45u
XC8 vc1 vssa cap_cmim w=36.45u l=36.45u
XC9 vc1 vssa cap_cmim w=36.45u l=36.45u
XC10 vc1 vssa cap_cmim w=36.45u l=36.45u
XC11 vc1 vssa cap_cmim w=36.45u l=36.45u
XC12 vc1 vssa cap_cmim w=36.45u l=36.45u
XC13 vc1 vssa cap_cmim w=36.45u l=36.45u
XC14 vc1 vssa cap_cmim w=36.45u l=36.45u
XC15 vc1 vssa cap_cmim w=36.45u l=36.45u
XC16 vc1 vssa cap_cmim w=36.45u l=36.45u
XC17 vc1 vssa cap_cmim w=36.45u l=36.45u
XC18 vc1 vssa cap_cmim w=36.45u l=36.45u
XC19 vc1 vssa cap_cmim w=36.45u l=36.45u
XC20 vc1 vssa cap_cmim w=36.45u l=36.45u

* C2, one unit of 1.2 pF
XC21 vctrl vssa cap_cmim w=28.25u l=28.25u

* est. bottom plate
* C1 and C2 have their bottom plates on vssa, so their plate-to-substrate
* capacitance lies from vssa to vssa and is left out.

* est. wire
Cvctrl vctrl vssa 30f
* est. wire, across the C1 array and on to the comparators
Cvc1 vc1 vssa 80f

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
XLOIN lo lob vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLOIP lo lob vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Enable vhi on 10
XHIN1 hib preset hi1 vssa sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XHIN2 hi1 sel0b hi2 vssa sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XHIN3 hi2 preset_sel1 vssa vssa sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XHIP1 hib preset vdda vdda sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XHIP2 hib sel0b vdda vdda sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XHIP3 hib preset_sel1 vdda vdda sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XHIIN hi hib vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XHIIP hi hib vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Enable vmid on 01 and 11
XMIDN1 midb preset mid1 vssa sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMIDN2 mid1 preset_sel0 vssa vssa sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMIDP1 midb preset vdda vdda sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMIDP2 midb preset_sel0 vdda vdda sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMIDIN mid midb vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIDIP mid midb vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Preset string
* While preset is high, a second string with the same ratios as the bias string is
* switched in and joined to vlo, vmid and vhi, so that the taps drive 40 pF through
* about 1.2 kohm and vctrl settles inside the bias step. It draws about 270 uA at
* 1.2 V, only while preset is high. Its links sit on the taps, not on C1, so their
* junction leakage does not reach the filter.
* Delay the string's enables by three and four stages, so that the tap switch opens
* before its tap moves when preset falls. With the links switched on preset itself,
* the release step reached 1.03 mV at ff -40 C.
XPD1N pd1 preset vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD1P pd1 preset vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPD2N pd2 pd1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD2P pd2 pd1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPBN presetb pd2 vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPBP presetb pd2 vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPLN plink presetb vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPLP plink presetb vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBT bt presetb vdda vdda sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XRB3 bt bhi vssa rppd w=4u l=24.6u b=0
XRB2 bhi bmid vssa rppd w=4u l=9.69u b=0
XRB1 bmid blo vssa rppd w=4u l=9.69u b=0
* The foot is tied to vssa, so that the string rests at 0 V while it is off instead
* of floating between off switches.
XRB0 blo vssa vssa rppd w=4u l=22.47u b=0
XLKLN blo plink vlo vssa sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XLKLP blo presetb vlo vdda sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XLKMN bmid plink vmid vssa sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XLKMP bmid presetb vmid vdda sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XLKHN bhi plink vhi vssa sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XLKHP bhi presetb vhi vdda sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
* est. wire
Cbt bt vssa 10f
* est. wire
Cblo blo vssa 10f
* est. wire
Cbmid bmid vssa 10f
* est. wire
Cbhi bhi vssa 10f

* Tap switches onto C1
* They sit on the C1 side of R, so that their charge lands on 40 pF and vctrl follows
* through R within about 20 ns. The taps sit 0.4 V or more from either rail, so an off
* switch has its gate 0.4 V beyond its source and its channel leaks little. An off PMOS
* still leaks about 0.09 nA/um from drain to well at 125 C (gate-induced, not set by
* junction area), so the PMOS side is kept as narrow as the settling allows.
* Minimum length, because a longer sg13_lv channel leaks more at 125 C.
XLOSN vc1 lo vlo vssa sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XLOSP vc1 lob vlo vdda sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMIDSN vc1 mid vmid vssa sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XMIDSP vc1 midb vmid vdda sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XHISN vc1 hi vhi vssa sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XHISP vc1 hib vhi vdda sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

.ends lpf
