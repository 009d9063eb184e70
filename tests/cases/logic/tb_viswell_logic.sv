// Testbench for viswell_logic with a behavioural five-phase ring.
`timescale 1ns / 1fs

module tb_viswell_logic;

  localparam real CLOCK_PERIOD = 100.0;
  localparam real RESET_TIME = 200.0;
  localparam real LEVEL_SHIFT_DELAY = 0.15;  // ring_clk lags the sampler view of p0
  localparam real SAMPLER_DELAY = 2.0;
  localparam real APERTURE = 0.01;           // sampler decides at random this close to an edge
  localparam int  RATIO = 1000;
  localparam int  WORD_LATENCY = 20;         // clk cycles from the last count of a window
  localparam longint WORD_MAX = 262143;

  real ring_frequency;  // MHz
  real start_frequency;
  real ring_start;
  real step_time;       // ns, negative for no frequency step
  real step_frequency;  // MHz
  int  seed;
  int  random_state;
  int  words;
  int  samples;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        ring_clk = 1'b0;
  logic [4:0]  ring = 5'b01010;  // p4..p0 just before p0 rises
  logic [4:0]  sample = '0;
  logic [11:0] phase;
  logic [11:0] count;
  logic        valid;
  logic [17:0] word;
  logic        word_valid;

  real         last_toggle[5];
  int          transitions = 0;
  int          truth[];
  int          edge_number = 0;
  int          errors = 0;
  int          exact = 0;
  int          checked = 0;
  int          count_sum = 0;
  int          first_checked = -1;
  int          last_checked = -1;

  int          counts[$];         // every valid count, in order
  int          ideal_counts[$];   // the same samples from the ring's own transitions
  int          count_edges[$];
  int          words_checked = 0;
  logic [17:0] last_word = '0;
  real         worst_truth_error = 0.0;

  viswell_logic dut (.*);

  // STIMULUS
  initial begin
    if (!$value$plusargs("freq=%f", ring_frequency)) ring_frequency = 123.4;
    start_frequency = ring_frequency;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    random_state = seed;
    if (!$value$plusargs("start=%f", ring_start)) ring_start = 1.0 + ((seed * 7919) % 10000) / 1000.0;
    if (!$value$plusargs("step=%f", step_time)) step_time = -1.0;
    if (!$value$plusargs("to=%f", step_frequency)) step_frequency = ring_frequency;
    if (!$value$plusargs("words=%d", words)) words = 0;
    samples = (words > 0) ? (words + 1) * RATIO + WORD_LATENCY + 4 : 60;
    truth = new[samples + 9];
    for (int i = 0; i < 5; i++) last_toggle[i] = -1.0e9;
  end

  initial begin
    #0;
    if (step_time >= 0.0) begin
      #(step_time);
      ring_frequency = step_frequency;
    end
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
    if ((^{phase, count, valid, word, word_valid}) === 1'bx) begin
      $display("ERROR edge %0d: unknown output", edge_number);
      errors++;
    end
    if (rst_n && edge_number >= 3) begin
      check_edge();
      check_word();
    end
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
    counts.push_back(int'(count));
    ideal_counts.push_back(ideal);
    count_edges.push_back(edge_number);
  endtask

  // WORDS
  // Word m ends its window at valid count (m + 2) R - 1 and is the sinc2
  // sum of the counts over 1000, rounded and saturated.
  function automatic longint sinc2_sum(input bit ideal, input int last);
    longint sum;
    int weight;
    sum = 0;
    for (int k = 0; k <= 2 * RATIO - 2 && k <= last; k++) begin
      weight = (k < RATIO) ? k + 1 : 2 * RATIO - 1 - k;
      sum += longint'(weight) * (ideal ? ideal_counts[last - k] : counts[last - k]);
    end
    return sum;
  endfunction

  task automatic check_word();
    int     last;
    int     due_edge;
    longint expected;
    real    from_truth;
    real    deviation;

    last = (words_checked + 2) * RATIO - 1;
    due_edge = (last < count_edges.size()) ? count_edges[last] + WORD_LATENCY : -1;

    if (word_valid && edge_number != due_edge) begin
      $display("ERROR edge %0d: word_valid with word %0d due at edge %0d", edge_number, words_checked, due_edge);
      errors++;
    end
    if (!word_valid && edge_number == due_edge) begin
      $display("ERROR edge %0d: word %0d missing", edge_number, words_checked);
      errors++;
    end
    if (!word_valid && word !== last_word) begin
      $display("ERROR edge %0d: word changed to %0d without word_valid", edge_number, word);
      errors++;
    end
    last_word = word;
    if (!word_valid || edge_number != due_edge) return;

    expected = (sinc2_sum(1'b0, last) + 500) / 1000;
    if (expected > WORD_MAX) expected = WORD_MAX;
    if (longint'(word) != expected) begin
      $display("ERROR edge %0d: word %0d is %0d, expected %0d", edge_number, words_checked, word, expected);
      errors++;
    end

    // A decoded phase may sit one transition off the ring, which moves the
    // sum by at most R, so the word is held to 1.5 of the ring's own figure.
    from_truth = sinc2_sum(1'b1, last) / 1000.0;
    if (from_truth > WORD_MAX) from_truth = WORD_MAX;
    deviation = (word > from_truth) ? word - from_truth : from_truth - word;
    if (deviation > worst_truth_error) worst_truth_error = deviation;
    if (deviation > 1.5) begin
      $display("ERROR edge %0d: word %0d is %0d, ring truth %.3f", edge_number, words_checked, word, from_truth);
      errors++;
    end
    words_checked++;
  endtask

  initial begin
    int span;
    wait (samples > 0 && edge_number == samples + 8);
    span = truth[last_checked - 3] - truth[first_checked - 4];
    if (count_sum - span > 1 || count_sum - span < -1) begin
      $display("ERROR sum of counts %0d, expected %0d", count_sum, span);
      errors++;
    end
    if (words_checked != words) begin
      $display("ERROR %0d words checked, %0d expected", words_checked, words);
      errors++;
    end
    if (step_time >= 0.0)
      $display("freq %.2f MHz to %.2f MHz at %.1f ns seed %0d: %0d counts checked, %0d exact, sum %0d of %0d, %0d words within %.3f of the ring, %0d errors",
               start_frequency, step_frequency, step_time, seed, checked, exact, count_sum, span, words_checked, worst_truth_error, errors);
    else
      $display("freq %.2f MHz seed %0d: %0d counts checked, %0d exact, sum %0d of %0d, %0d words within %.3f of the ring, %0d errors",
               start_frequency, seed, checked, exact, count_sum, span, words_checked, worst_truth_error, errors);
    if (errors == 0) $display("PASS");
    else $display("FAIL");
    $finish;
  end

endmodule
