// Lock detector on slip-free, alternating bang-bang decisions.
module cel_lock_detect (
  input  logic       clk,
  input  logic       rst_n,

  input  logic       closed,
  input  logic       pbb,           // synchronised
  input  logic       slip,
  input  logic [7:0] lock_window,

  output logic       locked,
  output logic       lost_toggle    // toggles at every loss of lock
);

  localparam logic [3:0] RUN_LIMIT = 4'd8;

  logic [7:0] count;
  logic [3:0] run;
  logic [3:0] run_next;
  logic       pbb_previous;

  // runs saturate one above the limit
  assign run_next = pbb != pbb_previous ? 4'd1
                  : run > RUN_LIMIT     ? run
                  : run + 4'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= 8'd0;
      run <= 4'd0;
      pbb_previous <= 1'b0;
      locked <= 1'b0;
      lost_toggle <= 1'b0;
    end else if (!closed) begin
      count <= 8'd0;
      run <= 4'd0;
      pbb_previous <= pbb;
      locked <= 1'b0;
    end else begin
      run <= run_next;
      pbb_previous <= pbb;

      if (slip) begin
        count <= 8'd0;
        locked <= 1'b0;
        if (locked) lost_toggle <= !lost_toggle;
      end else if (!locked) begin
        // A long run means the loop is still slewing, so the window starts again.
        if (run_next > RUN_LIMIT) count <= 8'd0;
        else if (count + 8'd1 >= lock_window) locked <= 1'b1;
        else count <= count + 8'd1;
      end
    end
  end

endmodule
