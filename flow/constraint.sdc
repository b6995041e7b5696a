# havring_logic constraints, in ns and pF.
# Read by the stock flow at synthesis and again after the clock tree (flow/post_cts.tcl, with
# ::clock_tree_built set), and by havring/flow_bench.py on the routed design at each corner.

# Port budgets count from the registers' mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl

# Clocks
# ref_clk: the 50 MHz reference. Every register but the wrap counter and the feedback counter.
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]

# The idle register groups take ref_clk through the kit's integrated clock gates (sg13g2_lgcp_1).
# OpenSTA propagates ref_clk through each gate and checks its enable against the gate's rising edge
# with the cell's own setup and hold, so no clock is created on a gate's output.

# div8: the prescaler's output, the ring divided by 8. Band 0 reaches 2058 MHz at ff_cold, so div8 runs
# at up to 257 MHz; the same period serves at both corners. The power session passes 8.0 ns (1.0 GHz / 8).
set div8_period [expr {[info exists ::havring_div8_period] ? $::havring_div8_period : 3.89}]
create_clock -name div8 -period $div8_period [get_ports div8]

# fb: the divider's feedback edge, which clocks the slip detector's Gray counter. At its fastest it is
# band 0 at ff_cold over N = 16: 2058 MHz / 16, 129 MHz. The power session passes 20.0 ns (locked).
set fb_period [expr {[info exists ::havring_fb_period] ? $::havring_fb_period : 7.77}]
create_clock -name fb -period $fb_period [get_ports fb]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Jitter of the reference and of the ring, beyond the tree itself
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5% on every cell and net delay, early and late, data and clock
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load at the ports: a buffer of drive 4 in the block around, clocks too, and 10 fF
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# APB port: timed against ref_clk at the registers' mean clock arrival
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready}]
set ref_budget [at_mean_arrival ref_clk]
set_input_delay {*}$ref_budget -max 8.0 $apb_inputs
set_input_delay {*}$ref_budget -min 0.5 $apb_inputs
set_output_delay {*}$ref_budget -max 8.0 $apb_outputs
set_output_delay {*}$ref_budget -min 0.0 $apb_outputs

# Analog controls, registered on ref_clk: settled within half a reference period
set analog_outputs [get_ports {lock fault fine_on[*] coarse_on[*] icp_trim[*] n_sel[*] mmd_rst ring_en bias_en \
  hdr_rel preset preset_sel[*] pump_en out_en}]
set_output_delay {*}$ref_budget -max 10.0 $analog_outputs
set_output_delay {*}$ref_budget -min 0.0 $analog_outputs

# Asynchronous inputs. The window comparators (vc_high, vc_low), the phase window (err1, err2), the
# prescaler's Johnson phase (ph) and the raw reset (rst_n) change at any time against every clock here
# and are synchronised or sampled inside the logic (rst_n also clears the wrap counter while div8 is
# stopped). Each has an input delay of zero on ref_clk only so that its paths start somewhere; its check
# is then a bound from its pin to its first register, with no clock latency, so that its first stage
# sits near the pin, and no hold check, since no edge of theirs is related to a clock.
set async_inputs [get_ports {vc_high vc_low err1 err2 ph[*] rst_n}]
set_input_delay 0.0 -clock ref_clk $async_inputs
# Bound from each asynchronous pin to its first register
set_max_delay 2.0 -ignore_clock_latency -from $async_inputs
# No hold check from an asynchronous pin
set_false_path -hold -from $async_inputs

# Wrap counter into the phase sampler (div8 to ref_clk; design review case 6). The count must reach the
# ref_clk sampling registers within four ring periods of its div8 edge: 1.94 ns at 2058 MHz (ff_cold) and
# 2.84 ns at 1408 MHz (ss_hot); the flow holds the tighter one at both of its corners. Without
# -ignore_clock_latency OpenSTA counts the launch from the div8 edge at the pin, so the div8 tree and the
# counter's clock-to-output are in the arrival, but it also credits the sampling register's ref_clk tree
# less its setup in the required time. ref_clk is not related to div8, so that credit is not real:
# havring/flow_bench.py reports the lag itself (data arrival less the launching edge) as wrap_lag_*_ns.
# Bound on the wrap counter's lag behind the Johnson phase
set_max_delay 1.94 -from [get_clocks div8] -to [get_clocks ref_clk]
# No hold check between the unrelated div8 and ref_clk edges
set_false_path -hold -from [get_clocks div8] -to [get_clocks ref_clk]

# Feedback Gray count into the slip detector's falling-edge sampler (fb to ref_clk). One bit changes at a
# time, so the bits' skew must stay well under the fastest fb period (7.77 ns); the tree is common.
# Bound on the Gray count's crossing, skew between its bits
set_max_delay 3.0 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref_clk]
# No hold check between the unrelated fb and ref_clk edges
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref_clk]
