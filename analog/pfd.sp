* Tristate phase-frequency detector

* Edge-triggered flop with D tied high
* arm is set while clk is low and holds while clk is high, so state can only be set
* by a rising clk edge. Only rst clears arm and state, whatever clk does.
.subckt pfd_flop clk rst q qb state vddd vssd
* invert the clock for the set stack, falling edge fast
XMPC clkb clk vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNC clkb clk vssd vssd sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* arm while clk is low, clear on rst
XMPA1 arm_t clk vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPA2 arm rst arm_t vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 2u so that the set stack opens soon after rst rises
XMNA arm rst vssd vssd sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPAI armb arm vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNAI armb arm vssd vssd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* weak keeper, long so that the arm and clear devices win
XMPAK arm armb vddd vddd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNAK arm armb vssd vssd sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* set state on the rising clk edge
* The stack is 8u so that state rises well inside the reset loop's time, or the later
* flop's pulse is cut short. rst clears arm, which opens the stack one gate after the
* clear device turns on, so the two fight only briefly.
XMPS2 set_b armb vddd vddd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMPS3 state clkb set_b vddd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* clear state, 3u since it closes the reset loop and outruns the set stack
XMNR state rst vssd vssd sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* keep state
XMPI stateb state vddd vddd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMNI stateb state vssd vssd sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMPSK state stateb vddd vddd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNSK state stateb vssd vssd sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* drive the outputs from stateb, outside the reset loop
* 4u/2u drives the pump inputs and the phase window
XMPQ q stateb vddd vddd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNQ q stateb vssd vssd sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* qb through an always-on pass gate sized to the inverter delay
XMPT qb vssd stateb vddd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNT qb vddd stateb vssd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* weak cross-coupled pair, pulls the q and qb crossings together
XMPK1 q qb vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNK1 q qb vssd vssd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPK2 qb q vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNK2 qb q vssd vssd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends pfd_flop

.subckt pfd ref fb up upb dn dnb vddd vssd
* up and dn flops
xup ref rst up upb up_state vddd vssd pfd_flop
xdn fb rst dn dnb dn_state vddd vssd pfd_flop
* est. wire
Cupstate up_state vssd 1f
* est. wire
Cdnstate dn_state vssd 1f

* reset gate
* Two stacks in opposite order, so neither input is the faster one and the up and dn
* pulses stay equal.
XMPG1 resetb up_state vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPG2 resetb dn_state vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNG1 resetb up_state stack1 vssd sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNG2 stack1 dn_state vssd vssd sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNG3 resetb dn_state stack2 vssd sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNG4 stack2 up_state vssd vssd sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* reset delay, about 2.4k and 6f plus the driver's gate
* The loop is three gates and this RC. The RC does not follow the transistor corner,
* which keeps the pulse within 150 to 250 ps at the crossings too.
XRD resetb slow vssd rppd w=0.5u l=4.4u b=0
XCD slow vssd cap_cmim w=2u l=2u
* 6u/3u drives both clear devices, both set stacks and both arm clears
XMPD rst slow vddd vddd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMND rst slow vssd vssd sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* est. wire
Crst rst vssd 2f
.ends pfd
