// Frequency monitor

module freq_monitor (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [15:0] position,
    input  logic        legal,
    input  logic        judge,
    input  logic [15:0] limit_low,
    input  logic [15:0] limit_high,
    output logic [15:0] reading,
    output logic        updated,
    output logic        out_of_limits
);

  logic [9:0]  cycles;
  logic [15:0] origin, span;
  logic        clean, judged, last, window_clock;

  assign span = position - origin;
  assign last = cycles == 10'd1023;

  // Clock the origin and the reading only on the window's last cycle
  clock_gate gate (.clock(ref_clk), .enable(last), .gated_clock(window_clock));

  // Store the origin and the reading
  always_ff @(posedge window_clock or negedge rst_n) begin
    if (!rst_n) begin
      origin  <= '0;
      reading <= '0;
    end else begin
      origin <= position;
      if (clean && legal) reading <= (span + 16'd4) >> 3;
    end
  end

  // Count ring cycles over 1,024 reference cycles, rounded to prescaler cycles
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      cycles        <= '0;
      clean         <= 1'b0;
      judged        <= 1'b0;
      updated       <= 1'b0;
      out_of_limits <= 1'b0;
    end else begin
      updated       <= 1'b0;
      out_of_limits <= 1'b0;
      cycles        <= cycles + 10'd1;
      if (last) begin
        clean  <= legal;
        judged <= judge;
        if (clean && legal) begin
          updated <= 1'b1;
          out_of_limits <= judged && judge &&
              (((span + 16'd4) >> 3) < limit_low || ((span + 16'd4) >> 3) > limit_high);
        end
      end else begin
        if (!legal) clean <= 1'b0;
        if (!judge) judged <= 1'b0;
      end
    end
  end

endmodule
