* Ring delay stage

* stretch scales every channel length (skew experiments only)
.subckt ring_stage in out vring vssa stretch=1
* Minimum L, because 0.18u lost 13% of band 0 at ss_hot behind the starving header.
* Two fingers share the drain.
XMN out in vssa vssa sg13_lv_nmos w=2.5u l={0.13u*stretch} ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
* PMOS at 2.4x for even edges
XMP out in vring vring sg13_lv_pmos w=6u l={0.13u*stretch} ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
.ends ring_stage
