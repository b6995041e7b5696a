// Lock detector

module lock_detector (
    input  logic ref_clk,
    input  logic rst_n,
    input  logic enable,
    input  logic err1,
    input  logic err2,
    input  logic slip,
    input  logic ignore_err2,
    output logic qualified,
    output logic lost
);

  logic [5:0] clean_cycles;
  logic [2:0] err2_cycles;
  logic       err1_sample, err2_sample;

  // Sample the phase window's flags
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      err1_sample <= 1'b0;
      err2_sample <= 1'b0;
    end else begin
      err1_sample <= err1;
      err2_sample <= err2;
    end
  end

  // Qualify 32 clean cycles
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) clean_cycles <= '0;
    else if (!enable || err1_sample || slip) clean_cycles <= '0;
    else if (clean_cycles != 6'd32) clean_cycles <= clean_cycles + 6'd1;
  end
  assign qualified = (clean_cycles == 6'd32);

  // Count successive cycles over 2 ns
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) err2_cycles <= '0;
    else if (!enable || ignore_err2 || !err2_sample) err2_cycles <= '0;
    else if (err2_cycles != 3'd4) err2_cycles <= err2_cycles + 3'd1;
  end
  assign lost = enable && (slip || err2_cycles == 3'd4);

endmodule
