// Testbench that runs the model through a plan of held and ramped inputs and prints its counts and words.
`timescale 1ns / 1ps

module model_tb;

  localparam int DECIMATION = 1000;
  localparam int HISTORY = 4096;           // samples of input kept, over twice the sinc2 window

  logic        clk = 1'b0;
  real         vin = 0.825;
  logic        ring_clk;
  logic [4:0]  sample;
  int          count;
  logic        count_valid;
  logic [17:0] word;
  logic        word_valid;

  longint      edge_index = 0;
  real         history[HISTORY];
  int          plan, status, segment;
  string       path, kind;
  real         start_v, stop_v;
  longint      length, step, count_sum, count_number;

  viswell_model #(.DECIMATION(DECIMATION)) model (
      .clk        (clk),
      .vin        (vin),
      .ring_clk   (ring_clk),
      .sample     (sample),
      .count      (count),
      .count_valid(count_valid),
      .word       (word),
      .word_valid (word_valid)
  );

  always #50 clk = ~clk;

  always @(posedge clk) edge_index++;

  // WORDS
  // A word that appears after edge e weighs the samples from e - 2R to e - 2, centred on e - R - 1.
  always @(negedge clk) begin
    if (word_valid)
      $display("word %0d %0d %.9f", edge_index, word, history[(edge_index - DECIMATION - 1) % HISTORY]);
  end

  // PLAN
  // One line a segment: "hold V SAMPLES" or "ramp V0 V1 SAMPLES". The input changes at the falling
  // edge, so it holds over the whole sample that the next rising edge starts.
  initial begin
    if (!$value$plusargs("plan=%s", path)) $fatal(1, "no +plan=FILE");
    plan = $fopen(path, "r");
    if (plan == 0) $fatal(1, "cannot read %s", path);
    segment = 0;
    while (!$feof(plan)) begin
      status = $fscanf(plan, "%s", kind);
      if (status != 1) break;
      if (kind == "hold") begin
        status = $fscanf(plan, "%f %d", start_v, length);
        if (status != 2) $fatal(1, "%s: unparsed hold in segment %0d", path, segment);
        stop_v = start_v;
      end else if (kind == "ramp") begin
        status = $fscanf(plan, "%f %f %d", start_v, stop_v, length);
        if (status != 3) $fatal(1, "%s: unparsed ramp in segment %0d", path, segment);
      end else begin
        $fatal(1, "%s: unknown segment kind %s", path, kind);
      end
      $display("segment %0d %0d %s %.6f %.6f %0d", segment, edge_index + 2, kind, start_v, stop_v, length);
      count_sum = 0;
      count_number = 0;
      for (step = 0; step < length; step++) begin
        @(negedge clk);
        // Counts of this segment's own samples only: the count seen now is of the sample that
        // the edge before last started.
        if (count_valid && step >= 2) begin
          count_sum += count;
          count_number++;
        end
        vin = (length > 1) ? start_v + (stop_v - start_v) * real'(step) / real'(length - 1) : start_v;
        history[(edge_index + 1) % HISTORY] = vin;
      end
      $display("counts %0d %0d %0d", segment, count_number, count_sum);
      segment++;
    end
    $fclose(plan);
    $display("end");
    $finish;
  end

endmodule
