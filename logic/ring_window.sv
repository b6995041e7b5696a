// Ring cycle window counter

module ring_window #(
    parameter int POS_WIDTH = 16
) (
    input  logic                 ref_clk,
    input  logic                 rst_n,
    input  logic                 start,
    input  logic                 stop,
    input  logic [POS_WIDTH-1:0] position,
    input  logic                 legal,
    output logic [POS_WIDTH-1:0] count,
    output logic                 valid
);

  logic [POS_WIDTH-1:0] origin;
  logic                 clean, window_clock;

  // Clock the start and stop registers only at the window's ends
  clock_gate gate (.clock(ref_clk), .enable(start || stop), .gated_clock(window_clock));

  // Watch for illegal phases
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) clean <= 1'b0;
    else if (start) clean <= legal;
    else if (!legal) clean <= 1'b0;
  end

  // Hold the start position and take the count
  always_ff @(posedge window_clock or negedge rst_n) begin
    if (!rst_n) begin
      origin <= '0;
      count  <= '0;
      valid  <= 1'b0;
    end else begin
      if (start) origin <= position;
      if (stop) begin
        count <= position - origin;
        valid <= clean & legal;
      end
    end
  end

endmodule
