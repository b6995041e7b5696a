cp testbench
.include sg13g2_stdcell.spice
.options method=trap trtol=1

* supplies
Vddd vddd 0 {vdd}
Vdda vdda 0 {vdd}

* Two bias and pump slices share the held control voltage. Slice a is driven by the
* detector for the pulse charge. Slice b is driven by stdcell buffers held at DC
* levels for the match, since the detector's state has no unique DC solution.
Vout outv 0 0.575
Vsensea outv outa 0
Vsenseb outv outb 0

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

* slice a
xpfda ref fb upa upba dna dnba vddd 0 pfd
* est. wire
Cupa upa 0 5f
* est. wire
Cdna dna 0 5f
xbiasa vdda 0 bias_en bias_en ibpa ibna vhdra vloa vtla vmida vtha vhia bias
XHDRA 0 vhdra vdda vdda sg13_lv_pmos w=80u l=0.26u ng=40 as=15.8p ad=15.2p ps=99.8u pd=95.2u
xcpa upa dna icp_trim0 icp_trim1 icp_trim2 icp_trim3 icp_trim4 icp_trim5 pump_en ibpa ibna outa vdda 0 cp

* slice b
Vfa fa_src 0 0
Vsl sl_src 0 0
xfabuf fab fa_src vddd 0 sg13g2_buf_2
xslbuf slb sl_src vddd 0 sg13g2_buf_2
* est. wire
Cfab fab 0 5f
* est. wire
Cslb slb 0 5f
xbiasb vdda 0 bias_en bias_en ibpb ibnb vhdrb vlob vtlb vmidb vthb vhib bias
XHDRB 0 vhdrb vdda vdda sg13_lv_pmos w=80u l=0.26u ng=40 as=15.8p ad=15.2p ps=99.8u pd=95.2u
xcpb fab slb icp_trim0 icp_trim1 icp_trim2 icp_trim3 icp_trim4 icp_trim5 pump_en ibpb ibnb outb vdda 0 cp

.control
set num_threads=1
op
let supply = v(vdda)
set vsup = "$&supply"
let level = 0.5 * v(vdda)
set half = "$&level"

* Keep running figures in the const plot, which every analysis can read.
setplot const
let worst = 0
let code = 8

* sweep every code in use for the source against sink match
echo "cp: sweeping codes 8 to 63 at out 0.40, 0.575 and 0.75 V"
while code <= 63
  let rest = code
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

  alter vfa dc = $vsup
  alter vsl dc = 0
  dc vout 0.4 0.75 0.175
  let isink = 1e6 * i(vsenseb)
  let point = isink[0]
  set k0 = "$&point"
  let point = isink[1]
  set k1 = "$&point"
  let point = isink[2]
  set k2 = "$&point"
  alter vfa dc = 0
  alter vsl dc = $vsup
  dc vout 0.4 0.75 0.175
  let isource = -1e6 * i(vsenseb)
  let point = isource[0]
  set s0 = "$&point"
  let point = isource[1]
  set s1 = "$&point"
  let point = isource[2]
  set s2 = "$&point"
  let isink = isource * 0
  let isink[0] = $k0
  let isink[1] = $k1
  let isink[2] = $k2
  let mis = 200 * abs(isource - isink) / (isource + isink)
  let here = vecmax(mis)
  set hv = "$&here"
  destroy all

  setplot const
  if $hv > worst
    let worst = $hv
  end
  set c = "$&code"
  if code = 8 | code = 16 | code = 32 | code = 63
    echo "i_sink_ua_c{$c}_v400 = $k0"
    echo "i_sink_ua_c{$c}_v575 = $k1"
    echo "i_sink_ua_c{$c}_v750 = $k2"
    echo "i_source_ua_c{$c}_v400 = $s0"
    echo "i_source_ua_c{$c}_v575 = $s1"
    echo "i_source_ua_c{$c}_v750 = $s2"
    echo "mismatch_pct_c{$c} = $hv"
  end
  if code = 63
    let ifull = ($k1 + $s1) / 2
  end
  let code = code + 1
end
echo "pump_mismatch_pct = $&worst"
echo "i_full_ua = $&ifull"

* measure code 1
echo "cp: unit step"
alter vt0 dc = $vsup
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = 0
alter vfa dc = $vsup
alter vsl dc = 0
op
let sink = 1e6 * i(vsenseb)
set k1 = "$&sink"
alter vfa dc = 0
alter vsl dc = $vsup
op
let lsb = ($k1 - 1e6 * i(vsenseb)) / 2
echo "i_lsb_ua = $&lsb"
destroy all
alter vsl dc = 0

* pulse charge through the detector at codes from 8 to 63
* The net charge of the cycles 20 ps early, on time and 20 ps late gives the
* phase at which it is zero.
alter vsl dc = 0
echo "cp: pulse charge at codes 8 to 63"
setplot const
let largest = 0
foreach code 8 11 16 22 32 45 63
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
  tran 20p 95n
  meas tran qearly integ i(vsensea) from=45n to=65n
  meas tran qzero integ i(vsensea) from=65n to=85n
  meas tran qlate integ i(vsensea) from=85n to=95n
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
