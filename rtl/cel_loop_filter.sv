// Integrator of the PI loop filter with slip steps, sequenced band roll-over and fine dither.
module cel_loop_filter
  import cel_common_pkg::*;
#(
  parameter logic [3:0] RESET_BAND  = BAND_RESET,
  parameter logic [7:0] RESET_FINE  = FINE_RESET,
  parameter logic [7:0] RESET_SHIFT = SHIFT_RESET
) (
  input  logic               clk,
  input  logic               rst_n,

  input  logic               closed,
  input  logic               frozen,          // integral steps held
  input  logic [3:0]         preset_band,
  input  logic [7:0]         preset_fine,
  input  logic [9:0]         ki,              // 1/256 fine LSB a cycle
  input  logic [7:0]         kf,              // fine LSBs a slip
  input  logic [7:0]         shift,           // starting fine LSBs a band step
  input  logic               reload,          // a SHIFT write, loads shift into every step
  input  logic [5:0]         kd,              // fine LSBs of proportional step in the word, 0 after acquisition

  input  logic               pbb,             // synchronised, 1 when ref led
  input  logic [2:0]         slips_ref,       // ref-faster slips this cycle
  input  logic               slip_fb,         // fb-faster slip
  input  logic               release_clamp,
  input  logic               step,            // ramp step, adds feed_forward
  input  logic signed [19:0] feed_forward,    // 1/256 fine LSB
  input  logic signed [9:0]  gain_offset,     // 1/256 fine LSB, at a change of kp
  input  logic               settled,         // a full lock window since the last roll
  input  logic [3:0]          query_band,      // band of a stored word, for the ramp filter

  output logic [3:0]         band,            // binary, as applied to the DCO
  output logic [3:0]         band_gray,
  output logic [7:0]         fine,
  output logic               dith,
  output logic [3:0]         band_now,        // integrator band and state, for the ramp filter
  output logic signed [17:0] state_now,
  output logic [11:0]        base_up_now,     // roll-over sums below band_now and query_band, fine LSBs
  output logic [11:0]        base_down_now,
  output logic [11:0]        base_up_query,
  output logic [11:0]        base_down_query,
  output logic               bases_ready,     // every sum matches the tables
  output logic               rolled,          // the integrator changed band this cycle
  output logic               rolled_blind,    // a roll on a step still at its SHIFT load
  output logic               pinned_top,      // integrator in the top 4 LSBs of band 15
  output logic               pinned_bottom    // integrator in the bottom 4 LSBs of band 0
);

  localparam logic signed [21:0] ROLL_UP_FROM    = 22'sd61440;    // fine 240
  localparam logic signed [21:0] ROLL_DOWN_BELOW = 22'sd4096;     // fine 16
  localparam logic signed [21:0] FINE_TOP        = 22'sd65535;
  localparam logic signed [17:0] PINNED_ABOVE    = 18'sd64512;    // fine 252
  localparam logic signed [17:0] PINNED_BELOW    = 18'sd1024;     // fine 4
  localparam logic signed [21:0] STATE_MAX       = 22'sd131071;
  localparam logic signed [21:0] STATE_MIN       = -22'sd131072;
  localparam logic signed [9:0]  LEARN_LIMIT     = 10'sd32;
  localparam logic [7:0]         SHIFT_MIN       = 8'd32;
  localparam logic [7:0]         SHIFT_MAX       = 8'd224;
  localparam logic signed [9:0]  ROLL_GAP        = 10'sd13;      // up step less down step, every band and corner

  // Integrator state in 1/256 fine LSB. It may leave the fine range for a few cycles after a large
  // step, because only one band is rolled a cycle.
  logic [3:0]         band_state;
  logic signed [17:0] state;
  logic [7:0]         dither_sum;
  logic               clamped;

  // roll-over tables, entry b is the step between band b and band b + 1
  // A roll up lands near the middle of fine and a roll down near its bottom, where the fine LSB differs, so the
  // two directions need steps about 12 LSBs apart and each keeps its own.
  logic [7:0]         table_up [15];
  logic [7:0]         table_down [15];
  logic [14:0]        learned_up;         // entry learned from its own direction since the last reload
  logic [14:0]        learned_down;
  logic [14:0]        own_down;           // down entry learned or seeded at its own boundary
  logic [14:0]        informed_up;        // entry written since the last reload
  logic [14:0]        informed_down;
  logic [7:0]         shift_loaded;

  logic               learning;
  logic [3:0]         learn_boundary;
  logic               learn_up;
  logic signed [9:0]  learn_start;
  logic               step_open;          // a ramp step the loop has not settled since
  logic               rolled_previous;
  logic               rolled_up_previous;

  // sums of the tables below each band, entry 0 is always 0
  logic [11:0]        base_up [16];
  logic [11:0]        base_down [16];
  logic               tables_changed;
  logic               bases_stale;
  logic               sweeping;
  logic [3:0]         sweep_index;
  logic [11:0]        sweep_up;
  logic [11:0]        sweep_down;

  logic signed [21:0] slip_moves [16];
  logic signed [21:0] move;
  logic signed [21:0] step_term;
  logic signed [21:0] table_up_step;
  logic signed [21:0] table_down_step;
  (* keep *) logic signed [21:0] partial;
  (* keep *) logic signed [21:0] partial_up;
  (* keep *) logic signed [21:0] partial_down;
  (* keep *) logic signed [21:0] partial_up_test;
  (* keep *) logic signed [21:0] partial_down_test;
  logic signed [21:0] sum;
  logic signed [21:0] sum_up;
  logic signed [21:0] sum_down;
  logic signed [21:0] up_test;
  logic signed [21:0] down_test;
  logic signed [21:0] rolled_sum;
  logic signed [21:0] limited;
  logic signed [18:0] proportional;
  logic signed [18:0] swing;
  logic signed [18:0] room;
  logic signed [21:0] reach;
  logic signed [18:0] word;
  logic [3:0]         band_next;
  logic signed [17:0] state_next;
  logic [7:0]         fine_word;
  logic [7:0]         fraction_word;
  logic [8:0]         dither_next;
  logic [7:0]         fine_first;
  logic               dith_first;
  logic [7:0]         fine_final;         // the whole word after the falling edge
  logic               dith_final;
  logic [3:0]         band_rise;
  logic [3:0]         gray_rise;
  logic [7:0]         fine_rise;
  logic               dith_rise;
  logic [7:0]         fine_fall;
  logic               dith_fall;
  logic               roll_up;
  logic               roll_down;

  logic signed [9:0]  learn_distance;
  logic signed [9:0]  learn_correction;
  logic signed [9:0]  learn_entry;
  logic [7:0]         learn_value;
  logic signed [9:0]  seed_entry;
  logic [7:0]         seed_value;
  logic [7:0]         down_value;

  // STEP
  // Every slip count's step is formed from kf alone, so the late slip flags only select one. Entry
  // {slips_ref, slip_fb} moves by kf times the ref-faster count less the fb-faster slip.
  always_comb begin
    for (int i = 0; i < 16; i++)
      slip_moves[i] = 22'($signed({1'b0, kf}) * (i >> 1) * 256 - ((i & 1) != 0 ? $signed({1'b0, kf}) * 256 : 0));
  end

  // While clamped after a ref-faster slip, upward integral steps are dropped.
  always_comb begin
    if (slips_ref != 3'd0 || slip_fb) move = slip_moves[{slips_ref, slip_fb}];
    else if (frozen) move = 22'sd0;
    else if (!pbb) move = -$signed({12'd0, ki});
    else if (clamped) move = 22'sd0;
    else move = $signed({12'd0, ki});
  end

  // BAND ROLL-OVER
  // Half the proportional step of acquisition narrows the window, so the word does not stick at an end of fine.
  // The whole step would leave less than the shift between the two thresholds and roll back and forth.
  // The sum, both rolled sums and both threshold tests are formed side by side, so the roll only selects
  // among them at the end of the cycle.
  assign reach = $signed({9'd0, kd, 7'd0});
  assign step_term = step ? 22'(feed_forward) : 22'sd0;
  assign table_up_step = band_state == 4'd15 ? 22'sd0 : $signed({6'd0, table_up[band_state], 8'd0});
  assign table_down_step = band_state == 4'd0 ? 22'sd0 : $signed({6'd0, table_down[band_state - 4'd1], 8'd0});

  // The step arrives late, after the reference monitor, so every other term is summed first and each
  // result takes the step in one last adder.
  assign partial           = 22'(state) + step_term + 22'(gain_offset);
  assign partial_up        = 22'(state) + step_term + 22'(gain_offset) - table_up_step;
  assign partial_down      = 22'(state) + step_term + 22'(gain_offset) + table_down_step;
  assign partial_up_test   = 22'(state) + step_term + 22'(gain_offset) + reach - ROLL_UP_FROM;
  assign partial_down_test = 22'(state) + step_term + 22'(gain_offset) - reach - ROLL_DOWN_BELOW;

  assign sum       = partial + move;
  assign sum_up    = partial_up + move;
  assign sum_down  = partial_down + move;
  assign up_test   = partial_up_test + move;
  assign down_test = partial_down_test + move;

  assign roll_up = up_test >= 22'sd0 && band_state != 4'd15;
  assign roll_down = down_test < 22'sd0 && band_state != 4'd0;

  always_comb begin
    band_next = band_state;
    rolled_sum = sum;
    if (roll_up) begin
      band_next = band_state + 4'd1;
      rolled_sum = sum_up;
    end else if (roll_down) begin
      band_next = band_state - 4'd1;
      rolled_sum = sum_down;
    end
  end

  always_comb begin
    limited = rolled_sum;
    if (band_next == 4'd15 && limited > FINE_TOP) limited = FINE_TOP;
    else if (limited > STATE_MAX) limited = STATE_MAX;
    if (band_next == 4'd0 && limited < 22'sd0) limited = 22'sd0;
    else if (limited < STATE_MIN) limited = STATE_MIN;
  end

  assign state_next = limited[17:0];

  // OUTPUT WORD
  // During acquisition the word also carries a proportional step of kd LSBs, which the integrator never sees.
  // At the end of band 15 or band 0 the step is cut to the room left to that end, both ways, because a step
  // clipped one way only biases the word and the gear never settles (a target within 7 LSBs of the top never
  // locked). The room is read from the registered state, a cycle and one integral step old, which keeps its
  // subtraction out of the integrator's cycle.
  assign room = band_state == 4'd15 ? 19'(FINE_TOP) - 19'(state)
              : band_state == 4'd0  ? 19'(state)
              :                       19'sd65535;
  assign swing = $signed({5'd0, kd, 8'd0}) > room ? room : $signed({5'd0, kd, 8'd0});
  assign proportional = kd == 6'd0 ? 19'sd0
                      : pbb        ? swing
                      :             -swing;
  assign word = 19'(state_next) + proportional;

  always_comb begin
    if (word < 19'sd0) {fine_word, fraction_word} = 16'h0000;
    else if (word > 19'sd65535) {fine_word, fraction_word} = 16'hFF00;
    else {fine_word, fraction_word} = word[15:0];
  end

  // The dither carries the fraction of the word that goes out with it.
  assign dither_next = {1'b0, dither_sum} + {1'b0, fraction_word};

  // SEQUENCED WORD
  // A roll down reaches the DCO in two halves, because the bank settles about ten times slower than the
  // fine drivers: the band leaves on the rising edge of fb and fine follows on the falling edge, two DCO
  // periods later, so the slowing half always leads. A roll up leaves whole on the rising edge. Its speeding
  // half is the bank itself, which only starts to remove capacitance after its own delay and settles with
  // tau near 0.4 ns, so fine still leads it at the ring. Holding the band for the falling edge as well cost
  // the high time of fb on a word one band step slow.
  always_comb begin
    fine_first = fine_word;
    dith_first = dither_next[8];
    if (band_next < band_state) begin
      fine_first = fine_final;
      dith_first = 1'b0;
    end
  end

  // Each fine and dither bit is the XOR of a rising-edge and a falling-edge flop, and only one of the two
  // changes at an edge, so the bit is free of glitches. The rising-edge flop carries the first word and the
  // falling-edge flop then turns it into the final word. The band only ever leaves on the rising edge, so it
  // comes straight from its rising-edge flops.
  assign band = band_rise;
  assign band_gray = gray_rise;
  assign fine = fine_rise ^ fine_fall;
  assign dith = dith_rise ^ dith_fall;

  // INTEGRATOR
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band_state <= RESET_BAND;
      state <= $signed({2'b00, RESET_FINE, 8'd0});
      fine_final <= RESET_FINE;
      dith_final <= 1'b0;
      band_rise <= RESET_BAND;
      gray_rise <= RESET_BAND ^ (RESET_BAND >> 1);
      fine_rise <= RESET_FINE;
      dith_rise <= 1'b0;
      dither_sum <= 8'd0;
      clamped <= 1'b0;
    end else if (!closed) begin
      band_state <= preset_band;
      state <= $signed({2'b00, preset_fine, 8'd0});
      fine_final <= preset_fine;
      dith_final <= 1'b0;
      band_rise <= preset_band;
      gray_rise <= preset_band ^ (preset_band >> 1);
      fine_rise <= preset_fine ^ fine_fall;
      dith_rise <= dith_fall;
      dither_sum <= 8'd0;
      clamped <= 1'b0;
    end else begin
      band_state <= band_next;
      state <= state_next;
      fine_final <= fine_word;
      {dith_final, dither_sum} <= dither_next;
      band_rise <= band_next;
      gray_rise <= band_next ^ (band_next >> 1);
      fine_rise <= fine_first ^ fine_fall;
      dith_rise <= dith_first ^ dith_fall;

      // CLAMP
      // Released at the first fb-led decision and at a change of n, because a clamp held longer would stop the loop from following drift and force another slip.
      if (release_clamp) clamped <= 1'b0;
      else if (slips_ref != 3'd0 && !slip_fb) clamped <= 1'b1;
      else if (!pbb && !frozen) clamped <= 1'b0;
    end
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fine_fall <= 8'd0;
      dith_fall <= 1'b0;
    end else begin
      fine_fall <= fine_final ^ fine_rise;
      dith_fall <= dith_final ^ dith_rise;
    end
  end

  assign rolled = closed && band_next != band_state;
  assign rolled_blind = rolled && (roll_up ? !informed_up[band_state] : !informed_down[band_state - 4'd1]);

  // END OF RANGE
  assign pinned_top = band_state == 4'd15 && state >= PINNED_ABOVE;
  assign pinned_bottom = band_state == 4'd0 && state < PINNED_BELOW;

  // ROLL-OVER TABLE
  // After a roll the loop walks fine to where the new band settles. The distance it walked,
  // read at the end of the next full lock window, is the error of that boundary's entry.
  // A roll between a ramp step and the loop's next full lock window is not learned, because the
  // integrator is still closing the step and the walk would hold the rest of it. The distance is counted
  // from the registered state after the roll.
  assign learn_distance = state[17:8] - learn_start;
  assign learn_correction = learn_distance > LEARN_LIMIT  ? LEARN_LIMIT
                          : learn_distance < -LEARN_LIMIT ? -LEARN_LIMIT
                          : learn_distance;
  assign learn_entry = learn_up ? $signed({2'b00, table_up[learn_boundary]}) - learn_correction
                                : $signed({2'b00, table_down[learn_boundary]}) + learn_correction;
  assign learn_value = learn_entry > $signed({2'b00, SHIFT_MAX}) ? SHIFT_MAX
                     : learn_entry < $signed({2'b00, SHIFT_MIN}) ? SHIFT_MIN
                     : learn_entry[7:0];

  // A step learned one way also seeds the other way of the same boundary until that one is learned itself,
  // because the two differ by a near constant ROLL_GAP while SHIFT can be 25 LSBs off at a corner.
  assign seed_entry = learn_up ? $signed({2'b00, learn_value}) - ROLL_GAP : $signed({2'b00, learn_value}) + ROLL_GAP;
  assign seed_value = seed_entry > $signed({2'b00, SHIFT_MAX}) ? SHIFT_MAX
                    : seed_entry < $signed({2'b00, SHIFT_MIN}) ? SHIFT_MIN
                    : seed_entry[7:0];

  // Down entries that nothing at their own boundary has set take the latest down step learned or seeded
  // anywhere, so a corner whose steps all sit far from SHIFT pays for that only once.
  assign down_value = learn_up ? seed_value : learn_value;

  assign tables_changed = shift != shift_loaded || reload || (closed && !step && learning && settled);

  // A roll is taken into the table a cycle later, from the registered state it landed on.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rolled_previous <= 1'b0;
      rolled_up_previous <= 1'b0;
    end else begin
      rolled_previous <= rolled;
      rolled_up_previous <= roll_up;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) step_open <= 1'b0;
    else if (!closed) step_open <= 1'b0;
    else if (step) step_open <= 1'b1;
    else if (settled) step_open <= 1'b0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int b = 0; b < 15; b++) begin
        table_up[b] <= RESET_SHIFT;
        table_down[b] <= RESET_SHIFT;
      end
      shift_loaded <= RESET_SHIFT;
      learned_up <= 15'd0;
      learned_down <= 15'd0;
      own_down <= 15'd0;
      informed_up <= 15'd0;
      informed_down <= 15'd0;
      learning <= 1'b0;
      learn_boundary <= 4'd0;
      learn_up <= 1'b0;
      learn_start <= 10'sd0;
    end else if (shift != shift_loaded || reload) begin
      for (int b = 0; b < 15; b++) begin
        table_up[b] <= shift;
        table_down[b] <= shift;
      end
      shift_loaded <= shift;
      learned_up <= 15'd0;
      learned_down <= 15'd0;
      own_down <= 15'd0;
      informed_up <= 15'd0;
      informed_down <= 15'd0;
      learning <= 1'b0;
    end else if (!closed || step) begin
      learning <= 1'b0;
    end else if (rolled_previous && step_open && !settled) begin
      learning <= 1'b0;
    end else if (rolled_previous) begin
      learning <= 1'b1;
      learn_boundary <= rolled_up_previous ? band_state - 4'd1 : band_state;
      learn_up <= rolled_up_previous;
      learn_start <= state[17:8];
    end else if (learning && settled) begin
      learning <= 1'b0;
      for (int b = 0; b < 15; b++)
        if (!own_down[b]) table_down[b] <= down_value;
      informed_down <= 15'h7FFF;
      informed_up[learn_boundary] <= 1'b1;
      if (learn_up) begin
        table_up[learn_boundary] <= learn_value;
        learned_up[learn_boundary] <= 1'b1;
        if (!learned_down[learn_boundary]) begin
          table_down[learn_boundary] <= seed_value;
          own_down[learn_boundary] <= 1'b1;
        end
      end else begin
        table_down[learn_boundary] <= learn_value;
        learned_down[learn_boundary] <= 1'b1;
        own_down[learn_boundary] <= 1'b1;
        if (!learned_up[learn_boundary]) table_up[learn_boundary] <= seed_value;
      end
    end
  end

  // ROLL-OVER SUMS
  // The feed-forward of a ramp step crosses the boundaries between the present band and a stored word's band,
  // so it needs the table summed below each band. The sums are swept again, one entry a cycle, after every
  // change of the tables, and the ramp filter holds its steps until they are in.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int b = 0; b < 16; b++) begin
        base_up[b] <= 12'(b * RESET_SHIFT);
        base_down[b] <= 12'(b * RESET_SHIFT);
      end
      bases_stale <= 1'b0;
      sweeping <= 1'b0;
      sweep_index <= 4'd0;
      sweep_up <= 12'd0;
      sweep_down <= 12'd0;
    end else begin
      if (tables_changed) bases_stale <= 1'b1;
      else if (!sweeping) bases_stale <= 1'b0;

      if (!sweeping && bases_stale && !tables_changed) begin
        sweeping <= 1'b1;
        sweep_index <= 4'd0;
        sweep_up <= 12'd0;
        sweep_down <= 12'd0;
      end else if (sweeping) begin
        base_up[sweep_index + 4'd1] <= sweep_up + 12'(table_up[sweep_index]);
        base_down[sweep_index + 4'd1] <= sweep_down + 12'(table_down[sweep_index]);
        sweep_up <= sweep_up + 12'(table_up[sweep_index]);
        sweep_down <= sweep_down + 12'(table_down[sweep_index]);
        sweep_index <= sweep_index + 4'd1;
        if (sweep_index == 4'd14) sweeping <= 1'b0;
      end
    end
  end

  assign bases_ready = !bases_stale && !sweeping && !tables_changed;

  // RAMP FILTER VIEW
  assign band_now = band_state;
  assign state_now = state;
  assign base_up_now = base_up[band_state];
  assign base_down_now = base_down[band_state];
  assign base_up_query = base_up[query_band];
  assign base_down_query = base_down[query_band];

endmodule
