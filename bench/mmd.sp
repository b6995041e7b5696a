MMD bench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/analog/ring_stage.sp
.include $ROOT/analog/ring_mnand.sp
.include $ROOT/analog/ring_load.sp
* Gmin stepping fails on the floating load midpoints and dynamic nodes, and source stepping converges alone
.options method=trap gminsteps=0

.param fin=1g drop=0 slow=0 ndiv=20
.param vrail={vdd-drop}
.param trel={4.5/fin}
.param nsel={ndiv-16}
.param sel0={nsel-2*floor(nsel/2)} sel1={floor(nsel/2)-2*floor(nsel/4)}
.param sel2={floor(nsel/4)-2*floor(nsel/8)} sel3={floor(nsel/8)-2*floor(nsel/16)}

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

* Driver into the clock tree, gated
* The taps run whatever out_en is, and the gated output stages keep the run short.
vouten out_en 0 0
xdrv ring_out out_en out mmd_tap mon_tap vddd 0 drv
cout out 0 0.5p

* Prescaler's clock input on mon_tap
cdiv8 mon_tap 0 9.5f

* Macro wire on each tap
cw_mmd mmd_tap 0 10f
cw_mon mon_tap 0 10f

* Reset from the logic, released half an input period before a source edge
vrst rst_src 0 pwl(0 {vdd} {trel} {vdd} {trel+40p} 0)
xrstbuf mmd_rst rst_src vlogic 0 sg13g2_buf_1

* Modulus from the logic
vsel0 n_sel0 0 {vdd*sel0}
vsel1 n_sel1 0 {vdd*sel1}
vsel2 n_sel2 0 {vdd*sel2}
vsel3 n_sel3 0 {vdd*sel3}

* Divider on its own supply source for its current
vdiv vddp 0 {vdd}
xdut mmd_tap n_sel0 n_sel1 n_sel2 n_sel3 mmd_rst fb vddp 0 mmd

* Detector on fb, with the reference held low, and the macro's wires
vref ref_src 0 0
xrefbuf ref ref_src vlogic 0 sg13g2_buf_2
xpfd ref fb up upb dn dnb vddd 0 pfd
cw_fb fb 0 10f
cw_up up 0 5f
cw_upb upb 0 3f
cw_dn dn 0 5f
cw_dnb dnb 0 3f

* Load midpoints at their running level
* From a DC start the first falls of n2a and n2b pull the midpoints below ground, and the
* clamp they meet slows those edges into runts.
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
save v(mmd_tap) v(fb) v(mmd_rst) v(vddd) i(vdiv)

* Every meas below writes to /dev/null, so that the log carries only the figures at the end

set errors = 0
set edgemin = 1000
set edgemax = 0
set dmin = 1000
set dmax = 0
set wmin = 1000
set wmax = 0
set iavg = 0

* The fastest input is the top of the divider's range, above the 1.0 GHz lock with a backstop
* step's overspeed; the divider is held in reset while the faster bands are searched.
foreach f 1.3e9 0.3e9
foreach n 16 17 18 19 20
  let isslow = 1e9 gt $f
  alterparam fin = $f
  alterparam slow = $&isslow
  alterparam ndiv = $n
  reset
  let tper = 1 / $f
  let tstep = tper / 50
  let tstop = (3 * $n + 13) * tper
  echo "running N $n at $f Hz"
  tran $&tstep $&tstop 0 $&tstep
  let vm = v(vddd)[0] / 2

  * Three feedback edges, the release and the first input edge after it
  meas tran tfb1 when v(fb)=$&vm rise=1 > /dev/null
  meas tran tfb2 when v(fb)=$&vm rise=2 > /dev/null
  meas tran tfb3 when v(fb)=$&vm rise=3 > /dev/null
  meas tran tfall2 when v(fb)=$&vm fall=2 > /dev/null
  meas tran trst when v(mmd_rst)=$&vm fall=1 > /dev/null
  meas tran tin1 when v(mmd_tap)=$&vm rise=1 td=trst > /dev/null

  * Division of both whole periods
  let first = (tfb2 - tfb1) / tper
  let second = (tfb3 - tfb2) / tper
  let worst = abs(first - $n) + (abs(second - $n) - abs(first - $n)) * (abs(second - $n) gt abs(first - $n))
  echo "N $n: periods of $&first and $&second input cycles"
  if worst gt 0.01
    let x = $errors + 1
    set errors = "$&x"
  end

  * Delay from the launching input edge, pulse width at the fastest input, and input edges from release to fb
  let launch = tfb2 - tin1 - floor((tfb2 - tin1) / tper) * tper
  let width = tfall2 - tfb2
  let edges = floor((tfb1 - launch - tin1) / tper + 0.5) + 1
  let x = $dmin + (launch - $dmin) * (launch lt $dmin)
  set dmin = "$&x"
  let x = $dmax + (launch - $dmax) * (launch gt $dmax)
  set dmax = "$&x"
  if $f = 1.3e9
    let x = $wmin + (width - $wmin) * (width lt $wmin)
    set wmin = "$&x"
    let x = $wmax + (width - $wmax) * (width gt $wmax)
    set wmax = "$&x"
  end
  let x = $edgemin + (edges - $edgemin) * (edges lt $edgemin)
  set edgemin = "$&x"
  let x = $edgemax + (edges - $edgemax) * (edges gt $edgemax)
  set edgemax = "$&x"

  * Current at the fastest input and N = 20
  if $n = 20
    if $f = 1.3e9
      meas tran idiv avg i(vdiv) from=tfb2 to=tfb3 > /dev/null
      let x = -idiv * 1e6
      set iavg = "$&x"
    end
  end
  destroy all
end
end

echo "divider_errors = $errors"
let x = $dmin * 1e12
echo "t_in_fb_ps_min = $&x"
let x = $dmax * 1e12
echo "t_in_fb_ps_max = $&x"
let x = $wmin * 1e12
echo "fb_pulse_ps_min = $&x"
let x = $wmax * 1e12
echo "fb_pulse_ps_max = $&x"
echo "first_edge_cycles = $edgemax"
let x = $edgemax - $edgemin
echo "first_edge_spread = $&x"
echo "i_avg_ua = $iavg"
.endc
.end
