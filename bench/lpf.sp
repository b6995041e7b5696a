Loop filter testbench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2

Vdd vdda 0 {vdd}

* Taps behind the bias string's Thevenin resistance
Vlo tlo 0 0.475
Vmid tmid 0 0.575
Vhi thi 0 0.675
Rlo tlo vlo 15k
Rmid tmid vmid 15k
Rhi thi vhi 15k

* Preset pulse and select lines, buffered for real edges
Vpre pre_in 0 pwl(0 0 100n 0 100.05n {vdd} 4.1u {vdd} 4.10005u 0)
Vsel0 sel0_in 0 {vdd}
Vsel1 sel1_in 0 0
Xbpre preset pre_in vdda 0 sg13g2_buf_1
Xbsel0 preset_sel0 sel0_in vdda 0 sg13g2_buf_1
Xbsel1 preset_sel1 sel1_in vdda 0 sg13g2_buf_1

xdut vctrl preset preset_sel0 preset_sel1 vlo vmid vhi vdda 0 lpf

* Pump output and ring gates on vctrl
Cnext vctrl 0 100f

* Holds vctrl for the leakage and impedance runs, open during transients
Rhold vctrl hold 1e12
Vhold hold 0 dc 0.575 ac 1

.ic v(vctrl)=0 v(xdut.vcap)=0

.control
set num_threads=1

* Settle from 0 V onto each tap, then release
* code is preset_sel, stepped 01 00 10 11 so that each run alters one line
foreach code 1 0 2 3
  set vtap = 0.575
  if $code = 0
    set vtap = 0.475
    alter Vsel0 dc=0
  end
  if $code = 2
    set vtap = 0.675
    alter Vsel1 dc=$vdd
  end
  if $code = 3
    alter Vsel0 dc=$vdd
  end
  tran 2n 4.6u
  if $code = 1
    let vddv = v(vdda)[0]
    set vdd = $&vddv
  end
  let vtrig = $vtap - 0.002
  meas tran tcross when v(vctrl)=$&vtrig rise=1
  meas tran vbefore find v(vctrl) at=4.09u
  meas tran vafter find v(vctrl) at=4.4u
  let tset = (tcross - 100n)*1e9
  let qinj = (vafter - vbefore)*1e3
  let verr = (vbefore - $vtap)*1e3
  if $code = 1
    echo "t_settle_mid_ns = $&tset"
    echo "q_inject_mv = $&qinj"
  end
  if $code = 0
    echo "t_settle_lo_ns = $&tset"
    echo "q_inject_lo_mv = $&qinj"
  end
  if $code = 2
    echo "t_settle_hi_ns = $&tset"
    echo "q_inject_hi_mv = $&qinj"
  end
  if $code = 3
    echo "v_err_sel11_mv = $&verr"
  end
end

* Leakage with preset low, vctrl 0.3 V off the middle tap
alter Rhold 1
set leak = 0
foreach vh 0.275 0.875
  alter Vhold dc=$vh
  op
  let ileak = abs(i(Vhold))*1e9
  if ileak > $leak
    set leak = $&ileak
  end
end
echo "i_leak_na = $leak"

* Impedance at vctrl, total C at 1 kHz, R and C2 at 5 MHz
alter Cnext c=1e-18
alter Vhold dc=0.575
ac lin 3 1k 5meg
let y = -i(Vhold)
let w = 2*pi*real(frequency)
let ctot = imag(y[0])/w[0]
let wh = w[2]
let gh = real(y[2])
let bh = imag(y[2])

* Solve Y = jwC2 + 1/(R + 1/jwC1) with C1 + C2 = ctot
let b1 = gh*gh/(wh*ctot - bh)
let c2 = (bh - b1)/wh
let c1 = ctot - c2
let r = gh/(gh*gh + b1*b1)
let r_kohm = r/1e3
let c1_pf = c1*1e12
let c2_pf = c2*1e12
echo "r_kohm = $&r_kohm"
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
.endc

.end
