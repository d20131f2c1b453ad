// ------------------------------------------------------------------------
// gear_sequence.sv  Power-on wait and acquisition gears from presets
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module gear_sequence;

  import suitra_pkg::*;

  `include "suitra_tb.svh"

  always #10 ref_clk = ~ref_clk;

  initial begin
    tap8_clk = 1'b0;
    forever #4.7 tap8_clk = ~tap8_clk;
  end

  localparam real LSB = 1.0 / 65536.0;

  integer failures = 0;

  task automatic fail(input string message);
    failures = failures + 1;
    $display("FAIL gear_sequence: %s", message);
  endtask

  // ----------------------------------------------------------------------
  // One start
  // ----------------------------------------------------------------------

  // bb alternates, so every update reverses the proportional step and the
  // step between words gives 2 K_P + K_I of the gear. Words are read just
  // before the falling edge that writes them into the FIFO.
  localparam int CYCLES = 300;

  integer gear_at [CYCLES];
  integer state_at [CYCLES];
  real    words [CYCLES];
  logic   running [CYCLES];

  task automatic start(input integer first_gear, input integer gear_units,
                       input integer power_wait);
    real         enable_edge;
    logic [15:0] status;

    write_register(ADDR_CTRL, 16'h0120);
    write_register(ADDR_MONCNT, 16'(power_wait));
    write_register(ADDR_CODE, {4'(gear_units), 3'd0, 4'b0011, 5'd2});
    write_register(ADDR_FINE, {4'd2, 3'(first_gear), 9'd256});
    @(negedge ref_clk);
    reg_addr  = ADDR_CTRL;
    reg_wdata = 16'h0021;
    reg_write = 1'b1;
    @(posedge ref_clk) enable_edge = $realtime;
    @(negedge ref_clk);
    reg_write = 1'b0;
    reg_addr  = ADDR_NCNT;

    @(negedge restart);
    if ($realtime - enable_edge != 20.0 * (power_wait + 2))
      fail($sformatf("restart fell %0.1f ns after the enable, expected %0d cycles",
                     $realtime - enable_edge, power_wait + 2));

    for (int i = 0; i < CYCLES; i++) begin
      @(posedge ref_clk);
      #3 bb = ~bb;
      #6;
      words[i]    = dut.loop_word * LSB;
      gear_at[i]  = dut.filter_gear;
      running[i]  = dut.filter_run;
      state_at[i] = reg_rdata[15:12];
    end
    write_register(ADDR_CTRL, 16'h0000);
  endtask

  task automatic check(input integer first_gear, input integer gear_units);
    real    kp_gain;
    real    ki_gain;
    real    step;
    real    expected;
    integer gear;
    integer counts [0:7];

    kp_gain = real'(RESET_KP) / 1024.0 * (936.0 + 240.0 * 2) / 1024.0;
    ki_gain = real'(RESET_KI) / 65536.0 * (936.0 + 240.0 * 2) / 1024.0;
    for (int g = 0; g <= 7; g++)
      counts[g] = 0;

    for (int i = 0; i < CYCLES; i++) begin
      if (running[i])
        counts[gear_at[i]]++;
      if (i > 0 && running[i - 1] && gear_at[i] > gear_at[i - 1]) begin
        fail($sformatf("first gear %0d: the gear rose at update %0d", first_gear, i));
        return;
      end
      if (i > 0 && running[i - 1] && gear_at[i - 1] == 0 && state_at[i] != SEQ_LOCK) begin
        fail($sformatf("first gear %0d: tracking in state %0d, expected the lock test",
                       first_gear, state_at[i]));
        return;
      end

      // Skip the first word and the one that loads the boxcar mean
      if (i > 0 && running[i - 1] && gear_at[i] == gear_at[i - 1]) begin
        gear     = gear_at[i];
        step     = words[i] > words[i - 1] ? words[i] - words[i - 1] : words[i - 1] - words[i];
        expected = 2.0 * kp_gain * 2.0 ** gear + ki_gain * 2.0 ** (gear + gear / 2);
        if (step - expected > 2.0 * LSB || expected - step > 2.0 * LSB) begin
          fail($sformatf("first gear %0d, update %0d: step %0.5f LSB, expected %0.5f for gear %0d",
                         first_gear, i, step, expected, gear));
          return;
        end
      end
    end

    for (int g = 1; g <= 7; g++)
      if (counts[g] != (g <= first_gear ? 16 * gear_units : 0))
        fail($sformatf("first gear %0d: gear %0d lasted %0d updates, expected %0d",
                       first_gear, g, counts[g], g <= first_gear ? 16 * gear_units : 0));
    if (!running[0] || gear_at[0] != first_gear)
      fail($sformatf("first gear %0d: the filter started in gear %0d", first_gear, gear_at[0]));
  endtask

  initial begin
    #0.5 rst_n = 1'b0;
    bb = 1'b0;
    #30 rst_n = 1'b1;
    repeat (3) @(posedge ref_clk);

    start(3, 1, 0);
    check(3, 1);
    start(4, 2, 150);
    check(4, 2);
    start(1, 3, 5);
    check(1, 3);
    start(6, 1, 17);
    check(6, 1);

    if (failures == 0)
      $display("PASS gear_sequence: power-on wait, gears from 6 down to tracking, K_P x 2^g and K_I x 2^floor(1.5 g)");
    $finish;
  end

endmodule
