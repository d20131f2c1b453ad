// ------------------------------------------------------------------------
// band_hop.sv  Band hop in tracking, hysteresis and hop learning
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

`include "behav_loop.svh"

module band_hop;

  import suitra_pkg::*;

  `include "suitra_tb.svh"

  behav_loop loop (.*);

  always #10 ref_clk = ~ref_clk;

  integer failures = 0;

  task automatic fail(input string message);
    failures = failures + 1;
    $display("FAIL band_hop: %s", message);
  endtask

  // ----------------------------------------------------------------------
  // Drift
  // ----------------------------------------------------------------------

  // The behavioural hop is 300 LSB (c_f 20 % low). drift sets the fine
  // code that matches 800 MHz in band 8, and a slow warming ramp moves it
  // from 66 to 62 over 15000 cycles, so the loop must hop to band 7.
  localparam real TARGET_C = 20000.0 / 16 / 0.3698;

  real ideal_fine = 66.0;

  always @(posedge ref_clk)
    loop.drift = TARGET_C / (loop.C_FIX + 300.0 * 8 + ideal_fine);

  integer hops;
  integer losses = 0;
  logic [4:0] coarse_last;

  // A declared loss of lock returns the filter to the acquisition gains
  always @(posedge ref_clk)
    if (dut.loss) begin
      losses = losses + 1;
      @(posedge ref_clk) #1;
      if (dut.filter_gear != RESET_FIRST_GEAR)
        fail($sformatf("gear %0d after a loss of lock, expected %0d", dut.filter_gear,
                       RESET_FIRST_GEAR));
    end

  always @(posedge ref_clk) begin
    if (dut.loop_coarse != coarse_last)
      hops = hops + 1;
    coarse_last = dut.loop_coarse;
  end

  task automatic run_case(input integer hop_preset, input logic expect_lock_kept);
    logic [15:0] status;
    integer      learnt;
    realtime     start;

    loop.hop   = 300.0;
    ideal_fine = 66.0;
    rst_n = 1'b0;
    #25 rst_n = 1'b1;
    repeat (3) @(posedge ref_clk);
    write_register(ADDR_CTRL, 16'h0120);
    write_register(ADDR_CODE, {RESET_GEAR_LENGTH, 3'd0, 4'b0011, 5'd8});
    write_register(ADDR_FINE, {RESET_SETTLE, RESET_FIRST_GEAR, 9'd66});
    write_register(ADDR_STATUS, {9'(hop_preset), 7'd0});
    write_register(ADDR_CTRL, ctrl_word(1'b1, 5'd16, 1'b0, 1'b0, 1'b1, 3'd4));
    start = $realtime;
    wait (out_en === 1'b1 || $realtime > start + 60000.0);
    if (!lock)
      fail($sformatf("hop preset %0d: no lock before the ramp", hop_preset));
    write_register(ADDR_STATUS, 16'h0002);
    hops = 0;

    for (int i = 0; i < 15000; i++) begin
      @(posedge ref_clk);
      ideal_fine = 66.0 - 4.0 * i / 15000.0;
    end
    repeat (2000) @(posedge ref_clk);

    read_register(ADDR_STATUS, status);
    learnt = status[15:7];
    $display("band_hop: hop preset %0d: %0d hops, coarse %0d, fine %0d, hop size %0d, loss of lock %b",
             hop_preset, hops, dut.loop_coarse, dut.fine_integer, learnt, status[1]);
    if (hops != 1 || dut.loop_coarse != 5'd7)
      fail($sformatf("hop preset %0d: %0d coarse changes ending at %0d, expected one to 7",
                     hop_preset, hops, dut.loop_coarse));
    if (learnt < 297 || learnt > 303)
      fail($sformatf("hop preset %0d: hop size %0d after the hop, expected 300", hop_preset, learnt));
    if (expect_lock_kept && (status[1] || !lock))
      fail($sformatf("hop preset %0d: lock was lost at the hop", hop_preset));
    write_register(ADDR_CTRL, 16'h0000);
  endtask

  initial begin
    #0.5;
    coarse_last = 5'd0;
    run_case(300, 1'b1);
    run_case(240, 1'b0);
    if (losses == 0)
      fail("the wrong hop did not declare a loss of lock");
    if (failures == 0)
      $display("PASS band_hop: one hop down a band with lock kept at a learnt size, a hop of 300 learnt from a preset of 240, and %0d loss of lock sending the filter back to gear %0d",
               losses, RESET_FIRST_GEAR);
    $finish;
  end

endmodule
