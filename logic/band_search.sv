// Walk store and band search

module band_search #(
    parameter int COUNT_WIDTH = 10
) (
    input  logic                   ref_clk,
    input  logic                   rst_n,
    input  logic                   clear,
    input  logic                   write,
    input  logic [4:0]             write_band,
    input  logic [COUNT_WIDTH-1:0] write_count,
    input  logic                   search,
    input  logic [COUNT_WIDTH-1:0] target,
    output logic                   busy,
    output logic [4:0]             found,
    output logic [31:0]            walk_flags
);

  logic [COUNT_WIDTH-1:0] counts [32];
  logic [4:0]             probe;
  logic [2:0]             step;
  logic [4:0]             upper;
  logic [COUNT_WIDTH:0]   above, below;
  logic                   store_clock, search_clock;

  // Clock the store only on a clear or a write, and the search only while it runs
  clock_gate store_gate (.clock(ref_clk), .enable(clear || write), .gated_clock(store_clock));
  clock_gate search_gate (.clock(ref_clk), .enable(search || busy), .gated_clock(search_clock));

  // Store the walk counts and flag reversals.
  // A band is flagged only when it reads two or more counts above its predecessor,
  // because each count carries up to one count of quantization.
  always_ff @(posedge store_clock or negedge rst_n) begin
    if (!rst_n) begin
      walk_flags <= '0;
      for (int band = 0; band < 32; band++) counts[band] <= '0;
    end else if (clear) begin
      walk_flags <= '0;
    end else if (write) begin
      counts[write_band] <= write_count;
      walk_flags[write_band] <= (write_band != 5'd0) &&
          ({1'b0, write_count} > {1'b0, counts[write_band - 5'd1]} + 1'b1);
    end
  end

  // Compare the bracketing pair
  assign upper = (found == 5'd31) ? found : found + 5'd1;
  assign above = {1'b0, counts[found]} - {1'b0, target};
  assign below = {1'b0, target} - {1'b0, counts[upper]};

  // Search from the fastest band, one bit a cycle, then take the nearer neighbour
  always_ff @(posedge search_clock or negedge rst_n) begin
    if (!rst_n) begin
      busy  <= 1'b0;
      step  <= '0;
      found <= '0;
    end else if (search && !busy) begin
      busy  <= 1'b1;
      step  <= 3'd5;
      found <= '0;
    end else if (busy) begin
      if (step != 3'd0) begin
        if (counts[found | (5'd1 << (step - 3'd1))] >= target)
          found <= found | (5'd1 << (step - 3'd1));
        step <= step - 3'd1;
      end else begin
        if (found != 5'd31 && counts[found] >= target && below < above)
          found <= upper;
        busy <= 1'b0;
      end
    end
  end

endmodule
