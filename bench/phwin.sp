phwin testbench
.include sg13g2_stdcell.spice
.options method=trap klu

* reference edges at the buffer input, set by the control loop
.param r1=100n r2=120n r3=140n r4=160n
.param e=40p

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vbench vbench 0 {vdd}

* bias and pump as in the macro, code 32
xbias vdda 0 vdda vdda ibp ibn vhdr vlo vtl vmid vth vhi bias
xcp up dn 0 0 0 0 0 vdda vdda ibp ibn vctrl vdda 0 cp
* hold vctrl at vmid in place of the filter, which does not reach up or dn
vhold vctrl 0 0.575

* divider at N = 20 on a 1 GHz clock through a real buffer
vclk clk_src 0 pulse(0 {vdd} 0 40p 40p 460p 1n)
xclkbuf mmd_in clk_src vbench 0 sg13g2_buf_4
* est. wire
cmmd mmd_in 0 10f
vrst rst_src 0 pwl(0 {vdd} 2.5n {vdd} 2.54n 0)
xrstbuf mmd_rst rst_src vbench 0 sg13g2_buf_1
xmmd mmd_in 0 0 vddd 0 mmd_rst fb vddd 0 mmd

* one reference edge for each trial, high for 10 ns
vref ref_src 0 pwl(0 0 {r1} 0 {r1+e} {vdd} {r1+10n} {vdd} {r1+10n+e} 0
+ {r2} 0 {r2+e} {vdd} {r2+10n} {vdd} {r2+10n+e} 0
+ {r3} 0 {r3+e} {vdd} {r3+10n} {vdd} {r3+10n+e} 0
+ {r4} 0 {r4+e} {vdd} {r4+10n} {vdd} {r4+10n+e} 0)
xrefbuf ref ref_src vbench 0 sg13g2_buf_4

* detector and phase window
xpfd ref fb up upb dn dnb vddd 0 pfd
xdut ref fb up dn err1 err2 vddd 0 phwin

* wiring and logic inputs as in the macro
cw_ref ref 0 20f
cw_fb fb 0 10f
cw_up up 0 5f
cw_upb upb 0 3f
cw_dn dn 0 5f
cw_dnb dnb 0 3f
cin_up up 0 3f
cin_dn dn 0 3f
cin_err1 err1 0 3f
cin_err2 err2 0 3f

.control
set num_threads=1
save v(ref) v(fb) v(err1) v(err2) v(vddd)
op
let level = v(vddd)/2
set half = "$&level"

* Start each threshold's bracket in ns, with neither end measured yet.
* Trials go late, early, late, early, the first pair aimed at err1 and the second at err2.
set lo1l = 0.3
set hi1l = 2.4
set lo1e = 0.3
set hi1e = 2.4
set lo2l = 1.0
set hi2l = 4.4
set lo2e = 1.0
set hi2e = 4.4
set seen_lo1l = 0
set seen_hi1l = 0
set seen_lo1e = 0
set seen_hi1e = 0
set seen_lo2l = 0
set seen_hi2l = 0
set seen_lo2e = 0
set seen_hi2e = 0
set failed = 0

* Guess the first fb edge, then place each round's reference edges from the
* fb edge and buffer delay that the last round measured.
set first = 17.2e-9
set delay = 60e-12

