* Twin ring oscillator

.subckt twinring vctrl fine_on0 fine_on1 fine_on2 coarse_on0 coarse_on1 coarse_on2 coarse_on3 coarse_on4 coarse_on5 coarse_on6 ring_en vhdr out vdda vssa

* shared header
* Each 2u/1u finger copies a finger of the bias diode at about 2.6 uA. The rings are starved, so their
* speed follows this current and vring sits 0.2 to 0.45 V below vdda, with the header in saturation.
* The finger count trades the analog cells' worth at ss_hot, which falls as the ring speeds up, against
* their gain window at ff_cold, which needs a faster ring to hold the switches' turn-on inside it.
XHDR vring vhdr vdda vdda sg13_lv_pmos w=224u l=1u ng=112 as=43.16p ad=42.56p ps=271.2u pd=266.6u
* header decoupling
XDEC vring vssa cap_cmim w=30u l=30u

* ring A
XA1 out n1a vring vssa ring_stage
XA2 n1a n2a vring vssa ring_stage
XMA n2a ring_en out vring vssa ring_mnand

* ring B
XB1 out n1b vring vssa ring_stage
XB2 n1b n2b vring vssa ring_stage
XMB n2b ring_en out vring vssa ring_mnand

* stage 1 fine cells
* The 1.75u side takes band 31 below 800 MHz at ff and 125 C, where the ring runs fastest.
* Switch width follows the plate area.
XF10 n1a n1b fine_on0 vssa ring_load side=1.75u wsw=0.36u
XF11 n1a n1b fine_on1 vssa ring_load side=1.75u wsw=0.36u
XF12 n1a n1b fine_on2 vssa ring_load side=1.75u wsw=0.36u
* stage 1 coarse cells, 3.55u side for 4 units with the perimeter term, switch width with the plate area
XC10 n1a n1b coarse_on0 vssa ring_load side=3.55u wsw=1.44u
XC11 n1a n1b coarse_on1 vssa ring_load side=3.55u wsw=1.44u
XC12 n1a n1b coarse_on2 vssa ring_load side=3.55u wsw=1.44u
XC13 n1a n1b coarse_on3 vssa ring_load side=3.55u wsw=1.44u
XC14 n1a n1b coarse_on4 vssa ring_load side=3.55u wsw=1.44u
XC15 n1a n1b coarse_on5 vssa ring_load side=3.55u wsw=1.44u
XC16 n1a n1b coarse_on6 vssa ring_load side=3.55u wsw=1.44u
* stage 1 analog cell in four slices, about 7.5 units
* The slices turn on one after another across the window, so that the gain holds in every band.
* A switch turns on at a lower vctrl at ff_cold than at ss_hot, by about 0.1 V in a narrow one and 0.01 V
* in a wide one, while the taps sit about 0.06 V higher at ff_cold. The slices therefore span both corners'
* windows, wide switches take the low end and the width falls as the turn-on rises.
* lowest turn-on, near vtl at ss_hot in the fast bands and below vtl at ff_cold
XV10 n1a n1b vctrl vssa ring_load side=1.8u wsw=3.4u lsw=0.35u
XV11 n1a n1b vctrl vssa ring_load side=1.8u wsw=1.6u lsw=0.2u
XV12 n1a n1b vctrl vssa ring_load side=2.0u wsw=1.0u lsw=0.16u
* 3.0u side for about 3.4 units turns on near vth at ff_cold and above it at ss_hot.
* A narrower switch leaves the slow bands short of gain at vth at ff_cold.
XV13 n1a n1b vctrl vssa ring_load side=3.0u wsw=0.58u

* stage 2 fine cells, sized as stage 1's
XF20 n2a n2b fine_on0 vssa ring_load side=1.75u wsw=0.36u
XF21 n2a n2b fine_on1 vssa ring_load side=1.75u wsw=0.36u
XF22 n2a n2b fine_on2 vssa ring_load side=1.75u wsw=0.36u
* stage 2 coarse cells, 3.55u side for 4 units with the perimeter term, switch width with the plate area
XC20 n2a n2b coarse_on0 vssa ring_load side=3.55u wsw=1.44u
XC21 n2a n2b coarse_on1 vssa ring_load side=3.55u wsw=1.44u
XC22 n2a n2b coarse_on2 vssa ring_load side=3.55u wsw=1.44u
XC23 n2a n2b coarse_on3 vssa ring_load side=3.55u wsw=1.44u
XC24 n2a n2b coarse_on4 vssa ring_load side=3.55u wsw=1.44u
XC25 n2a n2b coarse_on5 vssa ring_load side=3.55u wsw=1.44u
XC26 n2a n2b coarse_on6 vssa ring_load side=3.55u wsw=1.44u
* stage 2 analog cell in four slices, about 7.5 units
* The slices turn on one after another across the window, so that the gain holds in every band.
* A switch turns on at a lower vctrl at ff_cold than at ss_hot, by about 0.1 V in a narrow one and 0.01 V
* in a wide one, while the taps sit about 0.06 V higher at ff_cold. The slices therefore span both corners'
* windows, wide switches take the low end and the width falls as the turn-on rises.
* lowest turn-on, near vtl at ss_hot in the fast bands and below vtl at ff_cold
XV20 n2a n2b vctrl vssa ring_load side=1.8u wsw=3.4u lsw=0.35u
XV21 n2a n2b vctrl vssa ring_load side=1.8u wsw=1.6u lsw=0.2u
XV22 n2a n2b vctrl vssa ring_load side=2.0u wsw=1.0u lsw=0.16u
* 3.0u side for about 3.4 units turns on near vth at ff_cold and above it at ss_hot.
* A narrower switch leaves the slow bands short of gain at vth at ff_cold.
XV23 n2a n2b vctrl vssa ring_load side=3.0u wsw=0.58u

.ends twinring
