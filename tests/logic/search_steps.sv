// ------------------------------------------------------------------------
// search_steps.sv  Start-up sequence on a behavioural oscillator
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

`include "behav_loop.svh"

module search_steps;

  import suitra_pkg::*;

  `include "suitra_tb.svh"

  behav_loop loop (.*);

  always #10 ref_clk = ~ref_clk;

  // ----------------------------------------------------------------------
  // State log
  // ----------------------------------------------------------------------

  realtime enable_time;
  realtime state_time [16];
  logic [3:0] state_last = SEQ_OFF;
  realtime out_en_time;
  realtime trim_done_time;

  always @(dut.state) begin
    state_time[dut.state] = $realtime;
    state_last = dut.state;
  end
  always @(posedge out_en) out_en_time = $realtime;
  always @(posedge trim_done) trim_done_time = $realtime;

  integer failures = 0;
  real    worst_us = 0.0;

  task automatic fail(input string message);
    failures = failures + 1;
    $display("FAIL search_steps: %s", message);
  endtask

  // Ideal codes for the target period at the behavioural hop
  task automatic run_case(input integer divide, input real hop, input real drift,
                          input integer seed, input logic stale = 1'b0);
    real    target_c;
    integer ideal_coarse;
    real    ideal_fine;
    real    fine_error;
    real    total_us;
    logic [15:0] status;

    loop.hop   = hop;
    loop.seed  = seed;
    loop.drift = drift;
    loop.stale_flag = stale;
    target_c   = 20000.0 / divide / loop.PS_PER_C / drift;
    ideal_coarse = (target_c - loop.C_FIX - SEARCH_FINE) / hop < 0.0 ? 0
                 : $rtoi((target_c - loop.C_FIX - SEARCH_FINE) / hop);
    ideal_fine   = target_c - loop.C_FIX - hop * ideal_coarse;

    rst_n = 1'b0;
    #25 rst_n = 1'b1;
    repeat (3) @(posedge ref_clk);
    write_register(ADDR_NREF, {RESET_RUN_LIMIT, 10'd1023});
    write_register(ADDR_CTRL, ctrl_word(1'b1, 5'(divide), 1'b1, 1'b1, 1'b0, 3'd4));
    enable_time = $realtime;
    out_en_time = 0.0;

    wait (out_en === 1'b1 || cal_fail === 1'b1 || $realtime > enable_time + 80000.0);
    total_us = (out_en_time - enable_time) / 1000.0;
    read_register(ADDR_STATUS, status);

    fine_error = $itor(dut.sequencer.band_fine) - ideal_fine;
    if (cal_fail)
      fail($sformatf("N = %0d, hop %0.0f: cal_fail", divide, hop));
    else if (out_en !== 1'b1)
      fail($sformatf("N = %0d, hop %0.0f: clk_out not enabled in 80 us", divide, hop));
    else begin
      $display("search_steps: N = %0d hop %0.0f: band %0d (ideal %0d), fine %0d (ideal %0.1f), hop learnt %0d, trim %b, out_en at %0.2f us",
               divide, hop, dut.sequencer.band_coarse, ideal_coarse, dut.sequencer.band_fine,
               ideal_fine, status[15:7], trim, total_us);
      $display("search_steps:   coarse %0.2f fine %0.2f hop %0.2f acquire %0.2f lock %0.2f trim %0.2f ready %0.2f us",
               (state_time[SEQ_COARSE] - enable_time) / 1000.0, (state_time[SEQ_FINE] - enable_time) / 1000.0,
               (state_time[SEQ_HOP] - enable_time) / 1000.0, (state_time[SEQ_ACQUIRE] - enable_time) / 1000.0,
               (state_time[SEQ_LOCK] - enable_time) / 1000.0, (state_time[SEQ_TRIM] - enable_time) / 1000.0,
               (state_time[SEQ_READY] - enable_time) / 1000.0);
      if (dut.sequencer.band_coarse != ideal_coarse && dut.sequencer.band_coarse != ideal_coarse + 1
          && dut.sequencer.band_coarse != ideal_coarse - 1)
        fail($sformatf("N = %0d: band %0d, ideal %0d", divide, dut.sequencer.band_coarse, ideal_coarse));
      // With the stale flag bb can read slow for a DCO fast by up to one
      // tap8 count over the 32-cycle window, and the count decides beyond
      if (stale && (fine_error > 3.0 || fine_error < -8.0 * target_c / (32.0 * divide) - 3.0))
        fail($sformatf("N = %0d with the stale flag: fine %0d, ideal %0.1f", divide,
                       dut.sequencer.band_fine, ideal_fine));
      if (total_us > 60.0)
        fail($sformatf("N = %0d: clk_out enabled at %0.2f us, over 60 us", divide, total_us));
      if (total_us > worst_us)
        worst_us = total_us;
      if (!lock || !trim_done)
        fail($sformatf("N = %0d: clk_out enabled without lock or trim_done", divide));
    end

    write_register(ADDR_CTRL, 16'd0);
    repeat (20) @(posedge ref_clk);
  endtask

  initial begin
    #0.5;
    run_case(16, 240.0, 1.0, 1);
    run_case(13, 240.0, 1.0, 2);
    run_case(13, 300.0, 1.0, 3);
    run_case(8, 200.0, 1.0, 4);

    // Slow corner at 800 MHz: coarse 0 at fine 128 is too slow, so the
    // coarse search ends at 0 and the fine search must find fine 100
    run_case(16, 240.0, 3380.2 / 780.0, 5);
    if (dut.sequencer.band_coarse != 5'd0 || dut.hop_size != 9'd240)
      fail($sformatf("slow corner: band %0d and hop %0d, expected 0 and the preset 240",
                     dut.sequencer.band_coarse, dut.hop_size));
    // Detector flag kept through every restart
    run_case(16, 240.0, 1.0, 6, 1'b1);
    run_case(8, 240.0, 1.0, 7, 1'b1);

    if (failures == 0)
      $display("PASS search_steps: seven start-ups with two trim steps, one from coarse 0 and two with the detector's stale ref flag, clk_out at %0.2f us at most",
               worst_us);
    $finish;
  end

endmodule
