// Cycle slip detector

module slip_detector (
    input  logic ref_clk,
    input  logic rst_n,
    input  logic fb,
    output logic slip
);

  logic [2:0] fb_gray, gray_sample, gray_held;
  logic [2:0] fb_count, count_now, count_last;

  function automatic logic [2:0] to_gray(input logic [2:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [2:0] from_gray(input logic [2:0] gray);
    return {gray[2], gray[2] ^ gray[1], gray[2] ^ gray[1] ^ gray[0]};
  endfunction

  // Count feedback edges in Gray code
  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) fb_count <= '0;
    else fb_count <= fb_count + 3'd1;
  end
  assign fb_gray = to_gray(fb_count);

  // Sample on the falling reference edge, half a cycle from any edge of a locked loop
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_sample <= '0;
      gray_held   <= '0;
    end else begin
      gray_sample <= fb_gray;
      gray_held   <= gray_sample;
    end
  end

  // Flag any cycle without exactly one feedback edge
  assign count_now = from_gray(gray_held);
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      count_last <= '0;
      slip       <= 1'b0;
    end else begin
      count_last <= count_now;
      slip       <= (count_now - count_last) != 3'd1;
    end
  end

endmodule
