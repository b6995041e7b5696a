* bias stand-in
.subckt bias vdda vssa bias_en hdr_rel ibp ibn vhdr vlo vtl vmid vth vhi

* unit currents into the shared mirror devices
in vdda ibn 10u
xn ibn ibn vssa vssa sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
ip ibp vssa 10u
xp ibp ibp vdda vdda sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
ih vhdr vssa 40u
xh1 vhdr vhdr vdda vdda sg13_lv_pmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xh2 vhdr vhdr vdda vdda sg13_lv_pmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ratiometric taps
elo vlo vssa vdda vssa 0.33333
etl vtl vssa vdda vssa 0.39167
emid vmid vssa vdda vssa 0.47917
eth vth vssa vdda vssa 0.56667
ehi vhi vssa vdda vssa 0.625
.ends bias
