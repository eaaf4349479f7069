// Assertions of the model on output periods, unknown logic outputs and flags.
`timescale 1ps / 1fs
module cel_model_checks
  import cel_model_pkg::*;
(
  input  logic        rst_n,
  input  logic        fb,
  input  logic        clk_out,
  input  logic        ref_clk,
  input  logic [3:0]  band,
  input  logic [7:0]  fine,
  input  logic        dith,
  input  logic [1:0]  kp,
  input  logic [4:0]  n,
  input  logic        gate_en,
  input  logic        rstb,
  input  logic        lock,
  input  logic        ref_lost,
  input  logic        pready,
  input  logic        pslverr
);

  localparam int RESET_CYCLES = 4;       // fb edges after reset release before outputs are checked
  localparam real REF_PERIOD_PS = 4000.0;
  localparam real GAP_WINDOW_PS = 16 * REF_PERIOD_PS;
  localparam real PERIOD_SHARE = 0.97;   // shortest clk_out period, share of the settled one
  localparam int STEP_HOLD_CYCLES = 256; // a step of N at one a microsecond is 250 fb cycles

  realtime last_out;
  realtime last_gap;
  realtime last_ref;
  int      cycles_out_of_reset;
  logic    rstb_previous;
  logic    ref_lost_previous;
  bit      tracking;
  int      n_last;
  int      n_previous;     // N before the last step
  int      since_step;     // fb cycles since the last step
  int      n_high;

  task automatic report(input string message);
    errors++;
    $display("cel_model error at %0.3f ns: %s", $realtime / 1000.0, message);
  endtask

  initial begin
    last_out = -1.0;
    last_gap = 0.0;
    last_ref = -1.0;
    cycles_out_of_reset = 0;
    rstb_previous = 1'b0;
    ref_lost_previous = 1'b0;
    tracking = 1'b0;
    n_last = 0;
    n_previous = 0;
    since_step = STEP_HOLD_CYCLES;
    n_high = 0;
  end

  // OUTPUT PERIOD
  // From the first lock until the loop opens, every period is held to 97 % of 2 T_ref / N, with N the higher of
  // the last step's two values for 256 fb cycles after the step, which is the settled period at the faster end
  // of a ramp step. A testbench may add a bound of its own through period_bound_ps and period_held.
  always @(posedge fb or negedge rst_n) begin
    if (!rst_n || !rstb) tracking = 1'b0;
    else if (lock) tracking = 1'b1;

    if (int'(n) != n_last) begin
      n_previous = n_last;
      n_last = int'(n);
      since_step = 0;
    end else if (since_step < STEP_HOLD_CYCLES) since_step++;
    n_high = since_step < STEP_HOLD_CYCLES && n_previous > n_last ? n_previous : n_last;
  end

  always @(posedge clk_out) begin
    if (last_out >= 0.0 && tracking && n_high > 0
        && $realtime - last_out < PERIOD_SHARE * 2.0 * REF_PERIOD_PS / n_high)
      report($sformatf("clk_out period %0.3f ps below %0.0f %% of the settled period at N = %0d",
                       $realtime - last_out, PERIOD_SHARE * 100.0, n_high));
    if (last_out >= 0.0 && period_held && $realtime - last_out < period_bound_ps)
      report($sformatf("clk_out period %0.3f ps below the bound of %0.3f ps",
                       $realtime - last_out, period_bound_ps));
    last_out = $realtime;
  end

  // REFERENCE GAPS
  always @(posedge ref_clk) begin
    if (last_ref < 0.0 || $realtime - last_ref > 1.5 * 4000.0) last_gap = $realtime;
    last_ref = $realtime;
  end

  // UNKNOWN OUTPUTS AND FLAGS
  always @(posedge fb or negedge rst_n) begin
    if (!rst_n) cycles_out_of_reset = 0;
    else if (cycles_out_of_reset < RESET_CYCLES) cycles_out_of_reset++;
    else begin
      // A reduction is used because Icarus misreads $isunknown of some concatenations.
      if ((^{band, fine, dith, kp, n, gate_en, rstb, lock, ref_lost, pready, pslverr}) === 1'bx)
        report($sformatf("unknown logic output after reset: band %b fine %b dith %b kp %b n %b gate_en %b rstb %b lock %b ref_lost %b pready %b pslverr %b", band, fine, dith, kp, n, gate_en, rstb, lock, ref_lost, pready, pslverr));

      // kp drives only a closed loop; a one-cycle re-arm of the detector is allowed
      if (kp != 2'd0 && !rstb && !rstb_previous) report("kp set while the loop is open");

      // the freeze holds kp at 0 from the cycle after ref_lost rises
      if (ref_lost && ref_lost_previous && kp != 2'd0) report("kp set while the reference is lost");

      // ref_lost only after edges were really missing
      if (ref_lost && !ref_lost_previous && $realtime - last_gap > GAP_WINDOW_PS
          && $realtime - last_ref < 1.5 * 4000.0)
        report("ref_lost with the reference running");
    end
    rstb_previous = rstb;
    ref_lost_previous = ref_lost;
  end

endmodule
