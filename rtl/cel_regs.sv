// APB register block of the loop, in the pclk domain.
module cel_regs
  import cel_common_pkg::*;
#(
  parameter control_t RESET_CONTROL = CONTROL_RESET
) (
  input  logic        pclk,
  input  logic        rst_n,

  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [7:0]  paddr,         // word aligned, bits 1:0 ignored
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  output control_t    control,
  output logic        control_load,
  input  logic        control_busy,

  input  state_t      state,             // synchronised
  input  logic        locked,            // synchronised
  input  logic        cal_done,          // synchronised
  input  logic        cal_fail,          // synchronised
  input  logic        lock_lost_toggle,  // synchronised
  input  logic        ref_lost_now,      // synchronised
  input  logic        ref_lost_toggle,   // synchronised
  input  logic        stopped,           // synchronised
  input  logic        fb_stopped         // synchronised
);

  logic        pending;      // fields written since the last crossing
  logic        shift_loading;  // shift_load toggled since the last crossing
  logic        lock_lost;
  logic        ref_lost;
  logic        bad_target;
  logic        lock_lost_toggle_previous;
  logic        ref_lost_toggle_previous;

  logic [7:0]  word_address;
  logic        access;
  logic        mapped;
  logic        refused;
  logic        control_write;
  logic        target_valid;
  logic        window_valid;
  logic        stop_taken;

  // DECODE
  assign word_address = {paddr[7:2], 2'b00};
  assign access = psel && penable;
  assign target_valid = pwdata >= N_MIN && pwdata <= N_MAX;
  assign window_valid = pwdata >= LOCK_WINDOW_MIN && pwdata <= 255;

  always_comb begin
    mapped = 1'b1;
    refused = 1'b0;
    control_write = 1'b0;
    case (word_address)
      ADDRESS_CONTROL, ADDRESS_SLEW, ADDRESS_GAIN, ADDRESS_SHIFT, ADDRESS_CODE, ADDRESS_TRACK:
        control_write = pwrite;
      ADDRESS_TARGET: begin
        control_write = pwrite && target_valid;
        refused = pwrite && !target_valid;
      end
      ADDRESS_LOCK: begin
        control_write = pwrite && window_valid;
        refused = pwrite && !window_valid;
      end
      ADDRESS_STATUS: ;
      default: mapped = 1'b0;
    endcase
  end

  // Writes never stall. The latest fields cross whenever the handshake is free,
  // so a burst of writes reaches the fb domain in at most two crossings.
  assign pready = 1'b1;
  assign pslverr = access && (!mapped || refused);
  assign control_load = pending && !control_busy;

  // WRITES
  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      pending <= 1'b0;
      shift_loading <= 1'b0;
      control <= RESET_CONTROL;
      lock_lost <= 1'b0;
      ref_lost <= 1'b0;
      bad_target <= 1'b0;
      lock_lost_toggle_previous <= 1'b0;
      ref_lost_toggle_previous <= 1'b0;
    end else begin
      if (access && control_write) begin
        pending <= 1'b1;
        case (word_address)
          ADDRESS_CONTROL: {control.gate_mode, control.manual, control.enable} <= pwdata[2:0];
          ADDRESS_TARGET: control.target_n <= pwdata[4:0];
          ADDRESS_SLEW: control.slew <= pwdata[15:0];
          ADDRESS_GAIN: begin
            control.kp <= pwdata[1:0];
            control.ki <= pwdata[15:8];
            control.kf <= pwdata[23:16];
          end
          ADDRESS_LOCK: control.lock_window <= pwdata[7:0];
          ADDRESS_TRACK: control.kp_track <= pwdata[1:0];
          // Writing the loaded value again must also reload the learned steps, so every write toggles
          // shift_load. Two writes between crossings toggle it once, or the fb side would see no change.
          ADDRESS_SHIFT: begin
            control.shift <= pwdata[7:0];
            if (!shift_loading || control_load) control.shift_load <= !control.shift_load;
          end
          ADDRESS_CODE: begin
            control.band <= pwdata[3:0];
            control.fine <= pwdata[15:8];
          end
          default: ;
        endcase
      end else if (control_load) begin
        pending <= 1'b0;
      end

      if (access && control_write && word_address == ADDRESS_SHIFT) shift_loading <= 1'b1;
      else if (control_load) shift_loading <= 1'b0;

      if (access && pwrite) begin
        case (word_address)
          ADDRESS_TARGET: bad_target <= !target_valid;
          ADDRESS_STATUS: begin
            if (pwdata[1]) lock_lost <= 1'b0;
            if (pwdata[2]) ref_lost <= 1'b0;
          end
          default: ;
        endcase
      end

      // sticky set wins over a clear in the same cycle
      lock_lost_toggle_previous <= lock_lost_toggle;
      if (lock_lost_toggle != lock_lost_toggle_previous) lock_lost <= 1'b1;
      ref_lost_toggle_previous <= ref_lost_toggle;
      if (ref_lost_toggle != ref_lost_toggle_previous) ref_lost <= 1'b1;
    end
  end

  // STOP STATUS
  // The fb side's stop counts only once every control write has crossed, so a stop read just after enable
  // was cleared cannot be one from before enable last crossed. A stopped fb cannot answer, so the reference
  // side's watch stands in for it.
  assign stop_taken = fb_stopped || stopped && !pending && !control_busy;

  // READS
  always_comb begin
    case (word_address)
      ADDRESS_CONTROL: prdata = {29'd0, control.gate_mode, control.manual, control.enable};
      ADDRESS_TARGET:  prdata = {27'd0, control.target_n};
      ADDRESS_SLEW:    prdata = {16'd0, control.slew};
      ADDRESS_GAIN:    prdata = {8'd0, control.kf, control.ki, 6'd0, control.kp};
      ADDRESS_LOCK:    prdata = {24'd0, control.lock_window};
      ADDRESS_TRACK:   prdata = {30'd0, control.kp_track};
      ADDRESS_SHIFT:   prdata = {24'd0, control.shift};
      ADDRESS_CODE:    prdata = {16'd0, state.fine, 4'd0, state.band};
      ADDRESS_STATUS:  prdata = {19'd0, state.n_now, stop_taken, ref_lost_now, bad_target, cal_fail, cal_done,
                                 ref_lost, lock_lost, locked};
      default:         prdata = 32'd0;
    endcase
  end

endmodule
