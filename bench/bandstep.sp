Band step on the filtered header gate
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
Vdda vdda 0 {vdd}
Vlogic vlogic 0 {vdd}

* start order, ring_en at 5 ns and hdr_rel at 690 ns, band step at 740 ns
.param ring=1 from=15 to=16
Vren ring_src 0 pwl(0 0 5n 0 5.05n {ring*vdd})
Xbren ring_en ring_src vlogic 0 sg13g2_buf_1
Vrel rel_src 0 pwl(0 0 690n 0 690.05n {vdd})
Xbrel hdr_rel rel_src vlogic 0 sg13g2_buf_1

* band code, fine_on k high for fine > k and coarse_on k high for coarse > k
.func fine(band, k) {(band - 4*floor(band/4) > k) ? 1 : 0}
.func coarse(band, k) {(floor(band/4) > k) ? 1 : 0}
Vf0 f0 0 pwl(0 {vdd*fine(from,0)} 740n {vdd*fine(from,0)} 740.05n {vdd*fine(to,0)})
Vf1 f1 0 pwl(0 {vdd*fine(from,1)} 740n {vdd*fine(from,1)} 740.05n {vdd*fine(to,1)})
Vf2 f2 0 pwl(0 {vdd*fine(from,2)} 740n {vdd*fine(from,2)} 740.05n {vdd*fine(to,2)})
Vc0 c0 0 pwl(0 {vdd*coarse(from,0)} 740n {vdd*coarse(from,0)} 740.05n {vdd*coarse(to,0)})
Vc1 c1 0 pwl(0 {vdd*coarse(from,1)} 740n {vdd*coarse(from,1)} 740.05n {vdd*coarse(to,1)})
Vc2 c2 0 pwl(0 {vdd*coarse(from,2)} 740n {vdd*coarse(from,2)} 740.05n {vdd*coarse(to,2)})
Vc3 c3 0 pwl(0 {vdd*coarse(from,3)} 740n {vdd*coarse(from,3)} 740.05n {vdd*coarse(to,3)})
Vc4 c4 0 pwl(0 {vdd*coarse(from,4)} 740n {vdd*coarse(from,4)} 740.05n {vdd*coarse(to,4)})
Vc5 c5 0 pwl(0 {vdd*coarse(from,5)} 740n {vdd*coarse(from,5)} 740.05n {vdd*coarse(to,5)})
Vc6 c6 0 pwl(0 {vdd*coarse(from,6)} 740n {vdd*coarse(from,6)} 740.05n {vdd*coarse(to,6)})

* bias with the pump's mirror gates on its outputs
xbias vdda 0 vdda hdr_rel ibp ibn vhdr vlo vtl vmid vth vhi bias
Cibp ibp vdda 300f
Cibn ibn 0 20f

* twin ring at vmid, its vdda pin feeding the header alone
Vmring vdda vdda_ring 0
xring vctl f0 f1 f2 c0 c1 c2 c3 c4 c5 c6 ring_en vhdr ring_out vdda_ring 0 twinring
Vctl vctl 0 {0.47917*vdd}
Cout ring_out 0 10f

* one header finger on vhdr, its drain held near the ring's rail
XPH ph vhdr vdda vdda sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vph ph 0 {vdd - 0.33}

* second bias with the ring's header, its drain stepped by the rail's measured move
* The ring is still here, so this copy shows the filter's settling over tens of microseconds.
.param rail=0.85 rail_step=0
xbias2 vdda 0 vdda vlogic ibp2 ibn2 vhdr2 vlo2 vtl2 vmid2 vth2 vhi2 bias
Cibp2 ibp2 vdda 300f
Cibn2 ibn2 0 20f
XHC hc vhdr2 vdda vdda sg13_lv_pmos w=224u l=1u ng=112 as=43.16p ad=42.56p ps=271.2u pd=266.6u
Vhc hc 0 pwl(0 {rail} 1u {rail} 1.01u {rail + rail_step})
XPH2 ph2 vhdr2 vdda vdda sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vph2 ph2 0 {vdd - 0.33}

.control
set num_threads=1
option method=gear

* adjacent bands across a coarse step (15 to 16), then the whole range (0 to 31)
foreach start 15 0
  if $start = 15
    set stop = 16
  else
    set stop = 31
  end
  alterparam from=$start
  alterparam to=$stop
  alterparam ring=1
  reset
  tran 0.1n 800n
  meas tran rail_a avg v(xring.vring) from=700n to=740n
  meas tran rail_b avg v(xring.vring) from=760n to=800n
  meas tran hdr_a avg i(vmring) from=700n to=740n
  meas tran hdr_b avg i(vmring) from=760n to=800n
  meas tran probe_a avg i(vph) from=700n to=740n
  meas tran probe_b avg i(vph) from=760n to=800n
  let rail_mv = (rail_b - rail_a)*1e3
  let hdr_pct = 100*(hdr_b/hdr_a - 1)
  let gate_pct = 100*(probe_b/probe_a - 1)
  let rail_v = rail_b - rail_a
  echo "rail_mv_$start = $&rail_mv"
  echo "hdr_pct_$start = $&hdr_pct"
  echo "gate_pct_$start = $&gate_pct"
  set rail_from = "$&rail_a"
  set rail_step = "$&rail_v"

* the same rail step on the held header copy, ring off, settled over 40 us
  alterparam ring=0
  alterparam rail=$rail_from
  alterparam rail_step=$rail_step
  reset
  tran 10n 41u
  meas tran p0 avg i(vph2) from=0.9u to=1u
  meas tran p1 avg i(vph2) from=1.1u to=1.2u
  meas tran pend avg i(vph2) from=40.9u to=41u
  let dev = abs(i(vph2)/pend - 1)
  meas tran dev_max max dev from=1.01u to=41u
  let held_pct = 100*(p1/p0 - 1)

* time after the step of the last exit from 0.1% and 0.01% of the settled current, zero if never out
  let settle_01_us = 0
  let settle_001_us = 0
  if dev_max > 1e-3
    meas tran t1 when dev=1e-3 cross=last from=1.01u
    let settle_01_us = (t1 - 1.01u)*1e6
  end
  if dev_max > 1e-4
    meas tran t2 when dev=1e-4 cross=last from=1.01u
    let settle_001_us = (t2 - 1.01u)*1e6
  end
  echo "held_gate_pct_$start = $&held_pct"
  echo "settle_0p1_us_$start = $&settle_01_us"
  echo "settle_0p01_us_$start = $&settle_001_us"
end
.endc

.end
