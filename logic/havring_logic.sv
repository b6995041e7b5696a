// havring control logic

module havring_logic #(
    parameter logic [9:0] TRIM_GAIN      = 10'd60,
    parameter int         PRESET_SETTLE  = 24,
    parameter int         RELEASE_CYCLES = 64
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,
    input  logic        fb,
    input  logic        div8,
    input  logic [3:0]  ph,
    input  logic        vc_high,
    input  logic        vc_low,
    input  logic        err1,
    input  logic        err2,
    output logic        lock,
    output logic        fault,
    output logic [2:0]  fine_on,
    output logic [6:0]  coarse_on,
    output logic [5:0]  icp_trim,
    output logic [3:0]  n_sel,
    output logic        mmd_rst,
    output logic        ring_en,
    output logic        bias_en,
    output logic        hdr_rel,
    output logic        preset,
    output logic [1:0]  preset_sel,
    output logic        pump_en,
    output logic        out_en
);

  logic        rst_sync_n, rst_meta_n;
  logic [12:0] rise_count, fall_copy;
  logic [15:0] position, window_count, mon_count, mon_low, mon_high;
  logic        legal, window_start, window_stop, window_valid;
  logic [4:0]  n_div, band_value, band, search_found, walk_band, n_active;
  logic [5:0]  trim_value, trim_found;
  logic [9:0]  trim_gain, search_target, walk_count;
  logic [11:0] trim_low, trim_high;
  logic [31:0] walk_flags;
  logic        auto_relock, walk_en, band_override, trim_override;
  logic        search_busy, search_start, walk_clear, walk_write;
  logic        trim_busy, trim_start;
  logic        slip, qualified, lost, lock_enable, ignore_err2;
  logic        step_faster, step_slower, backstop_enable;
  logic        counting, locked, set_lost_lock, set_search_fail, set_fast_step;
  logic        mon_updated, mon_out, mon_fault, walk_seen;
  logic [1:0]  counting_delay;

  // Release reset on the reference edge
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_meta_n <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      rst_meta_n <= 1'b1;
      rst_sync_n <= rst_meta_n;
    end
  end

  // Count the prescaler in its own domain.
  // The raw reset is used because div8 is stopped whenever rst_n is released.
  wrap_counter #(.WIDTH(13)) wrap (
      .div8, .rst_n, .rise_count, .fall_copy);

  phase_sampler #(.WIDTH(13)) sampler (
      .ref_clk, .rst_n(rst_sync_n), .ph, .rise_count, .fall_copy, .position, .legal);

  ring_window #(.POS_WIDTH(16)) window (
      .ref_clk, .rst_n(rst_sync_n), .start(window_start), .stop(window_stop), .position, .legal,
      .count(window_count), .valid(window_valid));

  band_search #(.COUNT_WIDTH(10)) search (
      .ref_clk, .rst_n(rst_sync_n), .clear(walk_clear), .write(walk_write), .write_band(walk_band),
      .write_count(walk_count), .search(search_start), .target(search_target), .busy(search_busy),
      .found(search_found), .walk_flags);

  trim_divider divider (
      .ref_clk, .rst_n(rst_sync_n), .start(trim_start), .gain(trim_gain), .n_div(n_active),
      .count_low(trim_low), .count_high(trim_high), .busy(trim_busy), .trim(trim_found));

  slip_detector slips (
      .ref_clk, .rst_n, .fb, .slip);

  lock_detector detector (
      .ref_clk, .rst_n(rst_sync_n), .enable(lock_enable), .err1, .err2, .slip, .ignore_err2,
      .qualified, .lost);

  backstop stepper (
      .ref_clk, .rst_n(rst_sync_n), .enable(backstop_enable), .vc_high, .vc_low, .step_faster,
      .step_slower);

  freq_monitor monitor (
      .ref_clk, .rst_n(rst_sync_n), .position, .legal, .judge(locked), .limit_low(mon_low),
      .limit_high(mon_high), .reading(mon_count), .updated(mon_updated), .out_of_limits(mon_out));

  sequencer #(.PRESET_SETTLE(PRESET_SETTLE), .RELEASE_CYCLES(RELEASE_CYCLES)) control (
      .ref_clk, .rst_n(rst_sync_n), .n_div, .walk_en, .auto_relock, .band_override, .band_value,
      .window_count, .window_valid, .window_start, .window_stop, .search_busy, .search_found,
      .search_start, .search_target, .walk_clear, .walk_write, .walk_band, .walk_count,
      .trim_busy, .trim_start, .trim_low, .trim_high, .qualified, .lost, .err1, .lock_enable,
      .ignore_err2, .step_faster, .step_slower, .backstop_enable, .counting, .locked,
      .set_lost_lock, .set_search_fail, .set_fast_step, .n_active, .band, .n_sel, .mmd_rst,
      .ring_en, .bias_en, .hdr_rel, .preset, .preset_sel, .pump_en, .out_en);

  apb_regs #(.TRIM_GAIN(TRIM_GAIN)) registers (
      .ref_clk, .rst_n(rst_sync_n), .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
      .lock(locked), .set_lost_lock, .set_search_fail, .set_walk_fault(|walk_flags && !walk_seen),
      .set_phase_fault(counting_delay[1] && !legal), .set_mon_fault(mon_out), .set_fast_step,
      .band_in_use(band), .trim_in_use(icp_trim), .mon_count, .walk_flags, .n_div, .auto_relock,
      .walk_en, .band_override, .trim_override, .band_value, .trim_value, .trim_gain, .mon_low,
      .mon_high, .mon_fault);

  // Thermometer band code
  always_comb begin
    for (int k = 0; k < 3; k++) fine_on[k] = band[1:0] > 2'(k);
    for (int k = 0; k < 7; k++) coarse_on[k] = band[4:2] > 3'(k);
  end

  assign icp_trim = trim_override ? trim_value : trim_found;
  assign fault    = mon_fault;

  // Register the lock flag
  always_ff @(posedge ref_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      lock      <= 1'b0;
      walk_seen <= 1'b0;
    end else begin
      lock      <= locked;
      walk_seen <= |walk_flags;
    end
  end

  // Delay the phase check by the sampler's two stages.
  // The phase sampled on the edge that raises ring_en is still the stopped prescaler's, which may
  // be any of its 16 states.
  always_ff @(posedge ref_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) counting_delay <= '0;
    else counting_delay <= {counting_delay[0], counting};
  end

endmodule
