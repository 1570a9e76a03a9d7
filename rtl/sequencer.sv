// Conversion sequencer that counts clocks between two comparator trips.
module sequencer #(
  parameter int WIDTH = 24
) (
  input  logic             clk,
  input  logic             rst,
  input  logic             comp,
  output logic             sel,
  output logic             done,
  output logic             early,
  output logic [WIDTH-1:0] count
);

  localparam int BLANK_CLOCKS = 4;
  localparam int SYNC_STAGES  = 2;

  typedef enum logic [2:0] {
    ARMING,
    BLANKING,
    COUNTING,
    FINISHED,
    EARLY_TRIP
  } state_t;

  state_t     state, next;
  logic       comp_sync, rst_sync;
  logic [1:0] history;  // last two synchronised comp samples
  logic [2:0] blank_count;
  logic       armed;

  // SYNCHRONISERS
  synchroniser comp_synchroniser (
    .clk    (clk),
    .preset (1'b0),
    .d      (comp),
    .q      (comp_sync)
  );

  // Reset is asserted at once and released on a clock edge. Its release
  // takes the same two flops as comp, so a trip that follows the fall of
  // rst is seen in the same order.
  synchroniser rst_synchroniser (
    .clk    (clk),
    .preset (rst),
    .d      (1'b0),
    .q      (rst_sync)
  );

  // ARMING
  // The history is left out of reset because arming must be counted while
  // rst is still high.
  always_ff @(posedge clk)
    history <= {history[0], comp_sync};

  assign armed = &history;

  // NEXT STATE
  // Blanking covers the comp samples taken in the four clocks after sel
  // rises. Those samples reach comp_sync two clocks later, so the state
  // machine waits for six.
  always_comb begin
    next = state;
    case (state)
      ARMING:
        if (!comp_sync && armed) next = BLANKING;
        else if (!comp_sync)     next = EARLY_TRIP;
      BLANKING:
        if (blank_count == 3'(BLANK_CLOCKS + SYNC_STAGES - 1)) next = COUNTING;
      COUNTING:
        if (!comp_sync) next = FINISHED;
      default:
        next = state;
    endcase
  end

  // STATE AND OUTPUTS
  always_ff @(posedge clk or posedge rst_sync)
    if (rst_sync) begin
      state       <= ARMING;
      blank_count <= '0;
      sel         <= 1'b0;
      done        <= 1'b0;
      early       <= 1'b0;
    end else begin
      state       <= next;
      blank_count <= (state == BLANKING) ? blank_count + 1'b1 : '0;
      sel         <= next == BLANKING || next == COUNTING || next == FINISHED;
      done        <= next == FINISHED;
      early       <= next == EARLY_TRIP;
    end

  // INTERVAL COUNTER
  counter #(.WIDTH(WIDTH)) interval_counter (
    .clk    (clk),
    .clear  (rst_sync),
    .enable (state == BLANKING || state == COUNTING),
    .count  (count)
  );

endmodule
