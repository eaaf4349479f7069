// Output divider of the model: divide by two behind a whole-cycle gate.
`timescale 1ps / 1fs
module cel_model_outdiv
  import cel_model_pkg::*;
(
  input  logic ck,
  input  logic gate_en,
  output logic clk_out
);

  logic half;
  logic enable_meta;
  logic enable_synced;

  // reset at power-on only
  initial begin
    half = 1'b0;
    enable_meta = 1'b0;
    enable_synced = 1'b0;
    clk_out = 1'b0;
  end

  always @(posedge ck) half <= !half;

  // The enable is taken on the falling edge of half, so the gate moves only while half is low.
  always @(negedge half) begin
    enable_meta <= gate_en === 1'b1;
    enable_synced <= enable_meta;
  end

  always @(half or enable_synced) clk_out <= #(outdiv_delay_ps) half && enable_synced;

endmodule
