div8 bench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2
.param fin=1.6g
.param s0=0 s1=0 s2=0 s3=0

* Supplies, the clock buffer on its own rail
vdd vddd 0 {vdd}
vss vssd 0 0
vbuf vbuf 0 {vdd}

* Clock, first rising edge half a period in
vck ck 0 pulse(0 {vdd} {0.5/fin} 30p 30p {0.5/fin-30p} {1/fin})
xbuf in ck vbuf vssd sg13g2_buf_2
xdut in ph0 ph1 ph2 ph3 div8 vddd vssd div8

* Loads, one logic input and its wire each
cph0 ph0 0 13f
cph1 ph1 0 13f
cph2 ph2 0 13f
cph3 ph3 0 13f
cdiv div8 0 13f

* Start state on the flops' output nodes, which hold while the clock is low
.ic v(xdut.qb0)={vdd*(1-s0)} v(xdut.qb1)={vdd*(1-s1)} v(xdut.qb2)={vdd*(1-s2)} v(xdut.qb3)={vdd*(1-s3)}

.control
set num_threads=1
let vmid = 0.6
let tstep = 10p
let ncyc = 40

* Legal successor of each state (q3..q0), -1 off the count
let succ = vector(16) * 0 - 1
let succ[0] = 1
let succ[1] = 3
let succ[3] = 7
let succ[7] = 15
let succ[15] = 14
let succ[14] = 12
let succ[12] = 8
let succ[8] = 0

let worst = 0
let ratio_far = 8
let iavg = 0
let tper = 1/1.6e9
alterparam fin = 1.6g

* Run each start state
foreach b3 0 1
foreach b2 0 1
foreach b1 0 1
foreach b0 0 1
  alterparam s0 = $b0
  alterparam s1 = $b1
  alterparam s2 = $b2
  alterparam s3 = $b3
  reset
  tran 10p 25n
  let vmid = v(vddd)[0] / 2
  meas tran trise3 when v(div8)=vmid rise=3
  meas tran trise4 when v(div8)=vmid rise=4
  meas tran iavg avg i(vdd) from=trise3 to=trise4
  let ratio = (trise4 - trise3) / tper
  if abs(ratio - 8) gt abs(ratio_far - 8)
    let ratio_far = ratio
  end
  linearize v(ph0) v(ph1) v(ph2) v(ph3)
  let st = vector(ncyc)
  let k = 0
  while k lt ncyc
    let at = floor((k * tper + tper / 4) / tstep + 0.5)
    let st[k] = (v(ph0)[at] gt vmid) + 2 * (v(ph1)[at] gt vmid) + 4 * (v(ph2)[at] gt vmid) + 8 * (v(ph3)[at] gt vmid)
    let k = k + 1
  end
  * Last cycle from which every step follows the legal count
  let rec = ncyc
  if succ[st[ncyc - 1]] ge 0
    let rec = ncyc - 1
    let j = ncyc - 2
    while j ge 0
      if succ[st[j]] eq st[j + 1]
        let rec = j
      else
        break
      end
      let j = j - 1
    end
  end
  echo "start $b3$b2$b1$b0 joins after $&rec cycles"
  if rec gt worst
    let worst = rec
  end
  setplot tran1
  destroy all
end
end
end
end

* Slow clock, dynamic nodes must hold for a whole 1 ns phase
alterparam fin = 0.5g
alterparam s0 = 0
alterparam s1 = 0
alterparam s2 = 0
alterparam s3 = 0
reset
tran 10p 80n
let vmid = v(vddd)[0] / 2
meas tran slow3 when v(div8)=vmid rise=3
meas tran slow4 when v(div8)=vmid rise=4
let ratio_slow = (slow4 - slow3) * 0.5e9

echo "div8_recover_cycles = $&worst"
echo "div8_ratio = $&ratio_far"
echo "div8_ratio_slow = $&ratio_slow"
let iavg_ua = -iavg * 1e6
echo "i_avg_ua = $&iavg_ua"
.endc

.end
