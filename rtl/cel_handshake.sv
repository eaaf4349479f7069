// Toggle handshake that carries one word between clock domains.
module cel_handshake #(
  parameter int               WIDTH = 1,
  parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
  input  logic             source_clk,
  input  logic             source_rst_n,
  input  logic             load,
  input  logic [WIDTH-1:0] source_data,
  output logic             busy,

  input  logic             destination_clk,
  input  logic             destination_rst_n,
  output logic [WIDTH-1:0] destination_data
);

  logic [WIDTH-1:0] held;
  logic request;
  logic request_synced;
  logic acknowledge;
  logic acknowledge_synced;

  // SOURCE SIDE
  always_ff @(posedge source_clk or negedge source_rst_n) begin
    if (!source_rst_n) begin
      held <= RESET_VALUE;
      request <= 1'b0;
    end else if (load && !busy) begin
      held <= source_data;
      request <= !request;
    end
  end

  cel_sync acknowledge_sync (
    .clk  (source_clk),
    .rst_n(source_rst_n),
    .d    (acknowledge),
    .q    (acknowledge_synced)
  );

  assign busy = request != acknowledge_synced;

  // DESTINATION SIDE
  cel_sync request_sync (
    .clk  (destination_clk),
    .rst_n(destination_rst_n),
    .d    (request),
    .q    (request_synced)
  );

  // held is stable from the request toggle until the acknowledge returns, so it is sampled here without its own synchroniser.
  always_ff @(posedge destination_clk or negedge destination_rst_n) begin
    if (!destination_rst_n) begin
      destination_data <= RESET_VALUE;
      acknowledge <= 1'b0;
    end else if (request_synced != acknowledge) begin
      destination_data <= held;
      acknowledge <= request_synced;
    end
  end

endmodule
