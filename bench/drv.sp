drv bench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/analog/ring_stage.sp
.include $ROOT/analog/ring_mnand.sp
.include $ROOT/analog/ring_load.sp
* Gmin stepping fails on the floating load midpoints and dynamic nodes, and source stepping converges alone
.options method=trap gminsteps=0

.param fin=1g drop=0 slow=0
.param ton=0.1n toff=1u
.param vrail={vdd-drop}

* Supplies, with the ring's rail below its header
vdd vddd 0 {vdd}
vlogic vlogic 0 {vdd}
vring vring 0 {vrail}

* Band ties, band 0 with the analog slices off or band 31 with them on
vband band 0 {slow*vdd}
vctl vctrl 0 {0.4+0.35*slow}

* Ring-like source
* Inverters on the ring's rail drive the second-stage nodes, with their loads, into the ring's own
* merging NAND, so ring_out has the ring's output stage at any test frequency. The ring's own
* delay stages cannot swing fully above about 1.6 GHz at ss_hot, so they are not used here.
vsrc src 0 pulse(0 {vrail} {0.5/fin} 30p 30p {0.5/fin-30p} {1/fin})
xinva n2a src vring 0 sg13g2_inv_2
xinvb n2b src vring 0 sg13g2_inv_2
xma n2a vlogic ring_out vring 0 ring_mnand
xmb n2b vlogic ring_out vring 0 ring_mnand

* First stages of both rings on ring_out
xa1 ring_out d1a vring 0 ring_stage
xb1 ring_out d1b vring 0 ring_stage

* Stage loads as in the twin ring
xf10 d1a d1b band 0 ring_load side=1.6u wsw=0.3u
xf11 d1a d1b band 0 ring_load side=1.6u wsw=0.3u
xf12 d1a d1b band 0 ring_load side=1.6u wsw=0.3u
xc10 d1a d1b band 0 ring_load side=3.25u wsw=1.2u
xc11 d1a d1b band 0 ring_load side=3.25u wsw=1.2u
xc12 d1a d1b band 0 ring_load side=3.25u wsw=1.2u
xc13 d1a d1b band 0 ring_load side=3.25u wsw=1.2u
xc14 d1a d1b band 0 ring_load side=3.25u wsw=1.2u
xc15 d1a d1b band 0 ring_load side=3.25u wsw=1.2u
xc16 d1a d1b band 0 ring_load side=3.25u wsw=1.2u
xv10 d1a d1b vctrl 0 ring_load side=2.28u wsw=4u lsw=1u
xv11 d1a d1b vctrl 0 ring_load side=1.6u wsw=0.5u lsw=0.5u
xv12 d1a d1b vctrl 0 ring_load side=1.6u wsw=0.5u lsw=1u
xv13 d1a d1b vctrl 0 ring_load side=1.6u wsw=0.2u
xf20 n2a n2b band 0 ring_load side=1.6u wsw=0.3u
xf21 n2a n2b band 0 ring_load side=1.6u wsw=0.3u
xf22 n2a n2b band 0 ring_load side=1.6u wsw=0.3u
xc20 n2a n2b band 0 ring_load side=3.25u wsw=1.2u
xc21 n2a n2b band 0 ring_load side=3.25u wsw=1.2u
xc22 n2a n2b band 0 ring_load side=3.25u wsw=1.2u
xc23 n2a n2b band 0 ring_load side=3.25u wsw=1.2u
xc24 n2a n2b band 0 ring_load side=3.25u wsw=1.2u
xc25 n2a n2b band 0 ring_load side=3.25u wsw=1.2u
xc26 n2a n2b band 0 ring_load side=3.25u wsw=1.2u
xv20 n2a n2b vctrl 0 ring_load side=2.28u wsw=4u lsw=1u
xv21 n2a n2b vctrl 0 ring_load side=1.6u wsw=0.5u lsw=0.5u
xv22 n2a n2b vctrl 0 ring_load side=1.6u wsw=0.5u lsw=1u
xv23 n2a n2b vctrl 0 ring_load side=1.6u wsw=0.2u

* Ring wiring, and the macro's wire from the ring to the driver
cw_d1a d1a 0 5f
cw_d1b d1b 0 5f
cw_n2a n2a 0 5f
cw_n2b n2b 0 5f
cw_out ring_out 0 3f
cw_ring ring_out 0 1f

