// Pixel channel model: the analog channel model with the sequencer and counter RTL.
`timescale 1ns / 1ps

module pixel_model #(
  parameter int WIDTH = 24
) (
  input  logic             clk,
  input  logic             rst,
  input  real              photocurrent,  // A
  output logic             comp,
  output logic             sel,
  output logic             done,
  output logic             early,
  output logic             stuck,
  output logic [WIDTH-1:0] count,
  output real              pd,            // V
  output real              vsel           // V
);

  channel_model analog (
    .rst          (rst),
    .sel          (sel),
    .photocurrent (photocurrent),
    .comp         (comp),
    .pd           (pd),
    .vsel         (vsel)
  );

  sequencer #(.WIDTH(WIDTH)) control (
    .clk   (clk),
    .rst   (rst),
    .comp  (comp),
    .sel   (sel),
    .done  (done),
    .early (early),
    .stuck (stuck),
    .count (count)
  );

endmodule
