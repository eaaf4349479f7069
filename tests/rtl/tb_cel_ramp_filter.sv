// Testbench of cel_ramp_filter: step timing, default and learned feed-forward, re-based words, freeze.
`timescale 1ps / 1ps
module tb_cel_ramp_filter;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic               run = 1'b0;
  logic               frozen = 1'b0;
  logic [4:0]         target_n = 5'd8;
  logic [15:0]        slew = 16'd4;
  logic               locked = 1'b0;
  logic               settled = 1'b0;
  logic [3:0]         band = 4'd5;
  logic signed [17:0] state = 18'sd0;
  logic               bases_ready = 1'b1;
  logic [3:0]         query_band;
  logic [11:0]        base_up_now;
  logic [11:0]        base_down_now;
  logic [11:0]        base_up_query;
  logic [11:0]        base_down_query;
  int                 table_up [15];
  int                 table_down [15];
  logic [4:0]         n;
  logic               step;
  logic signed [19:0] feed_forward;

  int                 failures = 0;
  int                 cycle = 0;
  logic [4:0]         n_previous;

  int                 step_cycle [$];
  int                 step_n [$];
  int                 step_size [$];

  cel_ramp_filter dut (
    .clk         (clk),
    .rst_n       (rst_n),
    .run         (run),
    .frozen      (frozen),
    .target_n    (target_n),
    .slew        (slew),
    .locked      (locked),
    .settled     (settled),
    .band        (band),
    .state       (state),
    .base_up_now (base_up_now),
    .base_down_now(base_down_now),
    .base_up_query(base_up_query),
    .base_down_query(base_down_query),
    .bases_ready (bases_ready),
    .query_band  (query_band),
    .n           (n),
    .step        (step),
    .feed_forward(feed_forward)
  );

  always #2000 clk = !clk;

  // ROLL-OVER SUMS
  // The loop filter's sums of its tables below a band, as the ramp filter reads them.
  function automatic int base(input int b, input bit up);
    int sum;
    sum = 0;
    for (int i = 0; i < b; i++) sum += up ? table_up[i] : table_down[i];
    return sum;
  endfunction

  always @* begin
    base_up_now = 12'(base(int'(band), 1'b1));
    base_down_now = 12'(base(int'(band), 1'b0));
    base_up_query = 12'(base(int'(query_band), 1'b1));
    base_down_query = 12'(base(int'(query_band), 1'b0));
  end

  // A step from the word (b0, s0) to the stored word (b1, s1), rolled with the present table of its direction.
  function automatic int rebased(input int b0, input int s0, input int b1, input int s1);
    if (b1 >= b0) return s1 - s0 + 256 * (base(b1, 1'b1) - base(b0, 1'b1));
    return s1 - s0 - 256 * (base(b0, 1'b0) - base(b1, 1'b0));
  endfunction

  task automatic fail(input string message);
    $display("FAIL %s", message);
    failures++;
  endtask

  // EVERY CYCLE
  // cycle numbers the rising edges, so a value set before edge c is first seen at edge c.
  always @(posedge clk) begin
    cycle++;
    #1;
    if (rst_n) begin
      if (step) begin
        step_cycle.push_back(cycle);
        step_n.push_back(int'(n));
        step_size.push_back(int'(feed_forward));
        if (n == n_previous) fail($sformatf("step at cycle %0d with n unchanged", cycle));
      end else begin
        if (feed_forward != 20'sd0) fail($sformatf("feed_forward %0d without a step", feed_forward));
        if (run && n != n_previous && dut.run) fail($sformatf("n changed at cycle %0d without a step", cycle));
      end
    end
    n_previous = n;
  end

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    @(negedge clk);
  endtask

  // ln((N + 1) / N) over the fitted fine LSB, in 1/256 LSB
  function automatic int default_step(input int from, input int to);
    int sizes [8] = '{61535, 55045, 49795, 45459, 41818, 38717, 36045, 33718};
    return to > from ? sizes[from - 8] : -sizes[to - 8];
  endfunction

  task automatic clear_log();
    step_cycle.delete();
    step_n.delete();
    step_size.delete();
  endtask

  // Checks the logged steps against a ramp from one N to another with steps due first at first_cycle.
  task automatic check_ramp(input string label, input int from, input int to, input int first_cycle,
                            input int period);
    int steps;
    int direction;
    steps = to > from ? to - from : from - to;
    direction = to > from ? 1 : -1;
    if (step_cycle.size() != steps) begin
      fail($sformatf("%s: %0d steps, expected %0d", label, step_cycle.size(), steps));
      return;
    end
    for (int k = 0; k < steps; k++) begin
      int expected_n;
      expected_n = from + direction * (k + 1);
      if (step_cycle[k] != first_cycle + period * k || step_n[k] != expected_n
          || step_size[k] != default_step(expected_n - direction, expected_n))
        fail($sformatf("%s: step %0d at cycle %0d to %0d by %0d, expected cycle %0d to %0d by %0d", label, k,
                       step_cycle[k] - first_cycle, step_n[k], step_size[k], period * k, expected_n,
                       default_step(expected_n - direction, expected_n)));
    end
    $display("%s: %0d steps every %0d cycles, n %0d to %0d, feed_forward %0d first, %0d last", label, steps, period,
             from, to, step_size[0], step_size[steps-1]);
  endtask

  task automatic reset_to(input int value);
    rst_n = 1'b0;
    run = 1'b0;
    frozen = 1'b0;
    locked = 1'b0;
    target_n = 5'(value);
    cycles(2);
    rst_n = 1'b1;
    cycles(2);
    if (n != 5'(value)) fail($sformatf("n %0d with run low and target %0d", n, value));
    run = 1'b1;
    cycles(3);
    clear_log();
  endtask

  // Ramps to a target and returns the one feed_forward of a single step.
  task automatic single_step(input int to, output int size);
    clear_log();
    target_n = 5'(to);
    cycles(int'(slew) + 2);
    if (step_cycle.size() != 1 || step_n[0] != to) begin
      fail($sformatf("single step to %0d: %0d steps", to, step_cycle.size()));
      size = 0;
    end else begin
      size = step_size[0];
    end
  endtask

  task automatic settle_at(input int at_band, input int at_state, input int count);
    band = 4'(at_band);
    state = 18'(at_state);
    locked = 1'b1;
    cycles(count);
    locked = 1'b0;
  endtask

  initial begin
    int start;
    int size;
    int resume;

    for (int b = 0; b < 15; b++) begin
      table_up[b] = 161;
      table_down[b] = 150;
    end

    // RUN LOW
    reset_to(8);
    run = 1'b0;
    target_n = 5'd13;
    cycles(1);
    if (n != 5'd13 || step) fail("run low: n does not follow target_n");
    target_n = 5'd8;
    cycles(1);
    run = 1'b1;
    cycles(3);
    $display("run low: n follows target_n with no step");

    // RAMP 8 TO 16 AND BACK, SLEW 4
    reset_to(8);
    slew = 16'd4;
    start = cycle + 1;
    target_n = 5'd16;
    cycles(40);
    check_ramp("ramp 8 to 16", 8, 16, start + 3, 4);
    if (step_size.size() > 0 && step_size[0] != 61535) fail($sformatf("8 to 9: feed_forward %0d", step_size[0]));
    clear_log();
    start = cycle + 1;
    target_n = 5'd8;
    cycles(40);
    check_ramp("ramp 16 to 8", 16, 8, start + 3, 4);
    if (step_size.size() > 0 && step_size[0] != -33718) fail($sformatf("16 to 15: feed_forward %0d", step_size[0]));
    $display("default feed_forward: 8 to 9 is 61535, 16 to 15 is -33718");

    // SLEW 1 AND 0: A STEP EVERY CYCLE
    // The first step up waits a cycle for the stored word of 9, while the word below 11 is already taken.
    clear_log();
    slew = 16'd1;
    start = cycle + 1;
    target_n = 5'd11;
    cycles(6);
    check_ramp("slew 1", 8, 11, start + 1, 1);
    clear_log();
    slew = 16'd0;
    start = cycle + 1;
    target_n = 5'd8;
    cycles(6);
    check_ramp("slew 0", 11, 8, start, 1);

    // LEARNED STEPS
    // Words are stored as band and state, and a step to a stored word crosses the boundaries between the
    // present band and the word's band with the table of its direction.
    slew = 16'd4;
    reset_to(12);
    settle_at(5, 100 * 256, 20);
    single_step(13, size);
    if (size != 41818) fail($sformatf("12 to 13 unlearned: %0d", size));
    settle_at(6, 50 * 256, 20);
    single_step(12, size);
    if (size != rebased(6, 50 * 256, 5, 100 * 256)) fail($sformatf("13 to 12 learned: %0d, expected %0d", size,
                                                               rebased(6, 50 * 256, 5, 100 * 256)));
    band = 4'd5;
    state = 18'(102 * 256);
    single_step(13, size);
    if (size != (50 - 102 + 161) * 256) fail($sformatf("12 to 13 learned: %0d, expected %0d", size, (50 - 102 + 161) * 256));
    single_step(14, size);
    if (size != 38717) fail($sformatf("13 to 14 unlearned: %0d", size));
    $display("learned steps: 13 to 12 by %0d, 12 to 13 by %0d; unlearned 12 to 13 by 41818, 13 to 14 by 38717",
             rebased(6, 50 * 256, 5, 100 * 256), (50 - 102 + 161) * 256);

    // A STEP LEARNED BETWEEN STORING A WORD AND USING IT
    // The word of 13 was stored with up entry 5 at 161. The loop then learns 175 there, and the sums are
    // swept again while a step is due, which holds the step. The step back up to 13 crosses boundary 5 with
    // the new entry, so it lands on the stored word rather than 14 LSB short.
    clear_log();
    target_n = 5'd12;
    cycles(int'(slew) + 2);
    settle_at(5, 110 * 256, 20);
    clear_log();
    table_up[5] = 175;
    bases_ready = 1'b0;
    target_n = 5'd13;
    cycles(int'(slew) + 6);
    if (step_cycle.size() != 0) fail("a step while the sums were being swept");
    bases_ready = 1'b1;
    cycles(3);
    if (step_cycle.size() != 1) fail($sformatf("%0d steps once the sums were in", step_cycle.size()));
    else if (step_size[0] != (50 - 110 + 175) * 256)
      fail($sformatf("12 to 13 after a learned step: %0d, expected %0d", step_size[0], (50 - 110 + 175) * 256));
    else $display("learned between store and use: 12 to 13 by %0d, held while the sums were swept", step_size[0]);
    table_up[5] = 161;

    // NO LEARNING IN THE CYCLES RIGHT AFTER A STEP
    // lock held high from the step on through 7 cycles: quiet for too short a time, so 14 stays unknown
    band = 4'd6;
    state = 18'(50 * 256);
    clear_log();
    target_n = 5'd14;
    locked = 1'b1;
    band = 4'd7;
    state = 18'(200 * 256);
    wait (step);
    cycles(7);
    locked = 1'b0;
    target_n = 5'd13;
    cycles(int'(slew) + 2);
    band = 4'd6;
    state = 18'(50 * 256);
    single_step(14, size);
    if (size != 38717) fail($sformatf("learned inside the quiet cycles: 13 to 14 by %0d", size));
    band = 4'd7;
    state = 18'(200 * 256);
    locked = 1'b1;
    cycles(9);
    locked = 1'b0;
    single_step(13, size);
    single_step(14, size);
    if (size != 0) fail($sformatf("13 to 14 after a lock at its own word: %0d, expected 0", size));
    $display("no word learned within %0d cycles of a step", 8);

    // A SETTLED WINDOW STORES THE WORD OF A STEP ON THE WAY
    // Without lock, the settled pulse of a full lock window stores the word of 15, and the way back
    // to 15 lands on it.
    clear_log();
    target_n = 5'd15;
    cycles(int'(slew) + 2);
    band = 4'd9;
    state = 18'(30 * 256);
    cycles(10);
    settled = 1'b1;
    cycles(1);
    settled = 1'b0;
    single_step(16, size);
    band = 4'd10;
    state = 18'(20 * 256);
    single_step(15, size);
    if (size != rebased(10, 20 * 256, 9, 30 * 256))
      fail($sformatf("16 to 15 on a word stored at a settled pulse: %0d, expected %0d", size,
                     rebased(10, 20 * 256, 9, 30 * 256)));
    else $display("settled pulse: 16 to 15 by %0d onto the stored word", size);

    // FREEZE IN THE MIDDLE OF A RAMP
    reset_to(8);
    slew = 16'd4;
    start = cycle + 1;
    target_n = 5'd16;
    cycles(9);
    frozen = 1'b1;
    cycles(12);
    if (n != 5'd10) fail($sformatf("frozen: n %0d, expected 10", n));
    frozen = 1'b0;
    resume = cycle + 1;
    cycles(40);
    if (step_cycle.size() != 8) begin
      fail($sformatf("freeze: %0d steps", step_cycle.size()));
    end else begin
      if (step_cycle[0] != start + 3 || step_cycle[1] != start + 7) fail("freeze: steps before the freeze moved");
      for (int k = 2; k < 8; k++)
        if (step_cycle[k] != resume + 3 + 4 * (k - 2))
          fail($sformatf("freeze: step %0d at %0d after resume, expected %0d", k, step_cycle[k] - resume,
                         3 + 4 * (k - 2)));
    end
    $display("freeze: n held at 10 for 12 cycles, first step after resume at cycle %0d of the restarted count",
             step_cycle.size() > 2 ? step_cycle[2] - resume + 1 : -1);

    // SHORT FREEZE HOLDS THE COUNT
    reset_to(8);
    slew = 16'd4;
    start = cycle + 1;
    target_n = 5'd16;
    cycles(9);
    frozen = 1'b1;
    cycles(2);
    if (n != 5'd10) fail($sformatf("short freeze: n %0d, expected 10", n));
    frozen = 1'b0;
    resume = cycle + 1;
    cycles(40);
    if (step_cycle.size() != 8) fail($sformatf("short freeze: %0d steps", step_cycle.size()));
    else if (step_cycle[2] - resume >= 3)
      fail($sformatf("short freeze: first step %0d cycles after resume, so the count restarted", step_cycle[2] - resume));
    $display("short freeze: first step %0d cycles after resume, the count held",
             step_cycle.size() > 2 ? step_cycle[2] - resume : -1);

    if (failures == 0) $display("PASS tb_cel_ramp_filter");
    else $display("FAIL tb_cel_ramp_filter: %0d failures", failures);
    $finish;
  end

  initial begin
    #10ms;
    $display("FAIL tb_cel_ramp_filter: time-out");
    $finish;
  end

endmodule
