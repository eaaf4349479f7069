// Event-driven model of celtileclock: real-number analog blocks around the loop logic.
`timescale 1ps / 1fs
module cel_model
  import cel_model_pkg::*;
(
  input  logic        rst_n,
  input  logic        pclk,
  input  logic        ref_enable,   // 1: reference runs; 0: no reference edges
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  output logic        clk_out,      // output divider after its gate
  output logic        lock,
  output logic        ref_lost,
  output int unsigned error_count   // assertion failures so far
);

  logic       ref_in;
  logic       ref_clk;
  logic       ck;
  logic       fb;
  logic       pbb;
  logic       slip_r_t;
  logic       slip_f_t;
  logic [3:0] band;
  logic [7:0] fine;
  logic       dith;
  logic [1:0] kp;
  logic [4:0] n;
  logic       gate_en;
  logic       rstb;

  // PARAMETERS
  initial begin
    string file;
    real scale;
    if (!$value$plusargs("params=%s", file)) fail("no +params=FILE given");
    load(file);
    if ($value$plusargs("dco_scale=%f", scale)) begin
      if (scale <= 0.0) fail("+dco_scale must be positive");
      dco_scale = scale;
    end
  end

  assign error_count = errors;

  // ANALOG BLOCKS
  cel_model_ref reference (
    .ref_enable(ref_enable),
    .fb        (fb),
    .rstb      (rstb),
    .ref_in    (ref_in),
    .ref_clk   (ref_clk)
  );

  cel_model_dco dco (
    .band(band),
    .fine(fine),
    .dith(dith),
    .kp  (kp),
    .pbb (pbb),
    .ck  (ck)
  );

  cel_model_mmd mmd (
    .ck(ck),
    .n (n),
    .fb(fb)
  );

  cel_model_pfd pfd (
    .ref_clk (ref_clk),
    .fb      (fb),
    .rstb    (rstb),
    .pbb     (pbb),
    .slip_r_t(slip_r_t),
    .slip_f_t(slip_f_t)
  );

  cel_model_outdiv outdiv (
    .ck     (ck),
    .gate_en(gate_en),
    .clk_out(clk_out)
  );

  // LOOP LOGIC
  cel_logic logic_block (
    .fb      (fb),
    .ref_clk (ref_clk),
    .pclk    (pclk),
    .rst_n   (rst_n),
    .pbb     (pbb),
    .slip_r_t(slip_r_t),
    .slip_f_t(slip_f_t),
    .psel    (psel),
    .penable (penable),
    .pwrite  (pwrite),
    .paddr   (paddr),
    .pwdata  (pwdata),
    .prdata  (prdata),
    .pready  (pready),
    .pslverr (pslverr),
    .band    (band),
    .fine    (fine),
    .dith    (dith),
    .kp      (kp),
    .n       (n),
    .gate_en (gate_en),
    .rstb    (rstb),
    .lock    (lock),
    .ref_lost(ref_lost)
  );

  // ASSERTIONS
  cel_model_checks checks (
    .rst_n     (rst_n),
    .fb        (fb),
    .clk_out   (clk_out),
    .ref_clk   (ref_clk),
    .band      (band),
    .fine      (fine),
    .dith      (dith),
    .kp        (kp),
    .n         (n),
    .gate_en   (gate_en),
    .rstb      (rstb),
    .lock      (lock),
    .ref_lost  (ref_lost),
    .pready    (pready),
    .pslverr   (pslverr)
  );

endmodule
