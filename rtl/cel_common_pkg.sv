// Register map and clock-domain bundles of the loop logic.
package cel_common_pkg;

  // REGISTER ADDRESSES
  localparam logic [7:0] ADDRESS_CONTROL = 8'h00;
  localparam logic [7:0] ADDRESS_TARGET  = 8'h04;
  localparam logic [7:0] ADDRESS_SLEW    = 8'h08;
  localparam logic [7:0] ADDRESS_GAIN    = 8'h0C;
  localparam logic [7:0] ADDRESS_LOCK    = 8'h10;
  localparam logic [7:0] ADDRESS_SHIFT   = 8'h14;
  localparam logic [7:0] ADDRESS_CODE    = 8'h18;
  localparam logic [7:0] ADDRESS_STATUS  = 8'h1C;
  localparam logic [7:0] ADDRESS_TRACK   = 8'h20;

  // LIMITS
  localparam int N_MIN = 8;
  localparam int N_MAX = 16;
  localparam int LOCK_WINDOW_MIN = 8;

  // RESET VALUES
  localparam logic [4:0]  TARGET_N_RESET = 5'd8;
  localparam logic [15:0] SLEW_RESET = 16'd250;  // one step a microsecond at 250 MHz
  localparam logic [3:0]  BAND_RESET = 4'd8;
  localparam logic [7:0]  FINE_RESET = 8'd128;
  localparam logic [7:0]  SHIFT_RESET = 8'd161;  // least worst roll-over step of cel_dco over the corners
  localparam logic        GATE_MODE_RESET = 1'b1;  // the output waits for the first lock
  localparam logic [1:0]  KP_RESET = 2'd3;
  localparam logic [7:0]  KI_RESET = 8'd16;
  localparam logic [7:0]  KF_RESET = 8'd12;
  localparam logic [1:0]  KP_TRACK_RESET = 2'd1;
  localparam logic [7:0]  LOCK_WINDOW_RESET = 8'd64;

  // CONTROL FIELDS, PCLK TO FB
  typedef struct packed {
    logic       enable;
    logic       manual;
    logic       gate_mode;
    logic [4:0] target_n;
    logic [15:0] slew;        // fb cycles a ramp step
    logic [1:0] kp;           // until lock
    logic [7:0] ki;           // 1/256 fine LSB a cycle
    logic [7:0] kf;           // fine LSBs a slip
    logic [1:0] kp_track;     // in lock
    logic [7:0] lock_window;
    logic [7:0] shift;        // fine LSBs a band step
    logic       shift_load;   // toggles at a SHIFT write
    logic [3:0] band;
    logic [7:0] fine;
  } control_t;

  localparam control_t CONTROL_RESET = {
    1'b0,      // enable
    1'b0,      // manual
    GATE_MODE_RESET,
    TARGET_N_RESET,
    SLEW_RESET,
    KP_RESET,
    KI_RESET,
    KF_RESET,
    KP_TRACK_RESET,
    LOCK_WINDOW_RESET,
    SHIFT_RESET,
    1'b0,      // shift_load
    BAND_RESET,
    FINE_RESET
  };

  // LOOP STATE, FB TO PCLK
  typedef struct packed {
    logic [3:0] band;
    logic [7:0] fine;
    logic [4:0] n_now;
  } state_t;

endpackage
