// Testbench of the lock detector.
`timescale 1ns / 1ps
module tb_lock_detect;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       closed = 1'b0;
  logic       hold = 1'b0;
  logic       pbb = 1'b0;
  logic       slip = 1'b0;
  logic       pinned = 1'b0;
  logic       restart = 1'b0;
  logic       qualify = 1'b1;
  logic       clear = 1'b0;
  logic       drop = 1'b0;
  logic [7:0] lock_window = 8'd16;
  logic       locked;
  logic       lost_toggle;
  logic       settled;

  int         errors = 0;
  int         settled_count = 0;

  cel_lock_detect dut (.*);

  always #2 clk = !clk;

  always @(posedge clk) #0.1 if (settled) settled_count++;

  task automatic cycles(input int count, input bit alternate);
    for (int i = 0; i < count; i++) begin
      if (alternate) pbb = !pbb;
      @(posedge clk);
      #0.5;
    end
  endtask

  task automatic expect_state(input string label, input logic want_locked, input logic want_toggle);
    if (locked !== want_locked || lost_toggle !== want_toggle) begin
      $display("FAIL %s: locked %b lost_toggle %b, expected %b %b", label, locked, lost_toggle,
               want_locked, want_toggle);
      errors++;
    end else $display("%s: locked %b lost_toggle %b", label, locked, lost_toggle);
  endtask

  initial begin
    #3 rst_n = 1'b1;
    closed = 1'b1;

    // lock after exactly lock_window alternating decisions
    cycles(15, 1);
    expect_state("15 alternating cycles", 0, 0);
    cycles(1, 1);
    expect_state("16 alternating cycles", 1, 0);
    if (settled_count != 1) begin
      $display("FAIL settled pulses %0d, expected 1", settled_count);
      errors++;
    end

    // Runs of equal decisions never end lock, however long; slip stays low from here to the slip case.
    cycles(29, 0);
    expect_state("run of 29 in lock", 1, 0);
    cycles(971, 0);
    expect_state("run of 1000 in lock", 1, 0);

    // before lock a run of 9 restarts the window
    drop = 1'b1;
    cycles(1, 1);
    drop = 1'b0;
    expect_state("drop", 0, 1);
    cycles(4, 1);
    cycles(8, 0);
    cycles(7, 1);
    expect_state("run of 9, then 7 alternating", 0, 1);
    cycles(9, 1);
    expect_state("16 alternating after the run", 1, 1);

    // an end of the range ends lock on the 256th pinned cycle in a row, and an unpinned cycle starts the count again
    pinned = 1'b1;
    cycles(255, 1);
    pinned = 1'b0;
    cycles(1, 1);
    pinned = 1'b1;
    cycles(255, 0);
    expect_state("pinned 255, free 1, pinned 255", 1, 1);
    cycles(1, 0);
    expect_state("pinned 256 in a row", 0, 0);

    // no lock while pinned, held cycles pause the count, and lock comes at the first free cycle
    cycles(40, 1);
    expect_state("40 alternating cycles pinned", 0, 0);
    pinned = 1'b0;
    cycles(1, 1);
    expect_state("first free cycle", 1, 0);
    pinned = 1'b1;
    cycles(200, 1);
    hold = 1'b1;
    cycles(100, 1);
    hold = 1'b0;
    cycles(55, 1);
    expect_state("pinned 200, held 100, pinned 55", 1, 0);
    cycles(1, 1);
    expect_state("pinned 256 counted", 0, 1);
    pinned = 1'b0;
    cycles(16, 1);

    // a hold that begins within 1024 cycles of the last one's beginning ends lock
    hold = 1'b1;
    cycles(3, 1);
    hold = 1'b0;
    cycles(1022, 1);
    hold = 1'b1;
    cycles(1, 1);
    hold = 1'b0;
    expect_state("holds begun 1025 cycles apart", 1, 1);
    cycles(1023, 1);
    hold = 1'b1;
    cycles(1, 1);
    hold = 1'b0;
    expect_state("holds begun 1024 cycles apart", 0, 0);
    cycles(16, 1);
    hold = 1'b1;
    cycles(1, 1);
    hold = 1'b0;
    cycles(1, 1);
    hold = 1'b1;
    cycles(1, 1);
    hold = 1'b0;
    expect_state("holds begun 2 cycles apart", 0, 1);
    cycles(16, 1);

    // relock, then a slip drops it
    cycles(16, 1);
    expect_state("relock", 1, 1);
    slip = 1'b1;
    cycles(1, 1);
    slip = 1'b0;
    expect_state("slip", 0, 0);

    // held cycles neither count nor break a run
    cycles(10, 1);
    hold = 1'b1;
    cycles(20, 0);
    hold = 1'b0;
    expect_state("10 cycles, then 20 held", 0, 0);
    cycles(6, 1);
    expect_state("16 counted cycles", 1, 0);

    // a restart keeps lock and delays the next settled pulse by a full window
    settled_count = 0;
    restart = 1'b1;
    cycles(1, 1);
    restart = 1'b0;
    cycles(15, 1);
    if (settled_count != 0) begin
      $display("FAIL settled %0d cycles after a restart", 15);
      errors++;
    end
    cycles(1, 1);
    expect_state("restart", 1, 0);
    if (settled_count != 1) begin
      $display("FAIL settled pulses after a restart %0d, expected 1", settled_count);
      errors++;
    end

    // a new target clears lock without a loss, and lock waits for qualify and a full window
    clear = 1'b1;
    qualify = 1'b0;
    cycles(1, 1);
    clear = 1'b0;
    expect_state("clear", 0, 0);
    cycles(30, 1);
    expect_state("30 cycles without qualify", 0, 0);
    qualify = 1'b1;
    restart = 1'b1;
    cycles(1, 1);
    restart = 1'b0;
    cycles(15, 1);
    expect_state("15 cycles after the last step", 0, 0);
    cycles(1, 1);
    expect_state("16 cycles after the last step", 1, 0);

    // loss of reference drops lock as a loss
    drop = 1'b1;
    cycles(1, 1);
    drop = 1'b0;
    expect_state("drop", 0, 1);

    // opening the loop clears lock without a loss
    cycles(16, 1);
    closed = 1'b0;
    cycles(1, 1);
    expect_state("open", 0, 1);

    if (errors == 0) $display("PASS");
    else $display("FAIL %0d errors", errors);
    $finish;
  end

endmodule
