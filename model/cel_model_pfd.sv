// Bang-bang PFD of the model with its cycle-slip toggles.
`timescale 1ps / 1fs
module cel_model_pfd
  import cel_model_pkg::*;
(
  input  logic ref_clk,
  input  logic fb,
  input  logic rstb,
  output logic pbb,        // 1 when ref led
  output logic slip_r_t,
  output logic slip_f_t
);

  logic    ref_set;
  logic    fb_set;
  realtime ref_time;
  realtime fb_time;
  int      decision_count;

  initial begin
    pbb = 1'b0;
    slip_r_t = 1'b0;
    slip_f_t = 1'b0;
    ref_set = 1'b0;
    fb_set = 1'b0;
    decision_count = 0;
  end

  // DECISION AND SELF-TIMED CLEAR
  // ref leads when fb comes more than pfd_offset_ps after it.
  task automatic decide();
    int decision;
    decision_count++;
    decision = decision_count;
    pbb <= #(pfd_delay_ps) (fb_time - ref_time > pfd_offset_ps);
    fork
      begin
        #(pfd_clear_ps);
        if (decision == decision_count) begin
          ref_set = 1'b0;
          fb_set = 1'b0;
        end
      end
    join_none
  endtask

  // EDGE LATCHES
  always @(posedge ref_clk) begin
    if (rstb === 1'b1) begin
      if (ref_set) slip_r_t <= #(pfd_delay_ps) !slip_r_t;
      else begin
        ref_set = 1'b1;
        ref_time = $realtime;
        if (fb_set) decide();
      end
    end
  end

  always @(posedge fb) begin
    if (rstb === 1'b1) begin
      if (fb_set) slip_f_t <= #(pfd_delay_ps) !slip_f_t;
      else begin
        fb_set = 1'b1;
        fb_time = $realtime;
        if (ref_set) decide();
      end
    end
  end

  // RESET
  always @(rstb) begin
    if (rstb !== 1'b1) begin
      decision_count++;
      ref_set = 1'b0;
      fb_set = 1'b0;
      pbb <= 1'b0;
      slip_r_t <= 1'b0;
      slip_f_t <= 1'b0;
    end
  end

endmodule
