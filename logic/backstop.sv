// Control voltage backstop

module backstop (
    input  logic ref_clk,
    input  logic rst_n,
    input  logic enable,
    input  logic vc_high,
    input  logic vc_low,
    output logic step_faster,
    output logic step_slower
);

  logic [8:0] held;
  logic       high_sample, low_sample, last_high;

  // Sample the comparators
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      high_sample <= 1'b0;
      low_sample  <= 1'b0;
    end else begin
      high_sample <= vc_high;
      low_sample  <= vc_low;
    end
  end

  // Count 256 cycles out of the window on one side.
  // vc_high means the loop holds the ring near full analog load, so the band is too fast and the
  // next slower band is taken; vc_low asks for the next faster band.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      held        <= '0;
      last_high   <= 1'b0;
      step_faster <= 1'b0;
      step_slower <= 1'b0;
    end else begin
      step_faster <= 1'b0;
      step_slower <= 1'b0;
      if (!enable || (high_sample == low_sample) || (high_sample != last_high)) begin
        held <= (enable && (high_sample != low_sample)) ? 9'd1 : 9'd0;
      end else if (held == 9'd255) begin
        held        <= '0;
        step_faster <= low_sample;
        step_slower <= high_sample;
      end else begin
        held <= held + 9'd1;
      end
      last_high <= high_sample;
    end
  end

endmodule
