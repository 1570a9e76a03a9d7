// Reset of the sequencer from unknown inputs and state.
`timescale 1ns / 1ps

module logic_reset;

  localparam int      WIDTH          = 24;
  localparam int      OUTPUT_BITS    = WIDTH + 4;
  localparam realtime PERIOD         = 20.0;
  localparam int      RESET_CLOCKS   = 4;
  localparam int      SETTLE_CLOCKS  = 8;

  // Left undriven, so every input starts as x.
  logic clk;
  logic rst;
  logic comp;

  logic             sel, done, early, stuck;
  logic [WIDTH-1:0] count;

  sequencer #(.WIDTH(WIDTH)) dut (
    .clk   (clk),
    .rst   (rst),
    .comp  (comp),
    .sel   (sel),
    .done  (done),
    .early (early),
    .stuck (stuck),
    .count (count)
  );

  // Icarus can report a concatenation as unknown when every bit is 0, so
  // the outputs are copied into one vector and counted bit by bit.
  function automatic int unknown_bits();
    logic [OUTPUT_BITS-1:0] outputs;
    int                     found = 0;
    outputs = {sel, done, early, stuck, count};
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) found++;
    return found;
  endfunction

  int before_reset;
  int worst = 0;

  initial begin
    // CLOCK FROM UNKNOWN
    #(PERIOD);
    clk = 1'b0;
    fork
      forever #(PERIOD / 2) clk = ~clk;
    join_none

    // Two clocks with rst and comp still unknown. Nothing in the RTL has
    // an initial value, so every output bit must still be unknown here.
    repeat (2) @(posedge clk);
    #3.0;
    before_reset = unknown_bits();
    if (before_reset != OUTPUT_BITS)
      $fatal(1, "%0d of %0d output bits are known before reset", OUTPUT_BITS - before_reset,
             OUTPUT_BITS);

    // RESET
    // The reset switch pulls the photodiode up, so comp is high while rst is.
    rst  = 1'b1;
    comp = 1'b1;
    repeat (RESET_CLOCKS) @(posedge clk);
    #3.0;
    rst = 1'b0;

    // AFTER RELEASE
    repeat (SETTLE_CLOCKS) begin
      @(negedge clk);
      if (unknown_bits() > worst) worst = unknown_bits();
    end

    $display("unknown_outputs = %0d", worst);
    $display("logic_reset finished");
    $finish;
  end

endmodule
