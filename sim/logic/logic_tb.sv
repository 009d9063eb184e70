// Self-checking testbench of viswell_logic driven by the model's phase stream.
`timescale 1ns / 1ps

module logic_tb;

  localparam int DECIMATION = 1000;
  localparam int COUNT_LATENCY = 2;        // sample edges from the model's count to the logic's
  localparam int WORDS = 12;
  localparam int RESET_EDGES = 5;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  real         vin = 0.55;

  logic        ring_clk;
  logic [4:0]  sample;
  int          model_count;
  logic        model_count_valid;
  logic [17:0] model_word;
  logic        model_word_valid;

  logic [11:0] phase;
  logic [11:0] count;
  logic        valid;
  logic [17:0] word;
  logic        word_valid;

  int          delayed_count[COUNT_LATENCY];
  logic [17:0] reference_word;
  logic        reference_word_valid;
  logic [17:0] expected[$];
  int          edge_index = 0;
  int          counts_checked = 0;
  int          words_checked = 0;
  int          failures = 0;

  viswell_model #(.DECIMATION(DECIMATION)) model (
      .clk        (clk),
      .vin        (vin),
      .ring_clk   (ring_clk),
      .sample     (sample),
      .count      (model_count),
      .count_valid(model_count_valid),
      .word       (model_word),
      .word_valid (model_word_valid)
  );

  viswell_logic dut (.*);

  // REFERENCE
  // The model's own decimator arithmetic, fed with the model's counts delayed to line up with the
  // logic's and started on the logic's first valid count.
  viswell_sinc2_model #(.DECIMATION(DECIMATION)) reference (
      .clk       (clk),
      .count     (delayed_count[COUNT_LATENCY-1]),
      .enable    (valid),
      .word      (reference_word),
      .word_valid(reference_word_valid)
  );

  always #50 clk = ~clk;

  always @(posedge clk) begin
    edge_index <= edge_index + 1;
    delayed_count[0] <= model_count;
    for (int stage = 1; stage < COUNT_LATENCY; stage++) delayed_count[stage] <= delayed_count[stage-1];
  end

  // CHECKS
  always @(negedge clk) begin
    if (valid) begin
      counts_checked++;
      if (int'(count) != delayed_count[COUNT_LATENCY-1]) begin
        failures++;
        if (failures <= 10)
          $display("mismatch at edge %0d: count %0d, model %0d", edge_index, count, delayed_count[COUNT_LATENCY-1]);
      end
    end
    if (reference_word_valid) expected.push_back(reference_word);
    if (word_valid) begin
      words_checked++;
      if (expected.size() == 0) begin
        failures++;
        $display("mismatch at edge %0d: word %0d ahead of the model's", edge_index, word);
      end else if (word != expected.pop_front()) begin
        failures++;
        $display("mismatch at edge %0d: word %0d, the model's word differs", edge_index, word);
      end
    end
  end

  // STIMULUS
  // Held inputs at both ends of the range, a step across it and a slow ramp back, so that words
  // span a step and the counter wraps many times.
  initial begin
    repeat (RESET_EDGES) @(negedge clk);
    rst_n = 1'b1;
    repeat (3 * DECIMATION) @(negedge clk);
    vin = 1.1;
    repeat (3 * DECIMATION + 137) @(negedge clk);
    vin = 0.8;
    for (int step = 0; step < (WORDS - 6) * DECIMATION; step++) begin
      @(negedge clk);
      vin = 0.8 - 0.25 * real'(step) / real'((WORDS - 6) * DECIMATION);
    end
    repeat (DECIMATION) @(negedge clk);
    repeat (30) @(negedge clk);

    if (words_checked < WORDS - 2) begin
      failures++;
      $display("too few words from the logic: %0d", words_checked);
    end
    if (counts_checked < WORDS * DECIMATION) begin
      failures++;
      $display("too few counts from the logic: %0d", counts_checked);
    end
    $display("logic bench finished: %0d counts, %0d words checked", counts_checked, words_checked);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
