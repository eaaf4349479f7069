// Multi-modulus divider of the model: counts DCO edges, N = 8 to 16.
`timescale 1ps / 1fs
module cel_model_mmd
  import cel_model_pkg::*;
(
  input  logic       ck,
  input  logic [4:0] n,
  output logic       fb
);

  int count;
  int modulus;
  int modulus_next;

  initial begin
    fb = 1'b0;
    count = 0;
    modulus = 16;
    modulus_next = 16;
  end

  // The modulus latches close one ck period before the cycle ends, and fb rises one
  // period later and stays high for two ck periods.
  always @(posedge ck) begin
    count++;
    if (count == modulus - 1 && (^n) !== 1'bx)
      modulus_next = n < 5'd8 ? 8 : n > 5'd16 ? 16 : int'(n);
    if (count >= modulus) begin
      count = 0;
      modulus = modulus_next;
      fb <= #(mmd_delay_ps) 1'b1;
    end
    if (count == 2) fb <= #(mmd_delay_ps) 1'b0;
  end

endmodule
