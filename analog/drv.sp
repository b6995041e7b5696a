* Output driver with counter taps and enable gate

.subckt drv in out_en out mmd_tap mon_tap vddd vssd

* Input stage on the ring node
* A 5:1 NMOS-heavy inverter puts the threshold near the middle of the ring's reduced swing
* (about 0.5 V at tt) and loads the ring with about 2 fF. A longer PMOS would lower the threshold further
* but slows the rising edge, so the duty then drifts with frequency.
XMN1 a1 in vssd vssd sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMP1 a1 in vddd vddd sg13_lv_pmos w=0.15u l=0.15u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Restore full swing
XMN2 a2 a1 vssd vssd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ small, a1 has little drive
XMP2 a2 a1 vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN3 a3 a2 vssd vssd sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMP3 a3 a2 vddd vddd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ fanout 4 into c and both taps
XMN4 c a3 vssd vssd sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMP4 c a3 vddd vddd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u

* Counter taps, running whatever out_en is
XMNT1 mmd_tap a3 vssd vssd sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ 5 fF input and 10 fF wire each
XMPT1 mmd_tap a3 vddd vddd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMNT2 mon_tap a3 vssd vssd sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMPT2 mon_tap a3 vddd vddd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u

* Synchronizer clock, taken after c so that it rises only once c has fallen
XMN5 cb c vssd vssd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP5 cb c vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Enable synchronizer
* Two TSPC flops on the rising edge of cb, each inverting. en therefore moves only while c is
* low, so the gate can neither start nor cut a pulse short.
XMNE0 e0 out_en vssd vssd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPE0 e0 out_en vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* Flop a, minimum devices
XMP1a sa e0 vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2a xa cb sa vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN1a xa e0 vssd vssd sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMP3a ya cb vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN2a ya xa ua vssd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN3a ua cb vssd vssd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP4a qa ya vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN4a qa cb va vssd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN5a va ya vssd vssd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Flop b
XMP1b sb qa vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2b xb cb sb vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN1b xb qa vssd vssd sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMP3b yb cb vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN2b yb xb ub vssd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN3b ub cb vssd vssd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP4b qb yb vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN4b qb cb vb vssd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN5b vb yb vssd vssd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Static copy of the flop's floating output
XMNE3 en qb vssd vssd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPE3 en qb vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Gate, out = c and en
XMNG1 g c w vssd sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMNG2 w en vssd vssd sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMPG1 g c vddd vddd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMPG2 g en vddd vddd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u

* Output stages, fanout 3.5 up to the 0.5 pF clock tree
* At 2:1 out keeps the taps' duty to within 1 % at every corner up to 1.6 GHz.
XMN6 h g vssd vssd sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMP6 h g vddd vddd sg13_lv_pmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u
XMN7 k h vssd vssd sg13_lv_nmos w=5.5u l=0.13u ng=4 as=1.4575p ad=1.045p ps=10.37u pd=7.02u
XMP7 k h vddd vddd sg13_lv_pmos w=11u l=0.13u ng=6 as=2.64p ad=2.09p ps=17.5467u pd=13.28u
XMN8 out k vssd vssd sg13_lv_nmos w=18u l=0.13u ng=10 as=3.96p ad=3.42p ps=26u pd=21.8u
XMP8 out k vddd vddd sg13_lv_pmos w=36u l=0.13u ng=12 as=7.74p ad=6.84p ps=47.16u pd=40.56u

* Wiring
Cw_c c vssd 1f        $ est. wire
Cw_cb cb vssd 1f      $ est. wire
Cw_k k vssd 3f        $ est. wire, across the final fingers

.ends drv
