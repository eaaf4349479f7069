// Ramp filter that steps N toward the target at the slew and predicts each step's code change.
module cel_ramp_filter
  import cel_common_pkg::*;
(
  input  logic               clk,
  input  logic               rst_n,

  input  logic               run,
  input  logic               frozen,
  input  logic [4:0]         target_n,
  input  logic [15:0]        slew,          // fb cycles a step
  input  logic               locked,
  input  logic               settled,       // a full lock window since the last roll or step
  input  logic [3:0]         band,          // integrator band and state, 1/256 fine LSB
  input  logic signed [17:0] state,
  input  logic [11:0]        base_up_now,   // roll-over sums below band and query_band, fine LSBs
  input  logic [11:0]        base_down_now,
  input  logic [11:0]        base_up_query,
  input  logic [11:0]        base_down_query,
  input  logic               bases_ready,

  output logic [3:0]         query_band,
  output logic [4:0]         n,
  output logic               step,
  output logic signed [19:0] feed_forward   // 1/256 fine LSB
);

  localparam int         ENTRIES = N_MAX - N_MIN + 1;
  localparam logic [3:0] QUIET_CYCLES = 4'(LOCK_WINDOW_MIN);

  logic [15:0]        count;
  logic [3:0]         frozen_cycles;
  logic               due;
  logic               going_up;
  logic [4:0]         n_next;
  logic               stepping;
  logic               advance;

  // settled words, kept as band and state so that a roll-over step learned later cannot move them
  logic [3:0]         word_band [ENTRIES];
  logic signed [17:0] word_state [ENTRIES];
  logic [ENTRIES-1:0] known;
  logic [3:0]         quiet;
  logic [3:0]         here;
  logic [3:0]         there;
  logic               above;
  logic signed [13:0] crossed;
  logic [4:0]         n_after;
  logic [4:0]         toward;
  logic [4:0]         next_for;       // the N whose word and sums were taken
  logic               next_known;
  logic [3:0]         next_band;
  logic signed [17:0] next_state;
  logic [11:0]        next_base_up;
  logic [11:0]        next_base_down;
  logic               next_ready;
  (* keep *) logic signed [21:0] word_distance;
  logic signed [21:0] difference;
  logic signed [19:0] learned_step;
  logic [19:0]        default_size;
  logic signed [19:0] predicted;

  function automatic logic [3:0] entry(input logic [4:0] value);
    if (value < 5'(N_MIN)) return 4'd0;
    if (value > 5'(N_MAX)) return 4'(ENTRIES - 1);
    return 4'(value - 5'(N_MIN));
  endfunction

  // STEP TIMING
  // A count restarts at every step, while n sits on the target and once a freeze has lasted 8 cycles, so steps are
  // never closer than slew. A shorter freeze (a missing edge, or an fb-faster slip while a step is acquired) only
  // holds the count, because restarting it there stalls a downward ramp whose steps slip. A step that is due
  // waits for the roll-over sums after a change of the tables, at most 17 cycles, and for a cycle after a
  // new target.
  assign due = {1'b0, count} + 17'd1 >= {1'b0, slew};
  assign going_up = target_n > n;
  assign n_next = going_up ? n + 5'd1 : n - 5'd1;
  assign advance = due && bases_ready && next_ready && next_for == n_next;
  assign stepping = run && !frozen && n != target_n && advance;

  // FEED-FORWARD
  // A stored word is reached by the rolls that the step will make, so the prediction crosses the boundaries
  // between the present band and the word's band with the present table of that direction.
  // The stored word of the N that the next step goes to, and its sums, are taken a cycle ahead, so a step
  // after a new target waits a cycle for them.
  assign n_after = !run ? target_n : stepping ? n_next : n;
  assign toward = target_n > n_after ? n_after + 5'd1 : n_after - 5'd1;
  assign here = entry(n);
  assign there = entry(toward);
  assign query_band = word_band[there];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      next_for <= 5'd0;
      next_known <= 1'b0;
      next_band <= 4'd0;
      next_state <= 18'sd0;
      next_base_up <= 12'd0;
      next_base_down <= 12'd0;
      next_ready <= 1'b0;
    end else begin
      next_for <= toward;
      next_known <= known[there];
      next_band <= query_band;
      next_state <= word_state[there];
      next_base_up <= base_up_query;
      next_base_down <= base_down_query;
      next_ready <= bases_ready;
    end
  end

  assign above = next_band >= band;
  assign crossed = above ? $signed({2'b00, next_base_up}) - $signed({2'b00, base_up_now})
                         : $signed({2'b00, next_base_down}) - $signed({2'b00, base_down_now});
  assign word_distance = 22'(next_state) - 22'(state);
  assign difference = word_distance + 22'(crossed * 256);
  assign learned_step = difference > 22'sd524287  ? 20'sd524287
                      : difference < -22'sd524288 ? -20'sd524288
                      : difference[19:0];

  // Without a settled word, a step between N and N + 1 moves the code by ln((N + 1) / N) over the fine LSB of
  // the DCO as fitted at tt, 0.049 % of f, in 1/256 LSB. The fit gives 0.046 % at ss and 0.052 % at ff.
  always_comb begin
    case (going_up ? n : n_next)
      5'd8:    default_size = 20'd61535;
      5'd9:    default_size = 20'd55045;
      5'd10:   default_size = 20'd49795;
      5'd11:   default_size = 20'd45459;
      5'd12:   default_size = 20'd41818;
      5'd13:   default_size = 20'd38717;
      5'd14:   default_size = 20'd36045;
      5'd15:   default_size = 20'd33718;
      default: default_size = 20'd0;
    endcase
  end

  assign predicted = next_known  ? learned_step
                   : going_up     ? $signed(default_size)
                   : -$signed(default_size);

  // RAMP
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      n <= TARGET_N_RESET;
      count <= 16'd0;
      frozen_cycles <= 4'd0;
      step <= 1'b0;
      feed_forward <= 20'sd0;
    end else begin
      step <= stepping;
      feed_forward <= stepping ? predicted : 20'sd0;

      if (!frozen) frozen_cycles <= 4'd0;
      else if (frozen_cycles != 4'd8) frozen_cycles <= frozen_cycles + 4'd1;

      if (!run) begin
        n <= target_n;
        count <= 16'd0;
      end else if (n == target_n || (frozen && frozen_cycles == 4'd8)) begin
        count <= 16'd0;
      end else if (frozen) begin
        count <= count;
      end else if (advance) begin
        n <= n_next;
        count <= 16'd0;
      end else if (!due) begin
        count <= count + 16'd1;
      end
    end
  end

  // SETTLED WORDS
  // A word is stored at the end of the first full lock window after a step, so every N that a ramp passes
  // and settles on keeps one, and kept fresh while locked. Storing waits LOCK_WINDOW_MIN cycles after a step,
  // so a lock flag that has not yet dropped cannot store the old word under the new N.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < ENTRIES; i++) begin
        word_band[i] <= 4'd0;
        word_state[i] <= 18'sd0;
      end
      known <= '0;
      quiet <= 4'd0;
    end else begin
      if (stepping) quiet <= 4'd0;
      else if (quiet != QUIET_CYCLES) quiet <= quiet + 4'd1;

      if (run && !frozen && (locked || settled) && !stepping && quiet == QUIET_CYCLES) begin
        word_band[here] <= band;
        word_state[here] <= state;
        known[here] <= 1'b1;
      end
    end
  end

endmodule
