// Saturating up counter with an asynchronous clear.
module counter #(
  parameter int WIDTH = 24
) (
  input  logic             clk,
  input  logic             clear,
  input  logic             enable,
  output logic [WIDTH-1:0] count
);

  always_ff @(posedge clk or posedge clear)
    if (clear)
      count <= '0;
    else if (enable && !(&count))
      count <= count + 1'b1;

endmodule
