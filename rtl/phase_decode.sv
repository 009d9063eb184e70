// Ring phase decode from the coarse counts and the five phase samples.
module phase_decode (
    input  logic [4:0]  sample,    // s4..s0
    input  logic [7:0]  count_c,   // counter C, binary
    input  logic [7:0]  count_h,   // holding register H
    output logic [11:0] phase
);

  localparam logic [4:0] ODD_PHASES = 5'b01010;
  localparam int unsigned PHASE_MODULUS = 2560;

  logic [4:0]  thermometer;
  logic [2:0]  ones;
  logic [3:0]  fine;
  logic [7:0]  coarse;
  logic [12:0] sum;

  // THERMOMETER
  assign thermometer = sample ^ ODD_PHASES;

  always_comb begin
    ones = '0;
    for (int i = 0; i < 5; i = i + 1) ones = ones + {2'b00, thermometer[i]};
  end

  // FINE AND COARSE
  // While s0 is high p0 rose less than half a ring period ago and C may be
  // changing under the sample clock, so H + 1 stands in for it.
  assign fine   = sample[0] ? {1'b0, ones} : 4'd10 - {1'b0, ones};
  assign coarse = sample[0] ? count_h + 8'd1 : count_c;

  // PHASE MODULO 2560
  assign sum   = 13'(coarse) * 13'd10 + 13'(fine);
  assign phase = (sum >= 13'(PHASE_MODULUS)) ? 12'(sum - 13'(PHASE_MODULUS)) : sum[11:0];

endmodule
