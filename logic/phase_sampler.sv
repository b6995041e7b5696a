// Ring position sampler

module phase_sampler #(
    parameter int WIDTH = 13
) (
    input  logic              ref_clk,
    input  logic              rst_n,
    input  logic [3:0]        ph,
    input  logic [WIDTH-1:0]  rise_count,
    input  logic [WIDTH-1:0]  fall_copy,
    output logic [WIDTH+2:0]  position,
    output logic              legal
);

  logic [3:0]       ph_sample;
  logic [WIDTH-1:0] rise_sample, fall_sample;
  logic [2:0]       phase;
  logic             phase_legal;

  // Sample both copies and the phase on one edge
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      ph_sample   <= '0;
      rise_sample <= '0;
      fall_sample <= '0;
    end else begin
      ph_sample   <= ph;
      rise_sample <= rise_count;
      fall_sample <= fall_copy;
    end
  end

  // Decode the Johnson phase
  always_comb begin
    phase_legal = 1'b1;
    unique case (ph_sample)
      4'b0000: phase = 3'd0;
      4'b0001: phase = 3'd1;
      4'b0011: phase = 3'd2;
      4'b0111: phase = 3'd3;
      4'b1111: phase = 3'd4;
      4'b1110: phase = 3'd5;
      4'b1100: phase = 3'd6;
      4'b1000: phase = 3'd7;
      default: begin
        phase       = 3'd0;
        phase_legal = 1'b0;
      end
    endcase
  end

  // Take the copy that settled at least four ring cycles ago.
  // The rising count changes at phase 4 and the falling copy at phase 0, so each
  // half of the cycle reads the copy that changed in the other half.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      position <= '0;
      legal    <= 1'b0;
    end else begin
      position <= {phase[2] ? fall_sample : rise_sample, phase};
      legal    <= phase_legal;
    end
  end

endmodule
