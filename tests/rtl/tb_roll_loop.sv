// Closed-loop testbench of cel_logic around a behavioural DCO whose band steps differ from SHIFT.
`timescale 1ns / 1ps
module tb_roll_loop;
  import cel_common_pkg::*;

  // DCO
  // log f moves by lsb_share a fine LSB, and band b + 1 at fine x runs as band b at x + STEP[b].
  real lsb_share = 0.00087;
  localparam real KP_LSB = 1.3;             // fine LSBs of one kp unit
  localparam real REF_PERIOD = 4.0;
  localparam int  N = 16;
  int  step_lsb [15] = '{170, 175, 180, 165, 170, 200, 205, 166, 172, 175, 180, 185, 190, 195, 200};
  real band_base [16];
  real f_zero;
  string name;
  real drift = 0.0;                          // share of f
  real drift_rate = 0.0;                     // share of f an fb cycle

  logic        ref_clk = 1'b0;
  logic        fb = 1'b0;
  logic        pclk = 1'b0;
  logic        rst_n = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = 8'd0;
  logic [31:0] pwdata = 32'd0;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic [3:0]  band;
  logic [7:0]  fine;
  logic        dith;
  logic [1:0]  kp;
  logic [4:0]  n;
  logic        gate_en;
  logic        rstb;
  logic        lock;
  logic        ref_lost;

  logic        ref_set = 1'b0;
  logic        fb_set = 1'b0;
  logic        pbb = 1'b0;
  logic        slip_r_t = 1'b0;
  logic        slip_f_t = 1'b0;

  int          errors = 0;

  cel_logic dut (.*);

  always #5 pclk = !pclk;

  initial begin
    #1;
    forever begin
      ref_clk = 1'b1;
      #(REF_PERIOD / 2) ref_clk = 1'b0;
      #(REF_PERIOD / 2);
    end
  end

  // A fine or dither change acts at once, and a band change BANK_DELAY after it leaves the logic.
  localparam real HIGH = 0.6;                // fb high time
  localparam real BANK_DELAY = 0.5;

  function automatic real dco_frequency(input real band_code, input real fine_code, input logic decision);
    real code;
    code = band_code + fine_code + (decision ? 1.0 : -1.0) * real'(kp) * KP_LSB;
    return f_zero * $exp(lsb_share * code) * (1.0 + drift);
  endfunction

  // ROLL COST
  // The phase a cycle loses against a cycle run wholly on its final word.
  real roll_cost = 0.0;
  real roll_cost_up_max = 0.0;
  real roll_cost_down_max = 0.0;

  // fb period from the words of the rising and falling edges; phase is carried exactly
  initial begin
    real band_before, band_first, band_final, fine_first, fine_final;
    real f_early, f_first, f_bridge, f_final, cycles, rest, period;
    logic decision;
    band_base[0] = 0.0;
    for (int b = 1; b < 16; b++) band_base[b] = band_base[b-1] + real'(step_lsb[b-1]);
    if (!$value$plusargs("case=%s", name)) name = "drift";

    // The end cases use the LSB of the resized DCO, with fine reaching 6.4 % from mid-code.
    if (name == "top_short") begin
      lsb_share = 0.0005;
      f_zero = 0.97 * 4.0 / $exp(lsb_share * (band_base[15] + 255.0));
    end else if (name == "bottom_short") begin
      lsb_share = 0.0005;
      f_zero = 1.03 * 4.0 / $exp(lsb_share * band_base[0]);
    end else if (name == "top_reachable") begin
      lsb_share = 0.0005;
      f_zero = 4.0 / $exp(lsb_share * (band_base[15] + 250.0));
    end else if (name == "top_by_kp") begin
      lsb_share = 0.0005;
      f_zero = 4.0 / $exp(lsb_share * (band_base[15] + 258.0));
    end else begin
      f_zero = 4.0 / $exp(lsb_share * (band_base[8] + 200.0));
    end
    band_before = band_base[8];
    #1.1;
    forever begin
      fb = 1'b1;
      #0.001;
      decision = pbb;
      band_first = band_base[dut.band_binary];
      fine_first = real'(fine) + real'(dith);
      #(HIGH - 0.001) fb = 1'b0;
      #0.001;
      band_final = band_base[dut.band_binary];
      fine_final = real'(fine) + real'(dith);
      f_early = dco_frequency(band_before, fine_first, decision);
      f_first = dco_frequency(band_first, fine_first, decision);
      f_bridge = dco_frequency(band_first, fine_final, decision);
      f_final = dco_frequency(band_final, fine_final, decision);
      cycles = f_early * BANK_DELAY + f_first * (HIGH - BANK_DELAY) + f_bridge * BANK_DELAY;
      rest = (real'(N) - cycles) / f_final;
      period = HIGH + BANK_DELAY + rest;
      roll_cost = period - real'(N) / f_final;
      if (band_final > band_before) begin
        if (roll_cost > roll_cost_up_max) roll_cost_up_max = roll_cost;
      end else if (band_final < band_before) begin
        if (roll_cost > roll_cost_down_max) roll_cost_down_max = roll_cost;
      end
      if (f_first > f_final + 1e-9 && f_first > f_early + 1e-9 || f_bridge > f_final + 1e-9 && f_bridge > f_early + 1e-9) begin
        $display("FAIL %0.1f us a word between the ends is faster than both", $realtime / 1000.0);
        errors++;
      end
      #(period - HIGH - 0.001);
      band_before = band_final;
      drift = drift + drift_rate;
    end
  end

  // BEHAVIOURAL DETECTOR
  always @(posedge ref_clk) begin
    if (rstb) begin
      if (ref_set) slip_r_t <= #0.03 !slip_r_t;
      else begin
        ref_set = 1'b1;
        if (!fb_set) pbb <= #0.03 1'b1;
      end
    end
  end

  always @(posedge fb) begin
    if (rstb) begin
      if (fb_set) slip_f_t <= #0.03 !slip_f_t;
      else begin
        fb_set = 1'b1;
        if (!ref_set) pbb <= #0.03 1'b0;
      end
    end
  end

  always @(posedge ref_set or posedge fb_set) begin
    if (ref_set && fb_set) begin
      #0.05;
      ref_set = 1'b0;
      fb_set = 1'b0;
    end
  end

  always @(negedge rstb) begin
    ref_set = 1'b0;
    fb_set = 1'b0;
    pbb = 1'b0;
    slip_r_t = 1'b0;
    slip_f_t = 1'b0;
  end

  task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
    @(posedge pclk);
    #0.1;
    psel = 1'b1;
    pwrite = 1'b1;
    paddr = address;
    pwdata = data;
    @(posedge pclk);
    #0.1;
    penable = 1'b1;
    @(posedge pclk);
    #0.1;
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
    @(posedge pclk);
    #0.1;
    psel = 1'b1;
    paddr = address;
    @(posedge pclk);
    #0.1;
    penable = 1'b1;
    #0.1;
    data = prdata;
    @(posedge pclk);
    #0.1;
    psel = 1'b0;
    penable = 1'b0;
  endtask

  // ROLL RECORD
  // Slips are counted from a roll until the next roll, per boundary and crossing.
  int crossings [15];
  int first_slips [15];
  int later_slips [15];
  int later_rolls = 0;
  int current = -1;
  int slips_total = 0;
  int rolls_total = 0;
  int lock_drops = 0;
  real last_ref = 0.0;
  real phase_error = 0.0;
  real worst_phase = 0.0;
  real roll_time = 0.0;
  int  lock_time [$];

  // fb edge time against the nearest ref edge, positive when fb lags
  always @(posedge ref_clk) last_ref = $realtime;
  always @(posedge fb) begin
    phase_error = $realtime - last_ref;
    if (phase_error > REF_PERIOD / 2) phase_error = phase_error - REF_PERIOD;
    if (dut.closed && (phase_error > worst_phase || -phase_error > worst_phase)) worst_phase = phase_error > 0 ? phase_error : -phase_error;
  end

  always @(posedge lock) if (roll_time > 0.0) begin
    $display("%0.1f us locked again %0.0f fb cycles after the roll, worst phase error since %0.0f ps",
             $realtime / 1000.0, ($realtime - roll_time) / REF_PERIOD, worst_phase * 1000.0);
  end

  always @(negedge lock) begin
    lock_drops++;
    $display("%0.1f us lock dropped", $realtime / 1000.0);
  end

  always @(posedge fb) begin
    if (dut.rolled) begin
      $display("%0.1f us worst phase error before the roll %0.0f ps", $realtime / 1000.0, worst_phase * 1000.0);
      worst_phase = 0.0;
      roll_time = $realtime;
      current = dut.loop_filter.roll_up ? dut.loop_filter.band_state : dut.loop_filter.band_state - 1;
      crossings[current]++;
      rolls_total++;
      if (crossings[current] > 1) later_rolls++;
      $display("%0.1f us roll %s across boundary %0d, crossing %0d, entry %0d", $realtime / 1000.0,
               dut.loop_filter.roll_up ? "up" : "down", current, crossings[current],
               dut.loop_filter.roll_up ? dut.loop_filter.table_up[current] : dut.loop_filter.table_down[current]);
    end
    if (dut.slips_ref != 3'd0 || dut.slip_fb_applied) begin
      slips_total++;
      if (current >= 0) begin
        if (crossings[current] == 1) first_slips[current]++;
        else later_slips[current]++;
      end
    end
  end

  initial begin
    for (int b = 0; b < 15; b++) begin
      crossings[b] = 0;
      first_slips[b] = 0;
      later_slips[b] = 0;
    end
    #50 rst_n = 1'b1;
    if (name == "drift") drift_case();
    else if (name == "top_short" || name == "bottom_short" || name == "top_reachable" || name == "top_by_kp") end_case();
    else begin
      $display("FAIL unknown case %s", name);
      errors++;
    end
    if (errors == 0) $display("PASS");
    else $display("FAIL %0d errors", errors);
    $finish;
  end

  // TARGET AT THE END OF THE RANGE
  // The band search closes on the end band, and the loop must either lock or, when the end of fine falls short,
  // raise cal_fail and open on that band well within the cold-start time.
  task automatic end_case();
    real enabled;
    real failed_at;
    logic [31:0] word;
    bit ever_locked;
    int end_band;
    int pinned_most;
    end_band = name == "bottom_short" ? 0 : 15;
    ever_locked = 1'b0;
    failed_at = 0.0;
    pinned_most = 0;
    apb_write(ADDRESS_TARGET, 32'(N));
    apb_write(ADDRESS_CONTROL, 32'd1);
    enabled = $realtime;
    while ($realtime - enabled < 8000.0) begin
      @(posedge fb);
      if (lock) ever_locked = 1'b1;
      if (dut.cal_fail && failed_at == 0.0) failed_at = $realtime;
      if (int'(dut.pinned_count) > pinned_most) pinned_most = int'(dut.pinned_count);
    end
    apb_read(ADDRESS_STATUS, word);
    // The pull-in overshoots into the top 4 LSBs for longer than a lock window, but without a slip.
    if (name == "top_reachable") begin
      $display("target at band 15 fine 250: at the top for up to %0d cycles, STATUS 0x%08h, band %0d fine %0d",
               pinned_most, word, dut.band_binary, fine);
      if (!lock || word[4] || dut.band_binary != 4'd15 || pinned_most <= 64) begin
        $display("FAIL reachable target at the top: not locked on band 15, cal_fail, or never a lock window at the top");
        errors++;
      end
    end else begin
      // Fine 258 is reached only with kp added, so the phase holds without a slip and only the long count fails it.
      if (name == "top_by_kp")
        $display("target 3 LSBs above the top of band 15: cal_fail %.2f us after enable, STATUS 0x%08h, loop %0s on band %0d fine %0d",
                 (failed_at - enabled) / 1000.0, word, rstb ? "closed" : "open", dut.band_binary, fine);
      else
        $display("end of band %0d 3 %% short of the target: cal_fail %.2f us after enable, STATUS 0x%08h, loop %0s on band %0d fine %0d",
                 end_band, (failed_at - enabled) / 1000.0, word, rstb ? "closed" : "open", dut.band_binary, fine);
      if (failed_at == 0.0 || failed_at - enabled > (name == "top_by_kp" ? 5000.0 : 2500.0)) begin
        $display("FAIL no cal_fail in time");
        errors++;
      end
      if (!word[4] || word[3] || rstb || gate_en || ever_locked || dut.band_binary != 4'(end_band) || fine != 8'd128) begin
        $display("FAIL not failed open on band %0d with fine 128", end_band);
        errors++;
      end
    end
  endtask

  task automatic drift_case();
    apb_write(ADDRESS_GAIN, {8'd0, 8'd12, 8'd16, 8'd1});
    apb_write(ADDRESS_LOCK, 32'd32);
    apb_write(ADDRESS_TARGET, 32'(N));
    apb_write(ADDRESS_CODE, {16'd0, 8'd200, 8'd8});
    apb_write(ADDRESS_CONTROL, 32'd3);
    wait (lock);
    $display("%0.1f us locked at band %0d fine %0d", $realtime / 1000.0, dut.band_binary, fine);

    // drift down 5 % and up to +2 %, twice: two crossings of boundary 8 each way
    repeat (2) begin
      drift_rate = -0.00001;
      wait (drift <= -0.05);
      drift_rate = 0.00001;
      wait (drift >= 0.02);
    end
    drift_rate = 0.0;
    repeat (200) @(posedge fb);

    $display("lock drops %0d", lock_drops);
    $display("phase lost a roll: up %0.0f ps, down %0.0f ps at most", roll_cost_up_max * 1000.0,
             roll_cost_down_max * 1000.0);
    $display("rolls %0d, slips %0d; boundary 8: crossings %0d, slips after the first %0d, after later ones %0d, entries %0d up and %0d down against %0d",
             rolls_total, slips_total, crossings[8], first_slips[8], later_slips[8], dut.loop_filter.table_up[8],
             dut.loop_filter.table_down[8], step_lsb[8]);
    if (crossings[8] < 4) begin
      $display("FAIL boundary 8 crossed %0d times, expected 4", crossings[8]);
      errors++;
    end
    if (later_slips[8] != 0) begin
      $display("FAIL %0d slips after later crossings of boundary 8", later_slips[8]);
      errors++;
    end
    // this DCO's step is the same both ways, so both entries learn it
    if (dut.loop_filter.table_up[8] < 8'(step_lsb[8] - 3) || dut.loop_filter.table_up[8] > 8'(step_lsb[8] + 3)
        || dut.loop_filter.table_down[8] < 8'(step_lsb[8] - 3) || dut.loop_filter.table_down[8] > 8'(step_lsb[8] + 3)) begin
      $display("FAIL entries 8 are %0d up and %0d down, the band step is %0d", dut.loop_filter.table_up[8],
               dut.loop_filter.table_down[8], step_lsb[8]);
      errors++;
    end
    if (!lock) begin
      $display("FAIL not locked at the end");
      errors++;
    end

    // A SHIFT write of the value already loaded reloads the learned steps.
    apb_write(ADDRESS_SHIFT, 32'(SHIFT_RESET));
    repeat (20) @(posedge fb);
    $display("SHIFT write of the loaded %0d: entries 8 are %0d up and %0d down", SHIFT_RESET,
             dut.loop_filter.table_up[8], dut.loop_filter.table_down[8]);
    if (dut.loop_filter.table_up[8] != SHIFT_RESET || dut.loop_filter.table_down[8] != SHIFT_RESET) begin
      $display("FAIL learned steps not reloaded");
      errors++;
    end
  endtask

  initial begin
    #2000000;
    $display("FAIL time-out");
    $finish;
  end

endmodule
