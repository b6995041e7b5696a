* Charge pump with current DAC

.subckt cp faster slower icp_trim0 icp_trim1 icp_trim2 icp_trim3 icp_trim4 icp_trim5
+ pump_en ibp ibn out vdda vssa

* invert the enable
XIEN_N en_b pump_en vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIEN_P en_b pump_en vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* copy 10 uA from ibp into four unit cells
* The unit cell is the 2u/1u bias finger at a quarter of the bias current density,
* which keeps it saturated with only 0.25 V across it.
XPRF cref ibp vdda vdda sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPRFE nref en_b cref vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNREF nref nref vssa vssa sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* sum the unit cells of the trim code into the source reference
* The stack repeats the sink half cell for cell, so the DAC and the sink carry the
* same current at the same drain voltage.
XD0 dac0 nref vssa vssa sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD1 dac1 nref vssa vssa sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XD2 dac2 nref vssa vssa sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XD3 dac3 nref vssa vssa sg13_lv_nmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XD4 dac4 nref vssa vssa sg13_lv_nmos w=32u l=1u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
XD5 dac5 nref vssa vssa sg13_lv_nmos w=64u l=1u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u
* switch each bit, width scaled for equal drop
XT0 dac0 icp_trim0 sum vssa sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XT1 dac1 icp_trim1 sum vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT2 dac2 icp_trim2 sum vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT3 dac3 icp_trim3 sum vssa sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XT4 dac4 icp_trim4 sum vssa sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XT5 dac5 icp_trim5 sum vssa sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* cascode the DAC like the sink
XTC vgp vcn sum vssa sg13_lv_nmos w=20u l=0.25u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* take the DAC current in a low-voltage cascode diode, a copy of the source half
XPR cpr vgp vdda vdda sg13_lv_pmos w=48u l=0.25u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
XPRC vgp vcp cpr vdda sg13_lv_pmos w=12u l=0.18u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* regulate the sink cascode bias
* XMA holds the DAC cells at its own gate voltage (0.24 to 0.27 V over code and corner).
* Its output vcn sets the same drain voltage on the sink cells through XMNC.
XPB cbp ibp vdda vdda sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPBE vcn en_b cbp vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA vcn sum vssa vssa sg13_lv_nmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* bias the source cascodes
* The diode carries a quarter of the pump current plus 10 uA, so the source mirror keeps
* about 0.2 V across it at every code. The fixed part from ibn starts the loop.
XPQ vq vgp vdda vdda sg13_lv_pmos w=12u l=0.25u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XNQD vq vq vssa vssa sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNQ vcp vq vssa vssa sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNB cbn ibn vssa vssa sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNBE vcp pump_en cbn vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPCB vcp vcp vdda vdda sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* set the off levels 0.4 V beyond the on levels (20 uA through 20 kohm)
* Each steering gate swings only between its on and off level, so the common source
* of the pair stays put and little gate charge reaches the bias lines.
XPOS cpo ibp vdda vdda sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XPOSE vcp_off en_b cpo vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRPO vcp_off vcp vssa rppd w=0.5u l=38u b=0
XNPO vcp nref vssa vssa sg13_lv_nmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XPNS cno ibp vdda vdda sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XPNSE vcn en_b cno vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRNO vcn vcn_off vssa rppd w=0.5u l=38u b=0
XNNO vcn_off nref vssa vssa sg13_lv_nmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
* return the gate charge of the steering pairs
XCPO vcp_off vcp cap_cmim w=26u l=26u
XCNO vcn vcn_off cap_cmim w=26u l=26u

* hold the biases off when disabled
XPOFF vgp pump_en vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNOFF vcn en_b vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNOFF2 nref en_b vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* decouple the bias lines
XCGP vdda vgp cap_cmim w=14u l=14u
XCCP vdda vcp cap_cmim w=14u l=14u
XCCN vcn vssa cap_cmim w=14u l=14u
XCNR nref vssa cap_cmim w=14u l=14u