set round = 0
while $round < 6
  * aim at the middle of each bracket
  let trial = vector(4)
  let trial[0] = ($lo1l + $hi1l)/2
  let trial[1] = -($lo1e + $hi1e)/2
  let trial[2] = ($lo2l + $hi2l)/2
  let trial[3] = -($lo2e + $hi2e)/2
  let edges = $first + 20e-9*vector(4) - $delay - 20e-12 - trial*1e-9
  let edge = edges[0]
  set r1 = "$&edge"
  let edge = edges[1]
  set r2 = "$&edge"
  let edge = edges[2]
  set r3 = "$&edge"
  let edge = edges[3]
  set r4 = "$&edge"
  alterparam r1 = $r1
  alterparam r2 = $r2
  alterparam r3 = $r3
  alterparam r4 = $r4
  let stop = $first + 72e-9
  set stop = "$&stop"
  reset
  tran 40p $stop 0 40p

  * measure each trial, flags read 10 ns after its fb edge
  meas tran fbedge1 when v(fb)=$half rise=1 > /dev/null
  meas tran refedge1 when v(ref)=$half rise=1 > /dev/null
  let read = fbedge1 + 10e-9
  meas tran level11 find v(err1) at=$&read > /dev/null
  meas tran level21 find v(err2) at=$&read > /dev/null
  let error = (fbedge1 - refedge1)*1e9
  let high1 = level11 gt $half
  let high2 = level21 gt $half
  set te1 = "$&error"
  set a1 = "$&high1"
  set b1 = "$&high2"
  meas tran fbedge2 when v(fb)=$half rise=2 > /dev/null
  meas tran refedge2 when v(ref)=$half rise=2 > /dev/null
  let read = fbedge2 + 10e-9
  meas tran level12 find v(err1) at=$&read > /dev/null
  meas tran level22 find v(err2) at=$&read > /dev/null
  let error = (fbedge2 - refedge2)*1e9
  let high1 = level12 gt $half
  let high2 = level22 gt $half
  set te2 = "$&error"
  set a2 = "$&high1"
  set b2 = "$&high2"
  meas tran fbedge3 when v(fb)=$half rise=3 > /dev/null
  meas tran refedge3 when v(ref)=$half rise=3 > /dev/null
  let read = fbedge3 + 10e-9
  meas tran level13 find v(err1) at=$&read > /dev/null
  meas tran level23 find v(err2) at=$&read > /dev/null
  let error = (fbedge3 - refedge3)*1e9
  let high1 = level13 gt $half
  let high2 = level23 gt $half
  set te3 = "$&error"
  set a3 = "$&high1"
  set b3 = "$&high2"
  meas tran fbedge4 when v(fb)=$half rise=4 > /dev/null
  meas tran refedge4 when v(ref)=$half rise=4 > /dev/null
  let read = fbedge4 + 10e-9
  meas tran level14 find v(err1) at=$&read > /dev/null
  meas tran level24 find v(err2) at=$&read > /dev/null
  let error = (fbedge4 - refedge4)*1e9
  let high1 = level14 gt $half
  let high2 = level24 gt $half
  set te4 = "$&error"
  set a4 = "$&high1"
  set b4 = "$&high2"
  let buffer = refedge1 - $r1 - 20e-12
  set delay = "$&buffer"
  set first = "$&fbedge1"
  echo phwin: round $round errors $te1 $te2 $te3 $te4 err1 $a1 $a2 $a3 $a4 err2 $b1 $b2 $b3 $b4
  destroy all
  set errors = ( $te1 $te2 $te3 $te4 )
  set flags1 = ( $a1 $a2 $a3 $a4 )
  set flags2 = ( $b1 $b2 $b3 $b4 )

  * Narrow the brackets with every trial of the right sign.
  * A flag high below a low end, or low above a high end, is not monotonic and fails.
  foreach k 1 2 3 4
    let error = $errors[$k]
    let size = abs(error)
    set flag1 = $flags1[$k]
    set flag2 = $flags2[$k]
    if error > 0
      if $flag1 = 1
        if size le $lo1l
          set failed = 1
        end
        if size < $hi1l
          set hi1l = "$&size"
          set seen_hi1l = 1
        end
      else
        if size ge $hi1l
          set failed = 1
        end
        if size > $lo1l
          set lo1l = "$&size"
          set seen_lo1l = 1
        end
      end
      if $flag2 = 1
        if size le $lo2l
          set failed = 1
        end
        if size < $hi2l
          set hi2l = "$&size"
          set seen_hi2l = 1
        end
      else
        if size ge $hi2l
          set failed = 1
        end
        if size > $lo2l
          set lo2l = "$&size"
          set seen_lo2l = 1
        end
      end
    else
      if $flag1 = 1
        if size le $lo1e
          set failed = 1
        end
        if size < $hi1e
          set hi1e = "$&size"
          set seen_hi1e = 1
        end
      else
        if size ge $hi1e
          set failed = 1
        end
        if size > $lo1e
          set lo1e = "$&size"
          set seen_lo1e = 1
        end
      end
      if $flag2 = 1
        if size le $lo2e
          set failed = 1
        end
        if size < $hi2e
          set hi2e = "$&size"
          set seen_hi2e = 1
        end
      else
        if size ge $hi2e
          set failed = 1
        end
        if size > $lo2e
          set lo2e = "$&size"
          set seen_lo2e = 1
        end
      end
    end
  end
  let next = $round + 1
  set round = "$&next"
end

* Report the middle of each bracket, and fail if an end was never measured.
if $seen_lo1l = 0 | $seen_hi1l = 0 | $seen_lo1e = 0 | $seen_hi1e = 0
  set failed = 1
end
if $seen_lo2l = 0 | $seen_hi2l = 0 | $seen_lo2e = 0 | $seen_hi2e = 0
  set failed = 1
end
if $failed = 1
  echo phwin: a bracket end was never measured, or a flag was not monotonic in the error
  quit 1
end
let err1_late = ($lo1l + $hi1l)/2
let err1_early = ($lo1e + $hi1e)/2
let err2_late = ($lo2l + $hi2l)/2
let err2_early = ($lo2e + $hi2e)/2
let widths = vector(4)
let widths[0] = $hi1l - $lo1l
let widths[1] = $hi1e - $lo1e
let widths[2] = $hi2l - $lo2l
let widths[3] = $hi2e - $lo2e
let resolution = vecmax(widths)*1e3
echo err1_late_ns = $&err1_late
echo err1_early_ns = $&err1_early
echo err2_late_ns = $&err2_late
echo err2_early_ns = $&err2_early
echo bracket_max_ps = $&resolution
.endc

.end
