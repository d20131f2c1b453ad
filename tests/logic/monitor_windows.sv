// ------------------------------------------------------------------------
// monitor_windows.sv  Staggered monitor windows, threshold and latency
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module monitor_windows;

  import suitra_pkg::*;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        enable = 1'b0;
  logic [4:0]  n = 5'd16;
  logic [15:0] tap8_count = 16'd0;
  logic [15:0] monitor_count;
  logic        mon_valid;
  logic        mon_fail;

  suitra_monitor dut (.*);

  always #10 clk = ~clk;

  integer failures = 0;

  task automatic fail(input string message);
    failures = failures + 1;
    $display("FAIL monitor_windows: %s", message);
  endtask

  // ----------------------------------------------------------------------
  // tap8 source
  // ----------------------------------------------------------------------

  // tap8 runs at N/8 per ref cycle times (1 + error), with the synchroniser's
  // sampling error of up to one count added at random
  real    error = 0.0;
  real    exact = 0.0;
  integer seed = 3;
  logic   dither = 1'b0;

  always @(posedge clk) begin
    #1;
    exact = exact + n / 8.0 * (1.0 + error);
    tap8_count = 16'($rtoi(exact) - ((dither && ($random(seed) & 1)) ? 1 : 0));
  end

  task automatic restart_monitor(input integer divide);
    @(posedge clk) #2;
    enable = 1'b0;
    n      = 5'(divide);
    error  = 0.0;
    @(posedge clk) #2 enable = 1'b1;
  endtask

  // ----------------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------------

  // First result after 2048 cycles, then one every 1024
  task automatic window_times();
    integer cycle;
    integer update [3];
    integer found;
    restart_monitor(16);
    found = 0;
    for (cycle = 1; cycle <= 5000 && found < 3; cycle++) begin
      @(posedge clk);
      if (dut.started && dut.cycles == 11'd1023) begin
        update[found] = cycle;
        found++;
      end
    end
    #2;
    if (found < 3 || update[0] != 2048 || update[1] != 3072 || update[2] != 4096)
      fail($sformatf("%0d results, the first three after %0d, %0d and %0d cycles", found,
                     update[0], update[1], update[2]));
    if (monitor_count != 16'(256 * 16) || !mon_valid || mon_fail)
      fail($sformatf("count %0d, valid %b, fail %b at the exact rate", monitor_count, mon_valid,
                     mon_fail));
  endtask

  // A fixed error from the start, judged over six windows
  task automatic steady(input integer divide, input real offset, input logic flagged);
    restart_monitor(divide);
    error = offset;
    repeat (2048 + 6 * 1024) @(posedge clk);
    if (mon_fail !== flagged)
      fail($sformatf("N = %0d, error %0.3f %%: mon_fail %b, expected %b", divide, offset * 100.0,
                     mon_fail, flagged));
  endtask

  // An error of 1 % that starts at a given cycle must be flagged within 1840
  integer worst_latency = 0;

  task automatic step(input integer divide, input integer delay);
    integer cycles;
    restart_monitor(divide);
    repeat (delay) @(posedge clk);
    #2 error = 0.0101;
    cycles = 0;
    while (!mon_fail && cycles < 4000) begin
      @(posedge clk);
      cycles++;
    end
    if (cycles > worst_latency)
      worst_latency = cycles;
    if (cycles > 1840)
      fail($sformatf("N = %0d: 1 %% error from cycle %0d flagged after %0d cycles", divide,
                     delay, cycles));
  endtask

  initial begin
    #0.5 rst_n = 1'b0;
    #12 rst_n = 1'b1;
    repeat (2) @(posedge clk);

    window_times();

    // A locked loop with up to two counts of error is never flagged
    dither = 1'b1;
    steady(8, 0.0, 1'b0);
    steady(16, 0.0, 1'b0);
    dither = 1'b0;
    steady(8, 0.0025, 1'b0);
    steady(16, -0.0025, 1'b0);
    steady(8, 0.0035, 1'b1);
    steady(16, -0.0035, 1'b1);

    for (int delay = 2100; delay < 3200; delay += 97) begin
      step(8, delay);
      step(16, delay);
    end

    if (failures == 0)
      $display("PASS monitor_windows: results every 1024 cycles, 0.25 %% passed, 0.35 %% flagged, 1 %% flagged within %0d cycles",
               worst_latency);
    $finish;
  end

endmodule
