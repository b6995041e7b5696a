Supply pushing through the header gate filter
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, vdda stepped by 5% at 740 ns
.param from=1 to=1
Vdda vdda 0 pwl(0 {from*vdd} 740n {from*vdd} 741n {to*vdd})
Vlogic vlogic 0 {vdd}

* start order, ring_en at 5 ns and hdr_rel at 690 ns
* The bypass settles the ring's start on the header's gate before the filter is let in.
Vren ring_src 0 pwl(0 0 5n 0 5.05n {vdd})
Xbren ring_en ring_src vlogic 0 sg13g2_buf_1
Vrel rel_src 0 pwl(0 0 690n 0 690.05n {vdd})
Xbrel hdr_rel rel_src vlogic 0 sg13g2_buf_1

* bias with the pump's mirror gates on its outputs
xbias vdda 0 vdda hdr_rel ibp ibn vhdr vlo vtl vmid vth vhi bias
Cibp ibp vdda 300f
Cibn ibn 0 20f

* twin ring at band 15, vctrl held at the nominal vmid as the loop filter holds it
xring vctl vlogic vlogic vlogic vlogic vlogic vlogic 0 0 0 0 ring_en vhdr ring_out vdda 0 twinring
Vctl vctl 0 {0.47917*vdd}
Cout ring_out 0 10f

.control
set num_threads=1
option method=gear

* unstepped reference
* The twin ring's frequency still drifts by up to 0.3% between the windows, so every jump is taken
* against this run in the same window.
alterparam from=1
alterparam to=1
reset
tran 0.1n 800n
meas tran vdd_nom avg v(vdda) from=700n to=740n
meas tran a1 when v(ring_out)=0.4 rise=1 td=700n
meas tran a2 when v(ring_out)=0.4 rise=21 td=700n
meas tran b1 when v(ring_out)=0.4 rise=1 td=760n
meas tran b2 when v(ring_out)=0.4 rise=21 td=760n
let f_before = 20/(a2 - a1)
let f_after = 20/(b2 - b1)
let drift_pct = 100*(f_after/f_before - 1)
set f_before = "$&f_before"
set f_after = "$&f_after"
set vdd_nom = "$&vdd_nom"
echo "drift_pct = $&drift_pct"

* step up
alterparam to=1.05
reset
tran 0.1n 800n
meas tran b1 when v(ring_out)=0.4 rise=1 td=760n
meas tran b2 when v(ring_out)=0.4 rise=21 td=760n
meas tran hdr_before avg v(vhdr) from=700n to=740n
meas tran hdr_after avg v(vhdr) from=760n to=800n
let f_up = 20/(b2 - b1)
let vhdr_up = (hdr_after - hdr_before)*1e3
set f_up = "$&f_up"
set vhdr_up = "$&vhdr_up"

* settled at the higher supply
alterparam from=1.05
reset
tran 0.1n 800n
meas tran a1 when v(ring_out)=0.4 rise=1 td=700n
meas tran a2 when v(ring_out)=0.4 rise=21 td=700n
let f_high = 20/(a2 - a1)
set f_high = "$&f_high"

* step down
alterparam from=1
alterparam to=0.95
reset
tran 0.1n 800n
meas tran b1 when v(ring_out)=0.4 rise=1 td=760n
meas tran b2 when v(ring_out)=0.4 rise=21 td=760n
let f_down = 20/(b2 - b1)
set f_down = "$&f_down"

* settled at the lower supply
alterparam from=0.95
reset
tran 0.1n 800n
meas tran a1 when v(ring_out)=0.4 rise=1 td=700n
meas tran a2 when v(ring_out)=0.4 rise=21 td=700n
let f_low = 20/(a2 - a1)

* jumps in % of the unstepped frequency, and in %/V of the step
let step_v = 0.05*$vdd_nom
let f_mhz = $f_before/1e6
let up_fast_pct = 100*($f_up/$f_after - 1)
let up_settled_pct = 100*($f_high/$f_before - 1)
let down_fast_pct = 100*($f_down/$f_after - 1)
let down_settled_pct = 100*(f_low/$f_before - 1)
let fast_pct_per_v = (up_fast_pct - down_fast_pct)/(2*step_v)
let settled_pct_per_v = (up_settled_pct - down_settled_pct)/(2*step_v)
let vhdr_step_mv = $vhdr_up
echo "f_mhz = $&f_mhz"
echo "up_fast_pct = $&up_fast_pct"
echo "up_settled_pct = $&up_settled_pct"
echo "down_fast_pct = $&down_fast_pct"
echo "down_settled_pct = $&down_settled_pct"
echo "fast_pct_per_v = $&fast_pct_per_v"
echo "settled_pct_per_v = $&settled_pct_per_v"
echo "vhdr_step_mv = $&vhdr_step_mv"
.endc

.end
