// Pump trim divider

module trim_divider (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [9:0]  gain,
    input  logic [4:0]  n_div,
    input  logic [11:0] count_low,
    input  logic [11:0] count_high,
    output logic        busy,
    output logic [5:0]  trim
);

  localparam int NUM_WIDTH = 18;

  logic [NUM_WIDTH-1:0] numerator, quotient, remainder, next_remainder;
  logic [12:0]          slope;
  logic [13:0]          divisor;
  logic [4:0]           bit_index;
  logic                 dividing, divider_clock;

  assign slope          = {1'b0, count_low} - {1'b0, count_high};
  assign next_remainder = {remainder[NUM_WIDTH-2:0], numerator[bit_index]};

  // Clock the divider only from its start until it is done
  clock_gate gate (.clock(ref_clk), .enable(start || busy), .gated_clock(divider_clock));

  // Divide round(gain * N / slope) one bit a cycle, then clamp to 1..63.
  // A slope of zero or less means the ring did not respond, so the largest code is taken.
  always_ff @(posedge divider_clock or negedge rst_n) begin
    if (!rst_n) begin
      busy      <= 1'b0;
      dividing  <= 1'b0;
      trim      <= 6'd16;
      numerator <= '0;
      quotient  <= '0;
      remainder <= '0;
      divisor   <= '0;
      bit_index <= '0;
    end else if (start && !busy) begin
      if (slope[12] || slope == '0) begin
        trim <= 6'd63;
      end else begin
        busy      <= 1'b1;
        dividing  <= 1'b1;
        numerator <= ({8'd0, gain} * {13'd0, n_div} << 1) + {5'd0, slope};
        divisor   <= {slope, 1'b0};
        quotient  <= '0;
        remainder <= '0;
        bit_index <= 5'(NUM_WIDTH - 1);
      end
    end else if (dividing) begin
      if (next_remainder >= {4'd0, divisor}) begin
        remainder <= next_remainder - {4'd0, divisor};
        quotient  <= {quotient[NUM_WIDTH-2:0], 1'b1};
      end else begin
        remainder <= next_remainder;
        quotient  <= {quotient[NUM_WIDTH-2:0], 1'b0};
      end
      if (bit_index == 5'd0) dividing <= 1'b0;
      else bit_index <= bit_index - 5'd1;
    end else if (busy) begin
      trim <= (quotient > 63) ? 6'd63 : (quotient == 0) ? 6'd1 : quotient[5:0];
      busy <= 1'b0;
    end
  end

endmodule
