* Bias current reference and taps

.subckt bias vdda vssa bias_en hdr_rel ibp ibn vhdr vlo vtl vmid vth vhi

* enable inverter
* sized to hold en_b against the 20u tap string switch
XMIP en_b bias_en vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIN en_b bias_en vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* beta multiplier core
* XMN1 and XMP1 are the ibn and ibp unit diodes, copied exactly by every consumer
XMN1 ibn ibn vssa vssa sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* K = 4, four fingers of the ibn device
XMN2 ncas ibn src vssa sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMP1 ibp ibp vdda vdda sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* XMP2 has half the drain-source voltage of XMP1, which costs it 3.5% of current, so it is 3% wider
XMP2 mirr ibp vdda vdda sg13_lv_pmos w=6.2u l=1u as=2.108p ad=2.108p ps=13.08u pd=13.08u
* The loop doubles any ratio error between its two mirrors, so both non-diode devices are
* cascoded. XNC holds the drain of XMN2 about 0.3 V above ground, and XMC holds the drain of
* XMP2 a fixed 0.24 to 0.34 V below vdda, where it used to follow vdda up from a fixed level.
XNC ibp vbn ncas vssa sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* wide, so that its low gate-source voltage leaves XMP2 in saturation
XMC ibn vbp mirr vdda sg13_lv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
* 85% of the resistance is rsil, which rises 0.3% a degree and cancels most of the core's rise with
* temperature. With 26% rsil the starved ring rose 37% from -40 to 125 C at a fixed band, and 9%
* with all of it rsil. The rppd length sets 10 uA at tt.
XR1 src sr vssa rppd w=1u l=5.07u b=0
XR2 sr vssa vssa rsil w=0.5u l=533.3u b=0

* NMOS cascode gate
* vbn is two diode drops above ground, fed by a long copy of ibp, whose current hardly
* moves with its drain-source voltage.
XPB vbn ibp vdda vdda sg13_lv_pmos w=24u l=4u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XNB1 vbn vbn nb vssa sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XNB2 nb nb vssa vssa sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* PMOS cascode gate
* vbp is one narrow diode drop below vdda, so it follows vdda. The sink is long and draws
* about 3.7 uA, which keeps it saturated with vbp near 0.28 V at ss, 125 C and 1.08 V.
XPBP vbp vbp vdda vdda sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNBP vbp ibn vssa vssa sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* start-up
* long weak pull-up, under 0.5 uA once running
XMS1 kick vssa vdda vdda sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS2 kick ibn vssa vssa sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3 ibp kick kick_s vssa sg13_lv_nmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* vbp rests near vdda while ibn is off, which would hold XMC off, so the kick pulls it down too
XMS5 vbp kick kick_s vssa sg13_lv_nmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* kick sits high while disabled, so this gate keeps it from fighting the ibp pull-up
XMS4 kick_s bias_en vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* disable clamps
XMD1 ibn en_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD2 ibp bias_en vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD3 vhdr bias_en vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* header reference
* XKC holds the sinks' drains near 0.35 V, so the header current no longer follows vhdr and vdda.
* The sinks are wide and XRS sets most of the current (42 uA at tt). XRS rises 0.3% a degree, so the
* current is lower at ss_hot, where the ring's header runs short of drop and the ring pushes hardest,
* and higher at ff_cold.
* The diode has the ring header's 2u/1u finger, and 16 of them keep its overdrive near 0.12 V,
* so that the header saturates with 0.15 to 0.2 V across it.
XMH vrep vhdr vdda vdda sg13_lv_pmos w=32u l=1u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
* XMR holds the diode's drain near the ring's rail, with its gate on kd about 0.34 V above ground.
* The diode's drain-source voltage then rises with vdda as the header's does, so the header's
* channel-length modulation no longer pushes the ring. 32 fingers put vrep at 0.84 V at ss_hot, near
* the ring's 0.83 V, and leave XMR 0.07 V of drop at ff_cold and 1.32 V.
XMR vhdr kd vrep vdda sg13_lv_pmos w=64u l=1u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u
XKC vhdr vbn kd vssa sg13_lv_nmos w=64u l=2u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
XMK1 kd ibn ks vssa sg13_lv_nmos w=24u l=1u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
XMK2 kd ibn ks vssa sg13_lv_nmos w=24u l=1u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
XMK3 kd ibn ks vssa sg13_lv_nmos w=24u l=1u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
XMK4 kd ibn ks vssa sg13_lv_nmos w=24u l=1u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
* 241u rather than 234u takes back the 1 to 2% that the diode's lower drain-source voltage adds to the header
XRS ks vssa vssa rsil w=0.5u l=241u b=0

* header decoupling, bottom plate on vdda
XC1 vhdr vdda cap_cmim w=25.8u l=25.8u
* est. bottom plate
Cbp vdda vssa 27f

* tap string
* About 24 kohm, 50 uA at 1.2 V. The filter adds its own low-resistance string to
* vlo, vmid and vhi while preset is high, so this one only has to hold the taps
* between presets and feed the comparators.
* The enable switch drops about 5 mV, taken off the top resistor.
XMT top en_b vdda vdda sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XRT5 top vhi vssa rppd w=2u l=68.4u b=0
XRT4 vhi vth vssa rppd w=2u l=10.53u b=0
XRT3 vth vmid vssa rppd w=2u l=15.93u b=0
XRT2 vmid vtl vssa rppd w=2u l=15.93u b=0
XRT1 vtl vlo vssa rppd w=2u l=10.53u b=0
XRT0 vlo vssa vssa rppd w=2u l=61.46u b=0

* comparator threshold decoupling against kickback, 2.0 pF each
XCTL vtl vssa cap_cmim w=36.45u l=36.45u
XCTH vth vssa cap_cmim w=36.45u l=36.45u

* est. wire
Cw_ibn ibn vssa 10f
Cw_ibp ibp vssa 10f
Cw_vhdr vhdr vssa 10f
Cw_vlo vlo vssa 20f
Cw_vtl vtl vssa 20f
Cw_vmid vmid vssa 20f
Cw_vth vth vssa 20f
Cw_vhi vhi vssa 20f

.ends bias
