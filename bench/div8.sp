div8 bench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/analog/ring_stage.sp
.include $ROOT/analog/ring_mnand.sp
.include $ROOT/analog/ring_load.sp
* Gmin stepping fails on the floating load midpoints and dynamic nodes, and source stepping converges alone
.options method=trap gminsteps=0

.param fin=2.3g drop=0 slow=0
.param vrail={vdd-drop}
.param s0=0 s1=0 s2=0 s3=0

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

* Driver into the clock tree, gated as during the walk, when band 0 runs
vouten out_en 0 0
xdrv ring_out out_en out mmd_tap mon_tap vddd 0 drv
cout out 0 0.5p

* Divider on mmd_tap at N = 20, running
vsel0 n_sel0 0 0
vsel1 n_sel1 0 0
vsel2 n_sel2 0 {vdd}
vsel3 n_sel3 0 0
vrst mmd_rst 0 0
xmmd mmd_tap n_sel0 n_sel1 n_sel2 n_sel3 mmd_rst fb vddd 0 mmd
cfb fb 0 13f

* Prescaler on mon_tap, on its own supply source for its current
vdiv vddp 0 {vdd}
xdut mon_tap ph0 ph1 ph2 ph3 div8 vddp 0 div8

* Logic inputs with their wire
cph0 ph0 0 13f
cph1 ph1 0 13f
cph2 ph2 0 13f
cph3 ph3 0 13f
cdiv div8 0 13f

* Macro wire on each tap
cw_mmd mmd_tap 0 10f
cw_mon mon_tap 0 10f

* Start state on the flops' output nodes, which hold while the clock is low
.ic v(xdut.qb0)={vdd*(1-s0)} v(xdut.qb1)={vdd*(1-s1)} v(xdut.qb2)={vdd*(1-s2)} v(xdut.qb3)={vdd*(1-s3)}

* Load midpoints at their running level
* From a DC start the first falls of n2a and n2b pull the midpoints below ground, and the
* clamp they meet slows those edges into runts on mon_tap that would move the start state.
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
save v(mon_tap) v(ph0) v(ph1) v(ph2) v(ph3) v(div8) v(vddd) i(vdiv)

* Every meas below writes to /dev/null, so that the log carries only the figures at the end

* Successor of each state (ph3..ph0) in the count, -1 off it
let succ = vector(16) * 0 - 1
let succ[0] = 1
let succ[1] = 3
let succ[3] = 7
let succ[7] = 15
let succ[15] = 14
let succ[14] = 12
let succ[12] = 8
let succ[8] = 0

set worst = 0
set badstart = 0
set ratiofar = 8
set iavg = 0
let ncyc = 20

* Find the fastest input that the driver passes to mon_tap, 2.3 GHz or else 1.6 GHz
* At ss_hot the driver's taps stop between 1.6 and 2.1 GHz, above that corner's own fastest band.
set fast = 2.3e9
alterparam fin = 2.3e9
alterparam slow = 0
reset
let tper = 1 / 2.3e9
let tstep = tper / 50
let tstop = 14 * tper
tran $&tstep $&tstop 0 $&tstep
let vm = v(vddd)[0] / 2
let n = length(time)
let late = time[1,n - 1] gt 10 * tper
let hi = v(mon_tap) gt vm
let count = floor(mean((hi[1,n - 1] gt hi[0,n - 2]) * late) * (n - 1) + 0.5)
if count ne 4
  set fast = 1.6e9
end
echo "prescaler clocked at $fast Hz"
destroy all

* Start from each state at that input
let tper = 1 / $fast
let tstep = tper / 50
let tstop = (ncyc + 6) * tper
alterparam fin = $fast
foreach b3 0 1
foreach b2 0 1
foreach b1 0 1
foreach b0 0 1
  alterparam s0 = $b0
  alterparam s1 = $b1
  alterparam s2 = $b2
  alterparam s3 = $b3
  reset
  tran $&tstep $&tstop 0 $&tstep
  let vm = v(vddd)[0] / 2

  * Read the state just before each input rise
  let st = vector(ncyc)
  let k = 0
  while k lt ncyc
    let kk = k + 1
    meas tran tr when v(mon_tap)=$&vm rise=$&kk > /dev/null
    let ts = tr - 15p
    meas tran p0 find v(ph0) at=$&ts > /dev/null
    meas tran p1 find v(ph1) at=$&ts > /dev/null
    meas tran p2 find v(ph2) at=$&ts > /dev/null
    meas tran p3 find v(ph3) at=$&ts > /dev/null
    let st[k] = (p0 gt vm) + 2 * (p1 gt vm) + 4 * (p2 gt vm) + 8 * (p3 gt vm)
    let k = k + 1
  end

  * First cycle from which every step follows the count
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
  let want = $b0 + 2 * $b1 + 4 * $b2 + 8 * $b3
  let first = st[0]
  if first ne want
    let x = $badstart + 1
    set badstart = "$&x"
  end
  echo "start $b3$b2$b1$b0 read as $&first, joins after $&rec cycles"
  let x = $worst + (rec - $worst) * (rec gt $worst)
  set worst = "$&x"

  * Output period once joined and the source has settled
  let kj = rec + 1
  meas tran tj when v(mon_tap)=$&vm rise=$&kj > /dev/null
  let tj = tj + (8 * tper - tj) * (8 * tper gt tj)
  meas tran d2 when v(div8)=$&vm rise=1 td=$&tj > /dev/null
  meas tran d3 when v(div8)=$&vm rise=2 td=$&tj > /dev/null
  let ratio = (d3 - d2) / tper
  let x = $ratiofar + (ratio - $ratiofar) * (abs(ratio - 8) gt abs($ratiofar - 8))
  set ratiofar = "$&x"
  if want eq 0
    meas tran idiv avg i(vdiv) from=d2 to=d3 > /dev/null
    let x = -idiv * 1e6
    set iavg = "$&x"
  end
  destroy all
end
end
end
end

* Slowest band, where dynamic nodes hold for 1.7 ns
alterparam fin = 0.3e9
alterparam slow = 1
alterparam s0 = 0
alterparam s1 = 0
alterparam s2 = 0
alterparam s3 = 0
reset
let tslow = 1 / 0.3e9
let tstep = tslow / 50
let tstop = 30 * tslow
tran $&tstep $&tstop 0 $&tstep
let vm = v(vddd)[0] / 2
meas tran d2 when v(div8)=$&vm rise=2 > /dev/null
meas tran d3 when v(div8)=$&vm rise=3 > /dev/null
let x = (d3 - d2) / tslow
set ratioslow = "$&x"

echo "div8_recover_cycles = $worst"
echo "div8_start_errors = $badstart"
echo "div8_ratio = $ratiofar"
echo "div8_ratio_slow = $ratioslow"
echo "i_avg_ua = $iavg"
.endc

.end
