// Counting, phase decode, first difference and decimation for the viswell ring converter.
module viswell_logic (
    input  logic        clk,         // sample clock, 10 MHz
    input  logic        rst_n,
    input  logic        ring_clk,    // ring phase p0 after the level shifter
    input  logic [4:0]  sample,      // sampler outputs s4..s0
    output logic [11:0] phase,
    output logic [11:0] count,       // phase transitions per sample
    output logic        valid,
    output logic [17:0] word,        // transitions per 100 us, 20 cycles after its last count
    output logic        word_valid
);

  localparam int unsigned PHASE_MODULUS = 2560;

  function automatic logic [7:0] gray_to_binary(input logic [7:0] gray);
    for (int i = 0; i < 8; i = i + 1) gray_to_binary[i] = ^(gray >> i);
  endfunction

  // RING CLOCK DOMAIN
  logic [7:0] ring_gray;
  logic [7:0] ring_binary;
  logic [7:0] hold;

  // The ring domain takes rst_n without a synchronizer, so the counter runs
  // even when the ring is slower than the sample clock. Only bit 0 of the
  // counter has D != Q when reset is released, so a release close to a ring
  // edge can only leave 0 or 1, and H copies a value that is already stable.
  gray_counter #(.WIDTH(8)) counter (
      .clk   (ring_clk),
      .rst_n (rst_n),
      .gray  (ring_gray),
      .binary(ring_binary)
  );

  always_ff @(negedge ring_clk or negedge rst_n) begin
    if (!rst_n) hold <= '0;
    else        hold <= ring_binary;
  end

  // SAMPLE CLOCK DOMAIN
  logic        sample_rst_n;
  logic [4:0]  sample_q;
  logic [7:0]  gray_q;
  logic [7:0]  hold_q;
  logic [7:0]  count_c_q;
  logic [7:0]  count_h_q;
  logic [11:0] phase_next;
  logic [12:0] difference;
  logic [3:0]  fill;

  reset_sync sample_reset (
      .clk       (clk),
      .rst_n     (rst_n),
      .sync_rst_n(sample_rst_n)
  );

  // The sampler outputs seen at an edge were taken at the edge before, so
  // the captured C and H go through one more register to line up with them.
  // H is captured in binary and can be torn while p0 is low, which is safe
  // because the decode reads it only when s0 is high.
  always_ff @(posedge clk or negedge sample_rst_n) begin
    if (!sample_rst_n) begin
      sample_q  <= '0;
      gray_q    <= '0;
      hold_q    <= '0;
      count_c_q <= '0;
      count_h_q <= '0;
    end else begin
      sample_q  <= sample;
      gray_q    <= ring_gray;
      hold_q    <= hold;
      count_c_q <= gray_to_binary(gray_q);
      count_h_q <= hold_q;
    end
  end

  phase_decode decode (
      .sample (sample_q),
      .count_c(count_c_q),
      .count_h(count_h_q),
      .phase  (phase_next)
  );

  // FIRST DIFFERENCE
  assign difference = {1'b0, phase_next} - {1'b0, phase};

  // Phase is valid from the third edge after release and the difference
  // from the fourth.
  always_ff @(posedge clk or negedge sample_rst_n) begin
    if (!sample_rst_n) begin
      phase <= '0;
      count <= '0;
      fill  <= '0;
    end else begin
      phase <= phase_next;
      count <= difference[12] ? 12'(difference + 13'(PHASE_MODULUS)) : difference[11:0];
      fill  <= {fill[2:0], 1'b1};
    end
  end

  assign valid = fill[3];

  // DECIMATION
  sinc2_decimator decimator (
      .clk       (clk),
      .rst_n     (sample_rst_n),
      .count     (count),
      .valid     (valid),
      .word      (word),
      .word_valid(word_valid)
  );

endmodule
