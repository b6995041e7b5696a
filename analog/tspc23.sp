* Divide-by-2/3 cell

* rst pulls both second stages low, which forces out and modout_n high
* whether clk runs or not.
.subckt tspc23 clk sel modin rst out modout modout_n vddd vssd

* out flop, first stage: next out = not(out + sel*modout)
* pmos 2x nmos, since the pull-up is a three-high stack with the clock device
XP1 a1t out vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XP2 a1u sel a1t vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XP3 a1u modout a1t vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XP4 a1 clk a1u vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XN1 a1 out vssd vssd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN2 a1 sel a1v vssd sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XN3 a1v modout vssd vssd sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* out flop, second stage and reset
* small precharge pmos, so the reset nmos wins while clk is low
XP5 a2 clk vddd vddd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XN4 a2 a1 a2s vssd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN5 a2s clk vssd vssd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN6 a2 rst vssd vssd sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* out flop, output stage, sized for the next cell's clock load (about 8 fF)
* The clock nmos is on top, so that a2, floating while clk is high, is not
* pulled down through the source of its own nmos when out falls. out never
* stays high across an edge, so the dip this order gives a held-high output
* cannot occur.
XP6 out a2 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XN7 out clk a3s vssd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN8 a3s a2 vssd vssd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* window flop, first stage: next modout_n = not(out*modin)
* modin is the later input, so its nmos is next to m1
XP7 m1t out vddd vddd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XP8 m1t modin vddd vddd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XP9 m1 clk m1t vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XN9 m1 modin m1v vssd sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XN10 m1v out vssd vssd sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* window flop, second stage and reset, as for the out flop
XP10 m2 clk vddd vddd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XN11 m2 m1 m2s vssd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN12 m2s clk vssd vssd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN13 m2 rst vssd vssd sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* window flop, output stage
* modout_n stays high across most edges, so the m2 nmos stays on top: the
* node below it then holds modout_n's level and a held-high output barely dips.
XP11 modout_n m2 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XN14 modout_n m2 m3s vssd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN15 m3s clk vssd vssd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* static modout, small: four gates of load
XP12 modout modout_n vddd vddd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XN16 modout modout_n vssd vssd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends tspc23
