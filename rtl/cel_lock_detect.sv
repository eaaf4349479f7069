// Lock detector on slip-free, alternating bang-bang decisions.
module cel_lock_detect (
  input  logic       clk,
  input  logic       rst_n,

  input  logic       closed,
  input  logic       hold,          // decisions not valid, window paused
  input  logic       pbb,           // synchronised
  input  logic       slip,
  input  logic       restart,       // start the window again, locked kept
  input  logic       qualify,       // locked may be set
  input  logic       clear,         // clear locked, not counted as a loss
  input  logic       drop,          // clear locked, counted as a loss
  input  logic [7:0] lock_window,
  input  logic [1:0] kp,            // gains in use, for the slewing run
  input  logic [7:0] ki,

  output logic       locked,
  output logic       lost_toggle,   // toggles at every loss of lock
  output logic       settled        // one cycle at the end of a full window
);

  localparam logic [3:0]  RUN_LIMIT   = 4'd8;     // longest run inside a lock window
  localparam logic [3:0]  RUN_LATENCY = 4'd4;     // decision to fine code, with margin
  localparam logic [12:0] SUM_MAX     = 13'd4095;

  logic [7:0]  count;
  logic [3:0]  run;
  logic [3:0]  run_next;
  logic [11:0] run_sum;
  logic [11:0] run_sum_next;
  logic [12:0] run_sum_wide;
  logic        pbb_previous;
  logic        window_full;
  logic        slewing;

  // runs saturate one above the limit
  assign run_next = pbb != pbb_previous ? 4'd1
                  : run > RUN_LIMIT     ? run
                  : run + 4'd1;

  // SLEWING RUN
  // In lock the integrator sits within one proportional swing (kp units of at most half a fine LSB) of the code
  // that holds the phase, or the proportional step could not turn the phase. run_sum is the integral movement of
  // the run once the decision has reached the fine code. The limit cycle itself moves it by up to about 1.2 kp
  // LSBs at ss with kp 1 (runs of 23 cycles at ki 16), so a run is taken as slewing only past 1.5 kp LSBs.
  assign run_sum_wide = {1'b0, run_sum} + {5'd0, ki};
  assign run_sum_next = pbb != pbb_previous || run_next <= RUN_LATENCY ? 12'd0
                      : run_sum_wide > SUM_MAX ? 12'(SUM_MAX)
                      : run_sum_wide[11:0];
  assign slewing = kp != 2'd0 && run_sum_next > {2'b00, kp, 8'd0} + {3'b000, kp, 7'd0};

  assign window_full = count + 8'd1 >= lock_window;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= 8'd0;
      run <= 4'd0;
      run_sum <= 12'd0;
      pbb_previous <= 1'b0;
      locked <= 1'b0;
      lost_toggle <= 1'b0;
      settled <= 1'b0;
    end else if (!closed) begin
      count <= 8'd0;
      run <= 4'd0;
      run_sum <= 12'd0;
      pbb_previous <= pbb;
      locked <= 1'b0;
      settled <= 1'b0;
    end else begin
      settled <= 1'b0;
      if (!hold) begin
        run <= run_next;
        run_sum <= run_sum_next;
        pbb_previous <= pbb;
      end

      // A long run only restarts the window: it keeps lock from being declared while the loop slews, but
      // drift, a missing edge or a roll-over make such runs in lock, so only a slip or a slewing run is a loss.
      if (drop || (!hold && (slip || (locked && slewing)))) begin
        count <= 8'd0;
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
        if (window_full && qualify) locked <= 1'b1;
      end
    end
  end

endmodule
