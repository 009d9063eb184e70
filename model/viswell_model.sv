// Real-number model of the viswell converter: the ring's phase, its samples and the decimated word.
`timescale 1ns / 1ps

module viswell_model #(
    parameter real SAMPLE_PERIOD = 100.0,  // ns
    parameter real CLOCK_DELAY = 0.5,      // ns, counter clock behind the samplers' view of p0
    parameter int  DECIMATION = 1000
) (
    input  logic        clk,               // sample clock
    input  real         vin,               // V
    output logic        ring_clk,          // p0 as the counter sees it
    output logic [4:0]  sample,            // s4..s0 taken at the last clk edge
    output int          count,             // transitions in the last sample
    output logic        count_valid,
    output logic [17:0] word,              // transitions per 100 us
    output logic        word_valid
);

  localparam int  PHASE_MODULUS = 2560;
  localparam int  MAX_SEGMENTS = 32;
  localparam int  FLICKER_POLES = 6;       // one a decade, 10 Hz to 1 MHz
  localparam real PI = 3.14159265358979;

  // FITTED PARAMETERS
  int  segments;
  real segment_start[MAX_SEGMENTS];
  real segment_stop[MAX_SEGMENTS];
  real c0[MAX_SEGMENTS], c1[MAX_SEGMENTS], c2[MAX_SEGMENTS], c3[MAX_SEGMENTS];
  real input_white, input_flicker;         // V^2/Hz, V^2
  real rail_white, rail_flicker;
  real rail_sensitivity;                   // Hz/V
  real kick_delay;                         // s, ring time lost to the samplers at each clock
  int  seed;

  // STATE
  real phase = 0.5;                        // ring transitions since p0 rose
  real frequency_hz;
  real frequency_noise;
  real pole_state[2][FLICKER_POLES];       // flicker processes of input and rail
  int  code = 0;
  int  code_last = 0;
  logic started = 1'b0;
  longint unsigned random_state;

  // TUNING CURVE
  // Cubic segments through the core's table, one per pair of neighbouring points.
  function automatic real curve(input real v, input int derivative);
    int  index;
    real d;
    index = 0;
    while (index < segments - 1 && v > segment_stop[index]) index++;
    d = v - segment_start[index];
    if (derivative == 0) return c0[index] + c1[index] * d + c2[index] * d * d + c3[index] * d * d * d;
    return c1[index] + 2.0 * c2[index] * d + 3.0 * c3[index] * d * d;
  endfunction

  // GAUSSIAN NUMBERS
  // xorshift64* and Box-Muller, so Icarus and Verilator draw the same sequence.
  function automatic real uniform();
    random_state ^= random_state >> 12;
    random_state ^= random_state << 25;
    random_state ^= random_state >> 27;
    return (real'((random_state * 64'd2685821657736338717) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
  endfunction

  // NOISE OF ONE SOURCE
  // White noise averaged over a sample, plus flicker as a sum of first-order processes with one
  // pole a decade. Each carries the variance flicker * ln(10), so their sum approximates
  // flicker / f between the first and the last pole.
  function automatic real noise_sample(input int source, input real white, input real flicker);
    real sum, corner, decay, sigma;
    sum = $sqrt(white / (2.0 * SAMPLE_PERIOD * 1e-9)) * gaussian();
    for (int pole = 0; pole < FLICKER_POLES; pole++) begin
      corner = 10.0 ** (pole + 1);
      decay = $exp(-2.0 * PI * corner * SAMPLE_PERIOD * 1e-9);
      sigma = $sqrt(flicker * $ln(10.0));
      pole_state[source][pole] = decay * pole_state[source][pole]
                               + $sqrt(1.0 - decay * decay) * sigma * gaussian();
      sum += pole_state[source][pole];
    end
    return sum;
  endfunction

  // PARAMETERS FROM THE FIT
  initial begin
    string path, key;
    int    file, status, index;
    real   value, start, stop, a0, a1, a2, a3;
    if (!$value$plusargs("model=%s", path)) $fatal(1, "no +model=FILE");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    random_state = 64'(seed) * 64'd6364136223846793005 + 64'd1442695040888963407;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot read %s", path);
    segments = 0;
    index = 0;
    while (!$feof(file)) begin
      status = $fscanf(file, "%s", key);
      if (status != 1) break;
      if (key == "#") begin
        status = $fgets(key, file);
      end else if (key == "segment") begin
        status = $fscanf(file, "%f %f %f %f %f %f", start, stop, a0, a1, a2, a3);
        if (status != 6) $fatal(1, "%s: unparsed segment %0d", path, index);
        segment_start[index] = start;
        segment_stop[index] = stop;
        c0[index] = a0;
        c1[index] = a1;
        c2[index] = a2;
        c3[index] = a3;
        index++;
      end else begin
        status = $fscanf(file, "%f", value);
        if (status != 1) $fatal(1, "%s: no value for %s", path, key);
        if (key == "segments") segments = int'(value);
        else if (key == "input_white") input_white = value;
        else if (key == "input_flicker") input_flicker = value;
        else if (key == "rail_white") rail_white = value;
        else if (key == "rail_flicker") rail_flicker = value;
        else if (key == "rail_sensitivity") rail_sensitivity = value;
        else if (key == "kick_delay") kick_delay = value;
        else $fatal(1, "%s: unknown key %s", path, key);
      end
    end
    $fclose(file);
    if (segments < 1 || segments > MAX_SEGMENTS || index != segments)
      $fatal(1, "%s: %0d segments read, %0d declared", path, index, segments);
    for (int pole = 0; pole < FLICKER_POLES; pole++) begin
      pole_state[0][pole] = 0.0;
      pole_state[1][pole] = 0.0;
    end
  end

  // RING
  // The phase advances by ten transitions per ring period, less the ring time that the samplers
  // take at each clock. Over one sample the frequency is the curve's value plus the slow noise:
  // the input's noise through the tuning slope and the rail's through the rail sensitivity.
  function automatic logic [4:0] phases(input real at);
    int m;
    m = int'($floor(at)) % 10;
    return {m >= 4 && m <= 8, !(m >= 3 && m <= 7), m >= 2 && m <= 6, !(m >= 1 && m <= 5), m <= 4};
  endfunction

  // The counter clock edges of the coming sample are known at its start, because the frequency
  // holds over the sample. They wait in a queue for the process that drives ring_clk.
  real  edge_time[$];
  logic edge_level[$];
  event edges_added;

  task automatic schedule_ring_clock(input real from, input real rate);
    real target;
    target = 5.0 * ($floor(from / 5.0) + 1.0);
    while (target < from + rate * SAMPLE_PERIOD) begin
      edge_time.push_back($realtime + (target - from) / rate + CLOCK_DELAY);
      edge_level.push_back(int'($floor(target + 0.5)) % 10 == 0);
      target += 5.0;
    end
    -> edges_added;
  endtask

  initial begin
    ring_clk = 1'b1;
    count = 0;
    count_valid = 1'b0;
    forever begin
      if (edge_time.size() == 0) @(edges_added);
      #(edge_time[0] - $realtime);
      ring_clk = edge_level[0];
      void'(edge_time.pop_front());
      void'(edge_level.pop_front());
    end
  end

  real advance;                            // transitions over the coming sample

  always @(posedge clk) begin
    frequency_noise = curve(vin, 1) * noise_sample(0, input_white, input_flicker)
                    + rail_sensitivity * noise_sample(1, rail_white, rail_flicker);
    frequency_hz = curve(vin, 0) + frequency_noise;
    advance = 10.0 * frequency_hz * (SAMPLE_PERIOD * 1e-9 - kick_delay);
    sample <= phases(phase);
    schedule_ring_clock(phase, advance / SAMPLE_PERIOD);
    code_last = code;
    code = decode(phases(phase), int'($floor(phase / 10.0)));
    if (started) begin
      count <= (code - code_last + PHASE_MODULUS) % PHASE_MODULUS;
      count_valid <= 1'b1;
    end
    started = 1'b1;
    phase += advance;
  end

  // COUNTING
  // The thermometer code of the five samples gives the fine phase, as the logic decodes it, and
  // the periods since start give the coarse count.
  function automatic int decode(input logic [4:0] bits, input int periods);
    logic [4:0] thermometer;
    int ones, fine;
    thermometer = bits ^ 5'b01010;
    ones = $countones(thermometer);
    fine = bits[0] ? ones : 10 - ones;
    return (10 * (periods % 256) + fine) % PHASE_MODULUS;
  endfunction

  // DECIMATOR
  viswell_sinc2_model #(.DECIMATION(DECIMATION)) decimator (
      .clk       (clk),
      .count     (count),
      .enable    (count_valid),
      .word      (word),
      .word_valid(word_valid)
  );

endmodule

// Integer arithmetic of the sinc2 decimator: word m weighs counts N_m - 2R + 2 to N_m, with
// N_m = (m + 2) R - 1, by the triangle 1, 2 .. R .. 2, 1, and divides by 1000 with rounding.
module viswell_sinc2_model #(
    parameter int DECIMATION = 1000
) (
    input  logic        clk,
    input  int          count,
    input  logic        enable,
    output logic [17:0] word,
    output logic        word_valid
);

  longint first = 0, second = 0;           // integrators
  longint comb_last = 0, comb_before = 0;  // second integrator at the last two decisions
  longint sum;
  int     taken = 0;

  initial begin
    word = '0;
    word_valid = 1'b0;
  end

  always @(posedge clk) begin
    word_valid <= 1'b0;
    if (enable) begin
      first += count;
      second += first;
      taken++;
      if (taken % DECIMATION == 0) begin
        sum = second - 2 * comb_last + comb_before;
        if (taken >= 2 * DECIMATION) begin
          word <= (sum + 500) / 1000 > 262143 ? 18'h3ffff : 18'((sum + 500) / 1000);
          word_valid <= 1'b1;
        end
        comb_before = comb_last;
        comb_last = second;
      end
    end
  end

endmodule
