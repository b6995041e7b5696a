Loop filter testbench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2
.param vstart=0 sel0=1 sel1=0

Vdda vdda 0 {vdd}
Vbench vbench 0 {vdd}

* Power-up edges from the logic: bias_en and preset rise together, preset falls at 900 ns
* Control lines come through 1 kohm. With stdcell buffers on them, the transient stopped
* with timestep too small at a buffer's inner node.
Ven en_src 0 pwl(0 0 20n 0 20.05n {vdd})
Vpre pre_src 0 pwl(0 0 20n 0 20.05n {vdd} 900n {vdd} 900.05n 0)
Vsel0 sel0_src 0 {sel0*vdd}
Vsel1 sel1_src 0 {sel1*vdd}
Rben en_src bias_en 1k
Rbpre pre_src preset 1k
Rbsel0 sel0_src preset_sel0 1k
Rbsel1 sel1_src preset_sel1 1k

* Bias and its taps
xbias vdda 0 bias_en bias_en ibp ibn vhdr vlo vtl vmid vth vhi bias

* Filter under test, on its own supply so that the preset string's current can be read
Vlpf vlpf 0 {vdd}
xdut vctrl vc1 preset preset_sel0 preset_sel1 vlo vmid vhi vlpf 0 lpf

* Pump on vctrl, held off at trim code 20 as during the bias step
Rbfast faster 0 1k
Rbslow slower 0 1k
Rbpump pump_en 0 1k
Rbt0 trim0 0 1k
Rbt1 trim1 0 1k
Rbt2 trim2 vbench 1k
Rbt3 trim3 0 1k
Rbt4 trim4 vbench 1k
Rbt5 trim5 0 1k
xcp faster slower trim0 trim1 trim2 trim3 trim4 trim5 pump_en ibp ibn vctrl vdda 0 cp

* Ring on vctrl, band 15, held stopped so that only its analog gates load vctrl
Rbring ring_en 0 1k
Rbon band_on vbench 1k
Rboff band_off 0 1k
xring vctrl band_on band_on band_on band_on band_on band_on band_off band_off band_off band_off
+ ring_en vhdr ring_out vdda 0 twinring
Xload ring_load_out ring_out vbench 0 sg13g2_inv_1

* Comparators on vc1, held in reset with the reference low. Clocked, they made this deck
* stop with timestep too small at static nodes. The vwin bench clocks them and measures
* their kickback on vc1, about 0.1 mV.
Rref ref 0 1k
xvwin vc1 vtl vth ref vc_high vc_low vdda 0 vwin

* Logic inputs, a stdcell gate each
Xlh nc_high vc_high vbench 0 sg13g2_inv_1
Xll nc_low vc_low vbench 0 sg13g2_inv_1

* Second filter, preset held low, for the leakage and the R, C1 and C2 fit
Rbiso iso_pre 0 1k
xiso iso_vctrl iso_vc1 iso_pre iso_pre iso_pre vlo vmid vhi vdda 0 lpf
Vhold iso_vctrl 0 dc 0.575 ac 1

.ic v(vc1)={vstart} v(vctrl)={vstart}

* Use Gear and put 10 aF and 1 Tohm on every node, as in the vwin bench, because the
* transient stopped with timestep too small at static nodes in some runs and corners.
* The shunt draws under 1 pA from vc1.
.options method=gear rshunt=1e12 cshunt=1e-17

.control
set num_threads=1
op
let supply = v(vdda)
set vsup = "$&supply"

* Fit R and C1 near the zero from the vc1 to vctrl ratio, and C2 where R isolates C1
ac lin 1 265k 265k
let w = 2*pi*real(frequency)
let hr = real(v(iso_vc1))
let hi = imag(v(iso_vc1))
let y = -i(Vhold)
let c1 = -real(y)/(w*hi)
let r = -hi/(hr*hr + hi*hi)/(w*c1)
set c1_fit = "$&c1"
set r_fit = "$&r"
ac lin 1 20meg 20meg
let w = 2*pi*real(frequency)
let y = -i(Vhold)
let c2 = imag(y)/w - $c1_fit*real(v(iso_vc1))
let r_kohm = $r_fit/1e3
let c1_pf = $c1_fit*1e12
let c2_pf = c2*1e12
echo "r_kohm = $&r_kohm"
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"

