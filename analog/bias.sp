* Bias current reference and taps

.subckt bias vdda vssa bias_en ibp ibn vhdr vlo vtl vmid vth vhi

* enable inverter
* sized to hold en_b against the 20u tap string switch
XMIP en_b bias_en vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIN en_b bias_en vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* beta multiplier core
* XMN1 and XMP1 are the ibn and ibp unit diodes, copied exactly by every consumer
XMN1 ibn ibn vssa vssa sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* K = 4, four fingers of the ibn device
XMN2 ibp ibn src vssa sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMP1 ibp ibp vdda vdda sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMP2 mirr ibp vdda vdda sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* XMC holds the drain of XMP2 near ibp, so XMP2 matches XMP1 to about 1%
XMC ibn vssa mirr vdda sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* length sets 10 uA at tt
XR1 src vssa vssa rppd w=1u l=38.2u b=0

* start-up
* long weak pull-up, under 0.5 uA once running
XMS1 kick vssa vdda vdda sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS2 kick ibn vssa vssa sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3 ibp kick kick_s vssa sg13_lv_nmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* kick sits high while disabled, so this gate keeps it from fighting the ibp pull-up
XMS4 kick_s bias_en vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* disable clamps
XMD1 ibn en_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD2 ibp bias_en vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD3 vhdr bias_en vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* header reference
* one XMK per unit, add or remove lines to change the current
* Each sink gives about 10.5 uA at tt, because its drain sits at vhdr, above ibn.
* The diode has the ring header's 2u/1u finger, and 16 of them keep its overdrive near 0.12 V,
* so that the header saturates with 0.15 to 0.2 V across it.
XMH vhdr vhdr vdda vdda sg13_lv_pmos w=32u l=1u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
XMK1 vhdr ibn vssa vssa sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMK2 vhdr ibn vssa vssa sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMK3 vhdr ibn vssa vssa sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMK4 vhdr ibn vssa vssa sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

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
