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
  logic        clean, judged;

  assign span = position - origin;

  // Count ring cycles over 1,024 reference cycles, rounded to prescaler cycles
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      cycles        <= '0;
      origin        <= '0;
      clean         <= 1'b0;
      judged        <= 1'b0;
      reading       <= '0;
      updated       <= 1'b0;
      out_of_limits <= 1'b0;
    end else begin
      updated       <= 1'b0;
      out_of_limits <= 1'b0;
      cycles        <= cycles + 10'd1;
      if (cycles == 10'd1023) begin
        origin <= position;
        clean  <= legal;
        judged <= judge;
        if (clean && legal) begin
          reading <= (span + 16'd4) >> 3;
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
