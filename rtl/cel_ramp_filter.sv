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
  input  logic [19:0]        code,          // 1/256 fine LSB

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

  logic [19:0]        settled [ENTRIES];
  logic [ENTRIES-1:0] known;
  logic [3:0]         quiet;
  logic [3:0]         here;
  logic [3:0]         there;
  logic signed [20:0] difference;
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
  // holds the count, because restarting it there stalls a downward ramp whose steps slip.
  assign due = {1'b0, count} + 17'd1 >= {1'b0, slew};
  assign going_up = target_n > n;
  assign n_next = going_up ? n + 5'd1 : n - 5'd1;
  assign stepping = run && !frozen && n != target_n && due;

  // FEED-FORWARD
  assign here = entry(n);
  assign there = entry(n_next);

  assign difference = $signed({1'b0, settled[there]}) - $signed({1'b0, code});
  assign learned_step = difference > 21'sd524287  ? 20'sd524287
                      : difference < -21'sd524288 ? -20'sd524288
                      : difference[19:0];

  // Without a settled code, a step between N and N + 1 moves the code by (1/N)/0.001 fine LSBs, the least that the
  // largest LSB of 0.1 % of f needs, so the prediction falls short rather than overshoots.
  always_comb begin
    case (going_up ? n : n_next)
      5'd8:    default_size = 20'(256000 / 8);
      5'd9:    default_size = 20'(256000 / 9);
      5'd10:   default_size = 20'(256000 / 10);
      5'd11:   default_size = 20'(256000 / 11);
      5'd12:   default_size = 20'(256000 / 12);
      5'd13:   default_size = 20'(256000 / 13);
      5'd14:   default_size = 20'(256000 / 14);
      5'd15:   default_size = 20'(256000 / 15);
      default: default_size = 20'd0;
    endcase
  end

  assign predicted = known[there] ? learned_step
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
      end else if (due) begin
        n <= n_next;
        count <= 16'd0;
      end else begin
        count <= count + 16'd1;
      end
    end
  end

  // SETTLED CODES
  // Learning waits LOCK_WINDOW_MIN cycles after a step, so a lock flag that has not yet dropped cannot store the old
  // code under the new N.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < ENTRIES; i++) settled[i] <= 20'd0;
      known <= '0;
      quiet <= 4'd0;
    end else begin
      if (stepping) quiet <= 4'd0;
      else if (quiet != QUIET_CYCLES) quiet <= quiet + 4'd1;

      if (run && !frozen && locked && !stepping && quiet == QUIET_CYCLES) begin
        settled[here] <= code;
        known[here] <= 1'b1;
      end
    end
  end

endmodule
