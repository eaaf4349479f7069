// Integrator of the PI loop filter with slip steps, band roll-over and fine dither.
module cel_loop_filter
  import cel_common_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,

  input  logic       closed,
  input  logic [3:0] preset_band,
  input  logic [7:0] preset_fine,
  input  logic [7:0] ki,             // 1/256 fine LSB a cycle
  input  logic [7:0] kf,             // fine LSBs a slip
  input  logic [7:0] shift,          // fine LSBs a band step

  input  logic       pbb,            // synchronised, 1 when ref led
  input  logic       slip_ref,       // ref-faster slip
  input  logic       slip_fb,        // fb-faster slip
  input  logic       release_clamp,

  output logic [3:0] band,
  output logic [3:0] band_gray,
  output logic [7:0] fine,
  output logic       dith
);

  localparam logic signed [17:0] ROLL_UP_FROM    = 18'sd61440;  // fine 240
  localparam logic signed [17:0] ROLL_DOWN_BELOW = 18'sd4096;   // fine 16
  localparam logic signed [17:0] CODE_MAX        = 18'sd65535;

  logic [7:0]         fraction;
  logic [7:0]         dither_sum;
  logic               clamped;

  logic signed [17:0] step;
  logic signed [17:0] slip_step;
  logic signed [17:0] band_step;
  logic signed [17:0] sum;
  logic signed [17:0] rolled;
  logic [3:0]         band_next;
  logic [15:0]        code_next;
  logic [8:0]         dither_next;

  // STEP
  assign slip_step = $signed({2'b00, kf, 8'd0});
  assign band_step = $signed({2'b00, shift, 8'd0});

  // While clamped after a ref-faster slip, upward integral steps are dropped.
  always_comb begin
    if (slip_ref && !slip_fb) step = slip_step;
    else if (slip_fb && !slip_ref) step = -slip_step;
    else if (!pbb) step = -$signed({10'd0, ki});
    else if (clamped) step = 18'sd0;
    else step = $signed({10'd0, ki});
  end

  assign sum = $signed({2'b00, fine, fraction}) + step;

  // BAND ROLL-OVER
  always_comb begin
    band_next = band;
    rolled = sum;
    if (sum >= ROLL_UP_FROM && band != 4'd15) begin
      band_next = band + 4'd1;
      rolled = sum - band_step;
    end else if (sum < ROLL_DOWN_BELOW && band != 4'd0) begin
      band_next = band - 4'd1;
      rolled = sum + band_step;
    end
  end

  assign code_next = rolled < 18'sd0    ? 16'h0000
                   : rolled > CODE_MAX ? 16'hFFFF
                   : rolled[15:0];

  // DITHER
  assign dither_next = {1'b0, dither_sum} + {1'b0, fraction};

  // INTEGRATOR
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band <= BAND_RESET;
      band_gray <= BAND_RESET ^ (BAND_RESET >> 1);
      fine <= FINE_RESET;
      fraction <= 8'd0;
      dither_sum <= 8'd0;
      dith <= 1'b0;
      clamped <= 1'b0;
    end else if (!closed) begin
      band <= preset_band;
      band_gray <= preset_band ^ (preset_band >> 1);
      fine <= preset_fine;
      fraction <= 8'd0;
      dither_sum <= 8'd0;
      dith <= 1'b0;
      clamped <= 1'b0;
    end else begin
      band <= band_next;
      band_gray <= band_next ^ (band_next >> 1);
      {fine, fraction} <= code_next;
      {dith, dither_sum} <= dither_next;

      // CLAMP
      // Released at the first fb-led decision and at a change of n, because a clamp held longer would stop the loop from following drift and force another slip.
      if (release_clamp) clamped <= 1'b0;
      else if (slip_ref && !slip_fb) clamped <= 1'b1;
      else if (!pbb) clamped <= 1'b0;
    end
  end

endmodule
