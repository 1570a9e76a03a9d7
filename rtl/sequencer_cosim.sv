// Sequencer with one input and one output vector for d_cosim.
module sequencer_cosim (
  input  logic [2:0]  in,   // {comp, rst, clk}
  output logic [27:0] out   // {stuck, early, done, sel, count[23:0]}
);

  sequencer #(.WIDTH(24)) core (
    .clk   (in[0]),
    .rst   (in[1]),
    .comp  (in[2]),
    .sel   (out[24]),
    .done  (out[25]),
    .early (out[26]),
    .stuck (out[27]),
    .count (out[23:0])
  );

endmodule
