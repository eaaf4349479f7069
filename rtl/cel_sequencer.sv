// Loop sequencer in the fb domain, manual start only.
module cel_sequencer (
  input  logic       clk,
  input  logic       rst_n,

  input  logic       enable,
  input  logic       manual,
  input  logic       gate_mode,
  input  logic [1:0] kp_setting,
  input  logic       locked,

  output logic       closed,
  output logic [1:0] kp,
  output logic       gate_en,
  output logic       cal_done,
  output logic       cal_fail
);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      closed <= 1'b0;
      kp <= 2'd0;
      gate_en <= 1'b0;
      cal_done <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      // MODE
      // Automatic start needs the band search, which is not built yet, so it leaves the loop open and reports a failed calibration.
      closed <= enable && manual;
      kp <= enable && manual ? kp_setting : 2'd0;
      cal_done <= enable && manual;
      cal_fail <= enable && !manual;

      // OUTPUT GATE
      if (!enable) gate_en <= 1'b0;
      else if (!gate_mode || locked) gate_en <= 1'b1;
    end
  end

endmodule
