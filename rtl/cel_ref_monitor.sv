// Reference edge monitor in the fb domain: missing edges, loss of reference and multiple ref slips.
module cel_ref_monitor #(
  parameter int WIDTH = 6
) (
  input  logic             clk,            // fb
  input  logic             rst_n,

  input  logic [WIDTH-1:0] ref_gray,       // ref domain Gray count of ref edges
  input  logic [WIDTH-1:0] ref_count,      // the same count, synchronised on the rising edge of fb
  input  logic             closed,
  input  logic             locked,

  output logic             frozen,         // integrator, kp and ramp held
  output logic             discard,        // slips of this cycle dropped
  output logic [2:0]       extra_slips,    // ref-faster slips the toggle cannot show
  output logic             rearm,          // rstb low, changes on the falling edge of fb
  output logic             ref_lost
);

  localparam logic [4:0] GOOD_EDGES = 5'd16;
  localparam logic [4:0] UNSEEN_CYCLES = 5'd16;
  localparam logic [2:0] REARM_MASK = 3'd4;

  // FALLING-EDGE SAMPLE
  // Sampled on the falling edge of fb, away from the ref edge that lock puts on the rising edge,
  // then retimed on the rising edge. A Gray count settles to the old or the new value.
  logic [WIDTH-1:0] sample_fall;
  logic [WIDTH-1:0] edge_count;
  logic [WIDTH-1:0] edge_count_previous;

  // ref_count passes two flops on the rising edge like the slip toggles, so multiple slips line up
  // with the toggle.
  logic [WIDTH-1:0] ref_count_previous;

  logic [WIDTH-1:0] edges_fall;       // edge_count less edge_count_previous
  logic [WIDTH-1:0] needed;         // ref edges that end a loss
  logic             returned;
  logic [WIDTH-1:0] edges_rise;
  logic             empty;
  logic [1:0]       armed;          // cycles since the loop closed, up to 2
  logic             ref_seen;       // the count has moved since reset
  logic [4:0]       unseen;         // closed cycles before the count first moved
  logic             empty_1;        // the pair two decisions back
  logic             empty_2;        // the pair three decisions back
  logic [2:0]       mask;
  logic [4:0]       good;
  logic             rearm_request;
  logic             frozen_next;

  function automatic logic [WIDTH-1:0] binary(input logic [WIDTH-1:0] gray);
    binary[WIDTH-1] = gray[WIDTH-1];
    for (int i = WIDTH - 2; i >= 0; i--) binary[i] = binary[i+1] ^ gray[i];
  endfunction

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) sample_fall <= '0;
    else sample_fall <= ref_gray;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      edge_count <= '0;
      edge_count_previous <= '0;
      edges_fall <= '0;
      ref_count_previous <= '0;
    end else begin
      edge_count <= binary(sample_fall);
      edge_count_previous <= edge_count;
      edges_fall <= binary(sample_fall) - edge_count;
      ref_count_previous <= ref_count;
    end
  end

  // The falling-edge rearm reads these in half a cycle, so the count of edges is registered with the count
  // itself, and the edges still needed are formed from good alone.
  assign needed = WIDTH'(GOOD_EDGES - good);
  assign returned = edges_fall >= needed;
  assign edges_rise = ref_count - ref_count_previous;
  // The two counts that end on or before the closing edge belong to the open loop. The count
  // misses the first two ref edges after reset, which release its reset synchroniser, so cycles
  // are judged only once it has moved.
  assign empty = armed == 2'd2 && ref_seen && edge_count == edge_count_previous;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) ref_seen <= 1'b0;
    else if (edge_count != edge_count_previous) ref_seen <= 1'b1;
  end

  // MULTIPLE REF SLIPS
  // k ref edges in one fb cycle are k - 1 ref-faster slips, and the synchronised toggle shows only
  // their parity, so the even part is added here.
  always_comb begin
    if (edges_rise >= WIDTH'(3) && edges_rise <= WIDTH'(8)) extra_slips = 3'((edges_rise - WIDTH'(1)) & ~WIDTH'(1));
    else extra_slips = 3'd0;
  end

  // MISSING EDGES
  // empty_1 lines up with the decision the integrator takes this cycle, and empty_2 with the slip
  // toggle that a missing edge leaves one fb edge later.
  assign rearm_request = closed && !ref_lost && empty_2 && !empty_1 && locked && mask == 3'd0;
  assign discard = closed && (ref_lost || !ref_seen || mask != 3'd0 || (empty_2 && (empty_1 || locked)));
  assign frozen_next = closed && (ref_lost || empty || empty_1 || mask > 3'd1 || rearm_request
                                  || (empty_1 && empty_2));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      empty_1 <= 1'b0;
      empty_2 <= 1'b0;
      mask <= 3'd0;
      good <= 5'd0;
      ref_lost <= 1'b0;
      frozen <= 1'b0;
      armed <= 2'd0;
      unseen <= 5'd0;
    end else if (!closed) begin
      armed <= 2'd0;
      unseen <= 5'd0;
      empty_1 <= 1'b0;
      empty_2 <= 1'b0;
      mask <= 3'd0;
      good <= 5'd0;
      ref_lost <= 1'b0;
      frozen <= 1'b0;
    end else begin
      if (armed != 2'd2) armed <= armed + 2'd1;
      if (ref_seen) unseen <= 5'd0;
      else if (unseen != UNSEEN_CYCLES) unseen <= unseen + 5'd1;
      empty_1 <= empty;
      empty_2 <= empty_1;
      frozen <= frozen_next;

      if (mask != 3'd0) mask <= mask - 3'd1;

      // LOSS AND RETURN
      if (!ref_lost) begin
        if ((empty_1 && empty_2) || unseen == UNSEEN_CYCLES) begin
          ref_lost <= 1'b1;
          good <= 5'd0;
        end else if (rearm_request) begin
          mask <= REARM_MASK;
        end
      end else if (empty) begin
        good <= 5'd0;
      end else if (returned) begin
        ref_lost <= 1'b0;
        mask <= REARM_MASK;
      end else begin
        good <= good + 5'(edges_fall);
      end
    end
  end

  // REARM
  // rstb is released on the falling edge of fb, half a cycle from the edges it pairs.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) rearm <= 1'b0;
    else rearm <= closed && (rearm_request || (ref_lost && !empty && returned));
  end

endmodule
