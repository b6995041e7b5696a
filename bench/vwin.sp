Window comparator testbench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2

Vdda vdda 0 {vdd}
Vbench vbench 0 {vdd}

* Bias and its taps, enabled from the start, so that its enable carries no edge
xbias vdda 0 vdda vdda ibp ibn vhdr vlo vtl vmid vth vhi bias

* Pump enable edge
* Control lines come through 1 kohm. With stdcell buffers on them, the transient stopped
* with timestep too small at a buffer's inner node once the comparators ran.
Ven en_src 0 pwl(0 0 10n 0 10.05n {vdd})

* Filter, preset to vlo, then to vhi
* Low side: preset until 200 ns, up for 2.5 us, down for 2.5 us, hold 200 ns
* High side: preset from 5.4 to 5.8 us, down for 2.5 us, up for 2.5 us, hold 200 ns
* The ramps cross the threshold with the code-1 current at ss -40 C (about 1.4 uA), and
* equal times up and down bring vc1 back across it at the fastest corner too.
Vpre pre_src 0 pwl(0 0 10n 0 10.05n {vdd} 200n {vdd} 200.05n 0 5.4u 0 5.40005u {vdd} 5.8u {vdd} 5.80005u 0)
Vsel1 sel1_src 0 pwl(0 0 5.3u 0 5.30005u {vdd})
Rbpre pre_src preset 1k
Rbsel0 preset_sel0 0 1k
Rbsel1 sel1_src preset_sel1 1k
xlpf vctrl vc1 preset preset_sel0 preset_sel1 vlo vmid vhi vdda 0 lpf

* Pump at code 1 ramps vc1 by about 60 mV a microsecond
Vslow slow_src 0 pwl(0 0 200n 0 200.05n {vdd} 2.7u {vdd} 2.70005u 0 8.3u 0 8.30005u {vdd} 10.8u {vdd} 10.80005u 0)
Vfast fast_src 0 pwl(0 0 2.7u 0 2.70005u {vdd} 5.2u {vdd} 5.20005u 0 5.8u 0 5.80005u {vdd} 8.3u {vdd} 8.30005u 0)
Rbslow slow_src slower 1k
Rbfast fast_src faster 1k
Rbpump en_src pump_en 1k
Rbt0 trim0 vbench 1k
Rbt1 trim1 0 1k
Rbt2 trim2 0 1k
Rbt3 trim3 0 1k
Rbt4 trim4 0 1k
Rbt5 trim5 0 1k
xcp faster slower trim0 trim1 trim2 trim3 trim4 trim5 pump_en ibp ibn vctrl vdda 0 cp

* Comparators under test on their own supply, with the current into their vc1 input measured
* Reference, 50 MHz through a stdcell buffer
Vref ref_src 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
Xbref ref ref_src vbench 0 sg13g2_buf_4
Vsense vc1 vc1_in 0
Vcmp vcmp 0 {vdd}
xdut vc1_in vtl vth ref vc_high vc_low vcmp 0 vwin

* Logic inputs, a stdcell gate each
* A flip-flop clocked by the same reference made the transient stop with timestep too
* small when the comparator output changed just after the clock edge.
Xlh nc_high vc_high vbench 0 sg13g2_inv_1
Xll nc_low vc_low vbench 0 sg13g2_inv_1

.ic v(vc1)={vdd/3} v(vctrl)={vdd/3}

* Use Gear and put 10 aF and 1 Tohm on every node, because without them the transient
* stops with timestep too small at a static stdcell node once the comparators run (at
* 25 ns to 8 us, in different runs and corners). The shunt draws under 1 pA from vc1.
.options method=gear rshunt=1e12 cshunt=1e-17

.control
set num_threads=1
tran 2n 11u
let half = v(vdda)[0]/2
set hv = "$&half"

* Kickback over the last reference cycle of each hold, near vtl and near vth, once vctrl
* has settled from the pump's last pulse
set q_max = 0
set dv_max = 0
set tap_max = 0
foreach start 5.36u 10.96u
  let e_start = $start + 5n
  let e_mid = e_start + 10n
  let e_end = e_start + 20n
  meas tran q_eval integ i(Vsense) from=$&e_start to=$&e_mid
  meas tran vc1_top max v(vc1) from=$&e_start to=$&e_end
  meas tran vc1_bottom min v(vc1) from=$&e_start to=$&e_end
  meas tran tl_top max v(vtl) from=$&e_start to=$&e_end
  meas tran tl_bottom min v(vtl) from=$&e_start to=$&e_end
  meas tran th_top max v(vth) from=$&e_start to=$&e_end
  meas tran th_bottom min v(vth) from=$&e_start to=$&e_end
  let q = abs(q_eval)*1e15
  let dv = (vc1_top - vc1_bottom)*1e6
  let dtap = (tl_top - tl_bottom)*1e6
  if th_top - th_bottom > tl_top - tl_bottom
    let dtap = (th_top - th_bottom)*1e6
  end
  set q_here = "$&q"
  set dv_here = "$&dv"
  set tap_here = "$&dtap"
  if $q_here > $q_max
    set q_max = $q_here
  end
  if $dv_here > $dv_max
    set dv_max = $dv_here
  end
  if $tap_here > $tap_max
    set tap_max = $tap_here
  end
