* havring analog part

.subckt havring_analog vdda vssa vddd vssd ref_clk clk_out
+ bias_en hdr_rel preset preset_sel0 preset_sel1 pump_en
+ icp_trim0 icp_trim1 icp_trim2 icp_trim3 icp_trim4 icp_trim5
+ fine_on0 fine_on1 fine_on2
+ coarse_on0 coarse_on1 coarse_on2 coarse_on3 coarse_on4 coarse_on5 coarse_on6
+ ring_en n_sel0 n_sel1 n_sel2 n_sel3 mmd_rst out_en
+ fb div8 ph0 ph1 ph2 ph3 vc_high vc_low up dn err1 err2

* bias and reference taps
xbias vdda vssa bias_en hdr_rel ibp ibn vhdr vlo vtl vmid vth vhi bias

* phase detector and pump
* up means the feedback is late, so it drives the sink through faster
xpfd ref_clk fb up upb dn dnb vddd vssd pfd
xcp up dn icp_trim0 icp_trim1 icp_trim2 icp_trim3 icp_trim4 icp_trim5 pump_en ibp ibn vctrl vdda vssa cp

* phase window for the lock detector
xphwin ref_clk fb up dn err1 err2 vddd vssd phwin
* est. wire to the logic
cw_err1 err1 vssd 5f
* est. wire to the logic
cw_err2 err2 vssd 5f

* filter and window comparators
xlpf vctrl vc1 preset preset_sel0 preset_sel1 vlo vmid vhi vdda vssa lpf
xvwin vc1 vtl vth ref_clk vc_high vc_low vdda vssa vwin

* oscillator and output driver
xring vctrl fine_on0 fine_on1 fine_on2
+ coarse_on0 coarse_on1 coarse_on2 coarse_on3 coarse_on4 coarse_on5 coarse_on6
+ ring_en vhdr ring_out vdda vssa twinring
xdrv ring_out out_en clk_out mmd_tap mon_tap vddd vssd drv

* dividers
xmmd mmd_tap n_sel0 n_sel1 n_sel2 n_sel3 mmd_rst fb vddd vssd mmd
xdiv8 mon_tap ph0 ph1 ph2 ph3 div8 vddd vssd div8

* wiring between blocks
cw_ref ref_clk vssd 20f      $ est. wire, reference to the detector and comparators
cw_fb fb vssd 10f            $ est. wire
cw_up up vssd 5f             $ est. wire
cw_upb upb vssd 3f           $ est. wire
cw_dn dn vssd 5f             $ est. wire
cw_dnb dnb vssd 3f           $ est. wire
cw_mmd mmd_tap vssd 10f      $ est. wire
cw_mon mon_tap vssd 10f      $ est. wire
cw_ring ring_out vssa 1f     $ est. wire, driver placed at the ring
.ends havring_analog
