// Loop logic of the celtileclock PLL.
module cel_logic
  import cel_common_pkg::*;
#(
  // register reset values, which a testbench may set to start from a preset state
  parameter logic        RESET_ENABLE      = 1'b0,
  parameter logic        RESET_MANUAL      = 1'b0,
  parameter logic        RESET_GATE_MODE   = GATE_MODE_RESET,
  parameter logic [4:0]  RESET_TARGET_N    = TARGET_N_RESET,
  parameter logic [15:0] RESET_SLEW        = SLEW_RESET,
  parameter logic [1:0]  RESET_KP          = KP_RESET,
  parameter logic [7:0]  RESET_KI          = KI_RESET,
  parameter logic [7:0]  RESET_KF          = KF_RESET,
  parameter logic [1:0]  RESET_KP_TRACK    = KP_TRACK_RESET,
  parameter logic [7:0]  RESET_LOCK_WINDOW = LOCK_WINDOW_RESET,
  parameter logic [7:0]  RESET_SHIFT       = SHIFT_RESET,
  parameter logic [3:0]  RESET_BAND        = BAND_RESET,
  parameter logic [7:0]  RESET_FINE        = FINE_RESET
) (
  input  logic        fb,
  input  logic        ref_clk,
  input  logic        pclk,
  input  logic        rst_n,
  input  logic        pbb,
  input  logic        slip_r_t,
  input  logic        slip_f_t,

  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  output logic [3:0]  band,      // Gray code
  output logic [7:0]  fine,
  output logic        dith,
  output logic [1:0]  kp,
  output logic [4:0]  n,
  output logic        gate_en,
  output logic        rstb,
  output logic        lock,
  output logic        ref_lost
);

  localparam control_t RESET_CONTROL = {
    RESET_ENABLE, RESET_MANUAL, RESET_GATE_MODE, RESET_TARGET_N, RESET_SLEW, RESET_KP, RESET_KI, RESET_KF,
    RESET_KP_TRACK, RESET_LOCK_WINDOW, RESET_SHIFT, 1'b0, RESET_BAND, RESET_FINE
  };
  localparam state_t RESET_STATE = {RESET_BAND, RESET_FINE, RESET_TARGET_N};

  logic       pclk_rst_n;
  logic       fb_rst_n;

  control_t   control_pclk;
  control_t   control;
  logic       control_load;
  logic       control_busy;

  logic       pbb_synced;
  logic       slip_r_synced;
  logic       slip_f_synced;
  logic       slip_r_previous;
  logic       slip_f_previous;
  logic       slip_ref;
  logic       slip_fb;
  logic [2:0] slips_ref;
  logic       slip_fb_applied;
  logic [4:0] n_previous;
  logic [4:0] target_previous;
  logic       shift_load_previous;
  logic       shift_reload;
  logic       n_step;
  logic       target_changed;

  logic [5:0] ref_gray;
  logic [5:0] ref_count;
  logic       fb_stopped;
  logic       fb_stopped_pclk;
  logic       dco_stopped;          // pclk flag, set by a stopped DCO while enabled
  logic       dco_stopped_fb;
  logic       stopped;              // enable seen low, loop open, gate closed
  logic       stopped_pclk;
  logic       frozen;
  logic       discard;
  logic [2:0] extra_slips;
  logic       rearm;
  logic       ref_lost_now;
  logic       ref_lost_previous;
  logic       ref_lost_toggle;

  logic [3:0]  integrator_band;
  logic signed [17:0] integrator_state;
  logic [3:0]  query_band;
  logic [11:0] base_up_now;
  logic [11:0] base_down_now;
  logic [11:0] base_up_query;
  logic [11:0] base_down_query;
  logic        bases_ready;
  logic       ramp_step;
  logic signed [19:0] feed_forward;
  logic [3:0] search_band;
  logic [7:0] search_fine;
  logic [4:0] n_ramp;
  logic [3:0] preset_band;
  logic [7:0] preset_fine;

  logic       closed;
  logic       locked;
  logic [1:0] kp_setting;
  logic       locked_previous;
  logic [6:0] raise_count;          // fb cycles of raised ki left after a roll
  logic [9:0] ki_integrator;
  logic [7:0] ki_raised;
  logic [9:0] ki_gear;
  logic       pbb_gear;
  logic       closed_previous;
  logic       acquire_start;
  logic [2:0] gear;                 // acquisition stage, GEAR_OFF when done
  logic [5:0] gear_count;           // slip-free fb cycles in this stage
  logic [5:0] kd;
  logic       acquiring;
  logic signed [2:0] kp_difference;
  logic signed [9:0] gain_offset;
  logic       lost_toggle;
  logic       settled;
  logic       rolled;
  logic       rolled_blind;
  logic       pinned_top;
  logic       pinned_bottom;
  logic [9:0] pinned_count;         // fb cycles at the end of the range, unlocked
  logic [1:0] pinned_slips;         // slips toward that end meanwhile
  logic       out_of_reach;
  logic       cal_done;
  logic       cal_fail;
  logic [3:0] band_binary;

  state_t     state;
  state_t     state_pclk;
  logic       state_busy;
  logic       locked_pclk;
  logic       cal_done_pclk;
  logic       cal_fail_pclk;
  logic       lost_toggle_pclk;
  logic       ref_lost_pclk;
  logic       ref_lost_toggle_pclk;

  // RESETS
  cel_reset_sync pclk_reset (
    .clk      (pclk),
    .rst_n_in (rst_n),
    .rst_n_out(pclk_rst_n)
  );

  cel_reset_sync fb_reset (
    .clk      (fb),
    .rst_n_in (rst_n),
    .rst_n_out(fb_rst_n)
  );

  // REGISTERS
  cel_regs #(
    .RESET_CONTROL(RESET_CONTROL)
  ) regs (
    .pclk            (pclk),
    .rst_n           (pclk_rst_n),
    .psel            (psel),
    .penable         (penable),
    .pwrite          (pwrite),
    .paddr           (paddr),
    .pwdata          (pwdata),
    .prdata          (prdata),
    .pready          (pready),
    .pslverr         (pslverr),
    .control         (control_pclk),
    .control_load    (control_load),
    .control_busy    (control_busy),
    .state           (state_pclk),
    .locked          (locked_pclk),
    .cal_done        (cal_done_pclk),
    .cal_fail        (cal_fail_pclk || dco_stopped),
    .stopped         (stopped_pclk),
    .fb_stopped      (fb_stopped_pclk),
    .lock_lost_toggle(lost_toggle_pclk),
    .ref_lost_now    (ref_lost_pclk),
    .ref_lost_toggle (ref_lost_toggle_pclk)
  );

  cel_handshake #(
    .WIDTH      ($bits(control_t)),
    .RESET_VALUE(RESET_CONTROL)
  ) control_crossing (
    .source_clk       (pclk),
    .source_rst_n     (pclk_rst_n),
    .load             (control_load),
    .source_data      (control_pclk),
    .busy             (control_busy),
    .destination_clk  (fb),
    .destination_rst_n(fb_rst_n),
    .destination_data (control)
  );

  // PFD INPUTS
  cel_sync #(.WIDTH(3)) pfd_sync (
    .clk  (fb),
    .rst_n(fb_rst_n),
    .d    ({pbb, slip_r_t, slip_f_t}),
    .q    ({pbb_synced, slip_r_synced, slip_f_synced})
  );

  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      slip_r_previous <= 1'b0;
      slip_f_previous <= 1'b0;
      n_previous <= RESET_TARGET_N;
      target_previous <= RESET_TARGET_N;
      shift_load_previous <= 1'b0;
      ref_lost_previous <= 1'b0;
      ref_lost_toggle <= 1'b0;
    end else begin
      slip_r_previous <= slip_r_synced;
      slip_f_previous <= slip_f_synced;
      n_previous <= n;
      target_previous <= control.target_n;
      shift_load_previous <= control.shift_load;
      ref_lost_previous <= ref_lost_now;
      if (ref_lost_now && !ref_lost_previous) ref_lost_toggle <= !ref_lost_toggle;
    end
  end

  assign slip_ref = slip_r_synced != slip_r_previous;
  assign slip_fb = slip_f_synced != slip_f_previous;
  assign n_step = n != n_previous;
  assign target_changed = control.target_n != target_previous;
  assign shift_reload = control.shift_load != shift_load_previous;

  // REFERENCE COUNT AND MONITOR
  cel_ref_count #(.WIDTH(6)) reference_count (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .clk       (fb),
    .clk_rst_n (fb_rst_n),
    .gray      (ref_gray),
    .count     (ref_count),
    .fb_stopped(fb_stopped)
  );

  cel_ref_monitor #(.WIDTH(6)) ref_monitor (
    .clk        (fb),
    .rst_n      (fb_rst_n),
    .ref_gray   (ref_gray),
    .ref_count  (ref_count),
    .closed     (closed),
    .locked     (locked),
    .frozen     (frozen),
    .discard    (discard),
    .extra_slips(extra_slips),
    .rearm      (rearm),
    .ref_lost   (ref_lost_now)
  );

  // Slips in an fb cycle without a ref edge wait for the monitor, which drops them in lock.
  assign slips_ref = discard ? 3'd0 : extra_slips + {2'b00, slip_ref};
  assign slip_fb_applied = !discard && slip_fb;

  // GAINS
  // The kp of GAIN acts until lock, and again after a loss, a new target or a resume, because each of these
  // clears locked. Lock is declared on alternating decisions, so the phase is then inside the limit cycle and
  // the smaller kp_track takes over without a step.
  assign kp_setting = locked ? control.kp_track : control.kp;

  // RAISED KI AFTER A ROLL
  // A roll-over step that is not learned yet leaves the DCO up to about 1 % off, which ki alone walks off too
  // slowly to stop a slip. The integrator takes at least RAISED_KI for RAISE_CYCLES fb cycles after a roll.
  localparam logic [6:0] RAISE_CYCLES = 7'd64;
  localparam logic [7:0] RAISED_KI = 8'd64;           // a quarter LSB a cycle

  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) raise_count <= 7'd0;
    else if (!closed) raise_count <= 7'd0;
    else if (rolled) raise_count <= RAISE_CYCLES;
    else if (raise_count != 7'd0 && !frozen) raise_count <= raise_count - 7'd1;
  end

  assign ki_raised = raise_count != 7'd0 && control.ki < RAISED_KI ? RAISED_KI : control.ki;

  // ACQUISITION GEAR
  // After a band search or a loss of reference the phase can be anywhere in the reference period and the DCO a
  // few percent off, and kp alone turns the phase by only a few ps a cycle. The word then carries a proportional
  // step of kd LSBs as well. The first stage pulls the phase in with kd = 32 and ki at half an LSB a cycle, slow
  // enough not to overshoot by a whole period of phase. Each later stage halves kd with ki at kd/16 LSB a cycle,
  // so the integrator takes over the frequency within a stage. A stage moves on after GEAR_CYCLES + 1 cycles
  // without a slip or a run of more than GEAR_RUN equal decisions. A roll-over, whose step may not be learned
  // yet, enters the gear at kd = 4. A manual start closes on codes the writer has settled and skips the gear.
  //
  // A roll on a step still at its SHIFT load can land 26 LSBs (1.3 %) fast, as at ss and -40 C. With kd 4 and a
  // quarter LSB a cycle fb then leads by more than its own high time, the reference monitor reads an empty
  // cycle, and its detector reset pairs the edges the wrong way round, so the loop runs away fast. A run of
  // ROLL_RUN fb-led decisions in the gear of such a roll therefore moves it back to kd 16 and one LSB a cycle,
  // and the stages then advance as usual. Rolls on learned or seeded steps never move back, because
  // their limit cycle already makes runs of that length. Rolls within STEP_QUIET cycles of an N step never move
  // back either, because there the runs come from the step's residual, and kd 16 on top of the feed-forward
  // gave a 96.96 % period in the ramp at tt.
  localparam logic [2:0] GEAR_OFF     = 3'd6;
  localparam logic [5:0] GEAR_CYCLES  = 6'd15;
  localparam logic [3:0] GEAR_RUN     = 4'd8;
  localparam logic [9:0] CAPTURE_KI   = 10'd128;
  localparam logic [2:0] ROLL_GEAR    = 3'd3;     // kd 4 after a roll-over
  localparam logic [2:0] ROLL_FLOOR   = 3'd1;     // kd 16, the largest a roll can reach
  localparam logic [3:0] ROLL_RUN     = 4'd4;
  localparam logic [7:0] STEP_QUIET   = 8'd255;

  logic [3:0] gear_run;
  logic [7:0] since_step;                         // fb cycles since the last N step, saturating
  logic       gear_rolled;                        // the gear was entered by a blind roll away from an N step
  logic       roll_back;

  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) since_step <= STEP_QUIET;
    else if (n_step) since_step <= 8'd0;
    else if (since_step != STEP_QUIET) since_step <= since_step + 8'd1;
  end

  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) gear_rolled <= 1'b0;
    else if (!closed || acquire_start || n_step || since_step != STEP_QUIET) gear_rolled <= 1'b0;
    else if (rolled && gear > ROLL_GEAR) gear_rolled <= rolled_blind;
    else if (gear_count == GEAR_CYCLES) gear_rolled <= 1'b0;
  end

  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) closed_previous <= 1'b0;
    else closed_previous <= closed;
  end

  assign acquire_start = (closed && !closed_previous && !control.manual) || (ref_lost_previous && !ref_lost_now);

  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      gear <= GEAR_OFF;
      gear_count <= 6'd0;
      gear_run <= 4'd0;
      pbb_gear <= 1'b0;
    end else if (!closed) begin
      gear <= GEAR_OFF;
      gear_count <= 6'd0;
      gear_run <= 4'd0;
    end else if (acquire_start) begin
      gear <= 3'd0;
      gear_count <= 6'd0;
      gear_run <= 4'd0;
    end else if (rolled && gear > ROLL_GEAR) begin
      gear <= ROLL_GEAR;
      gear_count <= 6'd0;
      gear_run <= 4'd0;
    end else if (gear != GEAR_OFF && !frozen) begin
      pbb_gear <= pbb_synced;
      if (roll_back || pbb_synced != pbb_gear) gear_run <= 4'd1;
      else if (gear_run != 4'd15) gear_run <= gear_run + 4'd1;
      if (roll_back) begin
        gear <= ROLL_FLOOR;
        gear_count <= 6'd0;
      end else if (slips_ref != 3'd0 || slip_fb_applied || gear_run > GEAR_RUN) gear_count <= 6'd0;
      else if (gear_count == GEAR_CYCLES) begin
        gear <= gear + 3'd1;
        gear_count <= 6'd0;
      end else gear_count <= gear_count + 6'd1;
    end
  end

  assign roll_back = gear_rolled && gear != GEAR_OFF && gear > ROLL_FLOOR && !pbb_synced && !pbb_gear
                   && gear_run >= ROLL_RUN - 4'd1;
  assign acquiring = gear != GEAR_OFF;
  assign kd = !acquiring || frozen ? 6'd0 : 6'(6'd32 >> gear);
  assign ki_gear = gear == 3'd0 ? CAPTURE_KI : {kd, 4'd0};
  assign ki_integrator = acquiring && ki_gear > {2'b00, ki_raised} ? ki_gear : {2'b00, ki_raised};

  // cel_dco adds kp only while pbb is high, so its mean is about half a kp unit a unit (KP_MEAN). The integrator
  // takes up the change of that mean on the edge that changes kp, or the phase walks away at the handover.
  localparam logic signed [9:0] KP_MEAN = 10'sd54;    // 1/256 fine LSB, half of the 0.42 LSB kp unit at tt

  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) locked_previous <= 1'b0;
    else locked_previous <= locked;
  end

  assign kp_difference = $signed({1'b0, control.kp}) - $signed({1'b0, control.kp_track});
  // The integrator takes it a cycle after the change, which keeps the lock flag out of its sums' cycle.
  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) gain_offset <= 10'sd0;
    else if (!closed) gain_offset <= 10'sd0;
    else if (locked && !locked_previous) gain_offset <= 10'(kp_difference * KP_MEAN);
    else if (!locked && locked_previous) gain_offset <= -10'(kp_difference * KP_MEAN);
    else gain_offset <= 10'sd0;
  end

  // SEQUENCER
  cel_sequencer sequencer (
    .clk        (fb),
    .rst_n      (fb_rst_n),
    .enable     (control.enable && !dco_stopped_fb),
    .manual     (control.manual),
    .gate_mode  (control.gate_mode),
    .restart    (target_changed),
    .out_of_reach(out_of_reach),
    .pinned_band(band_binary),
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

  // rstb resets cel_pfd only, and a rearm pulse from the monitor clears a pairing upset by a missing edge.
  assign rstb = closed && !rearm;

  // The ramp filter takes a new target a cycle after it crosses. While the loop is open the target
  // goes to the divider at once, so a start that crosses with it closes on a whole period at the new
  // N. cel_mmd reads n at least 1 ns after its fb edge, so the switch at the closing edge is safe.
  assign n = closed ? n_ramp : control.target_n;

  // RAMP FILTER
  cel_ramp_filter ramp_filter (
    .clk         (fb),
    .rst_n       (fb_rst_n),
    .run         (closed),
    .frozen      (frozen),
    .target_n    (control.target_n),
    .slew        (control.slew),
    .locked      (locked),
    .settled     (settled),
    .band        (integrator_band),
    .state       (integrator_state),
    .base_up_now (base_up_now),
    .base_down_now(base_down_now),
    .base_up_query(base_up_query),
    .base_down_query(base_down_query),
    .bases_ready (bases_ready),
    .query_band  (query_band),
    .n           (n_ramp),
    .step        (ramp_step),
    .feed_forward(feed_forward)
  );

  // LOOP FILTER
  assign preset_band = control.manual ? control.band : search_band;
  assign preset_fine = control.manual ? control.fine : search_fine;

  cel_loop_filter #(
    .RESET_BAND (RESET_BAND),
    .RESET_FINE (RESET_FINE),
    .RESET_SHIFT(RESET_SHIFT)
  ) loop_filter (
    .clk          (fb),
    .rst_n        (fb_rst_n),
    .closed       (closed),
    .frozen       (frozen),
    .preset_band  (preset_band),
    .preset_fine  (preset_fine),
    .ki           (ki_integrator),
    .kf           (control.kf),
    .shift        (control.shift),
    .reload       (shift_reload),
    .kd           (kd),
    .pbb          (pbb_synced),
    .slips_ref    (slips_ref),
    .slip_fb      (slip_fb_applied),
    .release_clamp(n_step || acquiring),
    .step         (ramp_step),
    .feed_forward (feed_forward),
    .gain_offset  (gain_offset),
    .settled      (settled),
    .query_band   (query_band),
    .band         (band_binary),
    .band_gray    (band),
    .fine         (fine),
    .dith         (dith),
    .band_now     (integrator_band),
    .state_now    (integrator_state),
    .base_up_now  (base_up_now),
    .base_down_now(base_down_now),
    .base_up_query(base_up_query),
    .base_down_query(base_down_query),
    .bases_ready  (bases_ready),
    .rolled       (rolled),
    .rolled_blind (rolled_blind),
    .pinned_top   (pinned_top),
    .pinned_bottom(pinned_bottom)
  );

  // END OF RANGE
  // A target just beyond the end band passes the search when fine reaches less far than the search allows for, and
  // the loop then sits at the end of fine. A slip toward that end while it sits there shows that the DCO cannot
  // catch up. The first may be the slip that brought it there, so two are needed, and a lock window as well.
  // A target that only the proportional path reaches holds the phase without a slip and never locks, so
  // PINNED_LIMIT cycles at the end count as well. A pull-in that overshoots to the end has left it within about 220.
  localparam logic [9:0] PINNED_LIMIT = 10'd512;

  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      pinned_count <= 10'd0;
      pinned_slips <= 2'd0;
    end else if (!closed || locked || !(pinned_top || pinned_bottom)) begin
      pinned_count <= 10'd0;
      pinned_slips <= 2'd0;
    end else if (!frozen) begin
      if (pinned_count != 10'h3FF) pinned_count <= pinned_count + 10'd1;
      if (pinned_slips != 2'd2 && (pinned_top ? slips_ref != 3'd0 : slip_fb_applied))
        pinned_slips <= pinned_slips + 2'd1;
    end
  end

  assign out_of_reach = pinned_count >= {2'b00, control.lock_window} && pinned_slips == 2'd2
                     || pinned_count >= PINNED_LIMIT;

  // LOCK DETECTOR
  cel_lock_detect lock_detect (
    .clk        (fb),
    .rst_n      (fb_rst_n),
    .closed     (closed),
    .hold       (frozen),
    .pbb        (pbb_synced),
    .slip       (slips_ref != 3'd0 || slip_fb_applied),
    .pinned     (pinned_top || pinned_bottom),
    .restart    (n_step || rolled),
    .qualify    (n == control.target_n && !acquiring),
    .clear      (target_changed),
    .drop       (ref_lost_now),
    .lock_window(control.lock_window),
    .locked     (locked),
    .lost_toggle(lost_toggle),
    .settled    (settled)
  );

  assign lock = locked;

  assign ref_lost = ref_lost_now;

  // STATUS CROSSING
  assign state.band = band_binary;
  assign state.fine = fine;
  assign state.n_now = n;

  cel_handshake #(
    .WIDTH      ($bits(state_t)),
    .RESET_VALUE(RESET_STATE)
  ) state_crossing (
    .source_clk       (fb),
    .source_rst_n     (fb_rst_n),
    .load             (!state_busy),
    .source_data      (state),
    .busy             (state_busy),
    .destination_clk  (pclk),
    .destination_rst_n(pclk_rst_n),
    .destination_data (state_pclk)
  );

  // STOPPED DCO
  // A stopped DCO also stops the sequencer, so the failure is taken from the reference side and
  // kept on pclk until enable is cleared and fb runs again. It withdraws the sequencer's enable once
  // fb runs. Holding it while fb is stopped lets a driver that has just cleared enable still read it.
  cel_sync fb_stopped_sync (
    .clk  (pclk),
    .rst_n(pclk_rst_n),
    .d    (fb_stopped),
    .q    (fb_stopped_pclk)
  );

  always_ff @(posedge pclk or negedge pclk_rst_n) begin
    if (!pclk_rst_n) dco_stopped <= 1'b0;
    else dco_stopped <= fb_stopped_pclk && (control_pclk.enable || dco_stopped)
                     || dco_stopped && control_pclk.enable;
  end

  cel_sync dco_stopped_sync (
    .clk  (fb),
    .rst_n(fb_rst_n),
    .d    (dco_stopped),
    .q    (dco_stopped_fb)
  );

  // STOP STATUS
  // Registered after cal_fail falls, so a read that sees the stop also sees cal_fail of the same cycle.
  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) stopped <= 1'b0;
    else stopped <= !control.enable && !closed && !gate_en && !cal_fail;
  end

  cel_sync #(.WIDTH(7)) status_sync (
    .clk  (pclk),
    .rst_n(pclk_rst_n),
    .d    ({locked, cal_done, cal_fail, lost_toggle, ref_lost_now, ref_lost_toggle, stopped}),
    .q    ({locked_pclk, cal_done_pclk, cal_fail_pclk, lost_toggle_pclk, ref_lost_pclk, ref_lost_toggle_pclk,
            stopped_pclk})
  );

endmodule
