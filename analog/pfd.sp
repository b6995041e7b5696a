* Tristate phase-frequency detector

* Resettable edge latch with D tied high
* Node hold floats only while clk is high and rst is low, for less than half a reference period.
.subckt pfd_flop clk rst q qb inner vddd vssd
* precharge hold while clk is low
XMPR pre rst vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPC hold clk pre vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* 1u so that reset clears hold quickly
XMNR hold rst vssd vssd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* evaluate latch on the rising clk edge
XMPP latch clk vddd vddd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 1u stack sets the clk to output delay
XMNC latch clk mid vssd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNA mid hold vssd vssd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* restore latch while clk is still high, 2u as it is in the reset loop
XMPA latch hold vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* drive the reset gate
XMPQ inner latch vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNQ inner latch vssd vssd sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* The output path has its own driver. Kickback from the shared reset gate otherwise
* shifts the rising output edge by 5 to 10 ps whenever both sides fire together.
XMPO drive latch vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNO drive latch vssd vssd sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* Delay the rising output edge only, so the output pulse is the inner pulse less this lag.
* The lag slows down more than the RC reset delay at ss_hot and less at ff_cold, which
* holds the minimum pulse near 200 ps at every corner.
XMPS1 lag drive vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* long always-on device sets the lag, with its gate kept off drive
XMNL lag vddd starve vssd sg13_lv_nmos w=0.3u l=1.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNS1 starve drive vssd vssd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* square up the slow lag edge
XMPS2 lagged lag vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNS2 lagged lag vssd vssd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* gate the pulse
XMPN1 pulseb drive vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Keep this device minimum. A wide one lets the tail of the lag edge speed up the end of short pulses.
XMPN2 pulseb lagged vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNN1 pulseb lagged tail vssd sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNN2 tail drive vssd vssd sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* q through an inverter, qb through an always-on pass gate sized to the same delay
XMPB q pulseb vddd vddd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMNB q pulseb vssd vssd sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMPT qb vssd pulseb vddd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNT qb vddd pulseb vssd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* weak cross-coupled pair, pulls the q and qb crossings together
XMPK1 q qb vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNK1 q qb vssd vssd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPK2 qb q vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNK2 qb q vssd vssd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends pfd_flop

.subckt pfd ref fb up upb dn dnb vddd vssd
* up and dn latches
xup ref rst up upb up_inner vddd vssd pfd_flop
xdn fb rst dn dnb dn_inner vddd vssd pfd_flop
* est. wire
Cupinner up_inner vssd 1f
* est. wire
Cdninner dn_inner vssd 1f

* reset gate, 2u stack to keep the loop short
XMPG1 resetb up_inner vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPG2 resetb dn_inner vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNG1 resetb up_inner stack vssd sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNG2 stack dn_inner vssd vssd sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset delay, about 10k and 13.5f
XRD resetb slow vssd rppd w=0.5u l=20u b=0
XCD slow vssd cap_cmim w=3u l=3u
* Weak keeper on slow. Without a DC path beside the rppd the operating point can
* converge to a false solution with slow at -1e15 V. It also fights the discharge
* hardest at ff_cold, which lengthens the shortest pulse there.
XMPH slow rst vddd vddd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPD rst slow vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMND rst slow vssd vssd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* est. wire
Crst rst vssd 2f
.ends pfd
