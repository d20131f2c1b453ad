// ------------------------------------------------------------------------
// trim_freeze.sv  Noise trim: frozen codes, masked loss of lock, search
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

`include "behav_loop.svh"

module trim_freeze;

  import suitra_pkg::*;

  `include "suitra_tb.svh"

  behav_loop loop (.*);

  always #10 ref_clk = ~ref_clk;

  integer failures = 0;

  task automatic fail(input string message);
    failures = failures + 1;
    $display("FAIL trim_freeze: %s", message);
  endtask

  // ----------------------------------------------------------------------
  // Checks during the trim
  // ----------------------------------------------------------------------

  // From each trim change until the freeze ends, the core's codes must not
  // move, and the counter keeps running unless TRIM_RESTART holds it. Once lock is declared it must hold
  // to the end, and N_CNT must count only in the tracking gear.
  logic [3:0]  trim_last;
  logic [13:0] frozen_code;
  logic        freezing = 1'b0;
  logic        locked_once = 1'b0;
  integer      trim_changes = 0;
  integer      lock_drops = 0;
  integer      frozen_moves = 0;
  integer      early_counts = 0;
  realtime     trim_done_time;
  realtime     out_en_time;
  integer      counts_seen [4];

  // The trim arrives in the same FIFO entry as the frozen codes, so they
  // are taken just after the edge that applies both.
  always @(trim) begin
    if (rst_n && trim !== trim_last && dut.state == SEQ_TRIM) begin
      trim_changes = trim_changes + 1;
      if (restart !== (TRIM_RESTART != 0))
        fail($sformatf("trim changed with restart at %b", restart));
      #0.1;
      freezing    = 1'b1;
      frozen_code = {coarse, fine};
    end
    trim_last = trim;
  end

  always @(negedge dut.freeze) freezing = 1'b0;

  always @(coarse or fine)
    if (freezing && {coarse, fine} != frozen_code)
      frozen_moves = frozen_moves + 1;

  always @(posedge lock) locked_once = 1'b1;
  always @(negedge lock) if (locked_once && dut.state != SEQ_OFF) lock_drops = lock_drops + 1;

  always @(posedge ref_clk) begin
    if (dut.noise.enable && dut.filter_gear != 3'd0)
      early_counts = early_counts + 1;
    if (dut.noise_done && (dut.state == SEQ_LOCK || dut.state == SEQ_TRIM_COUNT))
      $display("trim_freeze:   N_CNT %0d at trim %b", dut.noise_count, dut.loop_trim);
  end

  always @(posedge trim_done) trim_done_time = $realtime;
  always @(posedge out_en) out_en_time = $realtime;

  // ----------------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------------

  // Each unit pair moves the frequency by its mismatch, and the random bb
  // flips stand in for detector noise that falls as m rises. With the
  // polarity bit low a count at or above N_REF meets the target.
  task automatic run_case(input string name, input integer flips_one, input integer flips_two,
                          input integer flips_three, input integer flips_four, input integer nref,
                          input logic [3:0] trim_expected);
    realtime enable_time;

    loop.trim_error[0] = 0.003;
    loop.trim_error[1] = 0.0;
    loop.trim_error[2] = -0.002;
    loop.trim_error[3] = 0.001;
    loop.flip_permille[0] = flips_one;
    loop.flip_permille[1] = flips_two;
    loop.flip_permille[2] = flips_three;
    loop.flip_permille[3] = flips_four;
    lock_drops   = 0;
    frozen_moves = 0;
    early_counts = 0;
    trim_changes = 0;
    locked_once  = 1'b0;
    out_en_time  = 0.0;
    rst_n = 1'b0;
    #25 rst_n = 1'b1;
    repeat (3) @(posedge ref_clk);
    trim_last = trim;
    write_register(ADDR_CTRL, 16'h0120);
    write_register(ADDR_NREF, {6'd24, 10'(nref)});
    write_register(ADDR_CODE, {RESET_GEAR_LENGTH, 3'd0, 4'b0011, 5'd10});
    write_register(ADDR_FINE, {RESET_SETTLE, RESET_FIRST_GEAR, 9'd300});
    write_register(ADDR_CTRL, ctrl_word(1'b1, 5'd16, 1'b1, 1'b0, 1'b0, 3'd4));
    enable_time = $realtime;
    wait (out_en === 1'b1 || cal_fail === 1'b1 || $realtime > enable_time + 80000.0);
    repeat (600) @(posedge ref_clk);

    $display("trim_freeze: %s: trim %b after %0d changes, trim_done at %0.2f us, clk_out at %0.2f us",
             name, trim, trim_changes, (trim_done_time - enable_time) / 1000.0,
             (out_en_time - enable_time) / 1000.0);
    if (!trim_done || trim != trim_expected)
      fail($sformatf("%s: trim %b, trim_done %b, expected %b", name, trim, trim_done, trim_expected));
    if (!out_en || out_en_time < trim_done_time)
      fail($sformatf("%s: clk_out not enabled after trim_done", name));
    if (frozen_moves != 0)
      fail($sformatf("%s: %0d code changes while frozen", name, frozen_moves));
    if (lock_drops != 0 || reg_rdata === 16'bx)
      fail($sformatf("%s: lock dropped %0d times", name, lock_drops));
    if (early_counts != 0)
      fail($sformatf("%s: N_CNT counted %0d cycles outside the tracking gear", name, early_counts));
    write_register(ADDR_CTRL, 16'h0000);
  endtask

  initial begin
    #0.5;
    run_case("noisy at m = 1 and 2", 300, 300, 0, 0, 380, 4'b0111);
    run_case("noisy at m = 1 only", 300, 0, 0, 0, 380, 4'b0011);
    run_case("noisy at every m", 300, 300, 300, 300, 380, 4'b1111);
    if (failures == 0)
      $display("PASS trim_freeze: codes frozen and lock held through every trim change, binary search to m = 3, back to 2 and on to 4");
    $finish;
  end

endmodule
