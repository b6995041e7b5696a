* Merging NAND half

* Both halves drive out, and each is a full NAND2 so that ring_en low holds out high.
.subckt ring_mnand in en out vring vssa stretch=1
XMPI out in vring vring sg13_lv_pmos w=6u l={0.13u*stretch} ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
* enable pull-up, idle while running
XMPE out en vring vring sg13_lv_pmos w=0.5u l={0.13u*stretch} as=0.17p ad=0.17p ps=1.68u pd=1.68u
* stack at twice the stage width
XMNI out in stack vssa sg13_lv_nmos w=5u l={0.13u*stretch} ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMNE stack en vssa vssa sg13_lv_nmos w=5u l={0.13u*stretch} ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
.ends ring_mnand
