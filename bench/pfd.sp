pfd testbench
.include sg13g2_stdcell.spice

.param tfb=0
.param period=20n

* supplies
vdd vddd 0 {vdd}
vss vssd 0 0
vhalf half 0 {vdd/2}

* 50 MHz reference and feedback, fb delayed by tfb
vref refsrc 0 pulse(0 {vdd} 3n 40p 40p {period/2-40p} {period})
vfb fbsrc 0 pulse(0 {vdd} {3n+tfb} 40p 40p {period/2-40p} {period})
xbufref ref refsrc vddd vssd sg13g2_buf_2
xbuffb fb fbsrc vddd vssd sg13g2_buf_2

xdut ref fb up upb dn dnb vddd vssd pfd

* pump input inverters
xloadup uppump up vddd vssd pumpin
xloadupb upbpump upb vddd vssd pumpin
xloaddn dnpump dn vddd vssd pumpin
xloaddnb dnbpump dnb vddd vssd pumpin
.subckt pumpin y a vdd vss
XMP y a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN y a vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends pumpin

.control
set num_threads=1

* Measure the second reference cycle with fb shifted by each phase error in turn.
* The crossing skews are the up=upb point less the 50% point of up (dn likewise).
set names = ( zero p20 m20 p100 m100 p1000 m2000 p2000 )
let count = 0
set worst = 0
foreach shift 0 20p -20p 100p -100p 1n -2n 2n
  let count = count + 1
  set position = "$&count"
  set name = $names[$position]
  alterparam tfb=$shift
  reset
  tran 5p 28n 18n
  meas tran mid find v(half) at=20n
  meas tran tref when v(ref)=$&mid rise=1
  meas tran tfbedge when v(fb)=$&mid rise=1
  meas tran uprise when v(up)=$&mid rise=1
  meas tran upfall when v(up)=$&mid fall=1
  meas tran dnrise when v(dn)=$&mid rise=1
  meas tran dnfall when v(dn)=$&mid fall=1
  let lateness = (tfbedge - tref)*1e12
  let upwidth = (upfall - uprise)*1e12
  let dnwidth = (dnfall - dnrise)*1e12
  let net = upwidth - dnwidth
  echo fb late by $&lateness ps: up $&upwidth ps, dn $&dnwidth ps
  let gainerror = abs(net - lateness)
  let larger = $worst + (gainerror - $worst)*(gainerror gt $worst)
  set worst = "$&larger"
  if $shift = 0
    let reset = (upwidth + dnwidth)/2
    let mismatch = upwidth - dnwidth
    let refup = (uprise - tref)*1e12
    let fbdn = (dnrise - tfbedge)*1e12
    meas tran upcross when v(up)=v(upb) cross=1
    meas tran upcrossfall when v(up)=v(upb) cross=2
    meas tran dncross when v(dn)=v(dnb) cross=1
    meas tran dncrossfall when v(dn)=v(dnb) cross=2
    let upskewrise = (upcross - uprise)*1e12
    let upskewfall = (upcrossfall - upfall)*1e12
    let dnskewrise = (dncross - dnrise)*1e12
    let dnskewfall = (dncrossfall - dnfall)*1e12
    echo t_reset_ps = $&reset
    echo up_min_ps = $&upwidth
    echo dn_min_ps = $&dnwidth
    echo pulse_mismatch_ps = $&mismatch
    echo t_ref_up_ps = $&refup
    echo t_fb_dn_ps = $&fbdn
    echo up_cross_rise_ps = $&upskewrise
    echo up_cross_fall_ps = $&upskewfall
    echo dn_cross_rise_ps = $&dnskewrise
    echo dn_cross_fall_ps = $&dnskewfall
  else
    echo up_net_ps_$name = $&net
  end
end
echo gain_error_max_ps = $worst
.endc

.end
