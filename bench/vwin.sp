Window comparator testbench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2

* Levels for the overdrive check, set to 2 mV around each trip point after the ramp run.
* They start far from the thresholds, because a copy held near balance cycle after cycle
* stalls the simulator (timestep too small).
.param high_above=0.8 high_below=0.55 low_below=0.35 low_above=0.6

Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}

* Thresholds
Vtl vtl 0 0.47
Vth vth 0 0.68

* Reference clock, 50 MHz
Vref ref_in 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
Xbref ref ref_in vdd 0 sg13g2_buf_4

* Slow ramp on vctrl behind the filter resistor, with C1 as its load
Vramp ramp 0 pwl(0 0.40 0.5u 0.40 6.5u 0.75 7u 0.75 13u 0.40)
Rramp ramp vfilt 30k
Cfilt vfilt 0 20p
* Carries the current that the comparators draw from vctrl, integrated on Cq (1 mV per fC)
Vsense vfilt vctrl 0
Fq 0 qsum Vsense 1
Cq qsum 0 1p
Rq qsum 0 1e12

xdut vctrl vtl vth ref vc_high vc_low vdda 0 vwin

* Next stages
Xlh nc_high vc_high vdd 0 sg13g2_inv_1
Xll nc_low vc_low vdd 0 sg13g2_inv_1

* Overdrive check: a second copy sees trip +2, trip -2 mV at the high, then the low threshold
Vod od_ctrl 0 pwl(0 {high_above} 15n {high_above} 15.05n {high_below} 35n {high_below} 35.05n {low_below}
+ 55n {low_below} 55.05n {low_above} 75n {low_above} 75.05n {high_above} 95n {high_above} 95.05n {high_below}
+ 115n {high_below} 115.05n {low_below} 135n {low_below} 135.05n {low_above} 155n {low_above} 155.05n 0.575)
xod od_ctrl vtl vth ref od_high od_low vdd 0 vwin
Xoh nod_high od_high vdd 0 sg13g2_inv_1
Xol nod_low od_low vdd 0 sg13g2_inv_1

.ic v(vfilt)=0.40 v(vctrl)=0.40 v(qsum)=0
* Shunt every node with 1 Tohm and keep the step at 1 ns, because longer steps or gear
* integration stopped with timestep too small on the clock nodes
.option rshunt=1e12

.control
set num_threads=1

* Ramp up and down across both thresholds
tran 1n 13.2u
let half = v(vdda)[0]/2
meas tran t_high_up when v(vc_high)=$&half rise=1 td=0.3u
meas tran t_high_down when v(vc_high)=$&half fall=1 td=0.3u
meas tran t_low_up when v(vc_low)=$&half fall=1 td=0.3u
meas tran t_low_down when v(vc_low)=$&half rise=1 td=0.3u
meas tran v_high_up find v(vctrl) at=$&t_high_up
meas tran v_high_down find v(vctrl) at=$&t_high_down
meas tran v_low_up find v(vctrl) at=$&t_low_up
meas tran v_low_down find v(vctrl) at=$&t_low_down
let trip_high_up_mv = v_high_up*1e3
let trip_high_down_mv = v_high_down*1e3
let trip_low_up_mv = v_low_up*1e3
let trip_low_down_mv = v_low_down*1e3
let trip_high = (v_high_up + v_high_down)/2
let trip_low = (v_low_up + v_low_down)/2
let offset_high_mv = (trip_high - 0.68)*1e3
let offset_low_mv = (trip_low - 0.47)*1e3
echo "trip_high_up_mv = $&trip_high_up_mv"
echo "trip_high_down_mv = $&trip_high_down_mv"
echo "trip_low_up_mv = $&trip_low_up_mv"
echo "trip_low_down_mv = $&trip_low_down_mv"
echo "offset_high_mv = $&offset_high_mv"
echo "offset_low_mv = $&offset_low_mv"

* Kickback: charge drawn from vctrl while evaluating, at 0.41, 0.575 and 0.74 V
meas tran q_low_start find v(qsum) at=1.003u
meas tran q_low_end find v(qsum) at=1.013u
meas tran q_mid_start find v(qsum) at=3.503u
meas tran q_mid_end find v(qsum) at=3.513u
meas tran q_high_start find v(qsum) at=6.603u
meas tran q_high_end find v(qsum) at=6.613u
let q_low = q_low_end - q_low_start
let q_mid = q_mid_end - q_mid_start
let q_high = q_high_end - q_high_start
let q_kick_fc = max(abs(q_low), max(abs(q_mid), abs(q_high)))*1e3
echo "q_kick_fc = $&q_kick_fc"

meas tran iavg avg i(Vdda) from=0.5u to=13u
let i_avg_ua = -iavg*1e6
echo "i_avg_ua = $&i_avg_ua"

* Clock to output at 2 mV beyond each measured trip point
let above = trip_high + 0.002
let below = trip_high - 0.002
alterparam high_above = $&above
alterparam high_below = $&below
let above = trip_low + 0.002
let below = trip_low - 0.002
alterparam low_above = $&above
alterparam low_below = $&below
reset
tran 1n 160n
let half = v(vdd)[0]/2
meas tran e5 when v(ref)=$&half rise=5
meas tran e6 when v(ref)=$&half rise=6
meas tran e7 when v(ref)=$&half rise=7
meas tran e8 when v(ref)=$&half rise=8
meas tran o5 when v(od_high)=$&half rise=1 td=80n
meas tran o6 when v(od_high)=$&half fall=1 td=100n
meas tran o7 when v(od_low)=$&half rise=1 td=120n
meas tran o8 when v(od_low)=$&half fall=1 td=140n
let slowest = max(o5 - e5, max(o6 - e6, max(o7 - e7, o8 - e8)))
let t_resolve_ns = slowest*1e9
echo "t_resolve_ns = $&t_resolve_ns"
.endc

.end
