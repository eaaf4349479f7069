`timescale 1ps / 1ps
// Stand-in with the ports of cel_model for harness tests: the loop logic clocked by an ideal fb, with no oscillator.
module cel_model (
  input  logic        rst_n,
  input  logic        pclk,
  input  logic        ref_enable,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  output logic        clk_out,
  output logic        lock,
  output logic        ref_lost,
  output int unsigned error_count
);

  logic       ref_clk = 1'b0;
  logic       fb = 1'b0;
  logic       pbb = 1'b0;
  logic [3:0] band;
  logic [7:0] fine;
  logic       dith;
  logic [1:0] kp;
  logic [4:0] n;
  logic       gate_en;
  logic       rstb;

  initial begin
    error_count = 0;
    if ($test$plusargs("report_error")) begin
      $display("cel_model error at 0.000 ns: asked for by the test");
      error_count = 1;
    end
  end

  // CLOCKS
  always begin
    #2000;
    ref_clk = ref_enable ? !ref_clk : 1'b0;
  end

  always begin
    #2000;
    fb = !fb;
  end

  // decisions alternate, as in lock
  always @(posedge fb) pbb <= !pbb;

  cel_logic logic_block (
    .fb, .ref_clk, .pclk, .rst_n, .pbb,
    .slip_r_t(1'b0), .slip_f_t(1'b0),
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .band, .fine, .dith, .kp, .n, .gate_en, .rstb, .lock, .ref_lost
  );

  assign clk_out = fb && gate_en;

endmodule
