// 250 MHz reference of the model, with a phase step and a sinusoidal phase modulation.
`timescale 1ps / 1fs
module cel_model_ref
  import cel_model_pkg::*;
(
  input  logic ref_enable,
  input  logic fb,
  input  logic rstb,
  output logic ref_in,      // at the IP's input
  output logic ref_clk      // at cel_pfd, behind the input buffer
);

  localparam real PERIOD_PS = 4000.0;
  localparam real START_PS = 2000.0;
  localparam real TWO_PI = 6.283185307179586;

  real     step_ps;
  int      step_cycle;
  real     modulation_ps;
  real     modulation_mhz;
  real     nominal;
  real     edge_time;
  longint  cycle;
  real     start_ps;
  real     lead_ps;
  real     retimed_start_ps;
  bit      synchronous;
  bit      retime;
  bit      moved;           // retime as the edge left ref_in
  realtime fb_last;
  realtime fb_period;

  always @(posedge fb) begin
    fb_period = $realtime - fb_last;
    fb_last = $realtime;
  end

  // SYNCHRONOUS START
  // When the loop closes, the reference is moved so that its next edge reaches cel_pfd lead_ps
  // ahead of the next fb edge. Every edge of the old grid that would reach cel_pfd after the
  // close is dropped, including one already inside the input buffer.
  always @(posedge rstb) begin
    if (synchronous && !retime) begin
      retimed_start_ps = fb_last + fb_period - lead_ps - ref_buffer_ps;
      retime = 1'b1;
    end
  end

  initial begin
    ref_in = 1'b0;
    ref_clk = 1'b0;
    retime = 1'b0;
    fb_last = 0.0;
    fb_period = 0.0;
    if (!$value$plusargs("ref_step_ps=%f", step_ps)) step_ps = 0.0;
    if (!$value$plusargs("ref_step_cycle=%d", step_cycle)) step_cycle = 0;
    if (!$value$plusargs("ref_pm_ps=%f", modulation_ps)) modulation_ps = 0.0;
    if (!$value$plusargs("ref_pm_mhz=%f", modulation_mhz)) modulation_mhz = 0.0;
    synchronous = $value$plusargs("ref_lead_ps=%f", lead_ps);
    wait (loaded);

    // Cycle k has its rising edge at start_ps + k PERIOD_PS plus the phase of that cycle;
    // with ref_enable low the edge is left out and the timing runs on.
    start_ps = START_PS;
    cycle = 0;
    forever begin
      nominal = start_ps + real'(cycle) * PERIOD_PS;
      edge_time = nominal + modulation_ps * $sin(TWO_PI * modulation_mhz * 1e6 * nominal * 1e-12);
      if (step_ps != 0.0 && cycle >= longint'(step_cycle)) edge_time += step_ps;

      // until the loop closes in a synchronous start, wait in short steps to see it close
      if (synchronous && start_ps == START_PS) begin
        // waits under half a femtosecond round to zero, so the loop stops at 1 fs
        while (edge_time - $realtime >= 0.001 && !retime)
          #((edge_time - $realtime) < 100.0 ? edge_time - $realtime : 100.0);
        if (retime) begin
          start_ps = retimed_start_ps > $realtime + 1.0 ? retimed_start_ps : retimed_start_ps + PERIOD_PS;
          cycle = 0;
          continue;
        end
      end else begin
        #(edge_time - $realtime);
      end

      if (ref_enable === 1'b1) begin
        moved = retime;
        ref_in = 1'b1;
        #(ref_buffer_ps);
        if (retime == moved) ref_clk <= 1'b1;
        #(PERIOD_PS / 2.0 - ref_buffer_ps);
        ref_in = 1'b0;
        ref_clk <= #(ref_buffer_ps) 1'b0;
      end
      cycle++;
    end
  end

endmodule
