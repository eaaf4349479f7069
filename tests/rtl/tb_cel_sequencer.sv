// Testbench of cel_sequencer with cel_ref_count, a banded DCO, the fb divider and the output gate.
`timescale 1ps / 1fs
module tb_cel_sequencer;

  localparam real REF_HALF = 2000.0;
  localparam real BAND_RATIO = 1.08;      // frequency step between band mid-codes, as the resized DCO at tt
  localparam real FINE_LSB = 0.000488;    // relative step of one fine LSB at tt

  // REFERENCE AND RESETS
  logic       ref_clk = 1'b0;
  logic       pclk = 1'b0;
  logic       rst_n = 1'b0;
  logic       fb_rst_n;
  logic       pclk_rst_n;

  // DCO, DIVIDERS AND GATE
  logic       dco = 1'b0;
  logic       fb = 1'b0;
  logic       out_raw = 1'b0;
  logic       gate_first = 1'b0;
  logic       gate_second = 1'b0;
  logic       clk_out;
  bit         dco_run = 1'b1;
  bit         ref_run = 1'b1;
  int         divide = 16;
  int         dco_count = 0;
  logic [3:0] dco_band = 4'd8;
  real        anchor_frequency = 4.0e9;
  int         anchor_band = 8;

  // SEQUENCER
  logic       enable = 1'b0;
  logic       manual = 1'b0;
  logic       gate_mode = 1'b0;
  logic       restart = 1'b0;
  logic       out_of_reach = 1'b0;
  logic [1:0] kp_setting = 2'd2;
  logic       locked = 1'b0;
  logic       frozen = 1'b0;
  logic [5:0] ref_gray;
  logic [5:0] ref_count;
  logic       fb_stopped;
  logic       closed;
  logic [3:0] search_band;
  logic [7:0] search_fine;
  logic [1:0] kp;
  logic       gate_en;
  logic       cal_done;
  logic       cal_fail;

  // DCO STOP ROUTING, as cel_logic wires it
  logic       fb_stopped_pclk;
  logic       dco_stopped;
  logic       dco_stopped_fb;
  logic       status_cal_fail;
  logic       cal_fail_pclk;

  int         failures = 0;
  int         out_edges = 0;
  int         clk_out_edges = 0;
  realtime    release_time;

  cel_reset_sync fb_reset (
    .clk      (fb),
    .rst_n_in (rst_n),
    .rst_n_out(fb_rst_n)
  );

  cel_reset_sync pclk_reset (
    .clk      (pclk),
    .rst_n_in (rst_n),
    .rst_n_out(pclk_rst_n)
  );

  cel_ref_count ref_counter (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .clk       (fb),
    .clk_rst_n (fb_rst_n),
    .gray      (ref_gray),
    .count     (ref_count),
    .fb_stopped(fb_stopped)
  );

  cel_sequencer dut (
    .clk        (fb),
    .rst_n      (fb_rst_n),
    .enable     (enable && !dco_stopped_fb),
    .manual     (manual),
    .gate_mode  (gate_mode),
    .restart    (restart),
    .out_of_reach(out_of_reach),
    .pinned_band(4'd15),
    .kp_setting (kp_setting),
    .locked     (locked),
    .frozen     (frozen),
    .ref_count  (ref_count),
    .closed     (closed),
    .search_band(search_band),
    .search_fine(search_fine),
    .kp         (kp),
    .gate_en    (gate_en),
    .cal_done   (cal_done),
    .cal_fail   (cal_fail)
  );

  cel_sync #(.WIDTH(2)) to_pclk (
    .clk  (pclk),
    .rst_n(pclk_rst_n),
    .d    ({fb_stopped, cal_fail}),
    .q    ({fb_stopped_pclk, cal_fail_pclk})
  );

  always_ff @(posedge pclk or negedge pclk_rst_n) begin
    if (!pclk_rst_n) dco_stopped <= 1'b0;
    else dco_stopped <= fb_stopped_pclk && (enable || dco_stopped) || dco_stopped && enable;
  end

  cel_sync to_fb (
    .clk  (fb),
    .rst_n(fb_rst_n),
    .d    (dco_stopped),
    .q    (dco_stopped_fb)
  );

  assign status_cal_fail = cal_fail_pclk || dco_stopped;

  // CLOCKS
  always begin
    #(REF_HALF);
    if (ref_run) ref_clk = !ref_clk;
  end

  always #(3100.0) pclk = !pclk;

  function automatic real band_frequency(input int band);
    return anchor_frequency * (BAND_RATIO ** (band - anchor_band));
  endfunction

  always begin
    #(0.5e12 / band_frequency(int'(dco_band)));
    if (dco_run) dco = !dco;
  end

  // fb is high for two DCO periods, as from cel_mmd
  always @(posedge dco) begin
    dco_count = dco_count + 1 >= divide ? 0 : dco_count + 1;
    if (dco_count == 0) fb = 1'b1;
    else if (dco_count == 2) fb = 1'b0;
  end

  // cel_outdiv: divide by two, gate_en through two flops on the output divider
  always @(posedge dco) out_raw <= !out_raw;

  always @(negedge out_raw) begin
    gate_first <= gate_en;
    gate_second <= gate_first;
  end

  assign clk_out = out_raw && gate_second;

  always @(posedge out_raw) out_edges++;
  always @(posedge clk_out) clk_out_edges++;

  // loop filter preset: loaded while the loop is open, bank settled half a nanosecond later
  always @(posedge fb) begin
    if (!closed) begin
      logic [3:0] preset;
      preset = search_band;
      fork
        #500 dco_band = preset;
      join_none
    end
  end

  // CHECKS
  task automatic fail(input string message);
    $display("FAIL %s", message);
    failures++;
  endtask

  always @(posedge closed) begin
    logic [3:0] closing_band;
    #1;
    closing_band = search_band;
    #599;
    if (!manual && dco_band != closing_band) fail($sformatf("loop closed on band %0d with search_band %0d", dco_band,
                                                             closing_band));
  end

  always @(posedge fb) begin
    #1;
    if (fb_rst_n && kp != (closed && !frozen ? kp_setting : 2'd0)) fail($sformatf("kp %0d while closed %0b frozen %0b",
                                                                                   kp, closed, frozen));
    if (fb_rst_n && cal_fail && (closed || gate_en)) fail("cal_fail with the loop closed or the gate open");
  end

  task automatic start(input real frequency, input int band, input int n, input bit gate_mode_value);
    enable = 1'b0;
    manual = 1'b0;
    locked = 1'b0;
    frozen = 1'b0;
    dco_run = 1'b1;
    ref_run = 1'b1;
    gate_mode = gate_mode_value;
    anchor_frequency = frequency;
    anchor_band = band;
    divide = n;
    rst_n = 1'b0;
    repeat (3) @(posedge ref_clk);
    #1100;
    rst_n = 1'b1;
    release_time = $realtime;
  endtask

  task automatic wait_result(input int fb_cycles_limit, output bit done, output bit failed);
    done = 1'b0;
    failed = 1'b0;
    for (int i = 0; i < fb_cycles_limit && !done && !failed; i++) begin
      @(posedge fb);
      #1;
      done = cal_done;
      failed = cal_fail;
    end
  endtask

  // A target at offset times the anchor band's mid-code frequency, with N = n.
  // The fine code of the target on band, held to the sequencer's clamp.
  function automatic real target_fine(input int band, input int n);
    real fine;
    fine = 128.0 + (250.0e6 * n / band_frequency(band) - 1.0) / FINE_LSB;
    return fine < 48.0 ? 48.0 : fine > 208.0 ? 208.0 : fine;
  endfunction

  // The fine estimate is good to one edge of the last count (32 LSBs) and the rounding of the band step.
  task automatic search_case(input int band, input real offset, input int n, input int expected, input real limit_ns);
    bit done;
    bit failed;
    real took;
    real fine_error;
    start(250.0e6 * n / (1.0 + offset), band, n, 1'b0);
    enable = 1'b1;
    wait_result(2000, done, failed);
    took = ($realtime - release_time) / 1000.0;
    fine_error = real'(search_fine) - target_fine(int'(search_band), n);
    if (!done || failed) fail($sformatf("search for band %0d at %+.1f %%: no cal_done", band, 100.0 * offset));
    else if (search_band != 4'(expected) || !closed)
      fail($sformatf("search for band %0d at %+.1f %%: closed on band %0d", band, 100.0 * offset, search_band));
    else if (took > limit_ns) fail($sformatf("search for band %0d took %.0f ns", band, took));
    else if (fine_error > 40.0 || fine_error < -40.0)
      fail($sformatf("search for band %0d at %+.1f %%: fine %0d, %.0f LSBs from the target", band, 100.0 * offset,
                     search_fine, fine_error));
    $display("search N %0d, band %2d mid %+4.1f %% from target: band %2d, fine %3d (%+3.0f LSBs off) in %.0f ns", n,
             band, 100.0 * offset, search_band, search_fine, fine_error, took);
  endtask

  task automatic fail_case(input int band, input real offset, input int expected, input string label);
    bit done;
    bit failed;
    real took;
    start(4.0e9 / (1.0 + offset), band, 16, 1'b0);
    enable = 1'b1;
    wait_result(2000, done, failed);
    took = ($realtime - release_time) / 1000.0;
    if (!failed || done) fail($sformatf("%s: no cal_fail", label));
    if (search_band != 4'(expected)) fail($sformatf("%s: left on band %0d", label, search_band));
    repeat (50) @(posedge fb);
    #1;
    if (!cal_fail || closed || gate_en || cal_done) fail($sformatf("%s: fail state not held", label));
    enable = 1'b0;
    repeat (4) @(posedge fb);
    #1;
    if (cal_fail || gate_en || closed) fail($sformatf("%s: not idle after disable", label));
    $display("%s: cal_fail on band %0d after %.0f ns, gate closed, idle after disable", label, search_band, took);
  endtask

  initial begin
    bit done;
    bit failed;
    int edges_at_gate;
    int edges_at_open;
    int gated_at_open;
    realtime stop_time;
    realtime flag_time;
    realtime gate_stop;
    realtime band_move;

    // SEARCHES
    search_case(8, 0.0, 16, 8, 920.0);
    search_case(3, 0.03, 16, 3, 920.0);
    search_case(12, -0.03, 16, 12, 920.0);
    search_case(5, 0.02, 16, 5, 920.0);
    search_case(11, 0.03, 8, 11, 920.0);
    search_case(2, 0.0, 8, 2, 920.0);
    search_case(15, 0.08, 16, 15, 920.0);
    search_case(1, 0.0, 16, 1, 920.0);
    search_case(0, -0.06, 16, 0, 1100.0);
    search_case(0, 0.03, 16, 0, 1100.0);

    // EACH SIDE OF HALF A BAND STEP
    // The last step counts an odd band. Off by 2.5 % it is kept, off by 5.5 % its neighbour is nearer.
    search_case(5, 0.025, 16, 5, 920.0);
    search_case(5, 0.055, 16, 6, 920.0);
    search_case(7, -0.025, 12, 7, 920.0);
    search_case(7, -0.055, 12, 6, 920.0);

    // TIE OF THE SHORT COUNTS
    // 32-edge counts of band 5 and band 6 read 31 and 33 here, equally far from 32, while band 6 is the nearer by
    // 3 %.
    search_case(5, 0.056, 8, 6, 920.0);
    $display("tie of the short counts: band %0d, after band 5 counted %0d fb cycles in %0d edges", search_band,
             dut.slow_cycles, dut.slow_edges);

    // START ERROR OVER A SWEEP OF TARGETS
    // With bands 8 % apart the nearer band is at most 3.9 % off, and the last count adds up to 1.6 %.
    begin
      real worst;
      real error;
      real worst_fine;
      real fine_error;
      worst = 0.0;
      worst_fine = 0.0;
      for (int step = -12; step <= 12; step++) begin
        start(250.0e6 * 16 / (1.0 + 0.01 * step), 6, 16, 1'b0);
        enable = 1'b1;
        wait_result(2000, done, failed);
        error = band_frequency(int'(search_band)) / (250.0e6 * 16) - 1.0;
        if (error < 0.0) error = -error;
        if (error > worst) worst = error;
        fine_error = real'(search_fine) - target_fine(int'(search_band), 16);
        if (fine_error < 0.0) fine_error = -fine_error;
        if (fine_error > worst_fine) worst_fine = fine_error;
        if (!done || error > 0.055 || fine_error > 40.0)
          fail($sformatf("sweep: target %+0d %% from band 6 closed on band %0d, %.1f %% off, fine %0d", step,
                         search_band, 100.0 * error, search_fine));
      end
      $display("sweep of 25 targets across two band steps: loop closed at most %.1f %% off target, fine at most %.0f LSBs off",
               100.0 * worst, worst_fine);
    end

    // TARGETS AT AND BEYOND THE REACH OF THE END BANDS
    search_case(15, 0.11, 16, 15, 920.0);
    search_case(0, -0.09, 16, 0, 1100.0);
    fail_case(15, 0.20, 15, "target 20 % above the top band");
    fail_case(15, 0.30, 15, "target 30 % above the top band");
    fail_case(0, -0.20, 0, "target 20 % below the bottom band");

    // REFERENCE GONE IN THE SEARCH
    start(4.0e9, 8, 16, 1'b0);
    enable = 1'b1;
    repeat (150) @(posedge fb);
    if (closed || dut.phase != dut.SETTLE && dut.phase != dut.COUNT) fail("reference gone: search not running");
    ref_run = 1'b0;
    wait_result(600, done, failed);
    if (!failed) fail("reference gone: no cal_fail");
    else $display("reference gone in the search: cal_fail, no hang");
    enable = 1'b0;

    // DCO STOPPED IN THE SEARCH
    start(4.0e9, 8, 16, 1'b0);
    enable = 1'b1;
    repeat (150) @(posedge fb);
    if (closed || dut.phase != dut.SETTLE && dut.phase != dut.COUNT) fail("DCO stopped: search not running");
    dco_run = 1'b0;
    stop_time = $realtime;
    fork
      begin
        @(posedge status_cal_fail);
      end
      begin
        repeat (40) @(posedge ref_clk);
      end
    join_any
    disable fork;
    flag_time = $realtime;
    if (!status_cal_fail) fail("DCO stopped: no cal_fail within 40 ref edges");
    repeat (100) @(posedge ref_clk);
    dco_run = 1'b1;
    repeat (40) @(posedge fb);
    #1;
    if (!status_cal_fail || closed || gate_en || cal_done) fail("DCO restarted: loop closed, gate open or fail lost");
    enable = 1'b0;
    repeat (20) @(posedge pclk);
    #1;
    if (status_cal_fail) fail("DCO stop: cal_fail not cleared by disable");
    $display("DCO stopped in the search: cal_fail after %.0f ns, held with the loop open after restart",
             (flag_time - stop_time) / 1000.0);

    // DCO DEAD FROM RESET
    dco_run = 1'b0;
    start(4.0e9, 8, 16, 1'b0);
    dco_run = 1'b0;
    enable = 1'b1;
    repeat (40) @(posedge ref_clk);
    #1;
    if (!status_cal_fail) fail("DCO dead from reset: no cal_fail within 40 ref edges");
    else $display("DCO dead from reset: cal_fail through the reference domain");
    enable = 1'b0;
    dco_run = 1'b1;

    // DISABLE WITH THE GATE OPEN, at N = 8 where an fb cycle is shortest
    start(2.0e9, 8, 8, 1'b0);
    repeat (4) @(posedge fb);
    #1;
    if (!gate_en) fail("gate_mode 0: gate closed after reset");
    repeat (200) @(posedge fb);
    #1;
    if (!gate_en) fail("gate_mode 0: gate closed after the bias wait");
    enable = 1'b1;
    wait_result(2000, done, failed);
    repeat (100) @(posedge fb);
    locked = 1'b1;
    repeat (20) @(posedge fb);
    if (!gate_second) fail("gate_mode 0: no output clock while closed");
    enable = 1'b0;
    @(negedge gate_en);
    edges_at_gate = out_edges;
    @(negedge closed);
    edges_at_open = out_edges - edges_at_gate;
    gated_at_open = clk_out_edges;
    locked = 1'b0;
    repeat (20) @(posedge fb);
    if (edges_at_open < 3) fail($sformatf("gate fell only %0d output cycles before the loop opened", edges_at_open));
    if (clk_out_edges != gated_at_open) fail("output clock ran after the loop opened");
    if (gate_en || closed || cal_done) fail("disable: gate, loop or cal_done left on");
    $display("disable: gate fell %0d output cycles before the loop opened, output stopped before", edges_at_open);

    // GATE MODE 1 AND FREEZE
    start(4.0e9, 8, 16, 1'b1);
    enable = 1'b1;
    wait_result(2000, done, failed);
    repeat (50) @(posedge fb);
    #1;
    if (gate_en) fail("gate_mode 1: gate open before lock");
    locked = 1'b1;
    repeat (3) @(posedge fb);
    #1;
    if (!gate_en) fail("gate_mode 1: gate closed after lock");
    locked = 1'b0;
    frozen = 1'b1;
    repeat (3) @(posedge fb);
    #1;
    if (!gate_en) fail("gate_mode 1: gate closed when lock fell");
    if (kp != 2'd0) fail("kp not 0 while frozen");
    frozen = 1'b0;
    repeat (3) @(posedge fb);
    $display("gate_mode 1: gate opened at the first lock and stayed open, kp 0 while frozen");

    // GATE MODE 1 FROM AN OPEN GATE
    // The gate opened at reset release with gate_mode 0. A start with gate_mode 1 stops the output before the
    // search moves the band, keeps it stopped until lock and then keeps it open when lock falls.
    start(4.0e9, 8, 16, 1'b0);
    repeat (60) @(posedge fb);
    #1;
    if (!gate_second) fail("gate_mode 0: no output clock before the start");
    gate_stop = 0.0;
    band_move = 0.0;
    gate_mode = 1'b1;
    enable = 1'b1;
    fork
      begin
        @(negedge gate_second);
        gate_stop = $realtime;
      end
      begin
        @(dco_band);
        band_move = $realtime;
      end
    join_none
    repeat (100) @(posedge fb);
    edges_at_gate = clk_out_edges;
    repeat (200) @(posedge fb);
    disable fork;
    if (band_move == 0.0 || gate_stop == 0.0 || gate_stop > band_move)
      fail("gate_mode 1 start: output still running when the band moved");
    wait_result(2000, done, failed);
    repeat (50) @(posedge fb);
    #1;
    if (!done || gate_en || clk_out_edges != edges_at_gate)
      fail($sformatf("gate_mode 1 start: %0d output edges before lock", clk_out_edges - edges_at_gate));
    locked = 1'b1;
    repeat (3) @(posedge fb);
    #1;
    if (!gate_en) fail("gate_mode 1 start: gate closed after lock");
    locked = 1'b0;
    repeat (20) @(posedge fb);
    #1;
    if (!gate_en) fail("gate_mode 1 start: gate closed when lock fell");

    // re-enable
    enable = 1'b0;
    repeat (10) @(posedge fb);
    edges_at_open = clk_out_edges;
    enable = 1'b1;
    wait_result(2000, done, failed);
    repeat (20) @(posedge fb);
    #1;
    if (!done || gate_en || clk_out_edges != edges_at_open) fail("gate_mode 1 re-enable: output before lock");

    // gate_mode written while running
    gate_mode = 1'b0;
    repeat (3) @(posedge fb);
    #1;
    if (!gate_en) fail("gate_mode 0 written before lock: gate not opened");
    gate_mode = 1'b1;
    repeat (3) @(posedge fb);
    #1;
    if (gate_en) fail("gate_mode 1 written before lock: gate not closed");
    locked = 1'b1;
    repeat (3) @(posedge fb);
    locked = 1'b0;
    gate_mode = 1'b0;
    repeat (3) @(posedge fb);
    gate_mode = 1'b1;
    repeat (3) @(posedge fb);
    #1;
    if (!gate_en) fail("gate_mode 1 written after lock: gate closed");
    enable = 1'b0;
    repeat (10) @(posedge fb);
    $display("gate_mode 1 from an open gate: output stopped %.0f ns before the band moved, no output edge until lock",
             (band_move - gate_stop) / 1000.0);

    // NEW TARGET BEFORE THE FIRST LOCK
    // The closed loop has not locked, so a new target starts the search again with the gate kept closed. Once
    // locked, or while the reference monitor holds the loop, a new target leaves the loop closed. With gate_mode 0
    // the gate stays open through the new search.
    start(4.0e9, 8, 16, 1'b1);
    enable = 1'b1;
    wait_result(2000, done, failed);
    repeat (30) @(posedge fb);
    @(negedge fb);
    restart = 1'b1;
    @(negedge fb);
    restart = 1'b0;
    repeat (3) @(posedge fb);
    #1;
    if (closed || cal_done || gate_en || search_band != 4'd8 || dut.phase != dut.SETTLE)
      fail("new target before lock: search not started again from band 8");
    wait_result(2000, done, failed);
    if (!done || gate_en) fail("new target before lock: no second closing, or the gate open");
    @(negedge fb);
    frozen = 1'b1;
    @(negedge fb);
    restart = 1'b1;
    @(negedge fb);
    restart = 1'b0;
    repeat (5) @(posedge fb);
    #1;
    if (!closed || !cal_done) fail("new target while the loop is held: loop opened");
    @(negedge fb);
    frozen = 1'b0;
    locked = 1'b1;
    repeat (3) @(posedge fb);
    #1;
    if (!gate_en) fail("new target before lock: gate not opened at the lock");
    @(negedge fb);
    restart = 1'b1;
    locked = 1'b0;
    @(negedge fb);
    restart = 1'b0;
    repeat (20) @(posedge fb);
    #1;
    if (!closed || !gate_en) fail("new target after lock: loop opened or gate closed");
    enable = 1'b0;
    repeat (10) @(posedge fb);

    start(4.0e9, 8, 16, 1'b0);
    enable = 1'b1;
    wait_result(2000, done, failed);
    repeat (30) @(posedge fb);
    @(negedge fb);
    restart = 1'b1;
    @(negedge fb);
    restart = 1'b0;
    edges_at_gate = 0;
    repeat (100) begin
      @(posedge fb);
      #1;
      if (!gate_en) edges_at_gate++;
    end
    if (closed || edges_at_gate != 0) fail("gate_mode 0, new target before lock: search not restarted or gate closed");

    // gate_mode 1 written with the new target: the gate is still stopping, so the loop stays closed
    wait_result(2000, done, failed);
    repeat (30) @(posedge fb);
    @(negedge fb);
    gate_mode = 1'b1;
    restart = 1'b1;
    @(negedge fb);
    restart = 1'b0;
    repeat (5) @(posedge fb);
    #1;
    if (!closed || gate_en) fail("gate_mode 1 with a new target while the gate was open: loop opened or gate open");
    enable = 1'b0;
    repeat (10) @(posedge fb);
    $display("new target before the first lock: search started again, gate closed with gate_mode 1 and open with 0");

    // OUT OF REACH IN THE CLOSED LOOP
    start(4.0e9, 8, 16, 1'b0);
    enable = 1'b1;
    wait_result(2000, done, failed);
    repeat (20) @(posedge fb);
    out_of_reach = 1'b1;
    @(negedge gate_en);
    edges_at_gate = out_edges;
    @(negedge closed);
    edges_at_open = out_edges - edges_at_gate;
    out_of_reach = 1'b0;
    repeat (5) @(posedge fb);
    #1;
    if (!cal_fail || cal_done || closed || gate_en || search_band != 4'd15)
      fail("out of reach: not failed open on the pinned band");
    if (edges_at_open < 3) fail($sformatf("out of reach: gate fell only %0d output cycles before the loop opened",
                                          edges_at_open));
    enable = 1'b0;
    repeat (4) @(posedge fb);
    #1;
    if (cal_fail || closed) fail("out of reach: not idle after disable");
    $display("out of reach: gate fell %0d output cycles before the loop opened, cal_fail set, open on band %0d", edges_at_open,
             search_band);

    // MANUAL
    start(4.0e9, 8, 16, 1'b1);
    repeat (3) @(posedge fb);
    manual = 1'b1;
    enable = 1'b1;
    repeat (3) @(posedge fb);
    #1;
    if (!closed || !cal_done || search_band != 4'd8) fail("manual: loop not closed at once on the preset");
    else $display("manual: loop closed %0d fb cycles after enable, before the bias wait", 3);
    enable = 1'b0;
    repeat (5) @(posedge fb);
    manual = 1'b0;
    enable = 1'b1;
    wait_result(2000, done, failed);
    if (!done) fail("search after a manual run: no cal_done");

    if (failures == 0) $display("PASS tb_cel_sequencer");
    else $display("FAIL tb_cel_sequencer: %0d failures", failures);
    $finish;
  end

  initial begin
    #100us;
    $display("FAIL tb_cel_sequencer: time-out");
    $finish;
  end

endmodule
