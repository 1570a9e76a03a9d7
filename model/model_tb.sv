// Conversions of the pixel model at the photocurrents of a run list.
`timescale 1ns / 1ps

module model_tb;

  localparam real CLOCK_PERIOD = 20.0;       // ns
  localparam real RESET_TIME   = 2000.0;     // ns
  localparam real TIME_LIMIT   = 1.5e9;      // ns, past the dark conversion

  logic        clk = 1'b0;
  logic        rst = 1'b1;
  real         photocurrent = 1.0e-9;
  logic        comp, sel, done, early, stuck;
  logic [23:0] count;
  real         pd, vsel;

  pixel_model pixel (
    .clk          (clk),
    .rst          (rst),
    .photocurrent (photocurrent),
    .comp         (comp),
    .sel          (sel),
    .done         (done),
    .early        (early),
    .stuck        (stuck),
    .count        (count),
    .pd           (pd),
    .vsel         (vsel)
  );

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  // TRIP TIMES
  real reset_fall, first_trip, second_trip;
  int  trips;

  always @(negedge rst) reset_fall = $realtime;

  always @(negedge comp)
    if (!rst) begin
      if (trips == 0) first_trip = $realtime;
      else if (trips == 1) second_trip = $realtime;
      trips++;
    end

  // One conversion: rst for RESET_TIME, then wait for done, stuck or early
  task automatic convert(input real current, input int pixel_index, input int index);
    real started;
    photocurrent = current;
    @(posedge clk);
    #3 rst = 1'b1;
    #(RESET_TIME);
    trips = 0;
    rst = 1'b0;
    started = $realtime;
    fork
      wait (done || stuck || early);
      #(TIME_LIMIT);
    join_any
    disable fork;
    // The interval is taken from the comparator's falling edges, like the transistor benches.
    if (trips >= 2 && done)
      $display("conversion %0d %0d %.6e %.9e %.9e %0d %0d %0d %0d", pixel_index, index, current,
               (second_trip - first_trip) * 1.0e-9, (first_trip - reset_fall) * 1.0e-9,
               count, early, stuck, done);
    else
      $display("failed %0d %0d %.6e trips=%0d done=%0d early=%0d stuck=%0d", pixel_index, index,
               current, trips, done, early, stuck);
  endtask

  // RUN LIST
  // Each line is "pixels conversions current": a new mismatch draw for each
  // pixel when pixels is above zero, and that many conversions of each.
  initial begin
    string  runs;
    integer fd, status, pixels, conversions;
    real    current;
    if (!$value$plusargs("runs=%s", runs)) $fatal(1, "model_tb: no +runs=FILE");
    fd = $fopen(runs, "r");
    if (fd == 0) $fatal(1, "model_tb: cannot open %s", runs);
    forever begin
      status = $fscanf(fd, "%d %d %f", pixels, conversions, current);
      if (status != 3) break;
      for (int p = 0; p < (pixels > 0 ? pixels : 1); p++) begin
        if (pixels > 0) pixel.analog.draw_pixel();
        for (int c = 0; c < conversions; c++) convert(current, p, c);
      end
    end
    $fclose(fd);
    $display("end of runs");
    $finish;
  end

endmodule
