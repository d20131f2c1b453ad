// ------------------------------------------------------------------------
// monitor_override.sv  Monitor with clk_out forced on by the override
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

`include "behav_loop.svh"

module monitor_override;

  import suitra_pkg::*;

  `include "suitra_tb.svh"

  behav_loop loop (.*);

  always #10 ref_clk = ~ref_clk;

  integer  failures = 0;
  integer  early_results = 0;
  realtime ready_time = 0.0;

  task automatic fail(input string message);
    failures = failures + 1;
    $display("FAIL monitor_override: %s", message);
  endtask

  always @(posedge ref_clk)
    if ((mon_valid || mon_fail) && dut.state != SEQ_READY && dut.state != SEQ_HOLD)
      early_results = early_results + 1;

  always @(dut.state) if (dut.state == SEQ_READY) ready_time = $realtime;

  initial begin
    logic [15:0] word;

    rst_n = 1'b0;
    #25 rst_n = 1'b1;
    repeat (3) @(posedge ref_clk);

    // Start-up with the override on
    word = ctrl_word(1'b1, 5'd16, 1'b1, 1'b1, 1'b1, 3'd4);
    word[10] = 1'b1;
    write_register(ADDR_CTRL, word);
    wait (dut.state == SEQ_READY || dut.state == SEQ_FAIL || $realtime > 100000.0);
    if (dut.state != SEQ_READY)
      fail($sformatf("sequencer in state %0d, not ready", dut.state));
    if (!out_en)
      fail("clk_out low with the override on");
    repeat (2 * MONITOR_CYCLES + 100) @(posedge ref_clk);
    if (early_results != 0)
      fail($sformatf("%0d cycles of monitor results before ready", early_results));
    if (!mon_valid || mon_fail)
      fail($sformatf("locked loop: mon_valid %b, mon_fail %b", mon_valid, mon_fail));

    // Held codes with the override: the monitor counts for the user
    word[8] = 1'b1;
    write_register(ADDR_CTRL, word);
    repeat (MONITOR_CYCLES + 100) @(posedge ref_clk);
    if (dut.state != SEQ_HOLD || !out_en || !mon_valid)
      fail($sformatf("held codes: state %0d, clk_out %b, mon_valid %b", dut.state, out_en,
                     mon_valid));

    if (failures == 0)
      $display("PASS monitor_override: no monitor result during a start-up with the override, results once ready at %0.2f us and with held codes",
               ready_time / 1000.0);
    $finish;
  end

endmodule