end

meas tran iavg avg i(Vcmp) from=0.5u to=5.2u
let i_avg_ua = -iavg*1e6
set supply_ua = "$&i_avg_ua"

* Sample vc1 and the taps 1 ns before each reference edge and the outputs 15 ns after it.
* On the 2 ns grid, edge k at 5 + 20k ns has its samples at rows 2 + 10k and 10 + 10k.
set tran_plot = $curplot
linearize v(vc1) v(vtl) v(vth) v(vc_low) v(vc_high)
let s_vc1 = v(vc1)
let s_vtl = v(vtl)
let s_vth = v(vth)
let s_low = v(vc_low)
let s_high = v(vc_high)

* Walk the four ramps (1 low up, 2 low down, 3 high down, 4 high up) and keep the edge at which each output first takes its new value
* Low up: edges 10 to 135, vc_low falls. Low down: 135 to 260, vc_low rises.
* High down: 290 to 415, vc_high falls. High up: 415 to 540, vc_high rises.
set flips = 0
foreach side 1 2 3 4
  if $side = 1
    let k = 10
    let k_end = 135
    let want = 0
  end
  if $side = 2
    let k = 135
    let k_end = 260
    let want = 1
  end
  if $side = 3
    let k = 290
    let k_end = 415
    let want = 0
  end
  if $side = 4
    let k = 415
    let k_end = 540
    let want = 1
  end
  let found = 0
  let changes = 0
  while k lt k_end
    let k = k + 1
    if $side lt 3
      let now = s_low[10 + 10*k] gt $hv
      let before = s_low[10*k] gt $hv
      let tap = s_vtl[2 + 10*k]
    else
      let now = s_high[10 + 10*k] gt $hv
      let before = s_high[10*k] gt $hv
      let tap = s_vth[2 + 10*k]
    end
    if now ne before
      let changes = changes + 1
      if found eq 0
        if now eq want
          let found = k
          let trip = (s_vc1[2 + 10*k] + s_vc1[2 + 10*(k - 1)])/2
          let step = abs(s_vc1[2 + 10*k] - s_vc1[2 + 10*(k - 1)])*1e3
          let tap_there = tap
        end
      end
    end
  end
  set changes_here = "$&changes"
  let flips = $flips + changes
  set flips = "$&flips"
  if found eq 0
    echo "ramp $side: no decision change"
    set trip_{$side} = 0
    set tap_{$side} = 0
    set edge_{$side} = 0
  else
    let edge_time = 5n + 20n*found
    set trip_{$side} = "$&trip"
    set tap_{$side} = "$&tap_there"
    set edge_{$side} = "$&edge_time"
    echo "ramp $side: trip at $&trip V between samples $&step mV apart, $changes_here changes"
  end
end

* Time from the buffered edge to the output's change, on the full-resolution transient
setplot $tran_plot
set resolve_max = 0
foreach side 1 2 3 4
  if $side = 1
    set edge = $edge_1
  end
  if $side = 2
    set edge = $edge_2
  end
  if $side = 3
    set edge = $edge_3
  end
  if $side = 4
    set edge = $edge_4
  end
  let early = $edge - 2n
  meas tran t_ref when v(ref)=$hv rise=1 td=$&early
  if $side lt 3
    meas tran t_out when v(vc_low)=$hv cross=1 td=$&t_ref
  else
    meas tran t_out when v(vc_high)=$hv cross=1 td=$&t_ref
  end
  let resolve = (t_out - t_ref)*1e9
  set here = "$&resolve"
  if $here > $resolve_max
    set resolve_max = $here
  end
end

* Trip points against the taps of this corner's supply
let trip_low = ($trip_1 + $trip_2)/2
let trip_high = ($trip_3 + $trip_4)/2
let tap_low = ($tap_1 + $tap_2)/2
let tap_high = ($tap_3 + $tap_4)/2
let trip_low_mv = trip_low*1e3
let trip_high_mv = trip_high*1e3
let v_tl_mv = tap_low*1e3
let v_th_mv = tap_high*1e3
let offset_low_mv = (trip_low - tap_low)*1e3
let offset_high_mv = (trip_high - tap_high)*1e3
let hyst_low_mv = ($trip_2 - $trip_1)*1e3
let hyst_high_mv = ($trip_4 - $trip_3)*1e3
echo "trip_low_mv = $&trip_low_mv"
echo "trip_high_mv = $&trip_high_mv"
echo "v_tl_mv = $&v_tl_mv"
echo "v_th_mv = $&v_th_mv"
echo "offset_low_mv = $&offset_low_mv"
echo "offset_high_mv = $&offset_high_mv"
echo "hyst_low_mv = $&hyst_low_mv"
echo "hyst_high_mv = $&hyst_high_mv"
echo "decision_changes = $flips"
echo "t_resolve_ns = $resolve_max"
echo "q_kick_fc = $q_max"
echo "v_kick_vc1_uv = $dv_max"
echo "v_kick_tap_uv = $tap_max"
echo "i_avg_ua = $supply_ua"
.endc

.end
