// Testbench of cel_ref_count over the fb range, with fb stopping and never starting.
`timescale 1ps / 1fs
module tb_cel_ref_count;

  localparam real REF_HALF = 2000.0;

  logic       ref_clk = 1'b0;
  logic       fb = 1'b0;
  logic       rst_n = 1'b0;
  logic       fb_rst_n;
  logic [5:0] gray;
  logic [5:0] count;
  logic       fb_stopped;

  real        fb_half = 2100.0;
  bit         fb_run = 1'b1;
  int         failures = 0;

  int         ref_edges = 0;      // since the ref reset released
  int         fb_edges = 0;
  realtime    last_fb_edge = 0.0;
  int         edges_since_fb = 0;
  logic [5:0] count_previous;
  logic [5:0] gray_previous;
  real        fb_per_ref;
  int         worst_lag;
  int         worst_advance;
  bit         check_count = 1'b0;
  bit         stopped_seen;
  int         changed_bits;

  cel_reset_sync fb_reset (
    .clk      (fb),
    .rst_n_in (rst_n),
    .rst_n_out(fb_rst_n)
  );

  cel_ref_count dut (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .clk       (fb),
    .clk_rst_n (fb_rst_n),
    .gray      (gray),
    .count     (count),
    .fb_stopped(fb_stopped)
  );

  // CLOCKS
  always #(REF_HALF) ref_clk = !ref_clk;

  always begin
    #(fb_half);
    if (fb_run) fb = !fb;
  end

  // REFERENCE SIDE
  function automatic logic [5:0] to_binary(input logic [5:0] value);
    for (int i = 0; i < 6; i++) to_binary[i] = ^(value >> i);
  endfunction

  always @(posedge ref_clk) begin
    if (dut.ref_rst_n) ref_edges <= ref_edges + 1;
    edges_since_fb <= edges_since_fb + 1;
  end

  always @(posedge ref_clk) begin
    #1;
    changed_bits = 0;
    for (int i = 0; i < 6; i++) changed_bits += int'(gray[i] != gray_previous[i]);
    if (dut.ref_rst_n && ref_edges > 1 && changed_bits != 1) begin
      $display("FAIL gray %06b after %06b changes more than one bit", gray, gray_previous);
      failures++;
    end
    if (dut.ref_rst_n && to_binary(gray) != 6'(ref_edges)) begin
      $display("FAIL gray %06b after %0d ref edges", gray, ref_edges);
      failures++;
    end
    gray_previous = gray;
  end

  // FB SIDE
  // count may trail the reference by the two synchroniser stages and one ref period of sampling.
  always @(posedge fb) begin
    fb_edges++;
    last_fb_edge = $realtime;
    edges_since_fb = 0;
    #1;
    if (check_count && fb_rst_n) begin
      int lag;
      int advance;
      lag = (ref_edges - int'(count)) & 63;
      advance = (int'(count) - int'(count_previous)) & 63;
      if (lag > worst_lag) worst_lag = lag;
      if (advance > worst_advance) worst_advance = advance;
      if (real'(lag) > 2.0 * fb_per_ref + 1.0) begin
        $display("FAIL count %0d trails %0d ref edges by %0d", count, ref_edges, lag);
        failures++;
      end
      if (real'(advance) > fb_per_ref + 1.0) begin
        $display("FAIL count jumps by %0d in one fb cycle", advance);
        failures++;
      end
    end
    count_previous = count;
  end

  always @(posedge fb_stopped) stopped_seen = 1'b1;

  // RUNS
  task automatic run_fb(input real period, input int ref_cycles, input string label);
    fb_half = period / 2.0;
    fb_per_ref = 2.0 * REF_HALF / period;
    fb_per_ref = 1.0 / fb_per_ref;
    worst_lag = 0;
    worst_advance = 0;
    repeat (4) @(posedge fb);
    check_count = 1'b1;
    stopped_seen = 1'b0;
    repeat (ref_cycles) @(posedge ref_clk);
    check_count = 1'b0;
    if (stopped_seen || fb_stopped) begin
      $display("FAIL fb_stopped with fb at %.1f ps (%s)", period, label);
      failures++;
    end
    $display("fb %8.1f ps (%s): no stop, count lag up to %0d, advance up to %0d", period, label, worst_lag,
             worst_advance);
  endtask

  task automatic stop_fb(input int ref_cycles);
    int rise_after;
    fb_run = 1'b0;
    @(posedge fb_stopped);
    rise_after = edges_since_fb;
    if (rise_after < 17 || rise_after > 20) begin
      $display("FAIL fb_stopped rose %0d ref edges after the last fb edge", rise_after);
      failures++;
    end
    repeat (ref_cycles) @(posedge ref_clk);
    if (!fb_stopped) begin
      $display("FAIL fb_stopped fell while fb was stopped");
      failures++;
    end
    fb_run = 1'b1;
    @(posedge fb);
    fork
      begin
        @(negedge fb_stopped);
      end
      begin
        repeat (5) @(posedge ref_clk);
      end
    join_any
    disable fork;
    if (fb_stopped) begin
      $display("FAIL fb_stopped still high 5 ref edges after fb resumed");
      failures++;
    end
    $display("fb stopped: flag after %0d ref edges, cleared on resume", rise_after);
  endtask

  task automatic reset_pulse();
    rst_n = 1'b0;
    repeat (3) @(posedge ref_clk);
    #700;
    rst_n = 1'b1;
    ref_edges = 0;
  endtask

  initial begin
    // slowest fb: band 0 at ss and N = 16, 0.216 of the reference
    fb_half = 9260.0;
    fb_per_ref = 4.63;
    #1300;
    reset_pulse();
    stopped_seen = 1'b0;
    repeat (60) @(posedge ref_clk);
    if (stopped_seen) begin
      $display("FAIL fb_stopped after reset with fb at 0.216 of the reference");
      failures++;
    end

    run_fb(18520.0, 200, "0.216 of ref");
    run_fb(16000.0, 200, "quarter of ref");
    run_fb(4000.0, 200, "equal to ref");
    run_fb(3990.0, 400, "0.25 % above ref");
    run_fb(2000.0, 200, "twice ref");
    run_fb(1996.0, 400, "0.2 % above twice ref");
    run_fb(1333.3333, 200, "three times ref");
    run_fb(1000.0, 200, "four times ref");
    run_fb(999.0, 400, "0.1 % above four times ref");
    run_fb(769.2, 400, "1.3 GHz");
    run_fb(760.0, 400, "1.316 GHz");

    fb_half = 1250.0;
    repeat (20) @(posedge ref_clk);
    stop_fb(40);
    fb_half = 9260.0;
    repeat (20) @(posedge ref_clk);
    stop_fb(10);

    // fb dead through reset: flagged, but not before the longer first watch
    fb_run = 1'b0;
    reset_pulse();
    @(posedge fb_stopped);
    if (ref_edges < 28 || ref_edges > 32) begin
      $display("FAIL fb_stopped rose %0d ref edges after reset with fb dead", ref_edges);
      failures++;
    end
    $display("fb dead through reset: flag after %0d ref edges", ref_edges);

    if (failures == 0) $display("PASS tb_cel_ref_count");
    else $display("FAIL tb_cel_ref_count: %0d failures", failures);
    $finish;
  end

  initial begin
    #5ms;
    $display("FAIL tb_cel_ref_count: time-out");
    $finish;
  end

endmodule
