// Testbench of cel_logic with a behavioural detector: missing edges, loss of reference, slips and registers.
`timescale 1ns / 1ps
module tb_logic;
  import cel_common_pkg::*;

  // CLOCKS AND STIMULUS
  real         ref_period = 4.0;
  real         fb_period = 4.0;
  real         fb_wobble = 0.004;     // every other fb edge late, so the decisions alternate
  bit          fb_running = 1;
  bit          fb_follows_band = 0;   // fb period set by the band and n, for the search
  real         band_at_eight = 8.4;   // band that puts fb on the reference at N = 8
  int          skip_first = -1;       // ref edges with index in [skip_first, skip_last] are left out
  int          skip_last = -1;
  int          ref_index = 0;
  int          fb_index = 0;
  int          ref_edges = 0;
  int          fb_edges = 0;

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

  // BEHAVIOURAL DETECTOR
  logic        ref_set = 1'b0;
  logic        fb_set = 1'b0;
  logic        pbb = 1'b0;
  logic        slip_r_t = 1'b0;
  logic        slip_f_t = 1'b0;
  int          ref_slips_made = 0;
  int          fb_slips_made = 0;

  int          errors = 0;

  cel_logic dut (.*);

  real         pclk_half = 5.0;

  always #(pclk_half) pclk = !pclk;

  initial begin
    #1;
    forever begin
      if (ref_index < skip_first || ref_index > skip_last) begin
        ref_clk = 1'b1;
        ref_edges++;
      end
      #(ref_period / 2) ref_clk = 1'b0;
      #(ref_period / 2) ref_index++;
    end
  end

  // fb edges fall half a wobble before the ref grid, and every other one a wobble later
  initial begin
    real next_edge;
    next_edge = 1.0 - fb_wobble / 2;
    forever begin
      #(next_edge + ((fb_index % 2 == 1) ? fb_wobble : 0.0) - $realtime);
      if (fb_running) begin
        fb = 1'b1;
        fb_edges++;
      end
      #0.6 fb = 1'b0;
      if (fb_follows_band) fb_period = 4.0 * (1.13 ** (band_at_eight - real'(dut.band_binary))) * real'(n) / 8.0;
      fb_index++;
      next_edge = next_edge + fb_period;
    end
  end

  // Latches set on their edge; a second edge on a set latch toggles its slip output. Both set
  // clear both after 50 ps. Outputs move 30 ps after their edge. rstb low clears the latches, the
  // decision and the toggles.
  always @(posedge ref_clk) begin
    if (rstb) begin
      if (ref_set) begin
        slip_r_t <= #0.03 !slip_r_t;
        ref_slips_made++;
      end else begin
        ref_set = 1'b1;
        if (!fb_set) pbb <= #0.03 1'b1;
      end
    end
  end

  always @(posedge fb) begin
    if (rstb) begin
      if (fb_set) begin
        slip_f_t <= #0.03 !slip_f_t;
        fb_slips_made++;
      end else begin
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

  // APB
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

  task automatic fb_cycles(input int count);
    repeat (count) @(posedge fb);
    #0.3;
  endtask

  task automatic check(input string label, input bit condition);
    if (!condition) begin
      $display("FAIL %s", label);
      errors++;
    end else $display("ok %s", label);
  endtask

  logic [3:0]  close_band = 4'd8;

  task automatic close_loop(input logic [7:0] window);
    apb_write(ADDRESS_GAIN, {8'd0, 8'd12, 8'd16, 8'd1});   // kf 12, ki 16, kp 1
    apb_write(ADDRESS_LOCK, {24'd0, window});
    apb_write(ADDRESS_CODE, {16'd0, 8'd128, 4'd0, close_band});
    apb_write(ADDRESS_CONTROL, 32'd3);                      // enable, manual
    wait (rstb);
  endtask

  // MONITORS
  int  rstb_pulses = 0;
  real rstb_fall = 0.0;
  real rstb_width = 0.0;
  bit  watch_rstb = 0;
  int  applied_fb = 0;
  int  applied_ref = 0;
  int  multiple_ref = 0;
  int  empty_cycles = 0;
  bit  lock_dropped = 0;
  bit  ref_lost_seen = 0;
  bit  watch_lock = 0;

  always @(negedge rstb) if (watch_rstb) rstb_fall = $realtime;
  always @(posedge rstb) if (watch_rstb) begin
    rstb_pulses++;
    rstb_width = $realtime - rstb_fall;
  end

  always @(posedge fb) begin
    if (dut.slip_fb_applied) applied_fb++;
    applied_ref += dut.slips_ref;
    if (dut.slips_ref > 3'd1) multiple_ref++;
    if (dut.closed && dut.ref_monitor.empty) empty_cycles++;
    if (watch_lock && !lock) lock_dropped = 1;
    if (ref_lost) ref_lost_seen = 1;
  end

  // known outputs from the first pclk and fb edges of reset on
  task automatic check_known(input string label);
    if (^{band, fine, dith, kp, n, gate_en, rstb, lock, ref_lost, prdata, pready, pslverr} === 1'bx) begin
      $display("FAIL unknown output %s: band %b fine %b dith %b kp %b n %b gate_en %b rstb %b lock %b ref_lost %b prdata %h pready %b pslverr %b",
               label, band, fine, dith, kp, n, gate_en, rstb, lock, ref_lost, prdata, pready, pslverr);
      errors++;
    end
  endtask

  // CASES
  string       name;
  logic [31:0] word;
  int          fine_low;
  int          fine_high;
  real         t_missing;
  real         t_flag;
  int          edges_at;

  initial begin
    if (!$value$plusargs("case=%s", name)) name = "none";
    $display("case %s", name);
    #30;

      // RESET
    if (name == "reset") begin
        check_known("in reset");
        #50 rst_n = 1'b1;
        fb_cycles(3);
        check_known("after reset");
        apb_read(ADDRESS_STATUS, word);
        check($sformatf("STATUS after reset 0x%08h: n_now 8, flags 0 or stopped", word), word == 32'h0000_0800
              || word == 32'h0000_0880);
        apb_read(ADDRESS_CODE, word);
        check($sformatf("CODE after reset 0x%08h: band 8, fine 128", word), word == 32'h0000_8008);
        apb_write(ADDRESS_SLEW, 32'd1234);
        apb_read(ADDRESS_SLEW, word);
        check("SLEW reads back 1234", word == 32'd1234);
        fb_cycles(20);
        check("SLEW reaches the fb domain", dut.control.slew == 16'd1234);
        check("open loop: rstb low, kp 0", !rstb && kp == 2'd0);
        skip_first = ref_index + 1;
        skip_last = skip_first + 9;
        fb_cycles(15);
        check("no ref_lost while the loop is open", !ref_lost_seen);
        close_loop(8'd16);
        fb_cycles(40);
        check_known("closed");
        check("loop closed and locked with the detector alternating", lock && rstb && kp == 2'd1);

      // ONE MISSING EDGE IN LOCK
    end else if (name == "single_missing_edge") begin
        #50 rst_n = 1'b1;
        close_loop(8'd16);
        fb_cycles(60);
        check("locked before the missing edge", lock);
        fine_low = fine;
        fine_high = fine;
        watch_rstb = 1;
        watch_lock = 1;
        applied_fb = 0;
        applied_ref = 0;
        skip_first = ref_index + 5;
        skip_last = skip_first;
        repeat (80) begin
          @(posedge fb);
          #0.3;
          if (fine < fine_low) fine_low = fine;
          if (fine > fine_high) fine_high = fine;
        end
        $display("fine %0d to %0d, rstb pulses %0d of %.2f ns, fb slips made %0d, applied %0d",
                 fine_low, fine_high, rstb_pulses, rstb_width, fb_slips_made, applied_fb);
        check("the detector made an fb slip", fb_slips_made >= 1);
        check("no slip applied", applied_fb == 0 && applied_ref == 0);
        check("fine within one LSB", fine_high - fine_low <= 1);
        check("detector rearmed once for one fb cycle", rstb_pulses == 1 && rstb_width > 3.9 && rstb_width < 4.1);
        check("lock held", !lock_dropped);
        check("ref_lost stayed low", !ref_lost_seen);
        apb_read(ADDRESS_STATUS, word);
        check($sformatf("STATUS 0x%08h: locked, no lock_lost, no ref_lost", word), word[2:0] == 3'b001 && !word[6]);

      // LASTING OUTAGE AND RETURN
    end else if (name == "outage") begin
        #50 rst_n = 1'b1;
        close_loop(8'd16);
        fb_cycles(60);
        check("locked before the outage", lock);
        watch_rstb = 1;
        skip_first = ref_index + 3;
        skip_last = skip_first + 39;
        wait (ref_index == skip_first);
        t_missing = $realtime;
        wait (ref_lost);
        t_flag = $realtime;
        $display("ref_lost %.1f ref periods after the first missing edge", (t_flag - t_missing) / ref_period);
        check("ref_lost within 16 reference periods", t_flag - t_missing <= 16 * ref_period);
        fb_cycles(2);
        fine_low = fine;
        fine_high = band;
        check("kp forced to 0", kp == 2'd0);
        check("lock dropped", !lock);
        apb_read(ADDRESS_STATUS, word);
        check($sformatf("STATUS 0x%08h in the outage: ref_lost sticky and live", word), word[2] && word[6]);
        check("no rearm during the outage", rstb_pulses == 0);
        while (ref_index <= skip_last) begin
          @(posedge fb);
          #0.3;
          if (fine != fine_low || band != fine_high || kp != 2'd0) begin
            $display("FAIL code or kp moved in the outage: band %0d fine %0d kp %0d", band, fine, kp);
            errors++;
            break;
          end
        end
        edges_at = ref_edges;
        wait (!ref_lost);
        $display("loop resumed after %0d good ref edges", ref_edges - edges_at);
        check("resume after 16 to 18 good ref edges", ref_edges - edges_at >= 16 && ref_edges - edges_at <= 18);
        check("code held through the outage", fine == fine_low && band == fine_high);
        fb_cycles(3);
        check("detector rearmed once", rstb_pulses == 1 && rstb_width > 3.9 && rstb_width < 4.1);
        // the acquisition gear takes six stages of 16 alternating cycles before lock qualifies
        fb_cycles(100);
        check("kp back and locked again", kp == 2'd1 && lock);
        apb_read(ADDRESS_STATUS, word);
        check($sformatf("STATUS 0x%08h after the return: ref_lost sticky only", word), word[2] && !word[6] && word[0]);
        apb_write(ADDRESS_STATUS, 32'h4);
        apb_read(ADDRESS_STATUS, word);
        check($sformatf("STATUS 0x%08h after write 1 to clear", word), !word[2]);

      // FB-FASTER SLIPS WHILE ACQUIRING
    end else if (name == "fb_faster") begin
        fb_period = 3.8;
        #50 rst_n = 1'b1;
        close_loop(8'd16);
        fb_cycles(8);
        watch_rstb = 1;
        fb_slips_made = 0;
        applied_fb = 0;
        empty_cycles = 0;
        fb_cycles(200);
        // slips made in the last three cycles are still in the synchroniser
        $display("fb slips made %0d, applied %0d, empty cycles %0d", fb_slips_made, applied_fb, empty_cycles);
        check("fb slips seen", fb_slips_made >= 8);
        check("every fb slip applied", applied_fb >= fb_slips_made - 1 && applied_fb <= fb_slips_made);
        check("empty cycles held the slips", empty_cycles >= fb_slips_made - 1);
        check("no ref_lost, no rearm", !ref_lost_seen && rstb_pulses == 0);

      // REF-FASTER SLIPS, ONE AND SEVERAL IN AN FB CYCLE
    // fb does not follow the code here, so the slips drive the integrator up by about 2000 LSBs. It starts in
    // band 0 to stay clear of the top of band 15, where the pinned loop would raise cal_fail and open.
    end else if (name == "ref_faster") begin
        close_band = 4'd0;
        fb_period = 4.2;
        #50 rst_n = 1'b1;
        close_loop(8'd16);
        fb_cycles(8);
        ref_slips_made = 0;
        applied_ref = 0;
        fb_cycles(200);
        $display("ref slips made %0d, applied %0d", ref_slips_made, applied_ref);
        check("ref slips seen", ref_slips_made >= 8);
        check("every ref slip applied", applied_ref >= ref_slips_made - 1 && applied_ref <= ref_slips_made);
        check("no ref_lost", !ref_lost_seen);

        // fb at 100 MHz sees 2.5 ref edges a cycle, 1.5 ref slips a cycle
        fb_period = 10.0;
        fb_cycles(10);
        ref_slips_made = 0;
        applied_ref = 0;
        multiple_ref = 0;
        fb_cycles(100);
        $display("fb at 100 MHz: ref slips made %0d, applied %0d, cycles with several %0d", ref_slips_made,
                 applied_ref, multiple_ref);
        check("several slips in one fb cycle counted", multiple_ref >= 10);
        check("slips counted, not cancelled", applied_ref >= ref_slips_made - 3 && applied_ref <= ref_slips_made + 3);
        check("no ref_lost", !ref_lost_seen);

      // NEW TARGET WAITS FOR A FULL LOCK WINDOW
    end else if (name == "wait_lock_target") begin
        #50 rst_n = 1'b1;
        close_loop(8'd32);
        fb_cycles(60);
        check("locked before the new target", lock);
        watch_lock = 0;
        apb_write(ADDRESS_SLEW, 32'd40);
        apb_write(ADDRESS_TARGET, 32'd12);
        wait (!lock);
        edges_at = fb_edges;
        fine_low = 0;
        while (n != 5'd12) begin
          @(posedge fb);
          #0.3;
          if (lock) fine_low = 1;
        end
        $display("n reached 12 %0d fb cycles after lock dropped", fb_edges - edges_at);
        check("n ramps to 12 in 4 steps of 40 fb cycles", fb_edges - edges_at >= 150 && fb_edges - edges_at <= 165);
        check("no lock during the ramp", fine_low == 0);
        edges_at = fb_edges;
        wait (lock);
        $display("relocked %0d fb cycles after the last N step", fb_edges - edges_at);
        // the last step rolls the band, which enters the gear at kd 4: three stages of 16 cycles
        check("locked again 48 to 50 fb cycles after the last step", fb_edges - edges_at >= 48 && fb_edges - edges_at <= 50);
        apb_read(ADDRESS_STATUS, word);
        check($sformatf("STATUS 0x%08h: n_now 12, locked, no lock_lost", word), word[12:8] == 5'd12 && word[1:0] == 2'b01);
        // the same target again keeps lock
        watch_lock = 1;
        lock_dropped = 0;
        apb_write(ADDRESS_TARGET, 32'd12);
        fb_cycles(20);
        check("the same target keeps lock", !lock_dropped);
    // BAND SEARCH AND PRESET
    // fb runs 13 % faster a band, with the target between bands 8 and 9 (nearer 8).
    end else if (name == "search") begin
        fb_follows_band = 1;
        #50 rst_n = 1'b1;
        apb_write(ADDRESS_CONTROL, 32'd1);                      // enable, search
        wait (rstb);
        #0.5;
        $display("loop closed on band %0d fine %0d after %.0f ns", dut.band_binary, fine, $realtime);
        check("closed on the band nearest the target with fine above mid-code", dut.band_binary == 4'd8 && fine > 8'd128
              && fine <= 8'd208);
        apb_read(ADDRESS_STATUS, word);
        check($sformatf("STATUS 0x%08h: cal_done, no cal_fail", word), word[3] && !word[4]);

    // TARGET WRITTEN DURING THE SEARCH
    // Band 3.4 runs at the reference for N = 8 and band 9.1 for N = 16. The search starts for N = 8, where band 8
    // is too fast, and the target becomes 16 in the second step. The search must start again and close on band 9,
    // while the first step's verdict would lead it down to band 7.
    end else if (name == "search_restart") begin
        fb_follows_band = 1;
        band_at_eight = 3.4;
        #50 rst_n = 1'b1;
        apb_write(ADDRESS_CONTROL, 32'd1);
        wait (dut.sequencer.bit_index == 2'd2 && dut.sequencer.phase == dut.sequencer.COUNT);
        apb_write(ADDRESS_TARGET, 32'd16);
        t_missing = $realtime;
        wait (rstb);
        #0.5;
        $display("target 16 written in the second search step: loop closed on band %0d fine %0d %.0f ns later",
                 dut.band_binary, fine, $realtime - t_missing);
        check("search restarted and closed on band 9 with fine within an edge above mid-code", dut.band_binary == 4'd9
              && fine >= 8'd128 && fine <= 8'd160);
        check("a whole search after the write", $realtime - t_missing > 4 * 40 * ref_period);
        apb_read(ADDRESS_STATUS, word);
        check($sformatf("STATUS 0x%08h: cal_done, n_now 16", word), word[3] && !word[4] && word[12:8] == 5'd16);

        // A target written after the search but before the first lock starts the search again. With gate_mode 0
        // the gate stays open through it, as through the first search.
        check("not locked after the search", !lock);
        apb_write(ADDRESS_SLEW, 32'd16);
        apb_write(ADDRESS_TARGET, 32'd15);
        fine_low = 0;
        fine_high = 0;
        repeat (60) begin
          @(posedge fb);
          #0.3;
          if (!rstb && !dut.cal_done && dut.sequencer.phase == dut.sequencer.SETTLE) fine_low++;
          if (!gate_en) fine_high++;
        end
        check($sformatf("target after the search, before lock: search started again at N %0d, gate closed %0d cycles",
                        n, fine_high), fine_low > 0 && n == 5'd15 && fine_high == 0);

    // STOPPED DCO
    end else if (name == "dco_stopped") begin
        #50 rst_n = 1'b1;
        close_loop(8'd16);
        fb_cycles(40);
        apb_read(ADDRESS_STATUS, word);
        check($sformatf("STATUS 0x%08h with fb running: no cal_fail", word), !word[4]);
        fb_running = 0;
        #(20 * ref_period);
        apb_read(ADDRESS_STATUS, word);
        check($sformatf("STATUS 0x%08h with fb stopped: cal_fail", word), word[4]);
        fb_running = 1;
        fb_cycles(20);
        apb_read(ADDRESS_STATUS, word);
        check($sformatf("STATUS 0x%08h with fb running again: cal_fail kept, loop open", word), word[4] && !rstb);
        apb_write(ADDRESS_CONTROL, 32'd0);
        fb_cycles(20);
        apb_read(ADDRESS_STATUS, word);
        check($sformatf("STATUS 0x%08h after enable cleared: no cal_fail, stopped", word), !word[4] && word[7]);
        apb_write(ADDRESS_CONTROL, 32'd3);
        fb_cycles(20);
        check("loop closes again", rstb);

        // enable cleared while fb is stopped: stopped from the reference side, cal_fail held until fb runs
        apb_read(ADDRESS_STATUS, word);
        check($sformatf("STATUS 0x%08h closed: not stopped", word), !word[7] && !word[4]);
        fb_running = 0;
        #(20 * ref_period);
        apb_write(ADDRESS_CONTROL, 32'd0);
        apb_read(ADDRESS_STATUS, word);
        check($sformatf("STATUS 0x%08h enable cleared with fb stopped: stopped and cal_fail", word), word[7] && word[4]);
        fb_running = 1;
        fb_cycles(20);
        apb_read(ADDRESS_STATUS, word);
        check($sformatf("STATUS 0x%08h fb running again: stopped, no cal_fail", word), word[7] && !word[4]);

    // STOP STATUS
    // A read right after an enabling write must not see the stop from before it, and a disable shows within
    // a few reads, with the loop open and the gate closed.
    end else if (name == "stop_status") begin
        #50 rst_n = 1'b1;
        fb_cycles(20);
        apb_read(ADDRESS_STATUS, word);
        check($sformatf("STATUS 0x%08h idle after reset: stopped", word), word[7]);
        apb_write(ADDRESS_GAIN, {8'd0, 8'd12, 8'd16, 8'd1});
        apb_write(ADDRESS_LOCK, 32'd16);
        apb_write(ADDRESS_CODE, {16'd0, 8'd128, 4'd0, 4'd8});
        apb_write(ADDRESS_CONTROL, 32'd7);                      // enable, manual, gate_mode 1
        apb_read(ADDRESS_STATUS, word);
        check($sformatf("STATUS 0x%08h at once after the enabling write: not stopped", word), !word[7]);
        fb_cycles(60);
        check("closed and locked", rstb && lock && gate_en);
        apb_write(ADDRESS_CONTROL, 32'd0);
        edges_at = 0;
        word = 32'd0;
        while (!word[7] && edges_at < 100) begin
          apb_read(ADDRESS_STATUS, word);
          edges_at++;
        end
        $display("stopped read at the %0d. read after the disable", edges_at);
        check("stopped within 4 reads", word[7] && edges_at <= 4);
        check("loop open and gate closed when the stop is read", !dut.closed && !gate_en);

    // LOOP CLOSED AROUND THE START OF THE REFERENCE
    end else if (name == "late_reference") begin
        skip_first = 0;
        skip_last = 1000000;
        #50 rst_n = 1'b1;
        close_loop(8'd16);
        skip_last = ref_index;
        fine_low = 0;
        repeat (20) begin
          @(posedge fb);
          #0.3;
          if (dut.frozen) fine_low++;
        end
        check($sformatf("reference from the cycle after closing: %0d cycles held", fine_low), fine_low == 0);
        fb_cycles(60);
        check("no ref_lost, locked", !ref_lost_seen && lock);

        apb_write(ADDRESS_CONTROL, 32'd0);
        skip_first = ref_index + 1;
        skip_last = 1000000;
        fb_cycles(5);
        apb_write(ADDRESS_CONTROL, 32'd3);
        wait (rstb);
        fb_cycles(8);
        check("closing without a reference sets ref_lost", ref_lost);
        skip_last = ref_index;
        edges_at = ref_edges;
        wait (!ref_lost);
        check("resumes after 16 to 18 ref edges", ref_edges - edges_at >= 16 && ref_edges - edges_at <= 18);
        edges_at = fb_edges;
        while (!lock && fb_edges - edges_at < 300) @(posedge fb);
        $display("locked %0d fb cycles after the resume", fb_edges - edges_at);
        // six gear stages of 16 alternating cycles, then the qualified window
        check("locked 96 to 104 fb cycles after the resume", lock && fb_edges - edges_at >= 96 && fb_edges - edges_at <= 104);

    // TARGET AND ENABLE IN ONE CROSSING
    // With a fast bus the GAIN write starts a crossing and both fields follow in the next one. n
    // must reach the divider a cycle before the loop closes, so the first closed fb period is a
    // whole one at the new N.
    end else if (name == "close_with_target") begin
        pclk_half = 0.25;
        #50 rst_n = 1'b1;
        fb_cycles(10);
        apb_write(ADDRESS_GAIN, {8'd0, 8'd12, 8'd16, 8'd1});
        apb_write(ADDRESS_TARGET, 32'd16);
        apb_write(ADDRESS_CONTROL, 32'd3);
        fine_low = 0;
        fine_high = 0;
        while (!rstb) begin
          @(posedge fb);
          fine_low = fine_high;
          fine_high = n;
        end
        $display("n %0d one fb edge before the closing edge, %0d at it", fine_low, fine_high);
        check("n at 16 an fb cycle before the loop closes", fine_low == 16);

    // TARGET LANDING AROUND THE FIRST LOCK
    // A search start with gate_mode 1 at N = 8, and TARGET 16 written write_delay ns after fb edge write_edge.
    // Without write_edge the run gives the edge at which lock first rises. pclk_half moves the bus clock against
    // fb, so that the landings reach every fb edge near the lock edge. A target that lands before that edge restarts
    // the search with the gate closed, and one that lands on it or later is a ramp with the gate open.
    end else if (name == "target_on_lock") begin
        int write_edge;
        int lock_edge;
        int landed;
        int opened_open;
        int closed_falls;
        real write_delay;
        if (!$value$plusargs("write_edge=%d", write_edge)) write_edge = -1;
        if (!$value$plusargs("write_delay=%f", write_delay)) write_delay = 0.0;
        if ($value$plusargs("pclk_half=%f", pclk_half)) $display("pclk half period %.2f ns", pclk_half);
        if (!$value$plusargs("lock_edge=%d", lock_edge)) lock_edge = -1;
        #50 rst_n = 1'b1;
        apb_write(ADDRESS_LOCK, 32'd16);
        apb_write(ADDRESS_CONTROL, 32'd5);                      // enable, gate_mode 1, search
        if (write_edge < 0) begin
          wait (lock);
          $display("lock edge %0d", fb_edges);
          check("gate closed until lock", !gate_en);
        end else begin
          wait (fb_edges == write_edge);
          #(write_delay);
          fork
            apb_write(ADDRESS_TARGET, 32'd16);
          join_none
          @(dut.control.target_n);
          landed = fb_edges;
          opened_open = 0;
          closed_falls = 0;
          repeat (40) begin
            @(posedge fb);
            #0.3;
            if (gate_en && !dut.closed) opened_open++;
            if (!dut.closed) closed_falls++;
          end
          if (landed < lock_edge) begin
            $display("target landed at offset %0d from the lock edge: search restarted", landed - lock_edge);
            check("loop opened for the new search", closed_falls > 30);
            check("gate closed through the restart", !gate_en && opened_open == 0);
            wait (lock);
            check("locked at the new target after the new search", n == 5'd16 && !gate_en);
            fb_cycles(3);
            check("gate opened at the new lock", gate_en);
          end else begin
            $display("target landed at offset %0d from the lock edge: ramp", landed - lock_edge);
            check("loop kept closed", closed_falls == 0);
            check("gate open from the lock on", gate_en && opened_open == 0);
            wait (n == 5'd9);
            check("n ramping toward the new target with the gate open", gate_en && dut.closed);
          end
        end

    // NO REFERENCE FROM RESET ON
    end else if (name == "no_reference") begin
        skip_first = 0;
        skip_last = 1000000;
        #50 rst_n = 1'b1;
        close_loop(8'd16);
        edges_at = fb_edges;
        wait (ref_lost);
        $display("ref_lost %0d fb cycles after closing without a reference", fb_edges - edges_at);
        check("ref_lost within 16 to 18 fb cycles", fb_edges - edges_at >= 16 && fb_edges - edges_at <= 18);
        check("no slip applied without a reference", applied_fb == 0 && applied_ref == 0);
        skip_last = ref_index;
        edges_at = ref_edges;
        wait (!ref_lost);
        $display("resumed after %0d ref edges, two of them for the count's reset", ref_edges - edges_at);
        check("resumes after 18 to 20 ref edges", ref_edges - edges_at >= 18 && ref_edges - edges_at <= 20);
        edges_at = fb_edges;
        while (!lock && fb_edges - edges_at < 300) @(posedge fb);
        $display("locked %0d fb cycles after the resume", fb_edges - edges_at);
        // six gear stages of 16 alternating cycles, then the qualified window
        check("locked 96 to 104 fb cycles after the resume", lock && fb_edges - edges_at >= 96 && fb_edges - edges_at <= 104);

    end else begin
        $display("FAIL unknown case %s", name);
        errors++;
    end

    if (errors == 0) $display("PASS");
    else $display("FAIL %0d errors", errors);
    $finish;
  end

  initial begin
    #100000;
    $display("FAIL time-out");
    $finish;
  end

endmodule
