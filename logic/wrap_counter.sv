// Prescaler wrap counter

module wrap_counter #(
    parameter int WIDTH = 13
) (
    input  logic             div8,
    input  logic             rst_n,
    output logic [WIDTH-1:0] rise_count,
    output logic [WIDTH-1:0] fall_copy
);

  // Count div8 rising edges
  always_ff @(posedge div8 or negedge rst_n) begin
    if (!rst_n) rise_count <= '0;
    else rise_count <= rise_count + 1'b1;
  end

  // Copy the count half a div8 period later
  always_ff @(negedge div8 or negedge rst_n) begin
    if (!rst_n) fall_copy <= '0;
    else fall_copy <= rise_count;
  end

endmodule
