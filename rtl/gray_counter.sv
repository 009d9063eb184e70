// Gray-code counter of ring clock rising edges with a binary copy.
module gray_counter #(
    parameter int WIDTH = 8
) (
    input  logic             clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray,
    output logic [WIDTH-1:0] binary
);

  logic [WIDTH-1:0] binary_next;

  assign binary_next = binary + 1'b1;

  // Gray output is registered so that it changes one bit per edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

endmodule