* Enable from the 50 MHz domain
ven enable 0 pwl(0 0 {ton} 0 {ton+40p} {vdd} {toff} {vdd} {toff+40p} 0)
xen out_en enable vlogic 0 sg13g2_buf_1

xdut ring_out out_en out mmd_tap mon_tap vddd 0 drv

* Clock tree
cout out 0 0.5p

* Divider on mmd_tap at N = 20, running
vsel0 n_sel0 0 0
vsel1 n_sel1 0 0
vsel2 n_sel2 0 {vdd}
vsel3 n_sel3 0 0
vrst mmd_rst 0 0
xmmd mmd_tap n_sel0 n_sel1 n_sel2 n_sel3 mmd_rst fb vddd 0 mmd
cfb fb 0 13f

* Prescaler on mon_tap
xdiv mon_tap ph0 ph1 ph2 ph3 div8 vddd 0 div8
cph0 ph0 0 13f
cph1 ph1 0 13f
cph2 ph2 0 13f
cph3 ph3 0 13f
cdiv div8 0 13f

* Macro wire on each tap
cw_mmd mmd_tap 0 10f
cw_mon mon_tap 0 10f

* Load midpoints at their running level
* From a DC start the first falls of n2a and n2b pull the midpoints below ground, and the
* clamp they meet slows those edges into runts.
.ic v(xf10.mid)={vrail-0.5}
.ic v(xf11.mid)={vrail-0.5}
.ic v(xf12.mid)={vrail-0.5}
.ic v(xc10.mid)={vrail-0.5}
.ic v(xc11.mid)={vrail-0.5}
.ic v(xc12.mid)={vrail-0.5}
.ic v(xc13.mid)={vrail-0.5}
.ic v(xc14.mid)={vrail-0.5}
.ic v(xc15.mid)={vrail-0.5}
.ic v(xc16.mid)={vrail-0.5}
.ic v(xv10.mid)={vrail-0.5}
.ic v(xv11.mid)={vrail-0.5}
.ic v(xv12.mid)={vrail-0.5}
.ic v(xv13.mid)={vrail-0.5}
.ic v(xf20.mid)={vrail-0.5}
.ic v(xf21.mid)={vrail-0.5}
.ic v(xf22.mid)={vrail-0.5}
.ic v(xc20.mid)={vrail-0.5}
.ic v(xc21.mid)={vrail-0.5}
.ic v(xc22.mid)={vrail-0.5}
.ic v(xc23.mid)={vrail-0.5}
.ic v(xc24.mid)={vrail-0.5}
.ic v(xc25.mid)={vrail-0.5}
.ic v(xc26.mid)={vrail-0.5}
.ic v(xv20.mid)={vrail-0.5}
.ic v(xv21.mid)={vrail-0.5}
.ic v(xv22.mid)={vrail-0.5}
.ic v(xv23.mid)={vrail-0.5}

.control
set num_threads=1
save v(ring_out) v(out) v(mmd_tap) v(mon_tap) v(vddd) i(vdd)

* Every meas below writes to /dev/null, so that the log carries only the figures at the end

* Accumulators live in set variables, which outlast each run's plot
set dmin = 100
set dmax = 0
set tmin = 100
set tmax = 0
set perr = 0
* Figures at 1 GHz stay unset words if that point fails, so that they cannot pass as numbers
set duty1g = none
set tduty1g = none
set i1g = none
set dout = none
set dtap = none
set fmax = 0
set broken = 0
set lowfail = 0

