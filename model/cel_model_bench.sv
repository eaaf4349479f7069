// Script-driven testbench around cel_model that writes an edge trace.
`timescale 1ps / 1fs
module cel_model_bench;
  import cel_model_pkg::*;

  localparam real PCLK_HALF_PS = 5000.0;   // 100 MHz, the bus clock of the bring-up harness

  logic        rst_n;
  logic        pclk;
  logic        ref_enable;
  logic        psel;
  logic        penable;
  logic        pwrite;
  logic [7:0]  paddr;
  logic [31:0] pwdata;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic        clk_out;
  logic        lock;
  logic        ref_lost;
  int unsigned error_count;

  int          trace;
  int          script;
  logic [31:0] last_read;
  real         shift_ps;             // added to every later script time by polls

  cel_model dut (.*);

  // BUS CLOCK
  initial begin
    pclk = 1'b0;
    forever #(PCLK_HALF_PS) pclk = !pclk;
  end

  // APB
  // As in the bring-up harness, a transfer starts at a falling edge of pclk and takes a setup and an access cycle,
  // so back-to-back transfers are two cycles apart. The bus moves by delays only, away from the rising edge that
  // the register block samples, because a change at that edge races the block in Verilator.
  task automatic bus_transfer(input logic write, input logic [7:0] address, input logic [31:0] data);
    longint phase;
    phase = longint'($realtime) % longint'(2.0 * PCLK_HALF_PS);
    if (phase != 0) #(2.0 * PCLK_HALF_PS - phase);
    psel = 1'b1;
    penable = 1'b0;
    pwrite = write;
    paddr = address;
    pwdata = write ? data : 32'd0;
    #(2.0 * PCLK_HALF_PS);
    penable = 1'b1;
    #1;
    if (trace != 0 && write && pslverr) $fdisplay(trace, "W %0.3f %02h %08h refused", $realtime, address, data);
    if (trace != 0 && !write) $fdisplay(trace, "D %0.3f %02h %08h", $realtime, address, prdata);
    if (!write) last_read = prdata;
    #(2.0 * PCLK_HALF_PS - 1);
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  // DCO SCALE RAMP
  task automatic scale_to(input real target, input real ramp_ps);
    real start;
    int steps;
    start = dco_scale;
    steps = ramp_ps > 0.0 ? int'(ramp_ps / 1000.0) : 0;
    for (int step = 1; step <= steps; step++) begin
      #1000;
      dco_scale = start + (target - start) * real'(step) / real'(steps);
    end
    dco_scale = target;
  endtask

  // SCRIPT
  // Each line is a time in ns and a command, started then or when the one before ends: write ADDR DATA, read ADDR,
  // poll ADDR MASK COUNT, ref 0|1, scale VALUE RAMP_NS, bound PS (0 releases it) or end.
  initial begin
    string file;
    string command;
    real at_ns;
    real value;
    real ramp_ns;
    int fields;
    int reads;
    int count;
    logic [31:0] address;
    logic [31:0] data;

    // A falling edge at 1 ps resets the logic alike in Icarus and Verilator.
    rst_n = 1'b1;
    ref_enable = 1'b1;
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
    paddr = 8'd0;
    pwdata = 32'd0;
    trace = 0;
    shift_ps = 0.0;
    last_read = 32'd0;
    if ($value$plusargs("trace=%s", file)) begin
      trace = $fopen(file, "w");
      if (trace == 0) fail($sformatf("cannot write trace %s", file));
    end
    if (!$value$plusargs("script=%s", file)) fail("no +script=FILE given");
    script = $fopen(file, "r");
    if (script == 0) fail($sformatf("cannot open script %s", file));

    #1;
    rst_n = 1'b0;
    #20000;
    rst_n = 1'b1;

    forever begin
      fields = $fscanf(script, "%f %s", at_ns, command);
      if (fields != 2) fail("script ended without end");
      if (at_ns * 1000.0 + shift_ps > $realtime) #(at_ns * 1000.0 + shift_ps - $realtime);
      if (command == "write") begin
        if ($fscanf(script, "%h %h", address, data) != 2) fail("bad write");
        bus_transfer(1'b1, address[7:0], data);
      end else if (command == "read") begin
        if ($fscanf(script, "%h", address) != 1) fail("bad read");
        bus_transfer(1'b0, address[7:0], 32'd0);
      end else if (command == "poll") begin
        // reads back to back until a bit of MASK is set, as a driver's bounded poll; later lines move by the
        // reads after the first
        if ($fscanf(script, "%h %h %d", address, data, count) != 3 || count < 1) fail("bad poll");
        reads = 0;
        do begin
          bus_transfer(1'b0, address[7:0], 32'd0);
          reads++;
        end while ((last_read & data) == 0 && reads < count);
        shift_ps += real'(reads - 1) * 4.0 * PCLK_HALF_PS;
        if (trace != 0) $fdisplay(trace, "P %0.3f %0d", $realtime, reads);
      end else if (command == "ref") begin
        if ($fscanf(script, "%d", data) != 1) fail("bad ref");
        ref_enable = data[0];
      end else if (command == "scale") begin
        if ($fscanf(script, "%f %f", value, ramp_ns) != 2) fail("bad scale");
        fork
          scale_to(value, ramp_ns * 1000.0);
        join_none
      end else if (command == "bound") begin
        if ($fscanf(script, "%f", value) != 1) fail("bad bound");
        period_bound_ps = value;
        period_held = value > 0.0;
      end else if (command == "end") begin
        break;
      end else fail($sformatf("unknown script command %s", command));
    end

    if (trace != 0) $fclose(trace);
    $display("cel_model_bench: errors = %0d", errors);
    $finish;
  end

  // TRACE
  always @(posedge dut.ref_clk) if (trace != 0) $fdisplay(trace, "R %0.3f", $realtime);

  always @(posedge dut.fb)
    if (trace != 0)
      $fdisplay(trace, "F %0.3f %0d %0d %0d %0d %0d %b %b %b %b %b %b %b %0d", $realtime,
                gray_to_binary(dut.band), dut.fine, dut.dith, dut.kp, dut.n, dut.lock, dut.ref_lost,
                dut.pbb, dut.slip_r_t, dut.slip_f_t, dut.rstb, dut.gate_en, dut.logic_block.gear);

  always @(posedge clk_out) if (trace != 0) $fdisplay(trace, "O %0.3f", $realtime);

  always @(posedge dut.reference.retime)
    if (trace != 0) $fdisplay(trace, "S %0.3f", dut.reference.retimed_start_ps);

endmodule
