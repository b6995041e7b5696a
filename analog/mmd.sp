* Multi-modulus divider

* fb is the second cell's window (2 or 3 input cycles wide) retimed on in.
* The later windows are wider, but they settle three or four flop delays
* after an in edge, too close to the next edge at 1.6 GHz to retime safely.
.subckt mmd in n_sel0 n_sel1 n_sel2 n_sel3 mmd_rst fb vddd vssd

* 2/3 chain, the last cell's window always open
xcell0 in n_sel0 mod1 mmd_rst out0 mod0 mod0_n vddd vssd tspc23
xcell1 out0 n_sel1 mod2 mmd_rst out1 mod1 mod1_n vddd vssd tspc23
xcell2 out1 n_sel2 mod3 mmd_rst out2 mod2 mod2_n vddd vssd tspc23
xcell3 out2 n_sel3 vddd mmd_rst out3 mod3 mod3_n vddd vssd tspc23

* retime flop, first stage
XP1 r1t mod1_n vddd vddd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP2 r1 in r1t vddd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN1 r1 mod1_n vssd vssd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* retime flop, second stage, 1u nmos for a fast fall of r2
XP3 r2 in vddd vddd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN2 r2 r1 r2s vssd sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN3 r2s in vssd vssd sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* retime flop, output stage
* Sized for a 100 ps rise into the PFD's 13 fF, and a fall that ends within
* one high phase of in at ss_hot. The r2 nmos stays on top because fb is high
* across one or two edges, and a dip there would be a false edge for the PFD.
XP4 fb r2 vddd vddd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XN4 fb r2 r3s vssd sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN5 r3s in vssd vssd sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Hold fb low in reset. mod1_n is then high, so r2 stays high and this
* small pulldown does not fight the output pmos.
XN6 fb mmd_rst vssd vssd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* est. wire
Cin in vssd 3f
Crst mmd_rst vssd 3f
Cout0 out0 vssd 2f
Cout1 out1 vssd 2f
Cout2 out2 vssd 2f
Cmod1 mod1 vssd 2f
Cmod2 mod2 vssd 2f
Cmod3 mod3 vssd 2f
Cmod1n mod1_n vssd 3f
.ends mmd
