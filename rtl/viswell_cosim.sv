// Single-vector wrapper of viswell_logic for d_cosim under Verilator.
module viswell_cosim (
    input  logic [7:0]  in,    // {s4..s0, ring_clk, rst_n, clk}
    output logic [24:0] out    // {valid, phase[11:0], count[11:0]}
);

  viswell_logic logic_top (
      .clk     (in[0]),
      .rst_n   (in[1]),
      .ring_clk(in[2]),
      .sample  (in[7:3]),
      .phase   (out[23:12]),
      .count   (out[11:0]),
      .valid   (out[24]),
      .word    (),
      .word_valid()
  );

endmodule
