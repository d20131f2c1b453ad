// ------------------------------------------------------------------------
// cal_fail.sv  Calibration failure on an end code and on the timeout
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

`include "behav_loop.svh"

module cal_fail;

  import suitra_pkg::*;

  `include "suitra_tb.svh"

  behav_loop loop (.*);

  always #10 ref_clk = ~ref_clk;

  integer failures = 0;
  logic   out_seen;
  logic   lock_seen;

  task automatic fail(input string message);
    failures = failures + 1;
    $display("FAIL cal_fail: %s", message);
  endtask

  always @(posedge out_en) out_seen = 1'b1;
  always @(posedge lock) lock_seen = 1'b1;

  // One start-up that must end in cal_fail within the given window after
  // enable, with clk_out held low and restart held high
  task automatic start_up(input string name, input real drift, input integer flips,
                          input real earliest_us, input real latest_us);
    realtime     enable_time;
    real         fail_us;
    logic [15:0] status;

    loop.drift = drift;
    for (int m = 0; m < 4; m++)
      loop.flip_permille[m] = flips;
    rst_n = 1'b0;
    #25 rst_n = 1'b1;
    repeat (3) @(posedge ref_clk);
    out_seen  = 1'b0;
    lock_seen = 1'b0;
    write_register(ADDR_CTRL, ctrl_word(1'b1, 5'd16, 1'b1, 1'b1, 1'b0, 3'd4));
    enable_time = $realtime;
    wait (cal_fail === 1'b1 || $realtime > enable_time + 80000.0);
    fail_us = ($realtime - enable_time) / 1000.0;
    repeat (100) @(posedge ref_clk);
    read_register(ADDR_STATUS, status);

    $display("cal_fail: %s: cal_fail %b at %0.2f us, coarse %0d, fine %0d, state %0d", name,
             cal_fail, fail_us, dut.loop_coarse, dut.start_fine, dut.state);
    if (!cal_fail || !status[2] || dut.state != SEQ_FAIL)
      fail($sformatf("%s: no calibration failure", name));
    else if (fail_us < earliest_us || fail_us > latest_us)
      fail($sformatf("%s: cal_fail at %0.2f us, expected %0.2f to %0.2f us", name, fail_us,
                     earliest_us, latest_us));
    if (out_seen || out_en)
      fail($sformatf("%s: clk_out was enabled", name));
    if (!restart)
      fail($sformatf("%s: restart not held after the failure", name));
    write_register(ADDR_CTRL, 16'h0000);
  endtask

  initial begin
    #0.5;

    // Slow even at coarse 0 and fine 0, and fast even at coarse 31 and
    // fine 511: the fine search ends at an end code of the last band
    start_up("DCO too slow", 8.0, 0, 10.0, 25.0);
    if (dut.loop_coarse != 5'd0 || dut.start_fine != 9'd0)
      fail("too slow: codes are not coarse 0 and fine 0");
    start_up("DCO too fast", 0.2, 0, 10.0, 25.0);
    if (dut.loop_coarse != 5'd31 || dut.start_fine != 9'd511)
      fail("too fast: codes are not coarse 31 and fine 511");

    // A detector that gives random decisions never locks: 60 us timeout
    start_up("random bb", 1.0, 500, 59.9, 60.1);
    if (lock_seen)
      fail("random bb: lock was declared");

    if (failures == 0)
      $display("PASS cal_fail: end code of the last band at either end and the 60 us timeout, clk_out held low");
    $finish;
  end

endmodule
