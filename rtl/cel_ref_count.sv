// Reference edge count for the fb domain, and a watch on fb from the reference.
module cel_ref_count #(
  parameter int WIDTH = 6
) (
  input  logic             ref_clk,
  input  logic             rst_n,
  input  logic             clk,
  input  logic             clk_rst_n,
  output logic [WIDTH-1:0] gray,
  output logic [WIDTH-1:0] count,
  output logic             fb_stopped
);

  localparam int         FB_BITS = 3;
  localparam logic [4:0] STOP_EDGES = 5'd16;
  localparam logic [4:0] FIRST_STOP_EDGES = 5'd28;

  logic               ref_rst_n;
  logic [WIDTH-1:0]   ref_binary;
  logic [WIDTH-1:0]   ref_next;
  logic [WIDTH-1:0]   gray_synced;

  logic [FB_BITS-1:0] fb_binary;
  logic [FB_BITS-1:0] fb_next;
  logic [FB_BITS-1:0] fb_gray;
  logic [FB_BITS-1:0] fb_gray_synced;
  logic [FB_BITS-1:0] fb_gray_previous;
  logic               fb_seen;
  logic [4:0]         idle_edges;
  logic [4:0]         idle_next;
  logic [4:0]         idle_limit;

  // REFERENCE COUNT
  cel_reset_sync ref_reset (
    .clk      (ref_clk),
    .rst_n_in (rst_n),
    .rst_n_out(ref_rst_n)
  );

  assign ref_next = ref_binary + 1'b1;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      ref_binary <= '0;
      gray <= '0;
    end else begin
      ref_binary <= ref_next;
      gray <= ref_next ^ (ref_next >> 1);
    end
  end

  // FB-DOMAIN COPY
  cel_sync #(.WIDTH(WIDTH)) gray_sync (
    .clk  (clk),
    .rst_n(clk_rst_n),
    .d    (gray),
    .q    (gray_synced)
  );

  for (genvar i = 0; i < WIDTH; i++) begin : gray_to_binary
    assign count[i] = ^gray_synced[WIDTH-1:i];
  end

  // FB ACTIVITY
  // fb drives a 3-bit Gray count rather than a toggle flop. A toggle sampled by ref looks still when fb runs near an even
  // multiple of ref, while fb never makes 8 edges in one ref period (1.3 GHz at most against 2 GHz).
  assign fb_next = fb_binary + 1'b1;

  always_ff @(posedge clk or negedge clk_rst_n) begin
    if (!clk_rst_n) begin
      fb_binary <= '0;
      fb_gray <= '0;
    end else begin
      fb_binary <= fb_next;
      fb_gray <= fb_next ^ (fb_next >> 1);
    end
  end

  cel_sync #(.WIDTH(FB_BITS)) fb_sync (
    .clk  (ref_clk),
    .rst_n(ref_rst_n),
    .d    (fb_gray),
    .q    (fb_gray_synced)
  );

  // STOP WATCH
  // The first fb count after reset trails behind the fb reset synchroniser by up to three fb cycles (14 ref edges at the
  // slowest fb), so the first watch is longer.
  assign idle_limit = fb_seen ? STOP_EDGES : FIRST_STOP_EDGES;
  assign idle_next = idle_edges == idle_limit ? idle_edges : idle_edges + 5'd1;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      fb_gray_previous <= '0;
      fb_seen <= 1'b0;
      idle_edges <= 5'd0;
      fb_stopped <= 1'b0;
    end else begin
      fb_gray_previous <= fb_gray_synced;
      if (fb_gray_synced != fb_gray_previous) begin
        fb_seen <= 1'b1;
        idle_edges <= 5'd0;
        fb_stopped <= 1'b0;
      end else begin
        idle_edges <= idle_next;
        if (idle_next >= idle_limit) fb_stopped <= 1'b1;
      end
    end
  end

endmodule
