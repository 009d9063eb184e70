// Reset test of viswell_logic: every output bit must be known at every sample edge after reset.
`timescale 1ns / 1ps

module reset_test;

  localparam real CLOCK_PERIOD = 100.0;
  localparam real RESET_ASSERT = 230.0;
  localparam real RESET_RELEASE = 1530.0;
  localparam real CHECK_FROM = RESET_ASSERT + 20.0;
  localparam real RING_FREQUENCY = 61.3;     // MHz
  localparam real LEVEL_SHIFT_DELAY = 0.15;
  localparam real SAMPLER_DELAY = 2.0;
  localparam int  EDGES = 3200;              // two words end at about 3040

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;                 // asserted only after the flops have started as X
  logic        ring_clk = 1'b0;
  logic [4:0]  ring = 5'b01010;
  logic [4:0]  sample = '0;
  logic [11:0] phase;
  logic [11:0] count;
  logic        valid;
  logic [17:0] word;
  logic        word_valid;

  int unknown = 0;
  int checked = 0;
  int words = 0;
  int edge_number = 0;

  viswell_logic dut (.*);

  // CLOCK AND RESET
  always #(CLOCK_PERIOD / 2) clk = ~clk;

  initial begin
    #(RESET_ASSERT);
    rst_n = 1'b0;
    #(RESET_RELEASE - RESET_ASSERT);
    rst_n = 1'b1;
  end

  // RING AND SAMPLERS
  initial begin
    int k;
    k = 0;
    #3.7;
    forever begin
      ring[k] = ~ring[k];
      k = (k == 4) ? 0 : k + 1;
      #(1000.0 / RING_FREQUENCY / 10.0);
    end
  end

  always @(ring[0]) ring_clk <= #(LEVEL_SHIFT_DELAY) ring[0];

  always @(posedge clk) sample <= #(SAMPLER_DELAY) ring;

  // CHECKS
  always @(posedge clk) begin
    logic [43:0] outputs;
    #1;
    edge_number++;
    if ($realtime >= CHECK_FROM) begin
      outputs = {phase, count, valid, word, word_valid};
      for (int i = 0; i < 44; i++) if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown++;
      checked++;
      if (word_valid === 1'b1) words++;
    end
    if (edge_number == EDGES) begin
      $display("reset test finished: %0d edges checked, %0d words, %0d unknown output bits", checked, words,
               unknown);
      $finish;
    end
  end

endmodule
