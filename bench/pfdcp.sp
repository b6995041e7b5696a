pfd and cp offset testbench
.include sg13g2_stdcell.spice
.options method=trap trtol=1

* supplies
Vddd vddd 0 {vdd}
Vdda vdda 0 {vdd}

* reference and feedback through stdcell buffers, phase p at cycle k
* Cycles 0 and 1 settle the detector, then fb is 20 ps early, on time and 20 ps late.
.param t0=10n p0=0 p1=0 p2=-20p p3=0 p4=20p
Vref refsrc 0 pwl(0 0
+ {t0} 0 {t0+40p} {vdd} {t0+5n} {vdd} {t0+5.04n} 0
+ {t0+20n} 0 {t0+20.04n} {vdd} {t0+25n} {vdd} {t0+25.04n} 0
+ {t0+40n} 0 {t0+40.04n} {vdd} {t0+45n} {vdd} {t0+45.04n} 0
+ {t0+60n} 0 {t0+60.04n} {vdd} {t0+65n} {vdd} {t0+65.04n} 0
+ {t0+80n} 0 {t0+80.04n} {vdd} {t0+85n} {vdd} {t0+85.04n} 0)
Vfb fbsrc 0 pwl(0 0
+ {t0+p0} 0 {t0+p0+40p} {vdd} {t0+p0+2n} {vdd} {t0+p0+2.04n} 0
+ {t0+20n+p1} 0 {t0+20.04n+p1} {vdd} {t0+22n+p1} {vdd} {t0+22.04n+p1} 0
+ {t0+40n+p2} 0 {t0+40.04n+p2} {vdd} {t0+42n+p2} {vdd} {t0+42.04n+p2} 0
+ {t0+60n+p3} 0 {t0+60.04n+p3} {vdd} {t0+62n+p3} {vdd} {t0+62.04n+p3} 0
+ {t0+80n+p4} 0 {t0+80.04n+p4} {vdd} {t0+82n+p4} {vdd} {t0+82.04n+p4} 0)
xrefbuf ref refsrc vddd 0 sg13g2_buf_2
xfbbuf fb fbsrc vddd 0 sg13g2_buf_2
* est. wire
Cref ref 0 20f
* est. wire
Cfb fb 0 10f

* trim code and enable from the logic, through 1k
Vt0 t0_src 0 0
Vt1 t1_src 0 0
Vt2 t2_src 0 0
Vt3 t3_src 0 0
Vt4 t4_src 0 0
Vt5 t5_src 0 0
Rt0 t0_src icp_trim0 1k
Rt1 t1_src icp_trim1 1k
Rt2 t2_src icp_trim2 1k
Rt3 t3_src icp_trim3 1k
Rt4 t4_src icp_trim4 1k
Rt5 t5_src icp_trim5 1k
Ven en_src 0 {vdd}
Ren en_src pump_en 1k
Rbias en_src bias_en 1k

* detector, bias and pump into a held control voltage
xpfd ref fb up upb dn dnb vddd 0 pfd
* est. wire
Cup up 0 5f
* est. wire
Cupb upb 0 3f
* est. wire
Cdn dn 0 5f
* est. wire
Cdnb dnb 0 3f
xbias vdda 0 bias_en bias_en ibp ibn vhdr vlo vtl vmid vth vhi bias
XHDR 0 vhdr vdda vdda sg13_lv_pmos w=80u l=0.26u ng=40 as=15.8p ad=15.2p ps=99.8u pd=95.2u
Vout out 0 0.575
xcp up dn icp_trim0 icp_trim1 icp_trim2 icp_trim3 icp_trim4 icp_trim5 pump_en ibp ibn out vdda 0 cp

.control
set num_threads=1
op
let supply = v(vdda)
set vsup = "$&supply"
let level = 0.5 * v(vdda)
set half = "$&level"

* offset through the detector at low, mid and high codes in use
* The net charge of the cycles 20 ps early, on time and 20 ps late gives the
* phase at which it is zero.
setplot const
let largest = 0
foreach code 8 16 32
  let rest = $code
  let bit = 0
  while bit < 6
    let level = $vsup * (rest - 2 * floor(rest / 2))
    if bit = 0
      alter vt0 dc = level
    end
    if bit = 1
      alter vt1 dc = level
    end
    if bit = 2
      alter vt2 dc = level
    end
    if bit = 3
      alter vt3 dc = level
    end
    if bit = 4
      alter vt4 dc = level
    end
    if bit = 5
      alter vt5 dc = level
    end
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  echo "pfdcp: code $code"
  tran 20p 95n
  meas tran qearly integ i(vout) from=45n to=65n
  meas tran qzero integ i(vout) from=65n to=85n
  meas tran qlate integ i(vout) from=85n to=95n
  meas tran rearly when v(ref)=$half rise=3
  meas tran fearly when v(fb)=$half rise=3
  meas tran rzero when v(ref)=$half rise=4
  meas tran fzero when v(fb)=$half rise=4
  meas tran rlate when v(ref)=$half rise=5
  meas tran flate when v(fb)=$half rise=5
  let pearly = fearly - rearly
  let pzero = fzero - rzero
  let plate = flate - rlate
  let slope = (qlate - qearly) / (plate - pearly)
  let offset = (pzero - qzero / slope) * 1e12
  let qzero_fc = qzero * 1e15
  echo "q_zero_fc_c$code = $&qzero_fc"
  echo "offset_ps_c$code = $&offset"
  set found = "$&offset"
  destroy all
  setplot const
  if abs($found) > largest
    let largest = abs($found)
  end
end
echo "offset_ps = $&largest"
.endc

.end
