// Sinc2 decimator by 1000 with a rounded division to transitions per 100 us.
module sinc2_decimator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [11:0] count,
    input  logic        valid,
    output logic [17:0] word,        // 20 clk cycles after the last count of its window is on count
    output logic        word_valid   // high for one cycle with each new word
);

  localparam int unsigned RATIO = 1000;
  localparam int unsigned QUOTIENT_BITS = 18;
  localparam logic [17:0] WORD_MAX = '1;
  localparam logic [32:0] ROUNDING = 33'd500;
  localparam logic [32:0] SATURATION = 33'(RATIO) * 33'(WORD_MAX);
  localparam logic [10:0] DIVISOR = 11'(RATIO);

  // INTEGRATORS
  // Both integrators wrap at 32 bits, which is exact because the filter
  // output is at most 1000^2 * 2559 < 2^32 and the combs take differences.
  logic [31:0] integral_1;
  logic [31:0] integral_2;
  logic [31:0] integral_1_next;
  logic [9:0]  position;      // valid counts since the last decimation
  logic        decimate;

  assign integral_1_next = integral_1 + 32'(count);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integral_1 <= '0;
      integral_2 <= '0;
      position   <= '0;
      decimate   <= 1'b0;
    end else begin
      decimate <= 1'b0;
      if (valid) begin
        integral_1 <= integral_1_next;
        integral_2 <= integral_2 + integral_1_next;
        if (position == 10'(RATIO - 1)) begin
          position <= '0;
          decimate <= 1'b1;
        end else begin
          position <= position + 10'd1;
        end
      end
    end
  end

  // COMBS
  logic [31:0] comb_1_delay;
  logic [31:0] comb_2_delay;
  logic [31:0] comb_1;
  logic [31:0] filtered;
  logic [32:0] rounded;
  logic        primed;        // the first decimation fills the comb delays only

  assign comb_1   = integral_2 - comb_1_delay;
  assign filtered = comb_1 - comb_2_delay;
  assign rounded  = {1'b0, filtered} + ROUNDING;

  // DIVISION BY 1000
  // Restoring division, one quotient bit per cycle. Below saturation the
  // rounded sum is under 1000 * 2^18, so its top ten bits start the
  // remainder below the divisor. The division runs its full length even
  // when saturated to keep the latency fixed.
  logic [9:0]  remainder;
  logic [17:0] quotient;
  logic [4:0]  step;
  logic        busy;
  logic        saturated;
  logic [10:0] trial;
  logic        quotient_bit;

  assign trial        = {remainder, quotient[QUOTIENT_BITS-1]};
  assign quotient_bit = trial >= DIVISOR;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      comb_1_delay <= '0;
      comb_2_delay <= '0;
      primed       <= 1'b0;
      remainder    <= '0;
      quotient     <= '0;
      step         <= '0;
      busy         <= 1'b0;
      saturated    <= 1'b0;
      word         <= '0;
      word_valid   <= 1'b0;
    end else begin
      word_valid <= 1'b0;

      if (decimate) begin
        comb_1_delay <= integral_2;
        comb_2_delay <= comb_1;
        primed       <= 1'b1;
        if (primed) begin
          remainder <= rounded[27:18];
          quotient  <= rounded[17:0];
          saturated <= rounded >= SATURATION;
          step      <= 5'(QUOTIENT_BITS - 1);
          busy      <= 1'b1;
        end
      end else if (busy) begin
        remainder <= quotient_bit ? 10'(trial - DIVISOR) : trial[9:0];
        quotient  <= {quotient[QUOTIENT_BITS-2:0], quotient_bit};
        step      <= step - 5'd1;
        if (step == '0) begin
          busy       <= 1'b0;
          word       <= saturated ? WORD_MAX : {quotient[QUOTIENT_BITS-2:0], quotient_bit};
          word_valid <= 1'b1;
        end
      end
    end
  end

endmodule
