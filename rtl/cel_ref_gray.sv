// Gray count of reference edges, in the ref domain.
module cel_ref_gray #(
  parameter int WIDTH = 6
) (
  input  logic             ref_clk,
  input  logic             rst_n,       // asynchronous, released on ref_clk here
  output logic [WIDTH-1:0] gray
);

  logic             ref_rst_n;
  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] count_next;

  cel_reset_sync ref_reset (
    .clk      (ref_clk),
    .rst_n_in (rst_n),
    .rst_n_out(ref_rst_n)
  );

  assign count_next = count + WIDTH'(1);

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      count <= '0;
      gray <= '0;
    end else begin
      count <= count_next;
      gray <= count_next ^ (count_next >> 1);
    end
  end

endmodule
