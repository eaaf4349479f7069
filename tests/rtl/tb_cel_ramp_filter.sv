// Testbench of cel_ramp_filter: step timing, default and learned feed-forward, freeze.
`timescale 1ps / 1ps
module tb_cel_ramp_filter;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic               run = 1'b0;
  logic               frozen = 1'b0;
  logic [4:0]         target_n = 5'd8;
  logic [15:0]        slew = 16'd4;
  logic               locked = 1'b0;
  logic [19:0]        code = 20'd0;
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
    .code        (code),
    .n           (n),
    .step        (step),
    .feed_forward(feed_forward)
  );

  always #2000 clk = !clk;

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

  function automatic int default_step(input int from, input int to);
    return to > from ? 256000 / from : -(256000 / to);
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

  task automatic settle_at(input int value, input int count);
    code = 20'(value);
    locked = 1'b1;
    cycles(count);
    locked = 1'b0;
  endtask

  initial begin
    int start;
    int size;
    int resume;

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
    if (step_size.size() > 0 && step_size[0] != 32000) fail($sformatf("8 to 9: feed_forward %0d", step_size[0]));
    clear_log();
    start = cycle + 1;
    target_n = 5'd8;
    cycles(40);
    check_ramp("ramp 16 to 8", 16, 8, start + 3, 4);
    if (step_size.size() > 0 && step_size[0] != -17066) fail($sformatf("16 to 15: feed_forward %0d", step_size[0]));
    $display("default feed_forward: 8 to 9 is 32000, 16 to 15 is -17066");

    // SLEW 1 AND 0: A STEP EVERY CYCLE
    clear_log();
    slew = 16'd1;
    start = cycle + 1;
    target_n = 5'd11;
    cycles(6);
    check_ramp("slew 1", 8, 11, start, 1);
    clear_log();
    slew = 16'd0;
    start = cycle + 1;
    target_n = 5'd8;
    cycles(6);
    check_ramp("slew 0", 11, 8, start, 1);

    // LEARNED STEPS
    slew = 16'd4;
    reset_to(12);
    settle_at(100000, 20);
    single_step(13, size);
    if (size != 21333) fail($sformatf("12 to 13 unlearned: %0d", size));
    settle_at(125000, 20);
    single_step(12, size);
    if (size != -25000) fail($sformatf("13 to 12 learned: %0d, expected -25000", size));
    code = 20'd100500;
    single_step(13, size);
    if (size != 24500) fail($sformatf("12 to 13 learned: %0d, expected 24500", size));
    code = 20'd125100;
    single_step(14, size);
    if (size != 19692) fail($sformatf("13 to 14 unlearned: %0d", size));
    $display("learned steps: 13 to 12 by -25000, 12 to 13 by 24500; unlearned 12 to 13 by 21333, 13 to 14 by 19692");

    // NO LEARNING IN THE CYCLES RIGHT AFTER A STEP
    // lock held high from the step on through 8 cycles: quiet for too short a time, so 14 stays unknown
    clear_log();
    target_n = 5'd13;
    cycles(int'(slew) + 2);
    clear_log();
    target_n = 5'd14;
    code = 20'd150000;
    locked = 1'b1;
    wait (step);
    cycles(7);
    locked = 1'b0;
    target_n = 5'd13;
    cycles(int'(slew) + 2);
    code = 20'd125000;
    single_step(14, size);
    if (size != 19692) fail($sformatf("learned inside the quiet cycles: 13 to 14 by %0d", size));
    code = 20'd150000;
    locked = 1'b1;
    cycles(9);
    locked = 1'b0;
    single_step(13, size);
    single_step(14, size);
    if (size != 0) fail($sformatf("13 to 14 after a lock at code 150000: %0d, expected 0", size));
    $display("no code learned within %0d cycles of a step", 8);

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
