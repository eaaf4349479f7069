// Lock detector on slip-free, alternating bang-bang decisions.
module cel_lock_detect (
  input  logic       clk,
  input  logic       rst_n,

  input  logic       closed,
  input  logic       hold,          // decisions not valid, window paused
  input  logic       pbb,           // synchronised
  input  logic       slip,
  input  logic       pinned,        // integrator at an end of the range
  input  logic       restart,       // start the window again, locked kept
  input  logic       qualify,       // locked may be set
  input  logic       clear,         // clear locked, not counted as a loss
  input  logic       drop,          // clear locked, counted as a loss
  input  logic [7:0] lock_window,

  output logic       locked,
  output logic       lost_toggle,   // toggles at every loss of lock
  output logic       settled        // one cycle at the end of a full window
);

  localparam logic [3:0]  RUN_LIMIT     = 4'd8;       // longest run inside a lock window
  localparam logic [8:0]  PINNED_LIMIT  = 9'd256;     // fb cycles at an end of the range that end lock
  localparam logic [10:0] MISSING_LIMIT = 11'd1024;   // fb cycles within which a second missing edge ends lock

  logic [7:0]  count;
  logic [3:0]  run;
  logic [3:0]  run_next;
  logic [8:0]  pinned_count;
  logic [10:0] since_missing;       // fb cycles since the last hold began in lock, saturating
  logic        pbb_previous;
  logic        hold_previous;
  logic        window_full;
  logic        pinned_long;
  logic        missing_again;

  // runs saturate one above the limit
  assign run_next = pbb != pbb_previous ? 4'd1
                  : run > RUN_LIMIT     ? run
                  : run + 4'd1;

  assign window_full = count + 8'd1 >= lock_window;

  // END OF RANGE
  // In lock the limit cycle takes the integrator about a run (up to 28 cycles in noise) either side of the
  // code that holds the phase, so a lock point just short of an end region only dips into it. A stay of
  // PINNED_LIMIT cycles means the integrator can follow no further and only the proportional path holds the phase.
  assign pinned_long = pinned && pinned_count + 9'd1 >= PINNED_LIMIT;

  // MISSING EDGES
  // In lock the reference monitor reads a fb cycle without a ref edge as a missing edge, holds the loop and
  // drops the slip, so a fb-faster slip never reaches the slip input. A DCO that steps faster in lock makes
  // such a cycle every 1/error fb cycles (about 160 at 0.5 %), while a reference that misses one edge makes
  // one, so a second hold within MISSING_LIMIT cycles ends lock and lets the next slip act.
  assign missing_again = hold && !hold_previous && since_missing < MISSING_LIMIT;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= 8'd0;
      run <= 4'd0;
      pinned_count <= 9'd0;
      since_missing <= MISSING_LIMIT;
      pbb_previous <= 1'b0;
      hold_previous <= 1'b0;
      locked <= 1'b0;
      lost_toggle <= 1'b0;
      settled <= 1'b0;
    end else if (!closed) begin
      count <= 8'd0;
      run <= 4'd0;
      pinned_count <= 9'd0;
      since_missing <= MISSING_LIMIT;
      pbb_previous <= pbb;
      hold_previous <= hold;
      locked <= 1'b0;
      settled <= 1'b0;
    end else begin
      settled <= 1'b0;
      if (!hold) begin
        run <= run_next;
        pbb_previous <= pbb;
      end

      hold_previous <= hold;

      if (!locked) pinned_count <= 9'd0;
      else if (!hold) pinned_count <= pinned ? pinned_count + 9'd1 : 9'd0;

      if (!locked) since_missing <= MISSING_LIMIT;
      else if (hold && !hold_previous) since_missing <= 11'd0;
      else if (since_missing != MISSING_LIMIT) since_missing <= since_missing + 11'd1;

      // Runs of equal decisions are no loss. The DCO's flicker wander makes runs of 28 in a quiet loop, and
      // drift, a missing edge or a roll-over make longer ones, while a loop that cannot follow slips.
      if (drop || (!hold && (slip || (locked && pinned_long))) || (locked && missing_again)) begin
        count <= 8'd0;
        pinned_count <= 9'd0;
        locked <= 1'b0;
        if (locked) lost_toggle <= !lost_toggle;
      end else if (clear) begin
        count <= 8'd0;
        locked <= 1'b0;
      end else if (restart || (!hold && run_next > RUN_LIMIT)) begin
        count <= 8'd0;
      end else if (!hold) begin
        if (count < lock_window) count <= count + 8'd1;
        if (window_full && count < lock_window) settled <= 1'b1;
        if (window_full && qualify && !pinned) locked <= 1'b1;
      end
    end
  end

endmodule
