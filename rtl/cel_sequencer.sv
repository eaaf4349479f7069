// Start-up sequencer with the counter-based band search, loop closing and the output gate.
module cel_sequencer (
  input  logic       clk,
  input  logic       rst_n,

  input  logic       enable,
  input  logic       manual,
  input  logic       gate_mode,
  input  logic       restart,        // target changed
  input  logic       out_of_reach,   // closed loop pinned at the end of an end band
  input  logic [3:0] pinned_band,
  input  logic [1:0] kp_setting,
  input  logic       locked,
  input  logic       frozen,
  input  logic [5:0] ref_count,

  output logic       closed,
  output logic [3:0] search_band,    // binary
  output logic [7:0] search_fine,
  output logic [1:0] kp,
  output logic       gate_en,
  output logic       cal_done,
  output logic       cal_fail
);

  typedef enum logic [3:0] {
    PRIME,      // ref_count synchroniser filling after reset
    BIAS,
    IDLE,
    SETTLE,
    COUNT,
    CHOOSE,
    LOAD,       // final band reaches the loop filter
    CLOSED,
    DRAIN,      // gate closed, loop still closed
    ABORT,      // gate closed, loop still closed, then FAIL
    FAIL
  } phase_t;

  localparam logic [5:0] BIAS_EDGES   = 6'd25;
  localparam logic [7:0] PRIME_CYCLES = 8'd3;
  localparam logic [7:0] TIMER_LIMIT  = 8'd255;

  // The gate leads the loop opening by two fb cycles, at least 8 output cycles, which covers the two-flop
  // synchroniser of cel_outdiv with whole output cycles to spare.
  localparam logic [7:0] DRAIN_CYCLES = 8'd2;

  // SEARCH WINDOWS
  // The band reaches the DCO one fb cycle after search_band and the bank settles within about 2 ns, so a window that
  // starts four fb cycles after the band change counts no cycle of the old band even at the fastest fb (1.17 ns).
  localparam logic [7:0] SETTLE_CYCLES = 8'd4;
  localparam logic [6:0] COUNT_EDGES   = 7'd32;
  localparam logic [6:0] LAST_EDGES    = 7'd64;   // last step, one count good to 1.6 %
  localparam logic [7:0] MOVE_EDGES    = 8'd3;    // 3 edges in 64, about half a band step

  // FINE ESTIMATE
  localparam logic [7:0]         MID_FINE  = 8'd128;
  localparam logic signed [14:0] STEP_FINE = 15'sd164;   // a band step in fine LSBs at tt
  localparam logic signed [14:0] LOW_FINE  = 15'sd48;
  localparam logic signed [14:0] HIGH_FINE = 15'sd208;

  phase_t      phase;
  phase_t      phase_next;
  logic [5:0]  mark;
  logic [5:0]  elapsed;
  logic [7:0]  timer;
  logic        timed_out;
  logic        waiting;
  logic        starting;
  logic        bias_done;
  logic        gate_held;
  logic        gate_held_next;
  logic        gate_next;
  logic        gate_opened;        // locked since the start
  logic        gate_opened_next;
  logic [1:0]  gate_quiet;         // fb cycles with gate_en low, saturating
  logic        gate_ready;
  logic        searching;
  logic        acquiring;          // closed after a search, no lock since the start
  logic        restarting;
  logic        closed_next;

  logic [1:0]  bit_index;
  logic        last_step;
  logic        extra_step;
  logic        need_extra;
  logic [3:0]  band_next;
  logic        too_fast;
  logic        have_slow;
  logic        have_fast;
  logic [5:0]  ref_last;
  logic [5:0]  ref_step;
  logic [6:0]  window_edges;       // ref edges of the count window up to the last fb edge
  logic [6:0]  window;
  logic [6:0]  window_length;
  logic [7:0]  excess;
  logic        last_fast;          // the last count was too fast
  logic        last_far;
  logic signed [14:0] last_error;  // edges of the last count, positive when too fast
  logic signed [14:0] fine_guess;
  logic [7:0]  final_fine;
  logic [7:0]  slow_cycles;
  logic [6:0]  slow_edges;
  logic [7:0]  fast_cycles;
  logic [6:0]  fast_edges;
  logic [7:0]  fast_excess;
  logic [7:0]  slow_deficit;
  logic        beyond_top;
  logic        beyond_bottom;
  logic        search_failed;
  logic [3:0]  final_band;

  assign elapsed = ref_count - mark;
  assign timed_out = timer == TIMER_LIMIT;

  // MEASUREMENT
  // timer holds the fb cycles since the mark, so at the end of COUNT it is the fb count of the window. The last
  // window is longer than the 6-bit ref count, so the window's edges are summed from its steps.
  assign ref_step = ref_count - ref_last;
  assign window = window_edges + {1'b0, ref_step};
  assign window_length = last_step ? LAST_EDGES : COUNT_EDGES;
  assign too_fast = timer > {1'b0, window};
  assign excess = timer - {1'b0, window};

  // SEARCH STEP
  assign last_step = bit_index == 2'd0;
  assign need_extra = last_step && !extra_step && !have_slow && too_fast && excess >= MOVE_EDGES;

  always_comb begin
    band_next = search_band;
    if (too_fast) band_next[bit_index] = 1'b0;
    if (!last_step) band_next[bit_index - 2'd1] = 1'b1;
  end

  // FINAL BAND
  // From mid-code the fine code reaches 13.5 % up and 12.0 % down with the largest LSB (0.1 % of f). A count is good
  // to one edge, so an end band fails only when its count, read one edge in its favour, is still below 7/8 of the
  // edges (band 15) or above 8/7 of them (band 0).
  assign beyond_top = {slow_cycles, 3'b000} < 11'(({4'd0, slow_edges} - 11'd1) * 11'd7);
  assign beyond_bottom = 11'({3'd0, fast_cycles} * 11'd7) > 11'(({4'd0, fast_edges} + 11'd1) * 11'd8);

  // The search ends on the highest band that is not too fast, and the band above it was measured too. Those two
  // counts come from different steps and each is good to one edge in 32 (3.1 %), so comparing them can keep the
  // farther band. Only the last band's long count decides: that band is kept unless it is off by half a band step
  // or more, and then its neighbour in the pair is the nearer.
  assign fast_excess = fast_cycles - {1'b0, fast_edges};
  assign slow_deficit = {1'b0, slow_edges} - slow_cycles;
  assign last_far = (last_fast ? fast_excess : slow_deficit) >= MOVE_EDGES;

  always_comb begin
    search_failed = 1'b0;
    final_band = search_band;
    if (!have_fast) begin
      final_band = 4'd15;
      search_failed = beyond_top;
    end else if (!have_slow && extra_step) begin
      final_band = 4'd0;
      search_failed = beyond_bottom;
    end else if (last_fast != last_far) begin
      final_band = search_band + 4'd1;
    end
  end

  // The loop starts on the fine code that the last count points to, so the capture stage need not walk the
  // integrator across most of half a band step. One edge in 64 is 32 LSBs of the 0.049 % fitted at tt. A move to
  // the neighbour adds a band step at tt, and the clamp keeps 16 LSBs inside the capture stage's roll window.
  assign last_error = last_fast ? $signed({7'd0, fast_excess}) : -$signed({7'd0, slow_deficit});

  always_comb begin
    fine_guess = $signed({7'd0, MID_FINE}) - (last_error <<< 5);
    if (have_fast && !last_fast && last_far) fine_guess = fine_guess - STEP_FINE;
    if (have_slow && last_fast && last_far) fine_guess = fine_guess + STEP_FINE;
  end

  assign final_fine = fine_guess < LOW_FINE ? 8'(LOW_FINE) : fine_guess > HIGH_FINE ? 8'(HIGH_FINE) : 8'(fine_guess);

  // A start with gate_mode 1 waits until gate_en has been low for DRAIN_CYCLES, so an open gate stops on whole
  // output cycles before the preset codes move.
  assign gate_ready = !gate_mode || gate_quiet == 2'(DRAIN_CYCLES);

  // A new target during the search starts it again from band 8, because n has already moved and a count
  // window would mix two moduli. So does a new target after the search and before the start's first lock,
  // which would otherwise be a ramp of several microseconds with no output for the slew to protect. The lock
  // seen on this edge counts, because a restart on it would open the gate onto the new search. While the
  // reference monitor holds the loop the target stays a ramp, because a search without reference fails, and
  // so it does while a gate closed by a gate_mode 1 write is still stopping, as a start would wait for it.
  assign searching = phase == SETTLE || phase == COUNT || phase == CHOOSE || phase == LOAD;
  assign acquiring = phase == CLOSED && !manual && !frozen && !locked && !gate_opened && gate_ready;
  assign restarting = (searching || acquiring) && enable && restart;

  // PHASES
  always_comb begin
    phase_next = phase;
    case (phase)
      PRIME:   if (enable && manual && gate_ready) phase_next = CLOSED;
               else if (timer == PRIME_CYCLES) phase_next = BIAS;
      BIAS:    if (enable && manual && gate_ready) phase_next = CLOSED;
               else if (elapsed >= BIAS_EDGES) phase_next = IDLE;
               else if (enable && timed_out) phase_next = FAIL;
      IDLE:    if (enable && manual && gate_ready) phase_next = CLOSED;
               else if (enable && gate_ready) phase_next = SETTLE;
      SETTLE:  if (!enable) phase_next = IDLE;
               else if (restart) phase_next = SETTLE;
               else if (timer >= SETTLE_CYCLES) phase_next = COUNT;
      COUNT:   if (!enable) phase_next = IDLE;
               else if (restart) phase_next = SETTLE;
               else if (window >= window_length && (!last_step || need_extra)) phase_next = SETTLE;
               else if (window >= window_length) phase_next = CHOOSE;
               else if (timed_out) phase_next = FAIL;
      CHOOSE:  if (!enable) phase_next = IDLE;
               else if (restart) phase_next = SETTLE;
               else if (search_failed) phase_next = FAIL;
               else phase_next = LOAD;
      LOAD:    if (!enable) phase_next = IDLE;
               else if (restart) phase_next = SETTLE;
               else phase_next = CLOSED;
      CLOSED:  if (!enable) phase_next = DRAIN;
               else if (restarting) phase_next = SETTLE;
               else if (out_of_reach) phase_next = ABORT;
      DRAIN:   if (timer == DRAIN_CYCLES && bias_done) phase_next = IDLE;
               else if (timer == DRAIN_CYCLES) phase_next = PRIME;
      ABORT:   if (timer == DRAIN_CYCLES) phase_next = FAIL;
      FAIL:    if (!enable && bias_done) phase_next = IDLE;
               else if (!enable) phase_next = PRIME;
      default: phase_next = PRIME;
    endcase
  end

  assign closed_next = phase_next == CLOSED || phase_next == DRAIN || phase_next == ABORT;

  // OUTPUT GATE
  // Once closed by a disable or a failure, the gate stays closed until the next start. With gate_mode 1 it opens
  // at the first lock after a start and then stays open through ramps and losses of lock or reference.
  assign waiting = phase == PRIME || phase == BIAS || phase == IDLE;
  assign starting = waiting && (phase_next == SETTLE || phase_next == CLOSED);

  always_comb begin
    gate_held_next = gate_held;
    if (phase_next == DRAIN || phase_next == ABORT || phase_next == FAIL) gate_held_next = 1'b1;
    else if (!enable && !waiting) gate_held_next = 1'b1;
    else if (starting) gate_held_next = 1'b0;
  end

  always_comb begin
    if (gate_held_next || starting || restarting) gate_opened_next = 1'b0;
    else gate_opened_next = gate_opened || (closed && locked);
  end

  always_comb begin
    if (gate_held_next) gate_next = 1'b0;
    else if (!gate_mode) gate_next = 1'b1;
    else gate_next = gate_opened_next;
  end

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= PRIME;
      mark <= 6'd0;
      timer <= 8'd0;
      bias_done <= 1'b0;
      gate_held <= 1'b0;
      gate_opened <= 1'b0;
      gate_quiet <= 2'(DRAIN_CYCLES);
      bit_index <= 2'd3;
      extra_step <= 1'b0;
      have_slow <= 1'b0;
      have_fast <= 1'b0;
      ref_last <= 6'd0;
      window_edges <= 7'd0;
      last_fast <= 1'b0;
      slow_cycles <= 8'd0;
      slow_edges <= 7'd0;
      fast_cycles <= 8'd0;
      fast_edges <= 7'd0;
      search_band <= 4'd8;
      search_fine <= MID_FINE;
      closed <= 1'b0;
      kp <= 2'd0;
      gate_en <= 1'b0;
      cal_done <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      phase <= phase_next;
      gate_held <= gate_held_next;
      gate_opened <= gate_opened_next;
      if (gate_en) gate_quiet <= 2'd0;
      else if (gate_quiet != 2'(DRAIN_CYCLES)) gate_quiet <= gate_quiet + 2'd1;

      // every phase starts with a fresh mark and timer
      if (phase_next != phase || restarting) begin
        mark <= ref_count;
        timer <= 8'd1;
      end else if (!timed_out) begin
        timer <= timer + 8'd1;
      end

      if (phase == BIAS && phase_next == IDLE) bias_done <= 1'b1;

      // SEARCH
      if (phase == IDLE && phase_next == SETTLE) begin
        search_band <= 4'd8;
        bit_index <= 2'd3;
        extra_step <= 1'b0;
        have_slow <= 1'b0;
        have_fast <= 1'b0;
      end

      ref_last <= ref_count;
      window_edges <= phase == COUNT && phase_next == COUNT ? window : 7'd0;

      if (phase == COUNT && !restarting && (phase_next == SETTLE || phase_next == CHOOSE)) begin
        last_fast <= too_fast;
        if (too_fast) begin
          have_fast <= 1'b1;
          fast_cycles <= timer;
          fast_edges <= window;
        end else begin
          have_slow <= 1'b1;
          slow_cycles <= timer;
          slow_edges <= window;
        end

        // A search that ends on band 1 too fast by half a band step measures band 0 as a fifth step.
        if (!last_step) begin
          search_band <= band_next;
          bit_index <= bit_index - 2'd1;
        end else if (need_extra) begin
          search_band <= 4'd0;
          extra_step <= 1'b1;
        end else if (!extra_step) begin
          search_band <= band_next;
        end
      end

      if (phase == CHOOSE && !restarting) search_band <= final_band;

      // The fine estimate is the preset only for the loop's closing, and an open loop otherwise rests at mid-code.
      if (phase == CHOOSE && phase_next == LOAD) search_fine <= final_fine;
      else if (phase_next != LOAD && phase_next != CLOSED) search_fine <= MID_FINE;

      if (restarting) begin
        search_band <= 4'd8;
        bit_index <= 2'd3;
        extra_step <= 1'b0;
        have_slow <= 1'b0;
        have_fast <= 1'b0;
      end

      // The loop opens on the end band it is pinned to, as after a failed search.
      if (phase == CLOSED && phase_next == ABORT) search_band <= pinned_band;

      // OUTPUTS
      closed <= closed_next;
      kp <= closed_next && !frozen ? kp_setting : 2'd0;
      gate_en <= gate_next;
      cal_done <= phase_next == CLOSED;
      cal_fail <= phase_next == FAIL;
    end
  end

endmodule
