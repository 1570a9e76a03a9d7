// Two-flop synchroniser for a signal asynchronous to the clock.
module synchroniser (
  input  logic clk,
  input  logic preset,  // asynchronous, active high
  input  logic d,
  output logic q
);

  logic meta;

  always_ff @(posedge clk or posedge preset)
    if (preset) begin
      meta <= 1'b1;
      q    <= 1'b1;
    end else begin
      meta <= d;
      q    <= meta;
    end

endmodule
