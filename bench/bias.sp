Bias reference testbench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
Vdda vdda 0 {vdd}
Vrep vrep 0 {vdd}
Vramp vramp 0 pwl(0 0 10n 0 1010n {vdd})

* enable edge at 200 ns, and hdr_rel 66 reference cycles later as the sequencer raises it
Ven en_src 0 pwl(0 0 200n 0 200.05n {vdd})
Ren en_src bias_en 1k
Vrel rel_src 0 pwl(0 0 1520n 0 1520.05n {vdd})
Rrel rel_src hdr_rel 1k

* reference under test
xdut vdda 0 bias_en hdr_rel ibp ibn vhdr vlo vtl vmid vth vhi bias

* replicas of the three diodes
* Each drain is held at its own diode's gate by a follower, so each replica
* carries exactly that diode's current without loading vdda.
XRN rn ibn 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Ern rn_f 0 ibn 0 1
Vmn rn_f rn 0
XRP rp ibp vrep vrep sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Erp rp_f 0 ibp 0 1
Vmp rp rp_f 0
XRH rh vhdr vrep vrep sg13_lv_pmos w=32u l=1u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
Erh rh_f 0 vhdr 0 1
Vmh rh rh_f 0

* pump and comparator mirror gates, nine on each line plus the replica
XLN1 0 ibn 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLN2 0 ibn 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLN3 0 ibn 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLN4 0 ibn 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLN5 0 ibn 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLN6 0 ibn 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLN7 0 ibn 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLN8 0 ibn 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLN9 0 ibn 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLP1 vdda ibp vdda vdda sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XLP2 vdda ibp vdda vdda sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XLP3 vdda ibp vdda vdda sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XLP4 vdda ibp vdda vdda sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XLP5 vdda ibp vdda vdda sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XLP6 vdda ibp vdda vdda sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XLP7 vdda ibp vdda vdda sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XLP8 vdda ibp vdda vdda sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XLP9 vdda ibp vdda vdda sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* ring header gate, 112 fingers
XLH1 vdda vhdr vdda vdda sg13_lv_pmos w=224u l=1u ng=112 as=43.16p ad=42.56p ps=271.2u pd=266.6u

* filter and comparators on the taps, preset low and reference held low as in lock
Vlogic vlogic 0 {vdd}
Xbpre preset 0 vlogic 0 sg13g2_buf_1
Xbref ref 0 vlogic 0 sg13g2_buf_1
xlpf vctrl vc1 preset preset preset vlo vmid vhi vdda 0 lpf
xvwin vc1 vtl vth ref vc_high vc_low vdda 0 vwin

* second copy on a supply ramp, enable tied high
Rramp vramp en_ramp 1k
xramp vramp 0 en_ramp en_ramp ibp_r ibn_r vhdr_r vlo_r vtl_r vmid_r vth_r vhi_r bias
XRNR rnr ibn_r 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Ernr rnr_f 0 ibn_r 0 1
Vmnr rnr_f rnr 0
XLNR 0 ibn_r 0 0 sg13_lv_nmos w=18u l=1u ng=9 as=3.72p ad=3.72p ps=23.72u pd=23.72u
XLPR vramp ibp_r vramp vramp sg13_lv_pmos w=60u l=1u ng=10 as=13.2p ad=11.4p ps=76.4u pd=63.8u
XLHR vramp vhdr_r vramp vramp sg13_lv_pmos w=224u l=1u ng=112 as=43.16p ad=42.56p ps=271.2u pd=266.6u

* 1 Tohm on every node gives the filter's floating vc1 and vctrl a DC path
.options rshunt=1e12

.control
set num_threads=1
* Use Gear, because trapezoidal integration rings on the replica drains
* held by ideal followers and corrupts the start-up time.
option method=gear
save all @n.xdut.xpb.nsg13_lv_pmos[ids] @n.xdut.xnbp.nsg13_lv_nmos[ids]
tran 0.2n 2u

* running figures at the end of the run
meas tran unit_a find i(vmn) at=2u
meas tran unitp_a find i(vmp) at=2u
meas tran hdr_a find i(vmh) at=2u
meas tran total_a avg i(vdda) from=1.9u to=2u
meas tran tap_lo find v(vlo) at=2u
meas tran tap_tl find v(vtl) at=2u
meas tran tap_mid find v(vmid) at=2u
meas tran tap_th find v(vth) at=2u
meas tran tap_hi find v(vhi) at=2u
meas tran kick_v find v(xdut.kick) at=2u
let i_gates = abs(@n.xdut.xpb.nsg13_lv_pmos[ids]) + abs(@n.xdut.xnbp.nsg13_lv_nmos[ids])
meas tran gates_a find i_gates at=2u

* supply current before the enable edge
meas tran off_a avg i(vdda) from=100n to=190n

* last exit from a 2% band about the final current
let band = abs(i(vmn)/unit_a - 1)
meas tran settle_s when band=0.02 cross=last
meas tran ramp_a find i(vmnr) at=2u
let band_ramp = abs(i(vmnr)/ramp_a - 1)
meas tran settle_ramp_s when band_ramp=0.02 cross=last

* print in the bench's units, start times from the edge and from the ramp's start
let i_unit_ua = unit_a*1e6
let i_unitp_ua = unitp_a*1e6
let i_hdr_ua = hdr_a*1e6
let t_start_ns = (settle_s - 200n)*1e9
let t_start_ramp_ns = (settle_ramp_s - 10n)*1e9
let i_total_ua = -total_a*1e6
let i_off_na = -off_a*1e9
let v_kick_mv = kick_v*1e3
echo "i_unit_ua = $&i_unit_ua"
echo "i_unitp_ua = $&i_unitp_ua"
echo "i_hdr_ua = $&i_hdr_ua"
echo "t_start_ns = $&t_start_ns"
echo "t_start_ramp_ns = $&t_start_ramp_ns"
echo "v_lo = $&tap_lo"
echo "v_tl = $&tap_tl"
echo "v_mid = $&tap_mid"
echo "v_th = $&tap_th"
echo "v_hi = $&tap_hi"
echo "v_kick_mv = $&v_kick_mv"
echo "i_total_ua = $&i_total_ua"
let i_gates_ua = gates_a*1e6
echo "i_gates_ua = $&i_gates_ua"
* The string takes what the core's two branches, the two cascode-gate branches, the header sinks and the start-up do not.
let i_string_ua = i_total_ua - i_unit_ua - i_unitp_ua - i_gates_ua - i_hdr_ua
echo "i_string_ua = $&i_string_ua"
echo "i_off_na = $&i_off_na"
.endc

.end