* Settle onto each tap from the far end of the range, counted from bias_en, then release
* Runs: 00 from vdda, 01 from 0 V, 11 from vdda, 10 from 0 V
set worst_lo = 0
set worst_mid = 0
set worst_hi = 0
set inject_max = 0
set error_max = 0
set string_max = 0
foreach run 0 1 2 3
  if $run = 0
    alterparam sel0 = 0
    alterparam sel1 = 0
    alterparam vstart = $vsup
  end
  if $run = 1
    alterparam sel0 = 1
    alterparam vstart = 0
  end
  if $run = 2
    alterparam sel1 = 1
    alterparam vstart = $vsup
  end
  if $run = 3
    alterparam sel0 = 0
    alterparam vstart = 0
  end
  reset
  tran 2n 1u

  * pick the tap that this code selects
  let tap = v(vmid)
  if $run = 0
    let tap = v(vlo)
  end
  if $run = 3
    let tap = v(vhi)
  end

  * Take the last exit from 2 mV about the tap's settled value, because the tap itself
  * jumps by more than 2 mV when the switch gates move at the release.
  let half = $vsup/2
  meas tran t_enable when v(bias_en)=$&half rise=1
  meas tran v_tap find tap at=890n
  let gap = abs(v(vctrl) - v_tap)
  meas tran t_last when gap=0.002 cross=last
  let settle = (t_last - t_enable)*1e9
  meas tran v_before find v(vctrl) at=890n
  meas tran i_preset avg i(Vlpf) from=850n to=890n
  meas tran v_after find v(vctrl) at=1u
  let inject = abs(v_after - v_before)*1e3
  let error = abs(v_before - v_tap)*1e3
  set here = "$&settle"
  set inject_here = "$&inject"
  set error_here = "$&error"
  let i_string = -i_preset*1e6
  set string_here = "$&i_string"
  echo "run $run: settled in $here ns, error $error_here mV, release step $inject_here mV"
  if $run = 0
    set worst_lo = $here
  end
  if $run = 3
    set worst_hi = $here
  end
  if $run > 0
    if $run < 3
      if $here > $worst_mid
        set worst_mid = $here
      end
    end
  end
  if $inject_here > $inject_max
    set inject_max = $inject_here
  end
  if $error_here > $error_max
    set error_max = $error_here
  end
  if $string_here > $string_max
    set string_max = $string_here
  end
  destroy all
end
echo "t_settle_lo_ns = $worst_lo"
echo "t_settle_mid_ns = $worst_mid"
echo "t_settle_hi_ns = $worst_hi"
echo "v_err_settled_mv = $error_max"
echo "q_inject_mv = $inject_max"
echo "i_preset_string_ua = $string_max"

* Leakage of the off switches at vtl, vmid and vth, at this corner and then at 125 C
set leak = 0
set leak_hot = 0
foreach hot 0 1
  if $hot = 1
    option temp=125
  end
  foreach point 0 1 2
    op
    let v_hold = v(vmid)
    if $point = 0
      let v_hold = v(vtl)
    end
    if $point = 2
      let v_hold = v(vth)
    end
    alter Vhold dc = $&v_hold
    op
    let current = abs(i(Vhold))*1e9
    set here = "$&current"
    if $hot = 1
      if $here > $leak_hot
        set leak_hot = $here
      end
    else
      if $here > $leak
        set leak = $here
      end
    end
  end
end
echo "i_leak_na = $leak"
echo "i_leak_hot_na = $leak_hot"
.endc

.end
