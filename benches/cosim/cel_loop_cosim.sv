// Loop logic preset through its reset values, with the APB master that closes the loop, for co-simulation in ngspice.
module cel_loop_cosim
  import cel_common_pkg::*;
#(
  parameter int BAND        = 8,
  parameter int FINE        = 128,
  parameter int N           = 16,
  parameter int KP          = 1,
  parameter int KI          = 16,
  parameter int KF          = 12,
  parameter int LOCK_WINDOW = 64,
  parameter int SHIFT       = 161,
  parameter int GATE_MODE   = 0,
  parameter int ENABLE      = 0   // 1 closes the loop as the logic leaves reset, with no write
) (
  input  logic [11:0] in,    // trim[3:0] go rst_n pclk ref fb pbb slip_r_t slip_f_t
  output logic [23:0] out    // band fine dith kp n gate_en rstb lock ref_lost
);

  logic signed [3:0] trim;  // fine LSBs added to FINE in the write that go starts
  logic        go;
  logic        rst_n;
  logic        pclk;
  logic        ref_clk;
  logic        fb;
  logic        pbb;
  logic        slip_r_t;
  logic        slip_f_t;

  logic        bus_rst_n;
  logic        go_synced;
  logic        index;        // 0: CODE with the trim, 1: CONTROL
  logic        done;
  logic        psel;
  logic        penable;
  logic [7:0]  paddr;
  logic [31:0] pwdata;
  logic        pready;
  logic        pslverr;

  logic [3:0]  band;
  logic [7:0]  fine;
  logic        dith;
  logic [1:0]  kp;
  logic [4:0]  n;
  logic        gate_en;
  logic        rstb;
  logic        lock;
  logic        ref_lost;

  assign {trim, go, rst_n, pclk, ref_clk, fb, pbb, slip_r_t, slip_f_t} = in;
  assign out = {band, fine, dith, kp, n, gate_en, rstb, lock, ref_lost};

  // CLOSING WRITES
  // The presets are the logic's reset values, so the loop runs open on them from reset (manual set,
  // enable clear) and only these writes wait for go.
  always_comb begin
    if (index == 1'b0) {paddr, pwdata} = {ADDRESS_CODE, 16'd0, 8'(FINE) + 8'(trim), 8'(BAND)};
    else {paddr, pwdata} = {ADDRESS_CONTROL, 29'd0, 1'(GATE_MODE), 2'b11};  // manual, enable
  end

  // APB MASTER
  cel_reset_sync bus_reset (
    .clk      (pclk),
    .rst_n_in (rst_n),
    .rst_n_out(bus_rst_n)
  );

  cel_sync go_sync (
    .clk  (pclk),
    .rst_n(bus_rst_n),
    .d    (go),
    .q    (go_synced)
  );

  always_ff @(posedge pclk or negedge bus_rst_n) begin
    if (!bus_rst_n) begin
      index <= 1'b0;
      done <= 1'b0;
      psel <= 1'b0;
      penable <= 1'b0;
    end else if (!psel) begin
      // a zero trim leaves CODE as preset, so CONTROL goes alone and crosses at once
      if (index == 1'b0 && go_synced && trim == 4'sd0) index <= 1'b1;
      else psel <= go_synced && !done;
    end else if (!penable) begin
      penable <= 1'b1;
    end else if (pready) begin
      if (pslverr) $display("cel_loop_cosim: write to 0x%02h refused", paddr);
      if (index == 1'b1) done <= 1'b1;
      index <= 1'b1;
      psel <= 1'b0;
      penable <= 1'b0;
    end
  end

  // LOGIC
  /* verilator lint_off PINCONNECTEMPTY */
  cel_logic #(
    .RESET_ENABLE     (1'(ENABLE)),
    .RESET_MANUAL     (1'b1),
    .RESET_GATE_MODE  (1'(GATE_MODE)),
    .RESET_TARGET_N   (5'(N)),
    .RESET_KP         (2'(KP)),
    .RESET_KI         (8'(KI)),
    .RESET_KF         (8'(KF)),
    .RESET_LOCK_WINDOW(8'(LOCK_WINDOW)),
    .RESET_SHIFT      (8'(SHIFT)),
    .RESET_BAND       (4'(BAND)),
    .RESET_FINE       (8'(FINE))
  ) logic_block (
    .fb      (fb),
    .ref_clk (ref_clk),
    .pclk    (pclk),
    .rst_n   (rst_n),
    .pbb     (pbb),
    .slip_r_t(slip_r_t),
    .slip_f_t(slip_f_t),
    .psel    (psel),
    .penable (penable),
    .pwrite  (1'b1),
    .paddr   (paddr),
    .pwdata  (pwdata),
    .prdata  (),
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
  /* verilator lint_on PINCONNECTEMPTY */

endmodule
