`timescale 1ps / 1ps
// Reset testbench of the loop logic that counts output bits left unknown after reset.
module cel_logic_reset_tb;

  localparam int RESET_CYCLES = 16;    // pclk cycles with rst_n low
  localparam int RUN_CYCLES = 200;     // pclk cycles after release before the reads
  localparam int PORTS = 12;

  logic        fb = 1'b0;
  logic        ref_clk = 1'b0;
  logic        pclk = 1'b0;
  logic        rst_n = 1'b0;
  logic        pbb = 1'b0;
  logic        slip_r_t = 1'b0;
  logic        slip_f_t = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = 8'h00;
  logic [31:0] pwdata = 32'h0;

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

  logic        checking = 1'b0;
  logic [31:0] unknown [PORTS];
  int          samples = 0;

  // CLOCKS
  // fb runs a little faster than the reference, so the two domains drift past each other.
  always #1875 fb = !fb;
  always #2000 ref_clk = !ref_clk;
  always #5000 pclk = !pclk;

  cel_logic dut (.*);

  // OUTPUTS BY NUMBER
  function automatic string port_name(int index);
    case (index)
      0: return "prdata";
      1: return "pready";
      2: return "pslverr";
      3: return "band";
      4: return "fine";
      5: return "dith";
      6: return "kp";
      7: return "n";
      8: return "gate_en";
      9: return "rstb";
      10: return "lock";
      11: return "ref_lost";
      default: return "";
    endcase
  endfunction

  function automatic int port_width(int index);
    case (index)
      0: return 32;
      3: return 4;
      4: return 8;
      6: return 2;
      7: return 5;
      default: return 1;
    endcase
  endfunction

  function automatic logic [31:0] port_value(int index);
    case (index)
      0: return prdata;
      1: return {31'd0, pready};
      2: return {31'd0, pslverr};
      3: return {28'd0, band};
      4: return {24'd0, fine};
      5: return {31'd0, dith};
      6: return {30'd0, kp};
      7: return {27'd0, n};
      8: return {31'd0, gate_en};
      9: return {31'd0, rstb};
      10: return {31'd0, lock};
      11: return {31'd0, ref_lost};
      default: return 32'd0;
    endcase
  endfunction

  task automatic sample();
    logic [31:0] value;
    samples++;
    for (int index = 0; index < PORTS; index++) begin
      value = port_value(index);
      for (int bit_index = 0; bit_index < port_width(index); bit_index++)
        if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1) unknown[index][bit_index] = 1'b1;
    end
  endtask

  // SAMPLING
  // Every output is sampled shortly after each edge of every clock.
  always @(fb or ref_clk or pclk) if (checking) #10 sample();

  // APB READ
  task automatic read(input logic [7:0] address);
    @(negedge pclk);
    paddr = address;
    psel = 1'b1;
    @(negedge pclk);
    penable = 1'b1;
    #10 sample();
    @(negedge pclk);
    psel = 1'b0;
    penable = 1'b0;
    paddr = 8'h00;
  endtask

  // SEQUENCE
  initial begin
    int total;

    for (int index = 0; index < PORTS; index++) unknown[index] = 32'd0;

    repeat (RESET_CYCLES) @(posedge pclk);
    @(negedge pclk);
    rst_n = 1'b1;
    checking = 1'b1;

    repeat (RUN_CYCLES) @(posedge pclk);

    // every register offset and one outside the map
    for (int address = 8'h00; address <= 8'h24; address += 4) read(address[7:0]);
    repeat (8) @(posedge pclk);
    checking = 1'b0;
    #100;

    total = 0;
    for (int index = 0; index < PORTS; index++)
      for (int bit_index = 0; bit_index < port_width(index); bit_index++)
        if (unknown[index][bit_index]) begin
          total++;
          $display("unknown: %s[%0d]", port_name(index), bit_index);
        end

    $display("samples: %0d", samples);
    $display("unknown_outputs = %0d", total);
    $display("reset: finished");
    $finish;
  end

endmodule
