* cp testbench

* feed the supply
Vdda vdda 0 {vdd}

* stand in for the bias block on its own supply, 10 uA into each diode
Vbias vbias 0 {vdd}
Iibn vbias ibn 10u
XBN ibn ibn 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Iibp ibp 0 10u
XBP ibp ibp vbias vbias sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* set the trim code and the enable through 1k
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

* pulse the inputs, 200 ps wide at half swing with 40 ps edges
* Both pulse together at 10 and 30 ns, faster alone at 50 ns, slower alone at 70 ns.
.param e=40p w=200p
Vfa fa_src 0 dc 0 pwl(0 0
+ 10n 0 {10n+e} {vdd} {10n+w} {vdd} {10n+w+e} 0
+ 30n 0 {30n+e} {vdd} {30n+w} {vdd} {30n+w+e} 0
+ 50n 0 {50n+e} {vdd} {50n+w} {vdd} {50n+w+e} 0)
Vsl sl_src 0 dc 0 pwl(0 0
+ 10n 0 {10n+e} {vdd} {10n+w} {vdd} {10n+w+e} 0
+ 30n 0 {30n+e} {vdd} {30n+w} {vdd} {30n+w+e} 0
+ 70n 0 {70n+e} {vdd} {70n+w} {vdd} {70n+w+e} 0)
Rfa fa_src faster 100
Rsl sl_src slower 100

* hold vctrl in place of the loop filter
Vout out 0 dc 0.575

xdut faster slower icp_trim0 icp_trim1 icp_trim2 icp_trim3 icp_trim4 icp_trim5
+ pump_en ibp ibn out vdda 0 cp

.control
set num_threads=1
op
let supply = v(vdda)
set vsup = "$&supply"

* Keep running figures in the const plot, which every analysis can read.
setplot const
let worst = 0
let code = 14

* sweep every code in use for the source against sink match
echo "cp: sweeping codes 14 to 63 at out 0.40, 0.575 and 0.75 V"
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
  let isink = -1e6 * i(vout)
  let point = isink[0]
  set k0 = "$&point"
  let point = isink[1]
  set k1 = "$&point"
  let point = isink[2]
  set k2 = "$&point"
  alter vfa dc = 0
  alter vsl dc = $vsup
  dc vout 0.4 0.75 0.175
  let isource = 1e6 * i(vout)
  let point = isource[0]
  set s0 = "$&point"
  let point = isource[1]
  set s1 = "$&point"
  let point = isource[2]
  set s2 = "$&point"
  let mis = 200 * abs(isource + 1e6 * dc1.i(vout)) / (isource - 1e6 * dc1.i(vout))
  let here = vecmax(mis)
  set hv = "$&here"
  destroy all

  setplot const
  if $hv > worst
    let worst = $hv
  end
  set c = "$&code"
  if code = 14 | code = 32 | code = 53 | code = 63
    echo "i_sink_ua_c{$c}_v400 = $k0"
    echo "i_sink_ua_c{$c}_v575 = $k1"
    echo "i_sink_ua_c{$c}_v750 = $k2"
    echo "i_source_ua_c{$c}_v400 = $s0"
    echo "i_source_ua_c{$c}_v575 = $s1"
    echo "i_source_ua_c{$c}_v750 = $s2"
    echo "mismatch_pct_c{$c} = $hv"
  end
  if code = 32
    let isink32 = $k1
    let isource32 = $s1
  end
  if code = 63
    let ifull = ($k1 + $s1) / 2
  end
  let code = code + 1
end
echo "pump_mismatch_pct = $&worst"
echo "i_full_ua = $&ifull"

* measure code 1
echo "cp: unit step and static current"
alter vt0 dc = $vsup
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = 0
alter vfa dc = $vsup
alter vsl dc = 0
op
let lsb = -1e6 * i(vout)
set k1 = "$&lsb"
alter vfa dc = 0
alter vsl dc = $vsup
op
let lsb = 1e6 * i(vout)
set s1 = "$&lsb"
setplot const
let ilsb = ($k1 + $s1) / 2
echo "i_lsb_ua = $&ilsb"

* measure the static supply current at code 53, enabled then disabled
alter vt0 dc = $vsup
alter vt1 dc = 0
alter vt2 dc = $vsup
alter vt3 dc = 0
alter vt4 dc = $vsup
alter vt5 dc = $vsup
alter vfa dc = 0
alter vsl dc = 0
op
let istatic = -1e6 * i(vdda)
echo "i_static_ua = $&istatic"
alter ven dc = 0
op
let istatic = -1e6 * i(vdda)
let leak = 1e6 * abs(i(vout))
echo "i_static_off_ua = $&istatic"
echo "i_out_off_ua = $&leak"
alter ven dc = $vsup

* measure the pulse charge at code 32 with out at mid window
echo "cp: pulse transient at code 32"
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = $vsup
tran 5p 90n
meas tran qnet integ i(vout) from=25n to=45n
meas tran qup integ i(vout) from=45n to=65n
meas tran qdn integ i(vout) from=65n to=85n
let q_net_fc = 1e15 * qnet
let q_up_fc = -1e15 * qup
let q_dn_fc = 1e15 * qdn
let q_up_ideal_fc = isink32 * 0.2
let q_dn_ideal_fc = isource32 * 0.2
let offset_ps = 2e3 * q_net_fc / (isink32 + isource32)
echo "q_net_fc = $&q_net_fc"
echo "offset_ps = $&offset_ps"
echo "q_up_fc = $&q_up_fc"
echo "q_up_ideal_fc = $&q_up_ideal_fc"
echo "q_dn_fc = $&q_dn_fc"
echo "q_dn_ideal_fc = $&q_dn_ideal_fc"
.endc

.end
