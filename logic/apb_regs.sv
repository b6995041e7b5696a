// APB register block

module apb_regs #(
    parameter logic [9:0] TRIM_GAIN = 10'd60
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

    input  logic        lock,
    input  logic        set_lost_lock,
    input  logic        set_search_fail,
    input  logic        set_walk_fault,
    input  logic        set_phase_fault,
    input  logic        set_mon_fault,
    input  logic        set_fast_step,
    input  logic [4:0]  band_in_use,
    input  logic [5:0]  trim_in_use,
    input  logic [15:0] mon_count,
    input  logic [31:0] walk_flags,

    output logic [4:0]  n_div,
    output logic        auto_relock,
    output logic        walk_en,
    output logic        band_override,
    output logic        trim_override,
    output logic [4:0]  band_value,
    output logic [5:0]  trim_value,
    output logic [9:0]  trim_gain,
    output logic [15:0] mon_low,
    output logic [15:0] mon_high,
    output logic        mon_fault
);

  localparam logic [3:0] CTRL = 4'd0, STATUS = 4'd1, BAND = 4'd2, TRIM = 4'd3, MON_LO = 4'd4,
                         MON_HI = 4'd5, MON_COUNT = 4'd6, WALK0 = 4'd7, WALK1 = 4'd8, GAIN = 4'd9;

  logic [3:0]  word;
  logic        write, clear;
  logic        lost_lock, search_fail, walk_fault, phase_fault, fast_step;
  logic [15:0] status;
  logic        settings_clock;

  assign word   = paddr[5:2];
  assign write  = psel && penable && pwrite;
  assign clear  = write && word == STATUS;
  assign pready = 1'b1;
  assign status = {9'd0, fast_step, mon_fault, phase_fault, walk_fault, search_fail, lost_lock, lock};

  // Clock the control and limit registers only on a write
  clock_gate settings_gate (.clock(ref_clk), .enable(write), .gated_clock(settings_clock));

  // Control and limit registers.
  // N below 16 can't be divided, so the top bit of n_div is held at one.
  always_ff @(posedge settings_clock or negedge rst_n) begin
    if (!rst_n) begin
      n_div         <= 5'd20;
      auto_relock   <= 1'b1;
      walk_en       <= 1'b1;
      band_override <= 1'b0;
      trim_override <= 1'b0;
      band_value    <= 5'd0;
      trim_value    <= 6'd16;
      trim_gain     <= TRIM_GAIN;
      mon_low       <= 16'h0000;
      mon_high      <= 16'hffff;
    end else if (write) begin
      unique case (word)
        CTRL: begin
          n_div         <= {1'b1, pwdata[3:0]};
          auto_relock   <= pwdata[5];
          walk_en       <= pwdata[6];
          band_override <= pwdata[7];
          trim_override <= pwdata[8];
        end
        BAND:   band_value <= pwdata[4:0];
        TRIM:   trim_value <= pwdata[5:0];
        GAIN:   trim_gain  <= pwdata[9:0];
        MON_LO: mon_low    <= pwdata;
        MON_HI: mon_high   <= pwdata;
        default: ;
      endcase
    end
  end

  // Sticky status bits, cleared by writing one
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      lost_lock   <= 1'b0;
      search_fail <= 1'b0;
      walk_fault  <= 1'b0;
      phase_fault <= 1'b0;
      mon_fault   <= 1'b0;
      fast_step   <= 1'b0;
    end else begin
      lost_lock   <= set_lost_lock   | (lost_lock   & ~(clear & pwdata[1]));
      search_fail <= set_search_fail | (search_fail & ~(clear & pwdata[2]));
      walk_fault  <= set_walk_fault  | (walk_fault  & ~(clear & pwdata[3]));
      phase_fault <= set_phase_fault | (phase_fault & ~(clear & pwdata[4]));
      mon_fault   <= set_mon_fault   | (mon_fault   & ~(clear & pwdata[5]));
      fast_step   <= set_fast_step   | (fast_step   & ~(clear & pwdata[6]));
    end
  end

  // Read mux
  always_comb begin
    prdata = '0;
    if (psel && !pwrite) begin
      unique case (word)
        CTRL:      prdata = {7'd0, trim_override, band_override, walk_en, auto_relock, n_div};
        STATUS:    prdata = status;
        BAND:      prdata = {3'd0, band_in_use, 3'd0, band_value};
        TRIM:      prdata = {2'd0, trim_in_use, 2'd0, trim_value};
        MON_LO:    prdata = mon_low;
        MON_HI:    prdata = mon_high;
        MON_COUNT: prdata = mon_count;
        WALK0:     prdata = walk_flags[15:0];
        WALK1:     prdata = walk_flags[31:16];
        GAIN:      prdata = {6'd0, trim_gain};
        default:   prdata = '0;
      endcase
    end
  end

endmodule
