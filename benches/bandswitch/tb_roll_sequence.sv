// Testbench that prints the loop filter's output word at every fb edge across each band roll-over.
`timescale 1ns / 1ps
module tb_roll_sequence;
  import cel_common_pkg::*;

  localparam int CYCLES = 4;       // fb cycles printed after the loop closes

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic               closed = 1'b0;
  logic [3:0]         preset_band = BAND_RESET;
  logic [7:0]         preset_fine = FINE_RESET;
  logic               pbb = 1'b0;
  logic [7:0]         shift = SHIFT_RESET;

  logic [3:0]         band;
  logic [3:0]         band_gray;
  logic [7:0]         fine;
  logic               dith;

  // ki 0 holds the integrator, so the preset at a roll point rolls once on the first closed edge and
  // the word then stays on the landing code.
  cel_loop_filter dut (
    .clk          (clk),
    .rst_n        (rst_n),
    .closed       (closed),
    .frozen       (1'b0),
    .preset_band  (preset_band),
    .preset_fine  (preset_fine),
    .ki           (10'd0),
    .kf           (8'd0),
    .shift        (shift),
    .reload       (1'b0),
    .kd           (6'd0),
    .pbb          (pbb),
    .slips_ref    (3'd0),
    .slip_fb      (1'b0),
    .release_clamp(1'b0),
    .step         (1'b0),
    .feed_forward (20'sd0),
    .gain_offset  (10'sd0),
    .settled      (1'b0),
    .query_band   (4'd0),
    .band         (band),
    .band_gray    (band_gray),
    .fine         (fine),
    .dith         (dith),
    .band_now     (),
    .state_now    (),
    .base_up_now  (),
    .base_down_now(),
    .base_up_query(),
    .base_down_query(),
    .bases_ready  (),
    .rolled       (),
    .pinned_top   (),
    .pinned_bottom()
  );

  always #2 clk = !clk;

  task automatic show(input string direction, input int from, input string edge_name, input int index);
    $display("word %s %0d %0d %s band %0d gray %0d fine %0d dith %0d", direction, from, index, edge_name,
             band, band_gray, fine, dith);
  endtask

  // The open loop puts the preset on the outputs at a rising edge, then the loop closes and the
  // word is printed after every edge from the next falling edge on.
  task automatic roll(input string direction, input int from, input int start_fine);
    closed = 1'b0;
    preset_band = 4'(from);
    preset_fine = 8'(start_fine);
    pbb = direction == "up";
    @(posedge clk);
    #0.5;
    show(direction, from, "start", -1);
    closed = 1'b1;
    for (int index = 0; index < 2 * CYCLES; index++) begin
      if (index % 2 == 0) @(negedge clk);
      else @(posedge clk);
      #0.5;
      show(direction, from, index % 2 == 0 ? "fall" : "rise", index);
    end
  endtask

  initial begin
    #3 rst_n = 1'b1;
    $display("shift %0d", shift);
    $display("kp %0d", KP_TRACK_RESET);
    for (int from = 1; from < 16; from++) roll("down", from, 15);
    for (int from = 0; from < 15; from++) roll("up", from, 240);
    $display("finished");
    $finish;
  end

endmodule
