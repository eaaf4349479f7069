// Loop logic with a preset APB master, for co-simulation in ngspice.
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
  parameter int GATE_MODE   = 0
) (
  input  logic [11:0] in,    // trim[3:0] go rst_n pclk ref fb pbb slip_r_t slip_f_t
  output logic [23:0] out    // band fine dith kp n gate_en rstb lock ref_lost
);

  localparam int WRITES = 8;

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
  logic [3:0]  index;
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

  // PRESET WRITES
  always_comb begin
    case (index)
      // N after the codes, so fb runs at the reset N, twice as fast, while the fields cross
      4'd0:    {paddr, pwdata} = {ADDRESS_GAIN, 8'd0, 8'(KF), 8'(KI), 8'(KP)};
      4'd1:    {paddr, pwdata} = {ADDRESS_LOCK, 32'(LOCK_WINDOW)};
      4'd2:    {paddr, pwdata} = {ADDRESS_SHIFT, 32'(SHIFT)};
      4'd3:    {paddr, pwdata} = {ADDRESS_CODE, 16'd0, 8'(FINE), 8'(BAND)};
      4'd4:    {paddr, pwdata} = {ADDRESS_TARGET, 32'(N)};
      // manual alone makes the integrator drive the DCO with CODE while the loop is open
      4'd5:    {paddr, pwdata} = {ADDRESS_CONTROL, 29'd0, 1'(GATE_MODE), 2'b10};
      4'd6:    {paddr, pwdata} = {ADDRESS_CODE, 16'd0, 8'(FINE) + 8'(trim), 8'(BAND)};
      default: {paddr, pwdata} = {ADDRESS_CONTROL, 29'd0, 1'(GATE_MODE), 2'b11};  // manual, enable
    endcase
  end

  // APB MASTER
  cel_reset_sync bus_reset (
    .clk      (pclk),
    .rst_n_in (rst_n),
    .rst_n_out(bus_rst_n)
  );

  // The last CODE write and the CONTROL write wait for go, so the loop can run open
  // on the preset codes, take a trimmed fine, and be closed by one later burst of pclk.
  cel_sync go_sync (
    .clk  (pclk),
    .rst_n(bus_rst_n),
    .d    (go),
    .q    (go_synced)
  );

  always_ff @(posedge pclk or negedge bus_rst_n) begin
    if (!bus_rst_n) begin
      index <= 4'd0;
      psel <= 1'b0;
      penable <= 1'b0;
    end else if (!psel) begin
      // a zero trim leaves CODE as preset, so CONTROL goes alone and crosses at once
      if (index == 4'(WRITES - 2) && go_synced && trim == 4'sd0) index <= 4'(WRITES - 1);
      else psel <= index < 4'(WRITES - 2) || (index < 4'(WRITES) && go_synced);
    end else if (!penable) begin
      penable <= 1'b1;
    end else if (pready) begin
      if (pslverr) $display("cel_loop_cosim: preset write to 0x%02h refused", paddr);
      index <= index + 4'd1;
      psel <= 1'b0;
      penable <= 1'b0;
    end
  end

  // LOGIC
  /* verilator lint_off PINCONNECTEMPTY */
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
