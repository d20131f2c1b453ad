// ------------------------------------------------------------------------
// reset_known.sv  No unknown output from reset onwards
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

`include "behav_loop.svh"

module reset_known;

  import suitra_pkg::*;

  `include "suitra_tb.svh"

  behav_loop loop (.*);

  always #10 ref_clk = ~ref_clk;

  // ----------------------------------------------------------------------
  // Unknown-value monitor
  // ----------------------------------------------------------------------

  localparam int OUTPUTS = 15;

  logic   checking = 1'b0;
  logic   ever_unknown [OUTPUTS];
  integer changes = 0;
  integer reports = 0;
  logic   seen_lock = 1'b0;
  logic   seen_trim = 1'b0;
  logic   seen_monitor = 1'b0;

  initial
    for (int i = 0; i < OUTPUTS; i++)
      ever_unknown[i] = 1'b0;

  task automatic check_output(input integer index, input string name, input logic unknown);
    if (checking && unknown) begin
      if (!ever_unknown[index] && reports < 15) begin
        reports = reports + 1;
        $display("FAIL reset_known: %s unknown at %0.3f ns", name, $realtime);
      end
      ever_unknown[index] = 1'b1;
    end
  endtask

  always @(reg_rdata or checking)  check_output(0, "reg_rdata", $isunknown(reg_rdata));
  always @(coarse or checking)     check_output(1, "coarse", $isunknown(coarse));
  always @(fine or checking)       check_output(2, "fine", $isunknown(fine));
  always @(dsm or checking)        check_output(3, "dsm", $isunknown(dsm));
  always @(trim or checking)       check_output(4, "trim", $isunknown(trim));
  always @(rsel or checking)       check_output(5, "rsel", $isunknown(rsel));
  always @(n or checking)          check_output(6, "n", $isunknown(n));
  always @(restart or checking)    check_output(7, "restart", $isunknown(restart));
  always @(analog_en or checking)  check_output(8, "analog_en", $isunknown(analog_en));
  always @(out_en or checking)     check_output(9, "out_en", $isunknown(out_en));
  always @(lock or checking)       check_output(10, "lock", $isunknown(lock));
  always @(cal_fail or checking)   check_output(11, "cal_fail", $isunknown(cal_fail));
  always @(trim_done or checking)  check_output(12, "trim_done", $isunknown(trim_done));
  always @(mon_valid or checking)  check_output(13, "mon_valid", $isunknown(mon_valid));
  always @(mon_fail or checking)   check_output(14, "mon_fail", $isunknown(mon_fail));

  always @(reg_rdata or coarse or fine or dsm or trim or rsel or n or restart or analog_en
           or out_en or lock or cal_fail or trim_done or mon_valid or mon_fail)
    if (checking)
      changes = changes + 1;

  always @(posedge lock) seen_lock = 1'b1;
  always @(posedge trim_done) seen_trim = 1'b1;
  always @(posedge mon_valid) seen_monitor = 1'b1;

  // ----------------------------------------------------------------------
  // Stimulus
  // ----------------------------------------------------------------------

  integer unknown_outputs;
  integer seed = 5;
  logic [15:0] data;

  initial begin
    // Outputs must be known as soon as reset is asserted. Reset is driven
    // from unknown to low because an initialiser makes no edge for the
    // asynchronous reset. tap8 stays dead until analog_en rises.
    #0.5 rst_n = 1'b0;
    #0.001 checking = 1'b1;
    #30 rst_n = 1'b1;
    repeat (10) @(posedge ref_clk);

    // Read every address
    for (int address = 0; address < 8; address++)
      read_register(3'(address), data);

    // Full start-up with the monitor, then 2100 cycles of clk_out
    write_register(ADDR_NREF, {6'd24, 10'd1023});
    write_register(ADDR_CTRL, ctrl_word(1'b1, 5'd12, 1'b1, 1'b1, 1'b0, 3'd4));
    wait (out_en === 1'b1 || cal_fail === 1'b1 || $realtime > 80000.0);
    repeat (2100) @(posedge ref_clk);
    for (int address = 0; address < 8; address++)
      read_register(3'(address), data);

    // Reset again in mid-run, released while tap8 runs
    #7.3 rst_n = 1'b0;
    repeat (3) @(posedge ref_clk);
    #1.7 rst_n = 1'b1;
    write_register(ADDR_CTRL, ctrl_word(1'b1, 5'd9, 1'b0, 1'b1, 1'b1, 3'd2));
    repeat (400) @(posedge ref_clk);

    unknown_outputs = 0;
    for (int i = 0; i < OUTPUTS; i++)
      unknown_outputs = unknown_outputs + ever_unknown[i];

    if (unknown_outputs == 0 && seen_lock && seen_trim && seen_monitor)
      $display("PASS reset_known: no unknown output in %0d output changes from reset on, through lock, trim and a monitor window",
               changes);
    else if (unknown_outputs == 0)
      $display("FAIL reset_known: the run did not reach lock, trim_done and mon_valid (%b %b %b)",
               seen_lock, seen_trim, seen_monitor);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
