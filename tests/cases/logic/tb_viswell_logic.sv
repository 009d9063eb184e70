// Testbench for viswell_logic with a behavioural five-phase ring.
`timescale 1ns / 1fs

module tb_viswell_logic;

  localparam real CLOCK_PERIOD = 100.0;
  localparam real RESET_TIME = 200.0;
  localparam real LEVEL_SHIFT_DELAY = 0.15;  // ring_clk lags the sampler view of p0
  localparam real SAMPLER_DELAY = 2.0;
  localparam real APERTURE = 0.01;           // sampler decides at random this close to an edge
  localparam int  SAMPLES = 60;

  real ring_frequency;  // MHz
  real ring_start;
  int  seed;
  int  random_state;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        ring_clk = 1'b0;
  logic [4:0]  ring = 5'b01010;  // p4..p0 just before p0 rises
  logic [4:0]  sample = '0;
  logic [11:0] phase;
  logic [11:0] count;
  logic        valid;

  real         last_toggle[5];
  int          transitions = 0;
  int          truth[0:SAMPLES+8];
  int          edge_number = 0;
  int          errors = 0;
  int          exact = 0;
  int          checked = 0;
  int          count_sum = 0;
  int          first_checked = -1;
  int          last_checked = -1;

  viswell_logic dut (
      .clk     (clk),
      .rst_n   (rst_n),
      .ring_clk(ring_clk),
      .sample  (sample),
      .phase   (phase),
      .count   (count),
      .valid   (valid)
  );

  // STIMULUS
  initial begin
    if (!$value$plusargs("freq=%f", ring_frequency)) ring_frequency = 123.4;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    random_state = seed;
    if (!$value$plusargs("start=%f", ring_start)) ring_start = 1.0 + ((seed * 7919) % 10000) / 1000.0;
    for (int i = 0; i < 5; i++) last_toggle[i] = -1.0e9;
  end

  initial begin
    #(CLOCK_PERIOD / 2);
    forever begin
      clk = 1'b1;
      #(CLOCK_PERIOD / 2);
      clk = 1'b0;
      #(CLOCK_PERIOD / 2);
    end
  end

  initial begin
    #(RESET_TIME);
    rst_n = 1'b1;
  end

  // RING
  initial begin
    int k;
    k = 0;
    #(ring_start);
    forever begin
      ring[k] = ~ring[k];
      last_toggle[k] = $realtime;
      transitions++;
      k = (k == 4) ? 0 : k + 1;
      #(1000.0 / ring_frequency / 10.0);
    end
  end

  always @(ring[0]) ring_clk <= #(LEVEL_SHIFT_DELAY) ring[0];

  // SAMPLERS
  always @(posedge clk) begin
    logic [4:0] decided;
    for (int i = 0; i < 5; i++) begin
      if ($realtime - last_toggle[i] < APERTURE) decided[i] = $urandom(random_state) % 2;
      else decided[i] = ring[i];
    end
    truth[edge_number] = transitions;
    sample <= #(SAMPLER_DELAY) decided;
  end

  // CHECKS
  always @(posedge clk) begin
    #1;
    edge_number++;
    if ((^{phase, count, valid}) === 1'bx) begin
      $display("ERROR edge %0d: unknown output", edge_number);
      errors++;
    end
    if (rst_n && edge_number >= 3) check_edge();
  end

  task automatic check_edge();
    int ideal;
    int deviation;
    int release_edge;
    int age;

    release_edge = int'($floor(RESET_TIME / CLOCK_PERIOD + 0.5)) + 2;
    age = edge_number - release_edge;
    if ((age < 4) == valid) begin
      $display("ERROR edge %0d: valid=%0b after %0d edges", edge_number, valid, age);
      errors++;
    end
    if (!valid) return;

    ideal = truth[edge_number - 3] - truth[edge_number - 4];
    deviation = int'(count) - ideal;
    if (deviation > 1 || deviation < -1) begin
      $display("ERROR edge %0d: count %0d, expected %0d", edge_number, count, ideal);
      errors++;
    end
    if (deviation == 0) exact++;
    if (first_checked < 0) first_checked = edge_number;
    last_checked = edge_number;
    count_sum += count;
    checked++;
  endtask

  initial begin
    int span;
    wait (edge_number == SAMPLES + 8);
    span = truth[last_checked - 3] - truth[first_checked - 4];
    if (count_sum - span > 1 || count_sum - span < -1) begin
      $display("ERROR sum of counts %0d, expected %0d", count_sum, span);
      errors++;
    end
    $display("freq %.2f MHz seed %0d: %0d counts checked, %0d exact, sum %0d of %0d, %0d errors",
             ring_frequency, seed, checked, exact, count_sum, span, errors);
    if (errors == 0) $display("PASS");
    else $display("FAIL");
    $finish;
  end

endmodule
