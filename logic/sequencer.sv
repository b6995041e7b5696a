// Power-up and relock sequencer

module sequencer #(
    parameter int PRESET_SETTLE  = 24,
    parameter int RELEASE_CYCLES = 64,
    parameter int BAND_SETTLE    = 2
) (
    input  logic        ref_clk,
    input  logic        rst_n,

    input  logic [4:0]  n_div,
    input  logic        walk_en,
    input  logic        auto_relock,
    input  logic        band_override,
    input  logic [4:0]  band_value,

    input  logic [15:0] window_count,
    input  logic        window_valid,
    output logic        window_start,
    output logic        window_stop,

    input  logic        search_busy,
    input  logic [4:0]  search_found,
    output logic        search_start,
    output logic [9:0]  search_target,
    output logic        walk_clear,
    output logic        walk_write,
    output logic [4:0]  walk_band,
    output logic [9:0]  walk_count,

    input  logic        trim_busy,
    output logic        trim_start,
    output logic [11:0] trim_low,
    output logic [11:0] trim_high,

    input  logic        qualified,
    input  logic        lost,
    input  logic        err1,
    output logic        lock_enable,
    output logic        ignore_err2,

    input  logic        step_faster,
    input  logic        step_slower,
    output logic        backstop_enable,

    output logic        counting,
    output logic        locked,
    output logic        set_lost_lock,
    output logic        set_search_fail,
    output logic        set_fast_step,
    output logic [4:0]  n_active,

    output logic [4:0]  band,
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

  typedef enum logic [4:0] {
    BIAS, DIVIDER, HEADER, RING, WALK, SEARCH, OPEN, BOUND_LO, BOUND_HI, LIVE_STEP, LIVE_WAIT,
    TRIM_LO, TRIM_HI, CHECK, CALC, CLOSE, ACQUIRE, LOCKED, FAIL
  } state_t;

  localparam logic [1:0] SEL_LO = 2'd0, SEL_MID = 2'd1, SEL_HI = 2'd2;
  localparam int BIAS_CYCLES = 32, STEP_CYCLES = 2, WALK_COUNT = 14, LIVE_COUNT = 32;
  localparam int IGNORE_CYCLES = 80, HOLD_CYCLES = 16;

  // Check the release against the 8-bit timer
  if (RELEASE_CYCLES < 1 || RELEASE_CYCLES > 256) begin : release_range
    $error("RELEASE_CYCLES must lie from 1 to 256");
  end

  // A trim count straight after a preset change waits longer, because a residual of the
  // step would bias the measured slope.
  localparam int TRIM_SETTLE = PRESET_SETTLE + 16;

  state_t      state, tag_state, tag_window, tag_done;
  logic [7:0]  timer;
  logic [5:0]  settle;
  logic [4:0]  walk_index, tag_band, tag_band_window, tag_band_done;
  logic [2:0]  live_bit;
  logic [4:0]  live_band, chosen, band_active;
  logic        live, searched, counted, done;
  logic [11:0] bound_low, bound_high, live_count, count_clip, trim_low_count, trim_high_count;
  logic [5:0]  length;
  logic        busy;
  logic [6:0]  ignore_timer;
  logic [4:0]  hold_timer;
  logic        fast_hold, seen_err1, err1_sample;
  logic [10:0] target;
  logic        result_clock, tag_clock;

  // Decoded controls, registered below
  logic [4:0]  band_c;
  logic [1:0]  sel_c;
  logic        preset_c, mmd_rst_c, ring_en_c, bias_en_c, hdr_rel_c, pump_en_c, out_en_c, start_c;

  function automatic logic [1:0] sel_of(input state_t which);
    unique case (which)
      BOUND_LO, TRIM_LO:         return SEL_LO;
      BOUND_HI, TRIM_HI, CHECK:  return SEL_HI;
      default:                   return SEL_MID;
    endcase
  endfunction

  function automatic logic measures(input state_t which);
    return which == WALK || which == BOUND_LO || which == BOUND_HI || which == LIVE_STEP ||
           which == TRIM_LO || which == TRIM_HI;
  endfunction

  // Window length and target of the current search
  assign length = (state == WALK || ((state == BOUND_LO || state == BOUND_HI) && !live)) ?
                  6'(WALK_COUNT) : 6'(LIVE_COUNT);
  assign target = live ? {1'b0, n_active, 5'd0} : 11'(n_active * WALK_COUNT);
  assign search_target = target[9:0];
  assign count_clip = (window_count > 16'd4095) ? 12'd4095 : window_count[11:0];

  // Decode the analog controls of each state
  always_comb begin
    band_c    = band_active;
    sel_c     = sel_of(state);
    preset_c  = 1'b1;
    mmd_rst_c = 1'b1;
    ring_en_c = 1'b1;
    bias_en_c = 1'b1;
    pump_en_c = 1'b0;
    out_en_c  = 1'b0;
    hdr_rel_c = bias_en_c;
    start_c   = measures(state) && timer == 8'(settle);
    unique case (state)
      BIAS, DIVIDER: begin
        ring_en_c = 1'b0;
        hdr_rel_c = 1'b0;
      end
      HEADER:               hdr_rel_c = 1'b0;
      WALK:                 band_c = walk_index;
      BOUND_LO:             band_c = 5'd0;
      BOUND_HI:             band_c = 5'd31;
      LIVE_STEP, LIVE_WAIT: band_c = live_band | (5'd1 << (live_bit - 3'd1));
      TRIM_LO, TRIM_HI:     band_c = chosen;
      CLOSE, ACQUIRE, LOCKED: begin
        band_c    = band_override ? band_value : band_active;
        preset_c  = 1'b0;
        mmd_rst_c = 1'b0;
        pump_en_c = 1'b1;
        out_en_c  = (state == LOCKED) && !fast_hold;
      end
      default: ;
    endcase
  end

  // Register the controls so that they change only on the reference edge
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      band         <= '0;
      preset_sel   <= SEL_MID;
      preset       <= 1'b1;
      mmd_rst      <= 1'b1;
      ring_en      <= 1'b0;
      bias_en      <= 1'b0;
      hdr_rel      <= 1'b0;
      pump_en      <= 1'b0;
      out_en       <= 1'b0;
      n_sel        <= 4'd4;
      window_start <= 1'b0;
      window_stop  <= 1'b0;
      done         <= 1'b0;
    end else begin
      band         <= band_c;
      preset_sel   <= sel_c;
      preset       <= preset_c;
      mmd_rst      <= mmd_rst_c;
      ring_en      <= ring_en_c;
      bias_en      <= bias_en_c;
      hdr_rel      <= hdr_rel_c;
      pump_en      <= pump_en_c;
      out_en       <= out_en_c;
      n_sel        <= n_active[3:0];
      window_start <= start_c;
      window_stop  <= counted;
      done         <= window_stop;
    end
  end

  // Clock the window's tags only while they move down the pipeline.
  // The tags change only on the edge that sets counted, so a tag moves one stage on the edge after
  // counted and one more on the edge after window_stop, and the stages hold still otherwise.
  clock_gate tag_gate (.clock(ref_clk), .enable(counted || window_stop), .gated_clock(tag_clock));

  // Carry each window's state and band to its result
  always_ff @(posedge tag_clock or negedge rst_n) begin
    if (!rst_n) begin
      tag_window      <= BIAS;
      tag_done        <= BIAS;
      tag_band_window <= '0;
      tag_band_done   <= '0;
    end else begin
      tag_window      <= tag_state;
      tag_done        <= tag_window;
      tag_band_window <= tag_band;
      tag_band_done   <= tag_band_window;
    end
  end

  // Store each result when its window closes
  assign walk_write = done && window_valid && tag_done == WALK;
  assign walk_band  = tag_band_done;
  assign walk_count = (window_count > 16'd1023) ? 10'd1023 : window_count[9:0];

  // Results still in the window pipeline
  assign busy = counted || window_stop || done;

  // Internal strobes
  assign search_start    = state == SEARCH && timer == 8'd0 && !busy;
  assign trim_start      = state == CALC && timer == 8'd0;
  assign walk_clear      = state == BIAS;
  assign lock_enable     = state == ACQUIRE || state == LOCKED;
  assign backstop_enable = state == LOCKED;
  assign ignore_err2     = ignore_timer != '0;
  assign locked          = state == LOCKED;
  assign counting        = state != BIAS && state != DIVIDER && state != HEADER && state != RING;

  assign trim_low        = trim_low_count;
  assign trim_high       = trim_high_count;

  // Clock the results only when a valid window closes
  clock_gate result_gate (.clock(ref_clk), .enable(done && window_valid), .gated_clock(result_clock));

  // Store results
  always_ff @(posedge result_clock or negedge rst_n) begin
    if (!rst_n) begin
      bound_low       <= '0;
      bound_high      <= '0;
      live_count      <= '0;
      trim_low_count  <= '0;
      trim_high_count <= '0;
    end else begin
      unique case (tag_done)
        BOUND_LO:  bound_low       <= count_clip;
        BOUND_HI:  bound_high      <= count_clip;
        LIVE_STEP: live_count      <= count_clip;
        TRIM_LO:   trim_low_count  <= count_clip;
        TRIM_HI:   trim_high_count <= count_clip;
        default: ;
      endcase
    end
  end

  // Main state machine
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= BIAS;
      timer          <= '0;
      settle         <= 6'(BAND_SETTLE);
      walk_index     <= '0;
      live_bit       <= 3'd5;
      live_band      <= '0;
      chosen         <= '0;
      band_active    <= '0;
      live           <= 1'b0;
      searched       <= 1'b0;
      counted        <= 1'b0;
      tag_state      <= BIAS;
      tag_band       <= '0;
      n_active       <= 5'd20;
      ignore_timer   <= '0;
      hold_timer     <= '0;
      fast_hold      <= 1'b0;
      seen_err1      <= 1'b0;
      err1_sample    <= 1'b0;
      set_lost_lock  <= 1'b0;
      set_search_fail <= 1'b0;
      set_fast_step  <= 1'b0;
    end else begin
      set_lost_lock   <= 1'b0;
      set_search_fail <= 1'b0;
      set_fast_step   <= 1'b0;
      counted         <= 1'b0;
      err1_sample     <= err1;
      timer           <= timer + 8'd1;
      if (ignore_timer != '0) ignore_timer <= ignore_timer - 7'd1;

      // Repeat a window that saw an illegal phase code
      if (done && !window_valid && measures(tag_done)) begin
        state      <= tag_done;
        timer      <= '0;
        settle     <= 6'(PRESET_SETTLE);
        walk_index <= tag_band_done;
      end else begin
        unique case (state)
          BIAS: begin
            n_active <= n_div;
            if (timer == 8'(BIAS_CYCLES - 1)) begin
              state <= DIVIDER;
              timer <= '0;
            end
          end

          DIVIDER: begin
            n_active <= n_div;
            if (timer == 8'(STEP_CYCLES - 1)) begin
              state <= HEADER;
              timer <= '0;
            end
          end

          HEADER: begin
            n_active <= n_div;
            if (timer == 8'(RELEASE_CYCLES - 1)) begin
              state <= RING;
              timer <= '0;
            end
          end

          RING: begin
            n_active <= n_div;
            if (timer == 8'(STEP_CYCLES - 1)) begin
              timer <= '0;
              if (walk_en) begin
                state      <= WALK;
                walk_index <= '0;
                settle     <= 6'(BAND_SETTLE);
                live       <= 1'b0;
              end else begin
                state <= OPEN;
              end
            end
          end

          WALK: begin
            n_active <= n_div;
            if (timer == 8'(settle) + 8'(length) - 8'd1) begin
              counted   <= 1'b1;
              tag_state <= WALK;
              tag_band  <= walk_index;
              timer     <= '0;
              settle    <= 6'(BAND_SETTLE);
              if (walk_index == 5'd31) state <= SEARCH;
              else walk_index <= walk_index + 5'd1;
            end
          end

          SEARCH: begin
            if (timer == 8'd0 && busy) timer <= '0;
            else if (timer > 8'd1 && !search_busy) begin
              chosen <= search_found;
              state  <= BOUND_LO;
              timer  <= '0;
              settle <= 6'(PRESET_SETTLE);
            end
          end

          OPEN: begin
            n_active <= n_div;
            live     <= 1'b1;
            searched <= 1'b0;
            state    <= BOUND_LO;
            timer    <= '0;
            settle   <= 6'(PRESET_SETTLE);
          end

          BOUND_LO, BOUND_HI, LIVE_STEP, TRIM_LO, TRIM_HI: begin
            if (timer == 8'(settle) + 8'(length) - 8'd1) begin
              counted   <= 1'b1;
              tag_state <= state;
              tag_band  <= band_c;
              timer     <= '0;
              settle    <= 6'(PRESET_SETTLE);

              // Power-up order: band 0 and the trim at vlo, band 31 and the trim at vhi.
              // Each trim count follows a bound at its own voltage, so the preset has settled
              // through a whole bound window before the slope is taken.
              unique case (state)
                BOUND_LO:
                  if (live) state <= BOUND_HI;
                  else begin
                    state  <= TRIM_LO;
                    settle <= 6'(BAND_SETTLE);
                  end
                BOUND_HI:
                  if (live) state <= CHECK;
                  else begin
                    state  <= TRIM_HI;
                    settle <= 6'(BAND_SETTLE);
                  end
                LIVE_STEP: state <= LIVE_WAIT;
                TRIM_LO:
                  if (live) begin
                    state  <= TRIM_HI;
                    settle <= 6'(TRIM_SETTLE);
                  end else state <= BOUND_HI;
                default: state <= CHECK;
              endcase
            end
          end

          LIVE_WAIT: begin
            if (!busy && timer > 8'd0) begin
              timer  <= '0;
              settle <= 6'(BAND_SETTLE);
              if (live_count >= {1'b0, target})
                live_band <= live_band | (5'd1 << (live_bit - 3'd1));
              if (live_bit == 3'd1) begin
                searched <= 1'b1;
                chosen   <= (live_count >= {1'b0, target}) ?
                            (live_band | 5'd1) : live_band;
                state    <= TRIM_LO;
                settle   <= 6'(TRIM_SETTLE);
              end else begin
                live_bit <= live_bit - 3'd1;
                state    <= LIVE_STEP;
              end
            end
          end

          CHECK: begin
            if (!busy && timer > 8'd0) begin
              timer <= '0;
              if ({1'b0, target} > bound_low || {1'b0, target} < bound_high) begin
                set_search_fail <= 1'b1;
                state           <= FAIL;
              end else if (live && !searched) begin
                state     <= LIVE_STEP;
                live_bit  <= 3'd5;
                live_band <= '0;
                settle    <= 6'(PRESET_SETTLE);
              end else begin
                state       <= CALC;
                band_active <= band_override ? band_value : chosen;
              end
            end
          end

          CALC: begin
            if (timer >= 8'(PRESET_SETTLE) && !trim_busy) begin
              state <= CLOSE;
              timer <= '0;
            end
          end

          CLOSE: begin
            state <= ACQUIRE;
            timer <= '0;
          end

          ACQUIRE: begin
            if (n_div != n_active) state <= OPEN;
            else if (qualified) state <= LOCKED;
          end

          LOCKED: begin
            if (fast_hold) begin
              if (hold_timer != 5'(HOLD_CYCLES)) hold_timer <= hold_timer + 5'd1;
              if (err1_sample) seen_err1 <= 1'b1;
              else if (seen_err1 || hold_timer == 5'(HOLD_CYCLES)) fast_hold <= 1'b0;
            end
            if (lost) begin
              set_lost_lock <= 1'b1;
              fast_hold     <= 1'b0;
              if (auto_relock) state <= OPEN;
              else state <= ACQUIRE;
            end else if (n_div != n_active) begin
              fast_hold <= 1'b0;
              state     <= OPEN;
            end else if (step_faster && band_active != 5'd0) begin
              band_active   <= band_active - 5'd1;
              ignore_timer  <= 7'(IGNORE_CYCLES);
              fast_hold     <= 1'b1;
              seen_err1     <= 1'b0;
              hold_timer    <= '0;
              set_fast_step <= 1'b1;
            end else if (step_slower && band_active != 5'd31) begin
              band_active  <= band_active + 5'd1;
              ignore_timer <= 7'(IGNORE_CYCLES);
            end
          end

          FAIL: begin
            if (n_div != n_active) state <= OPEN;
          end

          default: state <= BIAS;
        endcase
      end
    end
  end

endmodule
