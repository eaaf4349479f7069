// Testbench of the loop filter: roll-over sequence, roll-over table, its sums and dither.
`timescale 1ns / 1ps
module tb_loop_filter;
  import cel_common_pkg::*;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic               closed = 1'b0;
  logic               frozen = 1'b0;
  logic [3:0]         preset_band = 4'd8;
  logic [7:0]         preset_fine = 8'd128;
  logic [9:0]         ki = 10'd255;
  logic [5:0]         kd = 6'd0;
  logic [7:0]         kf = 8'd12;
  logic [7:0]         shift = 8'd184;
  logic               pbb = 1'b0;
  logic [2:0]         slips_ref = 3'd0;
  logic               slip_fb = 1'b0;
  logic               step = 1'b0;
  logic signed [19:0] feed_forward = 20'sd0;
  logic               settled = 1'b0;
  logic signed [9:0]  gain_offset = 10'sd0;

  logic [3:0]         band;
  logic [3:0]         band_gray;
  logic [7:0]         fine;
  logic               dith;
  logic               bases_ready;
  logic               rolled;

  int                 errors = 0;

  cel_loop_filter dut (
    .clk          (clk),
    .rst_n        (rst_n),
    .closed       (closed),
    .frozen       (frozen),
    .preset_band  (preset_band),
    .preset_fine  (preset_fine),
    .ki           (ki),
    .kf           (kf),
    .shift        (shift),
    .reload       (1'b0),
    .kd           (kd),
    .pbb          (pbb),
    .slips_ref    (slips_ref),
    .slip_fb      (slip_fb),
    .release_clamp(1'b0),
    .step         (step),
    .feed_forward (feed_forward),
    .gain_offset  (gain_offset),
    .settled      (settled),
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
    .bases_ready  (bases_ready),
    .rolled       (rolled),
    .pinned_top   (),
    .pinned_bottom()
  );

  always #2 clk = !clk;

  int first_band;
  int first_fine;
  int first_dith;

  task automatic check_gray();
    if (band_gray != (band ^ (band >> 1))) begin
      $display("FAIL band_gray %b for band %0d", band_gray, band);
      errors++;
    end
  endtask

  // One fb cycle with the given decision. The word after the rising edge is kept in first_*, and the
  // outputs are read after the falling edge.
  task automatic cycle(input logic decision);
    pbb = decision;
    @(posedge clk);
    #0.5;
    check_gray();
    first_band = band;
    first_fine = fine;
    first_dith = dith;
    @(negedge clk);
    #0.5;
    check_gray();
  endtask

  task automatic open_and_preset(input logic [3:0] b, input logic [7:0] f);
    closed = 1'b0;
    preset_band = b;
    preset_fine = f;
    @(posedge clk);
    #0.5;
    closed = 1'b1;
    @(negedge clk);
    #0.5;
  endtask

  task automatic expect_word(input string label, input int b, input int f);
    if (band != 4'(b) || fine != 8'(f)) begin
      $display("FAIL %s: band %0d fine %0d, expected band %0d fine %0d", label, band, fine, b, f);
      errors++;
    end else begin
      $display("%s: band %0d fine %0d", label, band, fine);
    end
  endtask

  task automatic expect_first(input string label, input int b, input int f);
    if (first_band != b || first_fine != f) begin
      $display("FAIL %s: rising-edge word band %0d fine %0d, expected band %0d fine %0d", label, first_band,
               first_fine, b, f);
      errors++;
    end else begin
      $display("%s: rising-edge word band %0d fine %0d", label, first_band, first_fine);
    end
  endtask

  task automatic expect_state(input string label, input int expected);
    if (dut.state != 18'(expected)) begin
      $display("FAIL state %0d %s, expected %0d", dut.state, label, expected);
      errors++;
    end
  endtask

  // A word is no faster than an end if neither its band nor its fine is above that end's.
  task automatic expect_no_faster(input string label, input int b, input int f,
                                  input int b0, input int f0, input int b1, input int f1);
    if (!((b <= b0 && f <= f0) || (b <= b1 && f <= f1))) begin
      $display("FAIL %s: word (%0d, %0d) faster than both ends (%0d, %0d) and (%0d, %0d)",
               label, b, f, b0, f0, b1, f1);
      errors++;
    end
  endtask

  int roll_bands[6];
  int roll_fines[6];
  int roll_first_bands[6];
  int roll_first_fines[6];
  int expected_dith[19];
  int expected_fine[19];

  initial begin
    #3 rst_n = 1'b1;

    // ROLL-DOWN, KI 255
    // fine 17 falls by 255/256 a cycle; the integrator leaves band 9 below fine 16 and rolls
    // to band 8 at 3842 + 184 * 256 = 50946 (fine 199). Band 8 leaves on the rising edge with
    // fine held at 16, and fine 199 follows on the falling edge.
    ki = 10'd255;
    open_and_preset(4'd9, 8'd17);
    for (int i = 0; i < 6; i++) begin
      cycle(1'b0);
      roll_first_bands[i] = first_band;
      roll_first_fines[i] = first_fine;
      roll_bands[i] = band;
      roll_fines[i] = fine;
    end
    begin
      int b[6]; int f[6]; int fb_[6];
      b = '{9, 8, 8, 8, 8, 8};
      f = '{16, 199, 198, 197, 196, 195};
      fb_ = '{16, 16, 198, 197, 196, 195};
      for (int i = 0; i < 6; i++)
        if (roll_bands[i] != b[i] || roll_fines[i] != f[i] || roll_first_bands[i] != b[i]
            || roll_first_fines[i] != fb_[i]) begin
          $display("FAIL roll-down cycle %0d: (%0d, %0d) then (%0d, %0d), expected (%0d, %0d) then (%0d, %0d)",
                   i, roll_first_bands[i], roll_first_fines[i], roll_bands[i], roll_fines[i], b[i], fb_[i],
                   b[i], f[i]);
          errors++;
        end
      $display("roll-down words: (9,17) (%0d,%0d) rising (%0d,%0d) falling (%0d,%0d) (%0d,%0d)", roll_bands[0],
               roll_fines[0], roll_first_bands[1], roll_first_fines[1], roll_bands[1], roll_fines[1],
               roll_bands[2], roll_fines[2]);
      expect_no_faster("roll-down", roll_first_bands[1], roll_first_fines[1], 9, 16, 8, 199);
    end

    // ROLL-UP, KI 255
    // fine 238 rises to 61693 in band 8 and rolls to band 9 at 61693 - 47104 = 14589 (fine 56)
    // band 9 and fine 56 leave together on the rising edge
    open_and_preset(4'd8, 8'd238);
    for (int i = 0; i < 6; i++) begin
      cycle(1'b1);
      roll_first_bands[i] = first_band;
      roll_first_fines[i] = first_fine;
      roll_bands[i] = band;
      roll_fines[i] = fine;
    end
    begin
      int b[6]; int f[6]; int bb[6];
      b = '{8, 8, 9, 9, 9, 9};
      bb = '{8, 8, 9, 9, 9, 9};
      f = '{238, 239, 56, 57, 58, 59};
      for (int i = 0; i < 6; i++)
        if (roll_bands[i] != b[i] || roll_fines[i] != f[i] || roll_first_bands[i] != bb[i]
            || roll_first_fines[i] != f[i]) begin
          $display("FAIL roll-up cycle %0d: (%0d, %0d) then (%0d, %0d), expected (%0d, %0d) then (%0d, %0d)",
                   i, roll_first_bands[i], roll_first_fines[i], roll_bands[i], roll_fines[i], bb[i], f[i],
                   b[i], f[i]);
          errors++;
        end
      $display("roll-up words: (%0d,%0d) rising (%0d,%0d) falling (%0d,%0d) (%0d,%0d)", roll_bands[1],
               roll_fines[1], roll_first_bands[2], roll_first_fines[2], roll_bands[2], roll_fines[2],
               roll_bands[3], roll_fines[3]);
      expect_no_faster("roll-up", roll_first_bands[2], roll_first_fines[2], 8, 239, 9, 56);
    end

    // ROLL-OVER TABLE
    // Roll up across boundary 8 (fine 56 in band 9 with the entry at 184), then walk fine up by
    // 10 LSB as a loop would if the band step were 174, and end the lock window. The entry drops
    // to 174, and the sums above boundary 8 follow once swept.
    ki = 10'd128;
    open_and_preset(4'd8, 8'd239);
    cycle(1'b1);
    cycle(1'b1);
    while (!(band == 4'd9)) cycle(1'b1);
    // fine now carries the roll; walk to fine + 10
    begin
      int start;
      start = dut.state[17:8];
      while (dut.state[17:8] < start + 10) cycle(1'b1);
      cycle(1'b0);
      cycle(1'b1);
      settled = 1'b1;
      cycle(1'b0);
      settled = 1'b0;
      if (dut.table_up[8] != 8'd174) begin
        $display("FAIL up entry 8 after a roll-up and +10: %0d, expected 174", dut.table_up[8]);
        errors++;
      end else $display("up entry 8 after a roll-up and a walk of +10 LSB: 174");
      // the down entry of boundary 8 is seeded 13 below, and every other down entry follows it
      if (dut.table_up[7] != 8'd184 || dut.table_up[9] != 8'd184 || dut.table_down[8] != 8'd161
          || dut.table_down[7] != 8'd161 || dut.table_down[14] != 8'd161) begin
        $display("FAIL up entries 7 and 9 %0d %0d (expected 184), down entries 8, 7 and 14 %0d %0d %0d (expected 161)",
                 dut.table_up[7], dut.table_up[9], dut.table_down[8], dut.table_down[7], dut.table_down[14]);
        errors++;
      end else $display("down entries after the up entry 8 learned 174: 161 at boundary 8 and elsewhere");
      if (bases_ready) begin
        $display("FAIL the sums read as ready right after a change of the tables");
        errors++;
      end
      for (int i = 0; i < 17 && !bases_ready; i++) cycle(1'b0);
      if (!bases_ready || dut.base_up[8] != 12'(8 * 184) || dut.base_up[9] != 12'(8 * 184 + 174)
          || dut.base_up[15] != 12'(14 * 184 + 174) || dut.base_down[9] != 12'(9 * 161)) begin
        $display("FAIL sums after the sweep: ready %0d, up 8, 9 and 15 %0d %0d %0d, down 9 %0d", bases_ready,
                 dut.base_up[8], dut.base_up[9], dut.base_up[15], dut.base_down[9]);
        errors++;
      end else $display("sums after the sweep: up 1472 1646 2750, down 1449");
    end

    // A second settled pulse without a new roll changes nothing.
    settled = 1'b1;
    cycle(1'b0);
    settled = 1'b0;
    if (dut.table_up[8] != 8'd174) begin
      $display("FAIL up entry 8 moved without a roll: %0d", dut.table_up[8]);
      errors++;
    end

    // Roll down across boundary 8 on the seeded down entry 161, and walk fine up by 40 (to 216, short
    // of a roll up): the correction is bounded to 32, the up entry keeps its own 174, and the down
    // entries seeded from elsewhere follow.
    open_and_preset(4'd9, 8'd16);
    ki = 10'd255;
    while (!(band == 4'd8)) cycle(1'b0);
    begin
      int start;
      start = dut.state[17:8];
      if (start != 15 + 161) begin
        $display("FAIL roll-down with down entry 161 landed at fine %0d, expected %0d", start, 15 + 161);
        errors++;
      end
      while (dut.state[17:8] < start + 40) cycle(1'b1);
      settled = 1'b1;
      cycle(1'b0);
      settled = 1'b0;
      if (dut.table_down[8] != 8'd193 || dut.table_up[8] != 8'd174 || dut.table_down[3] != 8'd193
          || dut.table_up[3] != 8'd184) begin
        $display("FAIL after a roll-down and +40: down entries 8 and 3 %0d %0d (expected 193), up entries 8 and 3 %0d %0d (expected 174, 184)",
                 dut.table_down[8], dut.table_down[3], dut.table_up[8], dut.table_up[3]);
        errors++;
      end else $display("down entry 8 after a roll-down and a walk of +40 LSB: 193 (bounded)");
    end

    // An N step between the roll and the end of the window cancels the correction.
    open_and_preset(4'd9, 8'd16);
    while (!(band == 4'd8)) cycle(1'b0);
    step = 1'b1;
    cycle(1'b0);
    step = 1'b0;
    for (int i = 0; i < 20; i++) cycle(1'b0);
    settled = 1'b1;
    cycle(1'b0);
    settled = 1'b0;
    if (dut.table_down[8] != 8'd193) begin
      $display("FAIL down entry 8 learned across an N step: %0d", dut.table_down[8]);
      errors++;
    end

    // A SHIFT write reloads every entry.
    shift = 8'd150;
    cycle(1'b0);
    for (int b = 0; b < 15; b++)
      if (dut.table_up[b] != 8'd150 || dut.table_down[b] != 8'd150) begin
        $display("FAIL entries %0d are %0d and %0d after SHIFT 150", b, dut.table_up[b], dut.table_down[b]);
        errors++;
      end

    // DITHER KNOWN ANSWER
    // ki 64 (1/4 LSB). From fine 100 three ref-led decisions give 100.25, 100.5 and 100.75, then
    // the decisions alternate and the state runs 101.0, 100.75, 101.0 ... The dither adds the
    // fraction that goes out with fine, so fine 101 (fraction 0) never carries a dither bit and
    // fine 100 (fraction 192) carries one three times in four.
    ki = 10'd64;
    shift = 8'd184;
    open_and_preset(4'd8, 8'd100);
    expected_fine = '{100, 100, 100, 101, 100, 101, 100, 101, 100, 101, 100, 101, 100, 101, 100,
                      101, 100, 101, 100};
    expected_dith = '{0, 0, 1, 0, 1, 0, 1, 0, 0, 0, 1, 0, 1, 0, 1, 0, 0, 0, 1};
    for (int i = 0; i < 19; i++) begin
      cycle(i < 3 ? 1'b1 : (i % 2 == 1));
      $display("dither cycle %0d: fine %0d dith %0d", i, fine, dith);
      if (fine != 8'(expected_fine[i]) || dith != 1'(expected_dith[i])) begin
        $display("FAIL dither cycle %0d: fine %0d dith %0d, expected fine %0d dith %0d", i, fine,
                 dith, expected_fine[i], expected_dith[i]);
        errors++;
      end
    end

    // FEED-FORWARD
    // +500 LSB from band 8 fine 100 needs two rolls, one a cycle: 600 - 184 = 416 in band 9, then
    // 232 in band 10. Each roll up leaves whole on the rising edge, and no word is faster than the end.
    ki = 10'd0;
    open_and_preset(4'd8, 8'd100);
    feed_forward = 20'sd128000;
    step = 1'b1;
    cycle(1'b1);
    step = 1'b0;
    expect_first("feed-forward cycle 0", 9, 255);
    expect_word("feed-forward cycle 0", 9, 255);
    cycle(1'b1);
    expect_first("feed-forward cycle 1", 10, 232);
    expect_word("feed-forward cycle 1", 10, 232);
    cycle(1'b1);
    expect_first("feed-forward cycle 2", 10, 232);
    expect_word("feed-forward cycle 2", 10, 232);

    // GAIN OFFSET
    // -124/256 LSB from fine 100.0 with ki 0 leaves 99 + 132/256, then +124 twice gives 100 + 124/256.
    open_and_preset(4'd8, 8'd100);
    gain_offset = -10'sd124;
    cycle(1'b1);
    gain_offset = 10'sd0;
    expect_word("gain offset -124", 8, 99);
    expect_state("after an offset of -124", 25476);
    gain_offset = 10'sd124;
    cycle(1'b1);
    cycle(1'b1);
    gain_offset = 10'sd0;
    expect_word("gain offset +124 twice", 8, 100);
    expect_state("after two offsets of +124", 25724);

    // ACQUISITION STEP
    // kd 4 with ki 0 puts fine 4 LSBs above the integrator after a ref-led decision and 4 below after an fb-led
    // one, and the integrator keeps its code.
    ki = 10'd0;
    kd = 6'd4;
    open_and_preset(4'd8, 8'd100);
    cycle(1'b1);
    expect_word("kd 4, ref led", 8, 104);
    cycle(1'b0);
    expect_word("kd 4, fb led", 8, 96);
    expect_state("with kd 4 and ki 0", 25600);

    // Half of kd narrows the roll window: at kd 32 the integrator rolls up from fine 224.
    kd = 6'd32;
    open_and_preset(4'd8, 8'd223);
    cycle(1'b0);
    expect_word("kd 32 at fine 223, fb led", 8, 191);
    open_and_preset(4'd8, 8'd224);
    cycle(1'b1);
    expect_word("kd 32 at fine 224, ref led", 9, 224 - 184 + 32);
    kd = 6'd0;

    if (errors == 0) $display("PASS");
    else $display("FAIL %0d errors", errors);
    $finish;
  end

endmodule