* Sweep the input up to the fastest band on the full ring rail, then at lock with the rail
* 0.15 V down, as a saturated header leaves it.
set freqs = ( 0.3e9 1e9 1.6e9 2.1e9 2.3e9 0.3e9 1e9 )
set drops = ( 0 0 0 0 0 0.15 0.15 )
let index = 0
while index lt 7
  let index = index + 1
  set position = "$&index"
  set f = $freqs[$position]
  set drop = $drops[$position]
  let isslow = 1e9 gt $f
  alterparam fin = $f
  alterparam drop = $drop
  alterparam slow = $&isslow
  alterparam ton = 0.1n
  alterparam toff = 1u
  reset
  let tper = 1 / $f
  let tstep = tper / 50
  let tstop = 14 * tper
  tran $&tstep $&tstop 0 $&tstep
  let vm = v(vddd)[0] / 2
  let vr = (v(vddd)[0] - $drop) / 2

  * Count rising edges of the output and both taps over the last four input periods
  let tsettle = 10 * tper
  let n = length(time)
  let late = time[1,n - 1] gt tsettle
  let hi = v(out) gt vm
  let cout = floor(mean((hi[1,n - 1] gt hi[0,n - 2]) * late) * (n - 1) + 0.5)
  let hi = v(mon_tap) gt vm
  let cmon = floor(mean((hi[1,n - 1] gt hi[0,n - 2]) * late) * (n - 1) + 0.5)
  let hi = v(mmd_tap) gt vm
  let cmmd = floor(mean((hi[1,n - 1] gt hi[0,n - 2]) * late) * (n - 1) + 0.5)
  let whole = (cout eq 4) * (cmon eq 4) * (cmmd eq 4)
  meas tran rmax max v(ring_out) from=$&tsettle to=$&tstop > /dev/null
  meas tran rmin min v(ring_out) from=$&tsettle to=$&tstop > /dev/null
  echo "$f Hz, rail drop $drop V: ring_out $&rmin to $&rmax V, $&cout $&cmon $&cmmd rising edges on out, mon_tap and mmd_tap in four periods"

  * Highest frequency on the full rail below which every edge arrives
  if $drop = 0
    if whole
      if $broken = 0
        let x = $f / 1e9
        set fmax = "$&x"
      end
    else
      set broken = 1
    end
  else
    if whole eq 0
      let x = $lowfail + 1
      set lowfail = "$&x"
    end
  end

  * Duty of the output and both taps over the first whole period after ten input periods
  * The ring-like source and the enable synchronizer both take a few periods to settle.
  if whole
    meas tran orise when v(out)=$&vm rise=1 td=$&tsettle > /dev/null
    meas tran ofall when v(out)=$&vm fall=1 td=$&orise > /dev/null
    meas tran onext when v(out)=$&vm rise=2 td=$&tsettle > /dev/null
    meas tran mrise when v(mon_tap)=$&vm rise=1 td=$&tsettle > /dev/null
    meas tran mfall when v(mon_tap)=$&vm fall=1 td=$&mrise > /dev/null
    meas tran mnext when v(mon_tap)=$&vm rise=2 td=$&tsettle > /dev/null
    meas tran drise when v(mmd_tap)=$&vm rise=1 td=$&tsettle > /dev/null
    meas tran dfall when v(mmd_tap)=$&vm fall=1 td=$&drise > /dev/null
    meas tran dnext when v(mmd_tap)=$&vm rise=2 td=$&tsettle > /dev/null
    let duty = 100 * (ofall - orise) / (onext - orise)
    let mduty = 100 * (mfall - mrise) / (mnext - mrise)
    let dduty = 100 * (dfall - drise) / (dnext - drise)
    let eout = abs(onext - orise - tper)
    let emon = abs(mnext - mrise - tper)
    let emmd = abs(dnext - drise - tper)
    let err = eout + (emon - eout) * (emon gt eout)
    let err = err + (emmd - err) * (emmd gt err)
    let err = 100 * err / tper
    echo "$f Hz, rail drop $drop V: out $&duty %, mon_tap $&mduty %, mmd_tap $&dduty %"

    * Running extremes
    let x = $dmin + (duty - $dmin) * (duty lt $dmin)
    set dmin = "$&x"
    let x = $dmax + (duty - $dmax) * (duty gt $dmax)
    set dmax = "$&x"
    let x = $tmin + (mduty - $tmin) * (mduty lt $tmin)
    let x = x + (dduty - x) * (dduty lt x)
    set tmin = "$&x"
    let x = $tmax + (mduty - $tmax) * (mduty gt $tmax)
    let x = x + (dduty - x) * (dduty gt x)
    set tmax = "$&x"
    let x = $perr + (err - $perr) * (err gt $perr)
    set perr = "$&x"
  end

  * Delay, duty and current at 1 GHz on the full rail
  if $f = 1e9
    if $drop = 0
      if whole
        set duty1g = "$&duty"
        let x = (mduty + dduty) / 2
        set tduty1g = "$&x"
        meas tran iavg avg i(vdd) from=orise to=onext > /dev/null
        let x = -iavg * 1e6
        set i1g = "$&x"
        meas tran rin when v(ring_out)=$&vr rise=1 td=$&tsettle > /dev/null
        meas tran rout when v(out)=$&vm rise=1 td=rin > /dev/null
        meas tran rtap when v(mon_tap)=$&vm rise=1 td=rin > /dev/null
        let x = (rout - rin) * 1e12
        set dout = "$&x"
        let x = (rtap - rin) * 1e12
        set dtap = "$&x"
      end
    end
  end
  destroy all