* drive the source pair, s2 high while slower is asserted
* Every driver repeats the sink side's, so both pairs hand over in the same time.
XSNA_N1 s1 slower sna vssa sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XSNA_N2 sna pump_en vssa vssa sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XSNA_P1 s1 slower vdda vdda sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XSNA_P2 s1 pump_en vdda vdda sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XSI_N s2 s1 vssa vssa sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XSI_P s2 s1 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
* match the inverter delay on the dump side
XSTG_N s1d vdda s1 vssa sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XSTG_P s1d vssa s1 vdda sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* drive the sink pair, t1d low while faster is asserted
XTNA_N1 t1 faster tna vssa sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XTNA_N2 tna pump_en vssa vssa sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XTNA_P1 t1 faster vdda vdda sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XTNA_P2 t1 pump_en vdda vdda sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XTI_N t2 t1 vssa vssa sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XTI_P t2 t1 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XTTG_N t1d vdda t1 vssa sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XTTG_P t1d vssa t1 vdda sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* steer the source current between out and the dump
* The pair switches at its gates rather than through series switches, because a
* cascode source left floating droops while off and its recharge outweighs a 200 ps pulse.
* The mirror is 0.25u long and the cascodes 12u wide, so the source node carries little
* capacitance and hands over as fast as the sink. 1u and 24u left half the charge of a
* 200 ps pulse on that node at code 8.
XMP cp vgp vdda vdda sg13_lv_pmos w=48u l=0.25u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
XMPC out gp_out cp vdda sg13_lv_pmos w=12u l=0.18u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMPCD vssa gp_dump cp vdda sg13_lv_pmos w=12u l=0.18u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
* swing the gates between vcp and vcp_off
* The on level sits mid-rail, so its pass gates are twice the size of the others.
XGPO_N1 gp_out s2 vcp vssa sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XGPO_P1 gp_out s1d vcp vdda sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XGPO_P2 gp_out s2 vcp_off vdda sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XGPO_N2 gp_out s1d vcp_off vssa sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XGPD_N1 gp_dump s1d vcp vssa sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XGPD_P1 gp_dump s2 vcp vdda sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XGPD_P2 gp_dump s1d vcp_off vdda sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XGPD_N2 gp_dump s2 vcp_off vssa sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* steer the sink current, unit cells as in the DAC
XS0 sk0 nref vssa vssa sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS1 sk1 nref vssa vssa sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XS2 sk2 nref vssa vssa sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XS3 sk3 nref vssa vssa sg13_lv_nmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XS4 sk4 nref vssa vssa sg13_lv_nmos w=32u l=1u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
XS5 sk5 nref vssa vssa sg13_lv_nmos w=64u l=1u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u
XST0 sk0 icp_trim0 cn vssa sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XST1 sk1 icp_trim1 cn vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XST2 sk2 icp_trim2 cn vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XST3 sk3 icp_trim3 cn vssa sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XST4 sk4 icp_trim4 cn vssa sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XST5 sk5 icp_trim5 cn vssa sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMNC out gn_out cn vssa sg13_lv_nmos w=20u l=0.25u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMNCD vdda gn_dump cn vssa sg13_lv_nmos w=20u l=0.25u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* swing the gates between vcn and vcn_off
* The on level sits mid-rail, so its pass gates are twice the size of the others.
XGNO_N1 gn_out t2 vcn vssa sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XGNO_P1 gn_out t1d vcn vdda sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XGNO_N2 gn_out t1d vcn_off vssa sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XGNO_P2 gn_out t2 vcn_off vdda sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XGND_N1 gn_dump t1d vcn vssa sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XGND_P1 gn_dump t2 vcn vdda sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XGND_N2 gn_dump t2 vcn_off vssa sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XGND_P2 gn_dump t1d vcn_off vdda sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* est. wire
Cwout out vssa 20f
* est. wire
Cwgp vgp vssa 10f
* est. wire
Cwcp vcp vssa 10f
* est. wire
Cwcn vcn vssa 10f
* est. wire
Cwnr nref vssa 10f
* est. wire
Cwpo vcp_off vssa 10f
* est. wire
Cwno vcn_off vssa 10f

.ends cp
