pfd testbench
.include sg13g2_stdcell.spice
.options method=trap trtol=1

* Phase error of each reference cycle (fb late is positive), ascending so that no
* two cycles' pulses overlap. Cycles 0 and 1 settle the detector and are not judged.
.param t0=40n
.param p0=0 p1=0 p2=-15n p3=-7n p4=-3.5n p5=-2.5n p6=-1.5n p7=-0.3n p8=-20p p9=0 p10=20p p11=0.3n p12=1.5n p13=2.5n p14=3.5n p15=7n p16=15n

* supplies
Vddd vddd 0 {vdd}
Vdda vdda 0 {vdd}

* 1 GHz clock through a stdcell buffer into the divider at N = 20
Vclk clk_src 0 pulse(0 {vdd} 0 40p 40p 460p 1n)
xclkbuf mmd_in clk_src vddd 0 sg13g2_buf_4
* est. wire
Cmmdin mmd_in 0 10f
Vrst rst_src 0 pwl(0 {vdd} 4.5n {vdd} 4.54n 0)
xrstbuf mmd_rst rst_src vddd 0 sg13g2_buf_1
Vsel0 n_sel0 0 0
Vsel1 n_sel1 0 0
Vsel2 n_sel2 0 {vdd}
Vsel3 n_sel3 0 0
xmmd mmd_in n_sel0 n_sel1 n_sel2 n_sel3 mmd_rst fb vddd 0 mmd
* est. wire
Cfb fb 0 10f

* reference through a stdcell buffer, one edge a cycle at t0 + 20 ns k - p
Vref refsrc 0 pwl(0 0
+ {t0+0n-p0} 0 {t0+0n-p0+40p} {vdd} {t0+0n-p0+5n} {vdd} {t0+0n-p0+5.04n} 0
+ {t0+20n-p1} 0 {t0+20n-p1+40p} {vdd} {t0+20n-p1+5n} {vdd} {t0+20n-p1+5.04n} 0
+ {t0+40n-p2} 0 {t0+40n-p2+40p} {vdd} {t0+40n-p2+5n} {vdd} {t0+40n-p2+5.04n} 0
+ {t0+60n-p3} 0 {t0+60n-p3+40p} {vdd} {t0+60n-p3+5n} {vdd} {t0+60n-p3+5.04n} 0
+ {t0+80n-p4} 0 {t0+80n-p4+40p} {vdd} {t0+80n-p4+5n} {vdd} {t0+80n-p4+5.04n} 0
+ {t0+100n-p5} 0 {t0+100n-p5+40p} {vdd} {t0+100n-p5+5n} {vdd} {t0+100n-p5+5.04n} 0
+ {t0+120n-p6} 0 {t0+120n-p6+40p} {vdd} {t0+120n-p6+5n} {vdd} {t0+120n-p6+5.04n} 0
+ {t0+140n-p7} 0 {t0+140n-p7+40p} {vdd} {t0+140n-p7+5n} {vdd} {t0+140n-p7+5.04n} 0
+ {t0+160n-p8} 0 {t0+160n-p8+40p} {vdd} {t0+160n-p8+5n} {vdd} {t0+160n-p8+5.04n} 0
+ {t0+180n-p9} 0 {t0+180n-p9+40p} {vdd} {t0+180n-p9+5n} {vdd} {t0+180n-p9+5.04n} 0
+ {t0+200n-p10} 0 {t0+200n-p10+40p} {vdd} {t0+200n-p10+5n} {vdd} {t0+200n-p10+5.04n} 0
+ {t0+220n-p11} 0 {t0+220n-p11+40p} {vdd} {t0+220n-p11+5n} {vdd} {t0+220n-p11+5.04n} 0
+ {t0+240n-p12} 0 {t0+240n-p12+40p} {vdd} {t0+240n-p12+5n} {vdd} {t0+240n-p12+5.04n} 0
+ {t0+260n-p13} 0 {t0+260n-p13+40p} {vdd} {t0+260n-p13+5n} {vdd} {t0+260n-p13+5.04n} 0
+ {t0+280n-p14} 0 {t0+280n-p14+40p} {vdd} {t0+280n-p14+5n} {vdd} {t0+280n-p14+5.04n} 0
+ {t0+300n-p15} 0 {t0+300n-p15+40p} {vdd} {t0+300n-p15+5n} {vdd} {t0+300n-p15+5.04n} 0
+ {t0+320n-p16} 0 {t0+320n-p16+40p} {vdd} {t0+320n-p16+5n} {vdd} {t0+320n-p16+5.04n} 0)
xrefbuf ref refsrc vddd 0 sg13g2_buf_2
* est. wire, reference to the detector and comparators
Cref ref 0 20f

xdut ref fb up upb dn dnb vddd 0 pfd
* est. wire
Cup up 0 5f
* est. wire
Cupb upb 0 3f
* est. wire
Cdn dn 0 5f
* est. wire
Cdnb dnb 0 3f

* bias block and the ring header it feeds
Ven bias_en 0 {vdd}
xbias vdda 0 bias_en bias_en ibp ibn vhdr vlo vtl vmid vth vhi bias
XHDR 0 vhdr vdda vdda sg13_lv_pmos w=80u l=0.26u ng=40 as=15.8p ad=15.2p ps=99.8u pd=95.2u

* pump at code 16 into a held control voltage
Vt0 icp_trim0 0 0
Vt1 icp_trim1 0 0
Vt2 icp_trim2 0 0
Vt3 icp_trim3 0 0
Vt4 icp_trim4 0 {vdd}
Vt5 icp_trim5 0 0
Vout out 0 0.575
xcp up dn icp_trim0 icp_trim1 icp_trim2 icp_trim3 icp_trim4 icp_trim5 bias_en ibp ibn out vdda 0 cp