end

* Toggle the enable at eight phases of a 1.6 GHz input
* out_en is high only near lock, at 1.06 GHz at most after a backstop step.
alterparam fin = 1.6e9
alterparam drop = 0
alterparam slow = 0
let tper = 1 / 1.6e9
set tper = "$&tper"
let tstep = tper / 80
let tstop = 19 * tper
set runts = 0
set lowok = 1
set pmin = 100
set pmax = 0
foreach phase 0 1 2 3 4 5 6 7
  let tup = 4 * $tper + $phase * $tper / 8
  let tdown = 11 * $tper + (7 - $phase) * $tper / 8
  alterparam ton = $&tup
  alterparam toff = $&tdown
  reset
  tran $&tstep $&tstop 0 $&tstep

  * Out must be quiet before the enable and once the synchronizer has let go
  let quiet1 = 3 * $tper
  let quiet2 = tdown + 4 * $tper
  meas tran early max v(out) from=$&quiet1 to=$&tup > /dev/null
  meas tran late max v(out) from=$&quiet2 to=$&tstop > /dev/null
  if early gt 0.1
    set lowok = 0
  end
  if late gt 0.1
    set lowok = 0
  end
  set peaks = "$&early $&late"
  linearize v(out) v(vddd)
  let vdd_now = v(vddd)[0]
  let vm = vdd_now / 2
  let n = length(v(out))
  let hi = v(out) gt vm
  let lo10 = v(out) gt 0.1 * vdd_now
  let hi90 = v(out) gt 0.9 * vdd_now

  * Erode the high pulses by 40 % of a period, so that every narrower one vanishes
  let span = floor(0.4 * $tper / tstep)
  let last = n - 1 - span
  let kept = hi[0,last]
  let j = 1
  while j le span
    let kept = kept * hi[j,last + j]
    let j = j + 1
  end
  let m = length(kept)
  * Count rising edges as the mean of a step vector times its length, rounded back to whole edges
  let pulses = floor(mean(hi[1,n - 1] gt hi[0,n - 2]) * (n - 1) + 0.5)
  let wide = floor(mean(kept[1,m - 1] gt kept[0,m - 2]) * (m - 1) + 0.5)
  let short = floor(mean(lo10[1,n - 1] gt lo10[0,n - 2]) * (n - 1) + 0.5) - floor(mean(hi90[1,n - 1] gt hi90[0,n - 2]) * (n - 1) + 0.5)
  let x = $runts + (pulses - wide) + short
  set runts = "$&x"
  echo "enable phase $phase/8: $&pulses pulses, $&wide wide, $&short short of full swing, peak low $peaks V"
  let x = $pmin + (pulses - $pmin) * (pulses lt $pmin)
  set pmin = "$&x"
  let x = $pmax + (pulses - $pmax) * (pulses gt $pmax)
  set pmax = "$&x"
  destroy all
end

echo "f_max_ghz = $fmax"
echo "low_rail_failures = $lowfail"
echo "duty_pct_1g = $duty1g"
echo "duty_pct_min = $dmin"
echo "duty_pct_max = $dmax"
echo "tap_duty_pct_1g = $tduty1g"
echo "tap_duty_pct_min = $tmin"
echo "tap_duty_pct_max = $tmax"
echo "period_error_pct_max = $perr"
echo "t_in_out_ps = $dout"
echo "t_in_tap_ps = $dtap"
echo "i_avg_ua_1g = $i1g"
echo "runt_count = $runts"
echo "gated_low_ok = $lowok"
echo "enabled_pulses_min = $pmin"
echo "enabled_pulses_max = $pmax"
.endc

.end
