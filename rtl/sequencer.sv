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
  output logic             stuck,
  output logic [WIDTH-1:0] count
);

  localparam int BLANK_CLOCKS = 4;
  localparam int SYNC_STAGES  = 2;

  // The comparator is back high within 2 ns of sel at every corner, since
  // pd starts 0.4 V above the new reference. Eight clocks after blanking
  // take comp samples up to 240 ns after sel, and stuck rises two clocks
  // later (280 ns after sel), long before the shortest interval at 10 nA.
  // A photocurrent above about 190 nA crosses both references within
  // 150 ns, so its second trip falls inside this window and also sets stuck.
  localparam int RECOVERY_CLOCKS = 8;

  typedef enum logic [2:0] {
    ARMING,
    BLANKING,
    RECOVERING,
    COUNTING,
    FINISHED,
    EARLY_TRIP,
    STUCK
  } state_t;

  state_t     state, next;
  logic       comp_sync, rst_sync;
  logic [1:0] history;  // last two synchronised comp samples
  logic [3:0] dwell;    // clocks spent in the present state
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
  // machine waits for six. A low comp_sync after blanking is not a trip
  // until comp has been seen high again.
  always_comb begin
    next = state;
    case (state)
      ARMING:
        if (!comp_sync && armed) next = BLANKING;
        else if (!comp_sync)     next = EARLY_TRIP;
      BLANKING:
        if (dwell == 4'(BLANK_CLOCKS + SYNC_STAGES - 1)) next = RECOVERING;
      RECOVERING:
        if (comp_sync)                              next = COUNTING;
        else if (dwell == 4'(RECOVERY_CLOCKS - 1)) next = STUCK;
      COUNTING:
        if (!comp_sync) next = FINISHED;
      default:
        next = state;
    endcase
  end

  // STATE AND OUTPUTS
  always_ff @(posedge clk or posedge rst_sync)
    if (rst_sync) begin
      state <= ARMING;
      dwell <= '0;
      sel   <= 1'b0;
      done  <= 1'b0;
      early <= 1'b0;
      stuck <= 1'b0;
    end else begin
      state <= next;
      dwell <= (next == state && (state == BLANKING || state == RECOVERING)) ? dwell + 1'b1 : '0;
      sel   <= next != ARMING && next != EARLY_TRIP;
      done  <= next == FINISHED;
      early <= next == EARLY_TRIP;
      stuck <= next == STUCK;
    end

  // INTERVAL COUNTER
  // The count stops when stuck is set and holds the clocks from the first
  // trip to the flag (BLANK_CLOCKS + SYNC_STAGES + RECOVERY_CLOCKS).
  counter #(.WIDTH(WIDTH)) interval_counter (
    .clk    (clk),
    .clear  (rst_sync),
    .enable (state == BLANKING || state == RECOVERING || state == COUNTING),
    .count  (count)
  );

endmodule
