drv bench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2
.param fin=1g vh=0.95
.param ton=0.1n toff=1u

* Supplies, the enable buffer on its own rail
vdd vddd 0 {vdd}
vlogic vlogic 0 {vdd}

* Ring node: reduced swing, edges of a third of the period
vin src 0 pulse(0 {vh} 0 {1/(3*fin)} {1/(3*fin)} {1/(6*fin)} {1/fin})
rin src in 2k

* Enable from the 50 MHz domain
ven enable 0 pwl(0 0 {ton} 0 {ton+40p} {vdd} {toff} {vdd} {toff+40p} 0)
xen out_en enable vlogic 0 sg13g2_buf_1

xdut in out_en out mmd_tap mon_tap vddd 0 drv

* Clock tree and the two counters' first stages with their wires
cout out 0 0.5p
cmmd mmd_tap 0 15f
cmon mon_tap 0 15f

.control
set num_threads=1
* Results live in the const plot, so every later plot sees them
let vm = 0.6
let duty_1g = 0
let tduty_1g = 0
let iavg_1g = 0
let delay = 0
let cin = 0
let dmin = 100
let dmax = 0
let tdmin = 100
let tdmax = 0

* Sweep frequency and ring swing with the output enabled
foreach swing 0.95 0.85
foreach f 0.5e9 1e9 1.6e9
  alterparam fin = $f
  alterparam vh = $swing
  alterparam ton = 0.1n
  alterparam toff = 1u
  reset
  let tper = 1 / $f
  let tstep = tper / 50
  let tstop = 12 * tper
  tran $&tstep $&tstop
  let vm = v(vddd)[0] / 2
  meas tran orise when v(out)=vm rise=7
  meas tran ofall when v(out)=vm fall=7
  meas tran onext when v(out)=vm rise=8
  meas tran trise when v(mon_tap)=vm rise=7
  meas tran tfall when v(mon_tap)=vm fall=7
  meas tran tnext when v(mon_tap)=vm rise=8
  let duty = 100 * (ofall - orise) / (onext - orise)
  let tduty = 100 * (tfall - trise) / (tnext - trise)
  echo "$f Hz, $swing V: duty $&duty %, tap $&tduty %"
  if duty lt dmin
    let dmin = duty
  end
  if duty gt dmax
    let dmax = duty
  end
  if tduty lt tdmin
    let tdmin = tduty
  end
  if tduty gt tdmax
    let tdmax = tduty
  end
  if $f = 1e9
    if $swing = 0.95
      let duty_1g = duty
      let tduty_1g = tduty
      meas tran iavg avg i(vdd) from=orise to=onext
      let iavg_1g = -iavg * 1e6
      meas tran tin when v(in)=0.475 rise=7
      meas tran tout when v(out)=vm rise=1 td=tin
      let delay = (tout - tin) * 1e12
      * Charge drawn through rin over one rise and the high plateau
      let tedge = 6 * tper
      let tflat = 6.5 * tper
      meas tran qin integ i(vin) from=tedge to=tflat
      let cin = -qin / 0.95 * 1e15
    end
  end
end
end

* Toggle the enable at eight phases of a 1.6 GHz clock
setplot const
alterparam fin = 1.6e9
alterparam vh = 0.95
let tper = 625p
let tstep = 5p
let runts = 0
let lowok = 1
let pmin = 100
let pmax = 0
let tup = 0
let tdown = 0
let early = 0
let late = 0
foreach phase 0 1 2 3 4 5 6 7
  setplot const
  let tup = 4 * tper + $phase * tper / 8
  let tdown = 14 * tper + (7 - $phase) * tper / 8
  alterparam ton = $&tup
  alterparam toff = $&tdown
  reset
  tran 5p 22n
  * Out must be quiet before the enable and once the synchronizer has let go
  let quiet1 = 3 * tper
  let quiet2 = tdown + 4 * tper
  meas tran early max v(out) from=quiet1 to=tup
  meas tran late max v(out) from=quiet2 to=22n
  if early gt 0.1
    let lowok = 0
  end
  if late gt 0.1
    let lowok = 0
  end
  linearize v(out) v(vddd)
  let vdd_now = v(vddd)[0]
  let vm = vdd_now / 2
  let n = length(v(out))
  let hi = v(out) gt vm
  let lo10 = v(out) gt 0.1 * vdd_now
  let hi90 = v(out) gt 0.9 * vdd_now
  * Erode the high pulses by 40 % of a period, so each narrower one vanishes
  let span = floor(0.4 * tper / tstep)
  let last = n - 1 - span
  let kept = hi[0,last]
  let j = 1
  while j le span
    let kept = kept * hi[j,last + j]
    let j = j + 1
  end
  let m = length(kept)
  let pulses = mean(hi[1,n - 1] gt hi[0,n - 2]) * (n - 1)
  let wide = mean(kept[1,m - 1] gt kept[0,m - 2]) * (m - 1)
  let low_swing = mean(lo10[1,n - 1] gt lo10[0,n - 2]) * (n - 1) - mean(hi90[1,n - 1] gt hi90[0,n - 2]) * (n - 1)
  let runts = runts + (pulses - wide) + low_swing
  echo "enable phase $phase/8: $&pulses pulses, $&wide wide, $&low_swing short of full swing, peak low $&early $&late V"
  if pulses lt pmin
    let pmin = pulses
  end
  if pulses gt pmax
    let pmax = pulses
  end
end

echo "duty_pct_1g = $&duty_1g"
echo "duty_pct_min = $&dmin"
echo "duty_pct_max = $&dmax"
echo "tap_duty_pct_1g = $&tduty_1g"
echo "tap_duty_pct_min = $&tdmin"
echo "tap_duty_pct_max = $&tdmax"
echo "t_in_out_ps = $&delay"
echo "c_in_ff = $&cin"
echo "i_avg_ua_1g = $&iavg_1g"
echo "runt_count = $&runts"
echo "gated_low_ok = $&lowok"
echo "enabled_pulses_min = $&pmin"
echo "enabled_pulses_max = $&pmax"
.endc

.end
