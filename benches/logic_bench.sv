// Self-checking testbench of the sequencer around the channel model.
`timescale 1ns / 1ps

module logic_bench;

  localparam int      WIDTH         = 24;
  localparam int      FULL_SCALE    = (1 << WIDTH) - 1;
  localparam realtime PERIOD        = 20.0;
  localparam realtime FIRST_EDGE    = 10.0;    // first rising edge of clk
  localparam realtime RESET_TIME    = 2000.0;
  localparam realtime TIME_LIMIT    = 1.0e6;   // ns, one bench pixel conversion
  localparam realtime DARK_LIMIT    = 600.0e6; // ns, the cold pixel's conversion
  localparam real     BRIGHT        = 2.0e-6;  // A, trips within a few ns of reset
  localparam int      STUCK_CLOCKS  = 14;      // blanking 4, synchroniser 2, recovery 8

  // At 85 fA the cold pixel's interval is about 348 ms, 4 % past the
  // counter's full scale of 335.5 ms.
  localparam real     COLD_DARK_CURRENT = 85.0e-15;

  // CLOCKS
  // Each pixel has its own clock, in phase, so that the bench pixel's clock
  // can stop when its cases end and the long dark run pays for one pixel.
  logic clk        = 1'b0;
  logic cold_clock = 1'b0;

  initial begin : bench_clock
    forever #(PERIOD / 2) clk = ~clk;
  end

  always #(PERIOD / 2) cold_clock = ~cold_clock;

  // BENCH PIXEL
  logic             rst = 1'b1;
  real              photocurrent = 0.0;
  logic             comp, sel, done, early, stuck;
  logic [WIDTH-1:0] count;
  real              pd, vsel;

  pixel_model #(.WIDTH(WIDTH)) pixel (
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

  // COLD PIXEL
  logic             cold_rst = 1'b1;
  real              cold_photocurrent = 0.0;
  logic             cold_comp, cold_sel, cold_done, cold_early, cold_stuck;
  logic [WIDTH-1:0] cold_count;
  real              cold_pd, cold_vsel;

  pixel_model #(.WIDTH(WIDTH)) cold (
    .clk          (cold_clock),
    .rst          (cold_rst),
    .photocurrent (cold_photocurrent),
    .comp         (cold_comp),
    .sel          (cold_sel),
    .done         (cold_done),
    .early        (cold_early),
    .stuck        (cold_stuck),
    .count        (cold_count),
    .pd           (cold_pd),
    .vsel         (cold_vsel)
  );

  defparam cold.analog.DARK_CURRENT = COLD_DARK_CURRENT;

  // MONITORS
  // Trips are the comparator's falling edges after rst falls, as in the
  // transistor benches. The counts are cleared before each release of rst.
  int      trips, done_rises, early_rises, stuck_rises;
  realtime first_trip, second_trip, release_time, sel_rise_time, stuck_rise_time;

  always @(negedge comp)
    if (!rst) begin
      trips++;
      if (trips == 1) first_trip = $realtime;
      if (trips == 2) second_trip = $realtime;
    end

  always @(posedge done) done_rises++;
  always @(posedge early) early_rises++;
  always @(posedge sel) sel_rise_time = $realtime;

  always @(posedge stuck) begin
    stuck_rises++;
    stuck_rise_time = $realtime;
  end

  int      cold_trips;
  realtime cold_first_trip, cold_second_trip;

  always @(negedge cold_comp)
    if (!cold_rst) begin
      cold_trips++;
      if (cold_trips == 1) cold_first_trip = $realtime;
      if (cold_trips == 2) cold_second_trip = $realtime;
    end

  // RESULTS
  int failures = 0;

  task automatic add_fault(inout string why, input string text);
    failures++;
    if (why == "") why = text;
    else why = {why, "; ", text};
  endtask

  task automatic report(string name, string why);
    if (why == "") $display("PASS %s", name);
    else $display("FAIL %s: %s", name, why);
  endtask

  // COUNT RULE
  // Each trip is seen by the sequencer on the first rising edge after it,
  // and both trips pass the same two synchroniser flops, so the count is
  // the number of rising edges in (first trip, second trip], at most full
  // scale. A trip that lands on an edge (within 1 ps) can be sampled by
  // that edge or the next, which widens the rule by one clock on that side.
  function automatic int edge_after(realtime when);
    return int'($floor((when - FIRST_EDGE) / PERIOD)) + 1;
  endfunction

  function automatic bit on_edge(realtime when);
    real phase;
    phase = (when - FIRST_EDGE) / PERIOD;
    return $abs(phase - $floor(phase + 0.5)) * PERIOD < 0.001;
  endfunction

  function automatic int saturated(int clocks);
    return clocks > FULL_SCALE ? FULL_SCALE : clocks;
  endfunction

  task automatic check_count(inout string why, input logic [WIDTH-1:0] value,
                             input realtime first, input realtime second);
    int  nominal, lowest, highest;
    real interval;
    nominal  = edge_after(second) - edge_after(first);
    lowest   = saturated(nominal - on_edge(second));
    highest  = saturated(nominal + on_edge(first));
    interval = (second - first) / PERIOD;
    if ($isunknown(value))
      add_fault(why, $sformatf("count unknown (%b)", value));
    else if (value < lowest || value > highest)
      add_fault(why, $sformatf("count %0d, expected %0d for trips at %.3f and %.3f ns",
                               value, saturated(nominal), first, second));
    if (nominal <= FULL_SCALE && $abs(real'(value) - interval) >= 1.0)
      add_fault(why, $sformatf("count %0d is not within one clock of %.3f clocks",
                               value, interval));
  endtask

  // CONVERSION STEPS
  // rst rises 3 ns after a clock edge, so no edge samples it on its way up.
  task automatic assert_reset();
    @(posedge clk);
    #3.0;
    photocurrent = 0.0;
    rst = 1'b1;
  endtask

  // When rst falls, the model takes the whole time since its last update,
  // spent in reset, as discharge. The light is therefore switched on 1 ps
  // before the release, which makes the model update while rst is high.
  task automatic release_reset(input real current);
    photocurrent = current;
    #0.001;
    trips = 0;
    done_rises = 0;
    early_rises = 0;
    stuck_rises = 0;
    release_time = $realtime;
    rst = 1'b0;
  endtask

  task automatic wait_end(input realtime limit);
    fork
      wait (done || early || stuck);
      #(limit);
    join_any
    disable fork;
    #(3 * PERIOD);
  endtask

  task automatic check_cleared(inout string why, input string when);
    logic [WIDTH+3:0] outputs;
    outputs = {sel, done, early, stuck, count};
    if (outputs !== '0)
      add_fault(why, $sformatf("outputs not cleared %s (sel %b done %b early %b stuck %b count %0d)",
                               when, sel, done, early, stuck, count));
  endtask

  // Checks a conversion that must end with done
  task automatic check_conversion(inout string why, input string label);
    if (done !== 1'b1) add_fault(why, $sformatf("%s: done not set", label));
    if (done_rises > 1) add_fault(why, $sformatf("%s: done rose %0d times", label, done_rises));
    if (early_rises != 0 || early !== 1'b0) add_fault(why, $sformatf("%s: early set", label));
    if (stuck_rises != 0 || stuck !== 1'b0) add_fault(why, $sformatf("%s: stuck set", label));
    if (trips != 2) begin
      add_fault(why, $sformatf("%s: %0d comparator trips, expected 2", label, trips));
    end else begin
      check_count(why, count, first_trip, second_trip);
      $display("  %s: first trip %.3f us after rst, interval %.3f us, %.2f clocks, count %0d",
               label, (first_trip - release_time) * 1.0e-3, (second_trip - first_trip) * 1.0e-3,
               (second_trip - first_trip) / PERIOD, count);
    end
  endtask

  task automatic convert(inout string why, input real current, input string label);
    assert_reset();
    #(RESET_TIME);
    release_reset(current);
    wait_end(TIME_LIMIT);
    check_conversion(why, label);
  endtask

  // CASES
  task automatic photocurrent_sweep();
    string why = "";
    real   currents [6] = '{0.5e-9, 1.0e-9, 2.0e-9, 5.0e-9, 10.0e-9, 20.0e-9};
    foreach (currents[i])
      convert(why, currents[i], $sformatf("%.1f nA", currents[i] * 1.0e9));
    report("photocurrent_sweep", why);
  endtask

  // A reset of one clock is too short to see comp high twice, and the
  // bright pixel trips about 2 ns after rst falls. The comparator must be
  // low from the last conversion, or arming would already be complete.
  task automatic trip_before_arming();
    string why = "";
    if (comp !== 1'b0) add_fault(why, "comp not low before the short reset");
    assert_reset();
    #(PERIOD);
    release_reset(BRIGHT);
    #(50 * PERIOD);
    if (trips == 0)
      add_fault(why, "the bright pixel did not trip");
    else if (first_trip - release_time > PERIOD)
      add_fault(why, $sformatf("the bright pixel tripped %.3f ns after rst, too late to test arming",
                               first_trip - release_time));
    if (early !== 1'b1) add_fault(why, "early not set");
    if (done_rises != 0 || done !== 1'b0) add_fault(why, "done rose");
    if (stuck_rises != 0) add_fault(why, "stuck rose");
    if (sel !== 1'b0) add_fault(why, "sel rose");
    if (count !== '0) add_fault(why, $sformatf("count %0d after an early trip", count));

    // Cleared by the next rst, then a normal conversion
    assert_reset();
    #1.0;
    if (early !== 1'b0) add_fault(why, "early not cleared by rst");
    #(RESET_TIME);
    release_reset(5.0e-9);
    wait_end(TIME_LIMIT);
    check_conversion(why, "5.0 nA after the early trip");
    report("trip_before_arming", why);
  endtask

  // rst rises while counting. Every output must clear before the next
  // clock edge, through the preset of the reset synchroniser.
  task automatic reset_while_counting();
    string why = "";
    assert_reset();
    #(RESET_TIME);
    release_reset(2.0e-9);
    fork
      wait (count >= 100);
      #(TIME_LIMIT);
    join_any
    disable fork;
    if (count < 100 || done !== 1'b0) add_fault(why, $sformatf("not counting before rst (count %0d)", count));

    assert_reset();
    #1.0;
    check_cleared(why, "1 ns after rst rose");
    #(RESET_TIME);
    check_cleared(why, "at the end of rst");
    release_reset(5.0e-9);
    wait_end(TIME_LIMIT);
    check_conversion(why, "5.0 nA after the reset");
    report("reset_while_counting", why);
  endtask

  // The model has no comparator fault, so comp is forced low from the rise
  // of sel, before it can return high against vref2. Icarus 13 does not
  // elaborate a force on pixel.comp, so the sequencer's input is forced.
  task automatic stuck_low_after_switch();
    string            why = "";
    realtime          delay;
    logic [WIDTH-1:0] held;
    assert_reset();
    #(RESET_TIME);
    release_reset(2.0e-9);
    fork
      begin
        @(posedge sel);
        force pixel.control.comp = 1'b0;
      end
      #(TIME_LIMIT);
    join_any
    disable fork;
    #(2 * STUCK_CLOCKS * PERIOD);
    if (stuck !== 1'b1) add_fault(why, "stuck not set");
    if (early_rises != 0) add_fault(why, "early set");
    if (sel !== 1'b1) add_fault(why, "sel not high");
    if (count !== WIDTH'(STUCK_CLOCKS))
      add_fault(why, $sformatf("count %0d, expected %0d", count, STUCK_CLOCKS));
    delay = (stuck_rise_time - sel_rise_time) / PERIOD;
    if (stuck === 1'b1 && $abs(delay - STUCK_CLOCKS) > 0.5)
      add_fault(why, $sformatf("stuck rose %.2f clocks after sel, expected %0d", delay, STUCK_CLOCKS));
    held = count;

    // Held after comp is released and trips again at vref2
    release pixel.control.comp;
    fork
      wait (trips >= 2);
      #(TIME_LIMIT);
    join_any
    disable fork;
    #(10 * PERIOD);
    if (trips < 2) add_fault(why, "no trip at vref2 after comp was released");
    if (stuck !== 1'b1) add_fault(why, "stuck did not hold");
    if (count !== held)
      add_fault(why, $sformatf("count moved from %0d to %0d after stuck", held, count));
    if (done_rises != 0 || done !== 1'b0) add_fault(why, "done rose");

    convert(why, 5.0e-9, "5.0 nA after stuck");
    report("stuck_low_after_switch", why);
  endtask

  // A cold pixel in the dark, with an interval past the counter's full
  // scale. Its reset error at the release is about 2 uV, so its light needs
  // no step before rst falls.
  task automatic dark_saturation();
    string why = "";
    #(RESET_TIME);
    cold_trips = 0;
    cold_rst = 1'b0;
    fork
      wait (cold_done || cold_early || cold_stuck);
      #(DARK_LIMIT);
    join_any
    disable fork;
    #(3 * PERIOD);
    if (cold_done !== 1'b1) add_fault(why, "done not set");
    if (cold_early !== 1'b0) add_fault(why, "early set");
    if (cold_stuck !== 1'b0) add_fault(why, "stuck set");
    if (cold_count !== WIDTH'(FULL_SCALE))
      add_fault(why, $sformatf("count %0d, expected %0d", cold_count, FULL_SCALE));
    if (cold_trips != 2) begin
      add_fault(why, $sformatf("%0d comparator trips, expected 2", cold_trips));
    end else begin
      if (edge_after(cold_second_trip) - edge_after(cold_first_trip) <= FULL_SCALE)
        add_fault(why, "interval too short to saturate the counter");
      check_count(why, cold_count, cold_first_trip, cold_second_trip);
      $display("  dark: first trip %.3f ms after rst, interval %.3f ms, count %0d",
               (cold_first_trip - RESET_TIME) * 1.0e-6,
               (cold_second_trip - cold_first_trip) * 1.0e-6, cold_count);
    end
    report("dark_saturation", why);
  endtask

  // SEQUENCE
  // The dark conversion runs beside the other cases, which end long
  // before it.
  initial begin
    fork
      dark_saturation();
      begin
        photocurrent_sweep();
        trip_before_arming();
        reset_while_counting();
        stuck_low_after_switch();
        disable bench_clock;
      end
    join
    $display("failures = %0d", failures);
    $display("logic_bench finished");
    $finish;
  end

  initial begin
    #(DARK_LIMIT + 100.0e6);
    $display("FAIL watchdog: simulation did not finish");
    $fatal(1, "watchdog");
  end

endmodule
