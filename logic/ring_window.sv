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
  logic                 clean;

  // Hold the start position and watch for illegal phases
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      origin <= '0;
      clean  <= 1'b0;
      count  <= '0;
      valid  <= 1'b0;
    end else begin
      if (start) begin
        origin <= position;
        clean  <= legal;
      end else if (!legal) begin
        clean <= 1'b0;
      end
      if (stop) begin
        count <= position - origin;
        valid <= clean & legal;
      end
    end
  end

endmodule
