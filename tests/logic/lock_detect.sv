// ------------------------------------------------------------------------
// lock_detect.sv  Lock and loss-of-lock rules over 256-cycle windows
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module lock_detect;

  import suitra_pkg::*;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        clear = 1'b0;
  logic        enable = 1'b0;
  logic [4:0]  n = 5'd16;
  logic [6:0]          run_limit = 7'd48;
  logic [RUN_BITS-1:0] run_length = RUN_BITS'(3);
  logic [15:0] tap8_count = 16'd0;
  logic        lock;
  logic        loss;

  suitra_lock_detect dut (.*);

  always #10 clk = ~clk;

  integer failures = 0;
  integer losses = 0;


  task automatic fail(input string message);
    failures = failures + 1;
    $display("FAIL lock_detect: %s", message);
  endtask

  always @(posedge clk) if (loss) losses = losses + 1;

  // ----------------------------------------------------------------------
  // Windows
  // ----------------------------------------------------------------------

  // tap8 advances N/8 a cycle. A window gets an extra count error and
  // optionally one run beyond the limit, both a third of the way in.
  integer pending = 0;
  logic   stopped = 1'b0;

  always @(posedge clk) begin
    #1;
    if (!stopped)
      tap8_count = tap8_count + 16'(n / 8) + 16'(pending);
    pending = 0;
  end

  task automatic window(input integer error, input logic long_run);
    wait (dut.cycles == 8'd100);
    pending    = error;
    run_length = long_run ? RUN_BITS'(run_limit) + 1'b1 : RUN_BITS'(run_limit);
    @(posedge clk) #2;
    run_length = RUN_BITS'(3);
    wait (dut.cycles == 8'd255);
    repeat (2) @(posedge clk);
    #2;
  endtask

  // One run that grows from the given cycle of a window to a length,
  // counting on every cycle as the filter's counter does
  task automatic long_run(input integer start, input integer length);
    wait (dut.cycles == 8'(start));
    for (int i = 1; i <= length; i++) begin
      run_length = RUN_BITS'(i);
      @(posedge clk) #2;
    end
    run_length = RUN_BITS'(3);
  endtask

  task automatic expect_state(input string step, input logic lock_expected,
                              input integer losses_expected);
    if (lock !== lock_expected || losses != losses_expected)
      fail($sformatf("%s: lock %b and %0d losses, expected %b and %0d", step, lock, losses,
                     lock_expected, losses_expected));
  endtask

  initial begin
    #0.5 rst_n = 1'b0;
    #12 rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #1 enable = 1'b1;

    // Lock needs a count within one and no long run
    window(2, 1'b0);
    expect_state("count off by 2 before lock", 1'b0, 0);
    window(0, 1'b1);
    expect_state("long run before lock", 1'b0, 0);
    window(-1, 1'b0);
    expect_state("count off by 1", 1'b1, 0);

    // Locked: off by 2 and single long runs are tolerated
    window(2, 1'b0);
    window(-2, 1'b0);
    window(0, 1'b1);
    window(0, 1'b0);
    window(0, 1'b1);
    expect_state("off by 2 and separate long runs in lock", 1'b1, 0);

    // Long runs in two consecutive windows drop lock
    window(0, 1'b1);
    expect_state("second consecutive long run", 1'b0, 1);
    window(0, 1'b0);
    expect_state("relock", 1'b1, 1);

    // One run across a window boundary counts once, a run that fills the
    // counter drops lock
    window(0, 1'b0);
    long_run(150, 400);
    window(0, 1'b0);
    expect_state("one run of 400 across two windows", 1'b1, 1);
    long_run(10, 2 ** RUN_BITS - 1);
    @(posedge clk) #2;
    expect_state("run filling the counter", 1'b0, 2);
    window(0, 1'b0);
    window(0, 1'b0);
    expect_state("relock after the stuck run", 1'b1, 2);

    // A count off by three drops lock at once
    window(3, 1'b0);
    expect_state("count off by 3", 1'b0, 3);
    window(0, 1'b0);
    window(-3, 1'b0);
    expect_state("count off by -3", 1'b0, 4);

    // Disabled, lock is held and no window runs; clear drops it
    window(0, 1'b0);
    #1 enable = 1'b0;
    stopped = 1'b1;
    repeat (600) @(posedge clk);
    expect_state("masked", 1'b1, 4);
    #1 clear = 1'b1;
    @(posedge clk) #1 clear = 1'b0;
    expect_state("cleared", 1'b0, 4);

    if (failures == 0)
      $display("PASS lock_detect: lock within one count and no long run, loss on three counts, new long runs in consecutive windows or a run filling the counter, one run across two windows kept, held while masked");
    $finish;
  end

endmodule