.control
set num_threads=1
let phase = vector(17) * 0
let phase[2] = -15e-9
let phase[3] = -7e-9
let phase[4] = -3.5e-9
let phase[5] = -2.5e-9
let phase[6] = -1.5e-9
let phase[7] = -0.3e-9
let phase[8] = -20e-12
let phase[10] = 20e-12
let phase[11] = 0.3e-9
let phase[12] = 1.5e-9
let phase[13] = 2.5e-9
let phase[14] = 3.5e-9
let phase[15] = 7e-9
let phase[16] = 15e-9
let cycles = length(phase)
op
let level = 0.5 * v(vddd)
set half = "$&level"

* find the divider's first edge and the reference buffer's delay
echo "pfd: locating the first fb edge"
alterparam t0=30e-9
reset
tran 20p 32n
meas tran fbfirst when v(fb)=$half rise=1
meas tran refedge when v(ref)=$half rise=1
let first = fbfirst - (refedge - 30e-9)
set start = "$&first"
let last = first + 20e-9 * (const.cycles - 1) + 4e-9
set stop = "$&last"
alterparam t0=$start
reset

echo "pfd: sweeping the phase error over 17 cycles"
tran 20p $stop

* charge and measured phase of each cycle
* Each window ends halfway between the last pulse of its cycle and the first of the next.
let start = $start
let charge = vector(cycles)
let measured = vector(cycles)
let k = 1
while k < cycles
  let fbk = start + 20e-9 * k
  let late = phase[k] * (phase[k] gt 0)
  let early = -phase[k] * (phase[k] lt 0)
  let lastlate = phase[k-1] * (phase[k-1] gt 0)
  let lastearly = -phase[k-1] * (phase[k-1] lt 0)
  let from = 0.5 * (fbk - 20e-9 + lastearly + 0.5e-9 + fbk - late - 0.2e-9)
  let nextlate = 0
  if k < cycles - 1
    let nextlate = phase[k+1] * (phase[k+1] gt 0)
  end
  let to = 0.5 * (fbk + early + 0.5e-9 + fbk + 20e-9 - nextlate - 0.2e-9)
  if k = cycles - 1
    let to = fbk + 3.5e-9
  end
  meas tran qcycle integ i(vout) from=$&from to=$&to
  let count = k + 1
  meas tran tr when v(ref)=$half rise=$&count
  meas tran tf when v(fb)=$half rise=$&count
  let charge[k] = qcycle
  let measured[k] = tf - tr
  let k = k + 1
end

* pulse widths and delays at zero phase error
let zero = start + 20e-9 * 9
let window = zero - 1e-9
meas tran refzero when v(ref)=$half rise=1 td=$&window
meas tran fbzero when v(fb)=$half rise=1 td=$&window
meas tran uprise when v(up)=$half rise=1 td=$&window
meas tran upfall when v(up)=$half fall=1 td=$&window
meas tran dnrise when v(dn)=$half rise=1 td=$&window
meas tran dnfall when v(dn)=$half fall=1 td=$&window

* pump currents on the two longest pulses
let sinkfrom = start + 20e-9 * 16 - 12e-9
let sinkto = sinkfrom + 8e-9
meas tran isink avg i(vout) from=$&sinkfrom to=$&sinkto
let sourcefrom = start + 20e-9 * 2 + 3e-9
let sourceto = sourcefrom + 8e-9
meas tran isource avg i(vout) from=$&sourcefrom to=$&sourceto

let upwidth = (upfall - uprise) * 1e12
let dnwidth = (dnfall - dnrise) * 1e12
let reset = (upwidth + dnwidth) / 2
let refup = (uprise - refzero) * 1e12
let fbdn = (dnrise - fbzero) * 1e12
let iup = -isink
let idn = isource
echo t_reset_ps = $&reset
echo up_min_ps = $&upwidth
echo dn_min_ps = $&dnwidth
echo t_ref_up_ps = $&refup
echo t_fb_dn_ps = $&fbdn
let iup_ua = iup * 1e6
let idn_ua = idn * 1e6
echo i_up_ua = $&iup_ua
echo i_dn_ua = $&idn_ua

* gain error against each side's own current, and charge of the wrong sign
* Up to 4 ns the error is taken in ps, beyond it as a share of the phase error.
let q0 = charge[9]
let worst = 0
let share = 0
let wrong = 0
let k = 2
while k < cycles
  if k ne 9
    let p = measured[k]
    let side = iup * (p gt 0) + idn * (p lt 0)
    let effective = (q0 - charge[k]) / side
    if abs(p) lt 4e-9
      let miss = abs(effective - p) * 1e12
      let worst = worst + (miss - worst) * (miss gt worst)
    else
      let miss = abs(effective / p - 1) * 100
      let share = share + (miss - share) * (miss gt share)
    end
    if abs(p) gt 0.25e-9
      let against = charge[k] * (p gt 0) - charge[k] * (p lt 0)
      let wrong = wrong + (against - wrong) * (against gt wrong)
    end
  end
  let k = k + 1
end
let wrong_fc = wrong * 1e15
echo gain_error_max_ps = $&worst
echo gain_error_pct = $&share
echo q_wrong_sign_fc = $&wrong_fc

* phase at which the net charge is zero, through the cycles at -20, 0 and +20 ps
let slope = (charge[10] - charge[8]) / (measured[10] - measured[8])
let offset = (measured[9] - charge[9] / slope) * 1e12
let q0_fc = q0 * 1e15
echo q_zero_fc = $&q0_fc
echo offset_ps = $&offset
.endc

.end
