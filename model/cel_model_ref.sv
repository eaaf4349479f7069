// 250 MHz reference of the model, with a phase step and a sinusoidal phase modulation.
`timescale 1ps / 1fs
module cel_model_ref
  import cel_model_pkg::*;
(
  input  logic ref_enable,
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

  initial begin
    ref_in = 1'b0;
    ref_clk = 1'b0;
    if (!$value$plusargs("ref_step_ps=%f", step_ps)) step_ps = 0.0;
    if (!$value$plusargs("ref_step_cycle=%d", step_cycle)) step_cycle = 0;
    if (!$value$plusargs("ref_pm_ps=%f", modulation_ps)) modulation_ps = 0.0;
    if (!$value$plusargs("ref_pm_mhz=%f", modulation_mhz)) modulation_mhz = 0.0;
    wait (loaded);

    // Cycle k has its rising edge at START_PS + k PERIOD_PS plus the phase of that cycle;
    // with ref_enable low the edge is left out and the timing runs on.
    cycle = 0;
    forever begin
      nominal = START_PS + real'(cycle) * PERIOD_PS;
      edge_time = nominal + modulation_ps * $sin(TWO_PI * modulation_mhz * 1e6 * nominal * 1e-12);
      if (step_ps != 0.0 && cycle >= longint'(step_cycle)) edge_time += step_ps;
      #(edge_time - $realtime);
      if (ref_enable === 1'b1) begin
        ref_in = 1'b1;
        ref_clk <= #(ref_buffer_ps) 1'b1;
        #(PERIOD_PS / 2.0);
        ref_in = 1'b0;
        ref_clk <= #(ref_buffer_ps) 1'b0;
      end
      cycle++;
    end
  end

endmodule
