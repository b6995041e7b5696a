* Ring delay stage

* stretch scales every channel length (skew experiments only)
.subckt ring_stage in out vring vssa stretch=1
* 2x min L for flicker, two fingers share the drain
XMN out in vssa vssa sg13_lv_nmos w=1u l={0.26u*stretch} ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
* PMOS at 3x for even edges
XMP out in vring vring sg13_lv_pmos w=3u l={0.26u*stretch} ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
.ends ring_stage
