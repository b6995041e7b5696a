// Clock gate

module clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated_clock
);

  // Latch the enable while the clock is low and pass the next rising edge only when it was set.
  // The kit's integrated cell is instantiated by hand because its Liberty marks it don't-use.
  sg13g2_lgcp_1 gate (.CLK(clock), .GATE(enable), .GCLK(gated_clock));

endmodule
