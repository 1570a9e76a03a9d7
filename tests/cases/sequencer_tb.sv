// Self-checking testbench of the conversion sequencer.
`timescale 1ns / 1ps

module sequencer_tb;

  localparam realtime PERIOD       = 20.0;
  localparam realtime FIRST_EDGE   = 10.0;
  localparam int      NARROW_WIDTH = 4;

  // Clocks from the rise of sel to the rise of stuck: four of blanking, two
  // of synchroniser latency and eight in which comp must be seen high again.
  // The count holds the same number.
  localparam int      STUCK_CLOCKS = 14;

  logic clk  = 1'b0;
  logic rst  = 1'b0;
  logic comp = 1'b1;

  logic                   sel, done, early, stuck;
  logic [23:0]            count;
  logic                   narrow_sel, narrow_done, narrow_early, narrow_stuck;
  logic [NARROW_WIDTH-1:0] narrow_count;

  int passed = 0;
  int failed = 0;

  always #(PERIOD / 2) clk = ~clk;

  // DEVICES UNDER TEST
  sequencer dut (
    .clk   (clk),
    .rst   (rst),
    .comp  (comp),
    .sel   (sel),
    .done  (done),
    .early (early),
    .stuck (stuck),
    .count (count)
  );

  sequencer #(.WIDTH(NARROW_WIDTH)) narrow (
    .clk   (clk),
    .rst   (rst),
    .comp  (comp),
    .sel   (narrow_sel),
    .done  (narrow_done),
    .early (narrow_early),
    .stuck (narrow_stuck),
    .count (narrow_count)
  );

  // UNKNOWN OUTPUT MONITOR
  bit      reset_seen = 1'b0;
  int      unknown_samples = 0;
  realtime first_unknown;

  // Icarus returns 1 from $isunknown on a concatenation, so an X or Z is
  // found through the reduction XOR instead.
  always @(negedge clk)
    if (reset_seen && (^{sel, done, early, stuck, count, narrow_sel, narrow_done,
                         narrow_early, narrow_stuck, narrow_count}) === 1'bx) begin
      if (unknown_samples == 0) first_unknown = $realtime;
      unknown_samples++;
    end

  // OUTPUT EDGES
  int      done_rises = 0;
  realtime sel_rise_time, stuck_rise_time;

  always @(posedge done) done_rises++;
  always @(posedge sel) sel_rise_time = $realtime;
  always @(posedge stuck) stuck_rise_time = $realtime;

  // HELPERS
  function automatic int edges_between(realtime start, realtime stop);
    // Rising clock edges in (start, stop]. Stimulus never lands on an edge.
    return $floor((stop - FIRST_EDGE) / PERIOD) - $floor((start - FIRST_EDGE) / PERIOD);
  endfunction

  function automatic int saturate(int value);
    return (value > (1 << NARROW_WIDTH) - 1) ? (1 << NARROW_WIDTH) - 1 : value;
  endfunction

  task automatic report(string name, string why);
    if (why == "") begin
      $display("PASS %s", name);
      passed++;
    end else begin
      $display("FAIL %s: %s", name, why);
      failed++;
    end
  endtask

  task automatic add_fault(inout string why, input string text);
    if (why == "") why = text;
    else why = {why, "; ", text};
  endtask

  task automatic check_cleared(inout string why, input string when);
    if (sel !== 1'b0 || done !== 1'b0 || early !== 1'b0 || stuck !== 1'b0 || count !== '0 ||
        narrow_sel !== 1'b0 || narrow_done !== 1'b0 || narrow_early !== 1'b0 ||
        narrow_stuck !== 1'b0 || narrow_count !== '0)
      add_fault(why, $sformatf("outputs not cleared %s (sel %b done %b early %b stuck %b count %0d)",
                               when, sel, done, early, stuck, count));
  endtask

  // Reset pulse that starts a little after a clock edge, with comp set
  // to the given level for its whole length.
  task automatic pulse_reset(inout string why, input realtime length, input logic level);
    @(posedge clk);
    #3.1;
    comp = level;
    rst  = 1'b1;
    reset_seen = 1'b1;
    #1.0;
    check_cleared(why, "just after rst rose");
    #(length - 1.0);
    check_cleared(why, "at the end of rst");
    rst = 1'b0;
  endtask

  task automatic wait_sel(inout string why, input realtime limit);
    realtime start = $realtime;
    while (sel !== 1'b1 && $realtime - start < limit) #1.0;
    if (sel !== 1'b1) add_fault(why, "sel did not rise after the first trip");
  endtask

  // Comparator that returns high once sel has moved it to the low
  // reference, then trips again at the given time.
  task automatic second_trip(inout string why, input realtime when);
    wait_sel(why, 200.0);
    #12.0;
    comp = 1'b1;
    #(when - $realtime);
    comp = 1'b0;
  endtask

  // Comparator that stays low after sel rises and returns high the given
  // number of clocks and 7 ns after the rise of sel, then trips again at
  // the given time.
  task automatic late_trip(inout string why, input int clocks, input realtime when);
    wait_sel(why, 200.0);
    #(sel_rise_time + clocks * PERIOD + 7.0 - $realtime);
    comp = 1'b1;
    #(when - $realtime);
    comp = 1'b0;
  endtask

  task automatic check_stuck(inout string why, input int rises);
    realtime delay;

    if (stuck !== 1'b1 || narrow_stuck !== 1'b1) add_fault(why, "stuck not set");
    if (done_rises != rises || done !== 1'b0 || narrow_done !== 1'b0)
      add_fault(why, "done rose");
    if (early !== 1'b0) add_fault(why, "early set");
    if (sel !== 1'b1) add_fault(why, "sel not high");
    if (count !== 24'(STUCK_CLOCKS) || narrow_count !== NARROW_WIDTH'(saturate(STUCK_CLOCKS)))
      add_fault(why, $sformatf("count %0d and narrow count %0d, expected %0d held",
                               count, narrow_count, STUCK_CLOCKS));
    delay = (stuck_rise_time - sel_rise_time) / PERIOD;
    if (stuck === 1'b1 && $abs(delay - STUCK_CLOCKS) > 0.5)
      add_fault(why, $sformatf("stuck rose %.2f clocks after sel, expected %0d",
                               delay, STUCK_CLOCKS));
  endtask

  task automatic check_result(inout string why, input int expected, input realtime interval);
    if (done !== 1'b1) add_fault(why, "done not set");
    if (early !== 1'b0) add_fault(why, "early set");
    if (stuck !== 1'b0 || narrow_stuck !== 1'b0) add_fault(why, "stuck set");
    if (sel !== 1'b1) add_fault(why, "sel not high");
    if (count !== 24'(expected))
      add_fault(why, $sformatf("count %0d, expected %0d", count, expected));
    if ($abs(real'(count) * PERIOD - interval) >= PERIOD)
      add_fault(why, $sformatf("count %0d is not within one clock of %.3f ns", count, interval));
    if (narrow_count !== NARROW_WIDTH'(saturate(expected)))
      add_fault(why, $sformatf("narrow count %0d, expected %0d", narrow_count, saturate(expected)));
    if (narrow_done !== 1'b1) add_fault(why, "narrow done not set");
  endtask

  // Full conversion: first trip a given time after rst falls, second
  // trip a given interval later.
  task automatic conversion(inout string why, input realtime reset_length,
                            input realtime first_delay, input realtime interval,
                            output int expected);
    realtime first, second;

    pulse_reset(why, reset_length, 1'b1);
    first = $realtime + first_delay;
    second = first + interval;
    #(first_delay);
    comp = 1'b0;
    second_trip(why, second);
    expected = edges_between(first, second);
    #200.0;
    check_result(why, expected, interval);
  endtask

  // CASES
  initial begin
    string   why;
    int      expected;
    realtime first;
    logic [23:0] held;
    int      rises;

    $timeformat(-9, 3, " ns", 0);
    #0.5;

    // Normal conversion
    why = "";
    conversion(why, 2000.0, 503.7, 2417.3, expected);
    if (expected < 100) add_fault(why, "stimulus too short");
    report("normal_conversion", why);

    // Trip one clock after rst falls, with arming done during rst
    why = "";
    conversion(why, 2000.0, PERIOD, 1234.5, expected);
    report("trip_one_clock_after_reset", why);

    // Same trip after a reset too short to arm
    why = "";
    pulse_reset(why, 200.0, 1'b0);
    comp = 1'b1;
    #(PERIOD);
    comp = 1'b0;
    #300.0;
    if (early !== 1'b1 || narrow_early !== 1'b1) add_fault(why, "early not set");
    if (sel !== 1'b0) add_fault(why, "sel rose");
    if (count !== '0 || narrow_count !== '0) add_fault(why, $sformatf("count %0d", count));
    if (done !== 1'b0) add_fault(why, "done set");
    report("trip_one_clock_after_short_reset", why);

    // Arming completed after rst falls
    why = "";
    pulse_reset(why, 200.0, 1'b0);
    comp = 1'b1;
    first = $realtime + 300.0;
    #300.0;
    if (early !== 1'b0) add_fault(why, "early set while arming after rst");
    comp = 1'b0;
    second_trip(why, first + 777.7);
    expected = edges_between(first, first + 777.7);
    #200.0;
    check_result(why, expected, 777.7);
    report("arming_after_reset", why);

    // Trip before arming
    why = "";
    pulse_reset(why, 2000.0, 1'b0);
    #300.0;
    if (early !== 1'b1) add_fault(why, "early not set");
    comp = 1'b1;
    #200.0;
    comp = 1'b0;
    #100.0;
    comp = 1'b1;
    #100.0;
    comp = 1'b0;
    #500.0;
    if (early !== 1'b1) add_fault(why, "early did not hold");
    if (sel !== 1'b0) add_fault(why, "sel rose");
    if (done !== 1'b0) add_fault(why, "done set");
    if (count !== '0) add_fault(why, $sformatf("count %0d after an early trip", count));
    #1.3;
    rst = 1'b1;
    #1.0;
    if (early !== 1'b0) add_fault(why, "early not cleared by rst");
    rst = 1'b0;
    report("trip_before_arming", why);

    // Glitch inside blanking
    why = "";
    pulse_reset(why, 2000.0, 1'b1);
    first = $realtime + 411.1;
    #411.1;
    comp = 1'b0;
    wait_sel(why, 200.0);
    #12.0;
    comp = 1'b1;
    #30.0;
    comp = 1'b0;
    #25.0;
    comp = 1'b1;
    #(first + 1500.3 - $realtime);
    comp = 1'b0;
    expected = edges_between(first, first + 1500.3);
    #200.0;
    check_result(why, expected, 1500.3);
    report("glitch_in_blanking", why);

    // Saturation of the narrow counter
    why = "";
    conversion(why, 2000.0, 333.3, 40.0 * PERIOD + 4.4, expected);
    if (expected <= (1 << NARROW_WIDTH)) add_fault(why, "interval too short to saturate");
    report("saturation", why);

    // Hold until the next rst
    why = "";
    conversion(why, 2000.0, 250.9, 987.6, expected);
    held = count;
    repeat (5) begin
      #133.3 comp = 1'b1;
      #71.9 comp = 1'b0;
    end
    #1000.0;
    if (count !== held) add_fault(why, $sformatf("count moved from %0d to %0d", held, count));
    if (done !== 1'b1 || sel !== 1'b1) add_fault(why, "done or sel dropped");
    @(posedge clk);
    #5.2;
    rst = 1'b1;
    #1.0;
    check_cleared(why, "after the next rst");
    #500.0;
    rst = 1'b0;
    report("hold_until_reset", why);

    // Comparator stuck low after the reference switch
    why = "";
    pulse_reset(why, 2000.0, 1'b1);
    rises = done_rises;
    #377.7;
    comp = 1'b0;
    wait_sel(why, 200.0);
    #2000.0;
    check_stuck(why, rises);
    comp = 1'b1;
    #500.0;
    comp = 1'b0;
    #500.0;
    check_stuck(why, rises);
    conversion(why, 2000.0, 288.8, 1666.6, expected);
    report("stuck_low_after_switch", why);

    // Comparator back high on the last sample before the bound
    why = "";
    pulse_reset(why, 2000.0, 1'b1);
    first = $realtime + 512.3;
    #512.3;
    comp = 1'b0;
    late_trip(why, STUCK_CLOCKS - 3, first + 1876.5);
    expected = edges_between(first, first + 1876.5);
    #200.0;
    check_result(why, expected, 1876.5);
    report("late_return_within_bound", why);

    // Comparator back high one clock after the bound
    why = "";
    pulse_reset(why, 2000.0, 1'b1);
    rises = done_rises;
    #512.3;
    comp = 1'b0;
    late_trip(why, STUCK_CLOCKS - 2, $realtime + 1876.5);
    #200.0;
    check_stuck(why, rises);
    report("late_return_past_bound", why);

    // Reset while counting, then a whole conversion
    why = "";
    pulse_reset(why, 2000.0, 1'b1);
    rises = done_rises;
    #366.6;
    comp = 1'b0;
    wait_sel(why, 200.0);
    #12.0;
    comp = 1'b1;
    #600.0;
    if (count < 24'd30) add_fault(why, $sformatf("count %0d before rst, not counting", count));
    conversion(why, 1000.0, 444.4, 1313.1, expected);
    if (done_rises != rises + 1) add_fault(why, "done rose before the second conversion ended");
    report("reset_while_counting", why);

    // Reset while blanking, then a whole conversion
    why = "";
    pulse_reset(why, 2000.0, 1'b1);
    #222.2;
    comp = 1'b0;
    wait_sel(why, 200.0);
    #12.0;
    comp = 1'b1;
    conversion(why, 1000.0, 301.7, 999.9, expected);
    report("reset_while_blanking", why);

    // Unknown outputs after reset
    why = "";
    #500.0;
    if (unknown_samples != 0)
      add_fault(why, $sformatf("%0d samples with unknown outputs, first at %t",
                               unknown_samples, first_unknown));
    report("no_unknown_after_reset", why);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "%0d sequencer cases failed", failed);
    $finish;
  end

  // Watchdog
  initial begin
    #1ms;
    $display("FAIL watchdog: simulation did not finish");
    $fatal(1, "watchdog");
  end

endmodule
